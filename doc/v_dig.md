# V_dig, the digital-operation swing of npn13G2

A current switch operates digitally once its input steers nearly all of the tail current to one side. "A Study on Low-Voltage Memory Circuit Configuration Methods Using BiCMOS Technology" (doctoral thesis, Osaka University, 1995), section 5.3.1, takes 150 mV as the smallest such swing, which is where an ideal exponential pair at 300 K steers 99.7 % of its current. We recompute it for npn13G2 at the cells' own operating point. V_dig(T) is the differential input at which an npn13G2 current switch at Nx = 1, on the tail current of the cells and at temperature T, steers 99.7 % of its tail current to one side. It bounds every internal differential pair of the swing bench at the run's corner and temperature.

## Bench

`benches/v_dig.spice` holds one current switch built as the cells build theirs. Two npn13G2 (Nx = 1) have the latch's loads (rppd 0.5 × 1.45 µm, as XR1 and XR2 of CMLLAT_X1), and their emitters are joined on a copy of the cells' tail source XM1 (sg13_lv_nmos, w = 16 µm, l = 1 µm, 8 fingers) on VBIAS from a BIASREF_X1 instance. The tail current is therefore the cells' own at every corner and temperature. The switch, its loads and its tail source stand in one block under the label `* CURRENT SWITCH`, which the swing bench copies.

The switch is driven as the clock pair of CMLLAT_X1 is. The high level of L2 comes from a follower with the 13.5 µm pull-down of a driving cell's output and a shift follower with the cell's 9 µm pull-down under a collector diode. The higher base is held at that level and the lower one is taken |vid| below it, so the tail's drain sits where it does in the cell once the switch has steered (0.461 V at ss, −40 °C, against 0.454 V in `tail_vds` with 10 mV of VEE drop). The loads hang from one swing (0.35 V) above L2's high level, so the conducting device runs near VCB = 0 V, at VCE 0.75 to 0.90 V, as the clock pair does under its data pair.

A DC sweep takes vid from −0.4 to 0.4 V in 0.5 mV steps. Each collector current is read through a 0 V source at the top of its load and the tail current through a 0 V source at the tail's drain. The deck writes the sweep (`v_dig.dat`) and the corner's npn13G2 multipliers as ngspice loaded them (`v_dig_corner.txt`) into the run folder.

`benches/v_dig.py` is the post script. For each side it finds the outermost input at which that collector carries 99.7 % of the two collector currents, by linear interpolation between sweep points, and V_dig is the larger of the two. A missing or garbled file, or a side that never reaches 99.7 %, fails the run with no figure. The script prints these figures:

| Figure | Meaning |
|---|---|
| `vdig_v` | V_dig from the sweep, the larger side |
| `vdig_left_v`, `vdig_right_v` | the 99.7 % point of each side |
| `i_tail_ma` | tail current at the 99.7 % point of the larger side |
| `vdig_hand_v` | the hand estimate at that tail current |
| `vdig_error_pct` | hand estimate against the sweep |
| `card_re_ohm`, `card_rb_ohm`, `card_beta` | the card values of the hand estimate |

## Hand estimate

The hand estimate is

    V_dig = V_T ln(0.997 / 0.003) + I_tail (RE + RB / β)

with V_T = kT/q at the ambient temperature. RE and RB = RBX + RBI are the expressions of the npn13G2 card in `sg13g2_hbt_mod.lib` at Nx = 1, with the corner's multipliers `vbic_re` and `vbic_rbx`. They are scaled from TNOM (27 °C) to the ambient by (T/TNOM)^XRE and (T/TNOM)^XRB, as ngspice's VBIC does. VBIC has no forward beta parameter, so β is taken as I_tail over the base current at the VBE that carries I_tail, with the transport current IS exp(VBE / (NF V_T)) and the base current IBEI exp(VBE / (NEI V_T)) + IBEN exp(VBE / (NEN V_T)), each scaled to the ambient as VBIC scales it. High injection, the Early effect, avalanche and self-heating are left out. The RB / β term is below 0.5 mV at every point.

## Results

From `signoff sim -j 4 build/wip/swing/v_dig.toml v_dig --at temp=-40,27,125` on the working tree after commit eb30d7b with this bench, extracted, rc (the configuration's rows as now in signoff/plesiosync.toml). The ss corner runs at VCC = 3.135 V with the wcs card. Every run took 7 to 11 s.

| Corner | Temperature | Tail current | Sweep | Hand | Error | Thesis |
|---|---|---|---|---|---|---|
| tt | −40 °C | 0.397 mA | 130.1 mV | 129.2 mV | −0.6 % | 150 mV |
| tt | 27 °C | 0.399 mA | 165.6 mV | 161.6 mV | −2.4 % | 150 mV |
| tt | 125 °C | 0.399 mA | 219.5 mV | 209.4 mV | −4.6 % | 150 mV |
| ss | −40 °C | 0.361 mA | 132.1 mV | 131.2 mV | −0.7 % | 150 mV |
| ss | 27 °C | 0.363 mA | 167.4 mV | 163.4 mV | −2.4 % | 150 mV |
| ss | 125 °C | 0.364 mA | 221.0 mV | 211.1 mV | −4.5 % | 150 mV |

The card values used were:

| Corner | Temperature | RE | RBX + RBI | β |
|---|---|---|---|---|
| tt | −40 °C | 31.7 Ω | 86.0 Ω | 1970 |
| tt | 27 °C | 28.5 Ω | 108.0 Ω | 1026 |
| tt | 125 °C | 25.3 Ω | 139.2 Ω | 589 |
| ss | −40 °C | 40.3 Ω | 96.3 Ω | 1109 |
| ss | 27 °C | 36.2 Ω | 120.9 Ω | 577 |
| ss | 125 °C | 32.2 Ω | 155.9 Ω | 330 |

The two agree within 4.6 % everywhere, against the 10 % that the `v_dig_agreement` row allows. The swing bench takes the swept value at its corner and temperature as its bound (the table `VDIG_BOUND` in benches/swing.py), and row `v_dig_bound` fails when the sweep moves more than 1 mV from that table. The first sweep of the kit notes (1 mA, 300 Ω loads) gave 143, 179 and 233 mV, and the smaller tail of the cells brings V_dig down by 11 to 14 mV. The value at −40 °C is 130 to 132 mV, below the 143 mV that the cold swing rows keep as their bound, so those rows stay the stricter. At 125 °C it is 220 to 221 mV, 12 to 13 mV below the 233 mV on which the architecture's margin at L2 rests. The ff corner, where that margin was taken, was not run.

## Limits of the bench

The hand formula leaves out NF (1.018 at 27 °C, rising with temperature), which adds about 2.7 mV at 27 °C, and self-heating, which the sweep includes. The conducting device of the switch dissipates about 0.35 mW at VCE 0.84 V (tt, 27 °C), about 4 K over the card's 11.3 K/mW. A first version of the bench hung the loads from VCC, which put the conducting device at VCE 1.88 to 2.32 V, above the card's vce_max of 1.6 V, with weak avalanche and about 10 K of self-heating. It read 3.4 to 5.2 mV lower (124.9, 161.0 and 216.1 mV at tt), in a run of the same command on the same tree.
