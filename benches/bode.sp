* bode: open-loop gain and phase at mid-supply
* ==============================================================================
* bode.sp: loop gain and phase against frequency at VDDA/2
* ==============================================================================
.include spice/opamp_rrio.spice

* ------------------------------------------------------------------------------
* Fixture, as in ac_cm at VDDA/2
* ------------------------------------------------------------------------------
.param lp = 0
vdd   vdda  0     {vdd}
vlp   lp    0     {lp*vdd}
vmid  mid   0     {vdd/2}
vcm   cm    0     {vdd/2}
rsp   cm    inp   1k
xdut  vdda  0 inp inn out vdda 0 0 0 0 vdda 0 0 0 0 lp opamp_rrio
rl    out   mid   50k
cl    out   0     10p

esh   fb    out   cm    mid   1
lbrk  fb    nf    1g
cinj  nf    ac    1
vac   ac    0     dc 0 ac 1
rsn   nf    inn   1k

* The loop also settles railed. The dead-zone clamp carries no current
* within 0.2 V of VDDA/2, so it only steers the operating point there.
vseedo seedo 0     dc {vdd/2}
bseedo out    seedo i = 0.1*(max(v(out,seedo)-0.2,0) + min(v(out,seedo)+0.2,0))

.nodeset v(out)={vdd/2}
.option keepopinfo
.option noopiter

* ------------------------------------------------------------------------------
* Sweep
* ------------------------------------------------------------------------------
.control
set num_threads=1

* A failed operating point must fail here, not fall back to a transient one.
* The leading 0 keeps the direct Newton attempt skipped, as noopiter asks.
optran 0 1 1 0 10u 0

let vsup = @vdd[dc]
ac dec 20 1 1g
let solved = 0
if length(op1.v(out)) > 0
  let solved = 1
end
let out_dev = 1000*abs(op1.v(out) - vsup/2)

let loop = -v(out)/v(nf)
let gain_db = db(loop)
let phase_deg = 180/pi*cph(loop)

* A failed measure keeps the value set here, which no result can take.
let ugf_at = 0
let ph_at = -1e6
meas ac ugf_at when gain_db=0 fall=1
meas ac ph_at find phase_deg at=ugf_at

* per-point record, frequency first as the scale
print gain_db phase_deg

let dc_gain = gain_db[0]
let ugf_mhz = ugf_at/1e6
let pm = 180 + ph_at
if solved < 1
  echo "ERROR: the operating point did not solve, no figures"
else
  echo "out_dev_mv = $&out_dev"
  if out_dev > 50
    echo "ERROR: output left VDDA/2 by more than 50 mV, no figures"
  else
    let found = (ugf_at gt 0)*(ph_at gt -1e5)
    if found > 0
      echo "dc_gain_db = $&dc_gain"
      echo "ugf_mhz = $&ugf_mhz"
      echo "pm_deg = $&pm"
    else
      echo "ERROR: a unity-gain crossing or its phase was not found, no figures"
    end
  end
end
.endc
.end
