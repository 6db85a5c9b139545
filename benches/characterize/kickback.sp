* kickback: follower recovery from a sampling-capacitor kick
* ==============================================================================
* kickback.sp: recovery from a switched 5 pF sampling capacitor
* ==============================================================================
.include spice/opamp_rrio.spice

* ------------------------------------------------------------------------------
* Fixture
* ------------------------------------------------------------------------------
.param lp = 0
vdd   vdda  0     {vdd}
vlp   lp    0     {lp*vdd}
vmid  mid   0     {vdd/2}
vcm   cm    0     {vdd/2}
rsp   cm    inp   1k
xdut  vdda  0 inp out out vdda 0 0 0 0 vdda 0 0 0 0 lp opamp_rrio
rl    out   mid   50k
cl    out   0     10p

* ADC sampling switch, closed at 1 us by 1 ns gate edges
* The transmission gate has an on-resistance of about 290, 470 and 520 Ohm at
* VDDA/4, VDDA/2 and 3 VDDA/4 (tt, 3.3 V), so the sampling time constant is
* near 2.4 ns at mid-supply.
vgn   gn    0     pwl(0 0 1u 0 1.001u {vdd})
vgp   gp    0     pwl(0 {vdd} 1u {vdd} 1.001u 0)
xswn  out   gn    samp  0     sky130_fd_pr__nfet_g5v0d10v5 w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58
xswp  out   gp    samp  vdda  sky130_fd_pr__pfet_g5v0d10v5 w=20 l=0.5 ad=5.8 as=5.8 pd=40.58 ps=40.58
csamp samp  0     5p

* discharged sampling capacitor, held at 0 V through the operating point
.ic v(samp)=0

* ------------------------------------------------------------------------------
* Levels
* ------------------------------------------------------------------------------
.control
set num_threads=1

* A failed operating point must fail here, not fall back to a transient one.
optran 1 1 1 0 10u 0

let vsup = @vdd[dc]
let closing = 1.0005u
let levels = vsup*(vector(3) + 1)/4
let times = vector(3)
let lost = 0
let stray = 0
let k = 0
while k < 3
  let level = levels[k]
  alter vcm dc = $&level
  save out samp
  tran 2n 5u 0 2n

  * A failed measure keeps the value set here, which no result can take.
  let settled = -1e3
  let last = -1
  meas tran settled avg v(out) from=4.8u to=5u
  let err = abs(v(out) - settled)
  meas tran last when err=1m cross=last from=1u to=4.8u
  if settled < -1
    let lost = 1
  end
  if last < 0
    let lost = 1
  end
  let dev = 1000*abs(settled - level)
  if dev > stray
    let stray = dev
  end
  let times[k] = 1e9*(last - closing)
  destroy all
  let k = k + 1
end

* ------------------------------------------------------------------------------
* Figures
* ------------------------------------------------------------------------------
echo "out_dev_mv = $&stray"
if lost > 0
  echo "ERROR: a measure found no value, no recovery times"
else
  if stray > 50
    echo "ERROR: the settled output is more than 50 mV off its level, no figures"
  else
    let quarter = times[0]
    let half = times[1]
    let three_quarter = times[2]
    let worst = vecmax(times)
    echo "recovery_quarter_ns = $&quarter"
    echo "recovery_half_ns = $&half"
    echo "recovery_three_quarter_ns = $&three_quarter"
    echo "recovery_ns = $&worst"
  end
end
.endc
.end
