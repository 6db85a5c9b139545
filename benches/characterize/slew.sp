* slew: follower slew rate for a large step
* ==============================================================================
* slew.sp: rising and falling slew rate of a large step
* ==============================================================================
.include spice/opamp_rrio.spice

.param lp = 0
vdd   vdda  0     {vdd}
vlp   lp    0     {lp*vdd}
vmid  mid   0     {vdd/2}
vsrc  src   0     pwl(0 0.5 1u 0.5 1.001u {vdd-0.5} 4u {vdd-0.5} 4.001u 0.5)
rsp   src   inp   1k
xdut  vdda  0 inp out out vdda 0 0 0 0 vdda 0 0 0 0 lp opamp_rrio
rl    out   mid   50k
cl    out   0     10p

.control
set num_threads=1

* A failed operating point must fail here, not fall back to a transient one.
optran 1 1 1 0 10u 0

let vsup = @vdd[dc]
let low = 0.5
let high = vsup - 0.5
let level_20 = low + 0.2*(high - low)
let level_80 = low + 0.8*(high - low)
save src out
tran 2n 7u 0 2n

* A failed measure keeps the value set here, which no result can take.
let rise_20 = -1
let rise_80 = -1
let fall_80 = -1
let fall_20 = -1
meas tran rise_20 when v(out)=level_20 rise=1 from=1u to=4u
meas tran rise_80 when v(out)=level_80 rise=1 from=1u to=4u
meas tran fall_80 when v(out)=level_80 fall=1 from=4u to=7u
meas tran fall_20 when v(out)=level_20 fall=1 from=4u to=7u
let lost = (rise_20 lt 0) + (rise_80 lt 0) + (fall_80 lt 0) + (fall_20 lt 0)

if lost > 0
  echo "ERROR: the output did not cross 20 % and 80 % of the step, no slew rate"
else
  let slew_rise = 1e-6*(level_80 - level_20)/(rise_80 - rise_20)
  let slew_fall = 1e-6*(level_80 - level_20)/(fall_20 - fall_80)
  echo "slew_rise_v_per_us = $&slew_rise"
  echo "slew_fall_v_per_us = $&slew_fall"
end
.endc
.end
