# Routed block

The routed block shows that OpenROAD can place and route the library's row cells into a layout that is clean in DRC and LVS. It is a two-row block of every row cell: a two-stage synchroniser of CMLDFFR_X1 on a CML clock, a CMLLAT_X1 behind it and a CML2CMOS_X1 that carries the latch's output to a CMOS output Y. Each row has one BIASREF_X1 in its middle, which drives that row's VBIAS track. `make block` builds it in build/block, and signoff's routed check judges it. Nothing routed is committed.

## Ports

| Port | Direction | Level |
|---|---|---|
| D, DN | input | L1, data into the first flop |
| CK, CKN | input | L1, clock of both flops and the latch |
| R, RN | input | L1, reset of both flops |
| Y | output | CMOS on VDD |
| VCC, VEE | supply | Metal5 straps |
| VDD | supply | the second row's VDD track, drawn on to the right edge on Metal3 |

## Floorplan and placement

| Row | Cells, left to right | Orientation |
|---|---|---|
| 1 | u_sync1 (CMLDFFR_X1), u_bias1 (BIASREF_X1), u_sync2 (CMLDFFR_X1) | R0 |
| 2 | u_conv (CML2CMOS_X1), u_bias2 (BIASREF_X1), u_latch (CMLLAT_X1) | MX, sharing VCC with row 1 |

The rows are CMLSite rows, and the cells are placed by `place_inst`, abutted and fixed. There is no filler cell yet, so a gap in a row would cut its VBIAS and VDD tracks and its rails. The core is the longer row (420.48 µm) with one strap pitch of margin on each side and one row height above and below, which leaves room for the pins and the signal routes. The die is 451.2 × 60.48 µm.

## Supply and bias nets

- VCC and VEE: the cells' Metal1 rails, strapped by Metal4 stripes at the template's pitch of 15.36 µm and Metal5 stripes at 15.12 µm, which are also the block's supply pins.
- VBIAS1 and VBIAS2: special nets of the Metal3 tracks, joined by abutment alone. The router leaves them and treats the tracks as obstructions.
- VDD: a special net. OpenROAD's detailed router does not route a power pin, and pdngen reaches no Metal3 track, so the flow draws the second row's VDD track on to the die edge as special wiring and puts the block's VDD pin at its end. Every cell carries the track, so it reaches the converter through the row.

## Flow

| Step | Tool |
|---|---|
| floorplan, placement, global connections, pdngen, pins, global and detailed routing (block/flow.tcl) | OpenROAD, the kit's ORFS platform for the tech LEF, the track pattern and the layer map |
| the cells' GDS under the routed DEF (block/merge.py) | KLayout |

The flow stops when detailed routing leaves a violation, and the merge stops when a placed cell has no layout or a layout has no placed cell. The kit's ORFS `make lvs` is not used; signoff does the LVS.

## Results

From `make block` and `signoff run --only routed,faults` on the working tree after commit 7e89d74 (this change):

| Figure | Value |
|---|---|
| detailed routing | 0 violations after 42 in the first pass |
| signal wire | 2493 µm, 67 vias, mostly Metal3 in the margins |
| routed check | every row cell used as now drawn, 226 devices matched in LVS, no KLayout DRC violation |
| fault vbias_track_cut_routed | caught by the block's LVS: VBIAS2 splits at the cut in u_latch |
| `make block`, 8 cores | 7.9 s |
| `make block`, `taskset -c 0,1` | 13.5 s |

The cut of the fault lies between the latch's left end and its tail source, and the latch sits right of its row's BIASREF_X1, so the cut parts the tail source from the bias cell. With the latch left of BIASREF_X1 the cut would only leave a stub and the block's LVS would not see it. Timing, antennas and density of the block are not checked.
