# Device-limit bench

The `limits` bench holds every device of every library cell against the device limits of the architecture, in held states and over a toggle transient. `benches/limits.spice` drives the cells and writes their waveforms. `benches/limits.py` runs after each simulation as the bench's `post` script and reads those waveforms together with the cells' schematics, the role table `benches/device_roles.toml` and the npn13G2 card of the kit. It then prints the figures of the locked rows `limits.*` and two reported figures. The deck holds CMLLAT_X1, CMLDFFR_X1 and BIASREF_X1. CMLLAT_X1 and CMLDFFR_X1 share the D and CK drivers, and BIASREF_X1 drives the VBIAS of both.

The bench entry is:

```toml
[[bench]]
name = "limits"
deck = "benches/limits.spice"
post = "python3 benches/limits.py"
```

## Stimulus

Every input of CMLLAT_X1 and CMLDFFR_X1 is driven as a library output would drive it. The driver is an npn13G2 follower pulled down by 13.5 µm of rppd, and its base sits at VCC or one swing (350 mV) below it. VBIAS comes from the instance XBIAS of BIASREF_X1, which signoff replaces by its extracted netlist like every other cell. VCC is the corner's `vdd`, and VDD is `vdd_cmos`, which no pin of these cells uses.

The run starts with twelve held states of 4 ns each. Each window below is the last nanosecond of its state. The states are named for CMLLAT_X1; CMLDFFR_X1 takes D on each rising CK edge, so it holds Q high from 24 to 36 ns and low before that. R is high for the first nanosecond, because the master holds from the operating point and can rest there at its balance point (a run at ss, −40 °C, 3.465 V did, with the hold pair at 1.77 V of VCE), and low from then up to 36 ns.

| Window | Kind | State |
|---|---|---|
| 3 to 4 ns | settled | CK high, D high |
| 7 to 8 ns | settled | CK low, holding Q high |
| 11 to 12 ns | settled | CK low, holding Q high, D low |
| 15 to 16 ns | settled | CK high, D low |
| 19 to 20 ns | settled | CK low, holding Q low |
| 23 to 24 ns | settled | CK low, holding Q low, D high |
| 27 to 28 ns | crossing | CK high, D equal to DN |
| 31 to 32 ns | crossing | CK equal to CKN, D high |
| 35 to 36 ns | settled | CK high, D high, CMLDFFR_X1 holding Q high |
| 39 to 40 ns | settled | R high, CK high, D high |
| 43 to 44 ns | settled | R high, CK low, D high: the open master's data pair against the reset current |
| 47 to 48 ns | crossing | R equal to RN, CK low, D high: the reset switch splits its current |

In a crossing state, one pair has equal inputs and each of its devices carries half of the tail current. This is the state that the transient rule of the architecture is written for, and its upper-pair VCE (1.77 V at −40 °C) is above the settled limit, so crossing windows are never used for the settled VCE.

From 48.2 ns, CK runs at 4 GHz for 17 cycles. D changes every 370 ps with no relation to CK, so its edges walk across the CK phase in steps of 120 ps. One D edge falls exactly on a falling CK edge (49.965 ns), where the latch closes on a moving input. R is asserted against the running clock at 49.4 ns, while CK is high, and released at 50.84 ns, on a rising CK edge, so CMLDFFR_X1 also sees a reset removal of zero. The transient ends at 52.5 ns with a largest step of 50 ps. A run with a 10 ps step gave the same figures within 0.1 mV (ss, −40 °C, 3.135 V, with the former ideal VBIAS fixture).

A device that has just turned on is still heating 3 ns later, because the self-heating time constant of npn13G2 is about 10 ns in these runs. At the worst point, the VCE of XQ3 in CMLLAT_X1 falls by 0.3 mV across its window, so the settled VCE is overstated by a fraction of a millivolt.

### Settling of BIASREF_X1

BIASREF_X1 starts from the DC operating point of the transient, so it needs no start-up time, and the windows were left where they were. We checked in all 16 runs that the windows are settled for it as well:

- VBIAS moves by at most 0.15 mV inside any window and stays within 0.38 mV of its operating-point value in every window.
- In the settled windows, the VCE of every conducting device of BIASREF_X1 moves by at most 0.09 mV, and that of CMLLAT_X1 by at most 0.33 mV (XQ3, self-heating).
- In the window with CK equal to CKN, the loop of BIASREF_X1 still answers the changed tail voltage, and XQ10 and XQ8 move by up to 1.2 mV. Crossing windows do not enter the settled VCE.

## Figures

Voltages are read from node voltages by the schematic's net names (`xdut.tail`, `xbias.b`), because the MOS devices of the extracted netlist are renumbered. A pin is read at the deck net that it is connected to. The npn13G2 devices keep their names, and their currents are read as `@q.xdut.xq5.qnpn13g2[ic]`, their self-heating as the voltage of their thermal node (`xdut.xq5.t`, in K).

| Figure | Devices | When | Quantity | Limit |
|---|---|---|---|---|
| `vce_settled_max_v` | every npn13G2 with IC above 10 µA | settled windows | VCE | 1.6 V |
| `vce_current_fed_max_v` | roles `current` and `diode` | any time | VCE | 1.4 V |
| `vcb_max_v` | every npn13G2 | any time | VCB | 3.8 V |
| `reverse_ib_ratio_max` | roles `pin`, `follower`, `resistor`, `vbias` | any time | avalanche current of the card over the driver's bias current | 0.1 |
| `reverse_ib_terminal_ratio_max` | the same | any time | terminal base current out of the base over the driver's bias current | none, reported |
| `reverse_ib_held_ratio_max` | the same | settled and crossing windows | the same | none, reported |
| `vbe_reverse_max_v` | every npn13G2 | any time | VE − VB, signed | 1.0 V |
| `ic_per_emitter_max_ma` | every npn13G2 | any time | \|IC\| / Nx | 3.0 mA |
| `mos_max_v` | every sg13_lv_nmos and sg13_lv_pmos | any time | largest of \|VGS\|, \|VGD\|, \|VDS\|, \|VGB\| | 1.65 V |

VCB is judged on every npn13G2, because BVCBO is a limit of the junction whatever drives the base. A negative `vbe_reverse_max_v` means that no emitter junction was reverse biased at any time. For each figure, the script also prints the cell, device, quantity, time, window and run point of the worst value, and for `reverse_ib_ratio_max` the avalanche current, VCB, IC and self-heating behind it.

## Avalanche current

The row `reverse_base_current` limits the avalanche current that the card computes, as the architecture asks. npn13G2 is a VBIC card (level 9), and its weak-avalanche current flows from the collector out of the base:

IGC · AVC1 · (PC − Vbci) · exp(−AVC2 · (PC − Vbci)^(MC − 1))

Here IGC is the card's transport current less its intrinsic base-collector diode current, and Vbci is the voltage of the intrinsic base-collector junction. ngspice replaces PC − Vbci by 0.5 · (√((PC − Vbci)² + 0.01) + PC − Vbci), which adds about 2 mV at 1 V of reverse bias and 1 mV at 2 V, and goes to zero under forward bias. The script uses this expression.

The parameters are read at every run from the `.model` line of subckt `npn13G2` in `$PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/sg13g2_hbt_mod.lib` (`PDK_ROOT` defaults to `/opt/pdk`, `--model` names another file). The run fails when the file is missing, or when LEVEL, TNOM, AVC1, AVC2, PC, MC, TAVC or EAIC is missing, set twice or not a plain number. The kit sets:

| Parameter | Value |
|---|---|
| AVC1 | 2.40 |
| AVC2 | 10.81 |
| PC | 0.558 V |
| MC | 0.12 |
| TAVC | −0.00188 /K |
| EAIC | 1.12 eV |
| TNOM | 27 °C |

The corners `hbt_typ` and `hbt_wcs` of `cornerHBT.lib` scale CJE, CJC, CJCP, IS, IBEI, RE, RCX, RBX and TF only, so the avalanche term is the same at every corner. A corner parameter in one of the eight values above would be an expression, which does not parse, so such a change to the kit fails the bench rather than being missed.

VBIC scales AVC2 by 1 + TAVC · (T − TNOM) and maps PC to T with its built-in potential formula and EAIC. ngspice does this in two steps, from TNOM to the ambient and from the ambient to the ambient plus the device's self-heating, and the script does the same. The ambient is `SIGNOFF_TEMP` (or `--temp`), and the run fails without one. At the ambient alone the values are:

| Temperature | PC | AVC2 |
|---|---|---|
| −40 °C | 0.699 V | 12.17 |
| 27 °C | 0.558 V | 10.81 |
| 125 °C | 0.345 V | 8.82 |

### What the estimate leaves out

The script takes the terminal VBC for Vbci and the terminal collector current for IGC, because the waveforms hold no internal node. Both choices overstate the current:

- The collector current drops IC · (RCX + RCI) across the collector resistances, about 100 Ω for Nx = 1 (34 mV at 0.33 mA), so the intrinsic junction is less reverse biased than the terminals show. The smaller drop of the base current across the base resistance is left out too.
- The terminal collector current holds the avalanche current itself (5.4 % of IGC at VCB = 2 V and 27 °C) and, on edges, the charge currents of the collector junction. A negative IC is taken as no avalanche current.

The self-heating of each device is included, so temperature is not among the approximations. At DC the estimate is 11 to 18 % above the card's current (see below), and on edges, where the charge current adds to IC, it can be higher still.

### Comparison with ngspice

One npn13G2 (Nx = 1, self-heating off) was set with VCB = 0.3 V and a VBE that gives 0.3 mA. VBE was then held while VCB stepped to 2 V. The base current falls by the avalanche current, apart from a small change of the base-emitter current with the drops across RB and RE. The deck is `tests/cases/limits_avalanche.spice`, run with `ngspice -b` (ngspice 45) as it is and once more with its `.lib` line set to `hbt_wcs`. The estimate is the script's, `Avalanche.factor` times the terminal IC at VCB = 2 V. The last column uses the intrinsic collector node that ngspice reports (`q.xq1.qnpn13g2#collCI`) for Vbci and IC / (1 + factor) for IGC.

| Corner | Temperature | VBE | IC at 2 V | IB at 0.3 V | IB at 2 V | Avalanche current (ngspice) | Estimate | Estimate / ngspice | From the intrinsic junction / ngspice |
|---|---|---|---|---|---|---|---|---|---|
| hbt_typ | −40 °C | 0.8845 V | 0.3221 mA | 0.197 µA | −11.487 µA | 11.68 µA | 12.99 µA | 1.112 | 1.003 |
| hbt_typ | 27 °C | 0.8278 V | 0.3284 mA | 0.379 µA | −15.394 µA | 15.77 µA | 17.83 µA | 1.130 | 1.004 |
| hbt_typ | 125 °C | 0.7373 V | 0.3434 mA | 0.652 µA | −25.027 µA | 25.68 µA | 30.09 µA | 1.172 | 1.006 |
| hbt_wcs | −40 °C | 0.8933 V | 0.3222 mA | 0.351 µA | −11.252 µA | 11.60 µA | 12.99 µA | 1.120 | 1.003 |
| hbt_wcs | 27 °C | 0.8381 V | 0.3288 mA | 0.674 µA | −14.987 µA | 15.66 µA | 17.85 µA | 1.140 | 1.005 |
| hbt_wcs | 125 °C | 0.7501 V | 0.3442 mA | 1.164 µA | −24.333 µA | 25.50 µA | 30.16 µA | 1.183 | 1.008 |

The estimate lies 11 to 18 % above ngspice at every point, as the approximations above predict. Taken at the intrinsic junction, the formula agrees with ngspice within 0.8 %, which also confirms the temperature mapping of PC and AVC2. A factor of 2 or a VCE taken for VCB would fall far outside this, and so would a missing temperature mapping, which gives 0.62 times the current at 125 °C and 1.35 times it at −40 °C. The self-heating step of the mapping is not covered by this comparison, because self-heating was off.

`tests/test_limits.py` runs the same deck at `hbt_typ` and requires the estimate to lie between 1.0 and 1.25 times the ngspice current, and the intrinsic form to agree within 2 %.

## Terminal base current

The terminal base current `@q...[ib]` of ngspice 45 holds the junction charge currents as well as the static currents. When a device turns off, its base charge leaves through the base, and up to 100 µA flow out of the base for about 50 ps on each CK or D edge. This is what `reverse_ib_terminal_ratio_max` reads, 0.26 to 0.41 of the drivers' bias currents, while the card's avalanche current at the same moments is below 0.5 % of them. For example, the follower XQ7 of CMLLAT_X1 shows −90 µA at a VCB of 0.05 V (33.606 ns, ss, −40 °C, 3.135 V), where the card has no avalanche current to speak of.

In the held windows the charge currents are gone, and the base current is the static one, including the avalanche term. There the largest reverse base current is 2.7e-4 of the driver's current, in the data pair at its crossing point (tt, −40 °C).

## Base roles

Every npn13G2 of every cell has one row in `benches/device_roles.toml`:

| Role | Base on | Bias current of the driver |
|---|---|---|
| `pin` | an input pin | emitter current of the bench's follower on that net, from `[bench.drivers]` |
| `follower` | the emitter of the follower named by `driver` | emitter current of that follower |
| `resistor` | the resistor named by `driver` | sum of the collector currents on the resistor's net, which is the tail's share of a load |
| `vbias` | VBIAS | the column named by `bias` |
| `current` | a mirror or reference node | none |
| `diode` | its own collector | none |

A `bias` column in a row overrides the driver's probe for any role, and `{instance}` in it stands for the instance path. A `resistor` row whose resistor feeds no collector must have one, or else `bias_ua`, the least current of a driver that no column carries (a resistor divider), in µA. A row with both, or with a `bias_ua` that is not a positive number, fails the run. The bias current is one number per device and run. It is the smallest value of the probe, in the settled windows, that is above 10 µA. A follower conducts in every state, so its smallest current is the safe choice. A load carries either the tail's share or nothing, and it is the tail's share that sets the swing.

The script checks each row against the schematic: a `pin` base must be on a pin, a `follower` must have its emitter on the base net, a `resistor` must touch the base net, and a `diode` must have its base on its collector.

No npn13G2 of CMLLAT_X1 is current-fed. A diode-connected device has its base fed by its own collector current and its VCE equals its VBE, so XQ11 of CMLLAT_X1 is judged with the current-fed devices. Because a figure with no device behind it must not read as a pass, the run fails when the cells hold neither a `current` nor a `diode` device, and the same applies to every other figure.

The rows of BIASREF_X1 are:

| Devices | Base on | Role | Bias current |
|---|---|---|---|
| XQ1, XQ2, XQ6, XQ7, XQ9, XQ13 | their own collectors | `diode` | none |
| XQ5 | PB, the output of the mirror XM1 and XM2 | `current` | none |
| XQ10 | Z, fed by XM4 and the collector of XQ8 | `current` | none |
| XQ3, XQ4, XQ12 | B, driven by the follower XQ5 through XR5 | `resistor`, XR5 | emitter current of XQ5 |
| XQ8 | T2, the emitter of XQ7 (biased by XR7) | `follower`, XQ7 | emitter current of XQ7 |
| XQ11 | SN, driven by XR11 from T1 | `resistor`, XR11 | emitter current of XQ13, which is the current of XR11 less the base current of XQ11 |

XM1 to XM9 are judged on every terminal pair like any other MOS, the capacitors XM7, XM8 and XM9 included.

The rows of CMLDFFR_X1 follow those of CMLLAT_X1 for both latches. The master's data-side clock device XQ5 hangs from CKLN and its hold-side XQ6 from CKL, so their followers are XQ10 and XQ9. The loads XR1 and XR3 of the Q side also carry the reset current of XQ12 and XQ13, which enters the bias of XQ7 and XQ27 with the collector currents on MX and SX.

| Devices | Base on | Role | Bias current |
|---|---|---|---|
| XQ1, XQ2, XQ9, XQ10, XQ12 to XQ14 | D, DN, CK, CKN, R, RN | `pin` | the bench's follower |
| XQ3, XQ4, XQ21, XQ22 | MQ, MQN | `follower`, XQ7 or XQ8 | emitter current of the follower |
| XQ23, XQ24 | Q, QN | `follower`, XQ27 or XQ28 | emitter current of the follower |
| XQ5, XQ26 and XQ6, XQ25 | CKLN and CKL | `follower`, XQ10 and XQ9 | emitter current of the follower |
| XQ7, XQ8, XQ27, XQ28 | MX, MXN, SX, SXN | `resistor`, XR1 to XR4 | collector currents on the net |
| XQ11 | its own collector | `diode` | none |
| XQ16 | RB, the divider XR16 and XR17 | `resistor`, XR17 | `bias_ua = 90`, below the divider's least current, 139 µA at ss, 125 °C, 3.135 V (`dffr_op` in the .ci/run of 93050b6, a copy of the divider outside the cell); a lower bias only raises the ratio |

XM1, XM2 and XM3 are judged on every terminal pair.

## Checks that cannot run

The script prints no figure and exits with 1, with one line starting with `limits:`, when any of these occurs:

- `limits.dat` or `limits_windows.txt` is missing in the run folder.
- A column that a device or a driver needs is missing, the thermal node of an npn13G2 included, or one column is written twice with different values. ngspice writes `[ib]` of every npn13G2 three times under `alli`, with equal values.
- A line of either file does not parse, has the wrong number of fields, or holds a value that is not finite.
- A window holds no time point, or there is no settled window.
- The model file is missing, its subckt `npn13G2` does not hold exactly one `.model` line, a parameter of the avalanche term is missing, set twice or not a number, or the card is not level 9.
- Neither `SIGNOFF_TEMP` nor `--temp` gives the ambient temperature, or it does not parse.
- A library cell has no instance in the deck, an npn13G2 has no role, a role names no npn13G2 of the schematic, or a role does not fit the schematic.
- A cell holds a device that the bench does not judge, such as a capacitor or a subcircuit.
- A figure has no device behind it.

## Adding a cell

The script takes the cells from `[library]` in `signoff/plesiosync.toml` and fails while a library cell has no instance. A new cell needs:

- its instance in the CELLS section of `benches/limits.spice`, at the top level and under any name,
- a `[cells.NAME]` table in `benches/device_roles.toml` with a row for every npn13G2,
- a `[bench.drivers]` entry for every new deck net that feeds an input pin.

The deck writes every node voltage and every npn13G2 current (`save nointernals alli`), so no probe has to be added.

## Other decks

The script judges any deck that writes `limits.dat` and `limits_windows.txt` the same way, with `--deck` naming it and `--schematic` naming the cells it holds. The power-up bench of CMLDFFR_X1 (`benches/dffr_powerup.spice`) is judged so, and its row `dffr_powerup_mos` reads `mos_max_v` over the whole ramp with VBIAS held at 0 V. Its settled windows are the two held states after VBIAS is up, with R asserted and after one captured edge, and its drivers are the followers of the limits bench under the same names.

## Results

The figures below come from the whole `signoff run signoff/plesiosync.toml` on the build of commit b956c45 (the bench has not changed since), once for each of the 16 points of the rows, on the netlists extracted with `parasitics = "rc"`. No cell uses VDD, and both VDD values printed identical figures at every point, so each line stands for two points. The per-cell tables come from the post script run again on the same waveforms with `--schematic` naming one cell, at the eight points with VDD at 1.08 V.

Voltages are in V, the avalanche ratio has no unit.

| Point (VCC) | VCE settled (V) | VCE current-fed (V) | VCB (V) | avalanche ratio | reverse VBE (V) | IC per emitter (mA) | MOS pair (V) |
|---|---|---|---|---|---|---|---|
| tt, −40 °C, 3.135 V | 1.441 | 0.928 | 1.581 | 0.0042 | 0.818 | 1.191 | 0.803 |
| tt, −40 °C, 3.465 V | 1.439 | 1.019 | 1.593 | 0.00373 | 0.818 | 1.196 | 1.124 |
| tt, 125 °C, 3.135 V | 1.259 | 0.801 | 1.436 | 0.00253 | 0.649 | 1.121 | 1.034 |
| tt, 125 °C, 3.465 V | 1.250 | 1.056 | 1.451 | 0.0024 | 0.649 | 1.142 | 1.284 |
| ss, −40 °C, 3.135 V | 1.497 | 0.938 | 1.594 | 0.00417 | 0.823 | 1.136 | 0.831 |
| ss, −40 °C, 3.465 V | 1.448 | 0.968 | 1.609 | 0.0038 | 0.823 | 1.144 | 1.056 |
| ss, 125 °C, 3.135 V | 1.275 | 0.813 | 1.454 | 0.00285 | 0.656 | 1.037 | 1.053 |
| ss, 125 °C, 3.465 V | 1.267 | 0.992 | 1.470 | 0.00259 | 0.657 | 1.063 | 1.258 |

### Worst point of each figure

#### CMLLAT_X1

| Figure | Worst | Limit | Device, quantity and time | Point |
|---|---|---|---|---|
| `vce_settled_max_v` | 1.450 | 1.6 V | VCE of CMLLAT_X1 XQ3 at 7.290 ns (settled, ck_low_hold_high), IC 0.357 mA | ss, −40 °C, 3.135 V |
| `vce_current_fed_max_v` | 0.923 | 1.4 V | VCE of CMLLAT_X1 XQ11 at 51.095 ns, base diode | ss, −40 °C, 3.465 V |
| `vcb_max_v` | 1.297 | 3.8 V | VCB of CMLLAT_X1 XQ4 at 32.058 ns | ss, −40 °C, 3.465 V |
| `reverse_ib_ratio_max` | 0.0042 | 0.1 | avalanche current of CMLLAT_X1 XQ2 at 49.604 ns, 1.153 µA at VCB 0.956 V, IC 0.713 mA and 0.5 K of self-heating, over 0.2747 mA of its pin driver | tt, −40 °C, 3.135 V |
| `reverse_ib_terminal_ratio_max` | 0.402 | none | −IB of CMLLAT_X1 XQ5 at 49.979 ns, over 0.1977 mA of its follower driver | ss, −40 °C, 3.135 V |
| `reverse_ib_held_ratio_max` | 0.000265 | none | −IB of CMLLAT_X1 XQ2 at 28.000 ns (crossing, ck_high_d_equal), over 0.2747 mA of its pin driver | tt, −40 °C, 3.135 V |
| `vbe_reverse_max_v` | −0.072 | 1.0 V | VEB of CMLLAT_X1 XQ4 at 4.007 ns | tt, 125 °C, 3.465 V |
| `ic_per_emitter_max_ma` | 0.851 | 3.0 mA | IC/Nx of CMLLAT_X1 XQ2 at 49.605 ns, Nx 1 | tt, −40 °C, 3.465 V |
| `mos_max_v` | 1.225 | 1.65 V | VDS of CMLLAT_X1 XM1 at 48.868 ns | tt, 125 °C, 3.465 V |

#### CMLDFFR_X1

| Figure | Worst | Limit | Device, quantity and time | Point |
|---|---|---|---|---|
| `vce_settled_max_v` | 1.451 | 1.6 V | VCE of CMLDFFR_X1 XQ24 at 7.190 ns (settled, ck_low_hold_high), IC 0.351 mA | ss, −40 °C, 3.135 V |
| `vce_current_fed_max_v` | 0.946 | 1.4 V | VCE of CMLDFFR_X1 XQ11 at 51.856 ns, base diode | ss, −40 °C, 3.465 V |
| `vcb_max_v` | 1.609 | 3.8 V | VCB of CMLDFFR_X1 XQ23 at 49.656 ns | ss, −40 °C, 3.465 V |
| `reverse_ib_ratio_max` | 0.0036 | 0.1 | avalanche current of CMLDFFR_X1 XQ21 at 50.871 ns, 0.7356 µA at VCB 1.068 V, IC 0.274 mA and 1.1 K of self-heating, over 0.2041 mA of its follower driver | ss, −40 °C, 3.135 V |
| `reverse_ib_terminal_ratio_max` | 0.423 | none | −IB of CMLDFFR_X1 XQ14 at 49.407 ns, over 0.2495 mA of its pin driver | ss, −40 °C, 3.135 V |
| `reverse_ib_held_ratio_max` | 0.000394 | none | −IB of CMLDFFR_X1 XQ14 at 48.000 ns (crossing, reset_equal_ck_low), over 0.2747 mA of its pin driver | tt, −40 °C, 3.135 V |
| `vbe_reverse_max_v` | 0.262 | 1.0 V | VEB of CMLDFFR_X1 XQ23 at 1.001 ns | tt, 125 °C, 3.465 V |
| `ic_per_emitter_max_ma` | 1.196 | 3.0 mA | IC/Nx of CMLDFFR_X1 XQ14 at 50.852 ns, Nx 1 | tt, −40 °C, 3.465 V |
| `mos_max_v` | 1.236 | 1.65 V | VDS of CMLDFFR_X1 XM2 at 1.050 ns | tt, 125 °C, 3.465 V |

#### BIASREF_X1

| Figure | Worst | Limit | Device, quantity and time | Point |
|---|---|---|---|---|
| `vce_settled_max_v` | 1.497 | 1.6 V | VCE of BIASREF_X1 XQ8 at 15.008 ns (settled, ck_high_d_low), IC 0.091 mA | ss, −40 °C, 3.135 V |
| `vce_current_fed_max_v` | 1.056 | 1.4 V | VCE of BIASREF_X1 XQ10 at 7.018 ns (settled, ck_low_hold_high), base current | tt, 125 °C, 3.465 V |
| `vcb_max_v` | 0.646 | 3.8 V | VCB of BIASREF_X1 XQ8 at 29.234 ns | ss, −40 °C, 3.135 V |
| `reverse_ib_ratio_max` | 0.000106 | 0.1 | avalanche current of BIASREF_X1 XQ8 at 29.384 ns, 0.02515 µA at VCB 0.646 V, IC 0.090 mA and 1.5 K of self-heating, over 0.2384 mA of its follower driver | ss, −40 °C, 3.135 V |
| `reverse_ib_terminal_ratio_max` | 0.00264 | none | −IB of BIASREF_X1 XQ3 at 50.842 ns, over 0.0917 mA of its resistor driver | ss, −40 °C, 3.465 V |
| `reverse_ib_held_ratio_max` | 6.45e−05 | none | −IB of BIASREF_X1 XQ11 at 35.019 ns (settled, ck_high_d_high_flop_high), over 0.0177 mA of its resistor driver | ss, −40 °C, 3.135 V |
| `vbe_reverse_max_v` | 0.823 | 1.0 V | VEB of BIASREF_X1 XQ15 at 36.037 ns | ss, −40 °C, 3.465 V |
| `ic_per_emitter_max_ma` | 0.403 | 3.0 mA | IC/Nx of BIASREF_X1 XQ6 at 51.846 ns, Nx 1 | tt, 125 °C, 3.465 V |
| `mos_max_v` | 1.284 | 1.65 V | VDS of BIASREF_X1 XM5 at 49.733 ns | tt, 125 °C, 3.465 V |

### Misses and margins

Every figure meets its limit at all 16 points. `reverse_ib_ratio_max` is at most 4.2e-3 against its 0.1, in XQ2 of CMLLAT_X1 at tt, −40 °C, 3.135 V, where a D edge meets a CK edge (49.604 ns). The largest reverse VBE (0.823 V) is the clamp XQ15 of BIASREF_X1 at its steady reverse bias. In CMLDFFR_X1 the released-reset device XQ14 carries the largest current per emitter, 1.196 mA, while R is released on a CK edge.

The settled VCE exceeds 1.4 V, to which the architecture asks for the margin to be reported, at −40 °C in all three cells:

| Point | CMLLAT_X1 | CMLDFFR_X1 | BIASREF_X1 |
|---|---|---|---|
| ss, −40 °C, 3.135 V | 1.450 V (XQ3) | 1.451 V (XQ24) | 1.497 V (XQ8) |
| ss, −40 °C, 3.465 V | 1.447 V (XQ3) | 1.448 V (XQ24) | 1.361 V (XQ4) |
| tt, −40 °C, 3.135 V | 1.437 V (XQ3) | 1.441 V (XQ24) | 1.417 V (XQ8) |
| tt, −40 °C, 3.465 V | 1.434 V (XQ3) | 1.439 V (XQ24) | 1.381 V (XQ3) |

At 125 °C no settled VCE is above 1.28 V.


## Hand comparison

This comparison was made on the run with the former ideal VBIAS fixture, where the settled VCE at tt, −40 °C, 3.135 V was 1.4394 V, in XQ3 while CK is low and Q is held high. XQ3's base is Q, one VBE of the follower XQ7 below X, and its emitter is one VBE of XQ3 below Q, so VCE = VBE(XQ7) + VBE(XQ3) − Vs. The currents, the self-heating and the swing are taken from the run at 7.017 ns. Each VBE is scaled by hand from the hbt_typ card's 0.9355 V at 1 mA and −40 °C with self-heating off. This value comes from a one-device operating point (collector at 0.3 V, base at 0 V, 1 mA drawn from the emitter), and with self-heating on, the same run gives 0.9247 V at 13.9 K, which the kit notes round to 0.93 V.

VBE(I, ΔT) = 0.9355 V + NF·VT·ln(I / 1 mA) − RE·(1 mA − I) − 0.82 mV/K · ΔT

Here NF = 1.018 and VT = 20.09 mV at 233 K. RE = 28.5 Ω · (233/300)^−0.42 = 31.7 Ω, from the card's RE and XRE. The slope of 0.82 mV/K is that of the kit notes' 1 mA values.

| Term | XQ7 (follower) | XQ3 (hold pair, on) |
|---|---|---|
| current (run) | 0.3222 mA | 0.3843 mA |
| self-heating (run) | 3.23 K | 1.45 K |
| NF·VT·ln(I / 1 mA) | −23.2 mV | −19.6 mV |
| −RE·(1 mA − I) | −21.5 mV | −19.5 mV |
| −0.82 mV/K · ΔT | −2.6 mV | −1.2 mV |
| VBE by hand | 0.8882 V | 0.8952 V |
| VBE in the run | 0.8841 V | 0.8916 V |

With Vs = V(X) − V(XN) = 0.3362 V from the run, the hand value is 0.8882 + 0.8952 − 0.3362 = 1.4472 V, which is 7.8 mV (0.5 %) above the bench's 1.4394 V. With the nominal Vs of 350 mV it is 1.4334 V, 6 mV below. Each hand VBE is about 4 mV high, which is about the size of the card's high-injection term (IKF) that the formula leaves out. A swapped terminal would print VCB (0.55 V) or VBE (0.89 V) instead, and a factor of 2 would be far outside this agreement.


With BIASREF_X1 driving VBIAS, the bench prints 1.4387 V for the same device and state at 7.020 ns, 0.7 mV lower, with XQ3 at 0.385 mA, so the comparison still holds.

## Run time

The 16 runs of the results took 41.5 to 55.8 s each from the start of `signoff sim` to its end, extraction of both cells included, with three runs at a time on one core each (`-j 1`). All 16 took 271 s. To split that time, the deck of ss, −40 °C, 3.135 V was run again with `ngspice -b run.sp` in a copy of its run folder with the run's `.spiceinit`. It took 39.0 s and wrote identical waveforms, and the post script took 3.0 s on them. Before BIASREF_X1 entered the deck, ngspice took 5.6 to 8.1 s per run. A run now writes 32 to 33 MB of waveforms (530 columns, 3217 to 3432 time points).

`tests/test_limits.py` runs the script on a small hand-written cell with one device of each role and a stand-in of the npn13G2 card (`tests/cases/limits_*`), and runs `tests/cases/limits_avalanche.spice` once in ngspice against the kit's card.

CML2CMOS_X1 joined the bench after the results above: its A and AN hang on the D drivers and its VDD on the bench's VDD source, and benches/device_roles.toml gives its npn13G2 their base roles. Two points were run by `signoff sim` on commit f1dd042 with the bench change (ss, 125 °C, 3.465 V, VDD 1.32 V and tt, −40 °C, 3.135 V, VDD 1.08 V), and every row was met; the largest MOS terminal pair at the first point was the VDS of XM13 of CML2CMOS_X1, 1.353 V.
