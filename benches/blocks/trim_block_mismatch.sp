trim reference and DAC mismatch bench, tt 3.3 V 27 C
* ==============================================================================
* trim_block_mismatch.sp: trim step spread over fixed mismatch seeds
* ==============================================================================

* models
.param MC_MM_SWITCH=1
.param MC_PR_SWITCH=0
.param corner_factor=1
.param process_mc_factor=1
.param mismatch_factor=1
.include /opt/pdk/sky130A/libs.tech/combined/continuous/parameters_fet_tt.spice
.include /opt/pdk/sky130A/libs.tech/combined/continuous/parameters_res_nom.spice
.include /opt/pdk/sky130A/libs.tech/combined/continuous/parameters_cap_nom.spice
.include /opt/pdk/sky130A/libs.tech/combined/continuous/models_global.spice
.include /opt/pdk/sky130A/libs.tech/combined/continuous/models_fet.spice
.include /opt/pdk/sky130A/libs.tech/combined/continuous/models_bjt.spice
.include /opt/pdk/sky130A/libs.tech/combined/continuous/models_diodes.spice
.include /opt/pdk/sky130A/libs.tech/combined/continuous/models_resistors.spice
.include /opt/pdk/sky130A/libs.tech/combined/continuous/models_capacitors.spice
.include /opt/pdk/sky130A/libs.tech/combined/corners/tt.spice
.include /opt/pdk/sky130A/libs.tech/combined/corners/tt/specialized_cells.spice
.include /opt/pdk/sky130A/libs.tech/combined/rescap/res_typical__cap_typical.spice
.include /opt/pdk/sky130A/libs.tech/combined/rescap/res_typical__cap_typical__lin.spice

.param vdd_deck = 3.3
.include trim_block_fixture.inc

.control
set num_threads=1

* A failed operating point must fail here, not fall back to a transient one.
* Each point is read only when its own plot op1 holds a solution.
optran 1 1 1 0 10u 0
let unsolved = 0

let seeds = 25
let nano = 1e9
echo "seeds = $&seeds"

let unit_n = vector(seeds) * 0
let unit_p = vector(seeds) * 0
let middle_n = vector(seeds) * 0
let middle_p = vector(seeds) * 0
let dnl_n = vector(seeds) * 0
let dnl_p = vector(seeds) * 0
let v0 = vector(seeds) * 0
let nominal_n = 0
let nominal_p = 0
let into_a_n = vector(32) * 0
let into_b_n = vector(32) * 0
let into_a_p = vector(32) * 0
let into_b_p = vector(32) * 0
let code = 0
let seed = 0

* ------------------------------------------------------------------------------
* Seeds
* ------------------------------------------------------------------------------
* Every seed is drawn with setseed and the netlist is read again with
* mc_source, because the kit evaluates its mismatch terms while parsing.
let seed = 1
while seed <= seeds
  setseed $&seed
  mc_source
  let code = 0
  while code < 32
    alter vcode dc = $&code
    op
    if length(op1.v(vdda)) > 0
      let into_a_n[code] = i(vouta_n) * nano
      let into_b_n[code] = i(voutb_n) * nano
      let into_a_p[code] = i(vouta_p) * nano
      let into_b_p[code] = i(voutb_p) * nano
      if code = 16
        let v0[seed - 1] = v(xref.a) + 11 * (v(xref.b) - v(xref.e2))
      end
    else
      let unsolved = unsolved + 1
    end
    destroy all
    let code = code + 1
  end
  foreach block n p
    let push_pull = (into_b_{$block} - into_a_{$block}) / 2
    let unit = (push_pull[31] - push_pull[0]) / 31
    let unit_{$block}[seed - 1] = unit
    let middle_{$block}[seed - 1] = push_pull[16] / unit
    let dnl_{$block}[seed - 1] = vecmax(abs((push_pull[1,31] - push_pull[0,30]) / unit - 1))
  end
  let seed = seed + 1
end

* ------------------------------------------------------------------------------
* Nominal unit, without mismatch
* ------------------------------------------------------------------------------
* Taken after the seeds, because mc_source keeps a switch set by alterparam.
alterparam MC_MM_SWITCH = 0
reset
foreach code 0 31
  alter vcode dc = $code
  op
  if length(op1.v(vdda)) > 0
    let into_a_n[$code] = i(vouta_n) * nano
    let into_b_n[$code] = i(voutb_n) * nano
    let into_a_p[$code] = i(vouta_p) * nano
    let into_b_p[$code] = i(voutb_p) * nano
  else
    let unsolved = unsolved + 1
  end
  destroy all
end
let nominal_n = ((into_b_n[31] - into_a_n[31]) - (into_b_n[0] - into_a_n[0])) / 62
let nominal_p = ((into_b_p[31] - into_a_p[31]) - (into_b_p[0] - into_a_p[0])) / 62
if unsolved > 0
  echo "ERROR: $&unsolved operating points did not solve, no figures"
else
  echo "n_nominal_unit_na = $&nominal_n"
  echo "p_nominal_unit_na = $&nominal_p"

* ------------------------------------------------------------------------------
* Spread
* ------------------------------------------------------------------------------
* The step error is the unit of each seed against the nominal unit, which
* is the step that the trim routine is given.
  foreach block n p
    let error = 100 * (unit_{$block} / nominal_{$block} - 1)
    let error_mean = mean(error)
    let error_sigma = sqrt(mean(error^2))
    let error_worst = vecmax(abs(error))
    let dnl_worst = vecmax(dnl_{$block})
    let middle_worst = vecmax(abs(middle_{$block}))
    echo "{$block}_step_error_mean_pct = $&error_mean"
    echo "{$block}_step_error_sigma_pct = $&error_sigma"
    echo "{$block}_step_error_worst_pct = $&error_worst"
    echo "{$block}_dnl_worst_lsb = $&dnl_worst"
    echo "{$block}_mid_code_worst_lsb = $&middle_worst"
  end
  let v0_mean = mean(v0)
  let v0_sigma = 100 * sqrt(mean(v0^2) - mean(v0)^2) / v0_mean
  echo "v0_mean_v = $&v0_mean"
  echo "v0_sigma_pct = $&v0_sigma"
end
.endc

.end
