# Routed block and tiled demonstrator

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

From `make block` and `signoff run --only routed,faults` on the working tree after commit 7e89d74, and the .ci/run of 6f6d012 on a clean clone, which passed routed and faults in the same way:

| Figure | Value |
|---|---|
| detailed routing | 0 violations after 42 in the first pass |
| signal wire | 2493 µm, 67 vias, mostly Metal3 in the margins |
| routed check | every row cell used as now drawn, 226 devices matched in LVS, no KLayout DRC violation |
| fault vbias_track_cut_routed | caught by the block's LVS: VBIAS2 splits at the cut in u_latch |
| `make block`, 8 cores | 7.9 s |
| `make block`, `taskset -c 0,1` | 13.5 s |

The cut of the fault lies between the latch's left end and its tail source, and the latch sits right of its row's BIASREF_X1, so the cut parts the tail source from the bias cell. With the latch left of BIASREF_X1 the cut would only leave a stub and the block's LVS would not see it. Timing, antennas and density of the block are not checked.

## Tiled demonstrator

The demonstrator is the same flow on one row (block/demo_row.v, block/demo_row.tcl): u_sync1 and u_sync2 (CMLDFFR_X1) as a synchroniser, u_latch (CMLLAT_X1) and u_conv (CML2CMOS_X1) behind it, and u_bias (BIASREF_X1) at mid-row, with 218.40 µm of cells to its left and 216.00 µm to its right. The die is 589.92 × 45.36 µm. It is listed in the signoff configuration as the block demo_row, with the hand-written schematic block/demo_row.spice, so that drc, lvs and pex judge it. Its Verilog model for the logic check is the cells' models ahead of its structural netlist (build/block/demo_row_model.v, made by `make block`), and its vectors reset the synchroniser and then carry a 1 and a 0 through both flops and the latch to Y.

| Check | Result |
|---|---|
| drc | no violation |
| lvs | 180 devices and 10 ports match |
| pex (parasitics "rc") | 1616 fF and 2208 resistors of wiring |
| logic | 16 steps agree at tt and ss, on the extracted block with its own BIASREF_X1 |

From `signoff run --only drc,lvs,pex,lef,original,abutment,liberty,logic` on the working tree after 6f6d012, with the demonstrator in a configuration of our own, and `--only logic` with its vectors. 
## Demonstrator bench

`benches/demo.py` is a command bench on the extracted row (parasitics "rc"). It finds the eight fingers of the master tail of u_sync1, the cell farthest from BIASREF_X1, and of u_sync2, next to it, as the sg13_lv_nmos whose gate is a piece of VBIAS and one of whose channel nodes is a piece of that tail net. It puts a 0 V source between each finger and its VEE piece, and runs the row from its operating point with ideal L1 sources: a 10 GHz clock with 20 ps edges, R released at 0.3 ns, and D changing at 0.63 ns and every 1.04 ns after it. From 0.5 ns on it prints the largest VEE piece at each tail, the peak-to-peak VBIAS at the far tail's gates, the two tail currents, whether Q − QN of u_sync2 holds each new D three clock periods after the change (and when it first did), and whether Y is at its rail 0.8 ns after the change.

From `signoff sim signoff/plesiosync.toml demo` on the working tree after b9d99f0 (about 5.5 minutes a corner):

| Figure | tt | ss | Row |
|---|---|---|---|
| VEE at the far tail | 24.6 mV | 21.6 mV | demo_vee_drop, at most 10 mV: missed |
| VEE at the near tail | 20.1 mV | 17.7 mV | printed |
| VBIAS peak to peak at the far tail | 6.5 mV | 6.0 mV | demo_vbias_excursion, at most 5 mV: missed |
| far tail / near tail current | 0.368 / 0.378 mA (0.975) | 0.340 / 0.346 mA (0.983) | demo_tail_ratio, stretch |
| u_sync2 holds the new D after | 328 ps | 380 ps | demo_sync, three clock periods: missed |
| Y at its rail 0.8 ns after D changes | yes | no | demo_y, stretch |

Most of the VEE drop is already there at the tail next to BIASREF_X1, so about 4.5 mV of it comes from the rails between the two flops, and the rest lies between the block's VEE pins and the tail sources, in the strap stacks or in the cells' own VEE wiring. We have not yet found which. The VBIAS excursion is about that of `biasref_coupling`, and the decoupling of FILLCML_X1 that the plan gives for it is not drawn. The synchroniser does take every new D, but it needs 3.3 (tt) and 3.8 (ss) clock periods, and we have not yet found whether the row's clock routes or the flops' regeneration at 10 GHz cost the time. The three rows are in signoff/pending with these figures.
