* A stand-in CMLDFFR_X1 for edge_dip, whose Q - QN follows D at a set swing and dips by a set depth at a set delay
* after every clock crossing of the deck. SX - SXN is Q - QN scaled by dffr_x_ratio.
.param dffr_swing=0.35 dffr_delay=10p dffr_sense=1 dffr_x_ratio=1.02
.param dffr_high_rise=0.1 dffr_high_fall=0.1 dffr_low_rise=0.1 dffr_low_fall=0.1

.subckt CMLDFFR_X1 D DN CK CKN R RN Q QN VCC VEE VBIAS

* DIPS
* Unit pulses whose 0.2 ps top starts dffr_delay after each crossing. The deck's pins cross falling at
* ck_delay + edge / 2 and rising half a period later.
VFALL fall 0 pulse(0 1 {ck_delay + edge / 2 + dffr_delay - 1p} 1p 1p 0.2p {period})
VRISE rise 0 pulse(0 1 {ck_delay + edge / 2 + period / 2 + dffr_delay - 1p} 1p 1p 0.2p {period})
BDQ dq 0 V = {dffr_sense} * (v(D) > v(DN) ? {dffr_swing} - {dffr_high_rise} * v(rise) - {dffr_high_fall} * v(fall) :
+ {dffr_low_rise} * v(rise) + {dffr_low_fall} * v(fall) - {dffr_swing})

* OUTPUTS AND COLLECTORS
VQN QN VEE 2.3
BQ Q QN V = v(dq)
VSXN sxn VEE 3.0
BSX sx sxn V = {dffr_x_ratio} * v(dq)
.ends
