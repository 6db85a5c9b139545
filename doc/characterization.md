# opamp_rrio: characterization

`opamp_rrio` was characterized first with its class-A output stage, a common-source PMOS driver over a fixed NMOS sink of 11 units of 10 uA, and then with the class-AB stage with feedback bias control that replaced it. The figures below complete the sign-off rows of the datasheet with the ones a user of the macro asks for, which no row gates. Every bench drives the macro through its ports alone, so the same decks serve both stages.

## 1. Conditions

Every figure was taken under the conditions in the next table unless its row says otherwise.

| Quantity | Value |
|---|---|
| Corner | tt, 3.3 V, 27 C |
| Source resistance at each input | 1 kOhm |
| Load | 10 pF in parallel with 50 kOhm to VDDA/2 |
| Trim codes | 16 (10000) on both pin groups |
| Mismatch | none |
| Netlist | `input_core` from its extracted layout (capacitance only), every other block from its schematic |

Every bench is a unity-gain follower (`inn` tied to `out`) except where a row names another fixture.

## 2. Small-signal figures

The input-referred noise and the supply rejection of the follower at VDDA/2 are given in the next table. The noise is read from `.noise` as the output noise over the gain from the input source, with the 1 kOhm source resistor made noiseless, so a 1 kOhm source adds 4.1 nV/sqrt(Hz) in quadrature. PSRR is 20 log10(1/|v(out)/v(vdda)|) with the AC signal on VDDA alone.

| Figure | Conditions | Class-A | Class-AB |
|---|---|---|---|
| Input voltage noise density | 1 kHz, follower at VDDA/2 | 144 nV/sqrt(Hz) | 143 nV/sqrt(Hz) |
| Input voltage noise density | 10 kHz, follower at VDDA/2 | 67.7 nV/sqrt(Hz) | 70.8 nV/sqrt(Hz) |
| Input voltage noise density | 100 kHz, follower at VDDA/2 | 50.1 nV/sqrt(Hz) | 55.0 nV/sqrt(Hz) |
| PSRR | 100 Hz, follower at VDDA/2 | 94.1 dB | 97.9 dB |
| PSRR | 10 kHz, follower at VDDA/2 | 54.1 dB | 58.6 dB |
| PSRR | 100 kHz, follower at VDDA/2 | 34.1 dB | 38.6 dB |
| PSRR | 1 MHz, follower at VDDA/2 | 14.2 dB | 18.8 dB |

The input core makes more than 99.7 % of the output noise power at all three frequencies. MOS flicker noise makes 89 % of that power at 1 kHz, 52 % at 10 kHz and 13 % at 100 kHz. The poly resistors of the core make 7 %, 31 % and 57 % at the same frequencies.

## 3. Large-signal figures

The slew rate, the output current into a short, the recovery from a sampling-capacitor kick and the distortion are given in the next table.

| Figure | Conditions | Class-A | Class-AB |
|---|---|---|---|
| Slew rate, rising | input step 0.5 V to 2.8 V with a 1 ns edge, 20 % to 80 % of the step | 13.1 V/us | 12.7 V/us |
| Slew rate, falling | input step 2.8 V to 0.5 V with a 1 ns edge, 20 % to 80 % of the step | 9.43 V/us | 7.40 V/us |
| Short-circuit current, sourcing | input 2.8 V, output held at 0 V | 8.73 mA | 12.8 mA |
| Short-circuit current, sinking | input 0.5 V, output held at VDDA | 0.122 mA | 12.6 mA |
| Kickback recovery | follower at VDDA/4 (0.825 V) | 249 ns | 234 ns |
| Kickback recovery | follower at VDDA/2 (1.65 V) | 172 ns | 163 ns |
| Kickback recovery | follower at 3 VDDA/4 (2.475 V) | 172 ns | 143 ns |
| THD | 10 kHz, 0.3 V to 3.0 V, harmonics 2 to 20 | -70.3 dB (0.031 %) | -70.1 dB (0.031 %) |
| Second harmonic | same sine | -84.8 dBc | -84.7 dBc |
| Third harmonic | same sine | -73.5 dBc | -74.4 dBc |

The short-circuit currents are read in a 0 V source between the pin and the short, so the load current is left out. The class-A stage's sinking current is its sink's own bias current, which does not grow with the overdrive. The class-AB stage drives both ways with its gate pulled towards the opposite rail.

For the kickback figure a discharged 5 pF capacitor is connected to `out` by a transmission gate of `sky130_fd_pr__nfet_g5v0d10v5` (W/L = 10/0.5) and `sky130_fd_pr__pfet_g5v0d10v5` (20/0.5), whose gates are switched by 1 ns edges. Its on-resistance at tt is about 290 Ohm at VDDA/4, 470 Ohm at VDDA/2 and 520 Ohm at 3 VDDA/4. The recovery time runs from the middle of the gate edge until the output stays within 1 mV of the value it settles to, read as its mean from 3.8 us to 4.0 us after the switch closes.

The THD is the root sum of harmonics 2 to 20 over the fundamental, from Fourier sums over two whole periods after one period of settling, with a 20 ns step limit. With the class-A stage the output carried harmonics near -90 dBc up to the 22nd, so ten harmonics would have read -71.1 dB. With the class-AB stage the deck is `benches/thd.sp` and holds the sign-off row `follower_thd`, and the figure is taken from the sign-off run. The numerical floor lies well below the figure, as the next table shows.

| Figure | Conditions | Class-A | Class-AB |
|---|---|---|---|
| Fourier floor on the ideal input | same sums on the source voltage | -254 dB | -254 dB |
| Largest of harmonics 41 to 60 | output, 20 ns step limit | -111.9 dBc | -111.6 dBc |
| Harmonics 2 to 10 | 10 ns step limit, or relative tolerance 1e-5, against this run | within 0.001 dB | not rerun |

## 4. Corners

The step, short and kickback benches were also run at the two extreme corners of the sign-off (ss_cold at 3.0 V and -40 C, ff_hot at 3.6 V and 125 C, both with res and cap low). The steps and overdrives follow the supply (0.5 V to VDDA - 0.5 V), and the results are given in the next table.

| Figure | Conditions | Class-A | Class-AB |
|---|---|---|---|
| Slew rate, rising | ss_cold, 0.5 V to 2.5 V | 14.1 V/us | 13.1 V/us |
| Slew rate, falling | ss_cold, 2.5 V to 0.5 V | 8.82 V/us | 6.20 V/us |
| Slew rate, rising | ff_hot, 0.5 V to 3.1 V | 30.6 V/us | 27.1 V/us |
| Slew rate, falling | ff_hot, 3.1 V to 0.5 V | 18.7 V/us | 21.0 V/us |
| Short-circuit current, sourcing | ss_cold | 7.69 mA | 11.0 mA |
| Short-circuit current, sinking | ss_cold | 0.110 mA | 11.8 mA |
| Short-circuit current, sourcing | ff_hot | 9.85 mA | 14.6 mA |
| Short-circuit current, sinking | ff_hot | 0.243 mA | 12.0 mA |
| Kickback recovery | ss_cold, VDDA/4, VDDA/2, 3 VDDA/4 | 243, 206, 165 ns | 204, 156, 117 ns |
| Kickback recovery | ff_hot, VDDA/4, VDDA/2, 3 VDDA/4 | 208, 178, 194 ns | 258, 150, 160 ns |

## 5. Area

The area of each block is estimated from its netlist in `spice/`, as the summed W x L of its transistors, the body area of its poly resistors and MIM capacitors and the footprint of the kit's fixed PNP cell (6.7 um square), times a layout factor of 4. The drawn input core is taken from the bounding box of its GDS instead, where it reads 6.7 times its summed device area because of its routing channels. The estimates are given in the next table.

| Figure | Conditions | Class-A | Class-AB |
|---|---|---|---|
| Area, `bias` | 195 um2 of devices, factor 4 | 780 um2 | 720 um2 |
| Area, `input_bias` | 888 um2 of devices, factor 4 | 3,551 um2 | 2,612 um2 |
| Area, `input_core` | GDS bounding box, 225.4 um by 293.5 um | 66,159 um2 | 80,811 um2 (269.8 um by 299.5 um) |
| Area, `output_stage` | 1,305 um2 of devices (1,122 um2 of MIM), factor 4 | 5,221 um2 | 10,912 um2 (2,728 um2 of devices, 2,264 um2 of MIM) |
| Area, `trim_dac_n` | 6,349 um2 of devices, factor 4 | 25,395 um2 | 25,395 um2 |
| Area, `trim_dac_p` | 6,349 um2 of devices, factor 4 | 25,395 um2 | 25,395 um2 |
| Area, `trim_reference` | 17,547 um2 of devices, factor 4 | 70,186 um2 | 70,826 um2 |
| Area, total | sum of the blocks, without routing between them | 196,687 um2 (0.197 mm2) | 216,671 um2 (0.217 mm2) |

At the drawn core's factor of 6.7 for every block the class-A total would be 285,000 um2 (0.285 mm2). The class-AB core, with its wider fold sources and cascodes, reads 8.6 times its device area, and at that factor for every block the class-AB total would be about 373,000 um2 (0.373 mm2), of which the trim reference's resistors take the largest share.

## 6. Noise of fully-on switches

In `.noise` the kit's `sky130_fd_pr__nfet_g5v0d10v5` (BSIM4 with `tnoimod = 1`) gives a fully-on device at zero drain-source voltage a channel noise that reads low or negative. Alone on the bench at 27 C, with the gate at 3.3 V, a W/L = 0.5/0.5 device read NaN against the 8.2 nV/sqrt(Hz) of 4kT times its on-resistance, a 0.5/1 device 5.1 against 11.4 nV/sqrt(Hz) and a 6/6 device 7.0 against 8.0 nV/sqrt(Hz). A 1/0.5 `pfet_g5v0d10v5` read 10.0 against 10.6 nV/sqrt(Hz).

The macro holds such devices in both trim DACs, namely the current-carrying unit switches and the inverters of the static code pins. The noise bench was therefore run once with a summary of every device's contribution, and the contributions were summed by group at 1, 10 and 100 kHz, with the results in the next table.

| Figure | Conditions | Class-A | Class-AB |
|---|---|---|---|
| Non-finite contributions | NMOS of each DAC's bit-4 inverter, fully on at zero drain-source voltage | 4 of about 980 devices | not rerun |
| Their summed power | share of the total output noise power, 1 kHz to 100 kHz | -3e-11 to -3e-10 | not rerun |
| Unit switches of both DACs | share of the total output noise power, 1 kHz to 100 kHz | 3e-9 to 6e-9 | not rerun |
| Both DACs, every device | share of the total output noise power, 1 kHz to 100 kHz | 0.05 % to 0.09 % | not rerun |
| Total against the sum of the finite contributions | 1 kHz to 100 kHz | equal within 3e-10 | not rerun |

The switches sit in series with the DACs' high-impedance unit sources, and the inverters drive only the gates of switches, so their noise hardly reaches the output. Even five times the noise that the model gives them would change the figures of section 2 by less than one part in a million, and the figures are taken as they stand. The bench fails when the density it reads is not a positive number, which is how a negative sum over the devices would show.

## 7. Runs

The class-A figures come from one run of each command below, on commit d960c4f plus uncommitted characterization benches, on 2026-12-25. The class-AB figures come from the same commands on the design of commit 4aba897, run from its working tree before the commit (design notes, section 53), except the distortion, which comes from `benches/thd.sp` in that section's sign-off run. Each run used two ngspice processes of one thread each, and the last two columns give the wall time of each.

| Figure | Conditions | Class-A | Class-AB |
|---|---|---|---|
| Sections 2, 3 and 5 | `make characterize`, which runs `signoff sim benches/characterize/characterize.toml noise psrr slew short kickback thd --corner tt -j 2 --out build/characterize` and `build/venv/bin/python3 benches/characterize/area.py --out build/characterize/area.txt` | 2 min 52 s | 2 min 5 s without the distortion bench, beside a sign-off run |
| Section 4 | `signoff sim benches/characterize/characterize.toml slew short kickback --corner ss_cold,ff_hot -j 2 --out build/characterize_corners` | 1 min 7 s | 2 min 56 s, beside the same sign-off run |

The step-limit, tolerance and harmonic checks of section 3 and the contribution summary of section 6 were separate runs of modified copies of the THD and noise decks, on the class-A design only.

## 8. Low-power design

The macro was characterized again after the low-power mode was added (design notes, sections 54 to 60), with `lp` low and with `lp` high, under the conditions of section 1. The figures are given in the next table.

| Figure | Conditions | lp low | lp high |
|---|---|---|---|
| Input voltage noise density | 1 kHz, follower at VDDA/2 | 142 nV/sqrt(Hz) | 116 nV/sqrt(Hz) |
| Input voltage noise density | 10 kHz, follower at VDDA/2 | 69.7 nV/sqrt(Hz) | 73.0 nV/sqrt(Hz) |
| Input voltage noise density | 100 kHz, follower at VDDA/2 | 53.8 nV/sqrt(Hz) | 66.1 nV/sqrt(Hz) |
| PSRR | 100 Hz, follower at VDDA/2 | 97.5 dB | 92.1 dB |
| PSRR | 10 kHz, follower at VDDA/2 | 58.4 dB | 52.4 dB |
| PSRR | 100 kHz, follower at VDDA/2 | 38.4 dB | 32.4 dB |
| PSRR | 1 MHz, follower at VDDA/2 | 18.5 dB | 13.1 dB |
| Slew rate, rising | input step 0.5 V to 2.8 V, 20 % to 80 % | 7.67 V/us | 2.80 V/us |
| Slew rate, falling | input step 2.8 V to 0.5 V, 20 % to 80 % | 6.68 V/us | 2.24 V/us |
| Short-circuit current, sourcing | input 2.8 V, output held at 0 V | 12.8 mA | 12.9 mA |
| Short-circuit current, sinking | input 0.5 V, output held at VDDA | 12.6 mA | 12.8 mA |
| Kickback recovery | follower at VDDA/4, VDDA/2, 3 VDDA/4 | 291, 160, 132 ns | 275, 328, 315 ns |
| THD | 10 kHz, 0.3 V to 3.0 V, harmonics 2 to 20 | -70.1 dB (0.031 %) | -67.4 dB (0.043 %) |
| Second and third harmonic | same sine | -85.0 dBc, -74.7 dBc | -93.2 dBc, -80.4 dBc |

The flicker noise at 1 kHz is lower with `lp` high because the summing circuit's degeneration is four times longer, and the white noise is higher because the pairs run at a quarter of their current. The rising slew rate with `lp` low fell from 12.7 V/us (section 3) to 7.7 V/us. In scratch copies at tt it read 7.9 V/us with the Miller switches removed, 10.1 V/us with the push-pull DACs of the class-AB design restored as well, and 12.7 V/us with the cascode-bias switches also removed or widened to a tenth of their on-resistance, but 7.7 V/us with the sign-magnitude DACs and widened switches together. The cause was not traced further. No sign-off row covers the slew rate, and `large_step` reads 0.86 us at the worst corner against 1.5 us.

The area estimate of section 5, with the same method, reads 217,840 um2 (0.218 mm2). The drawn input core takes 99,085 um2 (319.4 um by 310.3 um), and the two trim DACs 16,443 um2 each, against 25,395 um2 before.

The figures come from `make characterize CHARACTERIZE_JOBS=3`, which runs the benches of section 7 once with `lp` low into `build/characterize` and once with `--at lp=1` into `build/characterize_lp`, on the working tree of design note 60 beside the model records and the plots. The slew-rate bisection used `signoff sim benches/characterize/characterize.toml slew --corner tt` in each scratch copy.
