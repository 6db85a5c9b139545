* startup: followers after a slow supply ramp
* ==============================================================================
* startup.sp: output error after a 1 ms supply ramp from 0 V
* ==============================================================================
.include spice/opamp_rrio.spice

* supply and inputs ramp together
vdd   vdda  0     pwl(0 0 1m {vdd})
vmid  mid   0     pwl(0 0 1m {vdd/2})
vlo   srclo 0     pwl(0 0 1m {vdd/4})
vhi   srchi 0     pwl(0 0 1m {3*vdd/4})

* follower at VDDA/4
rspa  srclo inpa  1k
xa    vdda  0 inpa outa outa vdda 0 0 0 0 vdda 0 0 0 0 opamp_rrio
rla   outa  mid   50k
cla   outa  0     10p

* follower at 3 VDDA/4
rspb  srchi inpb  1k
xb    vdda  0 inpb outb outb vdda 0 0 0 0 vdda 0 0 0 0 opamp_rrio
rlb   outb  mid   50k
clb   outb  0     10p

.control
set num_threads=1

* The default gmin of 1e-12 S across every junction is leakage enough to start
* a beta multiplier with no start-up device at all, so it is lowered towards
* the junction leakage of the kit.
option gmin=1e-15
save srclo srchi outa outb xa.xbias.ns xb.xbias.ns
tran 1u 1.2m 0 2u uic
meas tran ea find v(outa) at=1.2m
meas tran eb find v(outb) at=1.2m
meas tran sa find v(srclo) at=1.2m
meas tran sb find v(srchi) at=1.2m
meas tran bias_a find v(xa.xbias.ns) at=1.2m
meas tran bias_b find v(xb.xbias.ns) at=1.2m
let err_a = 1000*abs(ea - sa)
let err_b = 1000*abs(eb - sb)
let worst = err_a
if err_b > err_a
  let worst = err_b
end
let rb_mv = 1000*bias_a
echo "bias_reference_mv = $&rb_mv"
echo "error_mv = $&worst"
.endc
.end
