* model_ac: loop gain at 0 V, VDDA/2 and VDDA common mode
* ==============================================================================
* model_ac.sp: unity-gain frequency in the ac_cm fixture
* ==============================================================================
* benches/model.py runs this deck on the transistors and on the compiled
* model, so it names nothing inside opamp_rrio.

.param lp = 0
vdd   vdda  0     {vdd}
vlp   lp    0     {lp*vdd}
vmid  mid   0     {vdd/2}
vcm   cm    0     {vdd/2}
rsp   cm    inp   1k
xdut  vdda  0 inp inn out vdda 0 0 0 0 vdda 0 0 0 0 lp opamp_rrio
rl    out   mid   50k
cl    out   0     10p

* output held at VDDA/2 by a shift of (Vcm - VDDA/2) in the feedback path,
* loop broken for AC at the inverting input
esh   fb    out   cm    mid   1
lbrk  fb    nf    1g
cinj  nf    ac    1
vac   ac    0     dc 0 ac 1
rsn   nf    inn   1k

* The shifted loop also has railed solutions. This dead-zone clamp carries no
* current and no conductance while the output is within 0.2 V of VDDA/2.
vseedo seedo 0    dc {vdd/2}
bseedo out   seedo i = 0.1*(max(v(out,seedo)-0.2,0) + min(v(out,seedo)+0.2,0))

.nodeset v(out)={vdd/2}
.option keepopinfo

.control
set num_threads=1
set numdgt=10

* A failed operating point must not fall back to a transient one.
optran 1 1 1 0 10u 0

let vsup = @vdd[dc]
let cm_v = vector(3)
let cm_v[1] = 0
let cm_v[2] = vsup
let cm_v[0] = vsup/2
let ugf_v = vector(3)
let pm_v = vector(3)
let gain_v = vector(3)
let out_v = vector(3)
let idd_v = vector(3)
let solved_v = 0*vector(3)
let found_v = 0*vector(3)

* ------------------------------------------------------------------------------
* Mid-supply first, then both ends
* ------------------------------------------------------------------------------
let k = 0
while k < 3
  let vc = cm_v[k]
  alter vcm dc = $&vc
  ac dec 20 1 1g

  if length(op1.v(out)) > 0
    let solved_v[k] = 1
  end
  let out_v[k] = op1.v(out)
  let idd_v[k] = -1e6*op1.vdd#branch

  let loop = -v(out)/v(nf)
  let gdb = db(loop)
  let ph = 180/pi*cph(loop)
  let ugf_at = 0
  let ph_at = 1000
  meas ac ugf_at when gdb=0 fall=1
  meas ac ph_at find ph at=ugf_at
  if ugf_at > 0
    if abs(ph_at) < 360
      let found_v[k] = 1
    end
  end
  let ugf_v[k] = ugf_at
  let pm_v[k] = 180 + ph_at
  let gain_v[k] = gdb[0]
  destroy all
  let k = k + 1
end

* ------------------------------------------------------------------------------
* Figures
* ------------------------------------------------------------------------------
let ugf_mid_mhz = ugf_v[0]/1e6
let ugf_low_mhz = ugf_v[1]/1e6
let ugf_high_mhz = ugf_v[2]/1e6
let pm_mid = pm_v[0]
let pm_low = pm_v[1]
let pm_high = pm_v[2]
let gain_mid = gain_v[0]
let idd_mid = idd_v[0]
let out_dev = 1000*vecmax(abs(out_v - vsup/2))
let solved = vecmin(solved_v)
let found = vecmin(found_v)
echo "all_solved = $&solved"
echo "all_found = $&found"
echo "out_dev_mv = $&out_dev"
echo "ugf_mid_mhz = $&ugf_mid_mhz"
echo "ugf_low_mhz = $&ugf_low_mhz"
echo "ugf_high_mhz = $&ugf_high_mhz"
echo "pm_mid_deg = $&pm_mid"
echo "pm_low_deg = $&pm_low"
echo "pm_high_deg = $&pm_high"
echo "gain_mid_db = $&gain_mid"
echo "idd_mid_ua = $&idd_mid"
.endc
.end
