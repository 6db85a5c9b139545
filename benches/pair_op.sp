* pair_op: input pair inversion level and stage headroom
* ==============================================================================
* pair_op.sp: pair gm/ID at I_T/2 and switch headroom
* ==============================================================================
.include spice/opamp_rrio.spice

.param lp = 0
vdd   vdda  0     {vdd}
vlp   lp    0     {lp*vdd}
vmid  mid   0     {vdd/2}
vcm   cm    0     {vdd/2}
rsp   cm    inp   1k
xdut  vdda  0 inp inn out vdda 0 0 0 0 vdda 0 0 0 0 lp opamp_rrio
rl    out   mid   50k
cl    out   0     10p
rsn   out   inn   1k

* ------------------------------------------------------------------------------
* Replicas of the core devices
* ------------------------------------------------------------------------------
* Device names change in an extracted core, so operating points are read from
* bench-side replicas whose terminals follow the core's nets through unity
* VCVSs. Each replica is drawn as the layout's unit fingers (layout/input_core.py),
* whose narrow-width shift moves a 4 um finger about 10 % from one 8 um device
* near threshold at ss_cold, so the schematic core sits a few per cent off them.
* Kirchhoff's law at each tail node, summed over the replicas of the tail,
* mirror, switch and degeneration, shows that they follow the core, and the sum
* is held to 5 %. The pair's own current differs from its degeneration current
* by the trim DAC's net current, printed as dac_*_ua.
ecdd  cvdda 0     vdda           0     1
ecin  cinp  0     inp            0     1
ecinn cinn  0     inn            0     1
ecbn  cibn  0     xdut.ibn       0     1
ecbp  cibp  0     xdut.ibp       0     1
ecrn  crefn 0     xdut.refn      0     1
ecrp  crefp 0     xdut.refp      0     1
ecdn  cdn3  0     xdut.dn3       0     1
ecdp  cdp3  0     xdut.dp3       0     1
ecsn  csn   0     xdut.xcore.sn  0     1
ecsp  csp   0     xdut.xcore.sp  0     1
ecna  csna  0     xdut.sna       0     1
ecnb  csnb  0     xdut.snb       0     1
ecpa  cspa  0     xdut.spa       0     1
ecpb  cspb  0     xdut.spb       0     1
ecfpa cfpa  0     xdut.xcore.fpa 0     1
ecfpb cfpb  0     xdut.xcore.fpb 0     1
ecfna cfna  0     xdut.xcore.fna 0     1
ecfnb cfnb  0     xdut.xcore.fnb 0     1

* NMOS side
vn1   cfpb  dn1   0
vn2   cfpa  dn2   0
vsn   cdp3  dsn   0
vtn   csn   dtn   0
vmn   csn   dmn   0
xrn1  dn1   cinp  csna  csn   sky130_fd_pr__nfet_g5v0d10v5 w=3.4  l=8.2 ad=0.986 as=0.986 pd=7.38  ps=7.38  m=4
xrn2  dn2   cinn  csnb  csn   sky130_fd_pr__nfet_g5v0d10v5 w=3.4  l=8.2 ad=0.986 as=0.986 pd=7.38  ps=7.38  m=4
xrsn  dsn   crefn csn   csn   sky130_fd_pr__nfet_g5v0d10v5 w=7    l=2   ad=2.03  as=2.03  pd=14.58 ps=14.58 m=8
xrtn  dtn   cibn  0     0     sky130_fd_pr__nfet_g5v0d10v5 w=4    l=2   ad=1.16  as=1.16  pd=8.58  ps=8.58  m=2
xrmn  dmn   cdn3  0     0     sky130_fd_pr__nfet_g5v0d10v5 w=4.665 l=2  ad=1.353 as=1.353 pd=9.91  ps=9.91  m=2
vrna  csna  rna   0
vrnb  csnb  rnb   0
xrna1 rna   rna2  0     sky130_fd_pr__res_high_po_5p73 l=9
xrna2 rna   rna2  0     sky130_fd_pr__res_high_po_5p73 l=9
xrna3 rna2  csn   0     sky130_fd_pr__res_high_po_5p73 l=9
xrna4 rna2  csn   0     sky130_fd_pr__res_high_po_5p73 l=9
xrnb1 rnb   rnb2  0     sky130_fd_pr__res_high_po_5p73 l=9
xrnb2 rnb   rnb2  0     sky130_fd_pr__res_high_po_5p73 l=9
xrnb3 rnb2  csn   0     sky130_fd_pr__res_high_po_5p73 l=9
xrnb4 rnb2  csn   0     sky130_fd_pr__res_high_po_5p73 l=9

* PMOS side
vp1   dp1   cfnb  0
vp2   dp2   cfna  0
vsp   dsp   cdn3  0
vtp   dtp   csp   0
vmp   dmp   csp   0
xrp1  dp1   cinp  cspa  csp   sky130_fd_pr__pfet_g5v0d10v5 w=8.25  l=7 ad=2.393 as=2.393 pd=17.08 ps=17.08 m=4
xrp2  dp2   cinn  cspb  csp   sky130_fd_pr__pfet_g5v0d10v5 w=8.25  l=7 ad=2.393 as=2.393 pd=17.08 ps=17.08 m=4
xrsp  dsp   crefp csp   csp   sky130_fd_pr__pfet_g5v0d10v5 w=12.5 l=2   ad=3.625 as=3.625 pd=25.58 ps=25.58 m=8
xrtp  dtp   cibp  cvdda cvdda sky130_fd_pr__pfet_g5v0d10v5 w=10   l=2   ad=2.9   as=2.9   pd=20.58 ps=20.58 m=4
xrmp  dmp   cdp3  cvdda cvdda sky130_fd_pr__pfet_g5v0d10v5 w=11.665 l=2 ad=3.383 as=3.383 pd=23.91 ps=23.91 m=4
vrpa  rpa   cspa  0
vrpb  rpb   cspb  0
xrpa1 rpa   rpa2  0     sky130_fd_pr__res_high_po_5p73 l=9
xrpa2 rpa   rpa2  0     sky130_fd_pr__res_high_po_5p73 l=9
xrpa3 rpa2  csp   0     sky130_fd_pr__res_high_po_5p73 l=9
xrpa4 rpa2  csp   0     sky130_fd_pr__res_high_po_5p73 l=9
xrpb1 rpb   rpb2  0     sky130_fd_pr__res_high_po_5p73 l=9
xrpb2 rpb   rpb2  0     sky130_fd_pr__res_high_po_5p73 l=9
xrpb3 rpb2  csp   0     sky130_fd_pr__res_high_po_5p73 l=9
xrpb4 rpb2  csp   0     sky130_fd_pr__res_high_po_5p73 l=9

* ------------------------------------------------------------------------------
* Pair devices at I_T/2
* ------------------------------------------------------------------------------
* At 3.0 V a switch already takes part of its tail at mid-supply, so each
* pair is also biased alone at half its tail current. Its body stands at 0 V
* for the tail node, its source sits above by the degeneration drop scaled to
* I_T/2, its drain keeps the core's V_DS, and a servo sets the gate. The gate
* voltage is then the pair's share of the headroom. The servo must bring the
* device's own current within 1 % of I_T/2, or no figure is printed.
fqn   0     qdn   vtn   0.5
eqn   qgn   0     qdn   qdr   100
bqsn  qsn   0     v = (v(csna) - v(csn))*0.5*i(vtn)/i(vrna)
bqdn  qdr   0     v = v(qsn) + v(cfpb) - v(csna)
xqn   qdn   qgn   qsn   0     sky130_fd_pr__nfet_g5v0d10v5 w=3.4  l=8.2 ad=0.986 as=0.986 pd=7.38  ps=7.38  m=4

fqp   qdp   0     vtp   0.5
eqp   qgp   0     qdp   qpr   100
bqsp  qsp   0     v = (v(cspa) - v(csp))*0.5*i(vtp)/i(vrpa)
bqdp  qpr   0     v = v(qsp) + v(cfnb) - v(cspa)
xqp   qdp   qgp   qsp   0     sky130_fd_pr__pfet_g5v0d10v5 w=8.25  l=7 ad=2.393 as=2.393 pd=17.08 ps=17.08 m=4

.nodeset v(qgn)=1 v(qgp)=-1.2

.control
set num_threads=1

* A failed operating point must fail here, not fall back to a transient one.
optran 1 1 1 0 10u 0

let vsup = @vdd[dc]
op
if length(op1.v(out)) = 0
  echo "ERROR: the operating point did not solve, no figures"
else
  let tail_n = i(vtn)
  let tail_p = i(vtp)
  let kcl_n = (i(vrna) + i(vrnb) + i(vsn))/(tail_n + 3*i(vmn)) - 1
  let kcl_p = (i(vrpa) + i(vrpb) + i(vsp))/(tail_p + 3*i(vmp)) - 1
  let dac_n = 1e6*(i(vn1) + i(vn2) - i(vrna) - i(vrnb))
  let dac_p = 1e6*(i(vp1) + i(vp2) - i(vrpa) - i(vrpb))
  let id_qn = abs(@m.xqn.msky130_fd_pr__nfet_g5v0d10v5[id])
  let gm_qn = abs(@m.xqn.msky130_fd_pr__nfet_g5v0d10v5[gm])
  let id_qp = abs(@m.xqp.msky130_fd_pr__pfet_g5v0d10v5[id])
  let gm_qp = abs(@m.xqp.msky130_fd_pr__pfet_g5v0d10v5[gm])
  let vdsat_tn = @m.xrtn.msky130_fd_pr__nfet_g5v0d10v5[vdsat]
  let vdsat_tp = abs(@m.xrtp.msky130_fd_pr__pfet_g5v0d10v5[vdsat])
  let vgt_n = v(qgn)
  let vgt_p = -v(qgp)
  let headroom = vgt_n + vgt_p + vdsat_tn + vdsat_tp
  let out_dev = 1000*abs(v(out) - vsup/2)
  let channel_n = id_qn/(0.5*tail_n)
  let channel_p = id_qp/(0.5*tail_p)

  let ua_tn = 1e6*tail_n
  let ua_tp = 1e6*tail_p
  let ua_n1 = 1e6*i(vn1)
  let ua_p1 = 1e6*i(vp1)
  echo "tail_n_ua = $&ua_tn"
  echo "tail_p_ua = $&ua_tp"
  echo "pair_n_ua_at_mid = $&ua_n1"
  echo "pair_p_ua_at_mid = $&ua_p1"
  echo "vgate_tail_n_v = $&vgt_n"
  echo "vgate_tail_p_v = $&vgt_p"
  echo "vdsat_tail_n_v = $&vdsat_tn"
  echo "vdsat_tail_p_v = $&vdsat_tp"
  echo "dac_n_ua = $&dac_n"
  echo "dac_p_ua = $&dac_p"
  echo "kcl_n = $&kcl_n"
  echo "kcl_p = $&kcl_p"
  echo "channel_share_n = $&channel_n"
  echo "channel_share_p = $&channel_p"
  echo "out_dev_mv = $&out_dev"

  if out_dev > 50
    echo "ERROR: output left VDDA/2 by more than 50 mV, no figures"
  else
    if abs(kcl_n) > 0.05 | abs(kcl_p) > 0.05
      echo "ERROR: the replica currents do not add up at a tail node, no figures"
    else
      if abs(channel_n - 1) > 0.01 | abs(channel_p - 1) > 0.01
        echo "ERROR: a servo missed I_T/2 in its pair device, no figures"
      else
        let gmid_n = gm_qn/id_qn
        let gmid_p = gm_qp/id_qp
        echo "gmid_n = $&gmid_n"
        echo "gmid_p = $&gmid_p"
        echo "headroom_v = $&headroom"
      end
    end
  end
end
.endc
.end
