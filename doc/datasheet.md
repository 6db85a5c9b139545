# opamp_rrio: trimmed rail-to-rail operational amplifier

## 1. Description

`opamp_rrio` is a two-stage CMOS operational amplifier on SKY130 5 V devices for the analog front end of a microcontroller. It takes inputs from ground to VDDA, drives its output to within 50 mV of either rail into 10 pF in parallel with 50 kOhm, and runs from 3.0 V to 3.6 V over -40 C to 125 C. It buffers pins and drives the on-chip ADC and comparator inputs.

The input stage holds its transconductance constant over the whole common-mode range. An NMOS and a PMOS pair are placed in parallel, and two current switches with two 1:3 tail mirrors give the remaining pair four times its tail current whenever the other pair is switched off near a rail. The unity-gain frequency therefore stays within 20 % of its mid-supply value from 0 V to VDDA, and the bandwidth is not lost at the rails. Each pair has its own 5-bit trim DAC, which acts only while that pair conducts, so trimming each pair at its own end also removes the offset step where the pairs hand over. The trim codes are static pins, and the macro contains no logic.

The block diagram is shown below.

```
            +-------------------------------------------------------------+
  inp ------+--> NMOS pair --+      folded-cascode      +--> class-A  ----+---- out
  inn ------+--> PMOS pair --+----> summing circuit ----+    output stage |
            |      |   |             ^        ^              (Cc, Rz) ---+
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
| `bias` | beta multiplier with `res_high_po`, start-up, 10 uA and 5 uA outputs |
| `input_core` | both pairs with their source degeneration, the current switches, the 1:3 mirrors and the folded-cascode summing circuit (drawn) |
| `input_bias` | switch references, supply guard, cross inhibit, cascode bias |
| `trim_reference` | unit current V0/R from a PNP current-mode bandgap, with its own start-up |
| `trim_dac_n`, `trim_dac_p` | 5-bit push-pull DACs into each pair's degenerated sources |
| `output_stage` | common-source PMOS driver, NMOS sink, Miller capacitor with series zero resistor |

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

CHARACTERISTICS

## 5. Trim

Each pair is trimmed at its own end of the common-mode range, with the output held at VDDA/2 in the fixture of section 4.

1. Set both codes to 16 (10000).
2. Measure the input offset with the common mode at 0 V (PMOS pair, `vos_p_mv`) and at VDDA (NMOS pair, `vos_n_mv`).
3. Take the nominal step of each DAC from characterisation (TRIM_STEPS at 27 C), or measure it as the offset change between codes 0 and 31 divided by 31.
4. Run the trim routine, which returns both codes:

```
python3 -m trim --measured measured.txt
```

where `measured.txt` holds the four lines `vos_n_mv = ...`, `vos_p_mv = ...`, `step_n_mv = ...` and `step_p_mv = ...`. The routine picks the code nearest to 16 - vos/step, which leaves the smaller residual vos + (code - 16) step. It refuses an offset that no code can correct (outside -9.75 mV to +10.4 mV with 0.65 mV steps), a step of implausible size and an unreadable line.
5. Apply the codes to the trim pins. They are held from then on, and the offset stays within the over-temperature figure of section 4.

## 6. Application notes

**Driving the ADC.** As a unity-gain follower into the 10 pF sampling load, a 1 V step settles to within 1 mV in SETTLE_US at tt, and a step between 0.15 V and VDDA - 0.15 V in at most LARGE_STEP_US at the worst corner. Give the ADC an acquisition time of at least 1.5 us after a full-scale input change. The kickback of the ADC's own sampling switch was not simulated. A small series resistor between `out` and a switched sampling capacitor keeps the charge injection away from the output stage, at the cost of its RC time in the acquisition.

**Input range.** The follower error stays below FOLLOWER_MV for outputs from 0.2 V to VDDA - 0.2 V at every corner. The output reaches within SWING_LOW_MV of ground and SWING_HIGH_MV of VDDA into the stated load, so an input closer to a rail than that is clipped by the output, not by the input stage.

**Comparators.** The input offset after trim and its drift over temperature hold at both ends of the range, so a comparator threshold can be set anywhere from 0 V to VDDA.

**Supply.** The macro starts from a supply ramp of 1 ms from 0 V at every corner with its own bias start-up, and its trim reference starts with it. The quiescent current is IDD_UA at tt.

## 7. Layout

`input_core` is drawn by `layout/input_core.py` and checked for DRC (KLayout deck and Magic's full rules), LVS against `spice/input_core.spice` and capacitance extraction by `signoff run signoff/input_core.toml`. Every figure of section 4 simulates the core from that extraction. The NMOS pair sits in an isolated p-well over deep n-well with its body at the common source, the PMOS pair in its own n-well, both cross-coupled in two rows with dummies at the ends. The 1:3 mirrors are interdigitated about their unit, the top mirror and the fold sources are common-centroid, and each pair's degeneration resistors are interleaved. The block measures AREA.

![input_core layout](input_core_layout.png)

## 8. Plots

The plots below are drawn by `make plots` from the figures that the benches print, on the extracted core.

![UGF and phase margin over the common mode](ugf_pm_cm.png)

![Open-loop gain and phase at mid-supply](open_loop.png)

![Offset before and after trim](offset_trim.png)

![Follower step response](follower_step.png)

## 9. Model

`model/opamp_rrio.va` is a behavioural Verilog-A model with the macro's ports, compiled by OpenVAF (`make model`). Its parameters are fitted at each corner by the model bench from transistor simulations, and its unity-gain frequency agrees with the transistors' within MODEL_ERR at 0 V, VDDA/2 and VDDA at every corner. `model/README.md` gives its equations and parameters.
