# CML2CMOS_X1

CML2CMOS_X1 turns a differential L1 input into a full-swing CMOS output Y on VDD. Y is high while A is above AN. The cell has four stages: a one-level npn13G2 current switch at a larger swing than the library's, two emitter followers whose rppd pull-downs divide their outputs towards VEE, an sg13_lv_nmos differential stage on VDD with current-mirror loads, and two inverters. Every figure of the Results section comes from schematic runs.

## Design

The current switch XQ1 and XQ2 takes A and AN at L1 and stands on the cascode XQ3, whose base sits on the rppd divider XR3 and XR4 at half of VCC. Its emitter feeds the tail XM1, the same source as the latch tail of CMLLAT_X1, through the series rppd XR5. Because the inputs stay at L1, the switch emitters sit two VBE below VCC and the on device settles at those two VBE less the swing. The cascode and the tail share the rest. The loads XR1 and XR2 are 1.37 kΩ, so the collectors C and CN swing by about 0.53 V, 1.5 times the library's 350 mV.

The followers XQ4 and XQ5 are each pulled down by two rppd in series (XR6 over XR7, XR8 over XR9), about 9.8 kΩ and 0.25 mA. The tap G (GN) sits at 0.361 of the follower output, so the gate of the nMOS pair is

G = 0.361 · (VCC − VBE), with a differential drive of 0.361 · Vs, about 0.19 V.

The follower output moves by about 0.5 V across supply, temperature and corner, and the tap by 0.18 V. We set the ratio so that the high gate stays below 1.0 V at 3.465 V and 125 °C and the low gate above 0.6 V at 3.135 V and −40 °C. A ratio of 0.4 would put the high gate at about 1.1 V at the hot end, so the window of 0.6 to 1.0 V fixes both the ratio and the drive. Both resistors of a divider are 0.5 µm wide rppd, so the ratio holds over the resistor corners, and only the end resistance, with its own temperature coefficient, moves it slightly.

The pair XM2 and XM3 (16 µm, l = 0.13 µm) is wide so that it runs near weak inversion and its source S stays clear of VEE at the cold end. Its tail XM4 is half of a latch tail (8 µm, l = 1 µm) on VBIAS. The drains feed the pMOS diodes XM5 and XM7. XM6 mirrors the G side into the output node O at twice its current, and XM8 copies the GN side into the nMOS diode XM9, which XM10 mirrors into O at twice its current. O therefore swings from rail to rail whatever the pair's common-mode level, which is what the first plan lacked (review R1). The inverters XM11 with XM12 and XM13 with XM14 buffer O to Y.

The pair's source follows the high gate less the pair's VGS. At ss, −40 °C and 3.135 V it is down to 0.16 V and XM4 runs below its saturation voltage, which costs speed but not function. At the hot end the source rises to 0.44 V while the pMOS diodes hold the drains at VDD less about 0.6 V, so the on device comes close to triode and the off device takes a larger share of the tail. The pMOS diodes are 8 µm wide to keep the drains up. In schematic operating points with 0 V sources added in the pair's drains (not committed), the off device carried 1.2 % of the tail at ss, −40 °C, 3.135 V, 4.3 % at tt, 27 °C, 3.3 V and 9.9 % at ss, 125 °C, 3.465 V, all with VDD at 1.08 V except tt (1.2 V). With 4 µm diodes the cell was about 8 % faster, but the off device took 20 % at the hot end, so we kept 8 µm. Even at 10 %, the current that pulls O is nine times the one that opposes it, and O settles within 4 % of its rail.

With VDD at 0 V the pMOS devices have no supply, the pair's source falls to VEE, and the largest terminal pair is the gate over VEE, at most 0.99 V. With VBIAS absent neither tail conducts, and the cascode holds the drain of XM1 at VCC/2 less a leakage VBE, at most 1.29 V. The followers are biased by rppd and keep the gates at their divided level in either case.

No npn13G2 of the cell has its base fed by a current. The bases of XQ1 and XQ2 are driven by the pins, the cascode by a divider and the followers by the loads, so the settled limit is 1.6 V. The largest settled VCE is that of the follower on the low collector, VBE + Vs, 1.41 V at −40 °C.

## Ports

| Port | Direction | Level |
|---|---|---|
| A, AN | input | L1, differential, each pin draws the base current of one switch device |
| Y | output | CMOS on VDD, high while A is above AN |
| VCC | supply | 3.3 V |
| VEE | ground | 0 V, also the substrate and the VSS of the CMOS stage |
| VBIAS | bias | from BIASREF_X1, gates of XM1 and XM4 |
| VDD | supply | 1.2 V (1.08 to 1.32 V), CMOS stage and inverters |

## Devices

| Device | Size | Role |
|---|---|---|
| XQ1, XQ2 | npn13G2, Nx = 1 | current switch, XQ1 on A |
| XQ3 | npn13G2, Nx = 1 | cascode of the switch |
| XQ4, XQ5 | npn13G2, Nx = 1 | followers of C and CN |
| XR1, XR2 | rppd 0.5 × 2.4 µm | switch loads, about 1.37 kΩ |
| XR3, XR4 | rppd 0.5 × 19.5 µm | cascode base divider, about 0.16 mA |
| XR5 | rppd 0.5 × 0.5 µm | series rppd of the switch tail |
| XR6, XR8 | rppd 0.5 × 11.9 µm | upper half of the gate dividers |
| XR7, XR9 | rppd 0.5 × 6.6 µm | lower half of the gate dividers, tap at 0.361 |
| XM1 | sg13_lv_nmos, w = 16 µm, l = 1 µm, 8 fingers | switch tail, about 0.39 mA |
| XM2, XM3 | sg13_lv_nmos, w = 16 µm, l = 0.13 µm, 8 fingers | CMOS pair |
| XM4 | sg13_lv_nmos, w = 8 µm, l = 1 µm, 4 fingers | pair tail, 0.14 to 0.18 mA at the tt and ss points |
| XM5, XM7 | sg13_lv_pmos, w = 8 µm, l = 0.13 µm, 4 fingers | pMOS diode loads |
| XM6 | sg13_lv_pmos, w = 16 µm, l = 0.13 µm, 8 fingers | pull-up of O, twice the G side |
| XM8 | sg13_lv_pmos, w = 8 µm, l = 0.13 µm, 4 fingers | copy of the GN side into XM9 |
| XM9 | sg13_lv_nmos, w = 2 µm, l = 0.13 µm | nMOS diode |
| XM10 | sg13_lv_nmos, w = 4 µm, l = 0.13 µm, 2 fingers | pull-down of O, twice the GN side |
| XM11, XM12 | sg13_lv_nmos 1.48 µm, sg13_lv_pmos 2.24 µm, l = 0.13 µm | first inverter |
| XM13, XM14 | sg13_lv_nmos 2.96 µm, sg13_lv_pmos 4.48 µm, l = 0.13 µm, 2 fingers | output inverter |

## Layout

The cell is 68.16 µm by 15.12 µm (142 sites of CMLSite), 1030.6 µm², drawn by cells/CML2CMOS_X1/CML2CMOS_X1.py on the row template. The five npn13G2 stand in the npn row, each a single Nx = 1 device of the kit's PCell, with the switch tail XM1 under them on VBIAS. The rppd sit in rows 1 to 4. The CMOS stage lies at the right end, its nMOS along VEE and its pMOS in an NWell on VDD below the VCC band, as the template's island rule allows. The VDD Metal3 track carries the VDD port, and the pMOS sources and the island's ntap reach it through stacked vias. The pMOS Activ sits lower than in layout/cell.py so that 2.24 µm fingers fit under the island's top, and the poly of each signal-gated device runs 0.6 µm past its first finger to take its contact. A and AN are Metal2 stripes at 12.48 and 13.44 µm and Y at 65.28 µm.

In `signoff run --only drc,abutment,lvs,pex,lef,original` on commit f1dd042 every check passed: no DRC violation, 28 devices and 7 ports matched, 100.4 fF of wiring with 278 resistors from the extraction, and the LEF covers every metal. The logic check passes at tt and ss with A and AN at L1 and Y judged at 10 % and 90 % of VDD (`signoff run --only logic` on the same commit).

## Results

All figures are from schematic runs of the benches below on commit 0f37d24, in ngspice with the kit's corner libraries, one thread per run. A bench's `vdd` is VCC and `vdd_cmos` is VDD. In `c2c_r1` and `c2c_fmax` VBIAS comes from BIASREF_X1 on the same VCC, the inputs are npn13G2 followers at 0.3 mA whose bases sit at VCC or 350 mV below it, and Y drives four sg13g2_inv_1 inputs of the kit's standard cells. The tt points use tt with typ passives and HBT, the ss points mos ss with wcs passives and HBT. The ff rows (bcs) are for information only.

| Bench | What it does |
|---|---|
| `benches/c2c_r1.spice` | DC sweep of the input, then A held high, low and high again (3 ns each); gates, source, body, Y, the largest terminal pair of every MOS, settled VCE, reverse VBE, supply currents, delays and the input threshold |
| `benches/c2c_powerup.spice` | VCC ramped in 1 ns to 3.465 V with VBIAS held at 0 V for 110 ns, A held high by followers pulled down by 13.5 µm of rppd, VDD constant at `vdd_cmos` |
| `benches/c2c_fmax.spice` | A as a square wave at `freq`, Y judged over the last 4 of 16 periods |

### Gate levels, device limits and Y (c2c_r1)

Each row holds the runs with VDD at 1.08, 1.32 and 0 V. The pair's body is VEE (0 V) in every run. With VDD up the largest terminal pair is VDD itself or slightly more. At ss, −40 °C, 3.135 V, VDD 1.32 V it was the VDS of XM13 while Y overshot VDD by 50 mV on an edge.

| Point | Gates | Drive | Pair source | Largest MOS pair, VDD up | Largest MOS pair, VDD 0 V | Settled VCE | Y at 1.08 / 1.32 V |
|---|---|---|---|---|---|---|---|
| tt, 27 °C, 3.3 V | 0.706 to 0.898 V | 0.189 V | 0.285 to 0.305 V | 1.356 V | 0.897 V | 1.344 V | correct / correct |
| ss, 125 °C, 3.135 V | 0.678 to 0.866 V | 0.186 V | 0.269 to 0.288 V | 1.354 V | 0.866 V | 1.253 V | correct / correct |
| tt, −40 °C, 3.135 V | 0.625 to 0.819 V | 0.191 V | 0.194 to 0.207 V | 1.361 V | 0.819 V | 1.406 V | correct / correct |
| ss, −40 °C, 3.135 V | 0.621 to 0.816 V | 0.192 V | 0.156 to 0.167 V | 1.370 V | 0.816 V | 1.414 V | correct / correct |
| tt, 125 °C, 3.465 V | 0.796 to 0.988 V | 0.188 V | 0.393 to 0.430 V | 1.349 V | 0.987 V | 1.255 V | correct / correct |
| ss, 125 °C, 3.465 V | 0.792 to 0.983 V | 0.189 V | 0.342 to 0.379 V | 1.355 V | 0.983 V | 1.266 V | correct / correct |
| ff, −40 °C, 3.135 V | 0.628 to 0.822 V | 0.191 V | 0.239 to 0.252 V | 1.354 V | 0.821 V | 1.399 V | correct / correct |
| ff, 125 °C, 3.465 V | 0.800 to 0.991 V | 0.188 V | 0.443 to 0.479 V | 1.343 V | 0.990 V | 1.247 V | correct / correct |

Correct means that Y is within 10 % of its rail in all three held states and at both ends of the DC sweep. In every run the worst Y was within 0.002 % of its rail. No npn13G2 emitter junction was reverse biased at any time (largest VE − VB −0.39 V).

### Power-up with VBIAS absent (c2c_powerup)

| Point, 3.465 V | Largest MOS pair, VDD 0 V | Largest MOS pair, VDD 1.32 V | Drain of XM1 at 100 ns | Largest reverse VBE |
|---|---|---|---|---|
| tt, −40 °C | 1.144 V | 1.320 V | 1.099 V | 0.181 V |
| tt, 27 °C | 1.207 V | 1.320 V | 1.202 V | 0.167 V |
| tt, 125 °C | 1.263 V | 1.320 V | 1.263 V | 0.142 V |
| ss, −40 °C | 1.159 V | 1.320 V | 1.092 V | 0.171 V |
| ss, 27 °C | 1.230 V | 1.320 V | 1.208 V | 0.157 V |
| ss, 125 °C | 1.293 V | 1.320 V | 1.293 V | 0.133 V |
| ff, −40 °C | 1.127 V | 1.320 V | 1.102 V | 0.192 V |
| ff, 125 °C | 1.235 V | 1.320 V | 1.235 V | 0.151 V |

With VDD at 1.32 V the largest pair is VDD itself across an inverter, and Y ends at 1.32 V once VBIAS is up.

### Timing and supply

Delays are taken from A − AN crossing zero to Y crossing half of VDD. The highest frequency is the last one, in steps of 0.1 GHz, at which Y still falls below 10 % and rises above 90 % of VDD. Above it Y first fails to reach its low level, because the fall through the XM8, XM9 and XM10 mirror is the slower edge.

| Figure | tt, 27 °C, 3.3 V, VDD 1.2 V | ss, 125 °C, 3.135 V, VDD 1.08 V | Run |
|---|---|---|---|
| A to Y rise | 266 ps | 328 ps | c2c_r1 |
| A to Y fall | 294 ps | 377 ps | c2c_r1 |
| VCC current | 1.015 mA | 0.891 mA | c2c_r1 |
| VDD current, held (larger state) | 0.360 mA | 0.292 mA | c2c_r1 |
| VDD current, A at 1 GHz | 0.406 mA | 0.337 mA | c2c_fmax |
| highest input frequency, Y reaching 10 % and 90 % | 2.9 GHz | 2.0 GHz | c2c_fmax |
| input threshold (A − AN at Y = VDD/2) | −1.7 mV | −5.2 mV | c2c_r1, in 3.5 mV steps |

The VDD currents exclude the four load inverters. Most of the delay lies in the CMOS stage. In a copy of the tt run of `c2c_r1` at VDD 1.08 V with added measures, G crossed GN 39 ps after the input, O reached half of VDD 129 ps (rise) and 156 ps (fall) later, and the two inverters took another 108 and 121 ps, because O moves slowly and the sg13_lv devices have little overdrive at 1.08 V. Doubling the followers' current took 9 to 11 % off the delays at tt and ss for 0.43 mA more from VCC. Doubling every device of the CMOS stage made them 12 to 16 % slower, since the wider pair loads the divider taps. We kept the currents above.

### Hand comparison

The high gate level at tt, 27 °C, 3.3 V, from the DC sweep of `c2c_r1` with VDD at 1.2 V, against a hand calculation. The rppd values use the kit's 260 Ω/sq over the drawn width plus 0.006 µm, and 70 Ω at each end.

| Term | Value |
|---|---|
| XR6, XR7 | 6.255 kΩ, 3.531 kΩ, tap 0.3608 |
| follower current, (VCC − VBE) / 9.786 kΩ | 0.254 mA |
| VBE of XQ4 at 0.254 mA, 0.875 V + NF·VT·ln(I / 1 mA) − RE·(1 mA − I), with NF = 1.018, VT = 25.85 mV, RE = 28.5 Ω | 0.875 − 0.036 − 0.021 = 0.817 V |
| G by hand, 0.3608 · (3.3 V − 0.817 V) | 0.896 V |
| G in the run | 0.895 V |

The drive by hand is the tap times the collector swing less the difference of the two followers' VBE (their currents are 0.254 and 0.200 mA, about 8 mV apart). With the run's swing of 0.533 V this gives 0.1895 V against 0.1890 V in the run. The VCC current by hand is the switch tail (0.388 mA, the swing over 1.373 kΩ), the two followers (0.453 mA) and the cascode divider (3.3 V over 20.3 kΩ, 0.162 mA), 1.003 mA against 1.015 mA. A factor of 2 in the tap or a swapped divider (G at 0.639 of VCC − VBE, about 1.59 V) would be far outside these agreements.

## Open points

- None of these figures is extracted. `signoff` now runs `c2c_r1` and `c2c_powerup` on the extracted netlist as the rows c2c_r1_mos, c2c_r1_gate_high, c2c_r1_gate_low, c2c_r1_y and c2c_powerup_mos (doc/design_review.rst, R1), but the tables above are from the schematic. On the extracted netlist the operating point of `c2c_r1` does not converge at ss, −40 °C with VDD at 1.32 V (signoff/pending).
- The swing bench judges every internal pair against V_dig. G and GN drive an nMOS pair at about 0.19 V, below V_dig of npn13G2 at 125 °C (233 mV). That pair needs its own criterion, for instance Y or the split of the pair's current, while A, AN and C, CN (0.53 V) fall under V_dig.
- The device-limit bench (`benches/limits.spice` with `limits.py`) now holds the cell, with A and AN on the D drivers and VDD from the bench. In `signoff sim ... limits` on the extracted netlist at ss, 125 °C, 3.465 V, VDD 1.32 V and at tt, −40 °C, 3.135 V, VDD 1.08 V every row was met, and the largest MOS terminal pair of the bench at the first point was the VDS of XM13 of this cell, 1.353 V. The other 14 points run in CI only.
- In the DC sweep of `c2c_r1` the operating point of BIASREF_X1 failed at ss, −40 °C, 3.135 V with steps of 0.002 and 0.004, and passed with 0.005 and 0.01. The bench uses 0.005.
- No Monte Carlo run was made.
