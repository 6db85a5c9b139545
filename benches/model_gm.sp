* model_gm: pair transconductance and node x for the model
* ==============================================================================
* model_gm.sp: input gm, pair share and admittance at the gates
* ==============================================================================
* benches/model.py runs this deck after the header and the netlist. The blocks
* are wired as in opamp_rrio, with the trim DACs at mid code.

.param lp = 0
vdd    vdda  0     {vdd}
vlp   lp    0     {lp*vdd}
xbias  vdda  0     ibn   ibp   ibo   ibnb  ibpb   lp    bias
xcore  vdda  0     inp   inn   xp    xn    ap    an    ibn   ibp   refn  refp  vcn
+      vcp   dn3   dp3   sna   snb   spa   spb     lp    input_core
xibias vdda  0     ibnb  ibpb  refn  refp  vcn   vcp   dn3   dp3     lp    input_bias
xtref  vdda  0     itrimn itrimp iset trim_reference
xdacn  vdda  0     itrimn snb  sna   vdda  0     0     0     0     trim_dac_n
xdacp  vdda  0     itrimp spb  spa   vdda  0     0     0     0     trim_dac_p
xout   vdda  0     xp    xn    ap    an    out   ibo   iset   lp    output_stage

* ------------------------------------------------------------------------------
* Fixture
* ------------------------------------------------------------------------------
vmid   mid   0     {vdd/2}
vcm    cm    0     dc {vdd/2} pwl(0 0 1m {vdd})
vdelta cm    cmp   0
rsp    cmp   inp   1k
rl     out   mid   50k
cl     out   0     10p

* output held at VDDA/2 by a shift of (Vcm - VDDA/2) in the feedback path
esh    fb    out   cm    mid   1
rsn    fb    inn   1k

* gate holds, open until the mid-supply operating point is known
vholdp xhp   0     0
rholdp xp    xhp   1e12
vholdn xhn   0     0
rholdn xn    xhn   1e12

* output held for AC, open for DC, and a test current split between the gates,
* which the model takes as its one node x
chold  out   0     1
itestp 0     xp    dc 0 ac 0.5
itestn 0     xn    dc 0 ac 0.5

.nodeset v(out)={vdd/2}
.option keepopinfo

* ------------------------------------------------------------------------------
* Mid-supply operating point and admittance at the gates
* ------------------------------------------------------------------------------
.control
set num_threads=1
set numdgt=10

* A failed operating point must not fall back to a transient one.
optran 1 1 1 0 10u 0

let vsup = @vdd[dc]
let delta = 1e-3
let step = 0.01

* results live in the const plot, so that every later plot can read them
let xp_hold = vector(1)
let xn_hold = vector(1)
let out_shift = vector(1)
let idd = vector(1)
let bias = vector(1)
let solved = vector(1)

* chold holds the output and with it inn, so the test current sees the gates
* alone
ac dec 10 1k 1g
if length(op1.v(out)) > 0
  let solved[0] = 1
end
let xp_hold[0] = op1.v(xp)
let xn_hold[0] = op1.v(xn)
let out_shift[0] = 1000*(op1.v(out) - vsup/2)
let idd[0] = -1e6*op1.vdd#branch
let bias[0] = 1e6*op1.@m.xbias.xm1.msky130_fd_pr__nfet_g5v0d10v5[id]
let y_x = 2/(v(xp) + v(xn))
wrdata core_x.txt y_x
destroy all

* ------------------------------------------------------------------------------
* Common-mode ramps with the gates held
* ------------------------------------------------------------------------------
* With both gates held at their mid-supply levels, the output stays put and
* the core's current into them is read at both signs of a small input step. Both pair
* degenerations are of one resistor type and size, so the voltage step across
* each pair's sources gives the ratio of the two pair currents.
* Slow transient ramps take the place of dc sweeps, which step gmin at every
* point. The displacement currents of the ramp are alike in both runs and
* cancel in the difference.
* chold is cut before the ramps, because at 1 F it slows the transient
alter vholdp dc = $&xp_hold
alter vholdn dc = $&xn_hold
alter rholdp resistance = 1e-3
alter rholdn resistance = 1e-3
alter chold capacitance = 1e-15
alter vcm dc = 0
let npts = floor(vsup/step + 0.5)
let tstep = 1e-3/npts
save cm sna snb spa spb vholdp#branch vholdn#branch

alter vdelta dc = $&delta
tran $&tstep 1m 0 $&tstep
linearize cm sna snb spa spb vholdp#branch vholdn#branch
let cm_v = v(cm)
let current_plus = i(vholdp) + i(vholdn)
let drive_n_plus = v(sna) - v(snb)
let drive_p_plus = v(spa) - v(spb)

let minus = -delta
alter vdelta dc = $&minus
tran $&tstep 1m 0 $&tstep
linearize cm sna snb spa spb vholdp#branch vholdn#branch
let current_minus = i(vholdp) + i(vholdn)
let drive_n_minus = v(sna) - v(snb)
let drive_p_minus = v(spa) - v(spb)

let gm_v = (tran2.current_plus - current_minus)/(2*delta)
let drive_n = abs(tran2.drive_n_plus - drive_n_minus)
let drive_p = abs(tran2.drive_p_plus - drive_p_minus)
let share_v = drive_n/(drive_n + drive_p)
let npts = length(gm_v)

* ------------------------------------------------------------------------------
* Points for the model fit
* ------------------------------------------------------------------------------
echo "op_solved = $&solved"
echo "out_shift_mv = $&out_shift"
echo "bias_ua = $&bias"
echo "idd_ua = $&idd"
echo "gm_points = $&npts"
let k = 0
while k < npts
  let point_cm = tran2.cm_v[k]
  let point_gm = gm_v[k]
  let point_share = share_v[k]
  echo "gm_point $&k $&point_cm $&point_gm $&point_share"
  let k = k + 1
end
.endc
.end
