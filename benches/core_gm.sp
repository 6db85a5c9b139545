* core_gm: input core transconductance over the common mode
* ==============================================================================
* core_gm.sp: input core gm into xp and xn, rail to rail
* ==============================================================================
* The blocks around the core are never drawn, so they come from their
* schematics here as in the macro.
.include spice/bias.spice
.include spice/input_bias.spice
.include spice/trim_reference.spice
.include spice/output_stage.spice

* ------------------------------------------------------------------------------
* Blocks as in the macro
* ------------------------------------------------------------------------------
* The trim DACs are left out, so sna, snb, spa and spb connect to the core
* alone, and the trim reference feeds the output stage only.
.param lp = 0
vdd    vdda  0     {vdd}
vlp   lp    0     {lp*vdd}
xbias  vdda  0     ibn   ibp   ibo   ibnb  ibpb   lp    bias
xcore  vdda  0     inp   inn   xp    xn    ap    an    ibn   ibp   refn  refp  vcn
+      vcp   dn3   dp3   sna   snb   spa   spb     lp    input_core
xibias vdda  0     ibnb  ibpb  refn  refp  vcn   vcp   dn3   dp3     lp    input_bias
xtref  vdda  0     0     0     iset  trim_reference
xout   vdda  0     xp    xn    ap    an    out   ibo   iset   lp    output_stage

* ------------------------------------------------------------------------------
* Fixture
* ------------------------------------------------------------------------------
vmid   mid   0     {vdd/2}
vcm    cm    0     {vdd/2}
rsp    cm    inp   1k
rl     out   mid   50k
cl     out   0     10p

* output held at VDDA/2 by a shift of (Vcm - VDDA/2) in the feedback path,
* loop broken for AC at the inverting input
esh    fb    out   cm    mid   1
lbrk   fb    nf    1g
cinj   nf    ac    1
vac    ac    0     dc 0 ac 1
rsn    nf    inn   1k

* xp and xn shorted to ground for AC through their ammeters
vamp   xp    xacp  0
cacp   xacp  0     1
vamn   xn    xacn  0
cacn   xacn  0     1

* ------------------------------------------------------------------------------
* Continuation seeds
* ------------------------------------------------------------------------------
* Every ac analysis solves its own operating point, and the shifted loop also
* has railed solutions. Each seed is a dead-zone clamp that carries no current
* and no small-signal conductance inside its window, so a point solved inside
* the window sees the circuit alone. The output is held near VDDA/2 and xp
* near the solution of the neighbouring point.
vwidth width 0     dc 100
vseedo seedo 0     dc {vdd/2}
vseedx seedx 0     dc 0
bseedo out   seedo i = 0.1*(max(v(out,seedo)-0.2,0) + min(v(out,seedo)+0.2,0))
bseedx xp    seedx i = 0.1*(max(v(xp,seedx)-v(width),0) + min(v(xp,seedx)+v(width),0))

.nodeset v(out)={vdd/2}
.option keepopinfo

* ------------------------------------------------------------------------------
* Sweep from mid-supply outwards
* ------------------------------------------------------------------------------
.control
set num_threads=1

* The transient fallback of the operating point is switched off, so a point
* that does not converge fails the bench instead of keeping a settled state.
optran 1 1 1 0 10u 0

let vsup = @vdd[dc]
let npts = 2*ceil(vsup/0.04)
let step = vsup/npts
let kmid = npts/2
let cm_v = vector(npts+1)*step
let gm_v = vector(npts+1)
let out_v = vector(npts+1)
let x_v = vector(npts+1)
let held_v = 0*vector(npts+1)
let solved_v = 0*vector(npts+1)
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

  ac lin 1 1k 1k

  * An analysis whose operating point fails leaves no op1 plot, and its point
  * stays marked unsolved.
  if length(op1.v(out)) > 0
    let solved_v[k] = 1
  end
  let out_v[k] = op1.v(out)
  let x_v[k] = op1.v(xp)
  let seed_now = op1.v(seedx)
  let width_now = op1.v(width)
  if abs(x_v[k] - seed_now) >= width_now
    let held_v[k] = 1
  end
  let gm_now = mag(i(vamp) + i(vamn))/mag(v(inp) - v(inn))
  let gm_v[k] = gm_now
  destroy all
  let n = n + 1
end

* per-point record for the run log
let gm_us_v = 1e6*gm_v
print cm_v gm_us_v out_v x_v held_v

* ------------------------------------------------------------------------------
* Figures
* ------------------------------------------------------------------------------
let gm_mid = gm_v[kmid]
let gm_mid_us = 1e6*gm_mid
let gm_min_us = 1e6*vecmin(gm_v)
let out_dev = 1000*vecmax(abs(out_v - vsup/2))
let held = vecmax(held_v)
let solved = vecmin(solved_v)
echo "out_dev_mv = $&out_dev"
echo "seed_held_points = $&held"
if solved < 1
  echo "ERROR: an operating point was not reached, no figures"
else
  if out_dev > 50
    echo "ERROR: output left VDDA/2 by more than 50 mV, no figures"
  else
    if held > 0
      echo "ERROR: a seed clamp held the operating point, no figures"
    else
      if gm_min_us > 0
        let gm_dev = 100*vecmax(abs(gm_v/gm_mid - 1))
        echo "gm_dev_pct = $&gm_dev"
        echo "gm_mid_us = $&gm_mid_us"
        echo "gm_min_us = $&gm_min_us"
      else
        echo "ERROR: the core delivers no current into xp and xn, no figures"
      end
    end
  end
end
.endc
.end
