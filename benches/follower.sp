* follower: unity-gain follower, 1 ms rail-to-rail input ramp
* ==============================================================================
* follower.sp: follower error and push-pull minimum over the output range
* ==============================================================================
.include spice/opamp_rrio.spice

.param lp = 0
vdd   vdda  0     {vdd}
vlp   lp    0     {lp*vdd}
vmid  mid   0     {vdd/2}
vsrc  src   0     pwl(0 0 20u 0 1.02m {vdd})
rsp   src   inp   1k
xdut  vdda  0 inp out out vdda 0 0 0 0 vdda 0 0 0 0 lp opamp_rrio
rl    out   mid   50k
cl    out   0     10p

.control
set num_threads=1
let vsup = @vdd[dc]
save src out @m.xdut.xout.xmpo.msky130_fd_pr__pfet_g5v0d10v5[id] @m.xdut.xout.xmno.msky130_fd_pr__nfet_g5v0d10v5[id]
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

* smaller of push and pull over the same band, against both at VDDA/2
let push = @m.xdut.xout.xmpo.msky130_fd_pr__pfet_g5v0d10v5[id]
let pull = @m.xdut.xout.xmno.msky130_fd_pr__nfet_g5v0d10v5[id]
let smaller = push*(push le pull) + pull*(push gt pull)
let half = vsup/2
let t_mid = -1
let push_mid = -1
let pull_mid = -1
meas tran t_mid when v(out)=$&half rise=1
meas tran push_mid find push when v(out)=$&half rise=1
meas tran pull_mid find pull when v(out)=$&half rise=1
if t_mid > 0 & push_mid > 0 & pull_mid > 0
  let quiescent = (push_mid + pull_mid)/2
  let ratio = 100*smaller/quiescent
  let least = vecmin(ratio*inband + 1e3*(1 - inband))
  let quiescent_ua = 1e6*quiescent
  echo "quiescent_mid_ua = $&quiescent_ua"
  echo "push_pull_min_pct = $&least"
else
  echo "ERROR: the output never crossed VDDA/2, no push_pull_min_pct"
end
.endc
.end
