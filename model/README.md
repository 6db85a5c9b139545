# opamp_rrio behavioural model

## 1. Model

`model/opamp_rrio.va` is a continuous-time Verilog-A model of the macro, compiled by OpenVAF with `make model` into `build/model/opamp_rrio.osdi`. Its ports are those of `opamp_rrio`, in the same order, so it replaces the subcircuit in any bench (`benches/model_dut.sp` does this in ngspice with `pre_osdi`).

The input transconductance is the sum of the two pairs' gm, each a smooth function of the common mode Vcm. The NMOS pair turns on around `v_low` above VSSA, and the PMOS pair is switched off around `v_high` below VDDA, each over a logistic of width `width_low` or `width_high`. A pair alone at its own end runs at `gm_n_end` or `gm_p_end`, and both pairs together run at `gm_n_mid` and `gm_p_mid`. The peak that the 1:3 mirrors leave at each handover is a relative bump of height `peak_low` or `peak_high`.

The input offset is each pair's offset weighted by its share of gm, Vos(Vcm) = s_n(Vcm) Vos_n + (1 - s_n(Vcm)) Vos_p with s_n = gm_n / (gm_n + gm_p). Each pair's offset is Vos_n = `vos_n0` + (code_n - 16) `step_n` (and the same for the PMOS pair), so the measured offset rises with the code. A trim pin reads as 1 above VDDA/2, and bit 4 is the MSB.

The small-signal path follows the circuit. The input gm drives node x, which has `r1` and `c1` to VDDA/2. A Miller capacitor `cc` in series with `rz` connects x to the output, and an output transconductance `gm2` with output resistance `r2` drives the load. The dominant pole is set by gm and `cc`, and `rz` places the zero near the second pole. The first-stage current is limited to `i1_max`, and the output is clamped smoothly `rail_margin` inside each rail. The supply current is the constant `idd`.

## 2. Parameters

The parameters below are fitted at each corner by `benches/model.py`, which writes them to `model_params.inc` in the bench's run folder.

| Parameter | Unit | Taken from |
|---|---|---|
| `gm_n_mid`, `gm_p_mid`, `gm_n_end`, `gm_p_end` | S | core gm into x and NMOS share at 0 V, VDDA/2 and VDDA (`benches/model_gm.sp`) |
| `v_low`, `v_high`, `width_low`, `width_high` | V | least-squares fit of the NMOS share over 0 V to VDDA |
| `peak_low`, `peak_high` | | least-squares fit of the gm excess at the handovers |
| `vos_n0`, `vos_p0` | V | offset at mid code, NMOS pair at VDDA, PMOS pair at 0 V (`benches/model_trim.sp`) |
| `step_n`, `step_p` | V | offset between codes 0 and 31 over 31, at each pair's own end |
| `r1` | Ohm | open-loop DC gain at VDDA/2 (`benches/model_ac.sp`) |
| `cc` | F | unity-gain frequency at VDDA/2 |
| `c1`, `rz` | F, Ohm | fit of the loop gain from a tenth of the unity-gain frequency to twice it |
| `gm2`, `r2` | S, Ohm | operating point of the output driver and its eleven sink units |
| `idd` | A | supply current at VDDA/2 |

The NMOS share is taken from the voltage steps across the two pairs' source degenerations, which are of one resistor type and size. Because `c1` and `rz` are fitted to the loop gain, they also absorb the folding and mirror poles of the first stage, and so `c1` is an effective value rather than the capacitance of node x. `i1_max`, `rail_margin`, `clamp_g` and `clamp_width` keep their defaults.

## 3. Agreement

The `model` bench compares the model with the transistors in the fixture of `ac_cm`, at 0 V, VDDA/2 and VDDA common mode. The specification requires the unity-gain frequencies to agree within 15 %. The table below gives the figures of the model bench in the clean-clone CI run of commit f49fe2d (`signoff run signoff/opamp_rrio.toml`). `input_core` was simulated from its extracted layout and the other blocks from their schematics, which `signoff` reports as schematic figures.

| Corner | UGF at 0 V, model / transistors (MHz) | UGF at VDDA/2 (MHz) | UGF at VDDA (MHz) | `ugf_error_pct` |
|---|---|---|---|---|
| tt | 5.593 / 5.562 | 5.606 / 5.606 | 5.716 / 5.630 | 1.54 |
| ss_cold | 6.737 / 6.687 | 7.210 / 7.212 | 7.211 / 7.118 | 1.30 |
| ff_hot | 7.670 / 7.648 | 8.709 / 8.711 | 7.259 / 7.106 | 2.16 |
| sf_hot | 4.328 / 4.378 | 4.493 / 4.493 | 4.147 / 4.173 | 1.15 |
| fs_hot | 4.469 / 4.474 | 4.460 / 4.460 | 4.303 / 4.295 | 0.19 |

The mid-supply point agrees by construction, because `cc` is taken from it. The two ends test the gm over the common mode, which comes from slow common-mode ramps with x held rather than from the AC runs. The model's trim steps equal the transistors' to within 0.01 µV (0.651 mV and 0.650 mV at tt in that run).
