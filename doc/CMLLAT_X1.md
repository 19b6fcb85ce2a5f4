# CMLLAT_X1

CMLLAT_X1 is a D latch, transparent while CK is high. It is a two-level series gate: the data pair (XQ1, XQ2) and the hold pair (XQ3, XQ4) sit on the clock pair (XQ5, XQ6), whose tail is the sg13_lv_nmos XM1 on VBIAS. The loads XR1 and XR2 set the swing, and the followers XQ7 and XQ8 drive Q and QN at L1 and feed the hold pair. The clock is shifted from L1 to L2 by exactly one VBE in the followers XQ9 and XQ10, whose collectors carry rppd drops so that their settled VCE stays under 1.6 V. Every pull-down is an sg13_lv_nmos on VBIAS behind a series rppd, which brings its drain near the tail's drain voltage.

## Ports

| Port | Direction | Level |
|---|---|---|
| D, DN | input | L1, differential |
| CK, CKN | input | L1, differential; each pin draws only the base current of its shift follower |
| Q, QN | output | L1, differential |
| VCC | supply | 3.3 V, Metal1 rail on the top edge |
| VEE | ground | 0 V, Metal1 rail on the bottom edge, also the substrate |
| VBIAS | bias | Metal3 track from BIASREF_X1 |

## Devices

| Device | Size | Role |
|---|---|---|
| XQ1 to XQ10 | npn13G2, Nx = 1 | pairs and followers |
| XM1 | sg13_lv_nmos, w = 16 µm, l = 1 µm, 8 fingers | tail, 0.41 mA at tt |
| XM7 to XM10 | sg13_lv_nmos, w = 12 µm, l = 1 µm, 6 fingers | follower pull-downs, 0.3 mA |
| XR1, XR2 | rppd 0.5 × 1.45 µm | loads, 877 Ω at tt |
| XR9, XR10 | rppd 2 × 0.5 × 2.265 µm | shift follower collectors |
| XR11, XR12 | rppd 0.5 × 3.335 µm | shift follower pull-downs |
| XR7, XR8 | rppd 3 × 0.5 × 2.875 µm | output follower pull-downs |

## Layout

The cell is 64.32 µm by 15.12 µm (134 sites of CMLSite, four rows of 3.78 µm), 972.5 µm². The ten npn13G2 stand in one row with their substrate rings touching and contacted to VEE, the sources stand along the VEE rail with their gate bars under the VBIAS track, and the resistors lie in two rows under the VCC rail. Signals run in Metal2 columns and Metal3 tracks, and the pins are Metal2 stripes at a P-to-N pitch of 0.96 µm.

## Results

From the sign-off run of `.ci/run`, on the extracted netlist with VBIAS from the ideal fixture:

| Row | Figure | Limit |
|---|---|---|
| latch_shift_vce | 1.215 V at tt | at most 1.6 V |
| latch_shift_vce_cold | 1.383 V at ss, −40 °C, 3.135 V | at most 1.6 V |
| latch_swing_cold | 0.334 V at ss, −40 °C, 3.135 V | at least 0.143 V |
| latch_ck_pin_current | 1.12 µA at ss | at most 3 µA |
| latch_powerup_mos | 3.00 V at ss, 3.465 V | at most 1.65 V, not met |

With the ideal fixture the swing is 334 to 373 mV across corners and temperatures (runs of the `latch_op` and `latch_swing` decks), not a flat 350 mV. The fixture's replica source is diode-connected, so it sits at a VDS of 0.58 to 0.72 V while the tail sits at 0.45 to 1.26 V, and at l = 1 µm the current still moves with VDS. BIASREF_X1 biases its replica at the tail's drain voltage, which removes most of this.

The last row is open. While VCC is up and VBIAS is not, no source conducts, so every drain rises towards VCC. The fix (cascodes above the sources, or a clamp) is not drawn yet.
