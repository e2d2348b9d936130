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

Every figure below comes from the whole circuit with three channels, with the drawn lerbias_core, lerbias_channel and lerbias_decap simulated from their extractions (Magic, capacitance only), and only the routes between them estimated. The circuit and benches are those of the CI run on commit b52eeff: the reference with the NMOS cascode on MN2 (design review R33), the start-up that senses MN2's branch through a copy of its PMOS stack (R34), and every bench reading the core through `benches/probes.spice`.

## Results at the crossings

Run: `make crossings` on commit b52eeff, 2026-12-21 from 16:08 UTC, with 6 parallel runs on 8 cores while the enable sweep below used 2 more. Its first command is

```
signoff sim benches/crossings.toml reference startup enable whole match psrr noise stability settle \
  --corner cold_high,hot_low,fast_cold,slow_hot,res_high_ff,res_low_ss,sf_cold,fs_cold -j 6 --out build/crossings
```

and the full output is in `build/crossings.log`. The match bench ran its 20 fixed-seed mismatch samples at each crossing, and its rows show the worst sample. Every other bench ran nominal. Every figure is the worst of the three channels, which agree to the printed digits wherever no mismatch is sampled.

| figure | limit | cold_high | hot_low | fast_cold | slow_hot | res_high_ff | res_low_ss | sf_cold | fs_cold |
|---|---|---|---|---|---|---|---|---|---|
| iref (uA) | 5 to 20 | 6.98 | 13.14 | 9.58 | 9.58 | 8.23 | 11.78 | 8.02 | 8.02 |
| startup, slowest of three starts (us) | at most 20 | 13.12 | 11.45 | 11.75 | 13.22 | 12.54 | 12.26 | 14.67 | 13.79 |
| start after en_a alone (us) |  | 3.60 | 4.49 | 4.05 | 4.92 | 4.79 | 4.07 | 3.18 | 4.87 |
| start after en_c alone (us) |  | 3.59 | 4.52 | 3.94 | 5.01 | 4.78 | 4.14 | 3.19 | 4.94 |
| injector residue (nA) | at most 100 | 0.0013 | 0.0013 | 0.0014 | 0.0013 | 0.0012 | 0.0012 | 0.0148 | 0.0009 |
| off current (nA) | at most 100 | 1.83 | 15.31 | 1.89 | 3.44 | 2.22 | 1.78 | 1.50 | 1.47 |
| disabled gates (mV) | at most 5 | below 0.001 | below 0.001 | below 0.001 | below 0.001 | below 0.001 | below 0.001 | below 0.001 | below 0.001 |
| cross disturbance (mV) | at most 1 | 0.025 | 0.085 | 0.047 | 0.054 | 0.045 | 0.061 | 0.027 | 0.042 |
| lsb (mV) | 4.5 to 5.5 at tt only | 3.86 | 5.80 | 4.03 | 5.56 | 4.69 | 5.03 | 3.92 | 3.92 |
| tap span (steps of I_ref x 491.3 Ohm) | 50 to 80, bench guard | 70.9 | 56.6 | 54.0 | 74.4 | 73.0 | 54.7 | 62.7 | 62.7 |
| gate tracking (mV) | at most 10 | 0.16 | 0.43 | 0.18 | 0.33 | 0.19 | 0.30 | 0.33 | 0.26 |
| buffer error (mV) | at most 10 at slow only | 0.16 | 0.43 | 0.18 | 0.33 | 0.19 | 0.30 | 0.33 | 0.26 |
| power, A and B on (uW) | at most 300 at tt only | 151.4 | 231.5 | 208.1 | 168.5 | 162.2 | 230.0 | 141.3 | 141.3 |
| power, all three on (uW) | at most 300 at tt only | 209.4 | 321.5 | 287.8 | 234.1 | 224.8 | 319.2 | 195.8 | 195.9 |
| step mismatch, worst pair of 20 samples (%) | at most 2 | 1.31 | 0.65 | 0.95 | 0.84 | 0.87 | 0.87 | 1.31 | 0.95 |
| offset, worst of 20 (mV) | at most 10 | 2.03 | 1.98 | 1.86 | 2.08 | 1.84 | 1.95 | 2.21 | 1.92 |
| psrr at 1 MHz (dB) | at least 40 | 69.5 | 68.1 | 67.7 | 69.5 | 70.6 | 67.3 | 67.7 | 66.4 |
| psrr_low, 1 kHz, codes 0, 32, 63 (dB) | at least 60 | 64.9 | 61.1 | 65.1 | 63.3 | 65.4 | 63.7 | 60.7 | 62.7 |
| psrr at 100 Hz, worst code (dB, printed) |  | 64.7 | 59.7 | 65.4 | 61.3 | 64.7 | 63.5 | 58.8 | 61.5 |
| noise (uVrms) | at most 60 | 6.7 | 10.2 | 8.7 | 7.8 | 7.0 | 10.1 | 7.6 | 7.6 |
| phase margin (deg) | at least 60 | 92.5 | 70.5 | 77.3 | 89.1 | 89.6 | 74.8 | 81.8 | 79.6 |
| gain margin (dB) | at least 6 | 10.9 | 9.6 | 10.0 | 10.9 | 10.9 | 10.1 | 12.8 | 11.8 |
| overshoot (%) | at most 10 | 1.8 | 4.4 | 2.1 | 1.6 | 1.4 | 4.8 | 3.0 | 4.8 |
| gate settling (us) | at most 1500 | 1163 | 684 | 720 | 1115 | 1174 | 672 | 928 | 949 |

No block stopped working at any crossing, the reference started in every run, and every operating point of the 160 match samples and of the whole bench was solved. Every row is met except three that are held at the typical corner only. `signoff sim --corner` judges every row at every corner it is given, so the log lists them as missed:
- iref_typical at six crossings (13.14 uA at worst, hot_low, against 9 to 11 uA). The spread of 6.98 to 13.14 uA lies inside the 5 to 20 uA that holds at every corner.
- lsb_typical at six crossings (3.86 to 5.80 mV against 4.5 to 5.5 mV). The step follows the reference by design.
- power_three at hot_low (321.5 uW) and res_low_ss (319.2 uW), against the 300 uW that the project holds at tt with all three channels on. The specification's power row, with two channels, reaches 231.5 uW at most.

`make crossings` reads those verdicts from the log and fails only on a run that gave no value.

Figures closest to their limits:
- psrr_low, the new row, reaches 60.7 dB at sf_cold and 61.1 dB at hot_low against 60 dB, always at code 63. At 100 Hz, which is printed and not held, code 63 gives 58.8 dB at sf_cold and 59.7 dB at hot_low. Before the cascode on MN2 the 100 Hz figure was 34.5 to 35.8 dB at every crossing.
- Step mismatch, the worst of the three channel pairs, reaches 1.31% against 2% at sf_cold and cold_high.
- Gate settling reaches 1174 us against 1500 us where R_f and C_f are both high (res_high_ff, cold_high, slow_hot). This is the filter's time constant.
- The supply-ramp start-up is slowest at sf_cold (14.67 us against 20 us).
- The follower is weakest at hot_low and res_low_ss: 70.5 degrees of phase margin at hot_low and 4.8% overshoot at res_low_ss.
- The tap span is nearest its bound at fast_cold (54.0 steps against 50).

An earlier run of the same command, on the reference whose start-up sense was a quarter copy of MP2 alone against six pull-down devices (commit e854265, reference and mirror as schematic), lost the operating point in 13 of the 160 match samples at cold_high and fast_cold and in the whole bench at fast_cold. There the pull-down drew as much as the sense copy could give, so sense sat near its threshold. That start-up was replaced before this run (design failures, section Reference and mirror).

## The model at two crossings

Run: the third command of the same `make crossings` on b52eeff, `signoff sim benches/crossings.toml model --corner sf_cold,hot_low -j 2 --out build/crossings_model`. The model's parameters come from the leaf blocks simulated at the crossing, the reference block from the extracted core.

| figure | limit | sf_cold | hot_low |
|---|---|---|---|
| model_agreement (mV) | at most 2 | 0.0002 | 0.0013 |
| model_rejection (dB) | at most 3 | 0.228 | 0.158 |
| model_noise (%) | at most 20 | 0.158 | 0.162 |
| model step, channel A (mV) | | 3.922 | 5.798 |

## DNL at slow, fast and the crossings

Run: the second command of the same `make crossings` on b52eeff, with its output in the same log:

```
signoff sim benches/crossings.toml dnl --samples 0 \
  --corner slow,fast,cold_high,hot_low,fast_cold,slow_hot,res_high_ff,res_low_ss,sf_cold,fs_cold -j 6 --out build/crossings_dnl
```

The bench ran nominal, without mismatch, on all three channels, so it shows the switch tree and the buffer and not the string's matching (the dnl row's 20 mismatch samples run at tt in CI).

| corner | slow | fast | cold_high | hot_low | fast_cold | slow_hot | res_high_ff | res_low_ss | sf_cold | fs_cold |
|---|---|---|---|---|---|---|---|---|---|---|
| DNL (LSB, limit 0.5) | 0.0007 | 0.0009 | 0.0041 | 0.0008 | 0.0017 | 0.0007 | 0.0007 | 0.0007 | 0.0041 | 0.0011 |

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

## Fast-start mode at the crossings

After the fast-start bypass was added, the fast, stability and psrr benches were run again at the eight crossings on commit cb8ff05 (the core, channels with the bypass, and decoupling extracted; `signoff sim benches/crossings.toml psrr fast stability --corner` with the eight crossings and `-j 2`, outside CI, 2026-12-21 from 19:47 UTC while a clean-clone CI run shared the machine). Every fast row was met, and the rejection rows with every fast pin low stayed met. The other benches were not rerun with the bypass.

| crossing | fast_settle (us) | fast_exit_step (mV) | fast PM (deg) | fast GM (dB) | fast overshoot (%) | psrr (dB) | psrr_low (dB) | 100 Hz, printed (dB) | PM, normal (deg) |
|---|---|---|---|---|---|---|---|---|---|
| cold_high | 12.42 | 0.021 | 89.5 | 15.7 | 6.17 | 68.79 | 64.19 | 64.56 | 92.3 |
| hot_low | 6.91 | 0.053 | 78.4 | 15.2 | 7.98 | 66.58 | 60.78 | 59.59 | 70.2 |
| fast_cold | 8.52 | 0.023 | 80.8 | 15.2 | 7.97 | 66.38 | 64.47 | 65.29 | 77.1 |
| slow_hot | 11.50 | 0.034 | 88.8 | 15.9 | 6.57 | 68.72 | 62.67 | 61.24 | 88.9 |
| res_high_ff | 10.66 | 0.043 | 88.5 | 16.0 | 5.84 | 69.79 | 64.66 | 64.53 | 89.4 |
| res_low_ss | 8.69 | 0.038 | 80.4 | 15.4 | 8.30 | 65.83 | 63.12 | 63.41 | 74.5 |
| sf_cold | 11.19 | 0.041 | 82.7 | 17.6 | 8.84 | 66.56 | 60.37 | 58.69 | 81.6 |
| fs_cold | 11.56 | 0.032 | 81.6 | 16.9 | 8.76 | 65.60 | 62.20 | 61.41 | 79.4 |

psrr_low is closest to its limit at sf_cold (60.37 dB, 60.7 dB before the bypass), and the fast-mode overshoot at sf_cold (8.84 % against 10 %). The 100 Hz rejection at code 63, which no row holds, is below 60 dB at hot_low (59.59 dB) and sf_cold (58.69 dB), as it was before the bypass (59.7 and 58.8 dB).

## Not covered

- DNL under mismatch runs at tt only (the dnl row in CI), not at the crossings.
- The aggressor bench is not run at the crossings. It runs at tt in CI, and `make aggressor-corners` (three channels, tt, slow and fast) was not rerun with channel C.
- The crossings tables above the fast-start section are from commit b52eeff, before the bypass. With the bypass only the psrr, fast and stability benches were rerun at the crossings; the reference, startup, enable, whole, match, noise, settle, DNL and model runs were not.
