# CMLDFFR_X1

CMLDFFR_X1 is a master-slave flip-flop that takes D on the rising edge of CK, with an asynchronous reset R, asserted high, that forces Q low. It is two CMLLAT_X1 latches and a reset switch. The master (XQ1 to XQ8, tail XM1) has its data pair on CKLN and is transparent while CK is low; the slave (XQ21 to XQ28, tail XM2) has its data pair on CKL and is transparent while CK is high. One pair of clock-shift followers (XQ9, XQ10, with their collectors on the diode-connected XQ11) serves both latches, so each CK pin draws the base current of one follower.

The reset switch is a one-level current switch at L1 on an npn13G2 cascode. With R high, XQ12 and XQ13 pull the Q-side load nodes MX and SX of master and slave, each by 1.25 latch tails (0.5 mA); with R low the whole current flows through XQ14 into the dummy load XR13. The cascode XQ16 has its base on the divider XR16 and XR17 at half of VCC, and its emitter feeds the source XM3 through the series rppd XR15.

## Reset current and the output followers

A reset current no larger than a latch tail cannot outweigh a latch that holds 1, since the hold pair then pulls the other load node by the same current and the latch rests at zero differential. We use 1.25 tails. Once the latch has flipped, its own tail also pulls the Q side, so MX and SX sit 2.25 swings (0.79 V) below VCC while R is asserted. A follower with its collector on VCC would then settle at VBE + 0.79 V, about 1.68 V at −40 °C, beyond the 1.6 V limit. Each of the four output followers therefore has its collector on 0.95 µm of rppd, which takes about 0.2 V off its VCE in every state. The least VCE of these followers is reported by `dffr_follower_vce_floor`, against the model's lower bound of 0.4 V.

With R asserted, CK low and D high, the open master's data pair and the reset current pull MXN and MX by 1 and 1.25 tails, so the master's output is low by only a quarter of the swing. The slave is holding in that phase, and Q stays low by about two swings. When CK rises the master closes and regenerates to 0, since the reset current still outweighs its hold pair.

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
| XQ12, XQ13 | npn13G2, Nx = 1 | reset, pulling MX and SX |
| XQ14 | npn13G2, Nx = 1 | reset released, 1 mA into XR13 |
| XQ16 | npn13G2, Nx = 2 | cascode of the reset switch |
| XM1, XM2 | sg13_lv_nmos, w = 16 µm, l = 1 µm, 8 fingers | latch tails |
| XM3 | sg13_lv_nmos, w = 40 µm, l = 1 µm, 20 fingers | reset switch tail, 2.5 latch tails |
| XR1 to XR4 | rppd 0.5 × 1.45 µm | latch loads |
| XR7, XR8, XR27, XR28 | rppd 0.5 × 13.5 µm | output follower pull-downs |
| XR9, XR10, XR29, XR30 | rppd 0.5 × 0.95 µm | output follower collectors |
| XR11, XR12 | rppd 0.5 × 9 µm | shift follower pull-downs |
| XR13 | rppd 2 × (0.5 × 1.55 µm) in parallel | load of the released reset side |
| XR15 | rppd 2 × (0.5 × 0.5 µm) in parallel | series rppd of the reset tail |
| XR16, XR17 | rppd 0.5 × 19.5 µm | cascode base divider, about 0.16 mA |
