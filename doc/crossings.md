# Crossings and enable low time

CI judges lerbias at three corners: tt (1.8 V, 27 C), slow (ss, 1.62 V, -40 C, res and cap high) and fast (ff, 1.98 V, 85 C, res and cap low). The supply and temperature ranges of the specification also allow the crossings in between, where a process corner meets the other end of the supply or temperature range, or where the passives go one way and the transistors the other. We run every bench once at eight such crossings, outside CI, and record the result here. We also sweep the time that both enables stay low before channel A is enabled again, from 1 us to 1 ms.

The crossings are [[corner]] entries in `benches/crossings.toml`, which includes `signoff/lerbias.toml`, so CI's `make signoff` never picks them up.

| crossing | process | VDD (V) | temp (C) | res and cap |
|---|---|---|---|---|
| cold_high | ss | 1.98 | -40 | high |
| hot_low | ff | 1.62 | 85 | low |
| fast_cold | ff | 1.98 | -40 | low |
| slow_hot | ss | 1.62 | 85 | high |
| res_high_ff | ff | 1.8 | 27 | high |
| res_low_ss | ss | 1.8 | 27 | low |
| sf_cold | sf | 1.62 | -40 | nominal |
| fs_cold | fs | 1.62 | -40 | nominal |

Every figure below comes from the schematic netlists (xschem leaves, SPICE levels above, estimated wire loads). No layout was extracted for these runs. The benches, the netlists and `benches/measure.py` were those of commit 39603ce. The rows that the specification holds on the extracted channel (dnl, psrr, noise, buffer accuracy) are therefore shown on the schematic only, and the crossings must be run again once the channel is simulated from its extraction.

## Results at the crossings

Run: `make crossings`, started 2026-12-20 19:01 UTC, 12 min 38 s of wall time on 6 cores. Its first command is

```
signoff sim benches/crossings.toml reference startup enable whole match psrr noise stability settle \
  --corner cold_high,hot_low,fast_cold,slow_hot,res_high_ff,res_low_ss,sf_cold,fs_cold -j 6 --out build/crossings
```

and the full output is in `build/crossings.log`. The match bench ran its 20 fixed-seed mismatch samples at each crossing, and its rows show the worst sample. Every other bench ran nominal.

| figure | limit | cold_high | hot_low | fast_cold | slow_hot | res_high_ff | res_low_ss | sf_cold | fs_cold |
|---|---|---|---|---|---|---|---|---|---|
| iref (uA) | 5 to 20 | 7.41 | 13.48 | 10.19 | 9.81 | 8.62 | 12.14 | 8.30 | 8.41 |
| startup settle (us) | at most 20 | 12.83 | 10.30 | 10.95 | 12.13 | 11.19 | 11.51 | 14.39 | 12.62 |
| injector residue (nA) | at most 100 | below 0.001 | below 0.001 | below 0.001 | below 0.001 | below 0.001 | below 0.001 | below 0.001 | below 0.001 |
| off current (nA) | at most 100 | 1.03 | 10.83 | 1.06 | 2.31 | 1.32 | 1.01 | 0.84 | 0.82 |
| disabled gates (mV) | at most 5 | below 0.001 | below 0.001 | below 0.001 | below 0.001 | below 0.001 | below 0.001 | below 0.001 | below 0.001 |
| cross disturbance (mV) | at most 1 | 0.011 | 0.042 | 0.022 | 0.023 | 0.020 | 0.029 | 0.012 | 0.019 |
| lsb (mV) | 4.5 to 5.5 at tt only | 4.09 | 5.94 | 4.29 | 5.69 | 4.91 | 5.18 | 4.06 | 4.11 |
| gate tracking (mV) | at most 10 | 0.18 | 0.45 | 0.20 | 0.34 | 0.21 | 0.33 | 0.35 | 0.28 |
| buffer error (mV) | at most 10 at slow only | 0.18 | 0.45 | 0.20 | 0.34 | 0.21 | 0.33 | 0.35 | 0.28 |
| power (uW) | at most 300 at tt only | 155.6 | 231.4 | 214.3 | 168.2 | 165.2 | 230.7 | 141.7 | 143.7 |
| step mismatch, worst of 20 (%) | at most 2 | 1.72 | 0.87 | 1.27 | 1.15 | 1.18 | 1.20 | 1.73 | 1.27 |
| offset, worst of 20 (mV) | at most 10 | 2.06 | 2.09 | 1.91 | 2.13 | 1.91 | 2.02 | 2.24 | 1.98 |
| psrr at 1 MHz (dB) | at least 40 | 70.2 | 69.9 | 69.5 | 70.2 | 71.4 | 68.9 | 68.7 | 67.9 |
| noise (uVrms) | at most 60 | 6.9 | 10.7 | 9.1 | 8.1 | 7.2 | 10.5 | 7.9 | 8.0 |
| phase margin (deg) | at least 60 | 100.2 | 74.5 | 84.0 | 94.4 | 95.2 | 81.3 | 88.3 | 86.9 |
| gain margin (dB) | at least 6 | 9.7 | **-18.1** | 9.5 | 10.5 | 10.0 | 10.3 | 13.6 | 12.0 |
| overshoot (%) | at most 10 | 2.1 | 4.6 | 2.6 | 2.1 | 1.7 | 4.1 | 3.4 | 3.9 |
| gate settling (us) | at most 1500 | 1112.5 | 657.1 | 683.5 | 1072.6 | 1131.4 | 639.2 | 888.3 | 904.5 |

Buffer error equals gate tracking at every crossing, because no DC current flows through R_f into the LNA stub and the worst code of the eight is 0 or 63 at each crossing.

The target exits with an error, and the log lists three rows as missed:
- **buffer_gain_margin at hot_low, -18.1 dB against at least 6 dB.** We take this to be a reading error of the bench, not a loop that lacks margin. At hot_low and code 32 the loop gain's phase passes 180 degrees twice above its crossing: at 12.6 MHz with 10.2 dB of margin, and again near 890 MHz. At 890 MHz the test signal at the tap is 106 dB below its low-frequency level, and the closed-loop response there is parasitic feedthrough, so T = H/(1 - H) means nothing. The step responses at hot_low agree: the worst (code 0) overshoots once by 4.6% and settles in 255 ns. The stability bench in the working tree now stops its sweep at 100 MHz. We ran it again at the eight crossings (`signoff sim benches/crossings.toml stability --schematic --corner ... -j 6 --out build/crossings_stability`, 19:25 UTC, 29 s). The gain margin is then 9.7 dB at hot_low (10.1 dB at code 32) and 9.5 dB at worst (fast_cold, code 63), while the phase margin and overshoot are unchanged, and all three stability rows are met.
- **iref_typical at six crossings (13.48 uA at worst, hot_low, against 9 to 11 uA).** The specification holds this row at the typical corner only. `--corner` replaces every row's own corners, so the tt-only rows are judged at every crossing. The spread of 7.4 to 13.5 uA lies inside the 5 to 20 uA that holds at every corner.
- **lsb_typical at six crossings (4.06 to 5.94 mV against 4.5 to 5.5 mV).** This is also a tt-only row. The step follows the reference by design, and the spread stays inside the 3.6 to 6.5 mV that the architecture expects. The power and buffer accuracy rows are also judged at every crossing for the same reason, and are met.

No block stopped working at any crossing. Each bench printed its reference current, and the reference started in every run.

Figures closest to their limits:
- Step mismatch reaches 1.73% against 2% at sf_cold, and 1.72% at cold_high. Sample 10 is the worst at all eight crossings and stands about 3.5 sigma above the mean of its 20 samples (0.48%, sigma 0.36% at sf_cold). The error is already in the tap span (257.1 mV for channel A against 261.6 mV for channel B at sf_cold), so it comes from the channel currents or the string, not from the buffer. The figure is largest at the cold crossings and smallest at hot_low.
- Gate settling reaches 1131 us against 1500 us where R_f and C_f are both high (res_high_ff, cold_high, slow_hot). This is the filter's time constant.
- The supply-ramp start-up is slowest at sf_cold (14.39 us against 20 us). The core leaves zero current only at 8.9 us, near 1.44 V on the ramp, and is within 1% by 11 us. A 2% overshoot near 14 us sets the figure.
- The phase margin is lowest at hot_low (74.5 degrees at code 0) and res_low_ss (81.3 degrees), the two crossings with low resistance and capacitance.

## DNL at slow, fast and the crossings

Run: the second command of `make crossings`, which starts when the first has ended, with the output in the same log:

```
signoff sim benches/crossings.toml dnl --samples 0 \
  --corner slow,fast,cold_high,hot_low,fast_cold,slow_hot,res_high_ff,res_low_ss,sf_cold,fs_cold -j 6 --out build/crossings_dnl
```

The bench ran nominal, without mismatch, so it shows the switch tree and the buffer and not the string's matching. **The dnl bench failed at 9 of the 10 corners.** ngspice finished each run, but the measurement stopped with `measure dnl: code N is not held at T s` (for example `code 16 is not held at 5.085e-05 s` at slow). Only res_low_ss printed a figure.

| corner | bench result | DNL read from the run's data (LSB) | code read back, worst error (codes) |
|---|---|---|---|
| slow | failed, code 16 | 0.0050 | 0.0027 |
| fast | failed, code 16 | 0.0023 | 0.0018 |
| cold_high | failed, code 4 | 0.0045 | 0.0015 |
| hot_low | failed, code 2 | 0.0012 | 0.0022 |
| fast_cold | failed, code 16 | 0.0041 | 0.0034 |
| slow_hot | failed, code 32 | 0.0020 | 0.0011 |
| res_high_ff | failed, code 32 | 0.0009 | 0.0026 |
| res_low_ss | dnl_lsb = 0.0019 | 0.0019 | 0.0005 |
| sf_cold | failed, code 16 | 0.0025 | 0.0066 |
| fs_cold | failed, code 2 | 0.0065 | 0.0034 |

The limit is 0.5 LSB. The third column is not a bench figure. We read it by hand from each run's `dnl.dat` with the same levels and the same settling check as the bench, and with the code check left out. Every level had settled within 0.0032 LSB late in its dwell.

The failure is in the bench, not in the circuit. The bench reads the code back from the code pins, weighted and divided by VDD, and refuses a dwell whose code is more than 0.001 off. The pins are driven through 1 kOhm into a small gate capacitance, whose time constant is far below the 100 ns time step. The trapezoidal integration then leaves the pins alternating from one time point to the next for the whole dwell, so the code reads 15.9956, 16.0044, 15.9956 at slow. That is 7 mV of weighted pin voltage, while 0.001 of a code is only 1.6 to 2 mV. The buffer outputs move by about 2 uV with it, well below the 1% of an LSB that the settling check allows. The same check can trip at tt under mismatch in CI. Reading the code from the source side of the 1 kOhm resistors, allowing about 0.05 of a code, or running this deck with gear integration would each remove the failure. We have not changed the bench.

## Enable low time

`benches/startup.sp` ramps VDD over 10 us with both enables high, takes both enables low at 50 us and raises en_a alone t_low later. It stops 40 us after en_a rises. The default t_low of 20 us gives the events used in CI (en_a at 70 us, stop at 110 us). `signoff sim ... --at t_low=...` sets the parameter, because signoff puts its parameters after the deck's own and ngspice evaluates t_enable and t_stop from the last value.

Run: `make enable-sweep`, started 2026-12-20 19:14 UTC, 10 min 24 s of wall time on 6 cores:

```
signoff sim signoff/lerbias.toml startup --corner tt,slow,fast --at t_low=1u,3u,10u,30u,100u,300u,1m -j 6 --out build/enable_sweep
```

The output is in `build/enable_sweep.log`. The table gives the start after en_a rises, to 1% of the final reference current.

| t_low | tt (us) | slow (us) | fast (us) |
|---|---|---|---|
| 1 us | 2.56 | 2.48 | 3.39 |
| 3 us | 2.46 | 2.17 | 3.37 |
| 10 us | 3.67 | **4.73** | 3.33 |
| 30 us | 3.80 | 2.36 | 3.32 |
| 100 us | 3.82 | 2.30 | 3.30 |
| 300 us | 3.79 | 2.31 | 3.29 |
| 1 ms | 3.81 | 2.31 | 3.29 |
| supply-ramp start, every t_low | 11.45 | 14.53 | 9.19 |

The startup row takes the slower of the two starts, so its worst figure in the sweep is the supply-ramp start at slow, 14.53 us against 20 us, at every low time. The worst start from en_a is 4.73 us, at slow with 10 us low. Every run started and settled.

The low time hardly matters, because the clamps pull the reference current below 1% within a few tens of nanoseconds of the enables falling. Even 1 us low gives a full restart from zero current. The scatter of about 2 us comes from a second bump of 0.7 to 0.9% in the reference current, 4 to 6 us after en_a rises. It sits at the edge of the 1% band, so the figure jumps by about 2 us depending on whether it crosses. At slow it reaches 1.0087 with 10 us low and 1.0069 with 30 us low. The deck saves the reference current alone, so we have not traced the source of the bump.

## Not covered

- The channel was simulated from its schematic. The crossings need to be run again on the extracted channel.
- DNL under mismatch was not run at the crossings, and the nominal DNL run has no valid bench figure except at res_low_ss (see above).
- The aggressor bench does not exist yet and was not run.
