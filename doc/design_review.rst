Design review findings
======================

The first review of the plan, before design work, gave the findings R1 to R11, and a second set of cases came later from a reading of the plan. We keep one row per finding here, with the part or run that covers it. A finding whose part is not built yet has a row in signoff/pending under ``library:review`` or ``library:case``, and stays there until that part exists.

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
     - Divide the follower outputs by about 0.4 with rppd to VEE, holding the gates at 0.6 to 1.0 V.
     - DC and transient bench of CML2CMOS_X1 at three points with VDD at 1.08, 1.32 and 0 V. Comes with CML2CMOS_X1.
   * - R2
     - A CMOS2CML_X1 stage on VDD cannot drive switch inputs at L1.
     - high
     - An sg13_lv_nmos steering pair with npn13G2 cascodes up to the VCC loads.
     - Logic check and device-limit bench of CMOS2CML_X1. Comes with CMOS2CML_X1.
   * - R3
     - A clock shift of two VBE leaves the clock pair's emitters near −0.2 V, and a shift follower with its collector on VCC sees about 2 V.
     - high
     - Exactly one VBE, by a follower whose collector carries an rppd drop.
     - CMLLAT_X1 uses XQ9 and XQ10 with 2.58 kΩ collector resistors. Bench ``latch_op`` with rows ``latch_shift_vce`` and ``latch_shift_vce_cold`` (results below).
   * - R4
     - A 1.6 V VCE limit on every conducting device fails at every crossing, and 3.465 V was never run.
     - high
     - Settled, current-fed and transient limits as in the architecture, run through ``at`` at both supply and temperature ends.
     - Device-limit bench over the toggle transient and aperture sweep. Not built yet.
   * - R5
     - BIASREF_X1's VBIAS follower ran open-base at VCE 2.32 V and its avalanche current moved every source by 7 %.
     - high
     - nMOS sources only, so VBIAS carries no DC current, and any current-fed base keeps VCE at or below 1.4 V.
     - BIASREF_X1 bench at 3.135, 3.3 and 3.465 V. Comes with BIASREF_X1.
   * - R6
     - An npn13G2 tail source saturates at ss, −40 °C, 3.135 V.
     - high
     - sg13_lv_nmos sources at one drain voltage, biased by a replica.
     - Tail current against drain voltage at that point. The ``latch_swing`` bench already prints the change of a copy of the tail (−7.1 % from 0.8 V down to 0.449 V); the gated run comes with the device-limit bench.
   * - R7
     - 300 mV of swing against 233 mV of V_dig at 125 °C expects misses over 200 samples.
     - medium
     - 350 mV of swing, a bandgap voltage times an rppd ratio.
     - 200-sample swing bench at ss on CMLSYNC3_X1. Not built yet.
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
     - The template keeps Metal2 and Metal3 out of a 0.9 µm band along both rails, so straps land at any pitch; the template check gates it. The demonstrator bench comes with the demonstrator.
   * - R11
     - The CI budget counted samples rather than transient runs.
     - medium
     - A two-sample sentinel for the zeroed-spread fault, stretch rows in CI, run counts in doc/ci_budget.
     - doc/ci_budget gives each stage's time and the transient runs of this commit on 8 and 2 cores.

R3 results
----------

The ``latch_op`` bench holds CK high and then low with the data held, on the extracted netlist of CMLLAT_X1, with VBIAS from the ideal fixture. The figures below are from ``signoff sim signoff/plesiosync.toml latch_op --corner tt`` and ``--corner ss``, whose ``at`` points add −40 °C, 3.135 V and 10 mV of VEE drop. Each pair is CK high, then CK low.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt, 27 °C, 3.3 V
     - ss, wcs, −40 °C, 3.135 V, 10 mV drop
   * - L2, CKL (V)
     - 1.647 / 1.300
     - 1.356 / 1.009
   * - clock pair emitters, TAIL (V)
     - 0.810 / 0.810
     - 0.460 / 0.459
   * - VCE of XQ9 (V)
     - 0.833 / 1.215
     - 0.987 / 1.383
   * - VCE of XQ10 (V)
     - 1.214 / 0.832
     - 1.382 / 0.986
   * - tail current (mA)
     - 0.410
     - 0.352
   * - swing of X and XN (V)
     - 0.359
     - 0.334

By hand, L2 high is VCC minus two VBE at about 0.3 mA, 3.3 − 0.85 − 0.80 = 1.65 V at tt, which the bench gives as 1.647 V. The tail drain keeps 0.45 V at the worst headroom point, and the shift followers stay 0.22 V under the 1.6 V settled limit.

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
     - Held. With VCC ramped to 3.465 V in 1 ns and VBIAS late, every source of CMLLAT_X1 sees up to 3.0 V (``latch_powerup_mos``, at ss, 3.465 V), far past 1.65 V, for up to 0.97 µs.
     - Open. The row fails and is listed; the cascodes above the sources are not drawn yet.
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
