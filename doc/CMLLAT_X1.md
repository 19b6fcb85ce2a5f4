# CMLLAT_X1

CMLLAT_X1 is a D latch, transparent while CK is high. It is a two-level series gate: the data pair (XQ1, XQ2) and the hold pair (XQ3, XQ4) sit on the clock pair (XQ5, XQ6), whose tail is the sg13_lv_nmos XM1 on VBIAS. The loads XR1 and XR2 set the swing, and the followers XQ7 and XQ8 drive Q and QN at L1 and feed the hold pair. The clock is shifted from L1 to L2 by exactly one VBE in the followers XQ9 and XQ10. Their collectors hang from VCC through the diode-connected XQ11, so each settles at a VCE of VBE (CK side high) or VBE + Vs (CK side low) at every corner.

Every follower is pulled down by an rppd to VEE, so its current is set as soon as VCC is up, whatever VBIAS does. XM1 is the only MOS in the cell.

## Ports

| Port | Direction | Level |
|---|---|---|
| D, DN | input | L1, differential |
| CK, CKN | input | L1, differential; each pin draws only the base current of its shift follower |
| Q, QN | output | L1, differential |
| VCC | supply | 3.3 V, Metal1 rail on the top edge |
| VEE | ground | 0 V, Metal1 rail on the bottom edge, also the substrate |
| VBIAS | bias | Metal3 track from BIASREF_X1, labelled at its left end |

## Devices

| Device | Size | Role |
|---|---|---|
| XQ1 to XQ11 | npn13G2, Nx = 1 | pairs, followers and the shift followers' collector diode |
| XM1 | sg13_lv_nmos, w = 16 µm, l = 1 µm, 8 fingers | tail, 0.41 mA at tt |
| XR1, XR2 | rppd 0.5 × 1.45 µm | loads, 877 Ω at tt |
| XR7, XR8 | rppd 0.5 × 13.5 µm | output follower pull-downs, 7.1 kΩ at tt |
| XR11, XR12 | rppd 0.5 × 9 µm | shift follower pull-downs, 4.8 kΩ at tt |

## Layout

The cell is 70.56 µm by 15.12 µm (147 sites of CMLSite, four rows of 3.78 µm), 1066.9 µm². The eleven npn13G2 stand in one row with their substrate rings touching and contacted to VEE. XM1 stands on the VEE rail under the clock pair, with its gate bar under the VBIAS track. The four pull-downs lie in two rppd rows along VEE, beside XM1, and end on the VEE rail or on the ring strip, which is tied to the rail at both cell ends. The loads lie under the VCC rail. Signals run in Metal2 columns and Metal3 tracks, and the pins are Metal2 stripes at a P-to-N pitch of 0.96 µm.

## Results

From `signoff run signoff/plesiosync.toml` in `.ci/run`, on the netlist extracted with `parasitics = "rc"` and VBIAS from BIASREF_X1 on the undropped VEE. Each row's worst point is given.

| Row | Figure | Limit |
|---|---|---|
| latch_shift_vce | 1.142 V at tt | at most 1.6 V |
| latch_shift_vce_cold | 1.212 V at ss, −40 °C, 3.135 V, 10 mV of VEE drop | at most 1.6 V |
| latch_shift_vce_hot | 1.055 V at ss, 125 °C, 3.465 V | at most 1.6 V |
| latch_shift_vce_floor | 0.703 V at tt, 125 °C, 3.465 V | at least 0.4 V |
| latch_swing_cold | 0.318 V at ss, −40 °C, 3.135 V, 10 mV of VEE drop | at least 0.143 V |
| latch_ck_pin_current | 1.22 µA at ss | at most 3 µA |
| latch_powerup_mos | 1.511 V at ss, 125 °C, 3.465 V | at most 1.65 V |
| latch_powerup_state | 0.263 V at ss, 125 °C, 3.465 V | at least 0.1 V |
| latch_powerdown_vbe | 0.984 V at tt, 125 °C, 3.465 V | at most 1.0 V |

The follower currents over the same runs (`latch_op`, tt and ss at their own points and at −40 °C with 3.135 V and 125 °C with 3.135 and 3.465 V) are:

| Followers | Lowest | Highest |
|---|---|---|
| XQ7, XQ8 (outputs) | 0.251 mA, ss, −40 °C, 3.135 V, output low | 0.380 mA, tt, 125 °C, 3.465 V, output high |
| XQ9, XQ10 (clock shift) | 0.195 mA, ss, −40 °C, 3.135 V, CK side low | 0.410 mA, tt, 125 °C, 3.465 V, CK side high |

The shift followers' pull-downs sit on L2, whose level moves by about 1 V across process, supply and temperature, so no one resistor keeps them inside 0.25 to 0.4 mA. This is listed in signoff/pending. The cell draws 1.67 mA from VCC at tt, and its swing there is 346 mV, 1 % under 350 mV, because the extracted reference chain of BIASREF_X1 carries 1.3 % more resistance than twelve load segments (doc/BIASREF_X1.md).

By hand, the output high at tt is 2.469 V (bench) over XR7, 260 Ω/sq × 13.5 / 0.506 plus 70 Ω at each head, 7.08 kΩ, which gives 0.349 mA against 0.350 mA from the bench. The shift follower's settled VCE with CK high is VBE of the driver (0.3 mA) plus VBE of XQ9 (0.35 mA) less VBE of XQ11 (0.62 mA), 0.844 + 0.848 − 0.863 = 0.83 V from the card's 0.875 V at 1 mA and 27 °C, against 0.80 V from the bench.

## Timing

From the Liberty files that `python -m char` wrote for commit 746a3f7 (lib/tt and lib/ss), on the extracted netlist, at 30 ps input transition (20 to 80 %) and 8 fF on Q and QN. Setup and hold are the worst of 2 and 20 fF, with CK at rest and running at the least CK high width (doc/characterisation.md).

| Figure | tt | ss |
|---|---|---|
| CK to Q rise / fall | 29.4 / 25.9 ps | 36.8 / 34.4 ps |
| D to Q rise / fall, CK high | 22.5 / 18.3 ps | 27.3 / 22.6 ps |
| setup to CK fall, D rise / fall | 16.3 / 16.3 ps | 18.1 / 18.1 ps |
| hold after CK fall, D rise / fall | −1.9 / 3.8 ps | 31.9 / 39.4 ps |
| least CK high pulse | 28.4 ps | 30.2 ps |
| pin capacitance, D / CK | 7.4 / 3.4 fF | 8.1 / 3.7 fF |
| static power (leakage) | 5.47 mW | 4.50 mW |

The hold at ss is long because an output that must stand is judged single-ended against the middle of the output levels, VCC − 0.96 V. At ss the low output settles only 120 mV below it, and the edge dip of the latch (below) already takes about 90 mV off Q − QN at a CK edge with D held, so a D edge within about 30 to 39 ps of the CK fall pushes it over when CK was held high before the fall. With D held, Q − QN stays above 230 mV through the dip (char run at ss, 30 ps edges, 2 fF).

## Clock edges with D held

With D held, Q − QN of the latch dips at every CK edge while the tail current passes from one clock-side pair to the other. The `edge_dip` bench drives the cell through followers like its own, with VBIAS from BIASREF_X1, a 4 GHz clock with 20 ps edges, and D held high and then low. It takes the least |Q − QN| in the 20 ps after each crossing of CK − CKN at the pins, over 19 edges that start at least 1 ns after a change of D. The stretch row `latch_edge_dip` prints it against 233 mV, V_dig at 125 °C and 1 mA, and gates nothing. V_dig at the cells' tail current is lower (221 mV at ss, doc/v_dig.md).

The figures come from `signoff sim` of `edge_dip` on the working tree after commit eb30d7b with the bench uncommitted, extracted, rc, except the last line, which is the schematic (`--schematic`).

| Point | Settled | Least in the edge | Delay after the crossing | Least X − XN |
|---|---|---|---|---|
| tt | 343 mV | 253 mV | 11.8 ps | 255 mV |
| ss | 342 mV | 258 mV | 17.0 ps | 261 mV |
| ss, −40 °C | 337 mV | 248 mV | 12.5 ps | 249 mV |
| tt, schematic | 347 mV | 188 mV | 7.0 ps | 188 mV |

The deepest dip is on CK falling with D high at every point. The other three cases are 16 to 26 mV shallower at tt. The wiring of the extracted cell slows the dip and takes about 65 mV off its depth, so the schematic's figure, which is below V_dig at 125 °C, does not describe the drawn cell. A run of the tt deck with half the maximum time step (0.5 ps) moved every figure by 0.4 mV or less.

## Power-up with the bias absent

The `latch_powerup` bench ramps VCC to 3.465 V in 1 ns with VBIAS held at 0 V for 110 ns, then raises VBIAS over 1 µs. The drivers of D and CK are followers pulled down by the same rppd as the cell's own. XM1 is judged on VGS, VGD, VDS and VGB at every time point.

| Point | Largest pair (V) | Tail while unbiased (V) |
|---|---|---|
| tt, −40 °C | 1.090 | 1.045 |
| tt, 27 °C | 1.269 | 1.260 |
| tt, 125 °C | 1.498 | 1.498 |
| ss, −40 °C | 1.089 | 1.026 |
| ss, 27 °C | 1.272 | 1.247 |
| ss, 125 °C | 1.511 | 1.510 |

The largest pair is always VDS, with VGD close behind while the gate is at 0 V. With no tail current the shift followers still hold L2, and the tail charges through the clock pair's leakage towards one small VBE below it, until XM1 starts to conduct as VBIAS rises. The plan gave 1.51 to 1.54 V for this at 125 °C, and we see 1.511 V, so no bleeder is drawn. The previous cell, with MOS-biased followers, reached 3.0 V on its follower sources in the same run.

The latch holds no state while VBIAS is absent (Q − QN is 0 V), and the state it takes when VBIAS comes up with CK low depends on how fast VBIAS rises. It is undefined until the first CK-high phase after VBIAS is up. With CK and D held high through the power-up, Q − QN is at least 0.263 V once biased (`latch_powerup_state`).

## Power-down with the bias absent

The `latch_powerdown` bench raises VCC to 3.465 V in 1 ns with VBIAS at 0 V, waits 200 ns while the tail charges, and drops VCC in 1 ns. The tail has no discharge path but the clock pair, so it stays up while CKL and CKLN fall, and the clock pair is reverse biased. The bench judges the reverse VBE of all eleven npn13G2 at every time point.

| Point | Worst reverse VBE (V) | Device |
|---|---|---|
| tt, −40 °C | 0.661 | XQ6 |
| tt, 27 °C | 0.828 | XQ6 |
| tt, 125 °C | 0.984 | XQ6 |
| ss, −40 °C | 0.618 | XQ6 |
| ss, 27 °C | 0.797 | XQ6 |
| ss, 125 °C | 0.973 | XQ6 |

The margin at 125 °C is 16 mV. A bleeder from TAIL to VEE would remove the hazard, but one that draws little current in operation (about 100 kΩ) takes 194 µm of rppd, more than all the other resistors of the cell, so it is not drawn.

## Wire resistance

With `parasitics = "rc"` Magic extracts the wires between a resistor and a device, but not the wire between two npn13G2 terminals, so such a net is one node with its capacitance. The longest of these is CKL, from the emitter of XQ9 to the base of XQ5: two Via2 and one Via1 at 20 Ω each (kit technology LEF), 28.1 µm of 0.2 µm Metal3 at 0.103 Ω/sq (14.5 Ω) and about 3 Ω of arms, about 78 Ω in all. With about 4 fF of wire on CKL (extraction) and about 6 fF of XQ5's base (card, CJE and TF at the tail's half current) this adds about 0.8 ps to each clock edge at XQ5. This hand estimate stands in until signoff extracts those wires, and the item is listed in signoff/pending.
