# Characterisation

`python -m char` (make lib) writes the Liberty files lib/tt/plesiosync_tt.lib and lib/ss/plesiosync_ss.lib for CMLLAT_X1, CMLDFFR_X1 and CML2CMOS_X1. It simulates the netlists that `signoff extract` writes (build/extracted, with parasitics "rc") in ngspice, with the kit's corner models as the locked specification names them (tt: mos tt, typical passives and npn13G2 at 27 °C and 3.3 V; ss: mos ss, wcs passives and npn13G2 at 125 °C and 3.135 V). VBIAS comes from a BIASREF_X1, the signoff fixture, which here draws from its own copy of VCC, so the supply current of a run is the cell's own. Hung on VCC itself, its operating point did not converge in one of our runs. `python -m char.specify` writes the specify block of each Verilog model from the committed tt Liberty, so that a model does not change with the last digit of each characterisation. `make views` copies the new Liberty files over the committed ones and then remakes the models, and signoff's rebuilt check compares the committed files with those just built (Liberty figures within 1 %).

## Driver, thresholds and levels

| Item | Value |
|---|---|
| Input levels (D, CK, R and complements) | L1, VCC − 1.2 V and VCC − 0.85 V |
| Driver | straight ramp; the complement of each pair moves at the same time |
| Input threshold | 50 % of the L1 swing |
| Output threshold | 50 % of the output's own settled swing before and after the edge |
| Slew thresholds | 20 % and 80 % |
| Output levels in the signoff configuration | VCC − 1.06 V (highest 0) and VCC − 0.86 V (lowest 1) |
| Loads | the same capacitance on Q and QN |
| CML2CMOS_X1 | A and AN at L1; Y on VDD, which the corners give as `vdd_cmos` (1.2 V at tt, 1.08 V at ss), thresholds on Y's own swing |
| Simulator | ngspice, `.option klu method=gear reltol=1e-4`, 10 ps print step, one thread per run; a run whose operating point fails under KLU is run again with the default solver. CML2CMOS_X1 runs with the default solver alone, because under KLU its transient took steps of about 1.4 ps through the settled states and did not finish 1 ns in two minutes |

Q and QN settle at VCC − 0.83 V and VCC − 1.17 V at tt and at VCC − 0.75 V and VCC − 1.08 V at ss, so one band of output levels for both corners is centred on VCC − 0.96 V. That middle is also where an output that must stand is judged, in our constraint searches and in signoff's arcs check.

## Tables

Delay and transition tables are 3 × 3: input transition 10, 30 and 60 ps and load 2, 8 and 20 fF. Pins that are not swept are driven at 30 ps. Every run starts from a defined state (the latch transparent, the flop in reset) and measures both edges of Q and QN.

| Arc | Timing type | Sense | Side states run |
|---|---|---|---|
| CMLLAT_X1 CK to Q, QN | rising_edge | non_unate | one |
| CMLLAT_X1 D to Q | combinational | positive_unate | CK high |
| CMLLAT_X1 D to QN | combinational | negative_unate | CK high |
| CMLDFFR_X1 CK to Q, QN | rising_edge | non_unate | one |
| CMLDFFR_X1 R to Q | clear | negative_unate | CK and D high and low, slowest taken |
| CMLDFFR_X1 R to QN | preset | positive_unate | CK and D high and low, slowest taken |
| CML2CMOS_X1 A to Y | combinational | positive_unate | one |

Setup, hold, recovery and removal are one-point tables at 30 ps on both pins. Each is a bisection for the least offset at which the cell works, six steps after both ends of the bracket have been run, so it is found to within 1.9 ps (setup, 120 ps bracket) to 3.8 ps (removal, 240 ps), and the value written is the end that works. The cell works when Q − QN ends at least 0.1 V on the expected side, and, for hold and removal, when neither Q nor QN crosses the middle of the output levels once the state is set. Minimum pulse widths (CK high for the latch; CK high and low and R high for the flop) are found the same way, with the pulse measured at 50 %, at 8 fF. R's pulse starts at 1.0 ns in each of the four CK and D states of the reset arcs, with Q at 1, and the Liberty takes the longest (CK and D high at both corners):

| R pulse, side state | tt | ss |
|---|---|---|
| CK low, D low | 46.17 ps | 51.02 ps |
| CK low, D high | 48.59 ps | 53.44 ps |
| CK high, D low | 51.02 ps | 58.28 ps |
| CK high, D high | 53.44 ps | 60.70 ps |

These are each search alone through `char.characterise.least_working` on the extracted netlists of commit 57dfd54, found to within 2.4 ps (155 ps bracket). Both states with CK high, the master closed, need more than both with CK low.

The constraint tables carry no load index, so setup and hold of D are searched at 2 and 20 fF, the ends of the delay tables' load range, and with two clocks, and each table takes the worst (largest) of the four searches:

| Clock | CMLLAT_X1 | CMLDFFR_X1 |
|---|---|---|
| at rest | CK high from the operating point, falling at 0.8 ns | 250 ps phases, the judged rise at 0.8 ns |
| running | from 0.2 ns at its least CK high width in both phases, the judged fall at 0.8 ns | from 0.2 ns at its least CK high and low widths, the judged rise at 0.8 ns |

The running clock's phases are the pulse widths that the same characterisation finds at that corner, so its setup and hold searches start once those are found. The latch's Liberty states no least CK low width, so its clock runs both phases at the high width. D holds its old value over the earlier edges, and CK stays put after the judged edge. A hold in a running clock is judged from half the last phase before the judged edge on. Recovery and removal of R are searched at rest only, at 8 fF.

Each search alone, through `char.characterise.least_working` on the extracted netlists of commit 746a3f7 with the running clock at the Liberty's pulse widths, gave the values below in ps (rest and running, each at 2 / 20 fF); the largest of each four is the Liberty's. In a running clock the cell is still recovering from the previous edge when D moves, and the latch's hold pair takes Q and QN from the output followers, so a larger load slows its capture.

| Figure | tt rest | tt running | ss rest | ss running |
|---|---|---|---|---|
| CMLLAT_X1 setup, D rise | 16.25 / 16.25 | 14.38 / 16.25 | 14.38 / 14.38 | 14.38 / 18.13 |
| CMLLAT_X1 setup, D fall | 6.88 / 8.75 | 14.38 / 16.25 | 5.00 / 8.75 | 12.50 / 18.13 |
| CMLLAT_X1 hold, D rise | −3.75 / −7.50 | −1.88 / −3.75 | 31.88 / 30.00 | −5.63 / −7.50 |
| CMLLAT_X1 hold, D fall | 3.75 / 1.88 | −1.88 / −3.75 | 39.38 / 35.63 | −9.38 / −13.13 |
| CMLDFFR_X1 setup, D rise | 6.88 / 6.88 | 12.50 / 12.50 | 5.00 / 5.00 | 12.50 / 12.50 |
| CMLDFFR_X1 setup, D fall | 12.50 / 12.50 | 16.25 / 16.25 | 10.63 / 10.63 | 16.25 / 16.25 |
| CMLDFFR_X1 hold, D rise | −5.63 / −5.63 | −9.38 / −9.38 | −3.75 / −3.75 | −11.25 / −11.25 |
| CMLDFFR_X1 hold, D fall | −9.38 / −9.38 | −13.13 / −13.13 | −7.50 / −7.50 | −15.00 / −15.00 |

CML2CMOS_X1 has no constraints. Its output settles about 0.7 ns after A at ss, so its runs allow 1.2 ns for the output to settle and take each edge's energy over 1.55 ns. Pin capacitance is the charge into a pin over equal numbers of rising and falling edges, over the L1 swing, so that the base current cancels. It is averaged over the runs that move the pin. Leakage is the supply power over the last 50 ps of a 0.6 ns run that ends in the state. It is the power of every supply rail of the cell (VCC, and VDD for CML2CMOS_X1). A CML cell draws its tail and follower currents in every state, so this is its static power. CML2CMOS_X1 draws the tail of its nMOS pair once from VDD with A high and twice with A low, 0.16 mW more at tt.

## Energy

The energy of an edge is the supply energy of every rail in a window from 50 ps before the input edge (350 ps long for the CML cells, 1.55 ns for CML2CMOS_X1), less the static power, less C·V² for each loaded output that rises at that edge, with V the output's rail (VCC for Q and QN, VDD for Y). This is signoff's definition. The static power is read in a 100 ps window that ends 50 ps before the edge, for the state before it, and before the next input edge (or the end of the run), for the state after it. The first applies up to the output's threshold time and the second from then on, so a state that draws more (CML2CMOS_X1 on VDD) does not count as energy of the edge. A current switch draws the same current in both states, so a rise and a fall together come to about −2·C·VCC², and the tables are negative. A power tool that adds ½·C·VCC² for each output edge then recovers the static power alone. Each output carries the whole energy of the edge, since Q and QN always switch together, so a tool that sums internal energy over both outputs counts it twice. The energy of CML2CMOS_X1 is positive, about 30 fJ for a rise and 115 fJ for a fall of Y at tt, mostly the current through the mirror XM8 to XM10 and the inverters while O crosses.

## Runs

| Part | Runs per corner |
|---|---|
| Delay tables, CMLLAT_X1 (CK, D) | 18 |
| Delay tables, CMLDFFR_X1 (CK, and R in four side states) | 45 |
| Constraint and pulse-width searches, 41 of them, 8 runs each | 328 |
| Delay tables, CML2CMOS_X1 (A) | 9 |
| Leakage states | 8 |
| All | 408 |

The two corners take 816 runs. Their times are in doc/ci_budget.

## Checks

signoff's arcs check simulates the tables again, at one grid point and at bends, with its own walk through the states. On commit e59ad7e (`signoff run --only liberty,arcs,rebuilt,logic`, 1409 s on 8 cores) every delay, transition, setup, hold, recovery, removal, capacitance and energy passed at tt and ss. Leakage did not, for reasons of the tool that signoff/pending gives: signoff counts the supply of the VBIAS fixture in a cell's leakage, and its operating point for CMLDFFR_X1 at tt did not converge. The fixture of the signoff configuration stays on VCC, because on a copy of VCC the logic check's transient of CMLDFFR_X1 stopped at 237 ns with too small a time step.

On commit 746a3f7 (`signoff run --only liberty,arcs,rebuilt`, arcs 643 s on 8 cores) every setup and hold of the table above passed at tt and ss: the cells work at the table plus the tolerance and are disturbed short of it, in signoff's own stimulus.

The bench `clocked` (benches/clocked.py, a command bench for each of CMLLAT_X1 and CMLDFFR_X1) is our second simulation of setup and hold. It reads both from the committed Liberty of the corner, and on signoff's extracted cell with VBIAS from BIASREF_X1 it moves D at each plus 5 % or 2 ps before (setup) or after (hold) the last edge of a running 10 GHz clock with 30 ps edges, which started at 0.3 ns, at 2, 8 and 20 fF. It releases R at the flop's recovery and removal the same way, with D high. Its rows `latch_setup_clocked`, `latch_hold_clocked`, `dffr_setup_clocked`, `dffr_hold_clocked`, `dffr_recovery_clocked` and `dffr_removal_clocked` are 1 when every case works. With the Liberty of 746a3f7 the setup, hold and removal rows are 1 at tt and ss, with Q − QN at least 0.333 V on the expected side (`signoff sim` of `clocked_latch` and `clocked_dffr`). That is the full output swing: by hand at tt, the tail of 0.3985 mA times the 876 Ω load gives 0.349 V, and the cases end at 0.335 to 0.341 V there. The recovery row is 0 at both corners: R released 1.75 ps before the last rise at tt (7.4 ps at ss) leaves the flop in reset at every load, since recovery is searched with CK at rest only, and it is listed in signoff/pending.

signoff's arcs check does not simulate min_pulse_width (its note in the run of 57dfd54). The bench `reset_pulse` (benches/reset_pulse.py, a command bench for CMLDFFR_X1) is our second simulation of R's least pulse; CK's least pulse widths have none yet (signoff/pending). It reads min_pulse_width_high of R from the committed Liberty of the corner and, on signoff's extracted cell with VBIAS from BIASREF_X1, 30 ps ramps and 8 fF, runs the characteriser's four R pulse searches at that width plus and less 5 % or 2 ps: R is released at 0.2 ns with D high and CK rises at 0.45 ns, so Q is 1, CK falls at 0.75 ns and D at 0.85 ns where the state asks for it, and R pulses from 1.0 ns. Q must be 1 before each pulse. Its row `dffr_reset_pulse` is 1 when the longer pulse resets the flop in all four CK and D states, and `dffr_reset_pulse_short` when the shorter one leaves Q at 1 in at least one, so a width twice too long is caught as well as one too short. With the Liberty of 57dfd54 both are 1 at tt (56.1 and 50.8 ps) and ss (63.7 and 57.7 ps): the longer pulse leaves Q − QN at least 0.333 V low, and the shorter leaves Q at 1 with CK and D high at both corners (`signoff sim` of `reset_pulse`).

In the .ci/run of fea6ea7 the same held for all three cells: arcs passed 156 of 165 items, and the nine that failed are leakage (the fixture for CMLLAT_X1 and CML2CMOS_X1, the operating point of CMLDFFR_X1 at tt). For CML2CMOS_X1 the delays agreed within 0.4 ps and the slews within 0.7 ps, and the rise plus fall energy was 144.8 fJ against 141.0 fJ in signoff's run at tt and 109.5 against 104.2 fJ at ss.

Our own comparisons, in tests/test_char_hand.py, at tt on the committed Liberty:

| Figure | Liberty | Comparison | Source of the comparison |
|---|---|---|---|
| CMLLAT_X1 D to Q, rise plus fall energy, 30 ps, 20 fF | −434.3 fJ | −435.6 fJ | −2·C·VCC², by hand |
| CMLLAT_X1 energy over 1 ns (leakage, Q's internal energy and ½·C·VCC² per output edge) | 5.468 pJ | 5.453 pJ | tail, output and shift follower currents (1.652 mA) times VCC and the period |
| CMLLAT_X1 leakage, each state | 5.466 to 5.468 mW | 5.453 mW | the same currents |
| CMLDFFR_X1 leakage, R asserted / released | 11.63 / 11.95 mW | 11.77 / 12.07 mW | four tails, four output followers, two shift followers and the divider |
| CMLDFFR_X1 R to Q fall, 30 ps, 8 fF, CK high, D low | 53.5 ps | 52.6 ps | a deck of its own (tests/cases/reset_arc.spice) measured by ngspice |
| CMLDFFR_X1 R to QN rise, same point | 77.8 ps | 77.2 ps | the same deck |
| CML2CMOS_X1 leakage on VCC (the A-high state less the difference of the states) | 3.413 mW | 3.308 mW | switch tail, followers and cascode divider, by hand |

The tests hold these to 10 % (energy and delays) and 3 % (currents), which catches a factor of 2 and a swapped sense, and they also read the clear and preset arcs' types, senses and tables (negative_unate with cell_fall for Q, positive_unate with cell_rise for QN).

Two characterisations from two extractions of the same layout (the committed files and `make lib` on commit 5aac558 with the change to the solver) differ by at most 0.22 % in any figure, 0.09 ps in a delay, and not at all in the constraints and pulse widths. The extraction numbers the pieces of a net in a different order each time, and 17 of the 362 runs of the second took the fallback solver.

