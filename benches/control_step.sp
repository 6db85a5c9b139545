* control_step: class-AB control loop after a step of its set point
* ==============================================================================
* control_step.sp: quiescent current recovery, follower at VDDA/2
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

* An extra 0.6 uA drawn from the set-point diode raises the set point by
* about a quarter at 2 us and returns it at 8 us.
iset  xdut.xout.vr 0 pwl(0 0 2u 0 2.01u 0.6u 8u 0.6u 8.01u 0)

.control
set num_threads=1

* A failed operating point must fail here, not start the transient from a
* transient one.
optran 1 1 1 0 10u 0

save out @m.xdut.xout.xmpo.msky130_fd_pr__pfet_g5v0d10v5[id] @m.xdut.xout.xmno.msky130_fd_pr__nfet_g5v0d10v5[id]
tran 5n 14u 0 5n

let push = @m.xdut.xout.xmpo.msky130_fd_pr__pfet_g5v0d10v5[id]
let pull = @m.xdut.xout.xmno.msky130_fd_pr__nfet_g5v0d10v5[id]
let smaller = push*(push le pull) + pull*(push gt pull)

* A failed measure keeps the value set here, which no result can take.
let q_start = -1
let q_high = -1
let q_end = -1
let q_peak = -1
let q_dip = -1
let late_up = -1
let late_down = -1
meas tran q_start avg smaller from=1.5u to=2u
meas tran q_high avg smaller from=7.5u to=8u
meas tran q_end avg smaller from=13.5u to=14u
meas tran q_peak max smaller from=2u to=8u
meas tran q_dip min smaller from=8u to=14u
meas tran late_up avg smaller from=6u to=6.5u
meas tran late_down avg smaller from=12u to=12.5u
let lost = (q_start lt 0) + (q_high lt 0) + (q_end lt 0) + (q_peak lt 0) + (q_dip lt 0)
let lost = lost + (late_up lt 0) + (late_down lt 0)

if lost > 0
  echo "ERROR: a measure found no value in its window, no figures"
else
  let step_up = q_high - q_start
  let step_down = q_high - q_end
  let start_ua = 1e6*q_start
  let high_ua = 1e6*q_high
  echo "quiescent_start_ua = $&start_ua"
  echo "quiescent_high_ua = $&high_ua"
  if step_up < 0.05*q_start | step_down < 0.05*q_start
    echo "ERROR: the set-point step moved the quiescent current by less than 5 %, no figure"
  else
    * Each window must end settled, or its final value is not one.
    let drift_up = 100*abs(late_up - q_high)/step_up
    let drift_down = 100*abs(late_down - q_end)/step_down
    let over_up = 100*(q_peak - q_high)/step_up
    let over_down = 100*(q_end - q_dip)/step_down
    echo "late_drift_up_pct = $&drift_up"
    echo "late_drift_down_pct = $&drift_down"
    echo "overshoot_up_pct = $&over_up"
    echo "overshoot_down_pct = $&over_down"
    if drift_up > 1 | drift_down > 1
      echo "ERROR: the quiescent current still moved by more than 1 % of the step 1.5 us before a window's end, no figure"
    else
      let worst = over_up
      if over_down > over_up
        let worst = over_down
      end
      echo "control_overshoot_pct = $&worst"
    end
  end
end
.endc
.end
