* ac_cm: open-loop gain, UGF and phase margin over the input common mode
* ==============================================================================
* ac_cm.sp: loop gain against common mode
* ==============================================================================
.include spice/opamp_rrio.spice

* supply and load
vdd   vdda  0     {vdd}
vmid  mid   0     {vdd/2}
vcm   cm    0     {vdd/2}
rsp   cm    inp   1k
xdut  vdda  0 inp inn out vdda 0 0 0 0 vdda 0 0 0 0 opamp_rrio
rl    out   mid   50k
cl    out   0     10p

* output held at VDDA/2 by a shift of (Vcm - VDDA/2) in the feedback path,
* loop broken for AC at the inverting input
esh   fb    out   cm    mid   1
lbrk  fb    nf    1g
cinj  nf    ac    1
vac   ac    0     dc 0 ac 1
rsn   nf    inn   1k

* The shifted loop has a second, railed solution with the inputs beyond a
* rail, so the operating point is started at the intended one.
.nodeset v(out)={vdd/2}

.control
set num_threads=1
let vsup = @vdd[dc]
let npts = 2*ceil(vsup/0.04)
let step = vsup/npts
let cm_v = vector(npts+1)*step
let ugf_v = vector(npts+1)
let pm_v = vector(npts+1)
let gain_v = vector(npts+1)
let out_v = vector(npts+1)
let k = 0
while k <= npts
  let vc = k*step
  alter vcm dc = $&vc
  op
  let out_v[k] = v(out)
  ac dec 20 1 1g
  let loop = -v(out)/v(nf)
  let gdb = db(loop)
  let ph = 180/pi*cph(loop)
  let ugf_at = 0
  let ph_at = 0
  meas ac ugf_at when gdb=0 fall=1
  meas ac ph_at find ph at=ugf_at
  let ugf_v[k] = ugf_at
  let pm_v[k] = 180 + ph_at
  let gain_v[k] = gdb[0]
  destroy all
  let k = k + 1
end

* per-point record for the run log
print cm_v ugf_v pm_v gain_v out_v

* figures
let ugf_mid = ugf_v[npts/2]
let ugf_dev = 100*vecmax(abs(ugf_v/ugf_mid - 1))
let ugf_min = vecmin(ugf_v)/1e6
let pm_min = vecmin(pm_v)
let gain_min = vecmin(gain_v)
let out_dev = 1000*vecmax(abs(out_v - vsup/2))
let lowest = vecmin(ugf_v)
let ugf_mid_mhz = ugf_mid/1e6
echo "out_dev_mv = $&out_dev"
echo "ugf_mid_mhz = $&ugf_mid_mhz"
if out_dev > 50
  echo "ERROR: output left VDDA/2 by more than 50 mV, no figures"
else
  if lowest > 0
    echo "ugf_dev_pct = $&ugf_dev"
    echo "ugf_min_mhz = $&ugf_min"
    echo "pm_min_deg = $&pm_min"
    echo "gain_min_db = $&gain_min"
  else
    echo "ERROR: a unity-gain crossing was not found, no figures"
  end
end
.endc
.end
