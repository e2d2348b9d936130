# Crossings and enable low time

CI judges lerbias at three corners: tt (1.8 V, 27 C), slow (ss, 1.62 V, -40 C, res and cap high) and fast (ff, 1.98 V, 85 C, res and cap low). The supply and temperature ranges of the specification also allow the crossings in between, where a process corner meets the other end of the supply or temperature range, or where the passives go one way and the transistors the other. We run every bench once at eight such crossings, outside CI, and record the result here. We also sweep the time that every enable stays low before channel A, and then channel C, is enabled again, from 1 us to 1 ms.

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

Every figure below comes from the whole circuit with three channels, the drawn lerbias_channel simulated from its extraction (Magic, capacitance only) and the reference, the mirror, the routes and the decoupling capacitors at the channel ends from their schematics. The circuit and benches are those of the CI run on commit 7755ab3: three channels, the idac output units and the reference's PMOS pair at 49/9.8, and every bench reading the reference through `benches/probes.spice`.

## Results at the crossings

Run: `make crossings` on d964228 (the circuit and benches of 7755ab3), 2026-12-21 from 10:06 to 10:48 UTC, with 6 parallel runs on 8 cores while other simulations (the datasheet plots and the enable sweep) used up to 6 more. Its first command is

```
signoff sim benches/crossings.toml reference startup enable whole match psrr noise stability settle \
  --corner cold_high,hot_low,fast_cold,slow_hot,res_high_ff,res_low_ss,sf_cold,fs_cold -j 6 --out build/crossings
```

and the full output is in `build/crossings.log`. The match bench ran its 20 fixed-seed mismatch samples at each crossing, and its rows show the worst sample. Every other bench ran nominal. Every figure is the worst of the three channels, which agree to the printed digits wherever no mismatch is sampled.

| figure | limit | cold_high | hot_low | fast_cold | slow_hot | res_high_ff | res_low_ss | sf_cold | fs_cold |
|---|---|---|---|---|---|---|---|---|---|
| iref (uA) | 5 to 20 | 7.40 | 13.47 | 10.19 | 9.81 | 8.62 | 12.14 | 8.30 | 8.41 |
| startup, slowest of three starts (us) | at most 20 | 13.18 | 10.89 | 11.43 | 12.97 | 11.89 | 12.16 | 14.84 | 13.13 |
| start after en_a alone (us) |  | 2.26 | 3.70 | 2.47 | 3.85 | 3.74 | 3.00 | 3.16 | 3.36 |
| start after en_c alone (us) |  | 2.23 | 3.72 | 2.49 | 3.88 | 3.86 | 3.00 | 3.20 | 3.37 |
| injector residue (nA) | at most 100 | 0.0013 | 0.0013 | 0.0014 | 0.0013 | 0.0012 | 0.0012 | 0.072 | 0.0009 |
| off current (nA) | at most 100 | 1.73 | 15.57 | 1.79 | 3.95 | 2.13 | 1.69 | 1.42 | 1.38 |
| disabled gates (mV) | at most 5 | below 0.001 | below 0.001 | below 0.001 | below 0.001 | below 0.001 | below 0.001 | below 0.001 | below 0.001 |
| cross disturbance (mV) | at most 1 | 0.024 | 0.085 | 0.046 | 0.052 | 0.044 | 0.059 | 0.026 | 0.042 |
| lsb (mV) | 4.5 to 5.5 at tt only | 4.09 | 5.94 | 4.29 | 5.69 | 4.91 | 5.18 | 4.06 | 4.11 |
| tap span (steps of I_ref x 491.3 Ohm) | 50 to 80, bench guard | 70.9 | 56.6 | 54.0 | 74.4 | 73.0 | 54.7 | 62.7 | 62.7 |
| gate tracking (mV) | at most 10 | 0.17 | 0.44 | 0.19 | 0.33 | 0.20 | 0.31 | 0.34 | 0.27 |
| buffer error (mV) | at most 10 at slow only | 0.17 | 0.44 | 0.19 | 0.33 | 0.20 | 0.31 | 0.34 | 0.27 |
| power, A and B on (uW) | at most 300 at tt only | 155.5 | 231.5 | 214.4 | 168.1 | 165.3 | 230.7 | 141.5 | 143.9 |
| power, all three on (uW) | at most 300 at tt only | 217.0 | **323.8** | 299.3 | 235.2 | 230.9 | **322.6** | 197.9 | 201.1 |
| step mismatch, worst pair of 20 samples (%) | at most 2 | 1.28 | 0.63 | 0.92 | 0.77 | 0.83 | 0.79 | 1.29 | 1.01 |
| offset, worst of 20 (mV) | at most 10 | 2.15 | 2.09 | 1.90 | 2.11 | 1.90 | 2.01 | 2.18 | 1.97 |
| psrr at 1 MHz (dB) | at least 40 | 70.1 | 68.4 | 68.2 | 69.8 | 71.0 | 67.8 | 68.1 | 66.8 |
| psrr at 100 Hz, code 63 (dB, printed) |  | 35.4 | 35.4 | 35.5 | 35.3 | 35.8 | 35.4 | 34.5 | 35.0 |
| noise (uVrms) | at most 60 | 6.7 | 10.3 | 8.8 | 7.8 | 7.0 | 10.1 | 7.7 | 7.7 |
| phase margin (deg) | at least 60 | 95.0 | 71.5 | 79.4 | 90.2 | 91.5 | 76.1 | 83.3 | 81.5 |
| gain margin (dB) | at least 6 | 10.0 | 9.5 | 9.4 | 10.6 | 10.2 | 9.8 | 12.4 | 11.4 |
| overshoot (%) | at most 10 | 1.7 | 4.6 | 2.0 | 1.6 | 1.4 | 4.4 | 2.9 | 4.2 |
| gate settling (us) | at most 1500 | 1152 | 685 | 713 | 1111 | 1167 | 669 | 923 | 943 |

No block stopped working at any crossing, and the reference started in every run. Every row is met except three that are held at the typical corner only. `signoff sim --corner` judges every row at every corner it is given, so the log lists them as missed:
- iref_typical at six crossings (13.47 uA at worst, hot_low, against 9 to 11 uA). The spread of 7.4 to 13.5 uA lies inside the 5 to 20 uA that holds at every corner.
- lsb_typical at six crossings (4.06 to 5.94 mV against 4.5 to 5.5 mV). The step follows the reference by design.
- power_three at hot_low (323.8 uW) and res_low_ss (322.6 uW), against the 300 uW that the project holds at tt with all three channels on. Low resistance gives the most current there. The specification's power row, with two channels, reaches 231.5 uW at most.

`make crossings` reads those verdicts from the log and fails only on a run that gave no value.

Figures closest to their limits:
- Step mismatch, now the worst of the three channel pairs, reaches 1.29% against 2% at sf_cold and 1.28% at cold_high. Before the idac output units were enlarged, one pair gave 1.69% and 1.68% there (commit c189d9b), and three pairs 1.52% at sf_cold.
- Gate settling reaches 1167 us against 1500 us where R_f and C_f are both high (res_high_ff, cold_high, slow_hot). This is the filter's time constant.
- The supply-ramp start-up is slowest at sf_cold (14.84 us against 20 us), 0.5 us slower than with two channels.
- The follower is weakest at hot_low and res_low_ss: 71.5 degrees of phase margin and 4.6% overshoot at hot_low, as with two channels.
- The tap span is nearest its bound at fast_cold (54.0 steps against 50).
- Rejection at 100 Hz and code 63 is 34.5 to 35.8 dB at every crossing. It is printed, not a row, and follows the reference current's supply sensitivity.

## The model at two crossings

Run: the third command of the same `make crossings`, `signoff sim benches/crossings.toml model --corner sf_cold,hot_low -j 2 --out build/crossings_model`. The model's parameters come from the leaf blocks simulated at the crossing.

| figure | limit | sf_cold | hot_low |
|---|---|---|---|
| model_agreement (mV) | at most 2 | 0.0193 | 0.0039 |
| model_rejection (dB) | at most 3 | 0.299 | 0.310 |
| model_noise (%) | at most 20 | 0.157 | 0.163 |
| model step, channel A (mV) | | 4.055 | 5.945 |

## DNL at slow, fast and the crossings

Run: the second command of the same `make crossings` on d964228, with its output in the same log:

```
signoff sim benches/crossings.toml dnl --samples 0 \
  --corner slow,fast,cold_high,hot_low,fast_cold,slow_hot,res_high_ff,res_low_ss,sf_cold,fs_cold -j 6 --out build/crossings_dnl
```

The bench ran nominal, without mismatch, on all three channels, so it shows the switch tree and the buffer and not the string's matching (the dnl row's 20 mismatch samples run at tt in CI).

| corner | slow | fast | cold_high | hot_low | fast_cold | slow_hot | res_high_ff | res_low_ss | sf_cold | fs_cold |
|---|---|---|---|---|---|---|---|---|---|---|
| DNL (LSB, limit 0.5) | 0.0007 | 0.0009 | 0.0041 | 0.0008 | 0.0017 | 0.0008 | 0.0006 | 0.0007 | 0.0039 | 0.0008 |

An earlier run of the same command on the schematic failed at 9 of these 10 corners, in the bench rather than the circuit. The bench reads the code back from the code pins and refused a dwell more than 0.001 of a code off, while the trapezoidal integrator left the pins ringing by a few millivolts from one time point to the next. The check now allows 0.05 of a code, which still refuses a wrong code, and every corner gives a figure.

## Enable low time

`benches/startup.sp` ramps VDD over 10 us with every enable high and takes them all low at 40 us. It raises en_a alone t_low later and follows it for 25 us, takes every enable low again, and raises en_c alone t_low after that. The default t_low of 10 us gives the events used in CI. The sweep below ran on an earlier version of the bench that took the enables low at 50 us and followed each start for 40 us (commit 21863f7). The shorter run of commit 570ea03 gives the same ramp starts (12.03, 15.02 and 9.70 us at tt, slow and fast) and starts from en_a and en_c within 0.04 us of the old default. `signoff sim ... --at t_low=...` sets the parameter. Each start is read from the drop across R_s, to 1% of its final value.

Run: the command of `make enable-sweep` on commit 21863f7 (the circuit and start-up bench of the CI run), 2026-12-21 from 09:04 UTC, with 4 parallel runs on 8 cores while other simulations used the rest. At 1 ms low the bench simulates about 2.1 ms of the three-channel circuit, and those three runs passed signoff's 30 minutes on the shared machine. They were rerun from 10:17 to 10:56 UTC from `benches/enable_sweep.toml`, which doubles the time-outs and which `make enable-sweep` now uses:

```
signoff sim signoff/lerbias.toml startup --corner tt,slow,fast --at t_low=1u,3u,10u,30u,100u,300u,1m -j 4 --out build/enable_sweep
signoff sim benches/enable_sweep.toml startup --corner tt,slow,fast --at t_low=1m -j 3 --out build/enable_sweep_1m
```

The outputs are in `build/enable_sweep.log` and `build/enable_sweep_1m.log`.

| t_low | en_a start, tt / slow / fast (us) | en_c start, tt / slow / fast (us) |
|---|---|---|
| 1 us | 3.34 / 3.18 / 4.03 | 3.24 / 3.28 / 3.93 |
| 3 us | 3.19 / 3.08 / 3.99 | 3.23 / 3.25 / 3.91 |
| 10 us | 3.21 / 3.23 / 3.96 | 3.28 / 3.22 / 3.93 |
| 30 us | 3.27 / 3.28 / 3.95 | 3.27 / 3.20 / 3.92 |
| 100 us | 3.27 / 3.25 / 3.95 | 3.23 / 3.25 / 3.93 |
| 300 us | 3.27 / 3.21 / 3.95 | 3.31 / 3.25 / 3.92 |
| 1 ms | 3.24 / 3.21 / 3.95 | 3.28 / 3.22 / 3.93 |
| supply-ramp start, every t_low | 12.03 / 15.02 / 9.70 | |

The startup row takes the slowest of the three starts, so its worst figure in the sweep is the supply-ramp start at slow, 15.02 us against 20 us, at every low time. The starts from an enable now take 3.1 to 4.0 us at every low time and corner. The earlier record (commit c1939f1, two channels) read the start on a mirror output line and gave 2.2 to 5.7 us, with a scatter from a bump in that line's current 4 to 6 us after en_a rose. Read at R_s, that scatter is gone, which suggests that the bump was in the output line rather than in the core. It was not traced further.

The low time hardly matters, because the clamps pull the reference current below 1% within a few tens of nanoseconds of the enables falling, and even 1 us low gives a full restart from zero current. Channel C starts the reference alone as A does, so the start-up fires on a rise of any of the three enables.

## Not covered

- DNL under mismatch runs at tt only (the dnl row in CI), not at the crossings.
- The aggressor bench is not run at the crossings. It runs at tt in CI, and `make aggressor-corners` (three channels, tt, slow and fast) was not rerun with channel C.
