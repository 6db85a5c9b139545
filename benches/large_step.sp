* large_step: follower settling after rail-to-rail steps
* ==============================================================================
* large_step.sp: settling after steps between 0.15 V and VDDA - 0.15 V
* ==============================================================================
.include spice/opamp_rrio.spice

* ------------------------------------------------------------------------------
* Fixture
* ------------------------------------------------------------------------------
* Both trim codes are held at 00000, the end of the span. At mid code the
* DACs inject no net current, so a trim current that lags the common mode
* would not show at the output.
.param lp = 0
vdd   vdda  0     {vdd}
vlp   lp    0     {lp*vdd}
vmid  mid   0     {vdd/2}
vsrc  src   0     pwl(0 0.15 1u 0.15 1.01u {vdd-0.15} 9u {vdd-0.15} 9.01u 0.15)
rsp   src   inp   1k
xdut  vdda  0 inp out out 0    0 0 0 0 0    0 0 0 0 lp opamp_rrio
rl    out   mid   50k
cl    out   0     10p

* ------------------------------------------------------------------------------
* Rising step at 1 us, falling step at 9 us
* ------------------------------------------------------------------------------
.control
set num_threads=1
save src out
tran 2n 17u 0 2n

* A failed measure keeps the value set here, which no result can take.
let final_up = -1e3
let final_down = -1e3
let last_up = -1e3
let last_down = -1e3
let peak_up = -1e3
let dip_down = -1e3
let tail_up = -1e3
let tail_down = -1e3

* The final value is the mean of the last 0.5 us of each window, and the
* settling time is the last 1 mV crossing in the window, so a late
* excursion after the first entry into the band still counts.
meas tran final_up avg v(out) from=7.5u to=8.0u
meas tran final_down avg v(out) from=16.5u to=17u
let err_up = abs(v(out) - final_up)
let err_down = abs(v(out) - final_down)
meas tran last_up when err_up=1m cross=last from=1u to=8.0u
meas tran last_down when err_down=1m cross=last from=9u to=17u
meas tran peak_up max v(out) from=1u to=8.0u
meas tran dip_down min v(out) from=9u to=17u
meas tran tail_up max err_up from=6u to=8.0u
meas tran tail_down max err_down from=14u to=17u
let lost = (final_up lt -1) + (final_down lt -1) + (last_up lt -1) + (last_down lt -1)
let lost = lost + (peak_up lt -1) + (dip_down lt -1) + (tail_up lt -1) + (tail_down lt -1)

let t_up = 1e6*(last_up - 1u)
let t_down = 1e6*(last_down - 9u)
let over_up = 1000*(peak_up - final_up)
let under_down = 1000*(final_down - dip_down)
let tail_up_mv = 1000*tail_up
let tail_down_mv = 1000*tail_down
if lost > 0
  echo "ERROR: a measure found no value in its window, no figures"
else
  echo "time_up_us = $&t_up"
  echo "time_down_us = $&t_down"
  echo "overshoot_up_mv = $&over_up"
  echo "undershoot_down_mv = $&under_down"

  * Each window must end settled, or the final value it reports is not one.
  let tail_mv = tail_up_mv
  if tail_down_mv > tail_up_mv
    let tail_mv = tail_down_mv
  end
  if tail_mv > 1
    echo "ERROR: output still outside 1 mV in the last 2 us of a window, no figure"
  else
    let worst = t_up
    if t_down > t_up
      let worst = t_down
    end
    echo "time_us = $&worst"
  end
end
.endc
.end
