* ac_cm: open-loop gain, UGF and phase margin over the input common mode
* ==============================================================================
* ac_cm.sp: loop gain against common mode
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

* ------------------------------------------------------------------------------
* Continuation seeds
* ------------------------------------------------------------------------------
* The shifted loop also has a railed solution with the inputs beyond a rail,
* and every ac analysis solves its own operating point from scratch. Each
* seed is a dead-zone clamp. Inside +/- 0.2 V of its seed it carries no
* current and has no small-signal conductance, so the ac analysis sees the
* amplifier alone whenever the point lies inside. The output is held near
* VDDA/2 at every point, and x near the neighbouring point's solution.
vwidth width 0     dc 100
vseedo seedo 0     dc {vdd/2}
vseedx seedx 0     dc 0
bseedo out    seedo i = 0.1*(max(v(out,seedo)-0.2,0) + min(v(out,seedo)+0.2,0))
bseedx xdut.xp seedx i = 0.1*(max(v(xdut.xp,seedx)-v(width),0) + min(v(xdut.xp,seedx)+v(width),0))

.nodeset v(out)={vdd/2}
.option keepopinfo

* Every operating point here failed its direct Newton attempt and ended in
* gmin stepping, so the attempt is skipped (same figures, about 14 % faster).
* Three gmin steps reach the same point in about 60 % of the time of ten.
.option noopiter gminsteps=3

* ------------------------------------------------------------------------------
* Sweep from mid-supply outwards
* ------------------------------------------------------------------------------
.control
set num_threads=1

* A failed operating point must fail here, not fall back to a transient one.
* The leading 0 keeps the direct Newton attempt skipped, as noopiter asks.
optran 0 1 1 0 10u 0

let vsup = @vdd[dc]
let npts = 2*ceil(vsup/0.04)
let step = vsup/npts
let kmid = npts/2
let cm_v = vector(npts+1)*step
let ugf_v = vector(npts+1)
let pm_v = vector(npts+1)
let gain_v = vector(npts+1)
let out_v = vector(npts+1)
let x_v = vector(npts+1)
let held_v = 0*vector(npts+1)
let solved_v = 0*vector(npts+1)
let found_v = 0*vector(npts+1)
let wide = 100
let narrow = 0.2
let n = 0
while n <= npts
  if n <= npts - kmid
    let k = kmid + n
  else
    let k = npts - n
  end
  let vc = k*step
  alter vcm dc = $&vc

  * seed from the neighbour towards mid-supply
  if k = kmid
    alter vwidth dc = $&wide
  else
    if k > kmid
      let seed_x = x_v[k-1]
    else
      let seed_x = x_v[k+1]
    end
    alter vseedx dc = $&seed_x
    alter vwidth dc = $&narrow
  end

  ac dec 20 1 1g

  * operating point of this ac analysis, from its own dump
  if k = kmid
    setplot op1
    echo "operating point read from: $curplotname"
    setplot ac1
  end
  if length(op1.v(out)) > 0
    let solved_v[k] = 1
  end
  let out_v[k] = op1.v(out)
  let x_v[k] = op1.v(xdut.xp)
  let seed_now = op1.v(seedx)
  let width_now = op1.v(width)
  if abs(x_v[k] - seed_now) >= width_now
    let held_v[k] = 1
  end

  let loop = -v(out)/v(nf)
  let gdb = db(loop)
  let ph = 180/pi*cph(loop)

  * A failed measure keeps the value set here, which no result can take.
  let ugf_at = 0
  let ph_at = -1e6
  meas ac ugf_at when gdb=0 fall=1
  meas ac ph_at find ph at=ugf_at
  if ugf_at > 0
    if ph_at > -1e5
      let found_v[k] = 1
    end
  end
  let ugf_v[k] = ugf_at
  let pm_v[k] = 180 + ph_at
  let gain_v[k] = gdb[0]
  destroy all
  let n = n + 1
end

* per-point record for the run log
print cm_v ugf_v pm_v gain_v out_v x_v held_v solved_v found_v

* ------------------------------------------------------------------------------
* Figures
* ------------------------------------------------------------------------------
let ugf_mid = ugf_v[kmid]
let ugf_min = vecmin(ugf_v)/1e6
let pm_min = vecmin(pm_v)
let gain_min = vecmin(gain_v)
let out_dev = 1000*vecmax(abs(out_v - vsup/2))
let held = vecmax(held_v)
let solved = vecmin(solved_v)
let found = vecmin(found_v)
let ugf_mid_mhz = ugf_mid/1e6
if solved < 1
  echo "ERROR: an operating point did not solve, no figures"
else
  echo "out_dev_mv = $&out_dev"
  echo "seed_held_points = $&held"
  echo "ugf_mid_mhz = $&ugf_mid_mhz"
  if out_dev > 50
    echo "ERROR: output left VDDA/2 by more than 50 mV, no figures"
  else
    if held > 0
      echo "ERROR: a seed clamp held the operating point, no figures"
    else
      if found > 0
        let ugf_dev = 100*vecmax(abs(ugf_v/ugf_mid - 1))
        echo "ugf_dev_pct = $&ugf_dev"
        echo "ugf_min_mhz = $&ugf_min"
        echo "pm_min_deg = $&pm_min"
        echo "gain_min_db = $&gain_min"
      else
        echo "ERROR: a unity-gain crossing or its phase was not found, no figures"
      end
    end
  end
end
.endc
.end
