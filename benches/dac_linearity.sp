* dac_linearity: trim DAC steps code by code
* ==============================================================================
* dac_linearity.sp: each code's step against the mean step
* ==============================================================================
.include spice/opamp_rrio.spice

.param lp = 0
vdd   vdda  0     {vdd}
vlp   lp    0     {lp*vdd}
vmid  mid   0     {vdd/2}
vcm   cm    0     {vdd/2}
rsp   cm    inp   1k
xdut  vdda  0 inp inn out tp4 tp3 tp2 tp1 tp0 tn4 tn3 tn2 tn1 tn0 lp opamp_rrio
rl    out   mid   50k
cl    out   0     10p

* output held at VDDA/2 by a shift of (Vcm - VDDA/2) in the feedback path
esh   fb    out   cm    mid   1
rsn   fb    inn   1k

* ------------------------------------------------------------------------------
* Code pins, mid code 10000
* ------------------------------------------------------------------------------
vtn4  tn4   0     {vdd}
vtn3  tn3   0     0
vtn2  tn2   0     0
vtn1  tn1   0     0
vtn0  tn0   0     0
vtp4  tp4   0     {vdd}
vtp3  tp3   0     0
vtp2  tp2   0     0
vtp1  tp1   0     0
vtp0  tp0   0     0

.nodeset v(out)={vdd/2}

.control
set num_threads=1

* A failed operating point must not fall back to a transient one.
optran 1 1 1 0 10u 0

let vsup = @vdd[dc]
let codes = 32

* results live in the const plot, so that every later plot can read them
let vos_n = 0*vector(codes)
let vos_p = 0*vector(codes)
let shift = 0*vector(2*codes)
let solved = 0*vector(2*codes)
let bits = 0*vector(5)
let point = 0
let side = 0

* ------------------------------------------------------------------------------
* Offset at every code, each DAC at its own end
* ------------------------------------------------------------------------------
* The other DAC stays at mid code. Each pair conducts alone at its own end,
* so the other DAC has no effect there.
foreach pair n p
  let vc = 0
  if side = 0
    let vc = vsup
  end
  alter vcm dc = $&vc
  let code = 0
  while code < codes
    let bits[4] = floor(code/16)
    let bits[3] = floor(code/8) - 2*floor(code/16)
    let bits[2] = floor(code/4) - 2*floor(code/8)
    let bits[1] = floor(code/2) - 2*floor(code/4)
    let bits[0] = code - 2*floor(code/2)
    let level = vsup*bits
    let b4 = level[4]
    let b3 = level[3]
    let b2 = level[2]
    let b1 = level[1]
    let b0 = level[0]
    alter vt{$pair}4 dc = $&b4
    alter vt{$pair}3 dc = $&b3
    alter vt{$pair}2 dc = $&b2
    alter vt{$pair}1 dc = $&b1
    alter vt{$pair}0 dc = $&b0
    op
    if length(op1.v(out)) > 0
      let solved[$&point] = 1
      let shift[$&point] = 1000*(op1.v(out) - vsup/2)
      if side = 0
        let vos_n[$&code] = 1000*(op1.v(inp) - op1.v(inn))
      else
        let vos_p[$&code] = 1000*(op1.v(inp) - op1.v(inn))
      end
    end
    destroy all
    let point = point + 1
    let code = code + 1
  end

  * back to mid code
  alter vt{$pair}4 dc = $&vsup
  alter vt{$pair}3 dc = 0
  alter vt{$pair}2 dc = 0
  alter vt{$pair}1 dc = 0
  alter vt{$pair}0 dc = 0
  let side = side + 1
end

* ------------------------------------------------------------------------------
* Steps against the mean step
* ------------------------------------------------------------------------------
let last = codes - 1
let mean_n = (vos_n[last] - vos_n[0])/last
let mean_p = (vos_p[last] - vos_p[0])/last
let step_n = vos_n[1,last] - vos_n[0,last-1]
let step_p = vos_p[1,last] - vos_p[0,last-1]
let error_n = 100*(step_n/mean_n - 1)
let error_p = 100*(step_p/mean_p - 1)

* code ramp, since vector(n) counts from 0 to n - 1
let ramp = vector(codes)
let inl_n = (vos_n - vos_n[0] - ramp*mean_n)/mean_n
let inl_p = (vos_p - vos_p[0] - ramp*mean_p)/mean_p
print error_n error_p

let failed = 2*codes*(1 - mean(solved))
let shift_max = vecmax(abs(shift))
let error_max = max(vecmax(abs(error_n)), vecmax(abs(error_p)))
let inl_max = max(vecmax(abs(inl_n)), vecmax(abs(inl_p)))
echo "op_failed = $&failed"
echo "out_shift_max_mv = $&shift_max"
if failed > 0
  echo "ERROR: an operating point was not reached, no figures"
else
  if shift_max > 50
    echo "ERROR: output left VDDA/2 by more than 50 mV, no figures"
  else
    if mean_n > 0 & mean_p > 0
      echo "mean_step_n_mv = $&mean_n"
      echo "mean_step_p_mv = $&mean_p"
      echo "inl_max_lsb = $&inl_max"
      echo "step_error_pct = $&error_max"
    else
      echo "ERROR: a DAC's mean step is not positive, no figures"
    end
  end
end
.endc
.end
