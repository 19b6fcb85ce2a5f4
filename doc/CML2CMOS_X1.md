# CML2CMOS_X1

CML2CMOS_X1 turns a differential L1 input into a full-swing CMOS output Y on VDD. Y is high while A is above AN. The cell has four stages: a one-level npn13G2 current switch at a larger swing than the library's, two emitter followers whose rppd pull-downs divide their outputs towards VEE, an sg13_lv_nmos differential stage on VDD with current-mirror loads, and two inverters. The Results section gives signoff's runs on the extracted netlist first and the schematic runs of the design after them.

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

Unless a row says otherwise, the figures below are from the .ci/run of commit fea6ea7 on a clean clone (`signoff run signoff/plesiosync.toml`), on the netlist that `signoff extract` writes with parasitics "rc", in ngspice with the kit's corner libraries. A bench's `vdd` is VCC and `vdd_cmos` is VDD. The tt points use tt with typ passives and HBT, the ss points mos ss with wcs passives and HBT. In `c2c_r1`, `c2c_swing` and `c2c_speed` VBIAS comes from BIASREF_X1 on the same VCC, the inputs are npn13G2 followers at 0.3 mA whose bases sit at VCC or 350 mV below it, and Y drives four sg13g2_inv_1 inputs of the kit's standard cells.

The operating point of the extracted BIASREF_X1 does not converge reliably in ngspice at −40 °C (XQ6 diverges in gmin and source stepping, from either end of an input sweep and even with VCC at 10 mV), so these three benches are single transients. Both supplies ramp from zero in 2 ns, and the states are taken after BIASREF_X1 has settled. The DC characteristic of `c2c_r1` is a ramp of the input over 50 ns each way. We ran the earlier deck with its DC sweep once more, with `rshunt=1e10` added, which let it converge at 21 of the 24 points. There every gated figure of the two decks agreed within 1.1 mV and the delays within 0.3 ps (our `signoff sim` runs of both decks on the same extraction).

| Bench | What it does |
|---|---|
| `benches/c2c_r1.spice` | A held high, low and high again (3 ns each) from 200 ns, then the input ramped down and up over 50 ns each; gates, source, body, Y, the largest terminal pair of every MOS, settled VCE, reverse VBE, supply currents, delays and the input threshold |
| `benches/c2c_powerup.spice` | VCC ramped in 1 ns to 3.465 V with VBIAS held at 0 V for 110 ns, A held high by followers pulled down by 13.5 µm of rppd, VDD constant at `vdd_cmos` |
| `benches/c2c_swing.spice` | the cell's VEE raised by `vee_drop` with BIASREF_X1 on the undropped VEE; A held high, low and high, |C − CN| of the switch, the pair's drive and the headroom of the switch, cascode and tail |
| `benches/c2c_speed.spice` | A toggling at `freq` with 30 ps edges after 60 ns, four judged periods: full swing of Y, duty-cycle error, delays and average supply currents |

### Gate levels, device limits and Y (c2c_r1)

Rows c2c_r1_mos (at most 1.65 V), c2c_r1_gate_high (at most 1.0 V), c2c_r1_gate_low (at least 0.6 V) and c2c_r1_y pass at all 12 points of each corner; c2c_r1_drive is printed. Each line holds the runs with VDD at 1.08, 1.32 and 0 V.

| Point | Gates | Drive | Pair source, VDD up | Largest MOS pair, VDD up | Largest MOS pair, VDD 0 V | Settled VCE | Y |
|---|---|---|---|---|---|---|---|
| tt, −40 °C, 3.135 V | 0.632 to 0.822 V | 0.186 V | 0.196 to 0.210 V | 1.354 V | 0.822 V | 1.391 V | correct |
| tt, −40 °C, 3.465 V | 0.751 to 0.941 V | 0.185 V | 0.286 to 0.308 V | 1.354 V | 0.940 V | 1.392 V | correct |
| tt, 125 °C, 3.135 V | 0.689 to 0.874 V | 0.181 V | 0.318 to 0.341 V | 1.341 V | 0.874 V | 1.230 V | correct |
| tt, 125 °C, 3.465 V | 0.804 to 0.992 V | 0.183 V | 0.394 to 0.434 V | 1.341 V | 0.991 V | 1.242 V | correct |
| ss, −40 °C, 3.135 V | 0.628 to 0.819 V | 0.187 V | 0.157 to 0.170 V | 1.365 V | 0.819 V | 1.400 V | correct |
| ss, −40 °C, 3.465 V | 0.747 to 0.938 V | 0.186 V | 0.243 to 0.264 V | 1.366 V | 0.937 V | 1.402 V | correct |
| ss, 125 °C, 3.135 V | 0.684 to 0.870 V | 0.182 V | 0.270 to 0.292 V | 1.348 V | 0.870 V | 1.241 V | correct |
| ss, 125 °C, 3.465 V | 0.799 to 0.987 V | 0.184 V | 0.342 to 0.382 V | 1.348 V | 0.987 V | 1.254 V | correct |

The smallest margins are the high gate at tt, 125 °C, 3.465 V (8 mV under 1.0 V) and the low gate at ss, −40 °C, 3.135 V (28 mV over 0.6 V). With VDD up the largest pair is the VDS of XM13 while Y overshoots VDD on an edge. No npn13G2 emitter junction is reverse biased in the held states or the ramps (largest VE − VB −0.40 V). The input threshold (A − AN where Y crosses half of VDD, the mean of the two ramps) lies between −6.4 and +0.7 mV. The crossings of the two ramps are 25 to 35 mV apart, which is the lag of O near balance, not a hysteresis.

### Power-up with VBIAS absent (c2c_powerup)

Row c2c_powerup_mos (at most 1.65 V) passes at all 12 points.

| Point, 3.465 V | Largest MOS pair, VDD 0 V | Largest MOS pair, VDD 1.32 V |
|---|---|---|
| tt, −40 / 27 / 125 °C | 1.135 / 1.201 / 1.258 V | 1.321 V |
| ss, −40 / 27 / 125 °C | 1.151 / 1.222 / 1.289 V | 1.321 V |

With VDD at 1.32 V the largest pair is VDD itself across an inverter.

### Cold swing (c2c_swing)

Row c2c_swing_cold gates the smallest settled |C − CN| at −40 °C, 3.135 V with 10 mV of VEE drop against V_dig at −40 °C (143 mV).

| Figure | tt | ss |
|---|---|---|
| smallest |C − CN| | 0.492 V | 0.495 V |

In the bench's own runs at the same point (our `signoff sim` of `c2c_swing`), the drop took about 31 mV off the swing (0.523 and 0.527 V without it), because XM1 loses 10 mV of gate voltage, and the pair's drive G − GN was 0.175 V (tt) and 0.176 V (ss). The tail's drain stayed at 0.51 V or more and the cascode's VCE at 0.68 V or more. By hand, the tail current of XM1 at the bench's VGS and VDS (0.371 mA at tt, 0.343 mA at ss, from a one-device operating point of the kit model) times the load (1351 Ω at tt, 1473 Ω at ss, 260 and 286 Ω/sq over 2.4 / 0.506 squares at −40 °C with 61 Ω at each end) gives 0.502 and 0.505 V, 2 % above the bench.

### Liberty

From `python -m char` on the extraction of commit fea6ea7 (lib/tt and lib/ss, doc/characterisation.md), at 30 ps input transition and 8 fF on Y. signoff's arcs check of the same .ci/run passed every delay, slew, capacitance and energy of the cell at tt and ss.

| Figure | tt, 27 °C, 3.3 V, VDD 1.2 V | ss, 125 °C, 3.135 V, VDD 1.08 V |
|---|---|---|
| A to Y rise | 334.4 ps | 416.1 ps |
| A to Y fall | 363.7 ps | 472.7 ps |
| Y rise / fall transition | 28.3 / 28.5 ps | 40.7 / 42.8 ps |
| A / AN capacitance | 9.2 / 10.5 fF | 10.1 / 11.4 fF |
| leakage, A high / A low | 3.574 / 3.735 mW | 2.966 / 3.071 mW |
| energy, Y rise / fall | 29.4 / 115.7 fJ | 18.3 / 91.6 fJ |

signoff's leakage items fail for this cell as for CMLLAT_X1, because it counts the VBIAS fixture (signoff/pending). The VCC part of the Liberty leakage at tt, 3.413 mW, is 3.2 % above the hand sum of the switch tail, the followers and the cascode divider (3.308 mW, tests/test_char_hand.py).

### Timing and supply (c2c_speed)

Stretch rows, printed and not gated. The highest frequency is the last point of 1, 1.5, 2, 2.5, 3 and 3.5 GHz at which Y still falls below 10 % and rises above 90 % of VDD in every judged period. Above it Y first fails to reach its low level, because the fall through the XM8, XM9 and XM10 mirror is the slower edge.

| Figure | tt, 27 °C, 3.3 V, VDD 1.2 V | ss, 125 °C, 3.135 V, VDD 1.08 V |
|---|---|---|
| A to Y rise, 1 GHz, four sg13g2_inv_1 | 328.8 ps | 406.8 ps |
| A to Y fall, same | 361.0 ps | 468.5 ps |
| highest input frequency, Y reaching 10 % and 90 % | 2.0 GHz | 1.5 GHz |
| duty-cycle error of Y (high time less 50 %), 1 GHz | +3.2 % | +6.2 % |
| duty-cycle error at the highest frequency | +9.0 % (2.0 GHz) | +12.3 % (1.5 GHz) |
| duty-cycle error, σ of 20 mismatch samples, 1 GHz | 2.36 % | not run |
| VCC current, 1 GHz | 1.002 mA | 0.880 mA |
| VDD current, 1 GHz, without the load inverters | 0.419 mA | 0.348 mA |

The extracted cell is about 24 % slower than the schematic (266 and 294 ps at tt). The duty-cycle error is positive because Y falls later than it rises. In the bench's own runs (our `signoff sim` of `c2c_speed`) VBIAS was within 0.01 % of its final value 40 ns after the ramp at tt and ss, and a settling time of 110 ns gave the same figures to 0.01 ps.

### Hand comparison, extracted

The VCC current at tt, 27 °C, 3.3 V at 1 GHz against a hand sum. The rppd use 260 Ω/sq over the drawn width plus 0.006 µm, with 61 Ω at each end (the extracted devices' `postsim=1`). The swing and follower voltages are from one copy of the tt run in the held state, and each VBE from the formula of the schematic comparison below.

| Term | By hand | In the run |
|---|---|---|
| switch tail, swing 0.5188 V over XR1, 1.355 kΩ | 0.3828 mA | |
| follower XQ4, (3.3 − 0.818 V) / 9.750 kΩ | 0.2546 mA | 0.2543 mA |
| follower XQ5, (3.3 − 0.519 − 0.810 V) / 9.750 kΩ | 0.2022 mA | 0.2020 mA |
| cascode divider, 3.3 V / 20.28 kΩ | 0.1627 mA | |
| VCC current | 1.0023 mA | 1.0018 mA (c2c_speed) |

A factor of 2 in any term would move the sum by 0.16 to 0.38 mA, far outside this agreement.

### Schematic runs

The design was set on schematic runs of commit 0f37d24 with the same drivers and loads, at the eight points of the R1 table and at ff for information. They gave gates of 0.621 to 0.991 V, a drive of 0.186 to 0.192 V, at most 1.370 V on any MOS pair with VDD up, Y correct everywhere, and A to Y delays of 266 / 294 ps (tt) and 328 / 377 ps (ss), with the highest frequency 2.9 and 2.0 GHz. In a copy of the tt run at VDD 1.08 V with added measures, G crossed GN 39 ps after the input, O reached half of VDD 129 ps (rise) and 156 ps (fall) later, and the two inverters took another 108 and 121 ps, because O moves slowly and the sg13_lv devices have little overdrive at 1.08 V. Doubling the followers' current took 9 to 11 % off the delays at tt and ss for 0.43 mA more from VCC. Doubling every device of the CMOS stage made them 12 to 16 % slower, since the wider pair loads the divider taps. We kept the currents above.

### Hand comparison, schematic

The high gate level at tt, 27 °C, 3.3 V, from the DC sweep of the schematic `c2c_r1` of commit 0f37d24 with VDD at 1.2 V, against a hand calculation. The rppd values use the kit's 260 Ω/sq over the drawn width plus 0.006 µm, and 70 Ω at each end.

| Term | Value |
|---|---|
| XR6, XR7 | 6.255 kΩ, 3.531 kΩ, tap 0.3608 |
| follower current, (VCC − VBE) / 9.786 kΩ | 0.254 mA |
| VBE of XQ4 at 0.254 mA, 0.875 V + NF·VT·ln(I / 1 mA) − RE·(1 mA − I), with NF = 1.018, VT = 25.85 mV, RE = 28.5 Ω | 0.875 − 0.036 − 0.021 = 0.817 V |
| G by hand, 0.3608 · (3.3 V − 0.817 V) | 0.896 V |
| G in the run | 0.895 V |

The drive by hand is the tap times the collector swing less the difference of the two followers' VBE (their currents are 0.254 and 0.200 mA, about 8 mV apart). With the run's swing of 0.533 V this gives 0.1895 V against 0.1890 V in the run. The VCC current by hand is the switch tail (0.388 mA, the swing over 1.373 kΩ), the two followers (0.453 mA) and the cascode divider (3.3 V over 20.3 kΩ, 0.162 mA), 1.003 mA against 1.015 mA. A factor of 2 in the tap or a swapped divider (G at 0.639 of VCC − VBE, about 1.59 V) would be far outside these agreements.

## Open points

- G and GN drive an nMOS pair at about 0.18 V, below V_dig of npn13G2 (166 mV at tt, 221 mV at ss). The swing bench judges C/CN and F/FN against V_dig and that pair through O, the node it steers, within 10 % of its rail, and prints the drive (review C1, doc/monte_carlo.md).
- The review of this cell (doc/design_review.rst) lists the duty-cycle error from the slower fall into O (C3), Y resting on leakage with VBIAS absent (C4) and the lack of hysteresis (C5). They are in signoff/pending.
- The device-limit bench (`benches/limits.spice` with `limits.py`) holds the cell, with A and AN on the D drivers and VDD from the bench.
