# lerbias

lerbias is the gate-bias generator for the gain stages of a wideband receiver LNA on SKY130, with three channels (1.8 V supply, shared with digital logic). A beta-multiplier reference sits in a quiet corner of the die, and its current, not a gate voltage, is carried to each stage by a wide-swing cascoded PMOS mirror. Digital noise coupled onto the long route therefore arrives as a small current error rather than as a gate-voltage error. At each stage the current flows through a 64-unit res_high_po string stacked on a diode-connected replica of the LNA device, so code 0 sits at the replica's V_GS and every code adds one step of nominally 5 mV. A two-stage Miller buffer copies the selected tap, and a 4 MOhm res_high_po resistor with a 40 pF MIM capacitor filters it into the LNA gate. While a channel's fast pin is high, a low-threshold switch and a 10 kOhm resistor bypass the 4 MOhm resistor, so the gate settles in microseconds after an enable or a code change rather than in about a millisecond.

```
                VDD (shared with digital)
                 |
 en_a,en_b,en_c ->[ lerbias_core: lerbias_ref --pbias,nbias--> lerbias_mirror ]==idac_a,ibias_a==> route ==> channel A
                    beta multiplier with a cascoded       wide-swing cascoded   ==idac_b,ibias_b==> route ==> channel B
                    MN2 branch, start-up                  PMOS outputs          ==idac_c,ibias_c==> route ==> channel C

 at each channel end: lerbias_decap, 10 pF on ibias and 5 pF on idac

 lerbias_channel (one per stage):
   idac --> string top
            [ 64 x res_high_po ]  taps 0..63 --[ 6-level TG tree ]-- tap --> [ lerbias_buffer ]--out--+--[ R_f ]------+-- gate
            [ replica nfet_01v8, diode ]  = tap 0             code[5:0]              ibias, en         |               |
             |                                                                                        +-[TG]-[R_b]-+ [ C_f ]
            VSS                                                                                     fast (lerbias_bypass) VSS
```

## Results

The figures below come from `.ci/run` (the tests, the own layout checks, then `signoff run` on `signoff/lerbias.toml`, `signoff/lerbias_core.toml`, `signoff/lerbias_channel.toml` and `signoff/lerbias_decap.toml`) on a clean clone of commit 451a5df, 2026-12-22, on this machine with 8 cores, an empty HOME and CI=true, in 18 min 16 s of wall time on an otherwise idle machine. The tables were first filled from `signoff sim` runs of the same circuit and benches, and the CI run gave the same figures. Three channels run in every bench, every fast pin low unless a bench raises it. The core, the channels and the decoupling cells are drawn, and every bench simulates them from their extractions (Magic, capacitance only). Only the routes between the cells keep estimated loads (200 Ohm and 0.2 pF a line), and the aggressor bench also simulates the kit's sky130_fd_sc_hd counter and pin cells from their SPICE netlists, which is why signoff words that one row as met on the schematic. The model's three rows compare the Python model, whose parameters come from the leaf blocks alone, with that same whole circuit. `signoff/lerbias_core.toml`, `signoff/lerbias_channel.toml` and `signoff/lerbias_decap.toml` gave SIGNOFF PASS, each drawn cell with DRC clean in both decks and LVS matched. `signoff/lerbias.toml` gave SIGNOFF OPEN: every row was met and four of its five planted faults were caught, and the fifth is the listed miss below. In the same run the own capm.10 check found 0 markers and Magic's antenna check 0 feedback areas on every drawn cell. `signoff/pending` holds the six 'tool:' rows for those two rules, two for each drawn cell, which signoff's DRC leaves out, and the listed miss.

| row | netlists | limit | tt | slow | fast |
|---|---|---|---|---|---|
| iref (uA) | extracted core, channels and decoupling | 5 to 20 | 9.657 | 6.978 | 13.14 |
| iref_typical (uA) | extracted core, channels and decoupling | 9 to 11, at tt | 9.657 |  |  |
| startup (us) | extracted core, channels and decoupling | at most 20 | 12.37 | 14.86 | 10.26 |
| dnl (LSB) | extracted core, channels and decoupling | at most 0.5, 20 mismatch samples at tt | 0.03867 |  |  |
| psrr (dB) | extracted core, channels and decoupling | at least 40 | 67.91 | 67.5 | 67.18 |
| psrr_stretch (dB) | extracted core, channels and decoupling | at least 50, stretch | 67.91 | 67.5 | 67.18 |
| noise (uVrms) | extracted core, channels and decoupling | at most 60 | 8.367 | 6.681 | 10.25 |
| buffer_accuracy (mV) | extracted core, channels and decoupling | at most 10, at slow |  | 0.2914 |  |
| power (uW), A and B on, C off | extracted core, channels and decoupling | at most 300, at tt | 189.3 |  |  |
| lsb_typical (mV) | extracted core, channels and decoupling | 4.5 to 5.5, at tt | 4.826 |  |  |
| gate_tracking (mV) | extracted core, channels and decoupling | at most 10 | 0.2413 | 0.2923 | 0.3592 |
| buffer_phase_margin (deg) | extracted core, channels and decoupling | at least 60 | 81.82 | 78.46 | 77.41 |
| model_agreement (mV) | model from leaf blocks against the extracted core, channels and decoupling | at most 2 | 0.04397 | 0.001941 | 0.002343 |
| aggressor_disturb (uV) | extracted core, channels and decoupling, kit schematics of the counter and pin cells | at most 60, at tt | 1.695 |  |  |
| fast_settle (us), fast pin high for 40 us | extracted core, channels and decoupling | at most 50 | 9.794 | 13.43 | 6.579 |
| fast_exit_step (mV) | extracted core, channels and decoupling | at most 0.5 | 0.02951 | 0.04063 | 0.0434 |
| fast_phase_margin (deg) | extracted core, channels and decoupling | at least 60 | 77.9 | 72.45 | 76.59 |
| fast_gain_margin (dB) | extracted core, channels and decoupling | at least 6 | 17.1 | 19.36 | 16.49 |
| fast_overshoot (%) | extracted core, channels and decoupling | at most 10 | 5.054 | 6.738 | 5.187 |
| injector_residue (nA) | extracted core, channels and decoupling | at most 100 | 0.001189 | 0.0009575 | 0.001696 |
| power_three (uW), all three on | extracted core, channels and decoupling | at most 300, at tt | 262.6 |  |  |
| psrr_low (dB), 1 kHz, codes 0, 32, 63 | extracted core, channels and decoupling | at least 60 | 63.98 | 61.61 | 64.88 |
| off_current (nA) | extracted core, channels and decoupling | at most 100 | 1.875 | 1.476 | 15.29 |
| off_gate (mV) | extracted core, channels and decoupling | at most 5 | 0.01445 | 0.0139 | 0.0143 |
| cross_disturb (mV) | extracted core, channels and decoupling | at most 1 | 0.05147 | 0.02517 | 0.08587 |
| buffer_gain_margin (dB) | extracted core, channels and decoupling | at least 6 | 11.36 | 13.94 | 10.55 |
| buffer_overshoot (%) | extracted core, channels and decoupling | at most 10 | 0.8842 | 2.565 | 0.8095 |
| gate_settle (us) | extracted core, channels and decoupling | at most 1500 | 908.1 | 1167.3 | 679.9 |
| step_mismatch (%), worst of three pairs | extracted core, channels and decoupling | at most 2, 20 mismatch samples at tt | 1.053 |  |  |
| buffer_offset (mV) | extracted core, channels and decoupling | at most 10, 20 mismatch samples at tt | 3.461 |  |  |
| model_rejection (dB) | model from leaf blocks against the extracted core, channels and decoupling | at most 3 | 0.1397 | 0.2652 | 0.1473 |
| model_noise (%) | model from leaf blocks against the extracted core, channels and decoupling | at most 20 | 0.1549 | 0.1043 | 0.1701 |
| channel_accuracy (mV) | extracted channel alone | at most 10 | 0.2505 | 0.3917 | 0.2874 |
| core_iref (uA) | extracted core alone | 5 to 20 | 9.657 | 6.977 | 13.14 |
| core_spread (%) | extracted core alone | at most 1 | 0.01356 | 0.1605 | 0.07706 |
| decap_ibias (pF) | extracted decoupling cell alone | at least 9.5 | 11.87 | 13.27 | 10.55 |
| decap_idac (pF) | extracted decoupling cell alone | at least 4.75 | 5.932 | 6.63 | 5.271 |

The corners are tt (1.8 V, 27 C), slow (ss, 1.62 V, -40 C, high resistance and capacitance) and fast (ff, 1.98 V, 85 C, low resistance and capacitance). The locked rows read at "both channels" in the limits file are read on all three channels here, and the locked power row keeps the specification's case (A and B at mid code, C disabled). The rows from aggressor_disturb on are the project's own: channel A's gate disturbance from the digital aggressor, the fast-start mode's settling, exit step and follower stability, the start-up residue left in the core, the power with all three channels on, the current with every enable low, the level of a disabled gate, the move of channel A's gate while B and C are switched, the follower's gain margin and small-step overshoot, the gate's settling to half an LSB after power-up and full-scale code steps, the worst step mismatch over the three channel pairs and the buffer offset under mismatch, the model's rejection and noise against the transistors, and the drawn channel fed by bench currents.

Every planted fault but one was caught in the same run:

| fault | caught by |
|---|---|
| the bypass's input track left off the buffer output in the channel's layout script (`fast_bypass_input_open`) | fast_settle, 150 us (the gate still outside half an LSB at the end of its window) at every corner |
| every start-up kick path cut in the core's layout script (`core_kick_open`) | startup, 40 us (no start, the whole ramp segment) at every corner |
| R_s drawn at half length in the core's layout script (`core_rs_half_length`) | iref_typical, 21.64 uA, and core_iref in `signoff/lerbias_core.toml` at tt and fast |
| the metal5 plate of one stacked C_f square tied to VDD | psrr, 30.1 dB at every corner |
| C_c drawn back over the buffer's input pair | the own capm.10 check (`make capm10`), in `signoff/lerbias_channel.toml` |
| the DAC's code-line antenna diodes left out | the own antenna check (`make antenna`, 68 feedback areas), in `signoff/lerbias_channel.toml` |
| a metal1 shape across a decoupling square's edge | the own capm.10 check (3 markers), in `signoff/lerbias_decap.toml` |
| a small gate taken up to the decoupling cell's ibias plate with no diode | the own antenna check (19 feedback areas), in `signoff/lerbias_decap.toml` |

The one miss is `fast_bypass_gates_open`, which leaves both gates of the bypass switch unconnected in the channel's layout script. ngspice finds the floating gate net singular, the fast bench's normal-mode operating point fails, and the bench refuses the run at every corner. signoff counts a refused run as a crash, not a catch, so the case stays in as planted and is listed in `signoff/pending`, and `signoff/lerbias.toml` therefore ends SIGNOFF OPEN rather than PASS. The bypass's input cut, a well-defined circuit, is caught.

The fast-start mode settles every gate within half an LSB in 9.79 / 13.43 / 6.58 us at tt / slow / fast (fast_settle, the enable at code 63 with the reference off before, the slowest of the three events), against 680 to 1167 us in normal mode (gate_settle). The model predicts each settling time from its leaf blocks (R_f and C_f from the filter, the bypass's resistance from its own leaf, the buffer's sink current and bias node, and the core's start-up), and `make model-settle` or `python3 -m model.report settle RUN` sets it beside the transistors'. In the CI run:

| event | tt: model / transistors (us) | slow | fast |
|---|---|---|---|
| normal mode, power-up at code 0 | 927.1 / 908.1 | 1186.8 / 1167.3 | 703.5 / 679.9 |
| normal mode, code 0 to 63 | 820.1 / 820.0 | 981.2 / 978.9 | 664.1 / 664.1 |
| normal mode, code 63 to 0 | 820.1 / 816.4 | 981.2 / 997.6 | 664.1 / 662.2 |
| fast mode, enable at code 63 | 9.48 / 9.79 | 12.55 / 13.43 | 6.31 / 6.58 |
| fast mode, code 0 to 63 | 2.02 / 2.00 | 2.94 / 2.95 | 1.58 / 1.58 |
| fast mode, code 63 to 0 | 2.15 / 2.10 | 2.67 / 3.72 | 1.70 / 1.52 |

The model is within 7 % of the transistors everywhere but the fast-mode falls at slow (0.72) and fast (1.12). At slow the follower's large-signal recovery through its Miller capacitor, which the model leaves out, holds the gate for about a microsecond; at fast the transistors settle sooner than the model's RC tail, which was not separated. The gate moves at most 0.043 mV when a fast pin falls (fast_exit_step), and VDD's current with every fast pin high equals that with every pin low within 10 nA (147.03 uA at tt, three channels at code 63). A disabled gate with its fast pin low now sits 14 uV above VSS at tt (off_gate, below 1 uV before the bypass). That is 3.6 pA through R_f to the held-low buffer output, which we take to be the leakage of MSP's junctions to its n-well at VDD; it was not separated. With the fast pin high the bypass shorts R_f, and a disabled gate sits 0.07 uV above VSS.

The timing of the mode at the enable (hold the fast pin high for 40 us from the enable's rise or the code change, then take it low) and the settling in both modes after full-scale code steps, from `signoff sim doc/plots/plots.toml settle fast --samples 0 --corner tt` on commit 3d75706 (the circuit of the CI run, extracted), run folder `build/plots/nominal`:

![enable, fast pin and gate at the enable event](doc/plots/fast_timing.png)

![settling after full-scale code steps in both modes](doc/plots/fast_settle.png)

| supply current, three channels at code 63 (uA) | tt | slow | fast |
|---|---|---|---|
| every fast pin high | 147.03 | 105.55 | 200.80 |
| every fast pin low | 147.03 | 105.54 | 200.79 |

Supply rejection below 10 kHz falls with the code, because the gate then follows the string current's own supply sensitivity through the string. MN2's drain is now held by an NMOS cascode (design review R33), and psrr_low holds the rejection at 1 kHz to 60 dB at codes 0, 32 and 63 on every enabled gate; the 100 Hz figure is printed beside it (CI run, every gate within 0.03 dB):

| code | 100 Hz tt / slow / fast (dB) | 1 kHz tt / slow / fast (dB) |
|---|---|---|
| 0 | 69.2 / 64.7 / 70.6 | 67.1 / 65.0 / 67.8 |
| 32 | 66.4 / 62.1 / 67.9 | 65.4 / 63.2 / 66.3 |
| 63 | 64.3 / 60.1 / 65.9 | 64.0 / 61.6 / 64.9 |

Before the cascode, code 63 gave 35.6 dB at 100 Hz and 38.8 dB at 1 kHz at tt. When the fast-start bypass was added, open with its fast pin low, it took 0.5 to 0.7 dB from psrr_low and 0.4 to 1.5 dB from the 1 MHz rejection, through MSP's overlap and junctions to VDD (design review R41). Above about 10 MHz the same path holds the rejection near 78 dB, where it rose to about 90 dB at 100 MHz before (datasheet, Supply rejection).

`make model-fault` plants the R_s fault in the core's layout script in a copy of the tree and runs the model there, with its reference block simulated from the faulted core's extraction (commit aee0835, whose reference differs from the CI run's in the start-up sense alone): the model's step moves from 4.825 mV to 10.81 mV at tt with I_ref at 21.64 uA, and the model still agrees with the transistors within 0.0022 mV, 0.36 dB and 0.07%. The drawn core covers 48,145 um2 and the drawn channel 47,059 um2, each under its 50,000 um2 aim, and the decoupling cell 5,844 um2.

In the aggressor bench the product's error (channel A's gate pin against the LNA stub's own VSS, against the same copy on ideal grids) was 1.70 uV at tt in CI (1.47 uV before the fast-start bypass, 10.16 uV before the reference's cascode); we take the drop from 10.16 uV to come from the cascoded reference following the sag of its own supply far less, which was not separated. The alternative that the specification describes, the same channel beside the reference with its gate pin wired to the stub, was off by 2.70 mV (static -1.19 mV, the ground difference between the places), 1591 times more. These two are printed figures, not rows. `make aggressor-corners` now runs all three channels in each copy, but it was not rerun with channel C. The figures from its last run, with two channels, were 18.5, 15.1 and 28.0 uV for the product at tt, slow and fast and 4.20, 2.69 and 6.86 mV for the alternative (tt and fast on commit f6ca21f, slow rerun alone on 9719809). The datasheet gives the whole table and what the bench leaves out.

The crossings of process, supply, temperature and passives, the nominal DNL at slow, fast and the crossings, the model at two crossings, and the fast bench at the crossings were rerun outside CI on commit 3d75706, the circuit of the CI run (the core, channels and decoupling extracted), and are recorded in `doc/crossings.md`. Every row was met there, apart from three rows that are held at tt only: iref_typical and lsb_typical, which follow the reference by design, and power_three, which reaches 321.1 uW at hot_low and 319.0 uW at res_low_ss with all three channels on. The follower's phase margin by double injection was at least 72.9 degrees (hot_low) with the fast pin low and 70.7 degrees (fs_cold) with it high. psrr_low was met at every crossing, at 60.44 dB at worst (sf_cold, code 63), and the worst step mismatch over the three pairs was 1.47% (cold_high). The enable low-time sweep in the same record is from commit b52eeff, before the bypass and the narrower input pair, and was not rerun.

`signoff/pending` holds the six 'tool:' rows for the capm.10 and antenna rules that signoff's DRC leaves out, two for each drawn cell, and the listed miss of the planted case `fast_bypass_gates_open`. Every row of the specification and every row of our own is met, and every part of the specification is built.

buffer_offset rose from 2.124 to 3.461 mV (worst of 20 samples at tt) when the follower's input pair was narrowed from 200/4 to 100/4 um for its phase margin. Halving the pair's area alone would give a factor of 1.41; the rest we take to be the samples drawn afresh over a changed netlist, which was not separated. step_mismatch (1.053 %) and dnl (0.03867 LSB) moved by less than a tenth.

## Setting up and running

The machine needs the `signoff` command, ngspice, xschem, Magic, KLayout, Yosys (for the Verilog stub's test) and the SKY130 kit under `$PDK_ROOT`; `.ci/install` checks for them and installs the rest (pytest and NumPy). `make plots` also needs matplotlib (`python3 -m pip install matplotlib`). signoff is the project's sign-off tool, and its last line is the verdict: only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is listed in `signoff/pending`. Two commands set up a fresh machine and run the project:

```
bash .ci/install && make sim BENCH=whole CORNER=tt     # the whole-circuit bench at the typical corner
bash .ci/install && make check                         # the tests, then signoff run on every configuration
```

`make check` is what CI runs (`.ci/run`). It runs the measurement, model and view tests, builds every netlist from the xschem sources and every drawn cell from its Magic script, then runs the capm.10 and antenna checks on every drawn cell beside `signoff run` on each configuration in `signoff/` (the configurations side by side, each printed when all have ended), prints `signoff/pending`, and last prints the layout checks' output. Either failing fails the check.

| target | what it does |
|---|---|
| `make sim BENCH=NAME CORNER=tt` | one bench at one corner (tt, slow or fast), while designing |
| `make layout` | draws lerbias_core, lerbias_channel and lerbias_decap into `build/layout/CELL.gds` and prints each area |
| `make pictures` | the committed pictures of the drawn cells, `doc/CELL.png` |
| `make layout-checks` | the own capm.10 check (`make capm10`) and Magic's antenna check (`make antenna`) on every drawn cell; part of `make check` |
| `make lef`, `make views` | the LEF abstract of each drawn cell into `build/lef/`, and its copy into `views/`, which is committed |
| `make crossings` | every bench once at eight crossings of process, supply, temperature and passives, and the model at two of them (outside CI, recorded in `doc/crossings.md`) |
| `make enable-sweep` | the start-up bench with every enable low for 1 us to 1 ms before en_a rises, and again before en_c rises (outside CI, recorded in `doc/crossings.md`) |
| `make model-report` | the model bench at tt, slow and fast, then the model's 64-code linearity, rejection and noise records under `build/model/` (model figures, outside CI) |
| `make model-settle` | the model, settle and fast benches at tt, slow and fast, then the model's settling in both modes beside the transistors', with their ratio |
| `make model-fault` | plants R_s at half length in the core's layout script in a copy of the tree and prints the model's step and its agreement with the transistors, with and without it |
| `make aggressor-corners` | the aggressor bench with all three channels and the bus-coupling run, at tt, slow and fast (outside CI, which runs channel A alone at tt) |
| `make plots` | the datasheet's simulations into `build/plots/` and every picture in `doc/plots/` (outside CI; needs matplotlib) |
| `make plot-pictures` | redraws the pictures from the runs already in `build/plots/` |

## Benches

Most benches instantiate the whole circuit (`benches/harness.spice`). Stability and channel build channel A alone with its pin drivers and route loads (`benches/channel_pins.spice`), the aggressor bench builds two copies of the circuit on their own supply grids (`benches/aggressor_die.spice`), and the model bench writes its own decks from those files. The pins are driven through 1 kOhm with 2 ns edges, and each gate pin is loaded by an LNA stub: 10 kOhm of res_high_po into an nfet_01v8 of W = 100 um and L = 0.15 um, whose drain sits on a separate bench supply. Each deck writes plain data files, and `benches/measure.py` turns them into the figures. Benches that rest on an operating point print I_ref, steer the solver toward the running state, and refuse a reference below 1 uA, which is its zero-current state. `benches/probes.spice` is the one file that names nets inside the core: it holds the solver hints and the probes, and it names only nets that are labelled in the drawn core's top cell (pbias, nbias, vcas, ncas, source, kick_n), which its extraction keeps. I_ref is read as the drop across channel A's idac route resistor (200 Ohm, `route_ohm` in the top level) over its value, because the mirror is 1:1 within 0.05% and the specification allows no ideal source between the blocks. The start-up is read from the drop across R_s, which follows the reference without the slew of a mirror output's cascode gate, and the injector residue from a bench copy of the injector held at the core's kick_n, nbias and VDD. The noise bench also refuses a total that is not positive, and the whole bench a string whose taps 0 to 63 span fewer than 50 or more than 80 steps of I_ref x 491.3 Ohm (the nominal unit). The decks clear every plot before each operating point and read the code back from the pins, so a failed point can never be written under the next code's label. The drawn core, channels and decoupling cells are simulated from their extractions in every bench, and only the routes between them keep estimated loads.

| bench | what it runs | rows |
|---|---|---|
| reference | power-up from a 10 us supply ramp at mid code | iref, iref_typical, injector_residue |
| startup | the supply ramp with every enable high, then all low and en_a raised alone, then all low and en_c raised alone | startup (the slowest of the three starts) |
| enable | operating points with every channel off, A alone, A with B, A with C and all three on, and with every channel off and A alone with the disabled channels' fast pins high, then en_b, en_c and both pulsed while A runs | off_current, off_gate, cross_disturb |
| whole | operating points at codes 0, 9, 18, 27, 32, 45, 54 and 63 on all three channels, then power-up at mid code with channel C off and with all three on; also prints each string's tap span in steps of I_ref x 491.3 Ohm | lsb_typical, gate_tracking, buffer_accuracy, power, power_three |
| match | operating points at codes 0 and 63 on all three channels, 20 mismatch samples at tt; the step mismatch is the worst of the pairs A-B, A-C and B-C | step_mismatch, buffer_offset |
| dnl | a staircase through all 64 codes on all three channels, read at the buffer outputs, 20 mismatch samples at tt | dnl |
| psrr | .ac from VDD to the three gate pins at mid code, read at 1 MHz, and at codes 0, 32 and 63 read at 1 kHz (the worst is psrr_low) and 100 Hz (printed); the high logic pins (the enables and the high code bits) follow VDD, as logic on the same supply would | psrr, psrr_stretch, psrr_low |
| noise | .noise at the three gate pins at mid code, 1 kHz to 10 MHz | noise |
| stability | a command bench (`python3 benches/stability.py`): the core and channel A, its follower opened at the gates of its inverting input in a bench copy of the extraction, with double injection there and a test current into the string top, codes 0, 32 and 63, with the decoupling cell's idac pin tied to VSS, first with the fast pin low and then again with it high | buffer_phase_margin, buffer_gain_margin, buffer_overshoot, fast_phase_margin, fast_gain_margin, fast_overshoot |
| settle | power-up at code 0, then code 63 at 2 ms and code 0 at 4 ms, all three channels | gate_settle |
| fast | the supply up with every enable low, then all three enables raised at code 63, code 0 at 170 us and code 63 at 320 us, every fast pin high for the first 40 us after each event and each event followed for 150 us; the settled levels from normal-mode operating points; VDD's current with the fast pins high and low, printed | fast_settle, fast_exit_step |
| channel | lerbias_channel alone from bench currents, codes 0 and 63 (in `signoff/lerbias_channel.toml`) | channel_accuracy |
| core | lerbias_core alone from a 10 us supply ramp, every output held at 0.9 V through 1 kOhm (in `signoff/lerbias_core.toml`) | core_iref, core_spread |
| decap | lerbias_decap alone, each line's capacitance to VSS from an .ac current at 1 MHz (in `signoff/lerbias_decap.toml`) | decap_ibias, decap_idac |
| model | a command bench (`python3 -m model.bench`): the leaf blocks simulated alone (the reference with its mirror, the replica, lerbias_dac from an ideal current, lerbias_buffer in unity gain from an ideal bias current, lerbias_filter with the open bypass across it into the LNA stub, lerbias_bypass between ideal sources), the model's gate, rejection and noise computed from them, and the whole circuit simulated to check them on all three channels; it also prints the settling times that the model predicts in both modes | model_agreement, model_rejection, model_noise |
| aggressor | two copies of the circuit, each with a reference place and an LNA place joined to the pads by 2.35 Ohm metal4 straps on VDD and VSS behind 1 Ohm pads, and a sky130_fd_sc_hd counter toggling at 50 MHz at the LNA: the product (channel A at the LNA, fed by current) and the alternative of the specification (channel A beside the reference, its gate pin wired to the LNA); the LNA stub's gate pin against its own VSS, against the same copy on ideal grids, 3 us from the operating point | aggressor_disturb |

The stability bench opens the follower's loop at its inverting input. No source can be inserted inside the drawn channel, so `benches/stability.py` writes a bench copy of the extracted channel, lerbias_channel_open, in which the gates of the inverting half of the input pair (the nfet_01v8_lvt fingers with their gate on out and their drain or source on xbuffer_fold) move to a new pin inn, and out becomes a pin too. It refuses a netlist where no such finger is found, or where their total width differs from the other half's (gate on tap, drain or source on xbuffer_first). The deck joins inn to out again through a series voltage source, with a shunt current source on out, and the loop gain follows from Tian's double injection: T_v = -v(out) / v(inn) with 1 V in series, T_i = i_x / i_y with 1 A into out, where i_y flows from out into inn, and T = (T_v T_i - 1) / (T_v + T_i + 2). The phase margin is read at the first unity crossing, the gain margin wherever the phase passes 180 degrees above it, and the sweep stops at 100 MHz.

A loop gain read from the closed-loop response, T = H / (1 - H) with H = v(out) / v(tap) under a test current into the string top, leaves out the load of MP1's gates, because a signal that enters at the tap moves the pair's tail with it and bootstraps them. That reading is still made, for the peaking and for the check that the output follows the tap, and its phase margin is printed as closed_loop_phase_margin_deg: in the CI run it gives 96.7, 99.6 and 89.2 degrees at the worst code at tt, slow and fast, where the double injection gives 81.8, 78.5 and 77.4. A 0.5 uA step into the string top at codes 0 and 63 gives the overshoot, and a 0.2 mV step in series with the inverting input at code 0 gives inn_step_overshoot_pct, which is printed only.

The loop gain in normal mode at codes 0, 32 and 63, from `signoff sim doc/plots/plots.toml stability --corner tt,slow,fast` on commit 3d75706 (the circuit of the CI run, extracted), run folder `build/plots/stability`:

![follower loop gain, magnitude and phase](doc/plots/loop_gain.png)

The dnl bench steps the code in a transient rather than a .dc sweep. In the HSPICE compatibility mode that signoff sets for the kit, every .dc point of this circuit restarted with gmin stepping and took about 4 s, while the staircase takes about 70 s for all 64 codes. The measurement checks that each level has settled within 1% of an LSB before it is used.

## Layout

Three cells are drawn, each by one Magic Tcl script: lerbias_core (the reference and the mirror with its three output sets, `layout/lerbias_core.tcl`), lerbias_channel (`layout/lerbias_channel.tcl`, which sources one short script per block: `layout/lerbias_dac.tcl`, `lerbias_buffer.tcl`, `lerbias_filter.tcl`, `lerbias_bypass.tcl`) and lerbias_decap (the decoupling at one channel end, `layout/lerbias_decap.tcl`). The top level joins one core, three channels and three decoupling cells, and it is not drawn, so its routes keep their estimated loads (200 Ohm and 0.2 pF a line). Every transistor, resistor and diode comes from the kit's Magic generators. The MIM squares are painted in the scripts, because the kit's generator puts a bottom-plate contact beside every square, which would land on the shared middle plate of a stacked pair. Each cell is extracted as one cell (capacitance only) and simulated from that extraction in every bench, and DRC (the kit's KLayout deck and Magic's full rules), LVS, extraction and one row on the cell alone run in its own configuration: `signoff/lerbias_core.toml`, `signoff/lerbias_channel.toml` and `signoff/lerbias_decap.toml`.

![drawn lerbias_core](doc/lerbias_core.png)

The core is a stack of device rows, each with its metal2 tracks over its tallest fingers, joined by metal3 columns. From the bottom:

| rows | what is drawn |
|---|---|
| the beta multiplier's pair | MN1 (two fingers of 20 um) between the two halves of MN2 (eight fingers each side), a dummy finger at each outer end and on each side of MN1, closed by a p+ tap ring; the cascode MNC2, R_s as one straight res_high_po strip of 34.2 um between two dummy strips along the row's foot, and the NMOS of the cascode-bias branches |
| the mirror units | MP2, MP1, MUDA, MUDB and MUDC (W 49, L 9.8 each) as four fingers of 12.25 um, two in each of two rows at mirrored places, so each device's centroid is the array's; a dummy finger at each row end; MPN, MSP, MSC and MUBA/B/C (W 20) beside them |
| the cascodes | MC1, MC2, MCDA, MCDB, MCDC (10 x 40/8) and MCBA, MCBB, MCBC (5 x 40/8) in fingers of 20 um, every point within 15 um of a well tap, in merged n-wells; the cascode-bias diodes, the switches and pull-downs of each channel, the enable logic and the start-up (its eight-device pull-down as one series stack of fingers) at the rows' ends |

The core measures 199.4 um x 241.5 um, 48,145 um2 (47,651 um2 by signoff's count), under the aim of 50,000 um2, and no device is shortened. Its ports are labelled on metal3 at the bottom edge, and the nets that the benches read (pbias, nbias, vcas, ncas, source, kick_n) are labelled on their metal3 columns, so the extraction keeps their names. The plan asked for the PMOS units in one interdigitated row and for R_s as a serpentine. One row of their twenty fingers would be about 216 um long, wider than the cell, so they are drawn as the two-row array above, whose centroids coincide in both directions. R_s fits straight along the pair's row, and a straight strip adds no bend or head resistance.

![drawn lerbias_channel](doc/lerbias_channel.png)

| block | size (um) | what is drawn |
|---|---|---|
| lerbias_dac | 60.9 x 250.5 | the 64 string units as one column in one orientation, two dummies at each end, one p+ ring, every tap taken out on the right; the replica's 24 fingers right below the string with a dummy at each end; one tree column per level, each switch beside the taps it serves; the bit inverters in the tree columns, with an antenna diode on each code line at the foot of its column |
| lerbias_buffer | 87.5 x 112.7 | the input pair as a cross-coupled quad of 5-finger quarters with dummy fingers at the row ends, in a p+ ring; the mirror loads interdigitated; the tail pair side by side; every PMOS in one n-well with an n+ ring; C_c as two stacked MIM squares above the VDD rail, clear of every device |
| lerbias_filter | 111.5 x 258.0, over the buffer | C_f as 16 stacked squares of 25 x 25 um (cap_mim_m3_1 under cap_mim_m3_2, 40.6 pF) above the buffer, with the gate on the middle metal4 and VSS on metal3 below and on a metal5 sheet above; R_f as 16 serpentine strips of 250 um with a dummy strip at each side, in its own column under the metal5 sheet; no VDD anywhere in the block |
| lerbias_bypass | 43.7 x 10.0, above C_f | the fast pin's antenna diode, the inverter, MSP and MSN on shared in and mid tracks, and RB ending at the filter's metal4 gate stub; in comes from the top of the buffer's output column, and fast runs on metal3 from the bottom edge, beside en, up the gap beside the DAC, away from R_f and the gate net |

The channel measures 182.4 um x 258.0 um, 47,059 um2, under the aim of 50,000 um2; the bypass fits in the strip above C_f, so the outline did not grow.

![drawn lerbias_decap](doc/lerbias_decap.png)

The decoupling cell holds one capacitor per line, each a set of stacked squares of 26.5 um (cap_mim_m3_1 under cap_mim_m3_2): four on ibias and two on idac, sized so that the low-capacitance corner still gives 10 pF and 5 pF. Each line sits on the middle metal4, with VSS on metal3 below and metal5 above. The cell measures 93.5 um x 62.5 um, 5,844 um2, and sits beside its channel in the top level, not inside it, because 5 pF at the string top would put a pole below the follower's crossing and hide its overshoot from the stability bench. The stability bench ties the cell's idac pin to VSS, so only the 10 pF on ibias loads it.

The kit's periphery rules forbid a MIM (capm) across nwell, diff, tap, poly, li1 or metal1 (capm.10), and signoff's DRC decks leave that rule out. signoff also runs no antenna rules. Two checks of our own therefore run in `make check` beside signoff on every drawn cell's GDS, and each fails on any marker or area in any cell and on a cell whose run did not reach its end:

- `make capm10` runs the six capm.10 expressions of the SKY130 KLayout DRC deck (sky130A.lydrc) on each GDS (`layout/capm10.drc`). Its planted cases put C_c back over the channel's input pair (`tests/faults/cc_over_input_pair.patch`, a [[fault]] of `signoff/lerbias_channel.toml`) and a metal1 shape across a decoupling square's edge (`tests/faults/decap_metal1_under_capm.patch`, a [[fault]] of `signoff/lerbias_decap.toml`).
- `make antenna` runs Magic's antenna check (extract, then antennacheck) on each cell (`layout/antenna.tcl`). antennacheck writes what it finds only into Magic's feedback list, so the script clears that list before the check and prints its count and every area after it, and the check fails on any area and on a log without the count. Its planted cases leave the DAC's code-line diodes out (68 areas on metal3, `tests/faults/no_code_line_diodes.patch`) and take a small gate up to the decoupling cell's ibias plate with no diode (19 areas, `tests/faults/decap_gate_on_plate.patch`).

Both stand in for what signoff leaves out, and each drawn cell has its two 'tool:' rows in `signoff/pending`.

For the chip's integrator, `make lef` writes a LEF abstract of each drawn cell with Magic (`lef write -hide`: the pins on their metal, everything else as obstruction) and `make views` copies them to `views/`, where they are committed and checked by signoff against a fresh build. `views/lerbias.v` is a Verilog stub of the top cell with its ports in the order of `spice/lerbias.spice` (VDD and VSS as inout), and a test compares the two.

## Layout of the repository

| folder | contents |
|---|---|
| `xschem/` | leaf cells: lerbias_ref, lerbias_mirror, lerbias_dac, lerbias_buffer, lerbias_filter, lerbias_bypass, lerbias_decap |
| `spice/` | the levels above: lerbias_core (reference and mirror), lerbias_channel and the top cell lerbias, with estimated route loads |
| `layout/` | the Magic Tcl scripts of the drawn cells, the own capm.10 deck (`capm10.drc`) and antenna check (`antenna.tcl`), the LEF writer (`lef.tcl`), and `render_layout.py`, which makes the pictures |
| `views/` | the integrator's views: a LEF abstract of each drawn cell (made by `make lef` and `make views`) and the Verilog stub of the top cell |
| `benches/` | ngspice decks, the LNA stub, the pin drivers, the probes (`probes.spice`), `measure.py`, which turns each deck's data into figures, `stability.py`, which writes the stability bench's opened channel and runs its deck, and the configurations of the runs outside CI (`crossings.toml`, `enable_sweep.toml`, `aggressor_corners.toml`) |
| `model/` | the Python model of gate bias, DAC error, supply rejection, noise and settling in both modes from leaf-block simulations, its command bench and its report |
| `signoff/` | the configurations, the locked limits and the pending list |
| `tests/` | tests of the measurements, the model and the views, and the planted faults in `tests/faults/` |
| `doc/` | the datasheet, design review, design failures, the crossings record and the pictures of the drawn cells (made by `make pictures`) |
| `doc/plots/` | the datasheet's pictures, the script that draws each, and `plots.toml` with the plot-only benches |

## Pins

The top cell is `lerbias VDD VSS en_a en_b en_c fast_a fast_b fast_c code_a[5:0] code_b[5:0] code_c[5:0] gate_a gate_b gate_c` (spice/lerbias.spice).

| pin | direction | description |
|---|---|---|
| VDD, VSS | supply | 1.62 to 1.98 V; VSS is the LNA's local ground |
| en_a, en_b, en_c | input | channel enables, 1.8 V CMOS, static; the reference runs while any of them is high |
| fast_a, fast_b, fast_c | input | fast-start, 1.8 V CMOS, static between events; while high, the channel's R_f is bypassed. Hold it high for 40 us after raising the channel's enable or changing its code, then low |
| code_a[5:0], code_b[5:0], code_c[5:0] | input | 6-bit binary codes, static |
| gate_a, gate_b, gate_c | output | gate bias into the LNA's own gate-feed resistor, pulled to VSS while disabled |

A chip with two gain stages ties en_c low. Channel C then draws no current, and gate_c sits at VSS.

| enables | reference and mirror | a channel whose enable is high | a channel whose enable is low |
|---|---|---|---|
| all three low | off | | gate at VSS |
| one or more high | on; the start-up fires on every rise of the enables' OR | biased | gate at VSS, no current |

Each channel's fast pin acts on that channel alone:

| en | fast | channel |
|---|---|---|
| low | low or high | gate at VSS, no current; the bypass, if closed, ties the gate to the held-low buffer output |
| high | low | normal mode: the gate follows the buffer output through R_f C_f (160 us at tt) |
| high | high | fast mode: the gate follows the buffer output through the bypass, 8.6 to 12.8 kOhm over the corners and codes (9.7 kOhm at tt), with C_f about 0.4 us at tt |

The fast pin is meant for the first 40 us after a channel's enable rises or its code changes. While it is high the rejection and noise rows of the normal mode do not hold, because R_f C_f no longer filters the buffer output. A chip that does not use the mode ties the fast pins low.
