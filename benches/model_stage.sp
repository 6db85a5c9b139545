* model_stage: output stage and its compensation for the model
* ==============================================================================
* model_stage.sp: gm2, r2, Cc and Rz of the output stage
* ==============================================================================
* benches/model.py runs this deck after the header and the netlist. The
* output stage is fed by the bias block and the trim reference, whose other
* outputs are left open or grounded. Ideal sources stand in for the summing
* circuit's two branch currents at mid-supply, because the control loop holds
* the quiescent current whatever the branch carries.

.param lp = 0
vdd    vdda  0     {vdd}
vlp   lp    0     {lp*vdd}
xbias  vdda  0     ibn   ibp   ibo   ibnb  ibpb   lp    bias
xtref  vdda  0     0     0     iset  trim_reference
xout   vdda  0     xp    xn    ap    an    out   ibo   iset   lp    output_stage

* summing-circuit branches
* Each branch carries about 25 uA with lp low and a quarter of it with lp high,
* where ap sits 1.06 V below VDDA instead of 1.25 V (macro at tt).
.param branch = {25u - 18.75u*lp}
.param ap_drop = {1.25 - 0.19*lp}
itop   vdda  xp    dc {branch}
ibot   xn    0     dc {branch}
vap    ap    0     dc {vdd-ap_drop}
imbot  an    0     dc {branch}

* ------------------------------------------------------------------------------
* Fixture
* ------------------------------------------------------------------------------
vmid   mid   0     {vdd/2}

* gate servo, which holds the output at VDDA/2 for DC and opens for AC, and
* one drive for both gates, which move together in the amplifier
eservo xs    mid   out   mid   1000
lservo xs    xp    1g
cxp    xp    xac   1
cxn    xn    xac   1
vxac   xac   0     dc 0 ac 1

* output held for AC through the ammeter
vam    out   oh    0
cout   oh    oac   1
voac   oac   0     dc 0 ac 0

.nodeset v(out)={vdd/2}
.option keepopinfo

.control
set num_threads=1
set numdgt=10

* A failed operating point must not fall back to a transient one.
optran 1 1 1 0 10u 0

let vsup = @vdd[dc]
let solved = 0*vector(2)
let out_shift = vector(2)
let bias_ua = vector(2)

* ------------------------------------------------------------------------------
* gates driven, output held
* ------------------------------------------------------------------------------
ac dec 10 1k 1g
if length(op1.v(out)) > 0
  let solved[0] = 1
end
let out_shift[0] = 1000*(op1.v(out) - vsup/2)
let bias_ua[0] = 1e6*op1.@m.xbias.xm1.msky130_fd_pr__nfet_g5v0d10v5[id]
let y_x = -i(vxac)/v(xp)
let y_out = i(vam)/v(xp)
wrdata stage_x.txt y_x
wrdata stage_forward.txt y_out
destroy all

* ------------------------------------------------------------------------------
* Output driven, gates held
* ------------------------------------------------------------------------------
alter vxac acmag = 0
alter voac acmag = 1
ac dec 10 1k 1g
if length(op1.v(out)) > 0
  let solved[1] = 1
end
let out_shift[1] = 1000*(op1.v(out) - vsup/2)
let bias_ua[1] = 1e6*op1.@m.xbias.xm1.msky130_fd_pr__nfet_g5v0d10v5[id]
let y_o = -i(vam)/v(out)
wrdata stage_out.txt y_o
destroy all

* ------------------------------------------------------------------------------
* Figures
* ------------------------------------------------------------------------------
let all_solved = vecmin(solved)
let shift_max = vecmax(abs(out_shift))
let bias_min = vecmin(bias_ua)
let bias_max = vecmax(bias_ua)
echo "stage_solved = $&all_solved"
echo "stage_out_shift_mv = $&shift_max"
echo "stage_bias_min_ua = $&bias_min"
echo "stage_bias_max_ua = $&bias_max"
.endc
.end
