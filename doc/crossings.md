# BOARAIL opamp_rrio: crossings run

## 1. Run

The shortest benches of every block were run once at the seven crossings of the ranges in `benches/crossings/crossings.toml`, by `make crossings JOBS=8` on the schematic of the commit that added this record. The benches cover the blocks as follows: `startup` (bias, trim reference), `no_latch` (input core and input bias), `swing` and `follower` (output stage), `large_step` (the whole follower) and `ac_cm` at the corner's supply and at 3.0 V (input core, phase margin at the fast pair's end). The trim bench and the DAC block benches were not run at the crossings.

The crossings are listed below.

| Crossing | Process | VDDA | Temperature | Res, cap |
|---|---|---|---|---|
| `sf_cold_3v6` | sf | 3.6 V | -40 C | low |
| `fs_cold_3v6` | fs | 3.6 V | -40 C | low |
| `ss_cold_rhigh` | ss | 3.0 V | -40 C | high |
| `ff_hot_3v0` | ff | 3.0 V | 125 C | low |
| `ff_hot_3v0_rhigh` | ff | 3.0 V | 125 C | high |
| `ss_hot_3v0` | ss | 3.0 V | 125 C | low |
| `ff_cold_3v6` | ff | 3.6 V | -40 C | high |

## 2. Results

Every figure of the run is given in the table below, with the limit of the row that the bench serves. Misses are marked.

| Row | Limit | sf_cold_3v6 | fs_cold_3v6 | ss_cold_rhigh | ff_hot_3v0 | ff_hot_3v0_rhigh | ss_hot_3v0 | ff_cold_3v6 |
|---|---|---|---|---|---|---|---|---|
| `ugf_flatness` (%) | <= 20 | 13.6 | 12.9 | **20.2** | 14.1 | 11.5 | 15.2 | **20.7** |
| `ugf_flatness_3v0` (%) | <= 20 | 11.1 | 14.7 | **20.2** | 14.1 | 11.5 | 15.2 | **23.4** |
| `ugf_min` (MHz) | >= 3 | 7.68 | 7.86 | 3.76 | 7.73 | 4.61 | 7.82 | 4.13 |
| `phase_margin` (deg) | >= 55 | 68.6 | 69.1 | 76.3 | 70.5 | 79.9 | 69.7 | 78.2 |
| `dc_gain` (dB) | >= 75 | 103.4 | 102.4 | 99.2 | 88.4 | 92.3 | 90.2 | 101.4 |
| `swing_low` (mV) | <= 150 | 33.1 | 32.7 | 44.2 | 25.2 | 35.6 | 25.3 | 51.0 |
| `swing_high` (mV) | <= 150 | 13.6 | 12.7 | 10.1 | 43.4 | 27.1 | 48.4 | 8.9 |
| `follower` (mV) | <= 5 | 0.085 | 0.084 | 0.130 | 0.096 | 0.138 | 0.099 | 0.142 |
| `startup` (mV) | <= 10 | 0.027 | 0.035 | 0.022 | 0.142 | 0.101 | 0.155 | 0.024 |
| `no_latch` (x) | <= 1.2 | 0.251 | 0.250 | 0.269 | 0.323 | 0.265 | 0.341 | 0.250 |
| `no_switch_overlap` (x) | <= 0.1 | 0.000005 | 0.000005 | 0.00005 | 0.025 | 0.003 | 0.039 | 0.000007 |
| `large_step` (us) | <= 1.5 | 0.67 | 0.64 | 1.25 | 0.57 | 0.85 | 0.59 | 1.37 |
| `trim_reference_start` (x) | 0.9 to 1.1 | 1.000 | 1.000 | 1.000 | 1.000 | 1.000 | 1.000 | 1.000 |

## 3. Misses

The UGF flatness misses at -40 C with res and cap high, at both `ss` (3.0 V) and `ff` (3.6 V and 3.0 V). In each case the UGF has a narrow valley where the two pairs share the tail currents. At `ff_cold_3v6` and 3.0 V it reads 3.76 MHz at 1.36 V, against 4.2 MHz to 4.3 MHz near 0 V and 4.6 MHz from 1.8 V to VDDA. The mid-supply point at 1.5 V falls inside that valley, so the deviation is taken from its lowest value. The cause was not traced further in this run. Both cases were listed in `signoff/pending` and were mended by the longer degeneration of section 4. Every other row holds at every crossing, and the lowest phase margin is 68.6 deg at `sf_cold_3v6`.

## 4. Rerun on the drawn core

After `input_core` was drawn and its pair degeneration lengthened to l = 45 (design note 32), every bench of section 1 was run again at the seven crossings, with the core simulated from its extraction. `ac_cm` ran by `signoff sim benches/crossings/crossings.toml ac_cm` on the commit that lengthened the degeneration, the other benches by `signoff sim benches/crossings/crossings.toml startup no_latch swing follower large_step` on the commit that merged it, with the same netlists. The trim bench and the DAC block benches were again not run at the crossings. Every row holds at every crossing, as the table below shows.

| Row | Limit | sf_cold_3v6 | fs_cold_3v6 | ss_cold_rhigh | ff_hot_3v0 | ff_hot_3v0_rhigh | ss_hot_3v0 | ff_cold_3v6 |
|---|---|---|---|---|---|---|---|---|
| `ugf_flatness` (%) | <= 20 | 10.5 | 10.0 | 15.6 | 18.2 | 8.6 | 18.9 | 16.4 |
| `ugf_flatness_3v0` (%) | <= 20 | 12.7 | 11.4 | 15.6 | 18.2 | 8.6 | 18.9 | 18.5 |
| `ugf_min` (MHz) | >= 3 | 6.52 | 6.61 | 3.61 | 6.95 | 4.23 | 7.03 | 3.61 |
| `phase_margin` (deg) | >= 55 | 65.6 | 66.0 | 74.6 | 68.6 | 77.8 | 68.0 | 74.7 |
| `dc_gain` (dB) | >= 75 | 102.5 | 101.2 | 98.0 | 87.7 | 91.6 | 89.1 | 100.9 |
| `swing_low` (mV) | <= 150 | 33.1 | 32.7 | 44.2 | 25.2 | 35.6 | 25.3 | 51.0 |
| `swing_high` (mV) | <= 150 | 13.7 | 12.7 | 10.1 | 43.6 | 27.1 | 48.7 | 8.9 |
| `follower` (mV) | <= 5 | 0.094 | 0.093 | 0.143 | 0.108 | 0.154 | 0.123 | 0.156 |
| `startup` (mV) | <= 10 | 0.030 | 0.039 | 0.024 | 0.159 | 0.110 | 0.185 | 0.025 |
| `no_latch` (x) | <= 1.2 | 0.251 | 0.250 | 0.271 | 0.326 | 0.267 | 0.343 | 0.250 |
| `no_switch_overlap` (x) | <= 0.1 | 7.3e-06 | 8.3e-06 | 5.3e-05 | 0.028 | 0.0031 | 0.043 | 1.1e-05 |
| `large_step` (us) | <= 1.5 | 0.70 | 0.70 | 1.31 | 0.62 | 0.91 | 0.65 | 1.42 |
| `trim_reference_start` (x) | 0.9 to 1.1 | 1.000 | 1.000 | 1.000 | 1.000 | 1.000 | 1.000 | 1.000 |

The UGF flatness is closest to its limit hot, at 18.9 % (`ss_hot_3v0`) and 18.2 % (`ff_hot_3v0`), and `large_step` at `ff_cold_3v6` (1.42 us against 1.5 us). The lowest phase margin is 65.6 deg at `sf_cold_3v6`.

## 5. Rerun with the pairs in strong inversion

After the pairs were resized for strong inversion (design notes, sections 39 to 45), every bench of section 1 and the new `pair_op` was run again at the seven crossings by `make crossings JOBS=3` in a checkout of commit 47bd15f, with the core simulated from its extraction. The run took 31 min 23 s beside the sign-off run of design note 44. The first run of the same benches on commit 7ee6678, with a Miller capacitor of 34 um by 34 um, read `ugf_min` of 2.98 MHz at `ss_cold_rhigh`, which the smaller capacitor of commit 47bd15f mends (design notes, section 45). The trim bench and the DAC block benches were not run at the crossings. The table below gives every figure, with the misses marked. `stage_headroom` is a row at `ss_cold` alone, and its figures here are given against the same value.

| Row | Limit | sf_cold_3v6 | fs_cold_3v6 | ss_cold_rhigh | ff_hot_3v0 | ff_hot_3v0_rhigh | ss_hot_3v0 | ff_cold_3v6 |
|---|---|---|---|---|---|---|---|---|
| `ugf_flatness` (%) | <= 20 | 14.9 | 15.6 | 16.0 | 16.0 | 16.9 | 15.0 | 11.4 |
| `ugf_flatness_3v0` (%) | <= 20 | 16.8 | 16.8 | 16.0 | 16.0 | 16.9 | 15.0 | 12.7 |
| `ugf_min` (MHz) | >= 3 | 5.51 | 5.62 | 3.06 | 5.38 | 3.36 | 5.12 | 3.57 |
| `phase_margin` (deg) | >= 55 | 57.3 | 58.0 | 67.7 | 58.1 | 67.7 | 58.3 | 67.8 |
| `dc_gain` (dB) | >= 75 | 98.4 | 96.8 | 93.5 | 85.9 | 88.2 | 85.6 | 97.1 |
| `swing_low` (mV) | <= 150 | 33.1 | 32.7 | 44.2 | 25.2 | 35.6 | 25.3 | 51.0 |
| `swing_high` (mV) | <= 150 | 13.8 | 12.8 | 10.2 | 45.4 | 27.8 | 51.1 | 8.9 |
| `follower` (mV) | <= 5 | 0.118 | 0.114 | 0.170 | 0.167 | 0.179 | 0.210 | 0.174 |
| `startup` (mV) | <= 10 | 0.040 | 0.057 | 0.028 | 0.256 | 0.169 | 0.301 | 0.034 |
| `no_latch` (x) | <= 1.2 | 0.251 | 0.250 | 0.297 | 0.334 | 0.266 | 0.396 | 0.250 |
| `no_switch_overlap` (x) | <= 0.1 | 7.5e-06 | 1e-05 | 0.0003 | 0.071 | 0.011 | 0.08 | 1.2e-05 |
| `large_step` (us) | <= 1.5 | 0.63 | 0.63 | 1.30 | 0.64 | 0.87 | 0.70 | 1.22 |
| `trim_reference_start` (x) | 0.9 to 1.1 | 1.000 | 1.000 | 1.000 | 1.000 | 1.000 | 1.000 | 1.000 |
| `pair_gmid` (/V) | <= 10 | 9.1 | 9.1 | **11.8** | 4.4 | 5.6 | 4.3 | **11.5** |
| `pair_gmid_p` (/V) | <= 10 | 9.1 | 9.1 | **11.9** | 5.2 | 6.8 | 5.4 | **11.4** |
| `stage_headroom` (V) | <= 2.75 at ss_cold | 2.730 | 2.667 | 2.583 | **2.787** | 2.489 | **2.928** | 2.482 |

Every row of the specification holds at every crossing. The UGF flatness is closest to its limit at `ff_hot_3v0_rhigh` (16.9 %), the lowest UGF at `ss_cold_rhigh` (3.06 MHz) and the lowest phase margin at `sf_cold_3v6` (57.3 deg). The project's rows on the pairs miss at two kinds of crossing. With high resistors at -40 C the beta multiplier gives about 5.6 uA a tail instead of 10 uA, and the pairs reach gm/ID 11.8 /V (NMOS) and 11.9 /V (PMOS) at `ss_cold_rhigh` against 10 /V. With low resistors at 125 C and 3.0 V the tails run at 16 uA to 19 uA, their V_Dsat rises to 0.24 V to 0.31 V, and the headroom sum reads 2.93 V at `ss_hot_3v0` and 2.79 V at `ff_hot_3v0` against 2.75 V. The switches' overlap there is 0.080 and 0.071 of I_T (`no_switch_overlap`, at most 0.1), and the UGF flatness 15.0 % and 16.0 %. Both misses are listed in `signoff/pending`.
