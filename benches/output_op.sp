* output_op: class-AB output stage operating point
* ==============================================================================
* output_op.sp: quiescent currents, gm2, stage current and cascode margins
* ==============================================================================
.include spice/opamp_rrio.spice

.param lp = 0
vdd   vdda  0     {vdd}
vlp   lp    0     {lp*vdd}
vmid  mid   0     {vdd/2}
vsrc  src   0     {vdd/2}
rsp   src   inp   1k
xdut  vdda  0 inp out out vdda 0 0 0 0 vdda 0 0 0 0 lp opamp_rrio
rl    out   mid   50k
cl    out   0     10p

* ------------------------------------------------------------------------------
* Replicas of the output-branch cascodes
* ------------------------------------------------------------------------------
* The cascodes sit in the drawn core, whose device names change in
* extraction, so each is read from a bench-side replica drawn as its layout
* fingers (layout/input_core.py), with its terminals on the core's nets
* through unity VCVSs. The replicas must carry the floating class-AB
* control's current to within 5 %, which shows that they follow the core.
ecdd  cvdda 0     vdda           0     1
ecxp  cxp   0     xdut.xp        0     1
ecxn  cxn   0     xdut.xn        0     1
ecvn  cvcn  0     xdut.vcn       0     1
ecvp  cvcp  0     xdut.vcp       0     1
ecfn  cfnb  0     xdut.xcore.fnb 0     1
ecfp  cfpb  0     xdut.xcore.fpb 0     1
vcn   cxn   dcn   0
vcp   dcp   cxp   0
xrcn  dcn   cvcn  cfnb  0     sky130_fd_pr__nfet_g5v0d10v5 w=12 l=1 ad=3.48 as=3.48 pd=24.58 ps=24.58 m=6
xrcp  dcp   cvcp  cfpb  cvdda sky130_fd_pr__pfet_g5v0d10v5 w=15 l=1 ad=4.35 as=4.35 pd=30.58 ps=30.58 m=12

.control
set num_threads=1

* A failed operating point must fail here, not fall back to a transient one.
optran 1 1 1 0 10u 0

let vsup = @vdd[dc]
let lost = 0

* ------------------------------------------------------------------------------
* Quiescent point, output at VDDA/2
* ------------------------------------------------------------------------------
op
if length(op1.v(out)) > 0
  let ip = @m.xdut.xout.xmpo.msky130_fd_pr__pfet_g5v0d10v5[id]
  let in = @m.xdut.xout.xmno.msky130_fd_pr__nfet_g5v0d10v5[id]
  let gm2 = @m.xdut.xout.xmpo.msky130_fd_pr__pfet_g5v0d10v5[gm] + @m.xdut.xout.xmno.msky130_fd_pr__nfet_g5v0d10v5[gm]

  * The stage's share of the supply is what its devices draw from VDDA
  * plus the two reference currents that other blocks source into it.
  let stage = ip + @m.xdut.xout.xmps.msky130_fd_pr__pfet_g5v0d10v5[id]
  let stage = stage + @m.xdut.xout.xmdn.msky130_fd_pr__pfet_g5v0d10v5[id]
  let stage = stage + @m.xdut.xout.xmdp.msky130_fd_pr__pfet_g5v0d10v5[id]
  let stage = stage + @m.xdut.xout.xmdr.msky130_fd_pr__pfet_g5v0d10v5[id]
  let stage = stage + @m.xdut.xout.xmla.msky130_fd_pr__pfet_g5v0d10v5[id]
  let stage = stage + @m.xdut.xout.xmlb.msky130_fd_pr__pfet_g5v0d10v5[id]
  let stage = stage + @m.xdut.xout.xmc.msky130_fd_pr__pfet_g5v0d10v5[id]
  let stage = stage + @m.xdut.xout.xmpr.msky130_fd_pr__pfet_g5v0d10v5[id]
  let stage = stage + @m.xdut.xout.xmnd.msky130_fd_pr__nfet_g5v0d10v5[id]
  let stage = stage + @m.xdut.xout.xmsd.msky130_fd_pr__nfet_g5v0d10v5[id]

  let iq_p_ua = 1e6*ip
  let iq_n_ua = 1e6*in
  let iq_min_ua = iq_p_ua
  let iq_max_ua = iq_n_ua
  if iq_n_ua < iq_p_ua
    let iq_min_ua = iq_n_ua
    let iq_max_ua = iq_p_ua
  end
  let gm2_ms = 1e3*gm2
  let stage_ua = 1e6*stage
  let out_dev_mv = 1000*abs(op1.v(out) - vsup/2)
  echo "out_dev_mv = $&out_dev_mv"
  if out_dev_mv > 50
    echo "ERROR: the follower output left VDDA/2 by more than 50 mV, no quiescent figures"
  else
    echo "iq_p_ua = $&iq_p_ua"
    echo "iq_n_ua = $&iq_n_ua"
    echo "iq_min_ua = $&iq_min_ua"
    echo "iq_max_ua = $&iq_max_ua"
    echo "gm2_ms = $&gm2_ms"
    echo "stage_ua = $&stage_ua"
  end
else
  echo "ERROR: the operating point at VDDA/2 did not solve, no quiescent figures"
end
destroy all

* ------------------------------------------------------------------------------
* Cascode margins with the output 0.15 V from either rail
* ------------------------------------------------------------------------------
let levels = vector(2)
let levels[0] = 0.15
let levels[1] = vsup - 0.15
let worst = 1e3
let k = 0
while k < 2
  let level = levels[k]
  alter vsrc dc = $&level
  op
  if length(op1.v(out)) > 0
    let vds_n = op1.v(cxn) - op1.v(cfnb)
    let vds_p = op1.v(cfpb) - op1.v(cxp)
    let margin_n = 1000*(vds_n - @m.xrcn.msky130_fd_pr__nfet_g5v0d10v5[vdsat])
    let margin_p = 1000*(vds_p - @m.xrcp.msky130_fd_pr__pfet_g5v0d10v5[vdsat])
    let float = @m.xdut.xout.xmap.msky130_fd_pr__pfet_g5v0d10v5[id] + @m.xdut.xout.xman.msky130_fd_pr__nfet_g5v0d10v5[id]
    let kcl_n = i(vcn)/float - 1
    let kcl_p = i(vcp)/float - 1
    let ip_ua = 1e6*@m.xdut.xout.xmpo.msky130_fd_pr__pfet_g5v0d10v5[id]
    let in_ua = 1e6*@m.xdut.xout.xmno.msky130_fd_pr__nfet_g5v0d10v5[id]
    let out_err_mv = 1000*(op1.v(out) - level)
    echo "margin_n_mv_at_$&k = $&margin_n"
    echo "margin_p_mv_at_$&k = $&margin_p"
    echo "kcl_n_at_$&k = $&kcl_n"
    echo "kcl_p_at_$&k = $&kcl_p"
    echo "ip_ua_at_$&k = $&ip_ua"
    echo "in_ua_at_$&k = $&in_ua"
    echo "out_err_mv_at_$&k = $&out_err_mv"
    if abs(kcl_n) > 0.05 | abs(kcl_p) > 0.05
      echo "ERROR: a cascode replica does not carry the floating control's current"
      let lost = 1
    end
    if abs(out_err_mv) > 50
      echo "ERROR: the follower output missed its level by more than 50 mV"
      let lost = 1
    end
    if margin_n < worst
      let worst = margin_n
    end
    if margin_p < worst
      let worst = margin_p
    end
  else
    echo "ERROR: the operating point with the output at level $&k did not solve"
    let lost = 1
  end
  destroy all
  let k = k + 1
end

if lost > 0
  echo "ERROR: no cascode margin"
else
  echo "cascode_margin_mv = $&worst"
end
.endc
.end
