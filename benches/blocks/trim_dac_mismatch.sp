trim_dac mismatch bench, tt_mm 27 C 3.3 V
* ==============================================================================
* trim_dac_mismatch.sp: trim DAC spread over fixed mismatch seeds
* ==============================================================================

.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt_mm
.param vdd_deck  = 3.3
.param temp_deck = 27
.include trim_dac_fixture.inc

.control
set num_threads=1
let seeds = 20
let nano = 1e9
echo "seeds = $&seeds"

* ------------------------------------------------------------------------------
* Per-seed code sweeps
* ------------------------------------------------------------------------------

* Every seed is drawn with setseed and the netlist is read again with
* mc_source, because the kit evaluates its mismatch terms while parsing.
let samples = seeds * 2
let unit_n = vector(samples * 32) * 0
let unit_p = vector(samples * 32) * 0
let lsb_n = vector(samples) * 0
let lsb_p = vector(samples) * 0
let step_n = vector(samples) * 0
let step_p = vector(samples) * 0
let msb_n = vector(samples) * 0
let msb_p = vector(samples) * 0
let dnl_n = vector(samples) * 0
let dnl_p = vector(samples) * 0
let inl_n = vector(samples) * 0
let inl_p = vector(samples) * 0
let middle_n = vector(samples) * 0
let middle_p = vector(samples) * 0
let ia_n = vector(32) * 0
let ib_n = vector(32) * 0
let ia_p = vector(32) * 0
let ib_p = vector(32) * 0
let seed = 0
let case = 0
let sample = 0
let position = 0
let code = 0
let iref_now = 0
let iref_list = vector(2)
let iref_list[0] = iref_full
let iref_list[1] = iref_mid

let seed = 1
while seed <= seeds
  setseed $&seed
  mc_source
  let case = 0
  while case < 2
    let sample = (seed - 1) * 2 + case
    let iref_now = iref_list[case]
    alter iref_n dc = $&iref_now
    alter iref_p dc = $&iref_now

    let code = 0
    while code < 32
      alter vcode dc = $&code
      op
      let ia_n[code] = i(vouta_n) * nano
      let ib_n[code] = i(voutb_n) * nano
      let ia_p[code] = i(vouta_p) * nano
      let ib_p[code] = i(voutb_p) * nano
      if code = 31
        let position = sample * 32
        foreach group bit4 fixed
          foreach unit 00 01 02 03 04 05 06 07 08 09 10 11 12 13 14 15
            let unit_n[position] = @m.xdac_n.x{$group}_{$unit}.msky130_fd_pr__nfet_g5v0d10v5[id]
            let unit_p[position] = abs(@m.xdac_p.x{$group}_{$unit}.msky130_fd_pr__pfet_g5v0d10v5[id])
            let position = position + 1
          end
        end
      end
      destroy
      let code = code + 1
    end

    foreach block n p
      let ia = ia_{$block}
      let diff = ia - ib_{$block}
      let lsb = (ia[31] - ia[0]) / 31
      let lsb_{$block}[sample] = lsb
      let step_{$block}[sample] = (diff[17] - diff[16]) / lsb
      let msb_{$block}[sample] = (diff[16] - diff[15]) / lsb
      let dnl_{$block}[sample] = vecmax(abs((diff[1,31] - diff[0,30]) / lsb - 1))
      let inl_{$block}[sample] = vecmax(abs((diff - diff[0]) / lsb - vector(32)))
      let middle_{$block}[sample] = diff[16] / lsb
    end
    let case = case + 1
  end
  let seed = seed + 1
end

* ------------------------------------------------------------------------------
* Spread
* ------------------------------------------------------------------------------

* Units are compared with the mean of their own sample, so the spread holds
* unit mismatch only and not the gain error of the reference.
let case = 0
while case < 2
  if case = 0
    set label = full
  else
    set label = mid
  end
  foreach block n p
    let relative = vector(seeds * 32) * 0
    let lsb_all = vector(seeds) * 0
    let step_all = vector(seeds) * 0
    let msb_all = vector(seeds) * 0
    let dnl_all = vector(seeds) * 0
    let inl_all = vector(seeds) * 0
    let middle_all = vector(seeds) * 0
    let seed = 0
    while seed < seeds
      let sample = seed * 2 + case
      let units = unit_{$block}[sample * 32, sample * 32 + 31]
      let index = 0
      while index < 32
        let relative[seed * 32 + index] = 100 * (units[index] / mean(units) - 1)
        let index = index + 1
      end
      let lsb_all[seed] = lsb_{$block}[sample]
      let step_all[seed] = step_{$block}[sample]
      let msb_all[seed] = msb_{$block}[sample]
      let dnl_all[seed] = dnl_{$block}[sample]
      let inl_all[seed] = inl_{$block}[sample]
      let middle_all[seed] = middle_{$block}[sample]
      let seed = seed + 1
    end

    let unit_sigma = sqrt(mean(relative^2) - mean(relative)^2)
    let lsb_mean = mean(lsb_all)
    let lsb_sigma = 100 * sqrt(mean(lsb_all^2) - mean(lsb_all)^2) / lsb_mean
    let step_mean = mean(step_all)
    let step_sigma = sqrt(mean(step_all^2) - mean(step_all)^2)
    let step_low = vecmin(step_all)
    let step_high = vecmax(step_all)
    let msb_mean = mean(msb_all)
    let msb_sigma = sqrt(mean(msb_all^2) - mean(msb_all)^2)
    let dnl_worst = vecmax(dnl_all)
    let inl_worst = vecmax(inl_all)
    let middle_sigma = sqrt(mean(middle_all^2) - mean(middle_all)^2)
    let middle_worst = vecmax(abs(middle_all))
    echo "{$block}_{$label}_unit_sigma_pct = $&unit_sigma"
    echo "{$block}_{$label}_lsb_mean_na = $&lsb_mean"
    echo "{$block}_{$label}_lsb_sigma_pct = $&lsb_sigma"
    echo "{$block}_{$label}_step_16_17_mean_lsb = $&step_mean"
    echo "{$block}_{$label}_step_16_17_sigma_lsb = $&step_sigma"
    echo "{$block}_{$label}_step_16_17_min_lsb = $&step_low"
    echo "{$block}_{$label}_step_16_17_max_lsb = $&step_high"
    echo "{$block}_{$label}_step_15_16_mean_lsb = $&msb_mean"
    echo "{$block}_{$label}_step_15_16_sigma_lsb = $&msb_sigma"
    echo "{$block}_{$label}_dnl_worst_lsb = $&dnl_worst"
    echo "{$block}_{$label}_inl_worst_lsb = $&inl_worst"
    echo "{$block}_{$label}_mid_code_sigma_lsb = $&middle_sigma"
    echo "{$block}_{$label}_mid_code_worst_lsb = $&middle_worst"
  end
  let case = case + 1
end
.endc

.end
