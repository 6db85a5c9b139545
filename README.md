# BOARAIL opamp_rrio

`opamp_rrio` is a trimmed rail-to-rail input and output operational amplifier IP on SKY130 5 V devices (`nfet_g5v0d10v5`, `pfet_g5v0d10v5`) for the analog front end of a microcontroller. It runs from 3.0 V to 3.6 V over -40 C to 125 C, takes inputs from ground to VDDA, buffers pins and drives the on-chip ADC and comparators. A complementary input stage keeps its transconductance, and with it the unity-gain frequency, constant over the whole common-mode range with two current switches and two 1:3 tail mirrors, and each input pair is trimmed at its own end by its own 5-bit DAC, so the offset step where the pairs hand over trims out too. A static pin `lp` puts the macro into a low-power mode at about a quarter of its supply current, with its own pair of trim codes. The datasheet is `doc/datasheet.md`.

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

## 1. Results

The table below gives every row of both sign-off configurations with its worst figure over the five corners (over the 30 fixed-seed mismatch samples at tt for the offset rows), from the sign-off run of design note 60 (`make signoff` on the low-power design, both configurations `SIGNOFF PASS`). Rows ending in `_lp` run in low-power mode. Every figure simulates `input_core` from its extracted layout and the other blocks from their schematics. `signoff` labels such a row "met on the schematic" because not every block is drawn, and only `input_core` is drawn by design. `model_agreement` compares the Verilog-A model, whose parameters come from block benches, with that netlist. The datasheet, `doc/datasheet.md`, gives the least, typical and greatest figure of each row from the same run.

| Row | Limit | Worst figure | Where | Status |
|---|---|---|---|---|
| `ugf_flatness` | <= 20 | 16.7 % | fs_hot | met |
| `ugf_min` | >= 3 | 3.43 MHz | sf_hot | met |
| `phase_margin` | >= 55 | 57.2 deg | ff_hot | met |
| `dc_gain` | >= 75 | 76.2 dB | ff_hot | met |
| `offset_trimmed` | <= 0.5 | 0.372 mV | tt sample 27 | met |
| `offset_over_temperature` | <= 2.0 | 1.33 mV | tt sample 7 | met |
| `offset_untrimmed` | reported, stretch | 6.99 mV | tt sample 2 | reported |
| `cmrr_trimmed` | >= 70, stretch | 69.5 dB | tt sample 27 | missed, stretch |
| `swing_low` | <= 150 | 2.95 mV | fs_hot | met |
| `swing_high` | <= 150 | 3.76 mV | sf_hot | met |
| `supply_current` | <= 400 | 261 uA | tt | met |
| `follower` | <= 5 | 0.513 mV | ff_hot | met |
| `settling` | <= 1.0 | 0.447 us | tt | met |
| `startup` | <= 10 | 0.615 mV | ff_hot | met |
| `model_agreement` | <= 15 | 12.4 % | tt | met |
| `ugf_flatness_lp` | <= 20 | 19.7 % | ss_cold lp=1 | met |
| `ugf_min_lp` | >= 1.5 | 1.92 MHz | fs_hot lp=1 | met |
| `phase_margin_lp` | >= 55 | 57.6 deg | ff_hot lp=1 | met |
| `dc_gain_lp` | >= 75 | 83.1 dB | fs_hot lp=1 | met |
| `offset_trimmed_lp` | <= 0.5 | 0.323 mV | tt sample 6 | met |
| `offset_over_temperature_lp` | <= 2.0 | 0.878 mV | tt sample 13 | met |
| `offset_untrimmed_sigma_n` | <= 2.6 | 2.28 mV | tt, sigma of 30 | met |
| `offset_untrimmed_sigma_p` | <= 2.6 | 2.5 mV | tt, sigma of 30 | met |
| `offset_untrimmed_sigma_n_lp` | <= 2.6 | 1.52 mV | tt, sigma of 30 | met |
| `offset_untrimmed_sigma_p_lp` | <= 2.6 | 1.82 mV | tt, sigma of 30 | met |
| `offset_other_codes_lp` | <= 0.5, stretch | 2.73 mV | tt sample 27 | missed, stretch |
| `offset_other_codes` | <= 0.5, stretch | 2.67 mV | tt sample 27 | missed, stretch |
| `model_agreement_lp` | <= 15 | 14.5 % | ff_hot lp=1 | met |
| `swing_low_lp` | <= 150 | 2.87 mV | fs_hot lp=1 | met |
| `swing_high_lp` | <= 150 | 3.67 mV | sf_hot lp=1 | met |
| `supply_current_lp` | <= 100 | 83.9 uA | tt lp=1 | met |
| `supply_blocks_lp` | <= 100 | 83.9 uA | tt lp=1 | met |
| `mode_change_to_lp` | <= 10 | 0.863 us | sf_hot | met |
| `mode_change_to_normal` | <= 5 | 0.388 us | fs_hot | met |
| `mode_change_overlap` | <= 0.1 | 0.00212 x | sf_hot | met |
| `mode_change_tails` | <= 1.2 | 0.908 x | ff_hot | met |
| `no_latch` | <= 1.2 | 0.404 x | ss_cold | met |
| `no_switch_overlap` | <= 0.1 | 0.0146 x | sf_hot | met |
| `ugf_flatness_3v0` | <= 20 | 12.8 % | ff_hot vdd=3.0 | met |
| `large_step` | <= 1.5 | 0.864 us | fs_hot | met |
| `trim_reference_start` | >= 0.9, <= 1.1 | 1 x | ff_hot | met |
| `dac_linearity` | <= 10 | 0.119 % | tt | met |
| `trim_step_drift` | <= 10 | 0.689 % | tt | met |
| `pair_gmid` | <= 10 | 9.54 /V | ss_cold | met |
| `pair_gmid_p` | <= 10 | 9.71 /V | ss_cold | met |
| `stage_headroom` | <= 2.75 | 2.72 V | ss_cold | met |
| `output_quiescent_min` | >= 30 | 38.9 uA | tt | met |
| `output_quiescent_max` | <= 40 | 38.9 uA | tt | met |
| `output_quiescent_low` | >= 23.4 | 36.7 uA | sf_hot | met |
| `output_quiescent_high` | <= 62.4 | 57.7 uA | ff_hot | met |
| `output_gm2` | >= 0.9 | 0.903 mS | sf_hot | met |
| `output_stage_current` | <= 60 | 59.3 uA | tt | met |
| `output_cascode_margin` | >= 50 | 53.8 mV | ff_hot | met |
| `output_cascode_margin_3v0` | >= 50 | 108 mV | ff_hot vdd=3.0 | met |
| `output_drive_source` | <= 250 | 131 mV | sf_hot | met |
| `output_drive_sink` | <= 250 | 103 mV | fs_hot | met |
| `push_pull_min` | >= 20 | 77.5 % | fs_hot | met |
| `control_overshoot` | <= 5 | 2.26 % | ff_hot | met |
| `follower_thd` | <= -60 | -70.1 dB | tt | met |
| `core_gm_flatness` | <= 20 | 17.6 % | ss_cold | met |

The rows from `ugf_flatness_lp` to `follower_thd` are the project's own, and `core_gm_flatness` is the row of `signoff/input_core.toml` on the core alone. At 27 C the pairs run at gm/ID 7.35 /V (NMOS) and 7.98 /V (PMOS), in strong inversion. Each class-AB output device idles at 38.9 uA at tt, between 36.7 uA and 57.7 uA over the corners, and 20.1 uA in low-power mode. The supply current is 261 uA at tt and 83.9 uA in low-power mode. Without mismatch the trim steps are 0.652 mV (NMOS pair) and 0.658 mV (PMOS pair) at 27 C, and 0.661 mV and 0.653 mV in low-power mode. The untrimmed offset ranges from 0.16 mV to 6.99 mV over the 30 samples. One set of codes does not serve both modes: with the other mode's codes the offset reached 2.73 mV in low-power mode and 2.67 mV in normal mode (stretch rows). The UGF flatness was aimed at 15 % and stays in `signoff/pending` (design notes, sections 43, 50 and 60).

## 2. Set-up and tests

A machine needs ngspice, OpenVAF, Magic, Netgen, KLayout, `signoff` and the SKY130 kit under `$PDK_ROOT`, which come with it, and Debian's `make`, `patch` and `python3-venv`. The two commands are:

```
make
make test
```

`make` is the main job. On its first run it makes a Python environment in `build/venv` from `/usr/bin/python3`, so that an empty HOME does not matter, and installs the packages of `requirements.txt` (numpy, SciPy, matplotlib, pytest and gdstk) from the package registry. It then builds the netlists, the layout and the model, runs every bench at tt through `signoff sim`, and prints the results table of each configuration, with each miss marked. `make test` is what CI runs. It runs the Python tests, then `signoff run` on each configuration in `signoff/`, and prints `signoff/pending`. Only a last line of `SIGNOFF PASS` from `signoff run` means signed off. `.ci/run` installs the Debian packages and checks for the tools, then calls `make test`.

`.ci/run`, which calls `make test`, took 1085 s (18 min 5 s) on a clean clone of commit 4b571ff with an empty HOME, with both configurations run at once. `make` on a fresh clone of commit de533bd with an empty HOME set up `build/venv`, printed both tt tables and took 466 s (7 min 46 s).

## 3. Design

When one pair is switched off near a rail, its tail current is steered through its switch into the opposite pair's 1:3 mirror, so the remaining pair runs at about four times its tail current and its gm doubles. The mirror copies are 1.17 units each, 4.5 times the tail current in all, because the pairs at -40 C fall a little short of the square law. Both pairs run in strong inversion (gm/ID at most 8 /V at 27 C and 10 /V at -40 C), where that doubling holds, and light split source degeneration, about 0.6 kOhm a side, trims the handover peak and carries the trim current. A cross inhibit and a supply guard keep both switches from conducting at once, which would otherwise close a positive loop through the two mirrors. A folded-cascode summing circuit adds the four drain currents and drives the two gates of a class-AB output stage in phase. A floating pair between the gates, and the same pair in the mirror branch, passes the branch current, and a control loop with a minimum selector moves both floating gates so that the smaller of the push and pull currents is held at a set value from the trim reference and the bias. Each gate has its own Miller capacitor with a series zero resistor. A self-biased beta multiplier with a start-up circuit biases every block.

Each pair's trim DAC sinks current from one degenerated source of its pair and sources the same current into the other. The trim therefore acts only while that pair conducts, at its own end of the common-mode range. The DACs are sign-magnitude with gated cells, so a DAC draws only the current it injects (about 1 uA at mid code). A small bandgap-type reference gives the DACs a unit current V0/R with R of the degeneration's resistor type, so one step is a fixed voltage over temperature. The trim codes are pins and the macro holds no logic, so no logic bench or digital flow is built.

With `lp` high the beta multiplier's resistor is extended, so every bias-fed block runs at about a quarter of its current, and the supply guard's string follows. The tail mirrors drop part of their copies (1:2.33 on the PMOS side, 1:2.92 on the NMOS side), the summing circuit's degeneration and the cascode bias resistors are four times longer, the output stage's set point halves, Rz triples and 15 % of each Miller capacitor is switched out. The trim reference keeps its current, so the trim step is the same in both modes. Every switch is a 5 V kit device inside its block (design notes, section 54).

The SPICE is hand-written, one subcircuit a file under `spice/`, except the two DACs, which `spice/trim_dac.py` types out. The blocks are listed below.

| Block | File | Contents |
|---|---|---|
| `bias` | `spice/bias.spice` | beta multiplier with `res_high_po` and its low-power segment, start-up, three 10 uA, two 5 uA and one 2.5 uA outputs |
| `input_core` | `spice/input_core.spice` | both pairs with their degeneration, switches, 1:3 mirrors, summing circuit ending at the output gates xp and xn and the mirror branch's ap and an; drawn by `layout/input_core.py` |
| `input_bias` | `spice/input_bias.spice` | switch references, guard, cross inhibit, cascode bias |
| `trim_reference` | `spice/trim_reference.spice` | unit current V0/R from a PNP current-mode bandgap, own start-up, one output for each DAC and one for the output stage's set point |
| `trim_dac_n`, `trim_dac_p` | `spice/trim_dac_*.spice` | 5-bit sign-magnitude DACs with gated cells into the pair sources, generated by `spice/trim_dac.py` |
| `output_stage` | `spice/output_stage.spice` | class-AB PMOS and NMOS output devices, floating control pairs, minimum selector and control amplifier, a `cap_mim_m3_1` Miller capacitor with series `res_high_po` from each gate |
| `opamp_rrio` | `spice/opamp_rrio.spice` | top level, no devices of its own |

The ports are listed below.

| Port | Direction | Description |
|---|---|---|
| `vdda`, `vssa` | supply | 3.0 V to 3.6 V, ground |
| `inp`, `inn` | input | 0 V to VDDA |
| `out` | output | rail-to-rail |
| `trimp4` to `trimp0` | input | PMOS-pair trim code, VDDA levels, mid code 10000 |
| `trimn4` to `trimn0` | input | NMOS-pair trim code, VDDA levels, mid code 10000 |
| `lp` | input | low-power mode, VDDA levels, static, high for low power |

Each pair's trim voltage follows (code - 15.5) x step. The trim routine in `trim/` takes each pair's offset at mid code at its own end (PMOS pair at 0 V, NMOS pair at VDDA) in each mode and the nominal step of each DAC, and returns four codes, one pair for each mode (`python3 -m trim --measured FILE`). The low-power codes get one correction pass from the offset measured at their first codes (`--first-pass FILE`), because a sample's own step in that mode departs from the nominal step by up to about 8 %. The register bank drives the pair of codes that belongs to the mode.

## 4. Verification

`signoff/opamp_rrio.toml` (kind models) holds the benches of `benches/`, the project's own rows and five planted faults, and includes `signoff/opamp_rrio.limits.toml`, an exact copy of the locked limits. Its `layout` key for `input_core` makes every bench simulate the core from its Magic extraction (capacitance only), with the other blocks from their schematics. `signoff/input_core.toml` (kind analog) checks the drawn core for DRC in the kit's KLayout deck and Magic's full rules, LVS against `spice/input_core.spice` and extraction, holds the row `core_gm_flatness` on the block alone, and plants the layout fault `mirror_copy_on_unit` and the circuit fault `mirror_one_to_one`. The model bench takes every parameter of `model/opamp_rrio.va` at each corner from block benches (the input core's gm over the common mode, the admittance at node x, the output stage and its compensation network), and compares the model's unity-gain frequency with the macro's loop on transistors, which feeds no parameter. `benches/pair_op.sp` reads each pair's gm/ID at half its tail current and the stage headroom from bench-side replicas, drawn as the layout's fingers, whose terminals follow the extracted core's nets, and `benches/output_op.sp` reads the output-branch cascodes the same way. `benches/output_op.sp`, `benches/drive.sp`, `benches/control_step.sp`, `benches/thd.sp` and the push-pull figure of `benches/follower.sp` hold the class-AB stage's rows. The low-power rows run the same benches with `at = {lp = 1}`, which sets the deck parameter that drives the pin. `benches/idd_blocks.sp` prints each block's own supply current, and `benches/mode_change.sp` switches `lp` and both codes on the same edges under a follower and reads the settling time and the tails. The trim bench measures both modes in one session per sample. Every bench that reads an operating point switches ngspice's transient fall-back off and checks the point, and every measure starts at a value that no result can take. Every row, cell and fault not met or not built stands in `signoff/pending`, which CI prints.

`make` exits non-zero on a failure only after both tables have been printed. The make targets are listed below.

| Target | What it does |
|---|---|
| `make` | every bench of both configurations at one corner (`CORNER=tt`) through `signoff sim`, then the results tables |
| `make test` | the Python tests, then `signoff run` on each configuration, then `signoff/pending` |
| `make layout` | `build/gds/input_core.gds` from `layout/input_core.py` |
| `make model` | `build/model/opamp_rrio.osdi` from `model/opamp_rrio.va` with OpenVAF |
| `make layout-plot` | `doc/input_core_layout.png` from the GDS |
| `make plots` | datasheet plots in `doc/` from the last `signoff run` and the bode and step benches of `benches/plots.toml` |
| `make characteristics` | the datasheet's characteristics table from the last `signoff run` of both configurations |
| `make gmid` | gm/ID tables of both devices from kit sweeps (`build/gmid/`) and `doc/gmid.png` |
| `make blocks` | block benches of the trim reference and DACs at the five corners and over mismatch |
| `make offset-budget` | input-referred offset sensitivity of each matched group at tt, on the schematic |
| `make crossings` | the shortest benches at the seven crossings of `benches/crossings/crossings.toml` |
| `make characterize` | noise, supply rejection, slew rate, short-circuit current, ADC kickback recovery and distortion in both modes, and the area estimate of `doc/characterization.md`, outside CI |
| `make records-trim` | offset and trim of 10,000 synthetic parts at tt with the compiled model, from the trim bench's samples of the last `signoff run` (`doc/records.md`) |
| `make records-transfer` | follower error and open-loop transfer of the compiled model over the full input and output range at the five corners (`doc/records.md`) |

The planted faults, each a patch that `signoff` applies to a copy, are listed below with what they did in the sign-off run of design note 60. Each is aimed at the shortest bench that its slip breaks.

| Fault | Configuration | Slip | Row it fails |
|---|---|---|---|
| `mirror_one_to_one` | `input_core` | both tail mirrors cut to one of their three copies, in the netlist and the layout | `core_gm_flatness`, 31.2 % to 36.4 % at the five corners |
| `mirror_copy_on_unit` | `input_core` | one mirror copy drawn with its drain on the unit's net | LVS |
| `no_startup` | `opamp_rrio` | start-up device of the bias removed | `startup`, 938 mV at ss_cold |
| `trim_reference_no_startup` | `opamp_rrio` | start-up device of the trim reference removed | `trim_reference_start`, below 1e-7 at every corner |
| `dac_msb_short` | `opamp_rrio` | bit-3 magnitude group of every DAC drawn with 15 cells instead of 16 | `dac_linearity`, 48.4 % |
| `lp_switch_on_unit` | `opamp_rrio` | the NMOS tail mirror's low-power switch drawn in the source of the mirror unit instead of its half copy, in the netlist and the layout | `mode_change_tails`, 18.9 x to 33.3 x at the five corners |
| `model_miller_to_ground` | `opamp_rrio` | the model's Miller capacitor returned to ground | `model_agreement`, 76 % to 113 % at the five corners |

In that run `signoff run signoff/input_core.toml` ended with `SIGNOFF PASS` (zero DRC errors in both decks, an LVS match of 100 devices, extraction, `core_gm_flatness` met, both faults caught), and `signoff run signoff/opamp_rrio.toml` ended with `SIGNOFF PASS` (55 of 55 rows in 926 s beside the three stretch rows, 5 of 5 faults caught in 226 s). `make signoff` ran the two configurations at once and took 1152 s on an 8-core machine. `.ci/run` on a clean clone of commit 602e29b, placed beside the shared folder so that the locked limits were compared, took 1200 s (20 min 0 s) with an empty HOME. It ran the 403 Python tests, ended with `SIGNOFF PASS` on both configurations (55 of 55 rows in 965 s and 5 of 5 faults in 219 s for `opamp_rrio`), printed the pending list, and gave every one of the 428 figures of `opamp_rrio` equal to the run above. On a clean clone of commit 4b571ff, whose changes after 602e29b are the trim tests, one comment and documents, it took 1085 s (18 min 5 s) with 407 Python tests and the same verdicts and figures. `signoff/pending` holds eight items: the UGF flatness aim of 15 %, the offset drift budget at the VDDA end, the pair gm/ID and headroom rows at the crossings of `doc/crossings.md`, the class-AB and low-power rows at the crossings, which were not run, the tail of the model's trim record in normal mode, the CMRR stretch aim (69.46 dB against 70 dB) and the two stretch rows of the offset with the other mode's codes.

## 5. Documents

`doc/datasheet.md` is the datasheet. `doc/design_review.rst` records the review findings and the test that covers each. `doc/design_notes.md` keeps each design failure met with its cause and fix, and the offset budget. `doc/crossings.md` records the crossings run, `doc/records.md` the model records, `doc/characterization.md` the figures of the characterization benches, and `model/README.md` the model's equations and parameters.
