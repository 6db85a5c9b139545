* ==============================================================================
* trim_dac_checks.inc: trim DAC corner measurements
* ==============================================================================
* Control commands, included inside the .control block of each corner deck.
* Currents print in nA, positive in the direction each block is built for
* (sunk by trim_dac_n, sourced by trim_dac_p), so both differential outputs
* read (code - 16) x I_unit.

set temp = $&temp_deck
let nano = 1e9
echo "vdd_v = $&vdd_deck"
echo "temp_c = $&temp_deck"

* ------------------------------------------------------------------------------
* Code sweep at full and mid-range reference current
* ------------------------------------------------------------------------------

let iref_list = vector(2)
let iref_list[0] = iref_full
let iref_list[1] = iref_mid
let case = 0
while case < 2
  let iref_now = iref_list[case]
  let iref_na = iref_now * nano
  alter iref_n dc = $&iref_now
  alter iref_p dc = $&iref_now
  let ia_n = vector(32) * 0
  let ib_n = vector(32) * 0
  let ia_p = vector(32) * 0
  let ib_p = vector(32) * 0

  let code = 0
  while code < 32
    alter vcode dc = $&code
    op
    let ia_n[code] = i(vouta_n) * nano
    let ib_n[code] = i(voutb_n) * nano
    let ia_p[code] = i(vouta_p) * nano
    let ib_p[code] = i(voutb_p) * nano
    destroy
    let code = code + 1
  end

  if case = 0
    set label = full
  else
    set label = mid
  end
  echo "iref_{$label}_na = $&iref_na"

  foreach block n p
    let ia = ia_{$block}
    let ib = ib_{$block}
    let diff = ia - ib
    let lsb = (ia[31] - ia[0]) / 31
    let unit_fixed = mean(ib) / 16
    let gain_error = 100 * (lsb / (iref_na / 16) - 1)
    let step_mid = diff[17] - diff[16]
    let step_msb = diff[16] - diff[15]
    let steps = diff[1,31] - diff[0,30]
    let dnl_worst = vecmax(abs(steps / lsb - 1))
    let inl_worst = vecmax(abs((diff - diff[0]) / lsb - vector(32)))
    let mid_error = diff[16] / lsb
    let outb_spread = vecmax(ib) - vecmin(ib)
    echo "{$block}_{$label}_unit_na = $&lsb"
    echo "{$block}_{$label}_unit_fixed_na = $&unit_fixed"
    echo "{$block}_{$label}_gain_error_pct = $&gain_error"
    echo "{$block}_{$label}_step_15_16_na = $&step_msb"
    echo "{$block}_{$label}_step_16_17_na = $&step_mid"
    echo "{$block}_{$label}_mid_code_error_lsb = $&mid_error"
    echo "{$block}_{$label}_dnl_worst_lsb = $&dnl_worst"
    echo "{$block}_{$label}_inl_worst_lsb = $&inl_worst"
    echo "{$block}_{$label}_outb_spread_na = $&outb_spread"
    if case = 0
      let code = 0
      while code < 32
        let value = diff[code]
        echo "{$block}_diff_code{$&code}_na = $&value"
        let code = code + 1
      end
    end
  end
  let case = case + 1
end

* ------------------------------------------------------------------------------
* Output currents with the reference off
* ------------------------------------------------------------------------------

alter iref_n dc = 0
alter iref_p dc = 0
let leak_a_n = vector(3) * 0
let leak_b_n = vector(3) * 0
let leak_a_p = vector(3) * 0
let leak_b_p = vector(3) * 0
let index = 0
foreach code 0 16 31
  alter vcode dc = $code
  op
  let leak_a_n[index] = i(vouta_n) * nano
  let leak_b_n[index] = i(voutb_n) * nano
  let leak_a_p[index] = i(vouta_p) * nano
  let leak_b_p[index] = i(voutb_p) * nano
  destroy
  let index = index + 1
end

foreach block n p
  let leak_a = leak_a_{$block}
  let leak_b = leak_b_{$block}
  let single_a = vecmax(abs(leak_a))
  let single_b = vecmax(abs(leak_b))
  let differential = vecmax(abs(leak_a - leak_b))
  echo "{$block}_zero_iref_outa_worst_na = $&single_a"
  echo "{$block}_zero_iref_outb_worst_na = $&single_b"
  echo "{$block}_zero_iref_diff_worst_na = $&differential"
end

* ------------------------------------------------------------------------------
* Unit headroom over supply and temperature
* ------------------------------------------------------------------------------

* The margin is |Vds| - |Vdsat| of one unit in each group, worst over the
* groups, codes 0 and 31, 3.0 V and 3.6 V, -40 C and 125 C. The output shift
* is the change of the code 31 outa current when outa moves 0.2 V towards the
* unit, in percent.
alter iref_n dc = $&iref_full
alter iref_p dc = $&iref_full
let margin_n = vector(48) * 0
let margin_p = vector(48) * 0
let shift_n = vector(4) * 0
let shift_p = vector(4) * 0
let reference_n = 0
let reference_p = 0
let index = 0
let corner = 0
foreach supply 3.0 3.6
  foreach celsius -40 125
    alter vdda dc = $supply
    set temp = $celsius
    foreach code 0 31
      alter vcode dc = $code
      op
      foreach group bit4_00 bit3_00 bit2_00 bit1_00 bit0_00 fixed_00
        let vds = @m.xdac_n.x{$group}.msky130_fd_pr__nfet_g5v0d10v5[vds]
        let vdsat = @m.xdac_n.x{$group}.msky130_fd_pr__nfet_g5v0d10v5[vdsat]
        let margin_n[index] = abs(vds) - abs(vdsat)
        let vds = @m.xdac_p.x{$group}.msky130_fd_pr__pfet_g5v0d10v5[vds]
        let vdsat = @m.xdac_p.x{$group}.msky130_fd_pr__pfet_g5v0d10v5[vdsat]
        let margin_p[index] = abs(vds) - abs(vdsat)
        let index = index + 1
      end
      let reference_n = i(vouta_n)
      let reference_p = i(vouta_p)
      destroy
    end

    alter vouta_n dc = 0.5
    alter vouta_p dc = 0.5
    op
    let shift_n[corner] = 100 * (i(vouta_n) / reference_n - 1)
    let shift_p[corner] = 100 * (i(vouta_p) / reference_p - 1)
    destroy
    alter vouta_n dc = 0.3
    alter vouta_p dc = 0.3
    let corner = corner + 1
  end
end
let margin_n_min = vecmin(margin_n)
let margin_p_min = vecmin(margin_p)
let shift_n_max = vecmax(abs(shift_n))
let shift_p_max = vecmax(abs(shift_p))
echo "n_unit_margin_min_v = $&margin_n_min"
echo "p_unit_margin_min_v = $&margin_p_min"
echo "n_out_shift_max_pct = $&shift_n_max"
echo "p_out_shift_max_pct = $&shift_p_max"
