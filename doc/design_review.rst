Design review findings
======================

The first review of the plan, before design work, gave the findings R1 to R11, and a second set of cases came later from a reading of the plan. The change that case 1 of the second set brought (followers biased by rppd) was read by one reviewer in the plan, which gave P1 and P2, and by another on the redrawn CMLLAT_X1, which gave L1 to L6. We keep one row per finding here, with the part or run that covers it. A finding whose part is not built yet has a row in signoff/pending under ``library:review`` or ``library:case``, and stays there until that part exists.

First review
------------

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 27 25

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - R1
     - CML2CMOS_X1 fed its nMOS gates through a follower and a diode, at 1.25 to 1.97 V across corners, so the stage stuck and its gates were overstressed.
     - high
     - Divide the follower outputs by about 0.4 with rppd to VEE, holding the gates at 0.6 to 1.0 V. The built tap is 0.361, because 0.4 puts the high gate near 1.1 V at 3.465 V and 125 °C.
     - ``c2c_r1`` on the extracted CML2CMOS_X1 at tt and ss, at both ends of temperature and VCC with VDD at 1.08, 1.32 and 0 V: rows c2c_r1_mos, c2c_r1_gate_high, c2c_r1_gate_low and c2c_r1_y, and c2c_powerup_mos for VBIAS absent. The deck is one transient from zero supplies with a slow input ramp in place of a DC sweep, because the operating point of the extracted BIASREF_X1 does not converge reliably at −40 °C. In the .ci/run of fea6ea7 all 24 points ran and every row passed: gates 0.628 to 0.992 V, at most 1.366 V on a MOS pair, Y correct at the 16 points with VDD up, and at most 1.289 V on a MOS pair at power-up (doc/CML2CMOS_X1.md).
   * - R2
     - A CMOS2CML_X1 stage on VDD cannot drive switch inputs at L1.
     - high
     - An sg13_lv_nmos steering pair with npn13G2 cascodes up to the VCC loads.
     - Logic check and device-limit bench of CMOS2CML_X1. Comes with CMOS2CML_X1.
   * - R3
     - A clock shift of two VBE leaves the clock pair's emitters near −0.2 V, and a shift follower with its collector on VCC sees about 2 V.
     - high
     - Exactly one VBE, by a follower whose collector carries an rppd drop.
     - CMLLAT_X1 shifts with XQ9 and XQ10, whose collectors now hang from VCC through the diode-connected XQ11 (finding P2). Bench ``latch_op`` with rows ``latch_shift_vce``, ``latch_shift_vce_cold``, ``latch_shift_vce_hot`` and ``latch_shift_vce_floor`` (results below).
   * - R4
     - A 1.6 V VCE limit on every conducting device fails at every crossing, and 3.465 V was never run.
     - high
     - Settled, current-fed and transient limits as in the architecture, run through ``at`` at both supply and temperature ends.
     - Bench ``limits`` over held states and a toggle transient of CMLLAT_X1 with VBIAS from BIASREF_X1, both cells judged, rows ``limits.*`` at tt and ss through ``at`` (results below and in doc/limits.md). The aperture sweep is not built yet (``library:row:aperture``).
   * - R5
     - BIASREF_X1's VBIAS follower ran open-base at VCE 2.32 V and its avalanche current moved every source by 7 %.
     - high
     - nMOS sources only, so VBIAS carries no DC current, and any current-fed base keeps VCE at or below 1.4 V.
     - BIASREF_X1 has no follower on VBIAS. Bench ``biasref`` at 3.135, 3.3 and 3.465 V (row ``biasref_r5_tail_copy``) prints each reference device's VCE and base current and one mirrored tail, and rows ``vce_current_fed``, ``biasref_startup_vce_current_fed`` and ``biasref_powerup_vce`` hold the current-fed bases to 1.4 V (results below and in doc/BIASREF_X1.md).
   * - R6
     - An npn13G2 tail source saturates at ss, −40 °C, 3.135 V.
     - high
     - sg13_lv_nmos sources at one drain voltage, biased by a replica.
     - BIASREF_X1 biases its replica at the drain voltage of the tails. Bench ``tail_vds`` at that point with VBIAS from BIASREF_X1 (rows ``tail_vds_headroom`` and ``tail_vds_change``, reported; results below).
   * - R7
     - 300 mV of swing against 233 mV of V_dig at 125 °C expects misses over 200 samples.
     - medium
     - 350 mV of swing, a bandgap voltage times an rppd ratio.
     - The swing bench (``benches/swing.spice``, doc/monte_carlo.md) holds CMLLAT_X1, CMLDFFR_X1 and CML2CMOS_X1 at the far end of the stated fanout (1.2 mm of Metal3, 40 tails) with 10 mV of VEE drop, against V_dig at the cells' tail current (165.6 mV at tt, 221.0 mV at ss, doc/v_dig.md). In ``signoff sim`` of 200 samples at tt and ss after commit 03fe0de all 400 samples pass every cell, with least margins of 48.1 mV (CMLLAT_X1), 56.3 mV (CMLDFFR_X1) and 62.9 mV (CML2CMOS_X1) at ss. CMLSYNC3_X1, the cell the review named, is not drawn yet (``library:review:R7``).
   * - R8
     - With a supply absent, RST_N was not held, and a CMOS reset near 0 V read as released.
     - medium
     - Active-low CMOS reset input and a VDD-side pull-down on RST_N.
     - Power-sequencing bench. Not built yet.
   * - R9
     - The MOS limit was taken from VDD's maximum, and the supply extremes were never gated.
     - medium
     - 1.65 V on every terminal pair, both supply ends through ``at``, ff and bcs in ``make corners``.
     - ``make corners``. Not built yet.
   * - R10
     - An unstrapped row draws 15.5 mA through its Metal1 rails and lifts VEE into the tail headroom.
     - medium
     - Strap landings at a fixed pitch, Metal4 and Metal5 straps, VBIAS fed at mid-row.
     - The template keeps Metal2 and Metal3 out of a 0.9 µm band along both rails, so straps land at any pitch; the template check gates it. The ``demo`` bench runs the extracted demonstrator row (doc/block.md) at tt and ss with a 10 GHz clock: rows demo_vee_drop (10 mV), demo_vbias_excursion (5 mV) and demo_sync. In our ``signoff sim`` of it on the working tree after b9d99f0, VEE at the far tail was 24.6 mV (tt) and 21.6 mV (ss), of which the tail next to BIASREF_X1 already sees 20.1 and 17.7 mV, VBIAS moved 6.5 and 6.0 mV, and the far tail carried 97.5 and 98.3 % of the near one's current. All three gated rows miss and are listed in signoff/pending with their figures.
   * - R11
     - The CI budget counted samples rather than transient runs.
     - medium
     - A two-sample sentinel for the zeroed-spread fault, stretch rows in CI, run counts in doc/ci_budget.
     - doc/ci_budget gives the runs and seconds per run of every bench, the swing bench's 400 transients, the sentinel's four operating points and its three fault entries among them, and a whole ``.ci/run`` under ``taskset -c 0,1``. The offset, τ and aperture benches are not built yet (``library:review:R11``).

R3 results
----------

The ``latch_op`` bench holds CK high and then low with the data held, on the extracted netlist of CMLLAT_X1, with VBIAS from BIASREF_X1. The figures below are from ``signoff run signoff/plesiosync.toml`` on the build of this commit (the run of ``.ci/run``), at tt and at the ``latch_shift_vce_cold`` point of ss (wcs, −40 °C, 3.135 V, 10 mV of VEE drop, BIASREF_X1 on the undropped VEE). Each pair is CK high, then CK low.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt, 27 °C, 3.3 V
     - ss, wcs, −40 °C, 3.135 V, 10 mV drop
   * - L2, CKL (V)
     - 1.644 / 1.304
     - 1.358 / 1.018
   * - clock pair emitters, TAIL (V)
     - 0.809 / 0.808
     - 0.463 / 0.463
   * - VCE of XQ9 (V)
     - 0.802 / 1.142
     - 0.872 / 1.212
   * - VCE of XQ10 (V)
     - 1.142 / 0.801
     - 1.212 / 0.871
   * - tail current (mA)
     - 0.397
     - 0.336
   * - swing of X and XN (V)
     - 0.346
     - 0.318

By hand, L2 high is VCC minus two VBE at about 0.3 mA, 3.3 − 0.85 − 0.81 = 1.64 V at tt, which the bench gives as 1.644 V. The shift follower's VCE with its input high is the driver's VBE plus its own less the diode's, 0.844 + 0.848 − 0.863 = 0.83 V, against 0.80 V from the bench. The tail drain keeps 0.46 V at the worst headroom point, and the shift followers stay 0.39 V under the 1.6 V settled limit. With the ideal fixture the same point gave 0.350 mA and 0.331 V. The 10 mV of drop now also comes off the tail's gate, because the bias cell sits on the undropped VEE.

R4 results
----------

Bench ``limits`` (doc/limits.md) judges every device of CMLLAT_X1 and BIASREF_X1 in six settled and two crossing states and over a toggle transient with CK at 4 GHz and D walking across its phase, one D edge landing on a falling CK edge. From the run of ``.ci/run``, 16 points (tt and ss, −40 and 125 °C, VCC 3.135 and 3.465 V, VDD 1.08 and 1.32 V):

.. list-table::
   :header-rows: 1

   * - Row
     - Worst
     - Limit
     - Device and point
   * - ``vce_settled``
     - 1.491 V
     - 1.6 V
     - BIASREF_X1 XQ8 at 0.09 mA, ss, −40 °C, 3.135 V (CMLLAT_X1: XQ3, 1.449 V, same point)
   * - ``vce_current_fed``
     - 1.052 V
     - 1.4 V
     - BIASREF_X1 XQ10, tt, 125 °C, 3.465 V
   * - ``vcb``
     - 1.297 V
     - 3.8 V
     - CMLLAT_X1 XQ4, ss, −40 °C, 3.465 V
   * - ``reverse_base_current``
     - 0.0042
     - 0.1
     - CMLLAT_X1 XQ2 at the D edge on a CK edge, ss, −40 °C, 3.135 V
   * - ``reverse_vbe``
     - 0.823 V
     - 1.0 V
     - BIASREF_X1 XQ15, the clamp across XQ1, at its steady reverse bias
   * - ``ic_per_emitter``
     - 0.853 mA
     - 3.0 mA
     - CMLLAT_X1 XQ2, tt, −40 °C, 3.465 V
   * - ``mos_terminals``
     - 1.283 V
     - 1.65 V
     - BIASREF_X1 XM5, VDS, tt, 125 °C, 3.465 V

The avalanche row reads the card's VBIC avalanche current computed from terminal VBC and IC, because ngspice's terminal base current also carries the junction charge of every edge (0.41 of the driver's current at worst, reported). The formula came within 11 to 18 % of the drop of ngspice's DC base current between VCB of 0.3 and 2 V, on the high side, and within 1 % with the internal node (doc/limits.md). The settled VCE of the upper pair was also compared by hand, 7.8 mV from the bench. The crossing states reach 1.77 V of VCE at −40 °C and are judged only by the avalanche row, as the architecture asks.

R5 and R6 results
-----------------

BIASREF_X1 (doc/BIASREF_X1.md) has no follower on VBIAS: the replica's loop drives the diode XM6, so VBIAS carries no DC current. At tt and 27 °C every reference device has a positive base current at 3.135, 3.3 and 3.465 V except the start-up XQ11, which is off. The reference moves by 0.52 % over VCC, against 4 % in the finding, and one mirrored tail with its drain held at 0.85 V carries 406.5, 401.2 and 396.0 µA (it moves because VBIAS follows the replica's drain, which tracks VCC). XQ5 and XQ10, the current-fed bases, stay at or below 0.993 V settled, 1.240 V through start-up and 1.196 V through the power-up with VBIAS held at 0 V.

At ss, wcs, −40 °C, 3.135 V with 10 mV of VEE drop, ``tail_vds`` gives 0.454 V of VDS to the CMLLAT_X1 tail against 0.508 V on the replica's drain, and the tail current differs by −1.30 % between the two. The latch's tail is 7.4 % below four times the replica, most of it the 10 mV taken off its gate.

Second review
-------------

Each case below was run at one point on CMLLAT_X1 where that could show it. The runs are rows of our configuration, so they repeat in every sign-off.

.. list-table::
   :header-rows: 1
   :widths: 5 40 55

   * - Case
     - What we found
     - State
   * - 1
     - Held. With VCC ramped to 3.465 V in 1 ns and VBIAS late, every source of the first CMLLAT_X1 saw up to 3.0 V (``latch_powerup_mos``, at ss, 3.465 V), far past 1.65 V, for up to 0.97 µs.
     - Fixed in CMLLAT_X1. Its followers are pulled down by rppd, so XM1 is its only MOS, and the row ``latch_powerup_mos`` now judges VGS, VGD, VDS and VGB of every MOS at tt and ss, −40, 27 and 125 °C, with the drivers biased alike. Worst 1.511 V at ss, 125 °C (doc/CMLLAT_X1.md). The rule for later cells is in doc/design_notes.md.
   * - 2
     - Not run, RSTSYNC_X1 does not exist. Its reset must be forced by a supply-good signal, and its bench must ramp both supply orders with R low.
     - Listed with RSTSYNC_X1.
   * - 3
     - Not run, CMOS2CML_X1 does not exist. Its asserting side must steer with VDD at 0 V, and Y − YN must be checked there.
     - Listed with CMOS2CML_X1.
   * - 4
     - Held for the plan, which allowed a pin-fed diode. CMLLAT_X1 shifts its clock with internal followers, so a CK pin draws only base current, at most 1.1 µA (``latch_ck_load``, ten cells on one follower).
     - Handled in CMLLAT_X1 by row ``latch_ck_pin_current``; the rule is listed for the cells still to be drawn.
   * - 5
     - Held for the plan, which had no swing row at its own worst headroom point. CMLLAT_X1 keeps 334 mV of swing there, against 143 mV of V_dig (``latch_swing_cold``).
     - Handled in CMLLAT_X1 by that row; listed for the other logic cells.

Review of the power-up change
-----------------------------

One reviewer was given the requirements and the plan's change for case 1, and simulated copies of CMLLAT_X1 and of a one-level switch. The two findings below changed the plan.

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 27 25

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - P1
     - A one-level switch with its inputs shifted to L2 settles its on device at VCE = 3 VBE − Vs, 2.14 V at tt and 2.31 V at ss and −40 °C.
     - high
     - One-level switches keep L1 inputs and stand on an npn13G2 cascode with its base on an rppd divider of VCC.
     - Device-limit bench (``vce_settled``) on CMLDFFR_X1, whose reset switch is the first one-level switch drawn. Over the 16 points of the rows, in the settled windows, the switch devices XQ12 to XQ14 reach at most 1.443 V, the cascode XQ16 0.68 to 0.99 V, and the source XM3 keeps 0.51 to 0.83 V of VDS (ss, −40 °C, 3.135 V to tt, 125 °C, 3.465 V). With VBIAS held at 0 V, ``dffr_powerup_mos`` gives at most 1.513 V (ss, 125 °C, 3.465 V). Figures from ``signoff run`` on commit b956c45, the devices read from its ``limits.dat`` with a short script that is not kept.
   * - P2
     - A clock-shift follower pulled down by rppd with an rppd in its collector has a VCE that tracks L2, and no ratio keeps it out of saturation at 125 °C and under 1.6 V at −40 °C.
     - medium
     - The collector hangs from VCC through a diode-connected npn13G2.
     - CMLLAT_X1 uses XQ11 for XQ9 and XQ10. Rows ``latch_shift_vce_cold`` (worst 1.212 V, −40 °C, 3.135 V), ``latch_shift_vce_hot`` (worst 1.055 V, 125 °C, 3.465 V) and ``latch_shift_vce_floor`` (worst 0.703 V, 125 °C), in the run of ``.ci/run``.

Review of the redrawn CMLLAT_X1
-------------------------------

One reviewer was given the requirements of the change and the changed plan, with the new schematic of CMLLAT_X1 (output followers then at 15 µm of rppd, now 13.5 µm). The reviewer worked by hand and with 43 schematic-level ngspice runs at tt, ss, ff, sf, fs and one mixed corner (mos ss with hbt bcs and wcs passives), and found no device limit broken at the plan's corners. The rows below are the findings, with what we did about each.

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 27 25

   * - #
     - Failing case
     - Severity
     - What we did
     - Test or run
   * - L1
     - With VBIAS at 0 V the tail settles at 1.607 V at the mixed corner, 125 °C, 3.465 V, and reaches 1.629 V when VBIAS then rises in 5 ns, 21 to 43 mV under 1.65 V. Slow nMOS leakage with fast HBTs raises the tail, and the plan's ss corner takes hbt wcs.
     - medium
     - No bleeder drawn. The reviewer's 100 kΩ would take 194 µm of rppd and add 1.2 to 3.3 % to the tail current. The plan's corners hold 1.511 V at worst.
     - ``latch_powerup_mos`` at tt and ss. The mixed corner is run by no row and is listed (``library:review:L1``) until ``make corners`` exists.
   * - L2
     - The followers miss 0.25 to 0.4 mA: the shift followers run at 0.20 to 0.46 mA and the output followers at 0.23 to 0.38 mA over corners, because L2 and L1 move with supply and temperature.
     - medium
     - The output followers were shortened to 13.5 µm, which puts them at 0.249 to 0.380 mA over the CI points. No length fits the shift followers.
     - ``latch_op`` prints every follower's current (doc/CMLLAT_X1.md). The shift followers are listed (``library:sizing:shift_follower_current``), and their CK to Q delay at 0.2 mA waits for Liberty.
   * - L3
     - When VCC falls in 1 ns with VBIAS absent, the charged tail stays up while CKL falls, and XQ5 sees 0.986 V of reverse VBE at the mixed corner, 125 °C (0.835 V at tt), against 1.0 V.
     - low
     - No bleeder drawn, for the reason in L1. A power-down row was added.
     - ``latch_powerdown_vbe`` judges the reverse VBE of every npn13G2 at tt and ss, −40, 27 and 125 °C. Worst 0.984 V on XQ6 at tt, 125 °C, 16 mV under the limit. The mixed corner is listed with L1.
   * - L4
     - While VBIAS is absent Q − QN is 0 V, and with CK low the state after bias-up depends on how fast VBIAS rises.
     - low
     - The datasheet says the state is undefined until the first CK-high phase after VBIAS is up. A reset belongs to CMLDFFR_X1.
     - ``latch_powerup_state`` gates Q − QN after bias-up with CK and D held high, at least 0.1 V. Worst 0.263 V at ss, 125 °C.
   * - L5
     - A VBIAS held only by a diode-connected MOS is lifted to 154 mV by XM1's gate-drain capacitance, so the power-up row would read low.
     - low
     - The bench holds VBIAS with a source at 0 V for 110 ns.
     - ``latch_powerup`` prints ``vbias_unbiased_v`` at 100 ns, 0 V in every run.
   * - L6
     - The loads XR1 and XR2 carry 0.93 mA/µm settled and 1.16 mA/µm at a coincident CK and D edge at ff and bcs, 3.465 V, against 1.2 mA/µm. The loads are unchanged by this change.
     - low
     - Not changed. A 1 µm wide load of twice the length keeps the swing, but the reference chain of BIASREF_X1 must follow it.
     - Listed (``library:review:L6``) until the device-limit bench and ``make corners`` run ff.

The reviewer also found sound, by schematic runs: the settled VCE of every conducting device at most 1.449 V (the hold pair at ss, −40 °C, 3.135 V), crossing VCE at most 1.937 V with an avalanche current of at most 1.03 µA against a 20 µA budget, VCB at most 1.33 V, XQ11 at 0.47 to 0.84 mA with 10.6 mV of ripple on its node at 1 GHz, the L2 swing at least 340 mV with CK from a cell output, and V_dig from the sweep within 10 % of the hand formula.

Review of BIASREF_X1
--------------------

One reviewer was given the requirements of BIASREF_X1 and the plan, with its schematic and design note, and worked with schematic and extracted ngspice runs at tt, ss, ff, and the mixed corners (mos ff with res wcs and hbt bcs, mos ss with hbt bcs), by 1 ns to 1 ms ramps, stalled and dipping supplies, forced off states, loop and output-impedance runs and 100 to 200 mismatch samples. The findings and what we did about each:

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 27 25

   * - #
     - Failing case
     - Severity
     - What we did
     - Test or run
   * - B1
     - VCC falling from 3.465 V in 1 ns drags Z to about −1 V through XM7, whose plate was VCC, while VBIAS holds KE: XQ10 sees 1.42 to 1.53 V of reverse VBE at tt and ss, above 1.0 V for up to 63 ns. Our own run of the same event also showed 1.16 to 1.24 V on XQ1, whose base PA the mirror's gates pull down.
     - high
     - XM7 now hangs Z from T1, in an NWell island on T1, and the diode XQ15 (KA to PA) clamps XQ1.
     - New row ``biasref_powerdown_vbe`` (every npn13G2, tt and ss, −40, 27 and 125 °C, 3.465 V, stated fanout). Results below.
   * - B2
     - After a 1 ns ramp at ff (bcs and wcs passives), 125 °C, 3.465 V, XQ10 reached 1.38 to 1.45 V of VCE, and 1.52 V with 20 pF more on VBIAS, against 1.4 V.
     - medium
     - The same change lowers the undershoot of Z: schematic runs at ff with both passive sets gave 1.26 to 1.36 V with the stated fanout. Not run with added decoupling.
     - Listed (``library:review:B2``) until ``make corners`` and FILLCML_X1 exist.
   * - B3
     - With VBIAS held at 0 V, XM5's VDS reaches 1.674 V at mos ss with hbt bcs, 125 °C, 3.465 V (1.598 V at ss), because XQ8 carries only leakage and lets D rise.
     - medium
     - Not changed. A bleeder on D would load the replica's current.
     - ``biasref_powerup_mos`` at tt and ss; the mixed corner is listed with L1 (``library:review:B3``).
   * - B4
     - VBIAS reaches 0.7556 V at ss with res bcs, 125 °C (schematic), against the 0.45 to 0.75 V of the supply table.
     - medium
     - Not changed; the plan gives the range as about 0.45 to 0.75 V. The note now gives VBIAS over the CI corners only.
     - Listed (``library:review:B4``) for ``make corners``.
   * - B5
     - The kit's one area factor per npn13G2 instance gives B a σ of 34 to 46 mV and the reference a σ of 3.4 to 4.4 %, almost all from the HBTs, so the swing of a whole row moves by about 4 % σ.
     - medium
     - Not changed in this commit. Building XQ3 from eight separate Nx = 1 devices and XQ4 from parallel ones would average the factor.
     - Listed (``library:review:B5``) until the Monte Carlo bench samples BIASREF_X1.
   * - B6
     - While VCC passes 2.45 to 2.9 V, below the supply range, the replica cannot conduct and XQ8 reaches 2.3 to 2.5 V of VCE, at up to 36 µA on a slow ramp. Its VCB (1.70 V) and reverse base current (0.15 % of its driver) stay inside the transient rule.
     - low
     - Not changed; the settled rule applies inside the supply range.
     - Listed (``library:review:B6``) so that a held supply below 3.135 V is stated in the datasheet.
   * - B7
     - Phase margin of the VBIAS loop is 41 to 52° with the stated fanout and 19 to 34° with 100 pF lumped at the cell, and start-up passes 100 ns with more than about 4 pF of added decoupling.
     - low
     - Not changed. The decoupling of FILLCML_X1 must be sized against this.
     - Listed (``library:review:B7``) with FILLCML_X1.

With the change, ``biasref_powerdown_vbe`` gives at most 0.846 V of reverse VBE (the clamp XQ15 at ss, −40 °C, which is XQ1's own VBE reversed), XQ10 stays at 0.62 V or less in that run, and the start-up rows give XQ10 at most 1.240 V (run of ``.ci/run``).

The reviewer found sound: start-up at 11 corner combinations, −40 to 125 °C, both supply ends, for ramps of 1 ns to 1 ms, supplies stalled at 1.0 to 2.8 V for 200 µs and dips to 0 to 2.8 V, and from forced off states; settled VCE at most 1.534 V (XQ8, ss with res bcs, −40 °C); VCB at most 1.71 V; a tail at the replica's drain within 0 to +2.2 % of four times the reference over corners, and 0.8 to 1.1 % σ of local mismatch against it.

Review of CMLDFFR_X1
--------------------

One reviewer was given the requirement of CMLDFFR_X1, the plan and its review, and the schematic with its reset switch at 1.25 latch tails, two devices on the released side and collector rppd on the output followers. The reviewer worked with about 790 schematic-level ngspice runs: a 20-state bench at 12 corners (tt at −40, 27 and 125 °C, ss, ff, sf, fs and mixed corners with bcs and wcs passives, VCC 3.135 to 3.465 V), 700 Monte Carlo samples with fixed seeds, power-up and power-down runs, a reset against a 4 GHz clock at 13 phases, a sweep of the reset current and output-load runs. Before this review we had raised the reset current from one tail to 1.25, in the belief that a latch holding 1 rests at zero differential against exactly one tail. The reviewer showed that its hold loop folds at about 0.69 tails, and we went back to one tail.

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 27 25

   * - #
     - Failing case
     - Severity
     - What we did
     - Test or run
   * - D1
     - With R asserted, the Q-side loads XR1 and XR3 (0.5 µm rppd) carry the reset share and the latch's own tail, 0.89 mA (1.79 mA/µm) at tt and 1.96 mA/µm at worst, against 1.2 mA/µm.
     - high
     - The reset current is one tail, so a Q-side load carries 0.8 mA in reset, and all four loads are 1 × 3.15 µm rppd, the resistance of a 0.5 × 1.45 µm segment: 0.8 mA/µm.
     - No bench judges rppd density yet (``library:row:limits_density``); the figure is the reset current over the drawn width.
   * - D2
     - The follower collector rppd (0.5 µm) peak at 1.16 to 1.32 mA/µm on edges unloaded and 2.05 mA/µm with 50 fF on Q (ff, bcs, 125 °C, 3.465 V); XR13 and XR15 settled at 1.08 to 1.10 mA/µm with 1.25 tails.
     - medium
     - XR13 and XR15 now carry two tails on two 0.5 µm segments, 0.8 mA/µm settled. The collector rppd stay 0.5 µm wide, because a 1 µm resistor in the row under them breaks the SalBlock and pSD spacing.
     - Listed (``library:review:D2``).
   * - D3
     - In reset, the settled VCE of XQ7 and XQ27 crosses 1.6 V in 13 of 100 samples at ff, wcs, bcs, −40 °C, 3.135 V (at most 1.652 V) and 8 of 100 at ss, −40 °C, with 1.25 tails.
     - high
     - One tail of reset current. The reviewer's 100 samples at ff, wcs, bcs, −40 °C then gave none over 1.6 V (at most 1.548 V), with the reset winning in every sample.
     - ``vce_settled`` of the limits bench, nominal, at 16 points (results below). No Monte Carlo row judges device limits, so the sample figures stand on the review (``library:review:D3``).
   * - D4
     - With R asserted, CK low and D high, the open master's collector pair settles at 70 to 90 mV with 1.25 tails, below V_dig, and near zero with one tail. It does no harm, since the slave holds in that phase and the master falls to 0 when CK rises.
     - low
     - Described in doc/CMLDFFR_X1.md. The swing bench exempts MX/MXN and its follower copy MQ/MQN in this state alone, says why in its script, and prints the value.
     - Swing bench, row ``swing_d4_master``: 0.1 to 82 mV (median 19 mV) over 200 samples at tt and ss (``signoff sim`` after commit 03fe0de); the same pair in every other state is judged against V_dig and passes.
   * - D5
     - The output followers settle at VCE 0.499 V with the output high, falling to 0.40 V on edges unloaded and 0.29 V with 50 fF (ff, bcs, 125 °C, 3.465 V), at the bottom of the card's range; the collector rppd cost 1.3 to 1.9 ps of CK to Q at 50 fF.
     - low
     - ``dffr_follower_vce_floor`` reports the settled floor at the CI points. No datasheet states a largest load on Q yet.
     - Listed (``library:review:D5``).
   * - D6
     - With one device on the released side (the version after the review started), XQ14 carries up to 1.30 mA and settles at 1.392 V at ss, wcs, bcs, −40 °C, 8 mV under the reported 1.4 V margin, and the switch has an 18 mV input offset.
     - low
     - With one tail XQ14 carries 0.8 mA, and XR13 is 1.96 µm long for the same drop.
     - Limits bench: XQ14 at most 1.378 V settled at ss, −40 °C (runs below).

The reviewer found sound: logic in 20 held states at all 12 corners, with 337 to 356 mV on Q, MQ, MX and SX and 330 to 336 mV on the shifted clock; a reset against a latch holding 1 in 600 of 600 samples; a reset against a running 4 GHz clock at 13 phases, with Q − QN at or below −598 mV from 60 ps after assertion and no glitch (−515 mV with one tail); R to Q in 16 to 22 ps and CK to Q in 14 to 21 ps unloaded; hold and data pairs at most 1.457 V of settled VCE, the cascode at 0.68 to 1.01 V, the shift followers at most 1.21 V; VCB at most 1.74 V and reverse VBE at most 0.35 V in operation; power-up with VBIAS held at 0 V at most 1.510 V on any MOS pair; power-down with VCC falling in 1 ns at most 0.923 V of reverse VBE (XQ16, ss, 125 °C); supply current 3.71 to 3.83 mA at tt and at most 4.56 mA (ff, 125 °C, 3.465 V); CK pin current 0.46 µA. It also saw Q − QN of CMLLAT_X1 itself dip from 348 mV to 191 mV for a few picoseconds after each edge of a 4 GHz clock with D held, below V_dig at 125 °C; CMLDFFR_X1 inherits this. The stretch rows ``latch_edge_dip`` and ``dffr_edge_dip`` now measure it on the extracted cells: the least |Q − QN| in the 20 ps after an edge is 253 and 282 mV at tt and 258 and 301 mV at ss, against 221 mV of V_dig at ss, while the schematic gives 188 and 194 mV at tt (``signoff sim`` of ``edge_dip`` after commit eb30d7b, doc/CMLLAT_X1.md). The flop's dip bottoms 20 to 28 ps after the crossing, 284 mV at ss (row ``dffr_edge_dip_phase``).

The reviewer did not run the extracted netlist, the cold row with 10 mV of VEE drop, setup, hold, aperture or τ, chains of flops, or Monte Carlo at ss and 125 °C.

CMLDFFR_X1 results
~~~~~~~~~~~~~~~~~~

From ``signoff run`` on commit b956c45, extracted with ``parasitics = "rc"``, 16 points of the limits rows. In the settled windows, the output followers XQ7 and XQ27 reach at most 1.428 V with R asserted (ss, −40 °C, 3.135 V), the released-side XQ14 1.378 V and XQ12 1.443 V (R asserted, CK low, D high), and the cell's largest settled VCE is 1.448 V on the hold pair. The largest settled VCE of the whole bench, 1.497 V, is BIASREF_X1's XQ8. The other rows of the cell are in doc/CMLDFFR_X1.md.

Review of CML2CMOS_X1
---------------------

One reviewer was given the requirements of CML2CMOS_X1 and the plan with its review, and the hand-written schematic, the design note, the extracted netlist and the benches ``c2c_r1``, ``c2c_powerup`` and ``c2c_swing``. The reviewer ran about 110 schematic operating points over tt, ss and ff, −40, 27 and 125 °C, both VCC ends and VDD at 1.08, 1.32 and 0 V, and transients on the schematic and the extracted netlist (a 1 GHz clock at 72 points, no-bias and sequencing cases, stalled and slow inputs, power-up and power-down with 1 ns VCC edges), with VBIAS from a source at BIASREF_X1's value except in the start-up and swing runs. No Monte Carlo, no power-up of the extracted cell.

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 27 25

   * - #
     - Failing case
     - Severity
     - What we did
     - Test or run
   * - C1
     - The gate drive of the nMOS pair, G − GN, is 0.177 to 0.192 V, below V_dig at 125 °C (233 mV) in every run and below V_dig at 27 °C (179 mV) with 10 mV of VEE drop (0.176 V, extracted). As a current switch the pair steers 88.8 to 93.3 % of its tail at 125 °C.
     - medium
     - Not changed. The drive follows R1's 0.2 V, and raising it needs an internal swing near 0.75 V, which puts the followers near 1.7 V of VCE at −40 °C. The pair needs a criterion of its own in the swing bench (its steered share, or O within a share of its rail).
     - ``c2c_swing`` prints ``pair_drive_min_v``. The swing bench judges the pair through O within 10 % of its rail and prints its drive (row ``swing_c2c_drive``, 131 to 188 mV over 200 samples at tt and ss); ``swing_CML2CMOS_X1`` passes 200 of 200 at both corners with a least margin of 62.9 mV at ss.
   * - C2
     - At VDD 1.08 V and VCC 3.465 V the on device of the pair has 77 mV of VDS (ss, 125 °C) to 121 mV, because the gates follow VCC and the drains follow VDD. The off device takes up to 11.2 % of the tail (tt, 125 °C), and O still settles within 3.4 % of its rail.
     - low
     - Not changed.
     - ``c2c_r1_y`` holds Y within 10 % of its rail at 125 °C, 3.465 V, VDD 1.08 V at tt and ss.
   * - C3
     - A 1 GHz input at 50 % gives Y high for 50.2 to 57.8 % of the period (extracted), worst at ss, −40 °C, 3.135 V, VDD 1.08 V, because the fall through XM8 to XM10 is slower than the rise (474 against 397 ps there).
     - medium
     - Not changed. The datasheet rows give the error at the corners.
     - Stretch rows ``c2c_speed_duty`` (1 to 3.5 GHz) and ``c2c_speed_duty_spread`` (20 samples at 1 GHz); listed (``library:review:C3``) until the two paths into O are balanced.
   * - C4
     - With VBIAS absent, or VCC at 0 V and VDD up, G equals GN and O rests at 0.11 to 0.36 V on leakage, so Y reads low. A −20 mV offset on XM9 and XM10 (σ about 9.3 mV by the kit's card) puts Y high or mid-rail at some points, with up to 89 µA from VDD (schematic).
     - low
     - Not changed. A weak pull-down on O, a few hundred nA, would hold Y low without bias.
     - ``c2c_powerup`` judges the MOS pairs, not Y. Listed (``library:review:C4``).
   * - C5
     - There is no hysteresis. A stalled input holds O mid-rail with 335 to 806 µA from VDD, and a 60 mV ramp over 2 µs with 0.5 mV rms of noise gave up to four rising edges of Y in 15 ns (schematic, tt, −40 °C).
     - low
     - Not changed. A reset path must not be fed from a slow or stalled CML signal; the datasheet must say so.
     - Listed (``library:review:C5``).
   * - C6
     - XR1, XR2 and XR5 (0.5 µm rppd) carry the switch tail at 0.71 to 0.79 mA/µm settled and up to 1.03 mA/µm (tt) and 1.14 mA/µm (ff) during the start-up overshoot of VBIAS, against 1.2 mA/µm.
     - low
     - Not changed; within the limit.
     - No bench judges rppd density (``library:row:limits_density``).

The reviewer found sound: the gates at 0.621 to 0.988 V in operation and at most 0.992 V with VBIAS absent; Y correct at all 72 biased settled points; every MOS terminal pair at or below 1.372 V (toggling at 1 GHz), 1.293 V at power-up with VBIAS at 0 V, 1.326 V with VDD before or after VCC and 1.321 V with VCC falling in 1 ns; settled VCE at most 1.415 V (followers, ss, −40 °C, 3.465 V); reverse VBE at most 0.196 V; no DC path between VDD and VCC (at most 1.2 µA from VDD with VCC at 0 V); C − CN of 0.498 V at the cold point, and an input threshold of −5.7 to +1.8 mV.

Characterisation
----------------

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 27 25

   * - #
     - Failing case
     - Severity
     - What we did
     - Test or run
   * - T1
     - Liberty setup of D, found with CK at rest, missed under a running 10 GHz clock.
     - high
     - Search also in a clock at the least pulse widths, at 2 and 20 fF; write the worst.
     - Rows ``*_setup_clocked``, ``*_hold_clocked``.
   * - T2
     - Liberty R pulse, searched with CK low only, did not reset the flop with CK high.
     - high
     - Search in all four CK and D states; write the longest.
     - Row ``dffr_reset_pulse``.
