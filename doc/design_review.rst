Design review
=============

The plan was reviewed before any design work by reviewers who saw only the specification and the
plan. They worked concrete cases by hand against the kit's model cards, and every finding below was
fixed in the plan before the circuit was drawn. A second reading of the plan added R12 and R13.
Each row names the bench, row or fault that now covers it, or its entry in ``signoff/pending``
where that part is not built yet.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - A pfet_01v8 mirror load (threshold near 1.17 V at ss and -40 C) puts the buffer pair's drains
       below its sources at code 63 and 1.62 V, so the first stage loses its gain at the top codes.
     - serious
     - pfet_01v8_lvt for the buffer's load and output device, and no pfet_01v8 source-gate drop
       stacked on an NMOS gate-source drop anywhere.
     - ``buffer_accuracy`` at slow (codes 0 and 63, whole bench, extracted channel), and the
       crossings run in ``doc/crossings.md``.
   * - R2
     - The noise budget left out the reference and mirror. A current error reaches tap k as
       dI (k R_unit + 1/gm_rep), so noisy core devices integrate to 63 to 150 uVrms at the fast corner.
     - serious
     - Core at K = 8 with I R_s of at least 70 mV, long L and large area; mirror outputs long with
       an overdrive of at least 0.25 V; an RC on the shared gate line in reserve.
     - ``noise`` row, with the real reference and mirror in the bench, at every corner, and the
       model's noise breakdown (``make model-report``): the reference and mirror give 3.9 of the
       8.4 uVrms at tt.
   * - R3
     - The planned layout fault (one string unit drawn twice as long) moves DNL by 0.43 LSB, under
       the 0.5 LSB limit, so a fixed-seed run would often miss it.
     - serious
     - The layout fault becomes a VDD strap drawn across the C_f array, about 0.6 pF onto the gate
       net, which drops supply rejection to about 36 dB.
     - Fault ``vdd_on_cf_plate`` on ``psrr`` (re-aimed under R29): the metal5 plate of one stacked
       C_f square tied to VDD drops the extracted channel's rejection to 30.1 dB at every corner.
       The first strap fault gave 34.0 to 35.9 dB on the single-MIM C_f.
   * - R4
     - A fault planted in a schematic that is drawn later reaches no simulation once the block is
       extracted, and no fault moved a model figure.
     - serious
     - R_s at half length in lerbias_ref, which stays schematic, so I_ref and the step double.
     - Fault ``rs_half_length`` on ``iref_typical``. ``make model-fault`` plants it in a copy of
       the tree and runs the model bench there: the model's step moves from 5.016 mV to 11.042 mV
       at tt, and the model still agrees with the transistors within 0.005 mV.
   * - R5
     - An injector that injects whenever the core is off fights the power-down clamps with a few
       microamps for as long as the IP is off.
     - minor
     - The injector is gated by the OR of the enables, and both pbias and nbias are clamped.
     - ``off_current`` row (enable bench).
   * - R6
     - 1 uA of start-up current left flowing into the running core moves I_ref by 5 to 10%.
     - minor
     - Residue of at most 0.1 uA at the fast corner, leakage of the off injector included.
     - ``injector_residue`` row (reference bench).
   * - R7
     - No bench ran an enable edge, so the clamp release, a restart on a 0-to-1 edge of the OR and
       one channel's disturbance of the other were never exercised.
     - minor
     - The startup bench restarts channel A alone after both enables were low, and the enable bench
       toggles en_b while A runs.
     - ``startup`` (worst of the ramp and the enable edge) and ``cross_disturb``; the sweep of the
       low time from 1 us to 1 ms (``make enable-sweep``) is recorded in ``doc/crossings.md``.
   * - R8
     - The plan named a native device that is not in the kit.
     - minor
     - The fallback is nfet_03v3_nvt, with about 8 times the pair area for equal flicker noise.
     - Nothing to run; the plan was corrected.
   * - R9
     - DNL was expected at all three corners, but a row with samples and no corner list is judged
       at the typical corner only.
     - minor
     - The 20 mismatch samples run at tt, and slow and fast run nominal once in the crossings run.
     - ``dnl`` row at tt; slow, fast and the crossings nominal in ``doc/crossings.md``.
   * - R10
     - Near I R_s = 50 mV the core is close to weak inversion, where the step follows absolute
       temperature rather than 1/(uCox R).
     - minor
     - The core is sized in moderate inversion and the model takes the step from simulation at
       each corner.
     - ``lsb_mv`` is printed at every corner by the whole bench, the model bench fits the step at
       every corner (``model_agreement``), and the datasheet gives the step against temperature.
       Between -40 and 85 C the step rises as T^0.82 to T^0.85, nearer the weak-inversion law.
   * - R11
     - An aggressor run from power-up needs 1.44 ms of 50 MHz logic, beyond a run's time-out.
     - minor
     - DC rows come from operating points at each code, which print I_ref, and the aggressor starts
       from the operating point.
     - CI wall time is recorded in the README; the aggressor bench starts from the operating
       point, runs 3 us at tt in CI (``aggressor_disturb``) and at slow and fast in
       ``make aggressor-corners``.
   * - R12
     - The start-up figure was timed from a supply ramp with both enables high. A start-up that
       answers only a supply ramp leaves the core at zero current after an enable edge, and a
       disabled gate clamped to the wrong rail turns its LNA stage hard on, with no row failing.
     - serious
     - settle_us is the worse of the ramp start and an en_a start after both enables were low;
       disabled gates and the off current have rows of their own.
     - ``startup``, ``off_gate`` and ``off_current``.
   * - R13
     - Extracting the DAC, buffer and filter one by one leaves the wiring between them out of every
       netlist. A VDD rail beside the gate wire adding 0.5 pF drops rejection at 1 MHz to about
       38 dB while the blocks alone still show 56 dB.
     - serious
     - The whole drawn lerbias_channel is extracted as one cell, checked by DRC and LVS as one cell,
       and its netlist serves every row held on the extracted channel.
     - ``signoff/lerbias_channel.toml`` (DRC, LVS and extraction of the one cell), and the
       ``lerbias_channel`` layout key in ``signoff/lerbias.toml``, which makes every bench
       simulate that extraction.

Review of the first landed circuit
----------------------------------

The landed schematic was read as netlists and waveforms (loop gain at three codes and corners,
supply rejection from 1 kHz to 1 GHz, the gate noise spectrum, the start-up and enable transients
and the whole bench's operating points). These findings were fixed after the first circuit landed.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R14
     - The stability bench broke the loop at the buffer's inverting input with a series source and
       read only the first unity crossing. Above 20 MHz the reading climbed back to about +24 dB,
       because the input pair's gate capacitance (about 7 pF a device) feeds the tap forward to the
       output, so a real second crossing would have passed unseen. The break also cannot be made
       inside a drawn cell.
     - serious
     - The loop gain was taken from the closed-loop response (by double injection since R42), T = H / (1 - H) with
       H = v(out) / v(tap), driven by a test current into the string top, so it runs on the
       extracted channel. The bench prints the phase margin at the first crossing, the gain margin
       at every 180 degree crossing above it, the closed-loop peaking up to a decade above the
       crossing (and the fed-forward gain beyond), and a 0.5 uA step's overshoot and settling at
       codes 0 and 63.
     - ``buffer_phase_margin``, ``buffer_gain_margin`` and ``buffer_overshoot`` (stability bench).
       The closed-loop reading was compared once with the series-source break on the schematic
       (``signoff sim signoff/lerbias.toml stability``, both decks, 2026-12-20): phase margins at
       codes 0, 32 and 63 were 87.3, 83.7 and 84.0 degrees by the break and 89.2, 92.8 and 93.9 by
       the closed loop at tt, and 83.6, 81.0 and 82.3 against 78.1, 84.6 and 85.8 at fast. The
       two differ by the fed-forward signal, which the closed loop counts as loop gain. The
       sweep stops at 100 MHz, because above it the test current reaches the tap 70 dB down
       and a reading from signals near the solver's floor gave a false 180 degree crossing
       (-10.7 dB of gain margin at slow on the extracted channel, with 2.4% overshoot in the
       step).
   * - R15
     - XMN2 (m = 8, the core's 1:8 ratio) and the mirror's multiplied cascode-bias devices shared
       one mismatch draw each, so a mismatch run understated the spread of I_ref and of each
       channel's currents.
     - minor
     - Every matched copy is a separate instance (XMN2[7:0], and the mirror's MB, MS, MEN and
       MCB per channel), and two sampled rows were added.
     - ``step_mismatch`` and ``buffer_offset`` (match bench, 20 samples at tt).
   * - R16
     - Code pins came from B-sources with floor(), so every code edge was instantaneous.
     - minor
     - Every code bit is its own source with a 2 ns edge through 1 kOhm. Enables already had
       2 ns edges.
     - dnl, settle and every bench through ``benches/harness.spice``.
   * - R17
     - R_f C_f is about 150 us, and no bench showed the gate pin settling.
     - minor
     - A settle bench powers up at code 0 and steps the code 0 to 63 and back, each held 2 ms,
       and prints the time to half an LSB.
     - ``gate_settle`` (settle bench).
   * - R18
     - On the schematic nothing couples VDD to the gate net, so rejection rises without bound
       above 10 MHz and the 1 MHz figure has no layout behind it.
     - serious
     - None on the schematic. The rows held on the extracted channel come from its extraction
       (R13), including the coupling of its wiring.
     - ``psrr`` on the extracted channel, and the planted layout fault on ``psrr``.
   * - R19
     - The aggressor bench (a sky130_fd_sc_hd counter at 50 MHz on the shared supply, 20 fF from
       a bus bit to each of channel A's current lines) moved channel A's buffer output by a steady
       +406 uV at tt, where the reference sent as gate voltages settles to about -20 uV. A bus
       edge moves the high-impedance node that each line feeds, and the follower rectifies the
       25 MHz ripple. The gate reaches that level once the filter has settled.
     - serious
     - Decoupling at each channel end, in the top level: 10 pF of MIM on ibias, which holds the
       buffer's tail and sink gates, and 5 pF on idac, which holds the string top. The bench runs
       3 us so that the decoupled nodes have settled in its window.
     - ``aggressor_disturb`` (aggressor bench, at most 60 uV at tt), and
       ``make aggressor-corners``.

Review of the drawn channel, the model and the aggressor bench
--------------------------------------------------------------

The signed-off two-channel design was read as layout, extracted netlist, decks and model code, and
parts of it were rerun: the kit's capm.10 expressions and Magic's antenna check on the drawn
channel, a psrr sweep of the extracted channel with inner nodes probed, the model bench at tt, and
a bench with separate grids for the reference and the LNA.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R20
     - The capm.10 expressions of the SKY130 KLayout DRC deck (capm must not straddle nwell, diff,
       tap, poly, li1 or met1) marked 1,364 edges on the drawn channel: C_f's units lay across
       R_f's strips, contacts and guard tap, and C_c across the buffer's input pair. signoff's DRC
       has no capm.10, so the channel passed it.
     - serious
     - C_f is 16 stacked squares (cap_mim_m3_1 under cap_mim_m3_2) above the buffer, with R_f in
       its own serpentine column beside them, and C_c is two stacked squares above the buffer's
       VDD rail. Nothing of nwell, diff, tap, poly, li or metal1 lies under a capm shape.
     - ``make capm10`` in ``make check`` (the rule's six expressions on the channel's GDS, 0
       markers), its planted case ``cc_over_input_pair`` in ``signoff/lerbias_channel.toml``
       (C_c back over the pair, 302 markers), and the 'tool:' row in ``signoff/pending``.
   * - R21
     - Both copies of the old aggressor bench shared one VDD node and an ideal ground, and the
       alternative sent the PMOS gate voltages to a local mirror at the channel. No difference
       between the ground and supply of the reference's place and the LNA's could appear, so
       the bench showed the current route as the noisier one (29.3 uV against 17.1 uV at tt).
       With 2 Ohm from each place to the pads and the digital current returning at the LNA, the
       channel fed by current moved the stub's gate-source voltage by -1.2 uV mean and 4.6 uV
       peak, and the same channel beside the reference with its gate wired over moved it by
       -973 uV mean and 7.8 mV peak, on top of a static -1.17 mV from the stub's own current.
     - serious
     - A new bench gives each copy a reference place and an LNA place, each joined to the pads
       by a 2.35 Ohm metal4 strap per rail (20 um by 1000 um) behind 1 Ohm pads, with the
       counter, the pin cells and the stub at the LNA. The alternative is the specification's:
       the channel beside the reference, its gate pin wired to the stub. The figure is the
       stub's gate pin against its own VSS, against the same copy on ideal grids, and bus
       coupling runs apart.
     - ``aggressor_disturb`` on the product (10.1 uV at tt in CI against 60 uV), with the
       alternative's error (2.84 mV) and their ratio printed. ``make aggressor-corners`` runs
       both channels and the coupling at tt, slow and fast (datasheet, Digital aggressor).
   * - R22
     - The model's channel deck simulates the same extracted channel at a current iterated to the
       mirror's, and interpolation between its own gate voltages agrees with the whole circuit
       within 9.8 uV, so no error of the model's form could fail ``model_agreement``.
     - serious
     - The model takes its parameters from leaf blocks alone at each corner: the reference with
       its mirror (each output's current against its voltage, supply admittance, current noise),
       the replica at 0.8, 1 and 1.2 times its current, lerbias_dac from an ideal current,
       lerbias_buffer in unity gain from an ideal bias current (offset swept over input levels
       on a 10 mV grid, gain, rejection, coupling into the gate), and lerbias_filter into the
       LNA stub. The three leaves are cut from the extracted channel's flat netlist by net
       prefix (``model/carve.py``). No deck that gives a parameter simulates the channel whole.
     - ``model_agreement``, and the new rows ``model_rejection`` (1 kHz and 1 MHz, codes 0, 32
       and 63) and ``model_noise``, on all three channels at every corner, against the whole
       circuit that the model bench simulates itself. ``make model-fault`` moves the model's
       step from 5.016 to 11.042 mV with the gate still within 0.013 mV.
   * - R23
     - psrr, noise, whole, match, dnl and stability printed I_ref without refusing a reference in
       its zero-current state, which gives high rejection and little noise. The noise bench took
       0 uVrms, and the whole and match decks labelled each operating point with the loop's code,
       so a failed point that kept the previous vectors would have been written under the next
       code. (ngspice 45 leaves an empty plot after a failed op, which signoff already voids.)
     - serious
     - Every bench that rests on an operating point, and the model, refuses I_ref below 1 uA
       (the enable bench at its running points). Noise refuses a total that is not positive.
       whole refuses tap(63) - tap(0) outside 50 to 80 steps of I_ref x 491.3 Ohm, which is 57 to
       71 over the corners and 54 to 75 over the crossings. The decks destroy every plot before
       each operating point and read the code back from the pins, and a repeated or broken code
       is refused.
     - Tests in ``tests/test_measure.py`` (whole span, dead reference in whole, psrr, noise, dnl,
       stability, enable and match, non-positive and NaN noise, repeated and broken codes) and in
       ``tests/test_model.py`` (dead reference at any code, repeated or missing channel codes, a
       ``destroy all`` before every op of the model's decks).
   * - R24
     - In the psrr and aggressor benches the code and enable pins came from ideal sources,
       while on the chip a high pin is logic on the shared VDD. The extraction holds 2.8 fF
       from code[5] to the tap and 4 to 13 fF from the lower bits to the tree and the string.
     - minor
     - In the psrr benches both enables and code bit 5 carry the supply's ac signal. The
       aggressor bench drives every pin from a sky130_fd_sc_hd__conb_1 tie cell on the LNA's
       grid.
     - ``psrr`` (70.91, 67.93 and 71.16 dB at tt, slow and fast against 70.94, 67.92 and 71.19
       with quiet pins, on the channel before the redraw) and ``aggressor_disturb``.
   * - R25
     - C_f's top plates and the gate's metal4 were the highest conductors in the filter, so about
       0.42 pF from a VDD strap that an integrator runs on metal5 would break the 40 dB row.
     - serious
     - The gate is the middle metal4 of the stacked C_f, with VSS on metal3 below and on a metal5
       sheet over the whole filter, R_f and the gate wire included.
     - ``psrr`` on the extracted channel (69.5, 67.3 and 69.2 dB at tt, slow and fast on the
       redrawn channel, before the logic pins followed VDD), and the fault ``vdd_on_cf_plate``.
   * - R26
     - Drawing the core removes the device probes that ten benches and the model use for I_ref,
       and the nodesets name inner nets of xref.
     - serious
     - Every bench reads I_ref as the drop across channel A's idac route resistor over its value
       (R36), the start-up as the drop across R_s normalised to its final value, and the
       injector residue from a bench copy of the injector held at the core's kick_n, nbias and
       VDD. The probes and the nodeset are written in ``benches/probes.spice`` alone, which is
       the one file that names nets inside the core, and every net it names is labelled in the
       drawn core's top cell, so the extraction keeps it.
     - Every bench and the model (a test refuses a model deck that names xref, xmirror or a
       device probe). The R_s fault still fails ``iref_typical`` through the route probe
       (22.1 uA).
   * - R27
     - The 5 pF at the string top, drawn inside the channel, would put a pole near 0.9 MHz below
       the follower's crossing and hide its overshoot from the stability bench.
     - minor
     - The channel-end decoupling is its own drawn cell, lerbias_decap (one stacked-MIM capacitor
       per line: about 10 pF on ibias and 5 pF on idac at the low-capacitance corner), placed
       beside each channel and joined in the top level. The stability bench ties the cell's
       idac pin to VSS, so only the ibias capacitor loads it.
     - ``buffer_overshoot`` and ``buffer_gain_margin`` (stability bench, extracted decoupling
       cell with its idac capacitor tied out), and ``decap_ibias`` and ``decap_idac`` in
       ``signoff/lerbias_decap.toml`` (11.87 and 5.93 pF at tt, extracted).
   * - R28
     - A ratio of the two copies' mean shifts would measure a bench constant: with the
       counter's 20 uA mean through a 2.4 Ohm strap the ground moves about 47 uV, so the ratio
       is about 4 dB, and its size follows the strap. Shifts taken from each copy's own
       operating point also drop the static offset of the stubs' current in the grid, which is
       what a current route removes.
     - serious
     - Each copy's error is taken against the same copy on ideal grids, at the operating point
       and over the window, so the static offset stays in. The ratio is printed, not a row,
       and the coupling is reported apart.
     - The aggressor bench's static, window-mean, peak and settled figures for both copies,
       and ``error_ratio`` (280 at tt in CI, 179 to 245 with two channels over the corners).
   * - R29
     - A metal5 VDD strap over the stacked C_f either shorts to its VSS top plate (a crash, which
       is no catch) or couples a few fF against the 0.4 pF needed, so the layout fault no longer
       fails psrr. A schematic fault in the reference reaches nothing once the core is drawn.
     - serious
     - The layout fault ties the metal5 plate of one stacked C_f square to VDD, about 1.27 pF onto
       the gate. The core's two faults are patches to its layout script: every kick path cut,
       and R_s at half length. The model's reference block is simulated from the extracted core.
     - Fault ``vdd_on_cf_plate`` on ``psrr`` (30.1 dB at tt, slow and fast), ``core_kick_open``
       on ``startup`` and ``core_rs_half_length`` on ``iref_typical`` in
       ``signoff/lerbias.toml``, ``core_rs_half_length`` on ``core_iref`` in
       ``signoff/lerbias_core.toml``, and ``make model-fault``.
   * - R30
     - CI took 24 min 37 s, of which the aggressor at tt was 10 to 15 minutes. A third
       channel, more configurations and faults, and an aggressor with twice the channels and
       pin cells would take a run past its time-out.
     - minor
     - In CI the aggressor runs channel A alone in each copy, one tie cell per copy, no pad
       inductance, and no coupling run. Both channels and the coupling run are
       ``make aggressor-corners``, with a 60-minute run limit.
     - Timed runs: the aggressor at tt took 448 s against 876 s for the old bench on the
       same machine, and the whole of CI took 25 min 16 s on a clean clone of commit cf7dcbf
       with 8 cores and nothing else running. With three channels it took 31 min 12 s on a clean
       clone of commit df3e1d3, of which
       545 s were the planted start-up fault rerunning the longer start-up bench. The bench's
       events were shortened, the aggressor's row stands first among the project's own, and the
       two configurations run side by side: 23 min 24 s on a clean clone of commit 873e985.
   * - R31
     - Magic's antenna check found the gates of XMINVP_5 at an effective ratio of 650 and XMINVN_4
       at 431 on metal3, against 400: long code lines reach small inverter gates with no diode,
       and signoff runs no antenna rules.
     - minor
     - A sky130_fd_pr__diode_pw2nd_05v5 (0.45 x 0.45 um) on every code line at the foot of its
       tree column, held in the DAC's schematic as DANT[5:0].
     - ``make antenna`` in ``make check`` (0 feedback areas since R32), and the 'tool:' row in
       ``signoff/pending``.

Review of the landed repairs and of the plan for the third stage
-----------------------------------------------------------------

The redrawn channel was read as layout, extracted netlist and checks, with Magic's antenna check
counted from its feedback list, and the plan for the third stage and the drawn core was read
against the specification and the landed design.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R32
     - ``make antenna`` counted log lines that begin with "Antenna violation", but Magic's
       antennacheck puts what it finds into its feedback list and prints only "antennacheck
       finished.". On the channel as drawn before the code-line diodes the script printed 0
       violations while the feedback list held 68 areas, so the check could not fail.
     - serious
     - The script clears the feedback list before antennacheck, prints its count and every area
       after it, and ``make antenna`` fails on any area and on a log without the count.
     - ``make antenna`` (0 areas on the channel), and the fault ``no_code_line_diodes`` of
       ``signoff/lerbias_channel.toml``: the DAC's layout script without the six code-line
       diodes gives 68 areas on metal3 and the check's failure line.
   * - R33
     - Rejection below 10 kHz fell with the code: 35.6 dB at 100 Hz and 38.8 dB at 1 kHz at code
       63 (tt), because I_ref moved by 4.6 %/V. MN2's drain sat at pbias, one PMOS V_SG below
       VDD, so its drain-source voltage followed the supply.
     - serious
     - An NMOS cascode MNC2 (W 20, L 2) holds MN2's drain near 0.3 V, its gate ncas from a quarter
       copy of MP2 into a narrow, long NMOS diode (MNN, W 1, L 8). With the drain held, the PMOS
       units sat near triode at slow and still followed VDD, so the cascode-bias diodes went from
       L 4 to L 6. I_ref's supply sensitivity with the outputs held is 0.08, 0.15 and 0.06 %/V at
       tt, slow and fast (the model's reference block, enables on the supply).
     - ``psrr_low`` (at least 60 dB at 1 kHz, codes 0, 32 and 63, every enabled gate, 100 Hz
       printed beside it): 64.72, 61.98 and 65.65 dB at tt, slow and fast in the CI run, and at least 60.8 dB at every crossing of
       ``doc/crossings.md``. ``model_rejection`` follows it through the leaf blocks.
   * - R34
     - A cascode gate biased from the core sits at 0 V while the core carries no current, so the
       old kick (nbias and the PMOS cascode gate) could not start MN2's branch, and its sense,
       which read nbias, ended the kick with the loop still open.
     - serious
     - The kick also lifts ncas (MINJC), ncas is clamped to VSS while disabled (MCNC), and the
       sense reads the MN2 branch's current through a copy of that branch's PMOS stack (a half
       copy of MP2, MSP, under a copy of its cascode, MSC, on vcas) against a weak pull-down
       from the enable (eight W 0.42, L 8 NMOS in series, 0.7 to 1.8 uA), so the kick ends only
       once the branch carries current through its cascodes. Two inverters turn sense into
       kick and kick_n.
     - ``startup`` on the extracted core (12.37, 14.86 and 10.25 us at tt, slow and fast in the CI run), the enable sweep of
       ``doc/crossings.md`` (1 us to 1 ms low), and the fault ``core_kick_open``, which cuts all
       three kick paths in the core's layout script and leaves the reference at zero current.
   * - R35
     - One decoupling subcircuit for every channel end would put the 5 pF back at the string top
       in the stability bench, and a decoupling cell that is not listed would have no DRC, LVS
       or own layout checks.
     - minor
     - lerbias_decap is a listed cell with its own layout key, one capacitor per line, and its
       own configuration. ``make capm10`` and ``make antenna`` run on every drawn GDS (core,
       channel and decoupling cell).
     - ``signoff/lerbias_decap.toml`` (DRC, LVS, extraction, ``decap_ibias``, ``decap_idac`` and
       two planted layout faults caught by the own checks), and the stability bench's rows.
   * - R36
     - A zero-volt source on a mirror output line would be an ideal source between the blocks
       in the product's netlist, and a line behind one channel's enable reads 0 while another
       channel runs.
     - serious
     - I_ref is the drop across ``rroute_idac_a``, a route resistor that the top level already
       has (``route_ohm``, 200 Ohm), over its value. The mirror is 1:1 within 0.05 % (-0.019 % at
       tt, -0.035 % at slow). The start-up bench, whose channel C starts while A is off, reads
       the R_s drop and scales it by the ratio of the two probes where A runs.
     - ``iref`` and ``iref_typical`` (10.04 uA at tt), and the startup bench's three starts.
   * - R37
     - Step mismatch over three pairs had no budget: one pair gave 1.15 % at tt and 1.69 % at
       sf_cold against 2 %, and the worst of three pairs was estimated at 1.4 % and 2.0 %.
     - serious
     - The idac output units (MUDA, MUDB, MUDC) and the reference's PMOS pair (MP1, MP2) go from
       W/L = 40/8 to 49/9.8, 1.5 times the area at the same W/L, so the operating point and the
       1:1 ratio hold. The match bench takes the worst of the pairs A-B, A-C and B-C.
     - ``step_mismatch`` over the worst pair, 20 samples: 0.97 to 0.81 % at tt, 1.52 to 1.29 % at
       sf_cold and 1.15 to 1.01 % at fs_cold, before and after the change, on the schematic
       reference and mirror with the extracted channel.

Review of the fast-start mode
-----------------------------

The plan's fast-start mode was read against the landed buffer, filter and benches (R38 to R40).
R41 was found here while the bypass was simulated and drawn.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R38
     - An NMOS bypass across R_f is off at the top codes at the slow corner. At ss, 1.62 V and
       -40 C the gate sits near 0.88 V at code 63, so an NMOS driven to 1.62 V has 0.74 V of
       gate-source voltage with 0.88 V of source-body bias, and a small switch would be hundreds
       of kOhm or more.
     - serious
     - A complementary low-threshold switch like the DAC tree's (lerbias_bypass: MSN
       nfet_01v8_lvt W 6 L 0.15 and MSP pfet_01v8_lvt W 12 L 0.35, the PMOS gate from a local
       inverter). Its worst on-resistance at ss, 1.62 V, -40 C and mid-rail is about 2 kOhm
       (schematic, W 4 and 8 gave 3.1 kOhm), a fifth of the resistor in series.
     - ``fast_settle`` at every corner (9.85, 13.57 and 6.62 us at tt, slow and fast, the enable
       at code 63 the slowest event), and the fault ``fast_bypass_input_open``, which leaves the
       switch's input off the buffer output in the layout script; the gate then follows R_f C_f
       and ``fast_settle`` reads its whole 150 us window at every corner. The planted case with
       both switch gates unconnected (``fast_bypass_gates_open``) makes the bench's operating
       point fail and is a listed miss in ``signoff/pending``.
   * - R39
     - A bypass of a few kOhm puts C_f on the buffer output: 40 pF on an output stage with gm
       near 0.4 mS gives a pole near 1 MHz, under the follower's 3 MHz crossing, and an estimated
       phase margin of 30 to 50 degrees.
     - serious
     - A fixed res_high_po resistor RB (W 1, L 28, about 10 kOhm) in series with the switch. It
       sets the fast time constant with C_f (about 0.5 us) and makes the load resistive above
       about 400 kHz. In fast mode the loop gain has a pole-zero doublet near 300 to 400 kHz and
       crosses at 1.4 to 2.6 MHz.
     - ``fast_phase_margin`` (at least 60 degrees), ``fast_gain_margin`` (at least 6 dB) and
       ``fast_overshoot`` (at most 10 %), codes 0, 32 and 63, the stability bench's second pass
       with the fast pin high: 85.0, 86.3 and 81.2 degrees, 15.8, 17.3 and 14.2 dB, and 7.1, 6.5
       and 7.0 % at tt, slow and fast.
   * - R40
     - A sink boost for fast falls rested on a slip of a factor of 1,000 (15 uA into 40 pF is
       0.375 V/us, not per ms), and the boost's stop would bump the buffer output by 0.3 to 0.45 V
       with the switch still closed.
     - minor
     - No boost. The output stage is unchanged, and a full-scale fall slews in under 1 us before
       the RC tail.
     - ``fast_settle``'s fall event (63 to 0: 2.18, 3.90 and 1.59 us at tt, slow and fast), and the
       normal-mode stability rows, which are unchanged in what they measure.
   * - R41
     - With the fast pin low the switch's PMOS gate sits at VDD, and its overlap and junctions
       to the n-well couple VDD onto the gate net, and the fast pin's falling edge puts the
       switch's channel charge on C_f.
     - minor
     - The switch sits on the buffer side of RB, the fast line runs on metal3 in the gap beside
       the DAC, away from R_f and the gate net (0.13 fF from fast to gate in the extraction). The
       cost was measured, not removed: the
       bypass takes about 1.3 dB from the 1 MHz rejection and 0.6 dB from the 1 kHz rejection
       at code 63 (schematic, tt), and above about 10 MHz the rejection now settles near 77 dB
       instead of rising to about 90 dB at 100 MHz (spectra run, extraction), within the plan's
       budget of 40 fF onto the gate net for 60 dB. Tying MSP's n-well to its source instead of
       VDD gave back 1.4 dB and 0.4 dB at slow on the schematic and was not drawn.
     - ``psrr`` and ``psrr_low`` with every fast pin at VSS (67.63, 66.42 and 67.12 dB, and 64.02,
       61.48 and 64.93 dB at tt, slow and fast on the extraction, against 68.84, 66.85, 68.58 and
       64.72, 61.98, 65.65 dB before the bypass), and ``fast_exit_step`` (0.035, 0.040 and 0.051
       mV at tt, slow and fast, under the 0.5 mV limit).
   * - R42
     - The closed-loop reading hid MP1's gate load, which the pair's tail bootstraps; opened at the
       inverting input, the fast corner gave 56 degrees.
     - serious
     - Double injection at the inverting input; pair 100/4 um.
     - ``buffer_phase_margin``, ``fast_phase_margin`` (stability bench).
