# opamp_rrio model records

The records run the compiled Verilog-A model of `opamp_rrio` (`build/model/opamp_rrio.osdi`) over more parts and points than CI can afford. `make records-trim` trims 10,000 synthetic parts at tt with the trim routine of `trim/`, and `make records-transfer` takes the DC transfer of the follower and of the open loop at the five corners. Both run outside CI, in plain ngspice with one thread for each run, and write their figures to `build/records/`.

## 1. Runs

The figures below come from the two runs in the table, made one after the other on 25 December 2026 in a checkout of the commit shown. The checkout held uncommitted edits to documents and their figures only, which neither record reads, so the run records give the commit as `b475d6eeb6 (uncommitted changes)`.

| Target | Command | Commit | Started (UTC) | Wall time |
|---|---|---|---|---|
| `records-trim` | `make records-trim SIGNOFF_RUN=/work/ci/build/signoff/opamp_rrio RECORDS_JOBS=3` | b475d6e | 09:52:43 | 314 s |
| `records-transfer` | `make records-transfer RECORDS_JOBS=3` | b475d6e | 09:58:00 | 85 s |

Of the 314 s of `records-trim`, the model bench at the five corners took 83 s, the model bench over 10 mismatch samples 183 s, and the record itself 45 s, of which its two ngspice sessions over the 10,000 parts took 22.9 s and 21.4 s. Each of the five sessions of `records-transfer` took 14 s to 19 s. Both `signoff sim` calls ran with `-j 3`.

## 2. Model parameters

The parameter files were made inside `make records-trim` by `signoff sim signoff/opamp_rrio.toml model --corner tt,ss_cold,ff_hot,sf_hot,fs_hot -j 3 --out build/records/model`, from 09:52:44 to 09:54:07 UTC, with `input_core` simulated from its extracted layout and the other blocks from their schematics. `make records-transfer` used the same files. The sign-off run named in section 3.1 holds the parameter files of its own model bench at the same five corners, but the records did not use them, because `MODEL_RUN` was left at its default of `build/records/model`. The two sets of files are identical line for line. The table below gives the parameters of the files that the records depend on most.

| Corner | VDDA (V) | `vos_n0` (uV) | `vos_p0` (uV) | `step_n` (mV) | `step_p` (mV) |
|---|---|---|---|---|---|
| tt | 3.3 | -66.7 | 12.7 | 0.650963 | 0.649895 |
| ss_cold | 3.0 | -42.4 | 13.7 | 0.648827 | 0.647148 |
| ff_hot | 3.6 | -435.2 | 34.3 | 0.664450 | 0.650598 |
| sf_hot | 3.0 | -140.1 | 19.6 | 0.650533 | 0.639065 |
| fs_hot | 3.0 | -168.1 | 24.7 | 0.649928 | 0.644788 |

## 3. Offset and trim

### 3.1 Parts

Each part has an untrimmed offset for each pair and an actual step for each DAC, drawn from normal distributions by numpy's `default_rng` with seed 20261225, in the order `vos_n0`, `vos_p0`, `step_n`, `step_p`, 10,000 values each. The offsets are spread as the 30 mismatch samples of the trim bench in the sign-off run that CI made from a clean clone at commit f49fe2d, kept in `/work/ci/build/signoff/opamp_rrio` (its trim logs were written from 09:25 to 09:30 UTC on 25 December 2026). The commits between f49fe2d and the one of section 1 change documents and the pending list only, so the run covers the same design. The steps are spread as `step_n_mv` and `step_p_mv` over the 10 mismatch samples of the model bench, run inside `make records-trim` by `signoff sim signoff/opamp_rrio.toml model --corner tt --samples 10 -j 3 --out build/records/model_mismatch` from 09:54:08 to 09:57:11 UTC. Those are the model's steps, which equal the transistors' steps of the same sample. The spreads are given in the table below.

| Quantity | Measured over | Mean (mV) | Sigma (mV) |
|---|---|---|---|
| NMOS-pair offset at VDDA, mid code (`untrimmed_n_mv`) | 30 trim-bench samples | -0.2740 | 1.8010 |
| PMOS-pair offset at 0 V, mid code (`untrimmed_p_mv`) | 30 trim-bench samples | -0.2170 | 1.7778 |
| NMOS DAC step (`step_n_mv`) | 10 model-bench samples | 0.653463 | 0.008090 |
| PMOS DAC step (`step_p_mv`) | 10 model-bench samples | 0.647667 | 0.005260 |

The two untrimmed offsets have a correlation of 0.28 over the 30 samples, which the draw leaves out. Each end is trimmed by its own DAC, and its residual depends on the offset only through the rounding and the distance of the code from mid code, so the correlation has little bearing on the trimmed figures.

### 3.2 Procedure

The model runs with the tt parameter file, in which each part sets `vos_n0`, `vos_p0`, `step_n` and `step_p`. One ngspice session (`benches/records_trim.sp`) loads all parts from a data file and takes the offsets at mid code at VDDA and at 0 V common mode for each part in turn, in the fixture of `benches/model_trim.sp`. The trim routine `trim.codes.find_codes` is called from Python for each part with those two offsets and the nominal steps that the trim bench hands it (0.650963 mV and 0.649895 mV, alike in all 30 samples). A second session takes both offsets again with the codes found. A part whose offset lies outside the trim span would get its code clipped to 0 or 31 and be listed.

### 3.3 Results

The trimmed offset of a part is the larger magnitude of its two ends, and the table below gives its distribution over the 10,000 parts.

| Figure | Value |
|---|---|
| Parts within 0.5 mV at both ends | 10,000 (yield 100 %) |
| Median trimmed offset | 0.232 mV |
| 90th percentile | 0.311 mV |
| 99th percentile | 0.345 mV |
| 99.9th percentile | 0.385 mV |
| Largest | 0.470 mV |
| Parts above 0.4 mV | 3 |
| Sigma of the trimmed offset, VDDA end / 0 V end | 0.191 mV / 0.188 mV |
| Largest untrimmed offset | 6.71 mV |
| Codes found, NMOS pair / PMOS pair | 6 to 26 / 6 to 26 |
| Parts outside the trim span (codes clipped) | none |

With the nominal steps the trim span runs from -9.76 mV to 10.42 mV at the VDDA end and from -9.75 mV to 10.40 mV at the 0 V end.

The sigma of the trimmed offset at each end is close to that of a uniform rounding error over one step, so the rounding sets the spread and the step mismatch sets the tail. The worst part is described in the table below. Its NMOS offset lies 9.6 nominal steps below zero, so the rounding alone leaves 0.26 mV after ten steps. Its NMOS step is 2.3 sigma above the mean and 0.021 mV above the nominal step, so the ten steps add another 0.21 mV and the trim overshoots by 0.47 mV.

| Figure | NMOS pair, VDDA end | PMOS pair, 0 V end |
|---|---|---|
| Part | 6613 | 6613 |
| Offset at mid code | -6.250 mV | 0.744 mV |
| Actual step | 0.672024 mV | 0.644299 mV |
| Code | 26 | 15 |
| Trimmed offset | 0.470 mV | 0.100 mV |

![Worst offset of each part at mid code and after trim](records_trim.png)

## 4. DC transfer

Each corner runs in one ngspice session (`benches/records_transfer.sp`) with its parameter file, outside `signoff`. The load is 10 pF in parallel with 50 kOhm to VDDA/2, and every input is driven through 1 kOhm. Every point is an operating point. The follower input steps from 0 V to VDDA in 1 mV steps, and the open-loop differential input steps from -1 mV to 1 mV in 0.25 uV steps at 0 V, VDDA/2 and VDDA common mode, with the codes at mid code. The model has no temperature of its own, so each corner's temperature enters only through its parameters.

### 4.1 Follower

The table below gives the follower error (output less input) at each corner. The span within 1 mV is the input range around VDDA/2 over which the error stays within 1 mV, given as its distance from each rail.

| Corner | Worst error, output 0.2 V to VDDA - 0.2 V | Output at 0 V input | VDDA less output at VDDA input | Span within 1 mV |
|---|---|---|---|---|
| tt | 0.063 mV | 46.5 mV | 46.5 mV | 46 mV to VDDA - 46 mV |
| ss_cold | 0.040 mV | 46.8 mV | 46.8 mV | 47 mV to VDDA - 47 mV |
| ff_hot | 0.426 mV | 43.4 mV | 43.4 mV | 43 mV to VDDA - 43 mV |
| sf_hot | 0.134 mV | 49.3 mV | 49.3 mV | 49 mV to VDDA - 49 mV |
| fs_hot | 0.159 mV | 48.9 mV | 48.9 mV | 49 mV to VDDA - 49 mV |

Inside the range the error is the mid-code offset, weighted between the two pairs by their share of gm, and the largest error (ff_hot) is close to the NMOS pair's -435 uV with its sign reversed. The output stops where the soft clamps of the model carry the output stage's full current, 13 mV to 19 mV beyond `rail_margin`, which keeps its default of 30 mV because the model bench does not fit it.

### 4.2 Open loop

The table below gives the open-loop transfer at each corner and common mode. The gain is the slope where the output crosses VDDA/2, the offset is the differential input there, and the input range is the differential input over which the output stays between 0.2 V and VDDA - 0.2 V.

| Corner | Common mode | Gain (dB) | Offset (uV) | Lowest output (mV) | VDDA less highest output (mV) | Input range (uV) |
|---|---|---|---|---|---|---|
| tt | 0 V | 105.0 | 12.7 | 46.9 | 46.8 | 16.0 |
| tt | VDDA/2 | 105.0 | -28.2 | 46.9 | 46.8 | 16.0 |
| tt | VDDA | 105.2 | -66.7 | 46.9 | 46.8 | 15.5 |
| ss_cold | 0 V | 103.6 | 13.7 | 47.2 | 47.2 | 17.0 |
| ss_cold | VDDA/2 | 104.2 | -21.4 | 47.2 | 47.2 | 15.8 |
| ss_cold | VDDA | 104.2 | -42.4 | 47.2 | 47.2 | 15.8 |
| ff_hot | 0 V | 100.7 | 34.3 | 43.7 | 43.7 | 29.3 |
| ff_hot | VDDA/2 | 101.7 | -198.5 | 43.7 | 43.7 | 26.0 |
| ff_hot | VDDA | 100.2 | -435.2 | 44.2 | 43.7 | 31.0 |
| sf_hot | 0 V | 101.2 | 19.6 | 49.6 | 49.6 | 22.3 |
| sf_hot | VDDA/2 | 101.5 | -69.9 | 49.6 | 49.6 | 21.8 |
| sf_hot | VDDA | 100.9 | -140.1 | 49.6 | 49.6 | 23.3 |
| fs_hot | 0 V | 99.5 | 24.7 | 49.2 | 49.2 | 27.5 |
| fs_hot | VDDA/2 | 99.4 | -69.8 | 49.3 | 49.2 | 27.5 |
| fs_hot | VDDA | 99.1 | -168.1 | 49.3 | 49.2 | 28.3 |

The gain changes by at most 1.5 dB over the common mode at any corner. It follows only the model's gm there, because `r1` is fitted at VDDA/2 alone, so a change of the transistors' gain towards the ends of the range does not show in these records. The offsets at 0 V and VDDA are the parameter files' `vos_p0` and `vos_n0`, and the offset at VDDA/2 lies between them in the ratio of the pair shares.

![Follower error at the five corners and open-loop output at tt](records_transfer.png)

## 5. Failures met

Both runs of section 1 ended without a failure, every operating point solved, and no output left VDDA/2 by more than 50 mV in the trim fixture. The failures below were met while the records were built, and each stopped its run.

1. The trim record read the mismatch samples of the model bench while that run was still going, and stopped on a sample whose log held no `step_n_mv` or `step_p_mv` yet.
2. The first transfer deck ran the follower as a transient with `save src outf`. The save list carried over into the open-loop operating points, so `op1.v(out)` was missing at every point, and the record stopped on ngspice's error lines.
3. The open-loop sweep first spanned a much narrower range. At ff_hot the offsets at VDDA/2 and VDDA lie outside it, the output never crossed VDDA/2, and the record stopped. The sweep now spans -1 mV to 1 mV.
4. In 0.25 uV steps the operating points near a rail fell by a few microvolts where the input rose, within ngspice's default tolerances, and the check that the output rises with the input failed at tt. The check now allows 10 uV.
5. The follower was first a rising ramp, as in the follower bench. At tt it read an error beyond 1 mV well before the upper clamp, and a lag of several millivolts just above the lower clamp. The operating points show neither, so both come from the model's response near its clamps during the ramp, and the follower now uses operating points.
