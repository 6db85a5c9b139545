# opamp_rrio model records

The records run the compiled Verilog-A model of `opamp_rrio` (`build/model/opamp_rrio.osdi`) over more parts and points than CI can afford. `make records-trim` trims 10,000 synthetic parts at tt with the trim routine of `trim/`, and `make records-transfer` takes the DC transfer of the follower and of the open loop at the five corners. Both run outside CI, in plain ngspice with one thread for each run, and write their figures to `build/records/`.

## 1. Runs

The figures below come from the two runs in the table, made one after the other on 25 December 2026 in a checkout of the commit shown, with no uncommitted changes.

| Target | Command | Commit | Started (UTC) | Wall time |
|---|---|---|---|---|
| `records-trim` | `make records-trim SIGNOFF_RUN=/work/main/build/signoff/opamp_rrio` | 6bed957 | 08:51:11 | 293 s |
| `records-transfer` | `make records-transfer` | 6bed957 | 08:56:04 | 82 s |

Of the 293 s of `records-trim`, the model bench at the five corners took 83 s, the model bench over 10 mismatch samples 170 s, and the record itself 39 s, of which its two ngspice sessions over the 10,000 parts took 22.8 s and 15.6 s. Each of the five sessions of `records-transfer` took 14 s to 18 s. Both `signoff sim` calls ran with `-j 3`.

## 2. Model parameters

The parameter files were made inside `make records-trim` by `signoff sim signoff/opamp_rrio.toml model --corner tt,ss_cold,ff_hot,sf_hot,fs_hot -j 3 --out build/records/model`, from 08:51:12 to 08:52:35 UTC, with `input_core` simulated from its extracted layout and the other blocks from their schematics. `make records-transfer` used the same files. The sign-off run named in section 3.1 holds no model bench, so no parameter file came from it. The table below gives the parameters of the files that the records depend on most.

| Corner | VDDA (V) | `vos_n0` (uV) | `vos_p0` (uV) | `step_n` (mV) | `step_p` (mV) |
|---|---|---|---|---|---|
| tt | 3.3 | -60.5 | 11.6 | 0.651366 | 0.649411 |
| ss_cold | 3.0 | -38.4 | 12.6 | 0.648256 | 0.646110 |
| ff_hot | 3.6 | -438.2 | 32.6 | 0.668801 | 0.651528 |
| sf_hot | 3.0 | -130.4 | 18.0 | 0.652126 | 0.639267 |
| fs_hot | 3.0 | -153.8 | 22.6 | 0.651119 | 0.644845 |

## 3. Offset and trim

### 3.1 Parts

Each part has an untrimmed offset for each pair and an actual step for each DAC, drawn from normal distributions by numpy's `default_rng` with seed 20261225, in the order `vos_n0`, `vos_p0`, `step_n`, `step_p`, 10,000 values each. The offsets are spread as the 30 mismatch samples of the trim bench in the sign-off run kept in `build/signoff/opamp_rrio` of the main checkout (its trim logs were written from 07:26 UTC on 25 December 2026). The steps are spread as `step_n_mv` and `step_p_mv` over the 10 mismatch samples of the model bench, run inside `make records-trim` by `signoff sim signoff/opamp_rrio.toml model --corner tt --samples 10 -j 3 --out build/records/model_mismatch` from 08:52:35 to 08:55:25 UTC. Those are the model's steps, which equal the transistors' steps of the same sample. The spreads are given in the table below.

| Quantity | Measured over | Mean (mV) | Sigma (mV) |
|---|---|---|---|
| NMOS-pair offset at VDDA, mid code (`untrimmed_n_mv`) | 30 trim-bench samples | -0.5718 | 1.7110 |
| PMOS-pair offset at 0 V, mid code (`untrimmed_p_mv`) | 30 trim-bench samples | -0.1437 | 1.5933 |
| NMOS DAC step (`step_n_mv`) | 10 model-bench samples | 0.653801 | 0.007435 |
| PMOS DAC step (`step_p_mv`) | 10 model-bench samples | 0.647197 | 0.004923 |

The two untrimmed offsets have a correlation of 0.52 over the 30 samples, which the draw leaves out. Each end is trimmed by its own DAC, and its residual depends on the offset only through the rounding and the distance of the code from mid code, so the correlation has little bearing on the trimmed figures.

### 3.2 Procedure

The model runs with the tt parameter file, in which each part sets `vos_n0`, `vos_p0`, `step_n` and `step_p`. One ngspice session (`benches/records_trim.sp`) loads all parts from a data file and takes the offsets at mid code at VDDA and at 0 V common mode for each part in turn, in the fixture of `benches/model_trim.sp`. The trim routine `trim.codes.find_codes` is called from Python for each part with those two offsets and the nominal steps that the trim bench hands it (0.651366 mV and 0.649411 mV, alike in all 30 samples). A second session takes both offsets again with the codes found. A part whose offset lies outside the trim span would get its code clipped to 0 or 31 and be listed.

### 3.3 Results

The trimmed offset of a part is the larger magnitude of its two ends, and the table below gives its distribution over the 10,000 parts.

| Figure | Value |
|---|---|
| Parts within 0.5 mV at both ends | 10,000 (yield 100 %) |
| Median trimmed offset | 0.230 mV |
| 90th percentile | 0.310 mV |
| 99th percentile | 0.341 mV |
| 99.9th percentile | 0.380 mV |
| Largest | 0.462 mV |
| Parts above 0.4 mV | 3 |
| Sigma of the trimmed offset, VDDA end / 0 V end | 0.188 mV / 0.187 mV |
| Largest untrimmed offset | 6.62 mV |
| Codes found, NMOS pair / PMOS pair | 7 to 26 / 7 to 25 |
| Parts outside the trim span (codes clipped) | none |

With the nominal steps the trim span runs from -9.77 mV to 10.42 mV at the VDDA end and from -9.74 mV to 10.39 mV at the 0 V end.

The sigma of the trimmed offset at each end equals that of a uniform rounding error over one step, so the rounding sets the spread and the step mismatch sets the tail. The worst part is described in the table below. Its NMOS offset lies close to halfway between six and seven nominal steps, and its NMOS step is 2.5 sigma above the mean, so the seven steps chosen overshoot by 0.46 mV.

| Figure | NMOS pair, VDDA end | PMOS pair, 0 V end |
|---|---|---|
| Part | 6797 | 6797 |
| Offset at mid code | -4.243 mV | -0.705 mV |
| Actual step | 0.672098 mV | 0.648072 mV |
| Code | 23 | 17 |
| Trimmed offset | 0.462 mV | -0.057 mV |

![Worst offset of each part at mid code and after trim](records_trim.png)

## 4. DC transfer

Each corner runs in one ngspice session (`benches/records_transfer.sp`) with its parameter file, outside `signoff`. The load is 10 pF in parallel with 50 kOhm to VDDA/2, and every input is driven through 1 kOhm. Every point is an operating point. The follower input steps from 0 V to VDDA in 1 mV steps, and the open-loop differential input steps from -1 mV to 1 mV in 0.25 uV steps at 0 V, VDDA/2 and VDDA common mode, with the codes at mid code. The model has no temperature of its own, so each corner's temperature enters only through its parameters.

### 4.1 Follower

The table below gives the follower error (output less input) at each corner. The span within 1 mV is the input range around VDDA/2 over which the error stays within 1 mV, given as its distance from each rail.

| Corner | Worst error, output 0.2 V to VDDA - 0.2 V | Output at 0 V input | VDDA less output at VDDA input | Span within 1 mV |
|---|---|---|---|---|
| tt | 0.057 mV | 46.5 mV | 46.5 mV | 46 mV to VDDA - 46 mV |
| ss_cold | 0.036 mV | 46.8 mV | 46.8 mV | 47 mV to VDDA - 47 mV |
| ff_hot | 0.429 mV | 43.4 mV | 43.4 mV | 43 mV to VDDA - 43 mV |
| sf_hot | 0.126 mV | 49.2 mV | 49.3 mV | 49 mV to VDDA - 49 mV |
| fs_hot | 0.146 mV | 48.9 mV | 48.9 mV | 49 mV to VDDA - 49 mV |

Inside the range the error is the mid-code offset, weighted between the two pairs by their share of gm, and the largest error (ff_hot) is close to the NMOS pair's -438 uV with its sign reversed. The output stops where the soft clamps of the model carry the output stage's full current, 13 mV to 19 mV beyond `rail_margin`, which keeps its default of 30 mV because the model bench does not fit it.

### 4.2 Open loop

The table below gives the open-loop transfer at each corner and common mode. The gain is the slope where the output crosses VDDA/2, the offset is the differential input there, and the input range is the differential input over which the output stays between 0.2 V and VDDA - 0.2 V.

| Corner | Common mode | Gain (dB) | Offset (uV) | Lowest output (mV) | VDDA less highest output (mV) | Input range (uV) |
|---|---|---|---|---|---|---|
| tt | 0 V | 105.8 | 11.6 | 46.8 | 46.8 | 14.8 |
| tt | VDDA/2 | 105.4 | -25.6 | 46.9 | 46.8 | 15.3 |
| tt | VDDA | 106.1 | -60.5 | 46.9 | 46.8 | 14.0 |
| ss_cold | 0 V | 104.3 | 12.6 | 47.2 | 47.2 | 15.5 |
| ss_cold | VDDA/2 | 104.6 | -19.5 | 47.2 | 47.2 | 15.0 |
| ss_cold | VDDA | 105.1 | -38.4 | 47.2 | 47.2 | 14.3 |
| ff_hot | 0 V | 101.5 | 32.6 | 43.7 | 43.7 | 26.8 |
| ff_hot | VDDA/2 | 102.2 | -200.9 | 43.7 | 43.7 | 24.5 |
| ff_hot | VDDA | 101.1 | -438.2 | 43.9 | 43.7 | 28.0 |
| sf_hot | 0 V | 102.1 | 18.0 | 49.6 | 49.6 | 20.3 |
| sf_hot | VDDA/2 | 102.0 | -65.3 | 49.6 | 49.6 | 20.5 |
| sf_hot | VDDA | 101.7 | -130.4 | 49.6 | 49.6 | 21.0 |
| fs_hot | 0 V | 100.3 | 22.6 | 49.2 | 49.2 | 24.8 |
| fs_hot | VDDA/2 | 99.9 | -63.9 | 49.3 | 49.2 | 26.3 |
| fs_hot | VDDA | 100.0 | -153.8 | 49.3 | 49.2 | 25.8 |

The gain changes by at most 1.1 dB over the common mode at any corner. It follows only the model's gm there, because `r1` is fitted at VDDA/2 alone, so a change of the transistors' gain towards the ends of the range does not show in these records. The offsets at 0 V and VDDA are the parameter files' `vos_p0` and `vos_n0`, and the offset at VDDA/2 lies between them in the ratio of the pair shares.

![Follower error at the five corners and open-loop output at tt](records_transfer.png)

## 5. Failures met

Both runs of section 1 ended without a failure, every operating point solved, and no output left VDDA/2 by more than 50 mV in the trim fixture. The failures below were met while the records were built, and each stopped its run.

1. The trim record read the mismatch samples of the model bench while that run was still at its ninth sample, and stopped with no `step_n_mv` or `step_p_mv` in that sample's log.
2. The first transfer deck ran the follower as a transient with `save src outf`. The save list carried over into the open-loop operating points, so `op1.v(out)` was missing at every point, and the record stopped on ngspice's error lines.
3. The open-loop sweep first spanned -100 uV to 100 uV. At ff_hot the offsets at VDDA/2 and VDDA lie outside it, the output never crossed VDDA/2, and the record stopped. The sweep now spans -1 mV to 1 mV.
4. In 0.25 uV steps the operating points within about 50 mV of a rail fell by up to 1.9 uV where the input rose, within ngspice's default tolerances, and the check that the output rises with the input failed at tt. The check now allows 10 uV.
5. The follower was first a 1 ms rising ramp, as in the follower bench. At tt it read an error beyond 1 mV from about 78 mV below VDDA, and a lag of more than 8 mV just above the lower clamp. The operating points show neither, so both come from the model's response near its clamps during the ramp, and the follower now uses operating points.
