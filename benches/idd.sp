* idd: quiescent supply current
* ==============================================================================
* idd.sp: supply current with the output held at VDDA/2
* ==============================================================================
.include spice/opamp_rrio.spice

.param lp = 0
vdd   vdda  0     {vdd}
vlp   lp    0     {lp*vdd}
vmid  mid   0     {vdd/2}
vcm   cm    0     {vdd/2}
rsp   cm    inp   1k
xdut  vdda  0 inp inn out vdda 0 0 0 0 vdda 0 0 0 0 lp opamp_rrio
rl    out   mid   50k
cl    out   0     10p

* output held at VDDA/2 by a shift of (Vcm - VDDA/2) in the feedback path
vsh   fb    out   0
rsn   fb    inn   1k

.control
set num_threads=1
let vsup = @vdd[dc]
let levels = vector(3)*vsup/2
let worst = 0
let stray = 0
let lost = 0
let k = 0
while k < 3
  let vc = levels[k]
  let vs = vc - vsup/2
  alter vcm dc = $&vc
  alter vsh dc = $&vs
  tran 50n 20u

  * A failed measure keeps the value set here, which no result can take.
  let idd_at = -1e3
  let out_at = -1e3
  meas tran idd_at avg i(vdd) from=15u to=20u
  meas tran out_at avg v(out) from=15u to=20u
  if idd_at < -1
    let lost = 1
  end
  if out_at < -1
    let lost = 1
  end

  let ua = -1e6*idd_at
  let dv = 1000*abs(out_at - vsup/2)
  echo "idd_ua_at_$&k = $&ua"
  if ua > worst
    let worst = ua
  end
  if dv > stray
    let stray = dv
  end
  destroy all
  let k = k + 1
end
if lost > 0
  echo "ERROR: a measure found no value in its window, no figures"
else
  echo "out_dev_mv = $&stray"
  if stray > 50
    echo "ERROR: output left VDDA/2 by more than 50 mV, no figure"
  else
    echo "idd_ua = $&worst"
  end
end
.endc
.end
