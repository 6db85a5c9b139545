* swing: output swing into the rated load
* ==============================================================================
* swing.sp: open-loop output levels, 100 mV overdrive
* ==============================================================================
.include spice/opamp_rrio.spice

.param lp = 0
vdd   vdda  0     {vdd}
vlp   lp    0     {lp*vdd}
vmid  mid   0     {vdd/2}
vp    sp    0     {vdd/2+0.1}
vn    sn    0     {vdd/2}
rsp   sp    inp   1k
rsn   sn    inn   1k
xdut  vdda  0 inp inn out vdda 0 0 0 0 vdda 0 0 0 0 lp opamp_rrio
rl    out   mid   50k
cl    out   0     10p

.control
set num_threads=1

* A failed operating point must fail here, not fall back to a transient one.
optran 1 1 1 0 10u 0

let vsup = @vdd[dc]
let vlow = vsup/2 - 0.1

* each level is read from its own plot op1, so a failed one reads nothing
op
if length(op1.v(out)) > 0
  let voh_drop = 1000*(vsup - op1.v(out))
  echo "voh_drop_mv = $&voh_drop"
else
  echo "ERROR: the operating point with the input high did not solve, no voh_drop_mv"
end
destroy all

alter vp dc = $&vlow
op
if length(op1.v(out)) > 0
  let vol = 1000*op1.v(out)
  echo "vol_mv = $&vol"
else
  echo "ERROR: the operating point with the input low did not solve, no vol_mv"
end
destroy all
.endc
.end
