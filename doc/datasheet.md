# opamp_rrio: trimmed rail-to-rail operational amplifier

## 1. Description

`opamp_rrio` is a two-stage CMOS operational amplifier on SKY130 5 V devices for the analog front end of a microcontroller. It takes inputs from ground to VDDA, drives its output to within 50 mV of either rail into 10 pF in parallel with 50 kOhm, and runs from 3.0 V to 3.6 V over -40 C to 125 C. It buffers pins and drives the on-chip ADC and comparator inputs.

The input stage holds its transconductance constant over the whole common-mode range. An NMOS and a PMOS pair are placed in parallel, and two current switches with two 1:3 tail mirrors give the remaining pair about four times its tail current whenever the other pair is switched off near a rail. The unity-gain frequency therefore stays within 20 % of its mid-supply value from 0 V to VDDA, and the bandwidth is not lost at the rails. Each pair has its own 5-bit trim DAC, which acts only while that pair conducts, so trimming each pair at its own end also removes the offset step where the pairs hand over. The trim codes are static pins, and the macro contains no logic. The output stage is class AB with feedback bias control: a minimum selector holds the smaller of the push and pull currents at a set value, so the stage idles at about 39 uA a device and sources or sinks 1 mA within 0.25 V of either rail.

The block diagram is shown below.

```
            +-------------------------------------------------------------+
  inp ------+--> NMOS pair --+      folded-cascode  xp  +--> class-AB ----+---- out
  inn ------+--> PMOS pair --+----> summing circuit ----+    output stage |
            |      |   |             ^        ^      xn   (2 Cc, 2 Rz) --+
            |  switches, 1:3 mirrors |        |                          |
            |  guard, cross inhibit  |        |                          |
            |      |   |             |        |                          |
            |  pair sources <-- trim_dac_n  trim_dac_p <-- trim_reference |
            |                        ^        ^                          |
            |            trimn4..0 --+        +-- trimp4..0              |
            |                                                            |
            |  bias: beta multiplier and start-up --> every block        |
            +-------------------------------------------------------------+
```

The macro is made of the blocks in the next table. Only `input_core` is drawn; the others are simulated from their SPICE netlists in every figure of this datasheet.

| Block | Contents |
|---|---|
| `bias` | beta multiplier with `res_high_po`, start-up, 10 uA, 5 uA and 2.5 uA outputs |
| `input_core` | both pairs with their source degeneration, the current switches, the 1:3 mirrors and the folded-cascode summing circuit, whose output branch ends at the two output gates xp and xn (drawn) |
| `input_bias` | switch references, supply guard, cross inhibit, cascode bias |
| `trim_reference` | unit current V0/R from a PNP current-mode bandgap, with its own start-up, and part of the output stage's set point |
| `trim_dac_n`, `trim_dac_p` | 5-bit push-pull DACs into each pair's degenerated sources |
| `output_stage` | common-source PMOS and NMOS output devices, floating class-AB control in both summing branches, minimum selector and control amplifier, a Miller capacitor with series zero resistor from each gate |

## 2. Ports

The ports are listed in the order of the subcircuit.

| Port | Direction | Description |
|---|---|---|
| `vdda` | supply | 3.0 V to 3.6 V |
| `vssa` | supply | ground |
| `inp`, `inn` | input | 0 V to VDDA |
| `out` | output | rail-to-rail |
| `trimp4` to `trimp0` | input | PMOS-pair trim code, static CMOS levels referred to VDDA, bit 4 the MSB |
| `trimn4` to `trimn0` | input | NMOS-pair trim code, same levels |

## 3. Operating conditions

The figures of section 4 hold under the conditions below.

| Quantity | Min | Typ | Max | Unit |
|---|---|---|---|---|
| Supply VDDA | 3.0 | 3.3 | 3.6 | V |
| Junction temperature | -40 | 27 | 125 | C |
| Input common mode | 0 | | VDDA | V |
| Load | | 10 pF in parallel with 50 kOhm to VDDA/2 | | |
| Source resistance at each input | | 1 | | kOhm |
| Trim code, each pair | 0 | 16 | 31 | |

The five corners of the sign-off are tt (3.3 V, 27 C), ss_cold (3.0 V, -40 C, res and cap low), ff_hot (3.6 V, 125 C, res and cap low), sf_hot and fs_hot (3.0 V, 125 C, res and cap high). In the kit's models `sf` makes the NMOS fast and the PMOS slow.

## 4. Electrical characteristics

The table below gives every row of the sign-off with its condition and limit. Min, Typ and Max are taken over the five corners of section 3 (Typ at tt) or, for the offset rows, over the 30 fixed-seed mismatch samples at tt (Typ the median). Worst at names the corner or sample closest to the limit. Every figure comes from the sign-off run of design note 53 (`make signoff` on the class-AB design, both configurations `SIGNOFF PASS`), with `input_core` simulated from its extracted layout and every other block from its schematic. `model_agreement` compares the Verilog-A model, with its parameters from block benches, against that netlist. The table was typed out from that run's `values.csv` by `plots/characteristics.py` (`make characteristics`).

| Row | Condition | Limit | Min | Typ | Max | Unit | Worst at | From |
|---|---|---|---|---|---|---|---|---|
| `ugf_flatness` | worst deviation of the unity-gain frequency from its mid-supply value, common mode 0 V to VDDA, extracted core | <= 20 | 11.7 | 11.7 | 18.7 | % | ss_cold | extracted core |
| `ugf_min` | lowest unity-gain frequency, common mode 0 V to VDDA, extracted core | >= 3 | 3.32 | 4.46 | 5.85 | MHz | sf_hot | extracted core |
| `phase_margin` | lowest phase margin of the unity-gain loop, common mode 0 V to VDDA, extracted core | >= 55 | 57.7 | 66.4 | 69.9 | deg | ff_hot | extracted core |
| `dc_gain` | lowest open-loop DC gain, common mode 0 V to VDDA | >= 75 | 76.3 | 88.4 | 91.9 | dB | ff_hot | extracted core |
| `offset_trimmed` | worst absolute offset at 0 V and VDDA common mode after trim, 27 C | <= 0.5 | 0.0211 | 0.179 | 0.326 | mV | tt sample 19 | extracted core |
| `offset_over_temperature` | worst absolute offset at 0 V and VDDA common mode at -40 C and 125 C, codes found at 27 C held | <= 2.0 | 0.195 | 0.627 | 1.88 | mV | tt sample 4 | extracted core |
| `offset_untrimmed` | worst absolute offset at 0 V and VDDA common mode at mid code, reported | reported, stretch | 0.521 | 2 | 6.03 | mV | tt sample 12 | extracted core |
| `cmrr_trimmed` | common-mode rejection over 0 V to VDDA after trim | >= 70, stretch | 71.7 | 77.6 | 87.4 | dB | tt sample 13 | extracted core |
| `swing_low` | lowest output into 10 pF and 50 kOhm to VDDA/2 | <= 150 | 1.54 | 1.99 | 2.95 | mV | fs_hot | extracted core |
| `swing_high` | VDDA less the highest output into 10 pF and 50 kOhm to VDDA/2 | <= 150 | 2.26 | 2.75 | 3.76 | mV | sf_hot | extracted core |
| `supply_current` | quiescent supply current from a transient, output held at VDDA/2, worst of 0 V, VDDA/2 and VDDA common mode | <= 400 | 317 | 317 | 317 | uA | tt | extracted core |
| `follower` | unity-gain follower, 1 ms input ramp from 0 V to VDDA, worst error for outputs 0.2 V to VDDA - 0.2 V | <= 5 | 0.0939 | 0.117 | 0.828 | mV | ff_hot | extracted core |
| `settling` | unity-gain follower, 1 V step up and down, time to stay within 1 mV | <= 1.0 | 0.469 | 0.469 | 0.469 | us | tt | extracted core |
| `startup` | unity-gain followers with inputs at VDDA/4 and 3 VDDA/4, worst output error after a 1 ms supply ramp from 0 V | <= 10 | 0.141 | 0.226 | 0.93 | mV | ff_hot | extracted core |
| `model_agreement` | Verilog-A model against transistors, unity-gain frequency at 0 V, VDDA/2 and VDDA common mode | <= 15 | 1.5 | 5.2 | 7.67 | % | ss_cold | model and extracted core |
| `no_latch` | input-stage tail currents after a supply ramp from 0 V, inputs at VDDA/2, over their largest design value of 4 I_T | <= 1.2 | 0.252 | 0.253 | 0.382 | x | ss_cold | extracted core |
| `no_switch_overlap` | smaller of the two switch currents over I_T after the same ramp, since the design never lets both conduct | <= 0.1 | 0.000265 | 0.000265 | 0.0136 | x | sf_hot | extracted core |
| `ugf_flatness_3v0` | UGF deviation over 0 V to VDDA at 3.0 V, so the supply guard must stay off at the lowest supply | <= 20 | 13 | 13.9 | 14.8 | % | ff_hot vdd=3.0 | extracted core |
| `large_step` | follower steps between 0.15 V and VDDA - 0.15 V, up and down, time after which the output stays within 1 mV of its final value until the next step | <= 1.5 | 0.387 | 0.622 | 0.706 | us | sf_hot | extracted core |
| `trim_reference_start` | trim reference current 0.2 ms after a 1 ms supply ramp over its operating-point value, from the voltage across R2; a dead reference reads 0 and a 10 % error would use the whole step-drift budget | >= 0.9, <= 1.1 | 1 | 1 | 1 | x | ff_hot | extracted core |
| `dac_linearity` | worst step of either trim DAC between neighbouring codes against its mean step over the 31 steps, at the pair's own end, without mismatch | <= 10 | 0.00139 | 0.00139 | 0.00139 | % | tt | extracted core |
| `trim_step_drift` | worst change of either DAC step at -40 C and 125 C against its 27 C value, codes 0 and 31, without mismatch | <= 10 | 0.75 | 0.75 | 0.75 | % | tt | extracted core |
| `pair_gmid` | gm/ID of one NMOS pair device at its mid-supply current, so that four times the tail current doubles the pair's gm | <= 10 | 4.15 | 7.34 | 9.52 | /V | ss_cold | extracted core |
| `pair_gmid_p` | gm/ID of one PMOS pair device at its mid-supply current | <= 10 | 4.83 | 7.96 | 9.68 | /V | ss_cold | extracted core |
| `stage_headroom` | V_GS,n + V_SG,p of the pairs to their tail nodes, degeneration included, plus both tails' V_Dsat, at mid-supply, so the two switches stay apart at 3.0 V | <= 2.75 | 2.73 | 2.73 | 2.73 | V | ss_cold | extracted core |
| `output_quiescent_min` | smaller of the two output devices' quiescent currents, follower at VDDA/2 | >= 30 | 38.9 | 38.9 | 38.9 | uA | tt | extracted core |
| `output_quiescent_max` | larger of the two output devices' quiescent currents, follower at VDDA/2 | <= 40 | 38.9 | 38.9 | 38.9 | uA | tt | extracted core |
| `output_quiescent_low` | smaller output quiescent current, at least 0.6 times the 39 uA design value at tt | >= 23.4 | 36.8 | 38.9 | 57.9 | uA | sf_hot | extracted core |
| `output_quiescent_high` | larger output quiescent current, at most 1.6 times the 39 uA design value at tt | <= 62.4 | 36.8 | 38.9 | 57.9 | uA | ff_hot | extracted core |
| `output_gm2` | gm of both output devices together at the quiescent point, which sets the second pole with 10 pF | >= 0.9 | 0.905 | 1.2 | 1.6 | mS | sf_hot | extracted core |
| `output_stage_current` | current that the output stage and its control draw from VDDA, its two reference inputs included, follower at VDDA/2 | <= 60 | 59.4 | 59.4 | 59.4 | uA | tt | extracted core |
| `output_cascode_margin` | smallest V_DS - V_Dsat of the output-branch cascodes, follower output at 0.15 V and at VDDA - 0.15 V | >= 50 | 58.5 | 521 | 731 | mV | ff_hot | extracted core |
| `output_cascode_margin_3v0` | the same margin at 3.0 V, where the fast hot devices leave the least room under the output gates | >= 50 | 113 | 113 | 113 | mV | ff_hot vdd=3.0 | extracted core |
| `output_drive_source` | VDDA less the output with 1 mA drawn from it, 100 mV input overdrive | <= 250 | 77.9 | 85.6 | 131 | mV | sf_hot | extracted core |
| `output_drive_sink` | output with 1 mA pushed into it, 100 mV input overdrive | <= 250 | 52.7 | 62 | 103 | mV | fs_hot | extracted core |
| `push_pull_min` | smaller of push and pull during the follower ramp, outputs 0.2 V to VDDA - 0.2 V, over their value at VDDA/2 | >= 20 | 77.5 | 84 | 87.7 | % | fs_hot | extracted core |
| `control_overshoot` | overshoot of the quiescent current beyond its new value after a step of the class-AB set point by a quarter, up and down, as a share of the step | <= 5 | 0 | 0.53 | 2.05 | % | ff_hot | extracted core |
| `follower_thd` | follower distortion at 10 kHz, 0.3 V to VDDA - 0.3 V into the stated load, harmonics 2 to 20 | <= -60 | -70.1 | -70.1 | -70.1 | dB | tt | extracted core |
| `core_gm_flatness` | worst deviation of the input core's transconductance into the output gates xp and xn from its mid-supply value, common mode 0 V to VDDA | <= 20 | 10.9 | 10.9 | 17.5 | % | ss_cold | extracted core |

## 5. Trim

Each pair is trimmed at its own end of the common-mode range, with the output held at VDDA/2 in the fixture of section 4.

1. Set both codes to 16 (10000).
2. Measure the input offset with the common mode at 0 V (PMOS pair, `vos_p_mv`) and at VDDA (NMOS pair, `vos_n_mv`).
3. Take the nominal step of each DAC from characterisation (0.651 mV for the NMOS pair and 0.655 mV for the PMOS pair at 27 C), or measure it as the offset change between codes 0 and 31 divided by 31.
4. Run the trim routine, which returns both codes:

```
python3 -m trim --measured measured.txt
```

where `measured.txt` holds the four lines `vos_n_mv = ...`, `vos_p_mv = ...`, `step_n_mv = ...` and `step_p_mv = ...`. The routine picks the code nearest to 16 - vos/step, which leaves the smaller residual vos + (code - 16) step. It refuses an offset that no code can correct (outside -9.75 mV to +10.4 mV with 0.65 mV steps), a step of implausible size and an unreadable line.
5. Apply the codes to the trim pins. They are held from then on, and the offset stays within the over-temperature figure of section 4.

## 6. Application notes

**Driving the ADC.** As a unity-gain follower into the 10 pF sampling load, a 1 V step settles to within 1 mV in 0.47 us at tt, and a step between 0.15 V and VDDA - 0.15 V in at most 0.71 us at the worst corner. Give the ADC an acquisition time of at least 1.5 us after a full-scale input change. When a discharged 5 pF sampling capacitor is connected to the follower's output through a transmission gate, the output is back within 1 mV of its settled value after 234 ns at VDDA/4, 163 ns at VDDA/2 and 143 ns at 3 VDDA/4 at tt, and after at most 258 ns at `ss_cold` and `ff_hot` (`doc/characterization.md`).

**Input range and drive.** The follower error stays below 0.9 mV for outputs from 0.2 V to VDDA - 0.2 V at every corner. The output reaches within 3 mV of ground and 4 mV of VDDA into the stated load, and it sources or sinks 1 mA within 131 mV of either rail at every corner. Into a short it delivers about 12.8 mA (sourcing) and 12.6 mA (sinking) at tt. The smaller of the two output currents stays at 77 % or more of its quiescent value over a full follower ramp, and the follower's distortion at 10 kHz, 0.3 V to VDDA - 0.3 V, is -70 dB.

**Comparators.** The input offset after trim and its drift over temperature hold at both ends of the range, so a comparator threshold can be set anywhere from 0 V to VDDA.

**Supply.** The macro starts from a supply ramp of 1 ms from 0 V at every corner with its own bias start-up, and its trim reference starts with it. The quiescent current is 317 uA at tt, of which the output stage with its control draws 59 uA. Its rejection of supply ripple is 98 dB at 100 Hz, 59 dB at 10 kHz, 39 dB at 100 kHz and 19 dB at 1 MHz in a follower at tt, and the input-referred noise is 143, 71 and 55 nV/sqrt(Hz) at 1, 10 and 100 kHz (estimates of the devices' noise from `.noise`).

## 7. Layout

`input_core` is drawn by `layout/input_core.py` and checked for DRC (KLayout deck and Magic's full rules), LVS against `spice/input_core.spice` and capacitance extraction by `signoff run signoff/input_core.toml`. Every figure of section 4 simulates the core from that extraction. The NMOS pair sits in an isolated p-well over deep n-well with its body at the common source, the PMOS pair in its own n-well, both cross-coupled in two rows with dummies at the ends. The 1:3 mirrors are interdigitated about their unit, the top mirror and the fold sources are common-centroid, and each pair's degeneration resistors are interleaved. The pairs are long devices (NMOS 13.6/8.2, PMOS 33/7) in strong inversion, drawn as four fingers a side. The block measures 270 um by 300 um (80,811 um2 in the LVS check). The macro's area, estimated from its netlists with the undrawn blocks at four times their device area, is 0.217 mm2 (`doc/characterization.md`, section 5).

![input_core layout](input_core_layout.png)

## 8. Plots

The plots below are drawn by `make plots` from the figures that the benches print, on the extracted core, from the sign-off run of section 4 and the bode and step benches of `benches/plots.toml` run on the same design.

![UGF and phase margin over the common mode](ugf_pm_cm.png)

![Open-loop gain and phase at mid-supply](open_loop.png)

![Offset before and after trim](offset_trim.png)

![Follower step response](follower_step.png)

## 9. Model

`model/opamp_rrio.va` is a behavioural Verilog-A model with the macro's ports, compiled by OpenVAF (`make model`). Its parameters are taken at each corner by the model bench from simulations of the blocks (the input core's gm over the common mode, the admittance at node x, and the output stage with its compensation network), and none from the macro's loop. The two gates of the class-AB stage are one node x in the model. Its unity-gain frequency then agrees with the transistors' within 7.7 % at 0 V, VDDA/2 and VDDA at every corner (worst at `ss_cold`, in the run of section 4). `model/README.md` gives its equations and parameters.

The model carries the records that CI cannot afford (`doc/records.md`), which were taken with the class-A stage and have not been rerun with the class-AB stage. Over 10,000 synthetic parts at tt, drawn from the offsets of the 30 mismatch samples and the spread of the fitted steps and trimmed by the trim routine, every part met 0.5 mV at both ends, with a median of 0.232 mV and a largest residual of 0.486 mV, and no code was clipped. The records also give the follower error and the open-loop transfer over the full input and output range at the five corners.
