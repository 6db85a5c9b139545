# BOARAIL opamp_rrio

`opamp_rrio` is a trimmed rail-to-rail input and output operational amplifier IP on SKY130 5 V devices (`nfet_g5v0d10v5`, `pfet_g5v0d10v5`) for the analog front end of a microcontroller. It runs from 3.0 V to 3.6 V over -40 C to 125 C, takes inputs from ground to VDDA, buffers pins and drives the on-chip ADC and comparators. A complementary input stage keeps its transconductance, and with it the unity-gain frequency, constant over the whole common-mode range with two current switches and two 1:3 tail mirrors, and each input pair is trimmed at its own end by its own 5-bit DAC, so the offset step where the pairs hand over trims out too. The datasheet is `doc/datasheet.md`.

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

The table below gives every row of both sign-off configurations with its worst figure over the five corners (over the 30 fixed-seed mismatch samples at tt for the offset rows), from the sign-off run of design note 53 (`make signoff` on the class-AB design, both configurations `SIGNOFF PASS`). Every figure simulates `input_core` from its extracted layout and the other blocks from their schematics. `signoff` labels such a row "met on the schematic" because not every block is drawn, and only `input_core` is drawn by design. `model_agreement` compares the Verilog-A model, whose parameters come from block benches, with that netlist. The datasheet, `doc/datasheet.md`, gives the least, typical and greatest figure of each row from the same run.

| Row | Limit | Worst figure | Where | Status |
|---|---|---|---|---|
| `ugf_flatness` | <= 20 | 18.7 % | ss_cold | met |
| `ugf_min` | >= 3 | 3.32 MHz | sf_hot | met |
| `phase_margin` | >= 55 | 57.7 deg | ff_hot | met |
| `dc_gain` | >= 75 | 76.3 dB | ff_hot | met |
| `offset_trimmed` | <= 0.5 | 0.326 mV | tt sample 19 | met |
| `offset_over_temperature` | <= 2.0 | 1.88 mV | tt sample 4 | met |
| `offset_untrimmed` | reported, stretch | 6.03 mV | tt sample 12 | reported |
| `cmrr_trimmed` | >= 70, stretch | 71.7 dB | tt sample 13 | met, stretch |
| `swing_low` | <= 150 | 2.95 mV | fs_hot | met |
| `swing_high` | <= 150 | 3.76 mV | sf_hot | met |
| `supply_current` | <= 400 | 317 uA | tt | met |
| `follower` | <= 5 | 0.828 mV | ff_hot | met |
| `settling` | <= 1.0 | 0.469 us | tt | met |
| `startup` | <= 10 | 0.93 mV | ff_hot | met |
| `model_agreement` | <= 15 | 7.67 % | ss_cold | met |
| `no_latch` | <= 1.2 | 0.382 x | ss_cold | met |
| `no_switch_overlap` | <= 0.1 | 0.0136 x | sf_hot | met |
| `ugf_flatness_3v0` | <= 20 | 14.8 % | ff_hot vdd=3.0 | met |
| `large_step` | <= 1.5 | 0.706 us | sf_hot | met |
| `trim_reference_start` | >= 0.9, <= 1.1 | 1 x | ff_hot | met |
| `dac_linearity` | <= 10 | 0.00139 % | tt | met |
| `trim_step_drift` | <= 10 | 0.75 % | tt | met |
| `pair_gmid` | <= 10 | 9.52 /V | ss_cold | met |
| `pair_gmid_p` | <= 10 | 9.68 /V | ss_cold | met |
| `stage_headroom` | <= 2.75 | 2.73 V | ss_cold | met |
| `output_quiescent_min` | >= 30 | 38.9 uA | tt | met |
| `output_quiescent_max` | <= 40 | 38.9 uA | tt | met |
| `output_quiescent_low` | >= 23.4 | 36.8 uA | sf_hot | met |
| `output_quiescent_high` | <= 62.4 | 57.9 uA | ff_hot | met |
| `output_gm2` | >= 0.9 | 0.905 mS | sf_hot | met |
| `output_stage_current` | <= 60 | 59.4 uA | tt | met |
| `output_cascode_margin` | >= 50 | 58.5 mV | ff_hot | met |
| `output_cascode_margin_3v0` | >= 50 | 113 mV | ff_hot vdd=3.0 | met |
| `output_drive_source` | <= 250 | 131 mV | sf_hot | met |
| `output_drive_sink` | <= 250 | 103 mV | fs_hot | met |
| `push_pull_min` | >= 20 | 77.5 % | fs_hot | met |
| `control_overshoot` | <= 5 | 2.05 % | ff_hot | met |
| `follower_thd` | <= -60 | -70.1 dB | tt | met |
| `core_gm_flatness` | <= 20 | 17.5 % | ss_cold | met |

The rows from `no_latch` to `follower_thd` are the project's own, and `core_gm_flatness` is the row of `signoff/input_core.toml` on the core alone. At 27 C the pairs run at gm/ID 7.34 /V (NMOS) and 7.96 /V (PMOS), in strong inversion. Each class-AB output device idles at 38.9 uA at tt, between 36.8 uA and 57.9 uA over the corners, and the stage with its control draws 59.4 uA. Without mismatch the trim steps are 0.651 mV (NMOS pair) and 0.655 mV (PMOS pair) at 27 C. The untrimmed offset ranges from 0.52 mV to 6.03 mV over the 30 samples. The UGF flatness was aimed at 15 % and the supply current at 300 uA, and both stay in `signoff/pending` (design notes, sections 43, 50 and 52).

## 2. Set-up and tests

A machine needs ngspice, OpenVAF, Magic, Netgen, KLayout, `signoff` and the SKY130 kit under `$PDK_ROOT`, which come with it, and Debian's `make`, `patch` and `python3-venv`. The two commands are:

```
make
make test
```

`make` is the main job. On its first run it makes a Python environment in `build/venv` from `/usr/bin/python3`, so that an empty HOME does not matter, and installs the packages of `requirements.txt` (numpy, matplotlib, pytest and gdstk) from the package registry. It then builds the netlists, the layout and the model, runs every bench at tt through `signoff sim`, and prints the results table of each configuration, with each miss marked. `make test` is what CI runs. It runs the Python tests, then `signoff run` on each configuration in `signoff/`, and prints `signoff/pending`. Only a last line of `SIGNOFF PASS` from `signoff run` means signed off. `.ci/run` installs the Debian packages and checks for the tools, then calls `make test`.

On a fresh clone of commit 38b9734 with an empty HOME on an 8-core machine, `make` set up `build/venv`, printed both tt tables with every row met and took 689 s (11 min 29 s). `.ci/run`, which calls `make test`, took 1454 s (24 min 14 s) on a clean clone of commit 4aba897, whose later commits change documents, comments and one row's description only.

## 3. Design

When one pair is switched off near a rail, its tail current is steered through its switch into the opposite pair's 1:3 mirror, so the remaining pair runs at about four times its tail current and its gm doubles. The mirror copies are 1.17 units each, 4.5 times the tail current in all, because the pairs at -40 C fall a little short of the square law. Both pairs run in strong inversion (gm/ID at most 8 /V at 27 C and 10 /V at -40 C), where that doubling holds, and light split source degeneration, about 0.6 kOhm a side, trims the handover peak and carries the trim current. A cross inhibit and a supply guard keep both switches from conducting at once, which would otherwise close a positive loop through the two mirrors. A folded-cascode summing circuit adds the four drain currents and drives the two gates of a class-AB output stage in phase. A floating pair between the gates, and the same pair in the mirror branch, passes the branch current, and a control loop with a minimum selector moves both floating gates so that the smaller of the push and pull currents is held at a set value from the trim reference and the bias. Each gate has its own Miller capacitor with a series zero resistor. A self-biased beta multiplier with a start-up circuit biases every block.

Each pair's push-pull trim DAC sinks current from one degenerated source of its pair and sources the same current into the other. The trim therefore acts only while that pair conducts, at its own end of the common-mode range. A small bandgap-type reference gives the DACs a unit current V0/R with R of the degeneration's resistor type, so one step is a fixed voltage over temperature. The trim codes are pins and the macro holds no logic, so no logic bench or digital flow is built.

The SPICE is hand-written, one subcircuit a file under `spice/`, except the two DACs, which `spice/trim_dac.py` types out. The blocks are listed below.

| Block | File | Contents |
|---|---|---|
| `bias` | `spice/bias.spice` | beta multiplier with `res_high_po`, start-up, three 10 uA, two 5 uA and one 2.5 uA outputs |
| `input_core` | `spice/input_core.spice` | both pairs with their degeneration, switches, 1:3 mirrors, summing circuit ending at the output gates xp and xn and the mirror branch's ap and an; drawn by `layout/input_core.py` |
| `input_bias` | `spice/input_bias.spice` | switch references, guard, cross inhibit, cascode bias |
| `trim_reference` | `spice/trim_reference.spice` | unit current V0/R from a PNP current-mode bandgap, own start-up, one output for each DAC and one for the output stage's set point |
| `trim_dac_n`, `trim_dac_p` | `spice/trim_dac_*.spice` | 5-bit push-pull DACs into the pair sources, generated by `spice/trim_dac.py` |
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

Each pair's trim voltage follows (code - 16) x step. The trim routine in `trim/` takes each pair's offset at mid code at its own end (PMOS pair at 0 V, NMOS pair at VDDA) and the nominal step of each DAC, and returns both codes (`python3 -m trim --measured FILE`).

## 4. Verification

`signoff/opamp_rrio.toml` (kind models) holds the benches of `benches/`, the project's own rows and four planted faults, and includes `signoff/opamp_rrio.limits.toml`, an exact copy of the locked limits. Its `layout` key for `input_core` makes every bench simulate the core from its Magic extraction (capacitance only), with the other blocks from their schematics. `signoff/input_core.toml` (kind analog) checks the drawn core for DRC in the kit's KLayout deck and Magic's full rules, LVS against `spice/input_core.spice` and extraction, holds the row `core_gm_flatness` on the block alone, and plants the layout fault `mirror_copy_on_unit` and the circuit fault `mirror_one_to_one`. The model bench takes every parameter of `model/opamp_rrio.va` at each corner from block benches (the input core's gm over the common mode, the admittance at node x, the output stage and its compensation network), and compares the model's unity-gain frequency with the macro's loop on transistors, which feeds no parameter. `benches/pair_op.sp` reads each pair's gm/ID at half its tail current and the stage headroom from bench-side replicas, drawn as the layout's fingers, whose terminals follow the extracted core's nets, and `benches/output_op.sp` reads the output-branch cascodes the same way. `benches/output_op.sp`, `benches/drive.sp`, `benches/control_step.sp`, `benches/thd.sp` and the push-pull figure of `benches/follower.sp` hold the class-AB stage's rows. Every bench that reads an operating point switches ngspice's transient fall-back off and checks the point, and every measure starts at a value that no result can take. Every row, cell and fault not met or not built stands in `signoff/pending`, which CI prints.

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
| `make characterize` | noise, supply rejection, slew rate, short-circuit current, ADC kickback recovery and the area estimate of `doc/characterization.md`, outside CI |
| `make records-trim` | offset and trim of 10,000 synthetic parts at tt with the compiled model, from the trim bench's samples of the last `signoff run` (`doc/records.md`) |
| `make records-transfer` | follower error and open-loop transfer of the compiled model over the full input and output range at the five corners (`doc/records.md`) |

The planted faults, each a patch that `signoff` applies to a copy, are listed below with what they did in the sign-off run of design note 53. Each is aimed at the shortest bench that its slip breaks.

| Fault | Configuration | Slip | Row it fails |
|---|---|---|---|
| `mirror_one_to_one` | `input_core` | both tail mirrors cut to one of their three copies, in the netlist and the layout | `core_gm_flatness`, 31.2 % to 36.4 % at the five corners |
| `mirror_copy_on_unit` | `input_core` | one mirror copy drawn with its drain on the unit's net | LVS |
| `no_startup` | `opamp_rrio` | start-up device of the bias removed | `startup`, 925 mV at ss_cold |
| `trim_reference_no_startup` | `opamp_rrio` | start-up device of the trim reference removed | `trim_reference_start`, below 1e-7 at every corner |
| `dac_msb_short` | `opamp_rrio` | most significant bit of every DAC array drawn with 15 units | `dac_linearity`, 99.96 % (it also moves the model's fitted steps, design note 31) |
| `model_miller_to_ground` | `opamp_rrio` | the model's Miller capacitor returned to ground | `model_agreement`, 83 % to 120 % at the five corners |

In that run `signoff run signoff/input_core.toml` ended with `SIGNOFF PASS` (zero DRC errors in both decks, an LVS match, extraction, `core_gm_flatness` met, both faults caught), and `signoff run signoff/opamp_rrio.toml` ended with `SIGNOFF PASS` (36 of 36 rows in 1195 s beside the two stretch rows, 4 of 4 faults caught in 245 s). `make test` now runs the two configurations at once, and the run took 24 min 1 s on an 8-core machine, beside the characterization runs of `doc/characterization.md` for about five of those minutes. The 181 Python tests pass. `.ci/run` on a clean clone of commit 4aba897, placed beside the shared folder so that the locked limits were compared, took 1454 s (24 min 14 s) with an empty HOME. It ran the 181 Python tests, ended with `SIGNOFF PASS` on both configurations (36 of 36 rows in 1234 s and 4 of 4 faults in 206 s for `opamp_rrio`), printed the pending list, and gave every figure of both configurations equal to the run above. `signoff/pending` holds seven items: the UGF flatness aim of 15 %, the supply current aim of 300 uA, the offset drift budget at the VDDA end, the pair gm/ID and headroom rows at the crossings of `doc/crossings.md`, the class-AB rows at the crossings, which were not run, and the model records, which were not rerun.

## 5. Documents

`doc/datasheet.md` is the datasheet. `doc/design_review.rst` records the review findings and the test that covers each. `doc/design_notes.md` keeps each design failure met with its cause and fix, and the offset budget. `doc/crossings.md` records the crossings run, `doc/records.md` the model records, `doc/characterization.md` the figures of the characterization benches, and `model/README.md` the model's equations and parameters.
