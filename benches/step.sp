* step: follower waveform for a 1 V step up and down
* ==============================================================================
* step.sp: follower input and output against time
* ==============================================================================
.include spice/opamp_rrio.spice

* stimulus of the settle bench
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
tran 10n 10u 0 2n

* per-point record, 1.5 us from 0.2 us before each step
* linearize puts the solver's 2 ns steps on the 10 ns grid of the tran line,
* so row k is at k x 10 ns.
linearize src out
let time_up = time[180,330]
let input_up = v(src)[180,330]
let output_up = v(out)[180,330]
let time_down = time[580,730]
let input_down = v(src)[580,730]
let output_down = v(out)[580,730]
print time_up input_up output_up
print time_down input_down output_down

* A failed measure keeps the value set here, which no result can take.
let low_before = -1e3
let high = -1e3
let low_after = -1e3
meas tran low_before find v(out) at=1.9u
meas tran high find v(out) at=5.9u
meas tran low_after find v(out) at=9.9u
let lost = (low_before lt -1) + (high lt -1) + (low_after lt -1)
let swing_up = high - low_before
let swing_down = high - low_after
if lost > 0
  echo "ERROR: a measure found no value, no swings"
else
  echo "swing_up_v = $&swing_up"
  echo "swing_down_v = $&swing_down"
end
.endc
.end
