* no_latch: input-stage tail currents after a supply ramp
* ==============================================================================
* no_latch.sp: tail and switch currents after a ramp, inputs at VDDA/2
* ==============================================================================
.include spice/opamp_rrio.spice

.param lp = 0
vdd   vdda  0     pwl(0 0 1m {vdd})
vlp   lp    0     {lp*vdd}
vmid  mid   0     pwl(0 0 1m {vdd/2})
rsp   mid   inp   1k
xdut  vdda  0 inp out out vdda 0 0 0 0 vdda 0 0 0 0 lp opamp_rrio
rl    out   mid   50k
cl    out   0     10p

* ------------------------------------------------------------------------------
* Replicas of the tails and mirror copies
* ------------------------------------------------------------------------------
.include benches/tail_replicas.inc

.control
set num_threads=1
save out i(vtn) i(vmn) i(vtp) i(vmp)
tran 1u 1.2m 0 2u uic

* A tail may legitimately carry 4 I_T, when the opposite pair is switched
* off. The switch currents show the latch directly, because the design never
* lets both switches conduct at once.
let base_n = i(vtn)
let base_p = abs(i(vtp))
let boost_n = 3*i(vmn)
let boost_p = 3*abs(i(vmp))
let ratio_n = (base_n + boost_n)/(4*base_n + 1e-12)
let ratio_p = (base_p + boost_p)/(4*base_p + 1e-12)
let overlap_n = boost_n/(3*base_n + 1e-12)
let overlap_p = boost_p/(3*base_p + 1e-12)

* A failed measure keeps the value set here, which no result can take.
let end_n = -1e3
let end_p = -1e3
let swp = -1e3
let swn = -1e3
let base_end = -1e3
meas tran end_n find ratio_n at=1.2m
meas tran end_p find ratio_p at=1.2m
meas tran swp find overlap_n at=1.2m
meas tran swn find overlap_p at=1.2m
meas tran base_end find base_n at=1.2m
let lost = 0
if end_n < -1
  let lost = 1
end
if end_p < -1
  let lost = 1
end
if swp < -1
  let lost = 1
end
if swn < -1
  let lost = 1
end
if base_end < -1
  let lost = 1
end

* figures
let worst = end_n
if end_p > end_n
  let worst = end_p
end
let both = swp
if swn < swp
  let both = swn
end
let base_ua = 1e6*base_end
if lost > 0
  echo "ERROR: a measure found no value at the end of the ramp, no figures"
else
  echo "tail_base_ua = $&base_ua"
  if base_end > 1e-6
    echo "tail_ratio = $&worst"
    echo "switch_overlap = $&both"
  else
    echo "ERROR: the NMOS tail carries no current after the ramp"
  end
end
.endc
.end
