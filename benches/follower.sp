* follower: unity-gain follower, 1 ms rail-to-rail input ramp
* ==============================================================================
* follower.sp: follower error over the output range
* ==============================================================================
.include spice/opamp_rrio.spice

vdd   vdda  0     {vdd}
vmid  mid   0     {vdd/2}
vsrc  src   0     pwl(0 0 20u 0 1.02m {vdd})
rsp   src   inp   1k
xdut  vdda  0 inp out out vdda 0 0 0 0 vdda 0 0 0 0 opamp_rrio
rl    out   mid   50k
cl    out   0     10p

.control
set num_threads=1
let vsup = @vdd[dc]
save src out
tran 0.2u 1.02m 0 0.5u
let inband = (v(out) gt 0.2) * (v(out) lt vsup - 0.2)
let err = 1000*abs(v(out) - v(src))*inband
let worst = vecmax(err)
let covered = vecmax(inband)
if covered > 0
  echo "error_mv = $&worst"
else
  echo "ERROR: the output never entered 0.2 V to VDDA - 0.2 V"
end
.endc
.end
