* A stand-in CMLLAT_X1 for the power-down bench. Each inner node is a share of VCC, except TAIL and NA, which
* keep their level after VCC has gone, as a charged tail does.
.param tail_hold=0.5 na_hold=0.2

.subckt CMLLAT_X1 D DN CK CKN Q QN VCC VEE VBIAS

* INNER NODES
BX x VEE V = 0.9 * v(VCC)
BXN xn VEE V = 0.8 * v(VCC)
BCC cc VEE V = 0.75 * v(VCC)
BCKL ckl VEE V = 0.45 * v(VCC)
BCKLN ckln VEE V = 0.4 * v(VCC)
BNB nb VEE V = 0.3 * v(VCC)
BQ Q VEE V = 0.7 * v(VCC)
BQN QN VEE V = 0.65 * v(VCC)
VTAIL tail VEE {tail_hold}
VNA na VEE {na_hold}
.ends
