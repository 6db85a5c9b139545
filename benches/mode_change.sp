* mode_change: follower through lp and trim-code changes
* ==============================================================================
* mode_change.sp: follower settling after the mode and its codes switch
* ==============================================================================
.include spice/opamp_rrio.spice

* ------------------------------------------------------------------------------
* Fixture
* ------------------------------------------------------------------------------
* The register bank drives the code set of the mode, so lp and the trim pins
* switch on the same edges. Normal mode holds 10000 on both DACs and
* low-power mode 01111, so that every bit of both DACs toggles at each edge.
.param level = 0.25
.param to_lp = 2u to_normal = 22u edge = 10n
vdd   vdda  0     {vdd}
vmid  mid   0     {vdd/2}
vsrc  src   0     {level*vdd}
rsp   src   inp   1k
xdut  vdda  0 inp out out t4 t3 t3 t3 t3 t4 t3 t3 t3 t3 lp opamp_rrio
rl    out   mid   50k
cl    out   0     10p

vlp   lp    0     pwl(0 0 {to_lp} 0 {to_lp+edge} {vdd} {to_normal} {vdd} {to_normal+edge} 0)
vt4   t4    0     pwl(0 {vdd} {to_lp} {vdd} {to_lp+edge} 0 {to_normal} 0 {to_normal+edge} {vdd})
vt3   t3    0     pwl(0 0 {to_lp} 0 {to_lp+edge} {vdd} {to_normal} {vdd} {to_normal+edge} 0)

* ------------------------------------------------------------------------------
* Replicas of the tails and mirror copies
* ------------------------------------------------------------------------------
.include benches/tail_replicas.inc

.control
set num_threads=1

* A failed operating point must fail here, not fall back to a transient one.
optran 1 1 1 0 10u 0

let levels = vector(2)
let levels[0] = 0.25
let levels[1] = 0.75
let to_lp_us = 0*vector(2) - 1e3
let to_normal_us = 0*vector(2) - 1e3
let overlap = 0*vector(4) - 1e3
let tails = 0*vector(4) - 1e3
let lost = 0
let unsettled = 0
let k = 0
while k < 2
  let value = levels[k]
  alterparam level = $&value
  reset
  save out i(vtn) i(vmn) i(vtp) i(vmp)
  tran 5n 34u 0 20n

  * A failed measure keeps the value set here, which no result can take.
  let final_lp = -1e3
  let final_normal = -1e3
  let far_lp = -1e3
  let far_normal = -1e3
  let last_lp = -1e3
  let last_normal = -1e3
  let tail_lp = -1e3
  let tail_normal = -1e3
  meas tran final_lp avg v(out) from=21u to=22u
  meas tran final_normal avg v(out) from=33u to=34u
  let err_lp = abs(v(out) - final_lp)
  let err_normal = abs(v(out) - final_normal)
  meas tran far_lp max err_lp from=2u to=22u
  meas tran far_normal max err_normal from=22u to=34u
  meas tran tail_lp max err_lp from=20u to=22u
  meas tran tail_normal max err_normal from=32u to=34u

  * An output that never leaves the 1 mV band has no last crossing and
  * counts as settled at the edge.
  let last_lp = 2u
  let last_normal = 22u
  if far_lp > 1e-3
    let last_lp = -1e3
    meas tran last_lp when err_lp=1m cross=last from=2u to=22u
  end
  if far_normal > 1e-3
    let last_normal = -1e3
    meas tran last_normal when err_normal=1m cross=last from=22u to=34u
  end
  let lost = lost + (final_lp lt -1) + (final_normal lt -1) + (far_lp lt -1) + (far_normal lt -1)
  let lost = lost + (last_lp lt -1) + (last_normal lt -1) + (tail_lp lt -1) + (tail_normal lt -1)
  let unsettled = unsettled + (tail_lp gt 1e-3) + (tail_normal gt 1e-3)
  let to_lp_us[k] = 1e6*(last_lp - 2u)
  let to_normal_us[k] = 1e6*(last_normal - 22u)

  * Tails at the end of each window. The design never lets both switches
  * conduct at once, so the smaller switch current shows a latch.
  let base_n = i(vtn)
  let base_p = abs(i(vtp))
  let overlap_n = i(vmn)/(base_n + 1e-12)
  let overlap_p = abs(i(vmp))/(base_p + 1e-12)
  let both = overlap_p*(overlap_p lt overlap_n) + overlap_n*(overlap_n le overlap_p)
  let ratio_n = (base_n + 3*i(vmn))/(4*base_n + 1e-12)
  let ratio_p = (base_p + 3*abs(i(vmp)))/(4*base_p + 1e-12)
  let ratio = ratio_n*(ratio_n ge ratio_p) + ratio_p*(ratio_p gt ratio_n)
  let at_lp = -1e3
  let at_normal = -1e3
  let ratio_lp = -1e3
  let ratio_normal = -1e3
  meas tran at_lp find both at=21.9u
  meas tran at_normal find both at=33.9u
  meas tran ratio_lp find ratio at=21.9u
  meas tran ratio_normal find ratio at=33.9u
  let lost = lost + (at_lp lt -1) + (at_normal lt -1) + (ratio_lp lt -1) + (ratio_normal lt -1)
  let overlap[2*k] = at_lp
  let overlap[2*k+1] = at_normal
  let tails[2*k] = ratio_lp
  let tails[2*k+1] = ratio_normal

  let a = to_lp_us[k]
  let b = to_normal_us[k]
  echo "to_lp_us_at_$&k = $&a"
  echo "to_normal_us_at_$&k = $&b"
  echo "switch_overlap_lp_at_$&k = $&at_lp"
  echo "switch_overlap_normal_at_$&k = $&at_normal"
  destroy all
  let k = k + 1
end

* ------------------------------------------------------------------------------
* Figures
* ------------------------------------------------------------------------------
if lost > 0
  echo "ERROR: a measure found no value in its window, no figures"
else
  if unsettled > 0
    echo "ERROR: output still outside 1 mV in the last 2 us of a window, no figure"
  else
    let worst_lp = vecmax(to_lp_us)
    let worst_normal = vecmax(to_normal_us)
    let worst_overlap = vecmax(overlap)
    let worst_tail = vecmax(tails)
    echo "to_lp_us = $&worst_lp"
    echo "to_normal_us = $&worst_normal"
    echo "switch_overlap = $&worst_overlap"
    echo "tail_ratio = $&worst_tail"
  end
end
.endc
.end
