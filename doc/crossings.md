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

Every figure below comes from the whole circuit with three channels, with the drawn lerbias_core, lerbias_channel and lerbias_decap simulated from their extractions (Magic, capacitance only), and only the routes between them estimated. Except for the enable sweep, the circuit and benches are those of commit 3d75706, the circuit of the CI run: the reference with the NMOS cascode on MN2 (design review R33), the start-up that senses MN2's branch through a copy of its PMOS stack (R34), the fast-start bypass in every channel, the follower's input pair at 100/4 um (R42), every bench reading the core through `benches/probes.spice`, and the stability bench opening the follower at its inverting input.

## Results at the crossings

Run: `make crossings` on commit 3d75706, 2026-12-22 from 06:00 UTC, with 6 parallel runs on 8 cores while the fast bench at the crossings (last section) and two plot runs used 2 to 4 more. Its first command is

```
signoff sim benches/crossings.toml reference startup enable whole match psrr noise stability settle \
  --corner cold_high,hot_low,fast_cold,slow_hot,res_high_ff,res_low_ss,sf_cold,fs_cold -j 6 --out build/crossings
```

and the full output is in `build/crossings.log`. The match bench ran its 20 fixed-seed mismatch samples at each crossing, and its rows show the worst sample. Every other bench ran nominal. Every figure is the worst of the three channels, which agree to the printed digits wherever no mismatch is sampled.

| figure | limit | cold_high | hot_low | fast_cold | slow_hot | res_high_ff | res_low_ss | sf_cold | fs_cold |
|---|---|---|---|---|---|---|---|---|---|
| iref (uA) | 5 to 20 | 6.98 | 13.14 | 9.58 | 9.58 | 8.23 | 11.78 | 8.02 | 8.02 |
| startup, slowest of three starts (us) | at most 20 | 13.12 | 11.45 | 11.75 | 13.23 | 12.65 | 12.26 | 14.67 | 13.79 |
| start after en_a alone (us) |  | 3.65 | 4.49 | 4.06 | 4.81 | 4.78 | 4.07 | 3.19 | 4.81 |
| start after en_c alone (us) |  | 3.59 | 4.52 | 3.98 | 5.03 | 4.78 | 4.13 | 3.23 | 5.04 |
| injector residue (nA) | at most 100 | 0.0013 | 0.0013 | 0.0014 | 0.0013 | 0.0012 | 0.0012 | 0.0287 | 0.0009 |
| off current (nA) | at most 100 | 1.86 | 14.87 | 1.92 | 3.01 | 2.24 | 1.80 | 1.52 | 1.49 |
| disabled gates (mV) | at most 5 | 0.017 | 0.012 | 0.014 | 0.015 | 0.017 | 0.012 | 0.013 | 0.013 |
| cross disturbance (mV) | at most 1 | 0.025 | 0.085 | 0.047 | 0.054 | 0.045 | 0.061 | 0.027 | 0.042 |
| lsb (mV) | 4.5 to 5.5 at tt only | 3.86 | 5.80 | 4.03 | 5.56 | 4.69 | 5.03 | 3.92 | 3.92 |
| tap span (steps of I_ref x 491.3 Ohm) | 50 to 80, bench guard | 70.9 | 56.6 | 54.0 | 74.4 | 73.0 | 54.7 | 62.7 | 62.7 |
| gate tracking (mV) | at most 10 | 0.17 | 0.50 | 0.18 | 0.33 | 0.19 | 0.31 | 0.33 | 0.26 |
| buffer error (mV) | at most 10 at slow only | 0.17 | 0.50 | 0.18 | 0.33 | 0.20 | 0.31 | 0.33 | 0.26 |
| power, A and B on (uW) | at most 300 at tt only | 151.3 | 231.3 | 207.9 | 168.4 | 162.1 | 229.8 | 141.2 | 141.1 |
| power, all three on (uW) | at most 300 at tt only | 209.2 | 321.1 | 287.5 | 233.8 | 224.6 | 319.0 | 195.6 | 195.7 |
| step mismatch, worst pair of 20 samples (%) | at most 2 | 1.47 | 0.83 | 1.14 | 1.01 | 1.06 | 1.04 | 1.46 | 1.16 |
| offset, worst of 20 (mV) | at most 10 | 3.60 | 3.64 | 3.42 | 3.66 | 3.41 | 3.53 | 3.77 | 3.48 |
| psrr at 1 MHz (dB) | at least 40 | 69.2 | 66.7 | 66.5 | 69.4 | 70.2 | 66.0 | 67.0 | 66.5 |
| psrr_low, 1 kHz, codes 0, 32, 63 (dB) | at least 60 | 64.1 | 60.8 | 64.4 | 62.7 | 64.6 | 63.2 | 60.4 | 62.3 |
| psrr at 100 Hz, worst code (dB, printed) |  | 64.6 | 59.6 | 65.4 | 61.3 | 64.5 | 63.5 | 58.8 | 61.5 |
| noise (uVrms) | at most 60 | 6.7 | 10.3 | 8.7 | 7.8 | 7.0 | 10.1 | 7.6 | 7.6 |
| phase margin (deg) | at least 60 | 88.1 | 72.9 | 77.9 | 83.8 | 88.1 | 74.0 | 77.6 | 74.0 |
| gain margin (dB) | at least 6 | 11.2 | 11.8 | 11.0 | 11.9 | 10.8 | 12.2 | 13.0 | 13.9 |
| overshoot (%) | at most 10 | 0.5 | 1.2 | 1.0 | 1.5 | 0.4 | 2.0 | 2.0 | 2.2 |
| gate settling (us) | at most 1500 | 1163 | 681 | 720 | 1114 | 1174 | 672 | 928 | 949 |

No block stopped working at any crossing, the reference started in every run, and every operating point of the 160 match samples and of the whole bench was solved. Every row is met except three that are held at the typical corner only. `signoff sim --corner` judges every row at every corner it is given, so the log lists them as missed:
- iref_typical at six crossings (13.14 uA at worst, hot_low, against 9 to 11 uA). The spread of 6.98 to 13.14 uA lies inside the 5 to 20 uA that holds at every corner.
- lsb_typical at six crossings (3.86 to 5.80 mV against 4.5 to 5.5 mV). The step follows the reference by design.
- power_three at hot_low (321.1 uW) and res_low_ss (319.0 uW), against the 300 uW that the project holds at tt with all three channels on. The specification's power row, with two channels, reaches 231.3 uW at most.

`make crossings` reads those verdicts from the log and fails only on a run that gave no value.

Figures closest to their limits:
- psrr_low reaches 60.4 dB at sf_cold and 60.8 dB at hot_low against 60 dB, always at code 63. At 100 Hz, which is printed and not held, code 63 gives 58.8 dB at sf_cold and 59.6 dB at hot_low. Before the cascode on MN2 the 100 Hz figure was 34.5 to 35.8 dB at every crossing.
- Step mismatch, the worst of the three channel pairs, reaches 1.47% against 2% at cold_high and 1.46% at sf_cold.
- Gate settling reaches 1174 us against 1500 us where R_f and C_f are both high (res_high_ff, cold_high, slow_hot). This is the filter's time constant.
- The supply-ramp start-up is slowest at sf_cold (14.67 us against 20 us).
- The follower's phase margin is lowest at hot_low (72.9 degrees), then at res_low_ss and fs_cold (74.0 degrees), and its overshoot is largest at fs_cold (2.2%).
- The tap span is nearest its bound at fast_cold (54.0 steps against 50).

An earlier run of the same command, on the reference whose start-up sense was a quarter copy of MP2 alone against six pull-down devices (commit e854265, reference and mirror as schematic), lost the operating point in 13 of the 160 match samples at cold_high and fast_cold and in the whole bench at fast_cold. There the pull-down drew as much as the sense copy could give, so sense sat near its threshold. That start-up was replaced before this run (design failures, section Reference and mirror).

## The model at two crossings

Run: the third command of the same `make crossings` on 3d75706, `signoff sim benches/crossings.toml model --corner sf_cold,hot_low -j 2 --out build/crossings_model`. The model's parameters come from the leaf blocks simulated at the crossing, the reference block from the extracted core.

| figure | limit | sf_cold | hot_low |
|---|---|---|---|
| model_agreement (mV) | at most 2 | 0.0002 | 0.0013 |
| model_rejection (dB) | at most 3 | 0.167 | 0.188 |
| model_noise (%) | at most 20 | 0.158 | 0.161 |
| model step, channel A (mV) | | 3.922 | 5.799 |

## DNL at slow, fast and the crossings

Run: the second command of the same `make crossings` on 3d75706, with its output in the same log:

```
signoff sim benches/crossings.toml dnl --samples 0 \
  --corner slow,fast,cold_high,hot_low,fast_cold,slow_hot,res_high_ff,res_low_ss,sf_cold,fs_cold -j 6 --out build/crossings_dnl
```

The bench ran nominal, without mismatch, on all three channels, so it shows the switch tree and the buffer and not the string's matching (the dnl row's 20 mismatch samples run at tt in CI).

| corner | slow | fast | cold_high | hot_low | fast_cold | slow_hot | res_high_ff | res_low_ss | sf_cold | fs_cold |
|---|---|---|---|---|---|---|---|---|---|---|
| DNL (LSB, limit 0.5) | 0.0007 | 0.0019 | 0.0039 | 0.0021 | 0.0025 | 0.0008 | 0.0011 | 0.0014 | 0.0052 | 0.0012 |

An earlier run of the same command on the schematic failed at 9 of these 10 corners, in the bench rather than the circuit. The bench reads the code back from the code pins and refused a dwell more than 0.001 of a code off, while the trapezoidal integrator left the pins ringing by a few millivolts from one time point to the next. The check now allows 0.05 of a code, which still refuses a wrong code, and every corner gives a figure.

## Enable low time

`benches/startup.sp` ramps VDD over 10 us with every enable high and takes them all low at 40 us. It raises en_a alone t_low later and follows it for 25 us, takes every enable low again, and raises en_c alone t_low after that. The default t_low of 10 us gives the events used in CI. `signoff sim ... --at t_low=...` sets the parameter. Each start is read from the drop across R_s, to 1% of its final value.

Run: the command of `make enable-sweep` on commit b52eeff (the circuit and start-up of the CI run, the core extracted), 2026-12-21 from 16:09 UTC, with 2 parallel runs in place of 6 while the crossings used the rest. At 1 ms low the bench simulates about 2.1 ms of the circuit and takes about 40 minutes a run on the shared machine, so the fast corner and the slow corner's 1 ms point were started again in folders of their own (`build/enable_sweep_fast`, `build/enable_sweep_slow1m`) when the first run reached them too late:

```
signoff sim benches/enable_sweep.toml startup --corner tt,slow,fast --at t_low=1u,3u,10u,30u,100u,300u,1m -j 2 --out build/enable_sweep
signoff sim benches/enable_sweep.toml startup --corner fast --at t_low=1u,3u,10u,30u,100u,300u,1m -j 3 --out build/enable_sweep_fast
signoff sim benches/enable_sweep.toml startup --corner slow --at t_low=1m --out build/enable_sweep_slow1m
```

| t_low | en_a start, tt / slow / fast (us) | en_c start, tt / slow / fast (us) |
|---|---|---|
| 1 us | 4.47 / 3.29 / 4.94 | 4.34 / 3.34 / 4.93 |
| 3 us | 4.45 / 3.19 / 4.87 | 4.42 / 3.30 / 5.01 |
| 10 us | 4.61 / 3.31 / 4.98 | 4.49 / 3.34 / 5.02 |
| 30 us | 4.46 / 3.32 / 5.00 | 4.53 / 3.36 / 5.05 |
| 100 us | 4.52 / 3.36 / 4.98 | 4.62 / 3.33 / 4.97 |
| 300 us | 4.54 / 3.37 / 5.04 | 4.51 / 3.40 / 4.94 |
| 1 ms | 4.70 / 3.39 / not recorded | 4.69 / 3.39 / not recorded |
| supply-ramp start, every t_low | 12.37 / 14.86 / 10.25 | |

Every start that ran settled. The 1 ms point at fast was still running when this record was written, and is not recorded here; the 300 us points settled at every corner and the 1 ms points at tt and slow.

The startup row takes the slowest of the three starts, so its worst figure in the sweep is the supply-ramp start at slow, 14.86 us against 20 us, at every low time. The starts from an enable take 3.2 to 5.1 us at every low time and corner that ran, against 3.1 to 4.0 us with the earlier start-up, which sensed nbias (commit 21863f7). The restart is about a microsecond longer at tt and fast and unchanged at slow. We take that to come from the new sense, which waits for current through MN2's branch and its cascodes, but did not separate it.

The low time hardly matters, because the clamps pull the reference current below 1% within a few tens of nanoseconds of the enables falling, and even 1 us low gives a full restart from zero current. Channel C starts the reference alone as A does, so the start-up fires on a rise of any of the three enables.

## Fast-start mode and stability at the crossings

The fast bench ran at the eight crossings on commit 3d75706 beside the run above (`signoff sim benches/crossings.toml fast --corner` with the eight crossings and `-j 2`, into `build/crossings_fast`), and the stability and psrr figures below come from the `make crossings` run. The stability bench opens the follower at the gates of its inverting input and reads the loop by double injection; the closed-loop reading, T = H / (1 - H) from the test current into the string top, is printed beside it and is not held by any row. Every row was met, in both modes.

| crossing | fast_settle (us) | fast_exit_step (mV) | fast PM (deg) | fast GM (dB) | fast overshoot (%) | psrr (dB) | psrr_low (dB) | 100 Hz, printed (dB) | PM, normal (deg) | PM, closed-loop reading (deg, printed) |
|---|---|---|---|---|---|---|---|---|---|---|
| cold_high | 12.24 | 0.023 | 82.3 | 16.4 | 4.08 | 69.23 | 64.11 | 64.59 | 88.1 | 103.9 |
| hot_low | 6.86 | 0.055 | 72.2 | 17.9 | 6.27 | 66.72 | 60.78 | 59.60 | 72.9 | 85.2 |
| fast_cold | 8.52 | 0.027 | 75.5 | 16.6 | 5.59 | 66.48 | 64.45 | 65.35 | 77.9 | 92.0 |
| slow_hot | 11.45 | 0.030 | 77.3 | 17.6 | 5.40 | 69.42 | 62.71 | 61.30 | 83.8 | 101.4 |
| res_high_ff | 10.60 | 0.037 | 82.7 | 16.4 | 4.07 | 70.18 | 64.57 | 64.54 | 88.1 | 101.2 |
| res_low_ss | 8.63 | 0.040 | 71.0 | 18.2 | 7.08 | 66.03 | 63.16 | 63.47 | 74.0 | 90.3 |
| sf_cold | 11.11 | 0.042 | 73.7 | 18.5 | 6.42 | 66.97 | 60.44 | 58.80 | 77.6 | 94.7 |
| fs_cold | 11.49 | 0.027 | 70.7 | 19.7 | 7.07 | 66.48 | 62.25 | 61.49 | 74.0 | 93.1 |

The follower's phase margin is lowest at hot_low in normal mode (72.9 degrees) and at fs_cold with the fast pin high (70.7 degrees), against 60. psrr_low is closest to its limit at sf_cold (60.44 dB), and the fast-mode overshoot at res_low_ss and fs_cold (7.1 % against 10 %). The 100 Hz rejection at code 63, which no row holds, is below 60 dB at hot_low (59.60 dB) and sf_cold (58.80 dB).

## Not covered

- DNL under mismatch runs at tt only (the dnl row in CI), not at the crossings.
- The aggressor bench is not run at the crossings. It runs at tt in CI, and `make aggressor-corners` (three channels, tt, slow and fast) was not rerun with channel C.
- The enable low-time sweep is from commit b52eeff, before the fast-start bypass and the narrower input pair, and was not rerun.
