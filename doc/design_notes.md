# Library design notes

Every CML cell of the library is built from npn13G2 current switches and emitter followers, with sg13_lv_nmos tail sources on VBIAS and rppd loads. VBIAS comes from BIASREF_X1, which charges every source gate and the FILLCML_X1 decoupling, so it can lag a fast VCC ramp by a long time. A cell must therefore be safe with VCC up and VBIAS at 0 V, on its own, and the rules below hold for every cell that is drawn.

## Followers

Every emitter follower, the clock-shift followers included, is pulled down by an rppd to VEE. Its current is set as soon as VCC is, and no MOS sits under a follower. Output followers are sized for about 0.25 to 0.4 mA over corners and temperature. A follower biased by a source on VBIAS lets its emitter rise towards VCC while VBIAS is absent, which put 2.88 V on the pull-down sources of the first CMLLAT_X1.

A clock-shift follower hangs its collector from VCC through a diode-connected npn13G2, never an rppd. With an rppd pull-down the collector drop would track L2, and no resistor ratio keeps VCE above saturation at 125 °C and under 1.6 V at −40 °C. Two shift followers of one clock pair may share one diode.

## Tails

Every tail source is an sg13_lv_nmos on VBIAS. A two-level tail needs nothing more, because the shift followers hold L2 while VBIAS is absent and the tail settles near 1.51 V at 3.465 V and 125 °C. A small rppd bleeder beside a tail is allowed where the margin to 1.65 V is short at 125 °C.

A one-level switch (a buffer, the reset switch of CMLDFFR_X1, the converter's switch) keeps its inputs at L1 and stands on an npn13G2 cascode whose base is a local rppd divider of about half of VCC. Its inputs are never shifted to L2, because nothing would then take the third VBE and the on device would settle at 3 VBE − Vs, 1.9 to 2.3 V.

## Bias

VBIAS is referenced to VEE at BIASREF_X1, so VEE drop at a cell comes straight off its tails' gate voltage as well as off their drain headroom. The benches therefore put BIASREF_X1 on the undropped VEE and the cell under test on the dropped one. In CMLLAT_X1 the 10 mV of drop of the cold rows takes about 4 % off the tail current (swing 318 mV against 331 mV with the bias on the cell's own VEE, ss, −40 °C, 3.135 V).

A pMOS that feeds a node far below VCC would see the whole supply while that node is held low by the VBIAS line's capacitance during a fast ramp. In BIASREF_X1 every pMOS drain therefore sits on a node within about 1.4 V of VCC, and current reaches VBIAS through an npn13G2 emitter and an rppd.

## Substrate ties

No tap cell stands in a CML row, so each cell ties its own substrate: every part of N+ Activ outside NWell lies within 20 µm (LU.b) of a contacted ptap of the same cell. The kit's deck passes an N+ Activ polygon that reaches that distance anywhere, which lets the far end of a long device go untied, so the template check (`python -m template.check`, in `make check`) measures every part, on a 256-corner circle.

## Rows every cell carries

| Row | What it judges |
|---|---|
| power-up | VCC ramped to 3.465 V in 1 ns with VBIAS at 0 V for at least 100 ns, at tt and ss and through `at` at −40, 27 and 125 °C; every MOS terminal pair (VGS, VGD, VDS, VGB) at every time point, at most 1.65 V; drivers are followers pulled down by rppd as the library's are |
| shift follower VCE | where the cell shifts a clock: settled VCE at most 1.6 V at −40 °C and 3.135 V and at 125 °C and 3.465 V, and at least 0.4 V at 125 °C |
| cold swing | every logic cell: the gating swing at ss, −40 °C, 3.135 V with 10 mV of VEE drop against V_dig at −40 °C |
| clock pin current | every clock input, with ten inputs on one follower |

A bench takes its worst value from pairs of measured values (max of a and b as (a + b + |a − b|) / 2), never from `compose` and `vecmax`, because a `compose` over a failed measure still yields a number. A missing probe then leaves the figure unset and the run fails.
