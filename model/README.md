# opamp_rrio behavioural model

## 1. Model

`model/opamp_rrio.va` is a continuous-time Verilog-A model of the macro, compiled by OpenVAF with `make model` into `build/model/opamp_rrio.osdi`. Its ports are those of `opamp_rrio`, in the same order and ending with the low-power pin `lp`, so it replaces the subcircuit in any bench (`benches/model_dut.sp` does this in ngspice with `pre_osdi`).

The model holds two parameter sets. The set for lp low uses the names below, and the set for lp high uses the same names ending in `_lp` (`cc_lp`, `rz_lp` and so on). The set is picked by V(lp) against VDDA/2, as the macro's mode inverters do. The pin is static, so the model makes no attempt to be smooth across the switch.

The input transconductance is the sum of the two pairs' gm, each a smooth function of the common mode Vcm. The NMOS pair turns on around `v_low` above VSSA, and the PMOS pair is switched off around `v_high` below VDDA, each over a logistic of width `width_low` or `width_high`. A pair alone at its own end runs at `gm_n_end` or `gm_p_end`, and both pairs together run at `gm_n_mid` and `gm_p_mid`. The peak that the tail mirrors leave at each handover is a relative bump of height `peak_low` or `peak_high`.

The input offset is each pair's offset weighted by its share of gm, Vos(Vcm) = s_n(Vcm) Vos_n + (1 - s_n(Vcm)) Vos_p with s_n = gm_n / (gm_n + gm_p). Each pair's offset is Vos_n = `vos_n0` + (code_n - 16) `step_n` (and the same for the PMOS pair), so the measured offset rises with the code. A trim pin reads as 1 above VDDA/2, and bit 4 is the MSB.

The small-signal path follows the circuit. The input gm drives node x, which has `r1` and `c1` to VDDA/2. The class-AB stage's two gates xp and xn move together through the floating pair between them, so the model takes them as the one node x, with both Miller branches as one `cc` and `rz` and both output devices as one `gm2`. A Miller capacitor `cc` in series with `rz` connects x to the output, and an output transconductance `gm2` with output resistance `r2` drives the load. The dominant pole is set by gm and `cc`, and `rz` places the zero near the second pole. The first-stage current is limited to `i1_max`, and the output is clamped smoothly `rail_margin` inside each rail. The supply current is the constant `idd`. With lp high, `i1_max_lp` (10 uA) takes the place of `i1_max`, a quarter as for the bias currents. It is not fitted.

## 2. Parameters

`benches/model.py` takes every parameter at each corner from simulations of the blocks, and writes them to `model_params.inc` in the bench's run folder. The bench runs in the mode that signoff sets with `--at lp=0|1` (the environment variable `SIGNOFF_LP`, low when it is not given). It sets the parameter `lp` of a copy of each bench deck, kept in `decks/` of the run folder, and runs the block benches, the macro on transistors and the model in that mode. The parameter file holds the fitted set under the names of the run's mode and the other mode's set from the defaults of `model/opamp_rrio.va`, because `benches/model_dut.sp` passes both sets. The macro's own loop, which the model is judged against, feeds no parameter. The block benches use the schematics of the blocks, except `input_core`, which is simulated from its extracted layout, and each block is fed by its own bias blocks. The benches are listed below.

| Block bench | Blocks simulated | Analyses |
|---|---|---|
| `benches/model_stage.sp` | `bias`, `trim_reference`, `output_stage` | ideal sources for the summing circuit's branch currents (25 uA, 6.25 uA with lp high), xp servoed for the output at VDDA/2, then AC with the output held (both gates driven by one source) and with both gates held (output driven) |
| `benches/model_gm.sp` | every block of `opamp_rrio`, trim DACs at mid code | operating point and AC admittance at the gates with the output held (test current split between xp and xn, mean of their voltages), then common-mode ramps with both gates held |
| `benches/model_trim.sp` | `opamp_rrio` | operating points at codes 0, 16 and 31, at 0 V and VDDA common mode |

The parameters are taken from these benches as follows.

| Parameter | Unit | Block bench | Taken from |
|---|---|---|---|
| `gm_n_mid`, `gm_p_mid`, `gm_n_end`, `gm_p_end` | S | `model_gm` | least-squares fit of the core's gm into x and of the NMOS share, over 0 V to VDDA in 10 mV steps |
| `v_low`, `v_high`, `width_low`, `width_high` | V | `model_gm` | the same fit |
| `peak_low`, `peak_high` | | `model_gm` | the same fit |
| `r1`, `c1` | Ohm, F | `model_gm` | admittance at x less the Miller branch of `cc` and `rz`, fitted as 1/`r1` + s `c1` from 1 kHz to 100 MHz |
| `cc`, `rz` | F, Ohm | `model_stage` | admittance at x with the output held, fitted as s Cin + s `cc` / (1 + s `cc` `rz`) - s Cl / (1 + s / wl) from 1 kHz to 100 MHz |
| `gm2` | S | `model_stage` | current into the held output per volt at x, at 1 kHz |
| `r2` | Ohm | `model_stage` | output admittance with x held, at 1 kHz |
| `vos_n0`, `vos_p0` | V | `model_trim` | offset at mid code, NMOS pair at VDDA, PMOS pair at 0 V |
| `step_n`, `step_p` | V | `model_trim` | offset between codes 0 and 31 over 31, at each pair's own end |
| `idd` | A | `model_gm` | supply current at the VDDA/2 operating point of the blocks wired as in the macro |

The fits use `scipy.optimize.least_squares` (trust-region reflective, Jacobian scaling). A fit fails the bench when SciPy reports that it did not converge or when its result is not a number. The bounds of the fitted values are given in the table below.

| Fit | Value | Bound | Result on the bound |
|---|---|---|---|
| pairs | `gm_n_mid`, `gm_p_mid`, `gm_n_end`, `gm_p_end` | at least 0 | fails |
| pairs | `v_low`, `v_high` | 0 to VDDA/2 | fails |
| pairs | `width_low`, `width_high` | 1 mV to 1 V | fails |
| pairs | `peak_low`, `peak_high` | 0 to 1 | kept at 0, fails at 1 |
| stage | Cin, `cc`, `rz`, Cl, wl | at least 0 | fails for `cc` or `rz` at 0 |

The term s Cl / (1 + s / wl) in the stage fit is the class-AB control loop of the output stage. Below its bandwidth (2.7 kHz to 15 kHz, and 0.3 kHz at ff_hot with lp high) the loop takes back part of the gate charge, so the admittance at x shows less capacitance and a negative conductance there. In model bench runs on the design of design note 57 with the fit without this term, `cc` came out 1.4 % to 7.6 % lower at the five corners with lp low, and the fit missed the admittance by up to 8.7 % rms with lp low and by 11.9 % rms at ff_hot with lp high, which failed the bench. With the term the fit missed by 0.3 % to 2.4 % rms in the same runs. The model leaves the term out, since it has faded long before the unity-gain frequency.

The NMOS share is taken from the voltage steps across the two pairs' source degenerations, which are of one resistor type and size. The fit weights the relative error of the total gm and the error of the share alike at every point. `c1` holds every capacitance at x outside the Miller branch (0.70 pF at tt), and `cc` holds the small capacitance of node z as well. The wire estimates between blocks in `opamp_rrio` (15 fF at x) are not in the block benches. The trim steps and offsets come from the macro on transistors. They play no part in the unity-gain frequency, and neither does `idd`. `i1_max`, `i1_max_lp`, `rail_margin`, `clamp_g` and `clamp_width` keep their defaults.

Every operating point runs with ngspice's transient fall-back switched off, and the bench fails when one is not solved, when the output lies more than 50 mV from VDDA/2, when the bias reference is outside 2.5 to 40 uA (a quarter of that window with lp high), when a sweep is short or unreadable, when a fitted value is out of range, when a fit of the admittance at x misses the simulated one by more than 10 % rms, or when the corner 1/(2 pi `cc` `rz`) lies outside the fitted band.

The defaults of both sets in `model/opamp_rrio.va` are the fitted values at tt, from the runs below.

| Set | Command |
|---|---|
| lp low | `signoff sim signoff/opamp_rrio.toml model --corner tt -j 1` |
| lp high | `signoff sim signoff/opamp_rrio.toml model --corner tt -j 1 --at lp=1` |

## 3. Agreement

The `model` bench compares the model with the transistors in the fixture of `ac_cm`, at 0 V, VDDA/2 and VDDA common mode (`benches/model_ac.sp` on both), in the mode of the run. The specification requires the unity-gain frequencies to agree within 15 % in both modes. Because no parameter comes from this loop, all three points are predictions. `input_core` was simulated from its extracted layout and every other block from its schematic.

The figures with lp low come from the model bench in the sign-off run of design note 60, and are given in the table below.

| Corner | UGF at 0 V, model / transistors (MHz) | UGF at VDDA/2 (MHz) | UGF at VDDA (MHz) | `ugf_error_pct` |
|---|---|---|---|---|
| tt | 4.273 / 4.759 | 4.686 / 5.200 | 4.281 / 4.888 | 12.41 |
| ss_cold | 5.049 / 5.661 | 6.232 / 6.511 | 5.464 / 6.213 | 12.05 |
| ff_hot | 5.621 / 6.340 | 6.266 / 6.944 | 5.259 / 5.991 | 12.22 |
| sf_hot | 3.305 / 3.695 | 3.790 / 3.971 | 3.044 / 3.428 | 11.21 |
| fs_hot | 3.447 / 3.856 | 3.811 / 4.156 | 3.065 / 3.462 | 11.48 |

The figures with lp high come from the same run, from the rows run with `lp` high, and are given in the table below.

| Corner | UGF at 0 V, model / transistors (MHz) | UGF at VDDA/2 (MHz) | UGF at VDDA (MHz) | `ugf_error_pct` |
|---|---|---|---|---|
| tt | 2.602 / 2.438 | 2.767 / 2.701 | 2.707 / 2.619 | 6.75 |
| ss_cold | 2.694 / 2.642 | 3.215 / 3.117 | 3.338 / 3.127 | 6.75 |
| ff_hot | 3.819 / 3.337 | 4.011 / 3.724 | 3.238 / 3.116 | 14.47 |
| sf_hot | 2.165 / 2.018 | 2.091 / 2.064 | 1.930 / 1.926 | 7.30 |
| fs_hot | 2.212 / 2.055 | 2.145 / 2.121 | 1.913 / 1.916 | 7.62 |

With lp low the model's UGF is the lower at every point, by 11 % to 12 % at the ends of the common-mode range. With lp high it is the higher at nearly every point, by up to 14.5 % at 0 V at `ff_hot`, where the PMOS pair alone carries the stage. An ac sweep of the `model_ac` fixture at VDDA/2 from 1 kHz to 20 MHz, run outside the bench on both with the parameter file of a tt run with lp low on the design before the switched degeneration (design notes, section 57), puts the transistors' loop gain 4.6 % above the model's from 1 kHz to 1 MHz and 6 % above it at 4 MHz, while the fitted gm is within 0.6 % of the core's. In the same sweep xp moves 1.3 times as far as xn at low frequency and 3.9 times as far at 8 MHz, which the model's single node x does not carry. The cause of the remaining difference was not traced further. In the same runs the model's phase margin at VDDA/2 was higher than the transistors' (98.6 degrees against 77.4 degrees at tt with lp low, 99.1 against 81.0 with lp high), because the folding and mirror poles of the first stage are not modelled. The model's trim steps equal the transistors' (0.652 mV and 0.658 mV at tt with lp low, 0.661 mV and 0.653 mV with lp high).
