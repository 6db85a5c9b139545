* ==============================================================================
* trim_block_checks.inc: trim reference and DAC measurements
* ==============================================================================
* Control commands for the .control block of each corner deck, which sets
* the shell list temperatures. Currents print in nA. The push-pull current
* is half of (into outb - into outa) and reads (code - 15.5) x unit.

let nano = 1e9
echo "vdd_v = $&vdd_deck"

* A failed operating point must fail here, not fall back to a transient one.
* Each point is read only when its own plot op1 holds a solution.
optran 1 1 1 0 10u 0
let unsolved = 0
let missed = 0

foreach celsius $temperatures
  set temp = $celsius
  echo "temp_c = $celsius"
  let missed = 0

* ------------------------------------------------------------------------------
* Reference
* ------------------------------------------------------------------------------
* V0 = V_BE + (R1/R2) x delta V_BE, with R1 = 11 segments and R2 one
  alter vcode dc = 16
  op
  if length(op1.v(vdda)) > 0
    let v0 = v(xref.a) + 11 * (v(xref.b) - v(xref.e2))
    echo "v0_v = $&v0"
    let supply_ua = -1e6 * i(vdda)
    echo "supply_mid_code_ua = $&supply_ua"
  else
    let unsolved = unsolved + 1
    echo "ERROR: the operating point at mid code did not solve, no v0_v"
  end
  destroy all

* ------------------------------------------------------------------------------
* Code sweep
* ------------------------------------------------------------------------------
  let into_a_n = vector(32) * 0
  let into_b_n = vector(32) * 0
  let into_a_p = vector(32) * 0
  let into_b_p = vector(32) * 0
  let code = 0
  while code < 32
    alter vcode dc = $&code
    op
    if length(op1.v(vdda)) > 0
      let into_a_n[code] = i(vouta_n) * nano
      let into_b_n[code] = i(voutb_n) * nano
      let into_a_p[code] = i(vouta_p) * nano
      let into_b_p[code] = i(voutb_p) * nano
    else
      let unsolved = unsolved + 1
      let missed = missed + 1
    end
    destroy all
    let code = code + 1
  end

  if missed > 0
    echo "ERROR: $&missed operating points of the code sweep did not solve, no DAC figures"
  end
  foreach block n p
    let push_pull = (into_b_{$block} - into_a_{$block}) / 2
    let common = into_b_{$block} + into_a_{$block}
    let unit = (push_pull[31] - push_pull[0]) / 31
    let steps = push_pull[1,31] - push_pull[0,30]
    let dnl_worst = vecmax(abs(steps / unit - 1))
    let inl_worst = vecmax(abs((push_pull - push_pull[0]) / unit - vector(32)))
    let mid_error = (push_pull[15] + push_pull[16]) / (2 * unit)
    let common_worst = vecmax(abs(common)) / unit
    if missed = 0
      echo "{$block}_unit_na = $&unit"
      echo "{$block}_mid_code_error_lsb = $&mid_error"
      echo "{$block}_dnl_worst_lsb = $&dnl_worst"
      echo "{$block}_inl_worst_lsb = $&inl_worst"
      echo "{$block}_common_worst_lsb = $&common_worst"
    end
  end

* ------------------------------------------------------------------------------
* Unit headroom
* ------------------------------------------------------------------------------
* |Vds| - |Vdsat| of one cell of each group, worst over codes 0 and 31,
* where every group is on
  let margin = vector(24) * 0
  let index = 0
  let missed = 0
  foreach code 0 31
    alter vcode dc = $code
    op
    let solved = 0
    if length(op1.v(vdda)) > 0
      let solved = 1
    end
    if solved = 0
      let unsolved = unsolved + 1
      let missed = missed + 1
    end
    foreach block n p
      foreach group sink3_00 sink0_00 sink_sign_00
        let vds = @m.xdac_{$block}.x{$group}.msky130_fd_pr__nfet_g5v0d10v5[vds]
        let vdsat = @m.xdac_{$block}.x{$group}.msky130_fd_pr__nfet_g5v0d10v5[vdsat]
        let margin[index] = abs(vds) - abs(vdsat)
        let index = index + 1
      end
      foreach group source3_00 source0_00 source_sign_00
        let vds = @m.xdac_{$block}.x{$group}.msky130_fd_pr__pfet_g5v0d10v5[vds]
        let vdsat = @m.xdac_{$block}.x{$group}.msky130_fd_pr__pfet_g5v0d10v5[vdsat]
        let margin[index] = abs(vds) - abs(vdsat)
        let index = index + 1
      end
    end
    destroy all
  end
  let margin_min = vecmin(margin)
  if missed > 0
    echo "ERROR: an operating point at code 0 or 31 did not solve, no unit_margin_min_v"
  else
    echo "unit_margin_min_v = $&margin_min"
  end
end
if unsolved > 0
  echo "ERROR: $&unsolved operating points did not solve"
end
