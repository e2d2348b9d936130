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

Every figure below comes from the whole circuit with the drawn lerbias_channel simulated from its extraction (Magic, capacitance only) and the reference, the mirror, the routes and the decoupling capacitors at the channel ends from their schematics. The sources were those of commit c189d9b: the channel redrawn with stacked MIM for C_f and C_c and antenna diodes on the code lines, the decoupling capacitors in the top level, the benches' guards against a dead operating point, and the psrr bench with its high logic pins following VDD.

## Results at the crossings

Run: `make crossings` on c189d9b, 2026-12-21 from 04:39 to 05:06 UTC, with 6 parallel runs on 8 cores while another simulation used 3 of them. Its first command is

```
signoff sim benches/crossings.toml reference startup enable whole match psrr noise stability settle \
  --corner cold_high,hot_low,fast_cold,slow_hot,res_high_ff,res_low_ss,sf_cold,fs_cold -j 6 --out build/crossings
```

and the full output is in `build/crossings.log`. The match bench ran its 20 fixed-seed mismatch samples at each crossing, and its rows show the worst sample. Every other bench ran nominal.

| figure | limit | cold_high | hot_low | fast_cold | slow_hot | res_high_ff | res_low_ss | sf_cold | fs_cold |
|---|---|---|---|---|---|---|---|---|---|
| iref (uA) | 5 to 20 | 7.41 | 13.48 | 10.19 | 9.81 | 8.62 | 12.14 | 8.30 | 8.41 |
| startup settle (us) | at most 20 | 12.82 | 10.30 | 10.94 | 12.13 | 11.18 | 11.51 | 14.35 | 12.61 |
| injector residue (nA) | at most 100 | below 0.001 | below 0.001 | below 0.001 | below 0.001 | below 0.001 | below 0.001 | below 0.001 | below 0.001 |
| off current (nA) | at most 100 | 1.17 | 11.35 | 1.21 | 2.82 | 1.46 | 1.15 | 0.96 | 0.94 |
| disabled gates (mV) | at most 5 | below 0.001 | below 0.001 | below 0.001 | below 0.001 | below 0.001 | below 0.001 | below 0.001 | below 0.001 |
| cross disturbance (mV) | at most 1 | 0.010 | 0.040 | 0.021 | 0.022 | 0.019 | 0.027 | 0.011 | 0.019 |
| lsb (mV) | 4.5 to 5.5 at tt only | 4.09 | 5.94 | 4.29 | 5.69 | 4.91 | 5.18 | 4.06 | 4.11 |
| tap span (steps of I_ref x 491.3 Ohm) | 50 to 80, bench guard | 70.9 | 56.6 | 53.9 | 74.3 | 73.0 | 54.7 | 62.7 | 62.7 |
| gate tracking (mV) | at most 10 | 0.17 | 0.44 | 0.19 | 0.33 | 0.20 | 0.31 | 0.34 | 0.27 |
| buffer error (mV) | at most 10 at slow only | 0.17 | 0.44 | 0.19 | 0.33 | 0.20 | 0.31 | 0.34 | 0.27 |
| power (uW) | at most 300 at tt only | 155.6 | 231.3 | 214.3 | 168.2 | 165.1 | 230.8 | 141.6 | 143.7 |
| step mismatch, worst of 20 (%) | at most 2 | 1.68 | 0.84 | 1.23 | 1.12 | 1.14 | 1.16 | 1.69 | 1.22 |
| offset, worst of 20 (mV) | at most 10 | 2.62 | 2.53 | 2.40 | 2.65 | 2.39 | 2.50 | 2.82 | 2.47 |
| psrr at 1 MHz (dB) | at least 40 | 70.2 | 68.6 | 68.4 | 70.0 | 71.1 | 68.0 | 68.2 | 67.0 |
| noise (uVrms) | at most 60 | 6.7 | 10.3 | 8.8 | 7.9 | 7.0 | 10.1 | 7.7 | 7.8 |
| phase margin (deg) | at least 60 | 95.1 | 71.4 | 79.4 | 90.3 | 91.4 | 76.1 | 83.3 | 81.5 |
| gain margin (dB) | at least 6 | 10.0 | 9.5 | 9.4 | 10.6 | 10.2 | 9.8 | 12.3 | 11.4 |
| overshoot (%) | at most 10 | 1.7 | 4.6 | 2.0 | 1.6 | 1.4 | 4.3 | 2.9 | 4.2 |
| gate settling (us) | at most 1500 | 1153 | 686 | 714 | 1112 | 1168 | 670 | 923 | 943 |

No block stopped working at any crossing, and the reference started in every run. Every row is met except two that the specification holds at the typical corner only. `signoff sim --corner` judges every row at every corner it is given, so the log lists them as missed:
- iref_typical at six crossings (13.48 uA at worst, hot_low, against 9 to 11 uA). The spread of 7.4 to 13.5 uA lies inside the 5 to 20 uA that holds at every corner.
- lsb_typical at six crossings (4.06 to 5.94 mV against 4.5 to 5.5 mV). The step follows the reference by design.

`make crossings` reads those verdicts from the log and fails only on a run that gave no value.

Figures closest to their limits:
- Step mismatch reaches 1.69% against 2% at sf_cold and 1.68% at cold_high. The error is already in the tap span, so it comes from the channel currents or the string, not from the buffer.
- Gate settling reaches 1168 us against 1500 us where R_f and C_f are both high (res_high_ff, cold_high, slow_hot). This is the filter's time constant.
- The supply-ramp start-up is slowest at sf_cold (14.35 us against 20 us).
- The follower is weakest at hot_low and res_low_ss, where resistance and capacitance are low: 71.4 degrees of phase margin and 4.6% overshoot at hot_low. The run before the redraw (commit bb605f3, single MIM with C_c over the input pair) gave 66.1 degrees and 7.7% there, so moving C_c off the pair took about 5 degrees of parasitic loading away.
- The tap span, which the whole bench now refuses outside 50 to 80 steps, is nearest its bound at fast_cold (53.9 steps).

The previous record of this run, on commit bb605f3 before the decoupling capacitors and the redraw, met the same rows. psrr fell by 0.7 to 1.3 dB since then. The redrawn filter accounts for nearly all of it (70.9 to 69.5 dB at tt, `signoff sim` of psrr alone), while the high logic pins following VDD moved it by less than 0.05 dB.

## DNL at slow, fast and the crossings

Run: the second command of the same `make crossings` on c189d9b, with its output in the same log:

```
signoff sim benches/crossings.toml dnl --samples 0 \
  --corner slow,fast,cold_high,hot_low,fast_cold,slow_hot,res_high_ff,res_low_ss,sf_cold,fs_cold -j 6 --out build/crossings_dnl
```

The bench ran nominal, without mismatch, so it shows the switch tree and the buffer and not the string's matching (the dnl row's 20 mismatch samples run at tt in CI).

| corner | slow | fast | cold_high | hot_low | fast_cold | slow_hot | res_high_ff | res_low_ss | sf_cold | fs_cold |
|---|---|---|---|---|---|---|---|---|---|---|
| DNL (LSB, limit 0.5) | 0.0007 | 0.0009 | 0.0041 | 0.0008 | 0.0017 | 0.0008 | 0.0006 | 0.0007 | 0.0039 | 0.0008 |

An earlier run of the same command on the schematic failed at 9 of these 10 corners, in the bench rather than the circuit. The bench reads the code back from the code pins and refused a dwell more than 0.001 of a code off, while the trapezoidal integrator left the pins ringing by a few millivolts from one time point to the next. The check now allows 0.05 of a code, which still refuses a wrong code, and every corner gives a figure.

## Enable low time

`benches/startup.sp` ramps VDD over 10 us with both enables high, takes both enables low at 50 us and raises en_a alone t_low later. It stops 40 us after en_a rises. The default t_low of 20 us gives the events used in CI (en_a at 70 us, stop at 110 us). `signoff sim ... --at t_low=...` sets the parameter.

Run: `make enable-sweep` on commit c1939f1 (the circuit of c189d9b), 2026-12-21 from 05:10 to 05:30 UTC, with 6 parallel runs on 8 cores while another simulation used up to 3 of them, with the extracted channel:

```
signoff sim signoff/lerbias.toml startup --corner tt,slow,fast --at t_low=1u,3u,10u,30u,100u,300u,1m -j 6 --out build/enable_sweep
```

The output is in `build/enable_sweep.log`. The table gives the start after en_a rises, to 1% of the final reference current.

| t_low | tt (us) | slow (us) | fast (us) |
|---|---|---|---|
| 1 us | 2.62 | 2.28 | 3.37 |
| 3 us | 2.42 | 2.20 | 3.35 |
| 10 us | 3.67 | 2.33 | 3.35 |
| 30 us | 3.78 | 2.33 | 3.34 |
| 100 us | 3.78 | **5.73** | 3.32 |
| 300 us | 3.79 | 2.34 | 3.32 |
| 1 ms | 3.78 | 2.35 | 3.32 |
| supply-ramp start, every t_low | 11.45 | 14.60 | 9.19 |

The startup row takes the slower of the two starts, so its worst figure in the sweep is the supply-ramp start at slow, 14.60 us against 20 us, at every low time. The worst start from en_a is 5.73 us, at slow with 100 us low. Every run started and settled. The earlier record on commit bb605f3, before the decoupling capacitors and the redraw, gave the same figures within 0.2 us, except that its slow outlier (5.67 us) fell at 300 us low.

The low time hardly matters, because the clamps pull the reference current below 1% within a few tens of nanoseconds of the enables falling. Even 1 us low gives a full restart from zero current. The scatter of about 2 us comes from a second bump of 0.7 to 0.9% in the reference current, 4 to 6 us after en_a rises, which sits at the edge of the 1% band. The deck saves the reference current alone, so its source has not been traced.

## Not covered

- DNL under mismatch runs at tt only (the dnl row in CI), not at the crossings.
- The aggressor bench is not run at the crossings. It runs at tt in CI and at tt, slow and fast in `make aggressor-corners`.
