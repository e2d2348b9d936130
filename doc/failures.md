# Design failures

Each note gives what failed, why, and what changed. Figures are from schematic simulation at the corner named.

## Reference and mirror

- **Mirror outputs 5% off the reference current.** The output units sit at a source-drain voltage of 0.2 to 0.36 V under their cascodes, near triode, while an uncascoded reference diode sat at its full V_SG. The reference's PMOS pair now has matching cascodes, and the outputs agree with I_ref within 0.05%.
- **Start-up took 25 to 41 us.** The injector into nbias alone had to charge the cascode gate line through the weak cascode-bias branch. MINJV now pulls the cascode gate low while the sense node is high, and start-up from the 10 us ramp takes 9 to 15 us.
- **Reference logic leaked 37 nA at fast.** The enable NOR and inverter were at L = 0.15 um. They are at L = 0.5 um now.
- **Disabled mirror outputs leaked 31 nA per channel at fast.** Pulling only the cascode gate to VDD leaves an lvt cascode at V_GS = 0, which still conducts at 85 C. Each output now has a pass switch and a pull-down to VSS when its channel is off.
- **Switching one channel disturbed the other.** A shared cascode bias passed to each channel through a switch shared its charge with the newly enabled line. Each channel now has its own cascode-bias branch.
- **A start-up sense that compared the MN2 branch with MN1's current held the kick on.** With the cascode on MN2, the first sense set a quarter copy of MP2 (the MN2 branch's current) against an eighth copy of MN1. The injector's own 11.7 uA flows through MN1, so the two copies balanced with sense at 0.2 V, the kick never ended and I_ref sat at 14.9 uA at tt. The pull-down is now a fixed weak current from the enable alone, so the kick ends once the MN2 branch carries about four times that current.
- **The start-up's weak pull-down stopped the slow corner's runs.** It was first four nfet_01v8 of W 0.42 um and L 20 um in series. The kit's model for that size has a negative pclm at ss, a fatal parameter check, so every bench at slow failed its first operating point. It was then six devices of L 8 um in series.
- **At -40 C and 1.98 V the start-up sense sat at its threshold, and a floating pbias could end the kick.** In the crossings run the six-device pull-down drew 2.42 uA at fast_cold, as much as the quarter copy of MP2 could give, so sense sat 0.3 V below VDD, and 13 of 160 match samples at cold_high and fast_cold and the whole bench at fast_cold lost their operating point. A half copy of MP2 cured the margin but then failed to start from the supply ramp at fast_cold: pbias was left low while the PMOS cascode gate sat at VDD, so the copy conducted although MP2's branch carried nothing, and sense never fell. The copy is now a half copy of MP2 (MSP) in series with a copy of its cascode (MSC, gate on vcas), so it reads the branch's current only when the cascodes conduct, and the pull-down is eight devices (0.7 to 1.8 uA). The schematic with outputs held at 0.9 V then gives sense within 60 mV of VDD at every corner and crossing tried, and starts from the ramp at fast_cold in 9.4 us.
- **The cascode on MN2 left 0.14 %/V of supply sensitivity at slow.** With MN2's drain held, the PMOS units sat at 0.2 V of source-drain voltage at 1.62 V, -40 C and ss, near triode, so their currents followed VDD through the cascode-bias line. The cascode-bias diodes (MB and the mirror's MBA, MBB, MBC) went from L 4 to L 6 um, which lowers the cascode gates and gives the units about 0.27 V. I_ref's sensitivity fell to 0.002 %/V at tt and under 0.02 %/V at the extremes (schematic, outputs held at 0.9 V), and psrr_low rose from 59.97 to 62.07 dB at slow.

## DAC

- **String top at 1.016 V at slow.** The first replica (W = 40 um) ran at too high a current density. It is 24 fingers of 4 um (W = 96 um) now, which puts the string top at 0.987 V at slow against the 1.0 V budget.
- **Switch path of 538 kOhm at slow.** Transmission gates of W = 0.42 um and L = 0.5 um fell into their dead zone near 0.83 V at 1.62 V. They are nfet_01v8_lvt W = 0.84 um, L = 0.15 um and pfet_01v8_lvt W = 1.5 um, L = 0.35 um now (157 kOhm worst path).

## Buffer

- **Phase margin of 56 degrees at fast, read as 74.** The stability bench took the follower's loop gain from its closed-loop response, T = H / (1 - H) with H = v(out) / v(tap). A signal that enters at the tap moves the pair's tail with it, which bootstraps the inverting input's gate capacitance (MP1, 200/4 um, about 2.2 pF at the crossing), so that capacitance appeared as a feed-forward zero worth about 18 degrees. Opened at MP1's gates by double injection (extracted channel, commit e988633), the loop gave 63.1, 66.5 and 56.4 degrees at tt, slow and fast, and 53.2, 57.6, 55.1 and 59.2 degrees at the hot_low, fast_cold, res_low_ss and fs_cold crossings. The bench now reads the loop by double injection, and MP1 and MP2 are 100/4 um, which halves that load; the worst margin is 77.4 degrees at the CI corners and 72.9 at the crossings. Two other mends were tried on the extracted netlist with the devices edited, and set aside. The pair at 200/2 um gave at least 69.8 degrees, but its lower output resistance cut the loop gain below 1 kHz, and psrr_low fell to 60.3 dB at slow and 58.6 dB at sf_cold. C_c 25 % larger with R_z at 50 um gave 67 to 70 degrees at fast and the worst crossings and took 0.4 dB from psrr_low at slow, and larger squares do not fit the channel, whose height R_f sets.
- **Low first-stage gain with L = 2 um in the input pair.** The pair's output conductance limited the gain. The pair is at L = 4 um now, and the open-loop gain is 74 to 76 dB over the corners.

## Whole circuit

- **Off current of 162 nA at fast, against 100 nA.** Each DAC's bit inverters (L = 0.15 um) leaked 37 nA, and each buffer's lvt output stage leaked 39 nA with its gate at VDD. The bit inverters and the buffer's enable inverter are at L = 0.5 um now, and a standard-threshold header (MH) cuts the output stage from VDD while the channel is off. The off current is 11 nA at fast. The header's drop adds about 0.3 mV of systematic buffer offset, well inside the 10 mV limits.

- **Bus coupling on the current lines moved the gate by 0.4 mV.** In the aggressor bench, 20 fF from a counter bit onto each of channel A's current lines made the follower rectify a 25 MHz ripple into a steady shift of its output, which the gate reaches once the filter has settled. With no decoupling the shift was +406 uV at tt, +459 uV with only the ibias line coupled and -55 uV with only idac. The reference sent as gate voltages settles to about -20 uV. 5 pF on each ibias line at the channel end gave 23 uV at tt and 83 uV at fast, but -388 uV at slow, where the idac line dominates (111 uV with idac uncoupled). 5 pF at the string top as well removed the idac part at slow. The product now has 10 pF on ibias and 5 pF on idac at each channel end, which settled to 30, 40 and 44 uV at tt, slow and fast over the last 0.32 us of a 2 us run. 20 pF and 10 pF settled lower but were still falling at 2 us. The run now lasts 3 us, because the decoupled nodes take about 1.5 us to settle and the 2 us run's window, from 0.72 us, read that settling as a shift of up to 117 uV.

## Layout

- **The first channel assembly drew a broken DAC and no vias.** The top script switched Magic to micron units before the blocks were drawn. The DAC's script and the kit's via helpers read box sizes in internal units, so the string came out with 4 resistors in place of 68 and every via2 was refused (LVS found the tap and out nets open). Micron units are now set only while a block's size and ports are read, and the drawn channel passes DRC and LVS as one cell.

- **The redrawn filter broke capm.2b_a and capm.11 by 1.3 um.** Magic places a cell by the lower-left corner of its bounding box, not by its origin, and the first stacked C_f array began 1.3 um right of the filter's origin. The filter therefore landed 1.3 um left of the buffer, with its metal3 plate 1.0 um from the VDD column. The filter's VSS rail now starts at its origin, under the buffer's own rail.
- **The antenna diodes first simulated as 1.2 kA at 0.5 V.** The xschem diode symbol's template gives area in units of 1e-12 um2 (area=1e12 for 1 um2), while the kit's diode subcircuit and Magic's extraction take um2 and um. LVS matched either way. The schematic now states area=0.2025 and perim=1.8, as extracted, which gives 3.5 nA forward at 0.5 V and 1.8 pA reverse at 1.8 V at tt.
- **The core's first draft had 20 antenna areas.** Its sense and kick gate tracks ran long on metal2 before their via to the metal3 column, so Magic's antenna check found 20 gates over the ratio. The metal3 columns now sit over the rows near their vias, and the check reads 0 areas.
- **Eight pull-down devices widened the core past its aim.** The start-up's longer stack made the last cascode row 218 um long and the core 52,743 um2. Channel A's and B's output switches moved to the ends of the reference's two cascode rows, and the core is 48,145 um2.

## Benches

- **Gain margin of -10.7 dB at slow on the extracted channel.** The stability sweep ran to 1 GHz. Above a few hundred megahertz the test current reached the tap 100 dB down, and T = H / (1 - H) computed from signals near the solver's floor crossed 180 degrees at about 800 MHz. The step response overshot by 2.4% only. The sweep now stops at 100 MHz, about thirty times the crossing, and the gain margin is 8.9 to 12.7 dB on the extracted channel.
- **The DNL staircase failed at 9 of 10 nominal corners in the crossings run.** Its check that the pins hold each code allowed 0.001 code, and the trapezoidal integrator left the pins ringing by a few millivolts from one time point to the next (code 15.9956 and 16.0044 at slow). The check now allows 0.05 code, which still refuses a wrong code.

- **The coupling run of the new aggressor bench coupled twice the wire it meant.** Each route has a coupling capacitor at each end of its pi section, and the run set each of them to the full 20 fF, so every route saw 40 fF. The product's coupling figure read about 117 uV at tt. Each end now gets 10 fF, and the figure is 29.5 uV, close to the 29.3 uV of the old bench with the same 20 fF.
- **The aggressor's slow run with both channels passed 30 minutes.** Its two transients (on the grid, then with bus coupling on ideal grids) took 2,031 s at slow, past signoff's default run limit, so `make aggressor-corners` stopped there. Its configuration now allows 60 minutes a run. CI's aggressor runs channel A alone without the coupling run and takes about 7.5 minutes at tt.

## Test faults

- **The first start-up fault was not caught.** With only MINJ disconnected, the reference still started in 13 us through MINJV, which also acts as an injector. The planted fault now leaves both injectors unconnected, and the reference then stays at zero current at every corner.
- **CI with three channels took 31 minutes.** A clean-clone run on commit df3e1d3 took 31 min 12 s against the 30-minute aim. The planted start-up fault reruns the start-up bench at every corner, two corners at a time, and with channel C's start added that bench ran 190 us of the whole circuit, so the fault alone took 545 s. The start-up bench now takes the enables low at 40 us and follows each start for 25 us, with the same row figures, and the run on commit 873e985 took 23 min 24 s with the faults at 303 s. Before that run two other changes were already in: the aggressor, the longest single run, had started last in a run on 7755ab3 (18 minutes in), so its row now stands first among the project's own and it starts right after the locked rows' runs (11 minutes in), and the two configurations run side by side.
- **The own antenna check could not fail.** `make antenna` counted log lines that begin with "Antenna violation", but Magic's antennacheck writes what it finds into its feedback list and logs only "antennacheck finished.". On the channel without its code-line diodes the check printed 0 violations while the feedback list held 68 areas. The script now clears the feedback list before the check and prints its count and each area after it, and the Makefile fails on any area and on a log without the count. The planted case `no_code_line_diodes` gives 68 areas and the failure line.

- **The bypass's first planted case was not caught.** It left both gates of the bypass switch unconnected in the layout script, and the fault was meant to fail fast_settle. ngspice found the floating gate net singular, the fast bench's normal-mode operating point at code 0 failed, and the bench refused the run at every corner, which signoff counts as a crash and not as a catch (CI run on commit cb8ff05). The case stays in as planted and is listed as a miss in `signoff/pending`. A second case leaves the via between the switch's input track and the buffer output out, so the circuit stays well defined, and fast_settle then reads its whole 150 us window.

## Model

- **The leaf-block model first missed the gate's rejection at 1 MHz by 1.16 dB.** The extraction holds 2.2 fF from the buffer's Miller zero node to the gate net, a path from VDD onto the gate that bypasses the filter. The model chained the buffer's output and the filter only, so it left that path out. The buffer's deck now measures the current that the buffer couples into its gate pin, and the model passes it through the filter's output impedance; the largest rejection error is 0.31 to 0.35 dB over the corners.
- **The model's rejection error rose to 1.4 dB when the fast-start bypass was added.** The open bypass couples VDD onto the gate net through MSP's overlap and junctions (its gate and n-well sit at VDD while the fast pin is low), and the transistors' 1 MHz rejection at mid code fell from 70.47 to 69.16 dB on the schematic. The model's filter leaf was lerbias_filter alone, so the model kept the old figure, and its rejection error became 1.36, 0.89 and 1.65 dB at tt, slow and fast. The filter's leaf deck now simulates lerbias_filter with the open bypass across it, which also brings the bypass's leakage into the gate level, and the error is back to 0.15 to 0.27 dB.
