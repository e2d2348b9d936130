# lerbias datasheet

lerbias sets the gate bias of up to three gain stages of a wideband receiver LNA on SKY130. A beta-multiplier reference with a res_high_po R_s makes about 10 uA, and wide-swing cascoded PMOS mirrors carry it as a current to each stage. There it flows through a 64-unit res_high_po string stacked on a diode-connected nfet_01v8 replica of the LNA device. Code 0 therefore sits at the replica's V_GS, which follows the LNA device's threshold over process and temperature, and every code adds one step of about 5 mV. A two-stage Miller follower copies the selected tap, and a 4 MOhm res_high_po resistor with a 40 pF MIM capacitor (pole near 1 kHz) filters it into the LNA's gate-feed resistor.

    gate(code) = V_GS,replica(I_DAC) + code x I_DAC x R_unit + V_os,buffer

Each figure below names its source: the extraction (the drawn lerbias_core, every lerbias_channel and every lerbias_decap simulated from their Magic extractions, capacitance only, with estimated loads on the routes between them), an earlier run whose reference and mirror were schematic (named where it is used), or the Python model in `model/`, whose parameters come from simulations of the leaf blocks alone at each corner (the extracted core, and the replica, the DAC, the buffer, the filter and the fast-start bypass cut from the extracted channel).

The runs behind this sheet:

| run | what it gives | made by |
|---|---|---|
| CI | every row, at tt, slow and fast, 20 mismatch samples at tt for the sampled rows, and the model's settling beside the transistors' (`python3 -m model.report settle` on the run's folder) | `.ci/run` on a clean clone of commit 451a5df, 2026-12-22 |
| fast | the fast-start pictures: the enable timing and settling in both modes at tt | `signoff sim doc/plots/plots.toml settle fast --samples 0 --corner tt` on commit 3d75706 (the circuit of the CI run, core, channels and decoupling extracted), into `build/plots/nominal/` |
| spectra | rejection and noise against frequency at mid code | `signoff sim doc/plots/plots.toml psrr_sweep noise_density --corner tt,slow,fast` (the spectra step of `make plots`) on commit 3d75706, the circuit of the CI run, into `build/plots/spectra/` |
| stability | the follower's loop gain against frequency | `signoff sim doc/plots/plots.toml stability --corner tt,slow,fast` (the stability step of `make plots`) on commit 3d75706, the circuit of the CI run, into `build/plots/stability/` |
| plots | gate against code, DNL, settling, step against temperature, LNA stub current and gm | `make plots` on commit fe9b43d, the reference before R33 with the reference and mirror as schematic, into `build/plots/`; the step-against-temperature sweep rerun on commit f3f250d after its deck gained channel C |
| model | the model's linearity, rejection and noise records and noise breakdown | `make model-report` on commit 1bccf3c, the reference before R33, into `build/model/` |
| aggressor | the aggressor bench with both channels and the coupling run at tt, slow and fast, and its picture | `make aggressor-corners` on commit f6ca21f (tt, fast) and its slow run alone on commit 9719809, into `build/aggressor_corners/`, with two channels |

The reference was changed after the plots and the model records were made: MN2's branch gained an NMOS cascode and the cascode-bias diodes grew from L 4 to L 6 (design review R33), which moved I_ref at tt from 10.04 to 9.66 uA and the step from 5.016 to 4.826 mV. Only the rejection and noise spectra, the fast-start pictures and the loop gain were rerun on the present circuit, whose follower input pair is also narrower (100/4 um, Follower stability). The gate, step, temperature, LNA, linearity, settling and model tables below come from the earlier circuit, with the reference and mirror as schematic, and say so. The aggressor table and picture come from the two-channel circuit before the third stage, and were not rerun: `make aggressor-corners` with three channels takes about 20 minutes per transient at tt. The CI run's aggressor figure is from the present circuit.

## Pins

| pin | direction | description |
|---|---|---|
| VDD | supply | 1.62 to 1.98 V, shared with digital logic |
| VSS | supply | the LNA's local ground; every gate bias is referred to it |
| en_a, en_b, en_c | input | channel enables, 1.8 V CMOS, static. The reference and mirror run while any of them is high |
| fast_a, fast_b, fast_c | input | fast-start, 1.8 V CMOS, static between events. While high, the channel's R_f is bypassed. Hold high for 40 us after the channel's enable rises or its code changes, then low |
| code_a[5:0], code_b[5:0], code_c[5:0] | input | 6-bit binary codes, static, no clock |
| gate_a, gate_b, gate_c | output | gate bias into the LNA's own gate-feed resistor (DC, no load current), pulled to VSS while the channel is disabled |

A chip with two gain stages ties en_c low, and gate_c then sits at VSS.

| enables | reference and mirror | a channel whose enable is high | a channel whose enable is low |
|---|---|---|---|
| all three low | off, 16 nA at most at the tt, slow and fast corners | | gate at VSS |
| one or more high | on; the start-up fires on every rise of the enables' OR | biased | gate at VSS, no current |

Each fast pin acts on its own channel. A disabled channel keeps its gate at VSS whatever its fast pin does, and with the fast pin low every figure of this sheet other than the fast-start section is that of the normal mode. A chip that does not use the mode ties the fast pins low.

| en | fast | channel |
|---|---|---|
| low | low or high | gate at VSS, no current |
| high | low | normal mode: the gate follows the buffer output through R_f C_f (about 160 us at tt) |
| high | high | fast mode: the gate follows the buffer output through the bypass, 8.6 to 12.8 kOhm over the corners and codes (9.7 kOhm at tt), with C_f about 0.4 us at tt |

## Operating conditions

| parameter | min | typ | max | unit |
|---|---|---|---|---|
| VDD | 1.62 | 1.8 | 1.98 | V |
| temperature | -40 | 27 | 85 | C |
| gate pin load | LNA gate-feed resistor into a MOS gate, no DC current | | | |
| supply ramp | | 10 | | us |

The corners of every table are tt (1.8 V, 27 C), slow (ss, 1.62 V, -40 C, high resistance and capacitance) and fast (ff, 1.98 V, 85 C, low resistance and capacitance).

## Rows

Every row of the specification and every row of our own, from the CI run. The worst value is over the three corners, or over the 20 mismatch samples for the sampled rows. Every row is read on all three channels, also where the locked row's text says "both channels". Every figure comes from simulation of the extracted core, channels and decoupling cells, except the three model rows, which compare the model with that circuit, and the rows on one cell alone (channel_accuracy, core_iref, core_spread, decap_ibias, decap_idac). signoff words aggressor_disturb as met on the schematic. Its deck also simulates the kit's sky130_fd_sc_hd counter and pin cells from their SPICE netlists, which are not extracted here, and we take that to be the reason.

| row | limit | tt | worst | netlists |
|---|---|---|---|---|
| iref (uA) | 5 to 20 | 9.657 | 6.978 | extracted core, channels and decoupling |
| iref_typical (uA) | 9 to 11, at tt | 9.657 | 9.657 | extracted core, channels and decoupling |
| startup (us) | at most 20 | 12.37 | 14.86 | extracted core, channels and decoupling |
| dnl (LSB) | at most 0.5, 20 mismatch samples at tt | 0.03867 | 0.03867 | extracted core, channels and decoupling |
| psrr (dB) | at least 40 | 67.91 | 67.18 | extracted core, channels and decoupling |
| psrr_stretch (dB) | at least 50, stretch | 67.91 | 67.18 | extracted core, channels and decoupling |
| noise (uVrms) | at most 60 | 8.367 | 10.25 | extracted core, channels and decoupling |
| buffer_accuracy (mV) | at most 10, at slow |  | 0.2914 | extracted core, channels and decoupling |
| power (uW), A and B on, C off | at most 300, at tt | 189.3 | 189.3 | extracted core, channels and decoupling |
| lsb_typical (mV) | 4.5 to 5.5, at tt | 4.826 | 4.826 | extracted core, channels and decoupling |
| gate_tracking (mV) | at most 10 | 0.2413 | 0.3592 | extracted core, channels and decoupling |
| buffer_phase_margin (deg) | at least 60 | 81.82 | 77.41 | extracted core, channels and decoupling |
| model_agreement (mV) | at most 2 | 0.04397 | 0.04397 | model from leaf blocks against the extracted core, channels and decoupling |
| aggressor_disturb (uV) | at most 60, at tt | 1.695 | 1.695 | extracted core, channels and decoupling, kit schematics of the counter and pin cells |
| fast_settle (us), fast pin high for 40 us | at most 50 | 9.794 | 13.43 | extracted core, channels and decoupling |
| fast_exit_step (mV) | at most 0.5 | 0.02951 | 0.0434 | extracted core, channels and decoupling |
| fast_phase_margin (deg) | at least 60 | 77.9 | 72.45 | extracted core, channels and decoupling |
| fast_gain_margin (dB) | at least 6 | 17.1 | 16.49 | extracted core, channels and decoupling |
| fast_overshoot (%) | at most 10 | 5.054 | 6.738 | extracted core, channels and decoupling |
| injector_residue (nA) | at most 100 | 0.001189 | 0.001696 | extracted core, channels and decoupling |
| power_three (uW), all three on | at most 300, at tt | 262.6 | 262.6 | extracted core, channels and decoupling |
| psrr_low (dB), 1 kHz, codes 0, 32, 63 | at least 60 | 63.98 | 61.61 | extracted core, channels and decoupling |
| off_current (nA) | at most 100 | 1.875 | 15.29 | extracted core, channels and decoupling |
| off_gate (mV) | at most 5 | 0.01445 | 0.01445 | extracted core, channels and decoupling |
| cross_disturb (mV) | at most 1 | 0.05147 | 0.08587 | extracted core, channels and decoupling |
| buffer_gain_margin (dB) | at least 6 | 11.36 | 10.55 | extracted core, channels and decoupling |
| buffer_overshoot (%) | at most 10 | 0.8842 | 2.565 | extracted core, channels and decoupling |
| gate_settle (us) | at most 1500 | 908.1 | 1167.3 | extracted core, channels and decoupling |
| step_mismatch (%), worst of three pairs | at most 2, 20 mismatch samples at tt | 1.053 | 1.053 | extracted core, channels and decoupling |
| buffer_offset (mV) | at most 10, 20 mismatch samples at tt | 3.461 | 3.461 | extracted core, channels and decoupling |
| model_rejection (dB) | at most 3 | 0.1397 | 0.2652 | model from leaf blocks against the extracted core, channels and decoupling |
| model_noise (%) | at most 20 | 0.1549 | 0.1701 | model from leaf blocks against the extracted core, channels and decoupling |
| channel_accuracy (mV) | at most 10 | 0.2505 | 0.3917 | extracted channel alone |
| core_iref (uA) | 5 to 20 | 9.657 | 6.977 | extracted core alone |
| core_spread (%) | at most 1 | 0.01356 | 0.1605 | extracted core alone |
| decap_ibias (pF) | at least 9.5 | 11.87 | 10.55 | extracted decoupling cell alone |
| decap_idac (pF) | at least 4.75 | 5.932 | 5.271 | extracted decoupling cell alone |

psrr_stretch is a stretch row and gates nothing. iref_typical, lsb_typical, power, power_three and aggressor_disturb are held at tt only, and buffer_accuracy at slow only. The power row keeps the specification's case, channels A and B at mid code with C disabled.

## Gate bias and step

![gate voltage and step against code](plots/gate.png)

The gate rises linearly with the code from the replica's V_GS. The step is I_DAC x R_unit, where R_unit is one string unit (about 500 Ohm) and I_DAC the mirrored reference current. R_unit/R_s is a ratio of like res_high_po resistors, so the step is the reference's drop across R_s scaled by about 1/16.3, and it does not follow the sheet resistance. The replica tracks the LNA device's threshold, so code 0 moves with process and temperature by the same amount as the LNA device's V_GS at that current density.

| figure (extracted channel, nominal) | tt | slow | fast |
|---|---|---|---|
| gate at code 0 (V) | 0.5360 | 0.6254 | 0.4553 |
| gate at code 32 (V) | 0.6966 | 0.7535 | 0.6481 |
| gate at code 63 (V) | 0.8520 | 0.8777 | 0.8349 |
| step, mean over 63 codes (mV) | 5.016 | 4.004 | 6.026 |
| single steps, least to largest (mV) | 5.013 to 5.019 | 4.001 to 4.007 | 6.021 to 6.030 |

These come from the dnl staircase run nominal in `make plots` on commit fe9b43d, before the reference's cascode, with the reference and mirror as schematic (held buffer outputs, which equal the gate pins at DC because the gate draws no current). Channels A, B and C agree to the printed digits. In the CI run the step at tt is 4.826 mV (lsb_typical), because I_ref fell from 10.04 to 9.657 uA with the cascode on MN2. The Python model predicts the gate at the eight codes of the whole bench from its leaf blocks within 0.044, 0.0019 and 0.0023 mV at tt, slow and fast (CI run), against the 2 mV of model_agreement.

## Step against temperature

![step and reference drop against temperature](plots/step_temperature.png)

The step follows the reference, so it is 4.0 mV at slow, 5.0 mV at tt and 6.0 mV at fast. Most of that spread is temperature, not process. At 27 C the three process corners give 4.89 to 5.20 mV, while the sign-off corners, at -40, 27 and 85 C, give 4.00 to 6.03 mV.

| T (C) | tt step (mV) | tt I_ref (uA) | tt I_ref R_s (mV) | slow step (mV) | fast step (mV) |
|---|---|---|---|---|---|
| -40 | 4.127 | 8.445 | 66.9 | 4.004 | 4.287 |
| 0 | 4.648 | 9.395 | 75.7 | 4.521 | 4.819 |
| 27 | 5.016 | 10.038 | 81.8 | 4.885 | 5.195 |
| 50 | 5.336 | 10.577 | 87.3 | 5.201 | 5.521 |
| 85 | 5.829 | 11.371 | 95.7 | 5.689 | 6.026 |

Here each process corner keeps its own supply and passives, and only the temperature is swept (step_temperature bench, schematic reference and mirror with the extracted channel, rerun on commit f3f250d after the deck gained channel C). The three channels give the same step to the printed digits. The step is the drop I_ref R_s divided by 16.3 within 1% over the whole sweep.

Why it moves:
- In a beta multiplier the drop across R_s is n U_T ln K in weak inversion, proportional to absolute temperature, and scales as 1/(u Cox R_s) in strong inversion. The core (K = 8) is sized in moderate inversion, with I R_s of 67 to 99 mV, which is 1.45 to 1.66 times U_T ln 8. The diode device's gm/I_D is about 0.6 of its weak-inversion value.
- Across process at 27 C, R_s moves by 31% (7.0 to 9.2 kOhm) but the drop only by 6% (79.6 to 84.6 mV). The strong-inversion law would have moved it with R_s, so the core sits much nearer the weak-inversion law.
- Across temperature the drop rises as T^0.82 to T^0.85 (absolute temperature) at every process corner, a little flatter than proportional to absolute temperature. As the core warms it moves further toward weak inversion (the ratio of the drop to U_T ln 8 falls from 1.60 to 1.49 at tt). We have not separated the mechanism behind the exponent below 1.

This is the intended behaviour of the design. The step is the overdrive that each code adds to the LNA device, and the drain current and gm that result at each corner are given below. We have not run a temperature sweep of the LNA stage's gm.

## LNA stage current and gm

![LNA stub drain current and gm against code](plots/lna.png)

The LNA stub of the benches is a 10 kOhm res_high_po gate-feed resistor into an nfet_01v8 of W = 100 um and L = 0.15 um, whose drain sits on its own 1.8 V supply. gm is taken as the change of drain current between adjacent codes over the change of gate voltage (lna_sweep bench, operating points at every code of channel A, `make plots`).

| code | tt I_D (uA) | tt gm (mS) | slow I_D (uA) | slow gm (mS) | fast I_D (uA) | fast gm (mS) |
|---|---|---|---|---|---|---|
| 0 | 29.7 | 0.68 | 20.8 | 0.61 | 49.6 | 0.96 |
| 32 | 662 | 10.6 | 463 | 9.2 | 1129 | 15.0 |
| 63 | 4282 | 35.5 | 2959 | 31.0 | 6852 | 43.7 |

At code 0 the stage is in weak inversion. It draws about three times the replica's 10 uA scaled to 100 um, which we put down to drain-induced barrier lowering at L = 0.15 um (the stage's drain sits at 1.8 V, the replica's at its own V_GS). That cause was not separated in simulation. The code range covers the stage from 30 uA to about 4.3 mA at tt.

## Linearity

![DNL against code](plots/dnl.png)

The string has no trim, so the code is the only adjustment. DNL is read from a staircase through all 64 codes at the three buffer outputs, each code held until it has settled to 1% of an LSB.

| figure | value | source |
|---|---|---|
| worst DNL, 20 mismatch samples at tt | 0.035 LSB (channel C, code 56) | extracted channel, CI run and `make plots` |
| worst DNL, nominal, tt / slow / fast | 0.0006 / 0.0007 / 0.0009 LSB | extracted channel, `make plots` |
| worst INL, nominal, tt / slow / fast | 0.0013 / 0.0006 / 0.0044 LSB | model, `make model-report` |
| expected DNL sigma from unit mismatch | 0.010 LSB (tt) | model, from the kit's res_high_po mismatch coefficients |
| expected INL sigma at mid string | 0.040 LSB (tt) | model |

The nominal DNL of about 0.001 LSB is at the resolution of the staircase's settling check. The kit gives res_high_po no voltage coefficient, so the model's small INL comes from the buffer offset, which varies with the input level. The mismatch spread is about 0.03 LSB per code (3 sigma), which agrees with the model's expected sigma of 0.010 LSB.

## Supply rejection

![supply rejection from 1 kHz to 100 MHz](plots/psrr.png)

Supply rejection is taken from VDD to each gate pin, with the core on the same supply and the high logic pins (the enables and the high code bits) following VDD.

| frequency | tt | slow | fast | source |
|---|---|---|---|---|
| 1 kHz, mid code | 65.4 dB | 63.2 dB | 66.3 dB | extraction, CI (psrr bench at code 32) |
| 1 kHz, worst of codes 0, 32 and 63 | 64.0 dB | 61.6 dB | 64.9 dB | extraction, CI (psrr_low row, at least 60 dB) |
| 1 MHz, mid code | 67.9 dB | 67.5 dB | 67.2 dB | extraction, CI (psrr row, at least 40 dB) |
| 100 MHz, mid code | 78.1 dB | 78.6 dB | 77.6 dB | extraction, psrr_sweep (spectra run) |

Below about 20 kHz the gate follows the string current's own supply sensitivity and the buffer's, and the R_f C_f pole has not yet started to help. Tap k moves by the current error times (k R_unit + 1/gm_replica), so the rejection at low frequency falls with the code. MN2's drain is held by an NMOS cascode, and I_ref moves by 0.08, 0.15 and 0.06 %/V at tt, slow and fast (the model's reference block, outputs at their operating voltages, the enables on the supply), against 4.6 %/V before the cascode. The psrr bench reads every enabled gate at codes 0, 32 and 63 (CI run, the three gates within 0.03 dB):

| code | 100 Hz, tt / slow / fast (dB) | 1 kHz, tt / slow / fast (dB) |
|---|---|---|
| 0 | 69.2 / 64.7 / 70.6 | 67.1 / 65.0 / 67.8 |
| 32 | 66.4 / 62.1 / 67.9 | 65.4 / 63.2 / 66.3 |
| 63 | 64.3 / 60.1 / 65.9 | 64.0 / 61.6 / 64.9 |

psrr_low holds the 1 kHz column to 60 dB at every corner, and the crossings give at least 60.44 dB (sf_cold, `doc/crossings.md`). At 100 Hz, which no row holds, code 63 gives 60.1 dB at slow and as little as 58.8 dB at the crossings (sf_cold). When the fast-start bypass was added, open, it took 0.5 to 0.7 dB at 1 kHz and 0.4 to 1.5 dB at 1 MHz, through MSP's overlap and junctions to VDD. The terms behind the lower 100 Hz figure were not separated. The model predicts the rejection from its leaf blocks, the filter with the open bypass across it, within 0.27 dB at 1 kHz and 1 MHz (model_rejection). Near the follower's crossing the rejection rises to a peak of 78 to 84 dB between 2.5 and 4.5 MHz, falls to 70 to 72 dB near 10 MHz and then settles at about 78 dB at 100 MHz. We take that floor to be the open bypass: the current that VDD couples through MSP's junctions and overlap into the switch's inner node has no path but RB into C_f, so the gate sees VDD as through about 5 fF against 40 pF (the ratio that 78 dB gives), whatever RB is. The terms were not separated. Before the bypass the rejection reached about 90 dB at 100 MHz. A switch PMOS in its own n-well tied to its source (the buffer output) instead of VDD would remove the junction part; it was simulated on the schematic (1.4 dB better at 1 MHz and 0.4 dB at 1 kHz at slow) but not drawn.

## Noise

![noise density at the gate pin](plots/noise.png)

Noise is estimated by .noise at mid code on the three gate pins from 1 kHz to 10 MHz, with the real reference and mirror. ngspice's devices are silent in transient, so this is a small-signal estimate.

| figure | tt | slow | fast | source |
|---|---|---|---|---|
| integrated, 1 kHz to 10 MHz (uVrms) | 8.37 | 6.68 | 10.25 | extraction, CI (noise row, at most 60), fast pins low |
| density at 1 kHz (nV/rtHz) | 244 | 205 | 279 | extraction, noise_density (spectra run) |

The model splits the total by source at mid code, from its leaf blocks (`make model-report` on commit 1bccf3c, before the reference's cascode, model figures):

| source | tt | slow | fast |
|---|---|---|---|
| R_f and the LNA stub through the filter | 6.87 | 5.38 | 8.50 |
| reference and mirror current through the string | 3.82 | 3.24 | 4.65 |
| string, replica and switch tree | 2.87 | 2.41 | 3.33 |
| buffer | 0.80 | 0.68 | 0.95 |
| buffer bias current | 0.01 | 0.01 | 0.01 |
| total (uVrms) | 8.41 | 6.76 | 10.29 |

The model's total lies within 0.17% of the transistors' at every corner (model_noise, CI run).

The filter resistor sets the floor. The reference and mirror arrive with a gain that grows with the code, as dI (code R_unit + 1/gm_replica).

## Follower stability

The follower is a two-stage Miller amplifier: an nfet_01v8_lvt input pair (W 100, L 4 each) on a pfet_01v8_lvt mirror load, a pfet_01v8_lvt common-source output stage with a 15 uA sink, and C_c of 5 pF (two stacked MIM squares) behind a res_high_po nulling resistor. Its output drives R_f, or the bypass while the fast pin is high, and its own inverting input. That input's gate capacitance is the largest load at the crossing, which is why the pair is no wider than 100 um.

The stability bench opens the loop at the gates of the inverting input, in a copy of the extracted channel, and reads it by double injection (README, Benches). A loop gain taken from the closed-loop response reads 12 to 21 degrees more, because a signal that enters at the tap moves the pair's tail and bootstraps those gates.

![loop gain of the follower at codes 0, 32 and 63](plots/loop_gain.png)

| figure | tt | slow | fast | source |
|---|---|---|---|---|
| phase margin, worst of codes 0, 32 and 63 (deg) | 81.8 | 78.5 | 77.4 | CI, stability bench |
| gain margin (dB) | 11.4 | 13.9 | 10.6 | CI, stability bench |
| overshoot after a 0.5 uA step into the string top, codes 0 and 63 (%) | 0.88 | 2.57 | 0.81 | CI, stability bench |
| phase margin, fast pin high (deg) | 77.9 | 72.4 | 76.6 | CI, stability bench |
| gain margin, fast pin high (dB) | 17.1 | 19.4 | 16.5 | CI, stability bench |
| overshoot, fast pin high (%) | 5.1 | 6.7 | 5.2 | CI, stability bench |

At the eight crossings of `doc/crossings.md` the phase margin is at least 72.9 degrees (hot_low), and at least 70.7 degrees with the fast pin high (fs_cold).

## Settling

![gate settling after power-up and code steps](plots/settle.png)

The gate pin settles through R_f C_f (about 160 us at tt). The settle bench powers up at code 0 from a 10 us supply ramp, steps to code 63 at 2 ms and back to code 0 at 4 ms, and reads the time until the gate stays within half an LSB of its final value.

| event | tt | slow | fast | source |
|---|---|---|---|---|
| power-up to code 0 (us) | 903 | 1160 | 682 | extracted channel, `make plots` |
| code 0 to 63 (us) | 819 | 982 | 664 | extracted channel, `make plots` |
| code 63 to 0 (us) | 821 | 989 | 663 | extracted channel, `make plots` |

The gate_settle row (at most 1500 us) holds the worst of the three at every corner in CI. The reference itself starts within 15 us of the supply ramp (startup row), so the filter sets the settling. In normal mode a code change must therefore be allowed about 1 ms before the LNA is used at the new bias. The fast-start mode below shortens this to tens of microseconds.

### Fast-start mode

While a channel's fast pin is high, lerbias_bypass closes a complementary low-threshold switch (MSN nfet_01v8_lvt W 6 L 0.15, MSP pfet_01v8_lvt W 12 L 0.35) in series with a 10 kOhm res_high_po resistor across R_f. The gate then follows the buffer output with a time constant near 0.4 us. The resistor, not the switch, sets that time constant, and it keeps C_f off the buffer output above about 400 kHz, so the follower still drives a resistive load at its crossing. The controller raises the fast pin with the channel's enable or its code change and holds it high for 40 us, then takes it low. The gate is then within half an LSB, and the fast pin's fall moves it by under a tenth of an LSB. The buffer's output stage is unchanged, and a full-scale fall slews at about 0.375 V/us (15 uA into 40 pF) before the RC tail.

![enable, fast pin and gate at the enable event](plots/fast_timing.png)

![settling after full-scale code steps in both modes](plots/fast_settle.png)

| figure | tt | slow | fast | source |
|---|---|---|---|---|
| hold time of the fast pin (us) | 40 | 40 | 40 | the fast bench's timing, and the fast_settle row's condition |
| settling after the enable at code 63, reference off before (us) | 9.79 | 13.43 | 6.58 | CI, fast bench |
| the same, model (us) | 9.48 | 12.55 | 6.31 | CI, model bench |
| settling after code 0 to 63 (us) | 2.00 | 2.95 | 1.58 | CI, fast bench |
| the same, model (us) | 2.02 | 2.94 | 1.58 | CI, model bench |
| settling after code 63 to 0 (us) | 2.10 | 3.72 | 1.52 | CI, fast bench |
| the same, model (us) | 2.15 | 2.67 | 1.70 | CI, model bench |
| gate's move when the fast pin falls, worst event (mV) | 0.030 | 0.041 | 0.043 | CI, fast bench |
| bypass resistance, switch and RB, codes 0 / 63 (kOhm) | 9.67 / 9.80 | 10.76 / 12.78 | 8.59 / 8.64 | CI, model bench's bypass leaf |
| VDD current, three channels at code 63, every fast pin high / low (uA) | 147.03 / 147.03 | 105.55 / 105.54 | 200.80 / 200.79 | CI, fast bench |

The same events in normal mode take 820 / 979 / 664 us (code 0 to 63) and 816 / 998 / 662 us (code 63 to 0) at tt / slow / fast in the settle bench, and the model gives 820 / 981 / 664 us for both. The enable event is the slowest in fast mode because it holds the reference's start-up (12 to 15 us from the enable, startup row). The model follows that start-up through the core leaf's own transient and the buffer's bias node, and it leaves out the follower's large-signal recovery, which is why it reads 0.72 of the transistors' time for the fall at slow: the output stage must first be turned off through the Miller capacitor, and the gate undershoots by about 18 LSB before it recovers. At fast it reads 1.12 times the transistors' fall, which was not separated. The fast pin draws no static current (the VDD currents above agree within 10 nA). At the crossings of process, supply, temperature and passives the fast rows were met with fast_settle at most 12.2 us, fast_overshoot at most 7.1 % (res_low_ss) and a fast-mode phase margin of at least 70.7 degrees (`doc/crossings.md`).

## Digital aggressor

![LNA stub gate error of both copies on the grid and with bus coupling](plots/aggressor.png)

The reference sits in a quiet corner, about 1 mm from the LNA, and the supply grid between the two places carries the LNA's own current and the return current of digital logic. The aggressor bench builds that case twice. Each copy has a reference place (VDD_ref, VSS_ref) and an LNA place (VDD_lna, VSS_lna), each joined to the pads by one metal4 strap per rail, 20 um wide and 1000 um long (2.35 Ohm at the kit's typical 0.047 Ohm/sq), behind 1 Ohm pads. A 6-bit counter of the kit's transistor-level sky130_fd_sc_hd cells toggles at 50 MHz at the LNA place, and a sky130_fd_sc_hd__conb_1 tie cell there drives the code and enable pins at mid code. The LNA stub's source is on VSS_lna.

- In the product, the reference and mirror sit at the reference place, and channel A sits at the LNA, fed over the current routes with its decoupling.
- In the alternative that the specification describes, the whole channel sits beside the reference, and its gate pin is wired to the LNA stub over the same 200 Ohm and 0.2 pF route.

One counter runs on the product's grid, and its supply current is copied into the alternative's grid, so both copies carry the same aggressor current. The figure is the stub's gate pin against VSS_lna, taken as an error against the same copy with every pad and strap at 1 uOhm. It is read at the operating point (static), as a mean and a peak over the last counter turn of a 3 us run, and as the buffer output's mean over that window, where the pin settles once the 1 ms filter has followed. The largest of the four is the copy's error. Bus coupling (10 fF from a bus bit to each end of each route) runs separately on ideal grids, so that wire coupling is not taken for the mechanism.

| figure (uV) | tt, CI | tt | slow | fast |
|---|---|---|---|---|
| product: static error | -0.90 | -18.0 | -14.7 | -27.4 |
| product: settled error | -0.96 | -18.5 | -15.1 | -27.9 |
| product: error (aggressor_disturb) | 1.68 | 18.5 | 15.1 | 28.0 |
| alternative: static error | -1195 | -2739 | -1928 | -4656 |
| alternative: error, the peak | 2699 | 4195 | 2692 | 6861 |
| ratio of the errors | 1606 | 227 | 179 | 245 |
| ground difference between the places, window mean | 1447 / 1239 (product / alternative) | 3270 | 2300 | 5510 |
| product with bus coupling, settled (channel A / B) | not run | 29.5 / 31.8 | 37.9 / 29.3 | 44.5 / 30.0 |
| alternative with bus coupling, peak at the pin | not run | 8000 | 5800 | 10200 |

The first column is the CI run with channel A alone in each copy, on the extracted core, channels and decoupling. The product's static error fell from -9.67 uV before the reference's cascode to -0.98 uV (-0.90 uV with the fast-start bypass, whose peak error over the counter turn rose from 1.47 to 1.68 uV), which we take to come from the cascoded reference following the sag of its own supply far less; that was not separated. The other three columns come from `make aggressor-corners` on the earlier, two-channel circuit, with both channels in each copy (so twice the stub current in the grid), tt and fast on commit f6ca21f and slow rerun alone on commit 9719809 with a longer run limit, which changed nothing else. Channels A and B gave the same errors on the grid. Those figures are from the extracted channel with the reference, mirror, routes and decoupling as schematic.

Each stub draws about 0.66 mA at mid code at tt into VSS_lna, so the LNA's ground sits 1.6 mV (one stub) to 3.3 mV (two) above the reference's. A gate voltage made beside the reference carries that difference into the stage whole, as a static error of about a third of a step per stub. The product makes its gate voltage against the LNA's own ground and is off by 10 to 30 uV, about 200 times less. The ratio follows the grid resistance, a bench constant, and is printed rather than held by a row. aggressor_disturb holds the product's error to 60 uV at tt.

Bus coupling onto the routes is a separate mechanism. On the product's current lines it rectifies into a settled shift of 30 to 45 uV, which the 10 pF and 5 pF decoupling at the channel end keeps small. On the alternative's gate route it gives millivolt peaks at the pin that the stub's 10 kOhm feed and its gate capacitance only partly filter.

## Layout

Three cells are drawn in Magic, each by one script from the kit's device generators, and each passes DRC (the kit's KLayout deck and Magic's full rules), LVS and extraction (capacitance only) as one cell in its own configuration. The top level joins one lerbias_core, three lerbias_channel and three lerbias_decap, and it is not drawn, so the routes between them keep their estimated loads (200 Ohm and 0.2 pF a line).

| cell | size (um) | area (um2) | aim |
|---|---|---|---|
| lerbias_core | 199.4 x 241.5 | 48,145 | under 50,000 |
| lerbias_channel | 182.4 x 258.0 | 47,059 | under 50,000 |
| lerbias_decap | 93.5 x 62.5 | 5,844 | |

![drawn lerbias_core](lerbias_core.png)

In lerbias_core, MN1 sits between the two halves of MN2 with dummy fingers at both ends and beside MN1, inside a p+ ring. MP2, MP1 and the three idac output units are four fingers each, two in each of two rows at mirrored places, with a dummy finger at each row end. R_s is one straight res_high_po strip between two dummy strips. The cascodes are drawn in fingers of 20 um in merged n-wells. The nets that the benches read are labelled in the top cell, so the extraction keeps their names.

![drawn lerbias_channel](lerbias_channel.png)

| block of lerbias_channel | size (um) |
|---|---|
| lerbias_dac | 60.9 x 250.5 |
| lerbias_buffer | 87.5 x 112.7 |
| lerbias_filter | 111.5 x 258.0, placed over the buffer |
| lerbias_bypass | 43.7 x 10.0, above C_f beside the gate's metal4 stub |

C_f is 16 stacked MIM squares of 25 x 25 um (cap_mim_m3_1 under cap_mim_m3_2, 40.6 pF) above the buffer. The gate net is the middle metal4, with VSS on metal3 below and on a metal5 sheet above, so a supply strap that an integrator runs over the channel on metal5 does not couple onto the gate. R_f runs in its own column beside the array. The fast-start bypass sits in the strip above C_f, next to both ends of R_f, and its fast pin runs on metal3 from the cell's bottom edge, beside en, up the gap beside the DAC, away from R_f and the gate net. The outline did not grow.

![drawn lerbias_decap](lerbias_decap.png)

lerbias_decap holds one stacked-MIM capacitor per line (four squares of 26.5 um on ibias, two on idac), with the line on the middle metal4 between VSS on metal3 and metal5. It gives 11.9 pF and 5.9 pF at tt and at least 10.5 pF and 5.3 pF at fast (extracted, decap bench). It is placed beside its channel, not in it, so the 5 pF stays off the string top in the stability bench.

No MIM lies over nwell, diff, tap, poly, li1 or metal1 (capm.10 of the kit's periphery rules), and no gate is left without an antenna path. Both rules are checked by the project on every drawn cell (`make capm10`, `make antenna`), because signoff's DRC leaves them out.

For the integrator, `views/` holds a LEF abstract of each drawn cell, written by Magic with the pins on metal and everything else as obstruction, and a Verilog stub of the top cell (`views/lerbias.v`) with its ports in the order of the SPICE top cell and VDD and VSS as inout.

## Limitations

- The core, the channels and the decoupling cells are drawn and extracted, but the top level is not: the routes between them are estimated as 200 Ohm and 0.2 pF per line.
- In normal mode the gate needs about 1 ms to settle after power-up or a code change, set by the R_f C_f pole that the noise and rejection rows need. The fast-start mode settles it in under 15 us, but while a fast pin is high its channel's gate sees the buffer output's noise and supply ripple through 10 kOhm, with none of R_f C_f's filtering, and no row of the rejection or noise holds then.
- The open bypass costs about 1.2 dB of the rejection at 1 MHz and 0.5 to 0.7 dB at 1 kHz (extraction), through MSP's overlap and junctions to VDD. Every rejection row still holds. psrr_low has 1.6 dB of margin at slow and 0.44 dB at the sf_cold crossing (`doc/crossings.md`).
- The model predicts fast-mode settling within 7 % except the full-scale falls: at slow it gives 0.72 of the transistors' time, because it leaves out the follower's large-signal recovery through its Miller capacitor, and at fast 1.12 times, which was not separated.
- Rejection at 100 Hz and code 63 is 60.1 dB at slow and 58.8 dB at the sf_cold crossing; psrr_low holds 1 kHz only.
- The step moves with temperature (4.1 to 5.8 mV from -40 to 85 C at tt). The exponent of that law (T^0.83) was measured but its mechanism not separated.
- Noise is a small-signal estimate from .noise. ngspice has no periodic noise analysis, and its devices are silent in transient.
- The aggressor bench models the grid as one lumped strap per rail per place at the typical sheet resistance, with no pad inductance, on-die decoupling or substrate coupling, and a single 6-bit counter as the aggressor. The ratio between the routes follows that grid and is a property of the bench.
- Most tables of this sheet other than the rows, rejection and noise come from the circuit before the reference's cascode, with the reference and mirror as schematic (see the runs table).
