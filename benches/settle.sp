* settle: follower settling after 1 V steps
* ==============================================================================
* settle.sp: time to stay within 1 mV after a 1 V step up and down
* ==============================================================================
.include spice/opamp_rrio.spice

.param lp = 0
vdd   vdda  0     {vdd}
vlp   lp    0     {lp*vdd}
vmid  mid   0     {vdd/2}
vsrc  src   0     pwl(0 {vdd/2-0.5} 2u {vdd/2-0.5} 2.01u {vdd/2+0.5} 6u {vdd/2+0.5} 6.01u {vdd/2-0.5})
rsp   src   inp   1k
xdut  vdda  0 inp out out vdda 0 0 0 0 vdda 0 0 0 0 lp opamp_rrio
rl    out   mid   50k
cl    out   0     10p

.control
set num_threads=1
save src out
tran 1n 10u 0 2n

* A failed measure keeps the value set here, which no result can take.
let final_up = -1e3
let final_down = -1e3
let last_up = -1e3
let last_down = -1e3
meas tran final_up find v(out) at=5.9u
meas tran final_down find v(out) at=9.9u
let err_up = abs(v(out) - final_up)
let err_down = abs(v(out) - final_down)
meas tran last_up when err_up=1m cross=last from=2u to=5.9u
meas tran last_down when err_down=1m cross=last from=6u to=9.9u
let lost = (final_up lt -1) + (final_down lt -1) + (last_up lt -1) + (last_down lt -1)

let t_up = 1e6*(last_up - 2u)
let t_down = 1e6*(last_down - 6u)
let worst = t_up
if t_down > t_up
  let worst = t_down
end
if lost > 0
  echo "ERROR: a measure found no value, no settling time"
else
  echo "time_up_us = $&t_up"
  echo "time_down_us = $&t_down"
  echo "time_us = $&worst"
end
.endc
.end
