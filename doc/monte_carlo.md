# Swing bench, mismatch and the spread sentinel

## Swing bench

Every internal differential pair of a logic cell must settle beyond V_dig (doc/v_dig.md) in every state, with the kit's mismatch, in 199 of 200 samples at tt and ss (rows `swing_CELL` of the locked specification). One deck, `benches/swing.spice`, holds every drawn logic cell on its extracted netlist, so the sample count and not the cell count sets the number of runs. Its post script, `benches/swing.py`, reads the waves and prints each cell's figures.

The deck is set up as a cell sees the worst allowed row:

- BIASREF_X1 drives 1.2 mm of 0.4 µm Metal3 in four RC sections, and the cells sit at the far end. The other tails of the stated fanout of 40 are sg13_lv_nmos copies spread over the sections.
- The cells' VEE is 10 mV above BIASREF_X1's, the drop a row may have between straps.
- Every input is driven by its own npn13G2 follower with the 13.5 µm rppd pull-down of a cell output, at 0.35 V of swing.
- VCC and VDD ramp from zero in 2 ns and the states begin after 100 ns, when VBIAS has settled (row `biasref_startup`). The extracted BIASREF_X1's operating point needs gmin stepping and fails under KLU, which the transient uses.

The states are 15 slots of 1.5 ns, and each is read 50 ps before its slot ends. A clock shared by the three cells, the latch's D, the flop's D and R and the converter's A change between slots, and D never changes where CK does. The post script names each cell's state from these controls and the sign of its output, and fails the run when a state in the table below is never reached.

| Cell | States | Pairs judged against V_dig | Other items |
|---|---|---|---|
| CMLLAT_X1 | CK high with D 0 and 1, CK low with D and Q each 0 and 1 (6) | X/XN, Q/QN, CKL/CKLN | Q follows D while CK is high and holds while it is low |
| CMLDFFR_X1 | R asserted with CK and D each 0 and 1, R released with CK, D and Q each 0 and 1 (12) | MX/MXN, MQ/MQN, SX/SXN, Q/QN, CKL/CKLN | Q is 0 while R is asserted and takes the master's value at each rising CK |
| CML2CMOS_X1 | A 0 and 1 (2) | C/CN, F/FN | O and Y within 10 % of VDD to VEE of the rail that A selects |

A sample passes a cell (`CELL_pass = 1`) when every item holds in every slot. An item that still moves by more than 5 mV over the last 0.3 ns of its slot, or VBIAS moving by more than 2 mV from the first read to the last, counts against the sample too (the latter fails the run). The script prints the least margin with its pair, slot and state, and each miss with the sample, pair, slot and state.

Two items are reported and not judged against V_dig:

- Review D4: with R asserted, CK low and D high, the open master of CMLDFFR_X1 is pulled one way by D and the other by the reset switch and rests near zero. The slave holds in that phase, and the master falls to 0 when CK rises. In that state alone the master pair MX/MXN and its follower copy MQ/MQN are left out and printed (`CMLDFFR_X1_d4_mx_v`, `_d4_mq_v`, row `swing_d4_master`).
- Review C1: the converter's nMOS pair is driven at about 0.18 V, below V_dig, by design. Its gate drive is printed (`CML2CMOS_X1_drive_min_v`, row `swing_c2c_drive`) and the pair is judged through O, the node it steers, within 10 % of its rail.

The bound is V_dig at the run's corner and temperature from the V_dig bench, kept in the table `VDIG_BOUND` of the script, which row `v_dig_bound` holds to the sweep within 1 mV: 165.6 mV at tt (27 °C) and 221.0 mV at ss (125 °C).


### Results

From `signoff sim -j 6 signoff/plesiosync.toml swing` on the working tree after commit 03fe0de, whose deck is that of 2e6b1f5 (extracted, rc), 200 samples at each corner, the same seeds at both. The post script's file reading moved into benches/waves.py during the run, with no change to what it judges. The 400 runs took 1,409 s on six cores while a two-core `.ci/run` used the other two, 17 to 27 s per run (median 20 s). The `.ci/run` of 2e6b1f5 on two cores and that of 2569748 on six gave the same figures (doc/ci_budget).

| Cell | Corner | V_dig | Samples passed | Least margin (sample) | Pair, slot and state of the least | Mean margin, σ |
|---|---|---|---|---|---|---|
| CMLLAT_X1 | tt | 165.6 mV | 200 | 111.5 mV (156) | Q/QN, slot 12, CK0 D1 Q0 | 148.6 mV, 11.6 mV |
| CMLLAT_X1 | ss | 221.0 mV | 200 | 48.1 mV (156) | Q/QN, slot 12, CK0 D1 Q0 | 89.6 mV, 12.4 mV |
| CMLDFFR_X1 | tt | 165.6 mV | 200 | 118.4 mV (68) | Q/QN, slot 5, R0 CK1 D0 Q0 | 146.0 mV, 11.0 mV |
| CMLDFFR_X1 | ss | 221.0 mV | 200 | 56.3 mV (68) | Q/QN, slot 7, R0 CK0 D1 Q0 | 90.9 mV, 11.3 mV |
| CML2CMOS_X1 | tt | 165.6 mV | 200 | 82.7 mV (55) | O, slot 13, A1 | 94.8 mV, 3.7 mV |
| CML2CMOS_X1 | ss | 221.0 mV | 200 | 62.9 mV (194) | O, slot 9, A0 | 77.7 mV, 4.0 mV |

Every cell passes all 400 samples, against the 199 of 200 that the rows ask. The least margin of the CML cells is on the output pair Q/QN, which two followers compress, and at ss it sits 3.4 σ below the mean margin. The converter's least margin is O against its rail, a CMOS level, which mismatch barely moves. The D4 master pair rests at 0.1 to 82 mV (median 19 mV), and the converter's nMOS pair is driven at 131 to 188 mV.

We compared the swing with a hand value once, on the nominal run (`signoff sim signoff/plesiosync.toml swing --samples 0`, same tree). At tt the V_dig bench gives a tail of 0.3985 mA with VEE at BIASREF_X1's ground. The 10 mV of VEE drop takes 10 mV off VGS, and with gm/Id of 5.13 /V (the sentinel's operating point) that leaves 0.378 mA. Over the 876 Ω of a 0.5 × 1.45 µm load (0.35 V at 399.4 µA, res_typ) this is 0.331 V at X/XN, against 0.329 V in the run (slot 10). Q/QN is 0.324 V and CKL/CKLN 0.335 V.

## How signoff applies mismatch

A specification row with `samples = N` makes signoff run its bench N times at each of the row's corners. Each run is one deck, `build/signoff/OUT/spec/BENCH/CORNER_sample_K/run.sp`, which loads the kit's `*_mismatch` library sections and sets `.option seed=K`. Sample K has seed K at every corner and in every run, so the two samples of a two-sample row are samples 1 and 2 of a 20-sample run and give the same figures. We read the decks that `signoff sim` wrote for the sentinel at tt and ss (`build/signoff/sentinel/spec/sentinel/*/run.sp`):

| Library | tt | ss |
|---|---|---|
| cornerMOSlv.lib, cornerMOShv.lib | mos_tt_mismatch | mos_ss_mismatch |
| cornerRES.lib | res_typ_mismatch | res_wcs_mismatch |
| cornerCAP.lib | cap_typ_mismatch | cap_wcs_mismatch |
| cornerHBT.lib | hbt_typ_mismatch | hbt_wcs_mismatch |
| cornerDIO.lib | dio_tt | dio_ss |

The statistical `*_stat` sections are never loaded. They draw global process parameters over the nominal device files, which would move every device of a sample alike. In our runs the corner sets the process and the samples vary only the local mismatch of each instance. The architecture calls the swing bench's mismatch "the kit's statistical models", but what signoff loads is the mismatch sections.

Each mismatch section draws per instance, and the instance parameter `mm_ok` (default 1) sets the sigma argument of each draw:

| Device | Draw per instance | With mm_ok=0 |
|---|---|---|
| npn13G2 | area factor `agauss(1, 0.1)`, whatever Nx is | the nominal device |
| sg13_lv_nmos | delvto with sigma 3.9 mV/sqrt(W L in µm²), factuo with sigma 0.5 %/sqrt(W L), w and l with sigma 4 nm and 2 nm | the nominal device |
| rppd | r3_cmc with `sw_mman=1`, nsmm_rsh, nsmm_w and nsmm_l each `gauss(1, 1)`, against smm_rsh = 1.5 %·µm and smm_w = smm_l = 0.01 µm^1.5 | nsmm = 1, one sigma off nominal |

Note that the kit draws the rppd numbers of sigmas with a mean of 1, not 0. Every rppd therefore sits one mismatch sigma off its nominal value on average, and a 0.5 x 1.45 µm segment at 0.35 V carries 395.9 µA on average over 20 samples at tt against 399.4 µA in res_typ (scratch ngspice run of the kit models). The reference resistor XR6 and the loads are segments of that geometry, so the swing, their ratio times a bandgap voltage, should not see it. The same scratch run gave 395.7 µA for mm_ok=0 in res_typ_mismatch, and an npn13G2 and a tail copy with mm_ok=0 in hbt_typ_mismatch and mos_tt_mismatch equal to hbt_typ and mos_tt to the last digit.

## The spread sentinel

The swing bench is only worth its 200 samples if the mismatch acts in them. The sentinel (`benches/sentinel.spice`) measures, in each sample, the spread of three sets of 16 equal devices beside a BIASREF_X1, in one operating point:

| Set | Devices | Condition | Figure |
|---|---|---|---|
| XQ1 to XQ16 | npn13G2, Nx = 1, diode-connected | 0.4 mA each from an ideal source | `vbe_spread_mv`, sample standard deviation of VBE |
| XM1 to XM16 | sg13_lv_nmos, w = 16 µm, l = 1 µm, 8 fingers (the CMLLAT_X1 tail) | gate on VBIAS, drain at 0.85 V through its own 0 V source | `nmos_spread_pct`, standard deviation over mean of the drain current |
| XR1 to XR16 | rppd, w = 0.5 µm, l = 1.45 µm (the CMLLAT_X1 load) | 0.35 V across, through its own 0 V source | `rppd_spread_pct`, the same for the current |

The deck also prints the means (`vbe_mean_v`, `nmos_mean_ua`, `rppd_mean_ua`) and `vbias_v`. Each sum names all 16 devices in one expression, so a missing vector leaves no figure. A device more than 100 mV or 20 % from the mean of its set leaves no figure either, because an open or unconnected device would otherwise pass as a large spread. The rows `sentinel_vbe`, `sentinel_nmos` and `sentinel_rppd` run two samples at tt and ss, where the swing bench runs, and every sample must hold.

## Hand values

npn13G2. VBE moves with the logarithm of the area factor A, and the terms per unit of ln A at 0.4 mA (hbt_typ card, Nx = 1) are:

- NF V_T = 1.018 x 25.85 mV = 26.3 mV,
- I RE = 0.4 mA x 28.5 Ω = 11.4 mV,
- high injection, NF V_T (I/IKF)/(1 + I/IKF) with IKF = 2.25 mA, 4.0 mV,
- self-heating, which works the other way. 0.33 mW x 11.35 K/mW = 3.8 K at about −0.88 mV/K lowers VBE by 3.3 mV, and RTH scales with 1/A, so this term is −3.3 mV.

That is 38.4 mV per unit of A, so a 10 % sigma of A gives 3.84 mV. V_T ln(1.1) is 2.46 mV, only the first term. Scratch runs of the card with A at 0.9 and 1.1 gave 38.5 mV per unit of A, and 41.6 mV with self-heating off.

sg13_lv_nmos. The sigma of the current is sqrt((gm/Id sigma_VT)² + sigma_factuo² + (sigma_L/L)² + (sigma_W/W)²). With W L = 16 µm², sigma_VT is 0.975 mV, and gm/Id is 5.13 /V at 386 µA (mos_tt, VGS 0.625 V, VDS 0.85 V, scratch run), which gives 0.50 %. The factuo, length and width terms add 0.125 %, 0.20 % and 0.025 % in quadrature, so the total is 0.553 %.

rppd. By the r3_cmc mismatch equations the body has sigma 1.5 %/sqrt(0.506 x 1.45) = 1.75 % from rsh, 0.01/sqrt(1.45)/0.512 = 1.62 % from the width and 0.01/sqrt(0.506)/1.45 = 0.97 % from the length, 2.58 % in all. The two 70 Ω contacts (35 Ω·µm over w) do not vary, and the body is 734 of 874 Ω, so the current has a sigma of 2.16 %.

The 20-sample run below pools 320 devices per set, with a standard error of about 4 %:

| Set | Hand, tt | Simulated, 20 samples at tt | Simulated / hand | Row min |
|---|---|---|---|---|
| npn13G2 VBE | 3.84 mV | 3.98 mV | 1.04 | 0.96 mV |
| sg13_lv_nmos current | 0.553 % | 0.546 % | 0.99 | 0.14 % |
| rppd current | 2.16 % | 2.24 % | 1.03 | 0.54 % |

The simulated value is the root mean square of the 20 sample spreads (`signoff sim build/wip/sentinel.toml sentinel --corner tt --samples 20 --out build/signoff/sentinel_mc20`, working tree after commit eb30d7b with the sentinel files uncommitted, extracted BIASREF_X1, rc). Each min is a quarter of the hand value at tt. A set of 16 with the hand sigma falls below a quarter of it with a chance of 1.6e-7 (chi-square with 15 degrees of freedom), and a Monte Carlo without mismatch gives at most 1.3e-12 (below).

## Figures

`signoff sim build/wip/sentinel.toml sentinel --out build/signoff/sentinel` on the working tree after commit eb30d7b with the sentinel files uncommitted, extracted BIASREF_X1, rc:

| Corner | Sample | vbe_spread_mv | nmos_spread_pct | rppd_spread_pct | vbe_mean_v | nmos_mean_ua | rppd_mean_ua | vbias_v |
|---|---|---|---|---|---|---|---|---|
| tt | 1 | 4.094 | 0.452 | 1.559 | 0.8378 | 376.5 | 395.0 | 0.6200 |
| tt | 2 | 3.678 | 0.411 | 2.446 | 0.8356 | 398.4 | 395.7 | 0.6310 |
| ss | 1 | 5.394 | 0.380 | 1.607 | 0.7642 | 336.8 | 362.9 | 0.6884 |
| ss | 2 | 4.847 | 0.350 | 2.522 | 0.7614 | 359.5 | 363.6 | 0.7046 |

The means of the tail copies move by about 3 % (sigma) between samples because VBIAS carries the mismatch of BIASREF_X1 (review B5), while the spread within a set does not see it. Over the 20 samples at tt the tail copies averaged 397.8 µA with a sigma of 12.1 µA between samples.

One run (one operating point) took 0.8 s at tt and 1.5 to 2.5 s at ss on one core, timed by re-running signoff's decks in ngspice. At ss the operating point needs true gmin stepping after dynamic gmin stepping fails, and at both corners ngspice notes once that the VBIC temperature limit received NaN during the stepping. Both runs then converge.

## The zeroed-spread fault

`tests/faults/mc_spread_zeroed.patch` puts `mm_ok=0` on the 48 devices of the sentinel deck, so each set is 16 equal devices in every sample, while BIASREF_X1 keeps its mismatch. Applied to a copy of the tree (`/tmp/sentinel_copy`, the same `signoff sim` at tt and ss), every spread was between 0 and 1.3e-12 and all three rows failed in all four samples. The means stayed where they were, with the rppd loads at 395.68 µA at tt, their one-sigma value.
