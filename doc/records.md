# opamp_rrio model records

The records run the compiled Verilog-A model of `opamp_rrio` (`build/model/opamp_rrio.osdi`) over more parts and points than CI can afford. `make records-trim` trims 10,000 synthetic parts at tt with the trim routine of `trim/`, and `make records-transfer` takes the DC transfer of the follower and of the open loop at the five corners. Both run outside CI, in plain ngspice with one thread for each run, and write their figures to `build/records/`.

## 1. Runs

The figures below come from the two runs in the table, made one after the other on 25 December 2026 in a checkout of the commit shown. The checkout held uncommitted edits to documents and their figures only, which neither record reads, so the run records give the commit as `47bd15f4f3 (uncommitted changes)`.

| Target | Command | Commit | Started (UTC) | Wall time |
|---|---|---|---|---|
| `records-trim` | `make records-trim RECORDS_JOBS=2` | 47bd15f | 19:15:45 | 292 s |
| `records-transfer` | `make records-transfer RECORDS_JOBS=2` | 47bd15f | 19:20:37 | 61 s |

Most of `records-trim` went to the model bench at the five corners and over 10 mismatch samples. The record itself took 24 s, of which its two ngspice sessions over the 10,000 parts took 12.6 s and 11.6 s. Each of the five sessions of `records-transfer` took 10 s to 13 s. Both `signoff sim` calls ran with `-j 2`, beside a `make crossings` run on three more cores.

## 2. Model parameters

The parameter files were made inside `make records-trim` by `signoff sim signoff/opamp_rrio.toml model --corner tt,ss_cold,ff_hot,sf_hot,fs_hot -j 2 --out build/records/model`, with `input_core` simulated from its extracted layout and the other blocks from their schematics. `make records-transfer` used the same files. The table below gives the parameters of the files that the records depend on most.

| Corner | VDDA (V) | `vos_n0` (uV) | `vos_p0` (uV) | `step_n` (mV) | `step_p` (mV) |
|---|---|---|---|---|---|
| tt | 3.3 | -100.5 | 17.7 | 0.651077 | 0.654792 |
| ss_cold | 3.0 | -61.6 | 22.1 | 0.650492 | 0.650514 |
| ff_hot | 3.6 | -435.9 | 35.0 | 0.650047 | 0.654356 |
| sf_hot | 3.0 | -199.7 | 24.5 | 0.647043 | 0.640886 |
| fs_hot | 3.0 | -261.4 | 28.8 | 0.648817 | 0.647610 |

## 3. Offset and trim

### 3.1 Parts

Each part has an untrimmed offset for each pair and an actual step for each DAC, drawn from normal distributions by numpy's `default_rng` with seed 20261225, in the order `vos_n0`, `vos_p0`, `step_n`, `step_p`, 10,000 values each. The offsets are spread as the 30 mismatch samples of the trim bench in the sign-off run of design note 44 (`make signoff` in a checkout of commit 47bd15f), kept in `build/signoff/opamp_rrio`. The steps are spread as `step_n_mv` and `step_p_mv` over the 10 mismatch samples of the model bench, run inside `make records-trim` by `signoff sim signoff/opamp_rrio.toml model --corner tt --samples 10 -j 2 --out build/records/model_mismatch`. Those are the model's steps, which equal the transistors' steps of the same sample. The spreads are given in the table below.

| Quantity | Measured over | Mean (mV) | Sigma (mV) |
|---|---|---|---|
| NMOS-pair offset at VDDA, mid code (`untrimmed_n_mv`) | 30 trim-bench samples | -1.0625 | 2.4924 |
| PMOS-pair offset at 0 V, mid code (`untrimmed_p_mv`) | 30 trim-bench samples | -0.9937 | 2.1476 |
| NMOS DAC step (`step_n_mv`) | 10 model-bench samples | 0.648114 | 0.006817 |
| PMOS DAC step (`step_p_mv`) | 10 model-bench samples | 0.655425 | 0.007337 |

The two untrimmed offsets have a correlation of 0.76 over the 30 samples, because the top mirror and the fold sources add the same offset at both ends, and the draw leaves it out. Each end is trimmed by its own DAC, and its residual depends on the offset only through the rounding and the distance of the code from mid code, so the correlation has little bearing on the trimmed figures.

### 3.2 Procedure

The model runs with the tt parameter file, in which each part sets `vos_n0`, `vos_p0`, `step_n` and `step_p`. One ngspice session (`benches/records_trim.sp`) loads all parts from a data file and takes the offsets at mid code at VDDA and at 0 V common mode for each part in turn, in the fixture of `benches/model_trim.sp`. The trim routine `trim.codes.find_codes` is called from Python for each part with those two offsets and the nominal steps that the trim bench hands it (0.651077 mV and 0.654792 mV, alike in all 30 samples). A second session takes both offsets again with the codes found. A part whose offset lies outside the trim span would get its code clipped to 0 or 31 and be listed.

### 3.3 Results

The trimmed offset of a part is the larger magnitude of its two ends, and the table below gives its distribution over the 10,000 parts.

| Figure | Value |
|---|---|
| Parts within 0.5 mV at both ends | 10,000 (yield 100 %) |
| Median trimmed offset | 0.232 mV |
| 90th percentile | 0.315 mV |
| 99th percentile | 0.365 mV |
| 99.9th percentile | 0.426 mV |
| Largest | 0.486 mV |
| Sigma of the trimmed offset, VDDA end / 0 V end | 0.190 mV / 0.190 mV |
| Largest untrimmed offset | 9.87 mV |
| Parts outside the trim span (codes clipped) | none |

With the nominal steps the trim span runs from -9.77 mV to 10.42 mV at the VDDA end and from -9.82 mV to 10.48 mV at the 0 V end.

The sigma of the trimmed offset at each end is close to that of a uniform rounding error over one step, so the rounding sets the spread and the step mismatch sets the tail. The worst part is described in the table below. Its NMOS offset lies 12.5 nominal steps below zero, so the rounding alone leaves 0.32 mV after twelve steps. Its NMOS step is 1.6 sigma below the mean and 0.014 mV below the nominal step, so the twelve steps fall another 0.17 mV short and 0.49 mV is left.

| Figure | NMOS pair, VDDA end | PMOS pair, 0 V end |
|---|---|---|
| Part | 6920 | 6920 |
| Offset at mid code | -8.131 mV | 0.696 mV |
| Actual step | 0.637086 mV | 0.657029 mV |
| Code | 28 | 15 |
| Trimmed offset | -0.486 mV | 0.039 mV |

![Worst offset of each part at mid code and after trim](records_trim.png)

## 4. DC transfer

Each corner runs in one ngspice session (`benches/records_transfer.sp`) with its parameter file, outside `signoff`. The load is 10 pF in parallel with 50 kOhm to VDDA/2, and every input is driven through 1 kOhm. Every point is an operating point. The follower input steps from 0 V to VDDA in 1 mV steps, and the open-loop differential input steps from -1 mV to 1 mV in 0.25 uV steps at 0 V, VDDA/2 and VDDA common mode, with the codes at mid code. The model has no temperature of its own, so each corner's temperature enters only through its parameters.

### 4.1 Follower

The table below gives the follower error (output less input) at each corner. The span within 1 mV is the input range around VDDA/2 over which the error stays within 1 mV, given as its distance from each rail.

| Corner | Worst error, output 0.2 V to VDDA - 0.2 V | Output at 0 V input | VDDA less output at VDDA input | Span within 1 mV |
|---|---|---|---|---|
| tt | 0.093 mV | 46.6 mV | 46.6 mV | 46 mV to VDDA - 46 mV |
| ss_cold | 0.056 mV | 46.9 mV | 46.9 mV | 47 mV to VDDA - 47 mV |
| ff_hot | 0.417 mV | 43.5 mV | 43.5 mV | 43 mV to VDDA - 43 mV |
| sf_hot | 0.188 mV | 49.3 mV | 49.3 mV | 49 mV to VDDA - 49 mV |
| fs_hot | 0.244 mV | 49.0 mV | 49.0 mV | 49 mV to VDDA - 49 mV |

Inside the range the error is the mid-code offset, weighted between the two pairs by their share of gm, and the largest error (ff_hot) is close to the NMOS pair's -436 uV with its sign reversed. The output stops where the soft clamps of the model carry the output stage's full current, 13 mV to 19 mV beyond `rail_margin`, which keeps its default of 30 mV because the model bench does not fit it.

### 4.2 Open loop

The table below gives the open-loop transfer at each corner and common mode. The gain is the slope where the output crosses VDDA/2, the offset is the differential input there, and the input range is the differential input over which the output stays between 0.2 V and VDDA - 0.2 V.

| Corner | Common mode | Gain (dB) | Offset (uV) | Lowest output (mV) | VDDA less highest output (mV) | Input range (uV) |
|---|---|---|---|---|---|---|
| tt | 0 V | 100.0 | 17.7 | 47.0 | 47.0 | 29.0 |
| tt | VDDA/2 | 101.0 | -40.0 | 47.0 | 46.9 | 25.5 |
| tt | VDDA | 99.9 | -100.5 | 47.0 | 47.0 | 29.0 |
| ss_cold | 0 V | 97.3 | 22.1 | 47.3 | 47.4 | 35.2 |
| ss_cold | VDDA/2 | 99.1 | -27.8 | 47.3 | 47.3 | 28.5 |
| ss_cold | VDDA | 97.8 | -61.6 | 47.4 | 47.3 | 33.2 |
| ff_hot | 0 V | 96.6 | 35.0 | 43.9 | 43.9 | 47.5 |
| ff_hot | VDDA/2 | 97.7 | -182.6 | 44.0 | 43.8 | 41.5 |
| ff_hot | VDDA | 96.1 | -435.9 | 49.6 | 43.8 | 50.2 |
| sf_hot | 0 V | 96.7 | 24.5 | 49.7 | 49.7 | 38.0 |
| sf_hot | VDDA/2 | 97.9 | -87.7 | 49.7 | 49.7 | 33.0 |
| sf_hot | VDDA | 96.0 | -199.7 | 49.8 | 49.7 | 41.0 |
| fs_hot | 0 V | 95.1 | 28.8 | 49.4 | 49.4 | 45.5 |
| fs_hot | VDDA/2 | 96.1 | -100.6 | 49.4 | 49.3 | 40.8 |
| fs_hot | VDDA | 94.2 | -261.4 | 50.8 | 49.4 | 50.5 |

The gain changes by at most 1.9 dB over the common mode at any corner. It follows only the model's gm there, because `r1` is fitted at VDDA/2 alone, so a change of the transistors' gain towards the ends of the range does not show in these records. The offsets at 0 V and VDDA are the parameter files' `vos_p0` and `vos_n0`, and the offset at VDDA/2 lies between them in the ratio of the pair shares.

![Follower error at the five corners and open-loop output at tt](records_transfer.png)

## 5. Failures met

Both runs of section 1 ended without a failure, every operating point solved, and no output left VDDA/2 by more than 50 mV in the trim fixture. The failures below were met while the records were built, and each stopped its run.

1. The trim record read the mismatch samples of the model bench while that run was still going, and stopped on a sample whose log held no `step_n_mv` or `step_p_mv` yet.
2. The first transfer deck ran the follower as a transient with `save src outf`. The save list carried over into the open-loop operating points, so `op1.v(out)` was missing at every point, and the record stopped on ngspice's error lines.
3. The open-loop sweep first spanned a much narrower range. At ff_hot the offsets at VDDA/2 and VDDA lie outside it, the output never crossed VDDA/2, and the record stopped. The sweep now spans -1 mV to 1 mV.
4. In 0.25 uV steps the operating points near a rail fell by a few microvolts where the input rose, within ngspice's default tolerances, and the check that the output rises with the input failed at tt. The check now allows 10 uV.
5. The follower was first a rising ramp, as in the follower bench. At tt it read an error beyond 1 mV well before the upper clamp, and a lag of several millivolts just above the lower clamp. The operating points show neither, so both come from the model's response near its clamps during the ramp, and the follower now uses operating points.
