# plesiosync-cells

plesiosync-cells is a library of SiGe current-mode logic (CML) synchroniser and reset cells for IHP SG13G2. It carries recovered-clock data and resets from an optical-link receiver into a 1.2 V CMOS domain. Every cell is built from npn13G2 current switches with emitter followers, sg13_lv_nmos current sources on one bias line (VBIAS), and rppd loads, on a 15.12 um row with Metal1 VCC and VEE rails and Metal3 VBIAS and VDD tracks. The layout is generated with gdstk from rule values read out of the kit, with the npn13G2 taken from the kit's PCell at build time. The design is described in doc/ and in the cells' folders.

## Set-up

Build the library and sign it off:

    make signoff

Run the tests (build from source, the project's tests with the benches' measuring lines on stand-in devices, the rule probes, then the whole sign-off):

    make test

`.ci/run` installs what is missing and runs `make test`.

## Tools

| Tool | Use |
|---|---|
| `signoff` | the project's sign-off; only a run whose last line is SIGNOFF PASS is signed off |
| KLayout (`klayout`, Python module `klayout`) | npn13G2 PCell, the kit's DRC deck (run_drc.py), LEF, the routed block's GDS |
| gdstk | layout generators |
| ngspice | benches |
| OpenROAD with the kit's ORFS platform (`$FLOW_HOME`, default /opt/orfs/flow) | the routed block (`make block`, doc/block.md) |
| Magic and Netgen | extraction and LVS inside `signoff` |
| the IHP SG13G2 kit in `$PDK_ROOT/ihp-sg13g2` | rules, models, PCells |

Python packages are listed in requirements.txt and installed into `.venv` by the Makefile. Every package the project names is served by PyPI, so none is replaced.

## Status

`signoff run signoff/plesiosync.toml` ends in SIGNOFF OPEN. What is not built yet, and every figure not met yet, is listed in signoff/pending, which CI prints. No release is cut while it holds a row.

| Cell | State |
|---|---|
| BIASREF_X1 | drc, abutment, lvs, pex (parasitics "rc"), lef and original pass; its own bench and rows stand in for logic; it drives VBIAS in every other cell's benches and in the logic check |
| CMLLAT_X1 | drc, abutment, lvs, pex (parasitics "rc"), lef, original, logic and liberty pass, and so do its rows, power-up and power-down with VBIAS absent among them; arcs passes but for leakage, which signoff cannot compare with the VBIAS fixture (signoff/pending) |
| CMLDFFR_X1 | drc, abutment, lvs, pex (parasitics "rc"), lef, original, logic and liberty pass, and so do its rows: reset against a running clock and against a held 1, capture, cold swing, supply and pin current, power-up with VBIAS absent; arcs passes but for leakage at tt (signoff/pending) |
| CML2CMOS_X1 | drc, abutment, lvs, pex (parasitics "rc"), lef, original, logic and liberty pass, and so do its R1, power-up and cold swing rows; arcs passes but for leakage, which signoff cannot compare with the VBIAS fixture (signoff/pending); its delays, highest frequency, duty-cycle error and currents are stretch rows on the extracted netlist (doc/CML2CMOS_X1.md) |
| all others | not drawn yet |

The routed block (block/, doc/block.md) places and routes every row cell with OpenROAD in two rows; signoff's routed check passes on it. The tiled demonstrator (block/demo_row), the central cells in one routed row, passes drc, lvs, pex and logic; its bench's rows for the VEE drop, the VBIAS excursion and the synchroniser's latency at 10 GHz miss and are in signoff/pending.

Liberty files at tt and ss for CMLLAT_X1, CMLDFFR_X1 and CML2CMOS_X1 are in lib/, written by `python -m char` (`make lib`) from the netlists that `signoff extract` writes; the Verilog models take their specify blocks from the tt file (doc/characterisation.md). Setup and hold of D are the worst with CK at rest and running at the least pulse widths, at 2 and 20 fF; the `clocked` bench holds both cells to them at the last edge of a running 10 GHz clock. The flop's recovery of R, searched with CK at rest only, misses in that bench (signoff/pending). The `reset_pulse` bench holds the flop to R's least pulse in each CK and D state.

The swing bench (`benches/swing.spice` with `benches/swing.py`, doc/monte_carlo.md) holds CMLLAT_X1, CMLDFFR_X1 and CML2CMOS_X1 at the far end of BIASREF_X1's stated fanout and judges every internal differential pair in every settled state against V_dig, the digital-operation swing recomputed for npn13G2 (`benches/v_dig.spice`, doc/v_dig.md), in 200 mismatch samples at tt and ss. A two-sample spread sentinel shows that the kit's mismatch acts in those runs, and the zeroed-spread fault is caught by it.

The device-limit bench (`benches/limits.spice` with `benches/limits.py`) judges every device of every drawn cell against the limits of the architecture, in held states and over a toggle transient with a reset asserted against the running clock.
