* startup: followers after a slow supply ramp
* ==============================================================================
* startup.sp: output error after a 1 ms supply ramp from 0 V
* ==============================================================================
.include spice/opamp_rrio.spice

* supply and inputs ramp together, the dc values serve the reference op
.param lp = 0
vdd   vdda  0     dc {vdd}     pwl(0 0 1m {vdd})
vlp   lp    0     {lp*vdd}
vmid  mid   0     dc {vdd/2}   pwl(0 0 1m {vdd/2})
vlo   srclo 0     dc {vdd/4}   pwl(0 0 1m {vdd/4})
vhi   srchi 0     dc {3*vdd/4} pwl(0 0 1m {3*vdd/4})

* follower at VDDA/4
rspa  srclo inpa  1k
xa    vdda  0 inpa outa outa vdda 0 0 0 0 vdda 0 0 0 0 lp opamp_rrio
rla   outa  mid   50k
cla   outa  0     10p

* follower at 3 VDDA/4
rspb  srchi inpb  1k
xb    vdda  0 inpb outb outb vdda 0 0 0 0 vdda 0 0 0 0 lp opamp_rrio
rlb   outb  mid   50k
clb   outb  0     10p

.control
set num_threads=1

* A failed operating point must fail here, not fall back to a transient one,
* which can leave the trim reference without current.
optran 1 1 1 0 10u 0

* trim reference at its operating point, from the voltage across R2
* The operating point is taken at the default gmin, because at 1e-15 S it
* fell back to a transient at ss_cold and landed on the zero-current state.
let ptat_op_a = vector(1)
let ptat_op_b = vector(1)
let op_solved = vector(1)
op
if length(op1.v(xa.xtref.b)) > 0
  let op_solved[0] = 1
  let ptat_op_a[0] = op1.v(xa.xtref.b) - op1.v(xa.xtref.e2)
  let ptat_op_b[0] = op1.v(xb.xtref.b) - op1.v(xb.xtref.e2)
end
destroy all

* The default gmin of 1e-12 S across every junction is leakage enough to start
* a beta multiplier with no start-up device at all, so it is lowered towards
* the junction leakage of the kit.
option gmin=1e-15

save srclo srchi outa outb xa.xbias.ns xb.xbias.ns xa.xtref.b xa.xtref.e2 xb.xtref.b xb.xtref.e2
tran 1u 1.2m 0 2u uic

* A failed measure keeps the value set here, which no result can take.
let ea = -1e3
let eb = -1e3
let sa = -1e3
let sb = -1e3
let bias_a = -1e3
let bias_b = -1e3
let ptat_a = -1e3
let ptat_b = -1e3
meas tran ea find v(outa) at=1.2m
meas tran eb find v(outb) at=1.2m
meas tran sa find v(srclo) at=1.2m
meas tran sb find v(srchi) at=1.2m
meas tran bias_a find v(xa.xbias.ns) at=1.2m
meas tran bias_b find v(xb.xbias.ns) at=1.2m
let ptat_wave_a = v(xa.xtref.b) - v(xa.xtref.e2)
let ptat_wave_b = v(xb.xtref.b) - v(xb.xtref.e2)
meas tran ptat_a find ptat_wave_a at=1.2m
meas tran ptat_b find ptat_wave_b at=1.2m
let lost = (ea lt -1) + (eb lt -1) + (sa lt -1) + (sb lt -1) + (bias_a lt -1) + (bias_b lt -1) + (ptat_a lt -1) + (ptat_b lt -1)

if lost > 0
  echo "ERROR: a measure found no value at the end of the ramp, no figures"
else
  let err_a = 1000*abs(ea - sa)
  let err_b = 1000*abs(eb - sb)
  let worst = err_a
  if err_b > err_a
    let worst = err_b
  end
  let rb_mv = 1000*bias_a
  echo "bias_reference_mv = $&rb_mv"
  echo "error_mv = $&worst"

  * trim reference after the ramp, as a ratio to its operating point
  if op_solved > 0
    let ratio_a = ptat_a/ptat_op_a
    let ratio_b = ptat_b/ptat_op_b
    let ratio = ratio_a
    if abs(ratio_b - 1) > abs(ratio_a - 1)
      let ratio = ratio_b
    end
    let ptat_mv = 1000*ptat_op_a
    echo "trim_reference_op_mv = $&ptat_mv"
    if ptat_mv > 10
      echo "trim_reference_ratio = $&ratio"
    else
      echo "ERROR: the operating point found the trim reference without current, no ratio"
    end
  else
    echo "ERROR: the reference operating point did not solve, no ratio"
  end
end
.endc
.end
