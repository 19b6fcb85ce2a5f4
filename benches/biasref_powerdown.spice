BIASREF_X1 power-down from a running state
.include ../cells/BIASREF_X1/BIASREF_X1.spice
.param vdd=3.465 ramp=1n hold=200n fanout=40

* SUPPLIES
* VCC rises in 1 ns, the cell settles into its fanout, and VCC falls in 1 ns.
VCC VCC 0 pwl(0 0 {ramp} {vdd} {hold} {vdd} {hold + ramp} 0)
VEE VEE 0 0

* FANOUT
* The stated fanout of tail sources, lumped at the cell, with their drains at a settled tail voltage
XLOAD TAILS VBIAS VEE VEE sg13_lv_nmos w=16e-6 l=1e-6 ng=8 m={fanout}
VTAILS TAILS 0 0.85

XDUT VBIAS VCC VEE BIASREF_X1

* START
* With VCC at 0 V nothing drives VBIAS, which settles near 64 mV. Newton from an unset VBIAS failed at ss and -40 C on
* one extraction of the cell (timestep too small); the nodeset only starts it at VEE.
.nodeset v(VBIAS)=0

.option method=gear reltol=1e-4 chgtol=1e-16

.control
tran 20p 500n 0 0.5n

* REVERSE VBE OF EVERY NPN13G2
* Emitter less base, positive when the junction is reverse biased.
let xq1_veb = v(xdut.ka) - v(xdut.pa)
meas tran xq1_veb_max_v max xq1_veb
let xq2_veb = v(xdut.kb) - v(xdut.pb)
meas tran xq2_veb_max_v max xq2_veb
let xq3_veb = v(xdut.ea) - v(xdut.b)
meas tran xq3_veb_max_v max xq3_veb
let xq4_veb = v(xdut.e) - v(xdut.b)
meas tran xq4_veb_max_v max xq4_veb
let xq5_veb = v(xdut.f) - v(xdut.pb)
meas tran xq5_veb_max_v max xq5_veb
let xq6_veb = v(xdut.t1) - v(vcc)
meas tran xq6_veb_max_v max xq6_veb
let xq7_veb = v(xdut.t2) - v(xdut.t1)
meas tran xq7_veb_max_v max xq7_veb
let xq8_veb = v(xdut.d) - v(xdut.t2)
meas tran xq8_veb_max_v max xq8_veb
let xq9_veb = v(xdut.kc) - v(vcc)
meas tran xq9_veb_max_v max xq9_veb
let xq10_veb = v(xdut.ke) - v(xdut.z)
meas tran xq10_veb_max_v max xq10_veb
let xq11_veb = v(xdut.se) - v(xdut.sn)
meas tran xq11_veb_max_v max xq11_veb
let xq12_veb = v(xdut.e) - v(xdut.b)
meas tran xq12_veb_max_v max xq12_veb
let xq13_veb = v(xdut.snd) - v(xdut.sn)
meas tran xq13_veb_max_v max xq13_veb
let xq15_veb = v(xdut.pa) - v(xdut.ka)
meas tran xq15_veb_max_v max xq15_veb

* WORST DEVICE
* Taken in pairs at every time point, so that a missing probe leaves the figure unset and the run fails.
let worst_1 = 0.5 * (xq1_veb + xq2_veb + abs(xq1_veb - xq2_veb))
let worst_2 = 0.5 * (worst_1 + xq3_veb + abs(worst_1 - xq3_veb))
let worst_3 = 0.5 * (worst_2 + xq4_veb + abs(worst_2 - xq4_veb))
let worst_4 = 0.5 * (worst_3 + xq5_veb + abs(worst_3 - xq5_veb))
let worst_5 = 0.5 * (worst_4 + xq6_veb + abs(worst_4 - xq6_veb))
let worst_6 = 0.5 * (worst_5 + xq7_veb + abs(worst_5 - xq7_veb))
let worst_7 = 0.5 * (worst_6 + xq8_veb + abs(worst_6 - xq8_veb))
let worst_8 = 0.5 * (worst_7 + xq9_veb + abs(worst_7 - xq9_veb))
let worst_9 = 0.5 * (worst_8 + xq10_veb + abs(worst_8 - xq10_veb))
let worst_10 = 0.5 * (worst_9 + xq11_veb + abs(worst_9 - xq11_veb))
let worst_11 = 0.5 * (worst_10 + xq12_veb + abs(worst_10 - xq12_veb))
let worst_12 = 0.5 * (worst_11 + xq13_veb + abs(worst_11 - xq13_veb))
let worst = 0.5 * (worst_12 + xq15_veb + abs(worst_12 - xq15_veb))
meas tran vbe_reverse_max_v max worst
.endc
.end
