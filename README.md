# BOARAIL opamp_rrio

`opamp_rrio` is a trimmed rail-to-rail input and output operational amplifier IP on SKY130 5 V devices (`nfet_g5v0d10v5`, `pfet_g5v0d10v5`) for the analog front end of a microcontroller. It runs from 3.0 V to 3.6 V over -40 C to 125 C, takes inputs from ground to VDDA, buffers pins and drives the on-chip ADC and comparators. A complementary input stage keeps its transconductance, and with it the unity-gain frequency, constant over the whole common-mode range with two current switches and two 1:3 tail mirrors, and each input pair is trimmed at its own end by its own 5-bit DAC, so the offset step where the pairs hand over trims out too. The datasheet is `doc/datasheet.md`.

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

## 1. Results

The table below gives every row of both sign-off configurations with its worst figure over the five corners (over the 30 fixed-seed mismatch samples at tt for the offset rows), from the clean-clone CI run of commit f49fe2d described in section 4. Every figure simulates `input_core` from its extracted layout and the other blocks from their schematics. `signoff` labels such a row "met on the schematic" because not every block is drawn, and only `input_core` is drawn by design. `model_agreement` compares the Verilog-A model with that netlist. The datasheet, `doc/datasheet.md`, gives the least, typical and greatest figure of each row from the same run.

| Row | Limit | Worst figure | Where | Status |
|---|---|---|---|---|
| `ugf_flatness` | <= 20 | 18.4 % | ff_hot | met |
| `ugf_min` | >= 3 | 4.17 MHz | sf_hot | met |
| `phase_margin` | >= 55 | 65.8 deg | ss_cold | met |
| `dc_gain` | >= 75 | 85.8 dB | ff_hot | met |
| `offset_trimmed` | <= 0.5 | 0.379 mV | tt sample 15 | met |
| `offset_over_temperature` | <= 2.0 | 0.526 mV | tt sample 30 | met |
| `offset_untrimmed` | reported | 4.98 mV | tt sample 17 | reported |
| `cmrr_trimmed` | >= 70, stretch | 73.7 dB | tt sample 28 | met, stretch |
| `swing_low` | <= 150 | 35.9 mV | sf_hot | met |
| `swing_high` | <= 150 | 40.1 mV | ff_hot | met |
| `supply_current` | <= 400 | 354 uA | tt | met |
| `follower` | <= 5 | 0.157 mV | fs_hot | met |
| `settling` | <= 1.0 | 0.372 us | tt | met |
| `startup` | <= 10 | 0.186 mV | ff_hot | met |
| `model_agreement` | <= 15 | 2.16 % | ff_hot | met |
| `no_latch` | <= 1.2 | 0.343 x | ss_cold | met |
| `no_switch_overlap` | <= 0.1 | 0.00711 x | fs_hot | met |
| `ugf_flatness_3v0` | <= 20 | 18.2 % | ff_hot vdd=3.0 | met |
| `large_step` | <= 1.5 | 0.928 us | sf_hot | met |
| `trim_reference_start` | >= 0.9, <= 1.1 | 1 x | ff_hot | met |
| `trim_step_drift` | <= 10 | 0.684 % | tt | met |
| `core_gm_flatness` | <= 20 | 16.6 % | ff_hot | met |

The rows from `no_latch` to `trim_step_drift` are the project's own, and `core_gm_flatness` is the row of `signoff/input_core.toml` on the core alone. Without mismatch the trim steps are 0.651 mV (NMOS pair) and 0.650 mV (PMOS pair) at 27 C. The untrimmed offset ranges from 0.18 mV to 4.98 mV over the 30 samples. 

## 2. Set-up and tests

A machine needs ngspice, OpenVAF, Magic, Netgen, KLayout, `signoff` and the SKY130 kit under `$PDK_ROOT`, which come with it. The first command installs the rest and runs the tests, the second runs the tests again in that set-up:

```
.ci/run
PATH="$PWD/build/venv/bin:$PATH" make test
```

`.ci/run` installs the apt packages it needs (`make`, `patch`, `python3-venv`, `python3-pip`) and a virtual environment in `build/venv` with numpy, matplotlib, pytest and gdstk, then calls `make test`. `make test` runs the Python tests, builds the layout and the model, runs `signoff run` on each configuration in `signoff/` and prints `signoff/pending`. Only a last line of `SIGNOFF PASS` from `signoff run` means signed off.

## 3. Design

When one pair is switched off near a rail, its tail current is steered through its switch into the opposite pair's 1:3 mirror, so the remaining pair runs at four times its tail current and its gm doubles. Split source degeneration flattens the handover peak. A cross inhibit and a supply guard keep both switches from conducting at once, which would otherwise close a positive loop through the two mirrors. A folded-cascode summing circuit adds the four drain currents, and a class-A PMOS output stage with a Miller capacitor and a series zero resistor drives the load. A self-biased beta multiplier with a start-up circuit biases every block.

Each pair's push-pull trim DAC sinks current from one degenerated source of its pair and sources the same current into the other. The trim therefore acts only while that pair conducts, at its own end of the common-mode range. A small bandgap-type reference gives the DACs a unit current V0/R with R of the degeneration's resistor type, so one step is a fixed voltage over temperature. The trim codes are pins and the macro holds no logic, so no logic bench or digital flow is built.

The SPICE is hand-written, one subcircuit a file under `spice/`, except the two DACs, which `spice/trim_dac.py` types out. The blocks are listed below.

| Block | File | Contents |
|---|---|---|
| `bias` | `spice/bias.spice` | beta multiplier with `res_high_po`, start-up, three 10 uA and two 5 uA outputs |
| `input_core` | `spice/input_core.spice` | both pairs with their degeneration, switches, 1:3 mirrors, summing circuit; drawn by `layout/input_core.py` |
| `input_bias` | `spice/input_bias.spice` | switch references, guard, cross inhibit, cascode bias |
| `trim_reference` | `spice/trim_reference.spice` | unit current V0/R from a PNP current-mode bandgap, own start-up, one output for each DAC |
| `trim_dac_n`, `trim_dac_p` | `spice/trim_dac_*.spice` | 5-bit push-pull DACs into the pair sources, generated by `spice/trim_dac.py` |
| `output_stage` | `spice/output_stage.spice` | PMOS driver, NMOS sink, `cap_mim_m3_1` Miller capacitor with series `res_high_po` |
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

`signoff/opamp_rrio.toml` (kind models) holds the benches of `benches/`, the project's own rows and three planted faults, and includes `signoff/opamp_rrio.limits.toml`, an exact copy of the locked limits. Its `layout` key for `input_core` makes every bench simulate the core from its Magic extraction (capacitance only), with the other blocks from their schematics. `signoff/input_core.toml` (kind analog) checks the drawn core for DRC in the kit's KLayout deck and Magic's full rules, LVS against `spice/input_core.spice` and extraction, holds the row `core_gm_flatness` on the block alone, and plants the layout fault `mirror_copy_on_unit`. The model bench fits `model/opamp_rrio.va` at each corner from transistor simulations and compares its unity-gain frequency with the transistors'. Every row, cell and fault not met or not built stands in `signoff/pending`, which CI prints.

The main job is `make`, which runs every bench at tt and prints the results table with each miss marked; it exits non-zero on a failure only after the whole table has been printed. The make targets are listed below.

| Target | What it does |
|---|---|
| `make` | every bench at one corner (`CORNER=tt`) through `signoff sim`, then the results table |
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
| `make records-trim` | offset and trim of 10,000 synthetic parts at tt with the compiled model, from the trim bench's samples of the last `signoff run` (`doc/records.md`) |
| `make records-transfer` | follower error and open-loop transfer of the compiled model over the full input and output range at the five corners (`doc/records.md`) |

`.ci/run` installs what it uses and calls `make test`. On a clean clone of commit f49fe2d with an empty HOME on an 8-core machine, `.ci/run` took 27 min 21 s, of which `make test` took 1628 s: 143 Python tests passed, `signoff run signoff/input_core.toml` ended with `SIGNOFF PASS` (zero DRC errors in both decks, an LVS match, extraction, `core_gm_flatness` met, the layout fault caught) in about 90 s, and `signoff run signoff/opamp_rrio.toml` ended with `SIGNOFF PASS` (19 of 19 rows in 676 s, 4 of 4 planted faults caught in 875 s). The planted faults are `mirror_one_to_one` (fails `ugf_flatness`), `no_startup` (fails `startup`), `trim_reference_no_startup` (fails `trim_reference_start`) and `dac_msb_short` (fails `offset_trimmed`, and moves the model's fitted steps from 0.651 mV to 0.630 mV, design note 31) in `signoff/opamp_rrio.toml`, and `mirror_copy_on_unit` (fails LVS) in `signoff/input_core.toml`. The commits after that run change documents, the plots redrawn from that run, and `signoff/pending`, from which the well-leakage row was removed after the estimate of design note 33. `signoff/pending` is now empty. A second clean-clone `.ci/run` on commit 5cc9792, after the layout script and the figure parsers were simplified, took 29 min 9 s (`make test` 1733 s, sign-off rows 794 s, faults 847 s), ended with `SIGNOFF PASS` on both configurations, printed the empty `signoff/pending`, and gave every figure of `signoff/opamp_rrio.toml` equal to the first run's to the last printed digit.

## 5. Documents

`doc/datasheet.md` is the datasheet. `doc/design_review.rst` records the review findings and the test that covers each. `doc/design_notes.md` keeps each design failure met with its cause and fix, and the offset budget. `doc/crossings.md` records the crossings run, `doc/records.md` the model records, and `model/README.md` the model's equations and parameters.
