* A stand-in CMLLAT_X1 for edge_dip, whose Q - QN follows D at a set swing and dips by a set depth at a set delay
* after every clock crossing of the deck. X - XN is Q - QN scaled by lat_x_ratio.
.param lat_swing=0.35 lat_delay=10p lat_sense=1 lat_x_ratio=1.02
.param lat_high_rise=0.1 lat_high_fall=0.1 lat_low_rise=0.1 lat_low_fall=0.1

.subckt CMLLAT_X1 D DN CK CKN Q QN VCC VEE VBIAS

* DIPS
* Unit pulses whose 0.2 ps top starts lat_delay after each crossing. The deck's pins cross falling at
* ck_delay + edge / 2 and rising half a period later.
VFALL fall 0 pulse(0 1 {ck_delay + edge / 2 + lat_delay - 1p} 1p 1p 0.2p {period})
VRISE rise 0 pulse(0 1 {ck_delay + edge / 2 + period / 2 + lat_delay - 1p} 1p 1p 0.2p {period})
BDQ dq 0 V = {lat_sense} * (v(D) > v(DN) ? {lat_swing} - {lat_high_rise} * v(rise) - {lat_high_fall} * v(fall) :
+ {lat_low_rise} * v(rise) + {lat_low_fall} * v(fall) - {lat_swing})

* OUTPUTS AND COLLECTORS
VQN QN VEE 2.3
BQ Q QN V = v(dq)
VXN xn VEE 3.0
BX x xn V = {lat_x_ratio} * v(dq)
.ends
