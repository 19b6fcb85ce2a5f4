CMLLAT_X1 power-down with VBIAS absent
.include ../cells/CMLLAT_X1/CMLLAT_X1.spice
.param vdd=3.465 vswing=0.35 ramp=1n hold=200n

* SUPPLIES
* VCC rises in 1 ns, stays up while the tail charges with no bias, and falls in 1 ns.
VCC VCC 0 pwl(0 0 {ramp} {vdd} {hold} {vdd} {hold + ramp} 0)
VEE VEE 0 0
VBIAS VBIAS 0 0

.include rppd_drivers.spice

XDUT D DN CK CKN Q QN VCC VEE VBIAS CMLLAT_X1

.option method=gear reltol=1e-4 chgtol=1e-16

.control
tran 20p 500n 0 1n

* REVERSE VBE OF EVERY NPN13G2
* Emitter less base, positive when the junction is reverse biased.
let xq1_veb = v(xdut.na) - v(d)
meas tran xq1_veb_max_v max xq1_veb
let xq2_veb = v(xdut.na) - v(dn)
meas tran xq2_veb_max_v max xq2_veb
let xq3_veb = v(xdut.nb) - v(q)
meas tran xq3_veb_max_v max xq3_veb
let xq4_veb = v(xdut.nb) - v(qn)
meas tran xq4_veb_max_v max xq4_veb
let xq5_veb = v(xdut.tail) - v(xdut.ckl)
meas tran xq5_veb_max_v max xq5_veb
let xq6_veb = v(xdut.tail) - v(xdut.ckln)
meas tran xq6_veb_max_v max xq6_veb
let xq7_veb = v(q) - v(xdut.x)
meas tran xq7_veb_max_v max xq7_veb
let xq8_veb = v(qn) - v(xdut.xn)
meas tran xq8_veb_max_v max xq8_veb
let xq9_veb = v(xdut.ckl) - v(ck)
meas tran xq9_veb_max_v max xq9_veb
let xq10_veb = v(xdut.ckln) - v(ckn)
meas tran xq10_veb_max_v max xq10_veb
let xq11_veb = v(xdut.cc) - v(vcc)
meas tran xq11_veb_max_v max xq11_veb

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
let worst = 0.5 * (worst_9 + xq11_veb + abs(worst_9 - xq11_veb))
meas tran vbe_reverse_max_v max worst
.endc
.end
