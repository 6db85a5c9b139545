# opamp_rrio behavioural model

## 1. Model

`model/opamp_rrio.va` is a continuous-time Verilog-A model of the macro, compiled by OpenVAF with `make model` into `build/model/opamp_rrio.osdi`. Its ports are those of `opamp_rrio`, in the same order, so it replaces the subcircuit in any bench (`benches/model_dut.sp` does this in ngspice with `pre_osdi`).

The input transconductance is the sum of the two pairs' gm, each a smooth function of the common mode Vcm. The NMOS pair turns on around `v_low` above VSSA, and the PMOS pair is switched off around `v_high` below VDDA, each over a logistic of width `width_low` or `width_high`. A pair alone at its own end runs at `gm_n_end` or `gm_p_end`, and both pairs together run at `gm_n_mid` and `gm_p_mid`. The peak that the 1:3 mirrors leave at each handover is a relative bump of height `peak_low` or `peak_high`.

The input offset is each pair's offset weighted by its share of gm, Vos(Vcm) = s_n(Vcm) Vos_n + (1 - s_n(Vcm)) Vos_p with s_n = gm_n / (gm_n + gm_p). Each pair's offset is Vos_n = `vos_n0` + (code_n - 16) `step_n` (and the same for the PMOS pair), so the measured offset rises with the code. A trim pin reads as 1 above VDDA/2, and bit 4 is the MSB.

The small-signal path follows the circuit. The input gm drives node x, which has `r1` and `c1` to VDDA/2. The class-AB stage's two gates xp and xn move together through the floating pair between them, so the model takes them as the one node x, with both Miller branches as one `cc` and `rz` and both output devices as one `gm2`. A Miller capacitor `cc` in series with `rz` connects x to the output, and an output transconductance `gm2` with output resistance `r2` drives the load. The dominant pole is set by gm and `cc`, and `rz` places the zero near the second pole. The first-stage current is limited to `i1_max`, and the output is clamped smoothly `rail_margin` inside each rail. The supply current is the constant `idd`.

## 2. Parameters

`benches/model.py` takes every parameter at each corner from simulations of the blocks, and writes them to `model_params.inc` in the bench's run folder. The macro's own loop, which the model is judged against, feeds no parameter. The block benches use the schematics of the blocks, except `input_core`, which is simulated from its extracted layout, and each block is fed by its own bias blocks. The benches are listed below.

| Block bench | Blocks simulated | Analyses |
|---|---|---|
| `benches/model_stage.sp` | `bias`, `trim_reference`, `output_stage` | ideal sources for the summing circuit's branch currents, xp servoed for the output at VDDA/2, then AC with the output held (both gates driven by one source) and with both gates held (output driven) |
| `benches/model_gm.sp` | every block of `opamp_rrio`, trim DACs at mid code | operating point and AC admittance at the gates with the output held (test current split between xp and xn, mean of their voltages), then common-mode ramps with both gates held |
| `benches/model_trim.sp` | `opamp_rrio` | operating points at codes 0, 16 and 31, at 0 V and VDDA common mode |

The parameters are taken from these benches as follows.

| Parameter | Unit | Block bench | Taken from |
|---|---|---|---|
| `gm_n_mid`, `gm_p_mid`, `gm_n_end`, `gm_p_end` | S | `model_gm` | least-squares fit of the core's gm into x and of the NMOS share, over 0 V to VDDA in 10 mV steps |
| `v_low`, `v_high`, `width_low`, `width_high` | V | `model_gm` | the same fit |
| `peak_low`, `peak_high` | | `model_gm` | the same fit |
| `r1`, `c1` | Ohm, F | `model_gm` | admittance at x less the Miller branch of `cc` and `rz`, fitted as 1/`r1` + s `c1` from 1 kHz to 100 MHz |
| `cc`, `rz` | F, Ohm | `model_stage` | admittance at x with the output held, fitted as s Cin + s `cc` / (1 + s `cc` `rz`) from 1 kHz to 100 MHz |
| `gm2` | S | `model_stage` | current into the held output per volt at x, at 1 kHz |
| `r2` | Ohm | `model_stage` | output admittance with x held, at 1 kHz |
| `vos_n0`, `vos_p0` | V | `model_trim` | offset at mid code, NMOS pair at VDDA, PMOS pair at 0 V |
| `step_n`, `step_p` | V | `model_trim` | offset between codes 0 and 31 over 31, at each pair's own end |
| `idd` | A | `model_gm` | supply current at the VDDA/2 operating point of the blocks wired as in the macro |

The NMOS share is taken from the voltage steps across the two pairs' source degenerations, which are of one resistor type and size. The fit weights the relative error of the total gm and the error of the share alike at every point. `c1` holds every capacitance at x outside the Miller branch (0.40 pF at tt), and `cc` holds the small capacitance of node z as well. The wire estimates between blocks in `opamp_rrio` (15 fF at x) are not in the block benches. The trim steps and offsets come from the macro on transistors. They play no part in the unity-gain frequency, and neither does `idd`. `i1_max`, `rail_margin`, `clamp_g` and `clamp_width` keep their defaults.

Every operating point runs with ngspice's transient fall-back switched off, and the bench fails when one is not solved, when the output lies more than 50 mV from VDDA/2, when the bias reference is outside 2.5 to 40 uA, when a sweep is short or unreadable, when a fitted value is out of range, when a fit of the admittance at x misses the simulated one by more than 10 % rms, or when the corner 1/(2 pi `cc` `rz`) lies outside the fitted band.

## 3. Agreement

The `model` bench compares the model with the transistors in the fixture of `ac_cm`, at 0 V, VDDA/2 and VDDA common mode (`benches/model_ac.sp` on both). The specification requires the unity-gain frequencies to agree within 15 %. Because no parameter comes from this loop, all three points are predictions. The table below gives the figures of the model bench in the sign-off run of design note 44 (`make signoff` in a checkout of commit 47bd15f), in which `input_core` was simulated from its extracted layout and the other blocks from their schematics.

| Corner | UGF at 0 V, model / transistors (MHz) | UGF at VDDA/2 (MHz) | UGF at VDDA (MHz) | `ugf_error_pct` |
|---|---|---|---|---|
| tt | 4.451 / 4.499 | 5.058 / 5.063 | 4.422 / 4.489 | 1.49 |
| ss_cold | 5.088 / 5.176 | 6.269 / 6.076 | 5.389 / 5.451 | 3.17 |
| ff_hot | 6.003 / 6.040 | 6.859 / 6.836 | 5.655 / 5.703 | 0.83 |
| sf_hot | 3.528 / 3.582 | 4.070 / 3.944 | 3.248 / 3.288 | 3.21 |
| fs_hot | 3.664 / 3.708 | 4.133 / 4.103 | 3.295 / 3.343 | 1.46 |

The largest errors, 3.2 %, are at VDDA/2 at sf_hot and ss_cold, where the model's UGF is the higher. The fitted gm there agrees with the core's within 0.6 % (`gm_mid_fit_us` against `gm_mid_core_us`), so the difference lies in the loop beyond the gm, and its cause was not traced further. The model's phase margin at VDDA/2 is higher than the transistors' (88.9 degrees against 66.9 degrees at tt), because the folding and mirror poles of the first stage are not modelled. The model's trim steps equal the transistors' (0.651 mV and 0.655 mV at tt).
