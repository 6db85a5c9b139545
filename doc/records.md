# opamp_rrio model records

The records run the compiled Verilog-A model of `opamp_rrio` (`build/model/opamp_rrio.osdi`) over more parts and points than CI can afford. `make records-trim` trims 10,000 synthetic parts at tt with the trim routine of `trim/`, and `make records-transfer` takes the DC transfer of the follower and of the open loop at the five corners. Both run outside CI, in plain ngspice with one thread for each run, and write their figures to `build/records/`.

## 1. Runs

The figures below come from the two runs in the table, made one after the other on 26 December 2026 in the working tree of the design of design note 60, which became the commit of that note. The run records give the commit as `a540155a2c (uncommitted changes)`, the commit the tree was based on.

| Target | Command | Commit | Started (UTC) | Wall time |
|---|---|---|---|---|
| `records-trim` | `make records-trim RECORDS_JOBS=3` | a540155 with the changes of design note 60 | 04:33:40 | about 190 s |
| `records-transfer` | `make records-transfer RECORDS_JOBS=3` | the same | 04:37:20 | 53 s |

Most of `records-trim` went to the model bench at the five corners in both modes and over 10 mismatch samples. The record itself took 26.2 s, of which its two ngspice sessions over the 10,000 parts took 13.8 s and 12.1 s. Each of the five sessions of `records-transfer` took 10 s to 11 s. Both runs shared the machine with `make characterize` and `make plots`. The records use the normal-mode parameters and the normal-mode trim procedure.

## 2. Model parameters

The parameter files were made inside `make records-trim` by `signoff sim signoff/opamp_rrio.toml model --corner tt,ss_cold,ff_hot,sf_hot,fs_hot -j 3 --out build/records/model`, with `input_core` simulated from its extracted layout and the other blocks from their schematics. `make records-transfer` used the same files. The table below gives the parameters of the files that the records depend on most.

| Corner | VDDA (V) | `vos_n0` (uV) | `vos_p0` (uV) | `step_n` (mV) | `step_p` (mV) |
|---|---|---|---|---|---|
| tt | 3.3 | 27.4 | 324.1 | 0.652172 | 0.658136 |
| ss_cold | 3 | 115.6 | 324.2 | 0.650572 | 0.651831 |
| ff_hot | 3.6 | -945.1 | 270.3 | 0.649975 | 0.654605 |
| sf_hot | 3 | -261.9 | 266.8 | 0.647615 | 0.643824 |
| fs_hot | 3 | -541.9 | 306.3 | 0.649971 | 0.650858 |

## 3. Offset and trim

### 3.1 Parts

Each part has an untrimmed offset for each pair and an actual step for each DAC, drawn from normal distributions by numpy's `default_rng` with seed 20261225, in the order `vos_n0`, `vos_p0`, `step_n`, `step_p`, 10,000 values each. The offsets are spread as the 30 mismatch samples of the trim bench in the sign-off run of design note 60, kept in `build/signoff/opamp_rrio`. The steps are spread as `step_n_mv` and `step_p_mv` over the 10 mismatch samples of the model bench, run inside `make records-trim` by `signoff sim signoff/opamp_rrio.toml model --corner tt --samples 10 -j 3 --out build/records/model_mismatch`. Those are the model's steps, which equal the transistors' steps of the same sample. The spreads are given in the table below.

| Quantity | Measured over | Mean (mV) | Sigma (mV) |
|---|---|---|---|
| NMOS-pair offset at VDDA, mid code (`untrimmed_n_mv`) | 30 trim-bench samples | 0.6001 | 2.2784 |
| PMOS-pair offset at 0 V, mid code (`untrimmed_p_mv`) | 30 trim-bench samples | 0.8360 | 2.4989 |
| NMOS DAC step (`step_n_mv`) | 10 model-bench samples | 0.653048 | 0.010335 |
| PMOS DAC step (`step_p_mv`) | 10 model-bench samples | 0.653656 | 0.011148 |

The two untrimmed offsets have a correlation of 0.76 over the 30 samples, because the top mirror and the fold sources add the same offset at both ends, and the draw leaves it out. Each end is trimmed by its own DAC, and its residual depends on the offset only through the rounding and the distance of the code from mid code, so the correlation has little bearing on the trimmed figures.

### 3.2 Procedure

The model runs with the tt parameter file, in which each part sets `vos_n0`, `vos_p0`, `step_n` and `step_p`. One ngspice session (`benches/records_trim.sp`) loads all parts from a data file and takes the offsets at mid code at VDDA and at 0 V common mode for each part in turn, in the fixture of `benches/model_trim.sp`. The trim routine `trim.codes.find_codes` is called from Python for each part with those two offsets and the nominal steps that the trim bench hands it (0.652172 mV and 0.658136 mV, alike in all 30 samples). A second session takes both offsets again with the codes found. A part whose offset lies outside the trim span would get its code clipped to 0 or 31 and be listed.

### 3.3 Results

The trimmed offset of a part is the larger magnitude of its two ends, and the table below gives its distribution over the 10,000 parts.

| Figure | Value |
|---|---|
| Parts within 0.5 mV at both ends | 9,994 (yield 99.94 %) |
| Median trimmed offset | 0.231 mV |
| 90th percentile | 0.321 mV |
| 99th percentile | 0.403 mV |
| 99.9th percentile | 0.485 mV |
| Largest | 0.741 mV |
| Sigma of the trimmed offset, VDDA end / 0 V end | 0.193 mV / 0.194 mV |
| Largest untrimmed offset | 10.39 mV |
| Parts outside the trim span (codes clipped) | none |

The sigma of the trimmed offset at each end is close to that of a uniform rounding error over one step, so the rounding sets the spread and the step mismatch sets the tail. Six parts of the 10,000 miss 0.5 mV, each with a large offset and a step far from the nominal one, because the normal-mode procedure trims in one pass on the nominal step. The worst part is described in the table below. Its PMOS offset lies 10.5 nominal steps above zero, and its PMOS step is 0.044 mV below the nominal one, about 4 sigma of the step spread, so the ten steps fall 0.44 mV short. The low-power codes get a second pass on the part's own step, which these records do not model.

| Figure | NMOS pair, VDDA end | PMOS pair, 0 V end |
|---|---|---|
| Part | 7728 | 7728 |
| Offset at mid code | 1.410 mV | 6.880 mV |
| Actual step | 0.664484 mV | 0.613848 mV |
| Code | 14 | 6 |
| Trimmed offset | 0.081 mV | 0.741 mV |

![Worst offset of each part at mid code and after trim](records_trim.png)

## 4. DC transfer

Each corner runs in one ngspice session (`benches/records_transfer.sp`) with its parameter file, outside `signoff`. The load is 10 pF in parallel with 50 kOhm to VDDA/2, and every input is driven through 1 kOhm. Every point is an operating point. The follower input steps from 0 V to VDDA in 1 mV steps, and the open-loop differential input steps from -1 mV to 1 mV in 0.25 uV steps at 0 V, VDDA/2 and VDDA common mode, with the codes at mid code. The model has no temperature of its own, so each corner's temperature enters only through its parameters.

### 4.1 Follower

The table below gives the follower error (output less input) at each corner. The span within 1 mV is the input range around VDDA/2 over which the error stays within 1 mV, given as its distance from each rail.

| Corner | Worst error, output 0.2 V to VDDA - 0.2 V | Output at 0 V input | VDDA less output at VDDA input | Span within 1 mV |
|---|---|---|---|---|
| tt | 0.311 mV | 46.1 mV | 46.1 mV | 46 mV to VDDA - 46 mV |
| ss_cold | 0.317 mV | 43.9 mV | 43.9 mV | 44 mV to VDDA - 44 mV |
| ff_hot | 0.892 mV | 44.1 mV | 44.1 mV | 52 mV to VDDA - 48 mV |
| sf_hot | 0.237 mV | 50.3 mV | 50.3 mV | 50 mV to VDDA - 51 mV |
| fs_hot | 0.514 mV | 50.0 mV | 50.0 mV | 50 mV to VDDA - 50 mV |

Inside the range the error is the mid-code offset, weighted between the two pairs by their share of gm, and the largest error (ff_hot) is close to the NMOS pair's -945 uV with its sign reversed. At mid code each sign-magnitude DAC injects half a step, so the PMOS pair's offset at mid code is about 0.3 mV at every corner. The output stops where the soft clamps of the model carry the output stage's full current, 14 mV to 20 mV beyond `rail_margin`, which keeps its default of 30 mV because the model bench does not fit it.

### 4.2 Open loop

The table below gives the open-loop transfer at each corner and common mode. The gain is the slope where the output crosses VDDA/2, the offset is the differential input there, and the input range is the differential input over which the output stays between 0.2 V and VDDA - 0.2 V.

| Corner | Common mode | Gain (dB) | Offset (uV) | Lowest output (mV) | VDDA less highest output (mV) | Input range (uV) |
|---|---|---|---|---|---|---|
| tt | 0 V | 98.1 | 324.1 | 46.4 | 47.0 | 35.8 |
| tt | VDDA/2 | 98.8 | 178.3 | 46.4 | 46.5 | 33.2 |
| tt | VDDA | 98.1 | 27.4 | 46.4 | 46.4 | 35.8 |
| ss_cold | 0 V | 100.1 | 324.2 | 44.2 | 44.5 | 25.5 |
| ss_cold | VDDA/2 | 101.6 | 199.2 | 44.2 | 44.3 | 21.5 |
| ss_cold | VDDA | 100.6 | 115.6 | 44.3 | 44.3 | 24.0 |
| ff_hot | 0 V | 87.6 | 270.2 | 52.6 | 58.8 | 132.8 |
| ff_hot | VDDA/2 | 88.4 | -295.3 | 58.2 | 51.4 | 121.5 |
| ff_hot | VDDA | 87.1 | -945.1 | 554.3 | 48.5 | 125.3 |
| sf_hot | 0 V | 90.2 | 266.8 | 50.9 | 56.6 | 80.2 |
| sf_hot | VDDA/2 | 91.2 | 0.9 | 52.0 | 52.0 | 71.8 |
| sf_hot | VDDA | 89.6 | -261.9 | 57.3 | 51.4 | 86.0 |
| fs_hot | 0 V | 91.6 | 306.3 | 50.4 | 55.2 | 67.8 |
| fs_hot | VDDA/2 | 92.3 | -74.2 | 51.2 | 50.5 | 62.5 |
| fs_hot | VDDA | 90.8 | -541.9 | 60.9 | 50.4 | 74.8 |

The gain changes by at most 1.6 dB over the common mode at any corner. At ff_hot and VDDA the offset of -945 uV leaves only about 55 uV of the sweep below the offset, so the lowest output there reads 554 mV. It follows only the model's gm there, because `r1` is fitted at VDDA/2 alone, so a change of the transistors' gain towards the ends of the range does not show in these records. The offsets at 0 V and VDDA are the parameter files' `vos_p0` and `vos_n0`, and the offset at VDDA/2 lies between them in the ratio of the pair shares.

![Follower error at the five corners and open-loop output at tt](records_transfer.png)

## 5. Failures met

Both runs of section 1 ended without a failure, every operating point solved, and no output left VDDA/2 by more than 50 mV in the trim fixture. The failures below were met while the records were built, and each stopped its run.

1. The trim record read the mismatch samples of the model bench while that run was still going, and stopped on a sample whose log held no `step_n_mv` or `step_p_mv` yet.
2. The first transfer deck ran the follower as a transient with `save src outf`. The save list carried over into the open-loop operating points, so `op1.v(out)` was missing at every point, and the record stopped on ngspice's error lines.
3. The open-loop sweep first spanned a much narrower range. At ff_hot the offsets at VDDA/2 and VDDA lie outside it, the output never crossed VDDA/2, and the record stopped. The sweep now spans -1 mV to 1 mV.
4. In 0.25 uV steps the operating points near a rail fell by a few microvolts where the input rose, within ngspice's default tolerances, and the check that the output rises with the input failed at tt. The check now allows 10 uV.
5. The follower was first a rising ramp, as in the follower bench. At tt it read an error beyond 1 mV well before the upper clamp, and a lag of several millivolts just above the lower clamp. The operating points show neither, so both come from the model's response near its clamps during the ramp, and the follower now uses operating points.
