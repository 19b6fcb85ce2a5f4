# CMLDFFR_X1

CMLDFFR_X1 is a master-slave flip-flop that takes D on the rising edge of CK, with an asynchronous reset R, asserted high, that forces Q low. It is two CMLLAT_X1 latches and a reset switch. The master (XQ1 to XQ8, tail XM1) has its data pair on CKLN and is transparent while CK is low; the slave (XQ21 to XQ28, tail XM2) has its data pair on CKL and is transparent while CK is high. One pair of clock-shift followers (XQ9, XQ10, with their collectors on the diode-connected XQ11) serves both latches, so each CK pin draws the base current of one follower.

The reset switch is a one-level current switch at L1 on an npn13G2 cascode. With R high, XQ12 and XQ13 pull the Q-side load nodes MX and SX of master and slave, each by one latch tail (0.4 mA); with R low the whole current flows through XQ14 into the dummy load XR13. The cascode XQ16 has its base on the divider XR16 and XR17 at half of VCC, and its emitter feeds the source XM3 through the series rppd XR15.

## Reset current and the output followers

A latch that holds 1 while its Q side is pulled by a reset current I_R keeps its state only while its hold loop has a second stable point. For an ideal pair with a swing Vs of 350 mV the loop folds where Vs·tanh(x) − 2V_T·x is largest, at sech²(x) = 2V_T/Vs, which gives I_R above 0.685 tails at 27 °C (0.74 at −40 °C, 0.61 at 125 °C). The reviewer's sweep of the schematic at tt saw the reset fail at 0.56 tails and win at 0.68. We use one tail, which the reviewer found to win in every Monte Carlo sample.

Once the latch has flipped, its own tail also pulls the Q side, so MX and SX sit two swings (0.7 V) below VCC while R is asserted. A follower with its collector on VCC would then settle at VBE + 0.7 V, 1.63 V at −40 °C, beyond the 1.6 V limit. Each of the four output followers therefore has its collector on 0.95 µm of rppd, which takes 0.1 to 0.2 V off its VCE (less when its output is low and its current falls). The least VCE of these followers is reported by `dffr_follower_vce_floor`, against the model's lower bound of 0.4 V. The loads carry two tails in that state, 0.8 mA, so they are 1 µm wide.

With R asserted, CK low and D high, the open master's data pair and the reset current pull MXN and MX by one tail each, so the master's output rests near zero. The slave is holding in that phase, and Q stays low by about two swings. When CK rises the master closes and falls to 0, since the reset current is above the fold of its hold loop.

## Ports

| Port | Direction | Level |
|---|---|---|
| D, DN | input | L1, differential |
| CK, CKN | input | L1, differential, rising edge of CK; each pin draws the base current of one shift follower |
| R, RN | input | L1, differential; R high resets Q to 0 asynchronously |
| Q, QN | output | L1, differential; while R is asserted Q is about two swings below QN |
| VCC | supply | 3.3 V, Metal1 rail on the top edge |
| VEE | ground | 0 V, Metal1 rail on the bottom edge, also the substrate |
| VBIAS | bias | Metal3 track from BIASREF_X1 |

## Devices

| Device | Size | Role |
|---|---|---|
| XQ1 to XQ8, XQ21 to XQ28 | npn13G2, Nx = 1 | master and slave latches |
| XQ9, XQ10, XQ11 | npn13G2, Nx = 1 | clock-shift followers and their collector diode |
| XQ12, XQ13 | npn13G2, Nx = 1 | reset, pulling MX and SX by 0.4 mA each |
| XQ14 | npn13G2, Nx = 1 | reset released, 0.8 mA into XR13 |
| XQ16 | npn13G2, Nx = 2 | cascode of the reset switch |
| XM1, XM2 | sg13_lv_nmos, w = 16 µm, l = 1 µm, 8 fingers | latch tails |
| XM3 | sg13_lv_nmos, w = 32 µm, l = 1 µm, 16 fingers | reset switch tail, two latch tails |
| XR1 to XR4 | rppd 1 × 3.15 µm | latch loads, the resistance of a 0.5 × 1.45 µm segment |
| XR7, XR8, XR27, XR28 | rppd 0.5 × 13.5 µm | output follower pull-downs |
| XR9, XR10, XR29, XR30 | rppd 0.5 × 0.95 µm | output follower collectors |
| XR11, XR12 | rppd 0.5 × 9 µm | shift follower pull-downs |
| XR13 | rppd 2 × (0.5 × 1.96 µm) in parallel | load of the released reset side |
| XR15 | rppd 2 × (0.5 × 0.5 µm) in parallel | series rppd of the reset tail |
| XR16, XR17 | rppd 0.5 × 19.5 µm | cascode base divider, about 0.16 mA |

## Layout

The cell is 147.84 µm by 15.12 µm (308 sites of CMLSite), 2235.3 µm². Its 23 npn13G2 stand in one row with their substrate rings touching: the master (XQ1, XQ2, XQ5, XQ6, XQ3, XQ4, XQ7, XQ8), the reset devices XQ12 and XQ14, the clock shift (XQ11, XQ9, XQ10), the cascode XQ16 (Nx = 2), XQ13, and the slave in the master's order. XM1 and XM2 stand on the VEE rail under their clock pairs, and XM3 under the reset devices, with XR15 between the cascode's emitter and the drain bar of XM3. The loads and the followers' collector rppd lie under the VCC rail, the pull-downs and the divider's lower half over VEE. The divider node RB is one Metal2 column from XR17 through the base of XQ16 to XR16.

| Pins | x of the Metal2 stripes (µm) |
|---|---|
| D, DN | 5.76, 6.72 |
| R, RN | 56.16, 57.12 |
| CK, CKN | 74.88, 75.84 |
| Q, QN | 140.16, 141.12 |

The width is set by the one row of npn13G2. The bands above and below it still have room, so a second device row would make the cell narrower. The kit's sg13g2_dfrbp_1, a CMOS flip-flop with reset on the 1.2 V rails, is 52.6 µm².

## Results

From `signoff run signoff/plesiosync.toml` on the build of commit b956c45, on the netlist extracted with `parasitics = "rc"` and VBIAS from BIASREF_X1 on the undropped VEE. The rows of `dffr_op` run at tt and ss, the functional ones also at −40, 27 and 125 °C with VCC at 3.135 and 3.465 V. Each row's worst point is given.

| Row | Figure | Limit |
|---|---|---|
| dffr_reset | −0.660 V at tt, −40 °C, 3.135 V | at most −0.3 V |
| dffr_capture_one | 0.332 V at tt, −40 °C, 3.135 V | at least 0.3 V |
| dffr_capture_zero | −0.328 V at tt, −40 °C, 3.135 V | at most −0.3 V |
| dffr_swing_cold | 0.313 V at ss, −40 °C, 3.135 V, 10 mV of VEE drop | at least 0.143 V |
| dffr_supply_current | 3.625 mA at tt | at most 5 mA |
| dffr_ck_pin_current | 1.22 µA at ss | at most 3 µA |
| dffr_powerup_mos | 1.513 V at ss, 125 °C, 3.465 V | at most 1.65 V |
| dffr_powerup_reset | −0.523 V at ss, 125 °C, 3.465 V | at most −0.1 V |
| dffr_powerup_capture | 0.266 V at ss, 125 °C, 3.465 V | at least 0.1 V |

`dffr_reset` takes the largest Q − QN at four moments with R asserted: in both CK phases of a running clock, against a held 1 with CK low and D high 650 ps after R rises, and once CK has risen again. The device-limit bench holds the cell in two reset states and a split reset switch, and asserts R against a 4 GHz clock and releases it on a rising CK edge (doc/limits.md). The logic check passes through every input vector and state at tt and ss.

By hand, the supply current at tt is the sum of the two latch tails and the reset tail (0.397 mA each from the CMLLAT_X1 bench, four tails, 1.59 mA), the four output followers (Q high and low, 2.47 V and 2.12 V over 7.08 kΩ, 1.30 mA), the two clock-shift followers (L2 at 1.644 V and 1.294 V over 4.8 kΩ, 0.61 mA) and the divider (3.3 V over two 0.5 × 19.5 µm rppd of 10.2 kΩ, 0.16 mA), 3.66 mA against 3.625 mA from the bench.

## Clock edges with D held

The slave is a CMLLAT_X1 latch, so Q − QN of the flop also dips at each CK edge with D held. The same `edge_dip` run holds R low and prints the least |Q − QN| in the 20 ps after each crossing of CK − CKN at the pins, as the stretch row `dffr_edge_dip`, against 233 mV. Because the dip reaches Q through two followers on collector rppd, it bottoms 20 to 28 ps after the crossing on the extracted netlist, so the row `dffr_edge_dip_phase` gives the least value up to the next crossing as well.

The figures come from `signoff sim` of `edge_dip` on the working tree after commit eb30d7b with the bench uncommitted, extracted, rc, except the last line, which is the schematic.

| Point | Settled | Least in 20 ps | Least to the next crossing | Least SX − SXN in 20 ps |
|---|---|---|---|---|
| tt | 348 mV | 282 mV | 282 mV | 285 mV |
| ss | 358 mV | 301 mV | 284 mV | 300 mV |
| ss, −40 °C | 349 mV | 290 mV | 279 mV | 288 mV |
| tt, schematic | 349 mV | 194 mV | 194 mV | 196 mV |

The deepest dip is on CK falling with D high, when the slave closes. The 20 ps window misses the bottom of the dip at ss by 17 mV.

## Timing

From the Liberty files that `python -m char` wrote for commit 746a3f7 (lib/tt and lib/ss; R's least pulse from those of 57dfd54), on the extracted netlist, at 30 ps input transition (20 to 80 %) and 8 fF on Q and QN, except where a column says otherwise. The R to Q delay is that of the slowest of the four CK and D side states, which is CK high. Setup and hold are the worst of 2 and 20 fF, with CK at rest and running at the least CK high and low widths (doc/characterisation.md).

| Figure | tt | ss |
|---|---|---|
| CK to Q rise / fall | 43.7 / 36.4 ps | 55.1 / 49.9 ps |
| CK to Q rise / fall, 10 ps and 2 fF | 44.9 / 39.8 ps | 57.2 / 52.8 ps |
| R to Q fall (clear) | 53.5 ps | 64.7 ps |
| R to QN rise (preset) | 77.8 ps | 95.4 ps |
| setup, D rise / fall | 12.5 / 16.3 ps | 12.5 / 16.3 ps |
| hold, D rise / fall | −5.6 / −9.4 ps | −3.8 / −7.5 ps |
| recovery / removal of R | −3.8 / 7.5 ps | −9.4 / 11.2 ps |
| least pulse, CK high / CK low / R high | 33.8 / 39.1 / 53.4 ps | 40.9 / 46.3 / 60.7 ps |
| pin capacitance, D / CK / R | 7.1 / 3.8 / 21.4 fF | 7.5 / 4.3 / 22.8 fF |
| static power (leakage), largest state | 11.9 mW | 9.96 mW |

R carries the bases of XQ12 and XQ13, hence its capacitance. The reset arc of the schematic netlist at tt is 19 ps, against 53.5 ps extracted, so the wiring on MX, SX and the reset path sets most of it. Setup and hold are found to within 1.9 ps, recovery to 2.8 ps, removal to 3.8 ps and R's pulse, the longest of four CK and D states, to 2.4 ps (doc/characterisation.md).

