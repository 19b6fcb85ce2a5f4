CML2CMOS_X1 power-up with VCC before VBIAS
.include ../cells/CML2CMOS_X1/CML2CMOS_X1.spice
.param vdd=3.465 vdd_cmos=1.32 vswing=0.35 ramp=1n bias_start=110n bias_ramp=1u vbias_end=0.64

* SUPPLIES
* VDD is held at its value throughout, 0 V for the run with VDD absent.
VCC VCC 0 pwl(0 0 {ramp} {vdd})
VEE VEE 0 0
VDD VDD 0 {vdd_cmos}

* VBIAS
* Held at 0 V by a source for over 100 ns after the ramp, then raised over bias_ramp to about its settled value.
VBIAS VBIAS 0 pwl(0 0 {bias_start} 0 {bias_start + bias_ramp} {vbias_end})

* L1 DRIVERS, BIASED AS THE LIBRARY'S FOLLOWERS ARE
* A is held high.
VAB VCC AB 0
VANB VCC ANB {vswing}
XQA VCC AB A VEE npn13G2 Nx=1
XQAN VCC ANB AN VEE npn13G2 Nx=1
XRA A VEE VEE rppd w=0.5e-6 l=13.5e-6 m=1 b=0
XRAN AN VEE VEE rppd w=0.5e-6 l=13.5e-6 m=1 b=0

XDUT A AN Y VCC VEE VBIAS VDD CML2CMOS_X1

.option method=gear reltol=1e-4 chgtol=1e-16

.control
tran 20p 1.2u 0 1n

* WORST TERMINAL PAIR
* Every MOS of the cell, taken in pairs at every time point.
let pair1 = abs(v(vbias) - v(vee))
let pair2 = abs(v(vbias) - v(xdut.ct))
let pair3 = abs(v(xdut.ct) - v(vee))
let pair4 = abs(v(xdut.g) - v(xdut.s))
let pair5 = abs(v(xdut.g) - v(xdut.dp))
let pair6 = abs(v(xdut.dp) - v(xdut.s))
let pair7 = abs(v(xdut.g) - v(vee))
let pair8 = abs(v(xdut.gn) - v(xdut.s))
let pair9 = abs(v(xdut.gn) - v(xdut.dn))
let pair10 = abs(v(xdut.dn) - v(xdut.s))
let pair11 = abs(v(xdut.gn) - v(vee))
let pair12 = abs(v(vbias) - v(xdut.s))
let pair13 = abs(v(xdut.s) - v(vee))
let pair14 = abs(v(vdd) - v(xdut.dp))
let pair15 = abs(v(xdut.dp) - v(xdut.o))
let pair16 = abs(v(vdd) - v(xdut.o))
let pair17 = abs(v(vdd) - v(xdut.dn))
let pair18 = abs(v(xdut.dn) - v(xdut.k))
let pair19 = abs(v(vdd) - v(xdut.k))
let pair20 = abs(v(xdut.k) - v(vee))
let pair21 = abs(v(xdut.k) - v(xdut.o))
let pair22 = abs(v(xdut.o) - v(vee))
let pair23 = abs(v(xdut.o) - v(xdut.on))
let pair24 = abs(v(xdut.on) - v(vee))
let pair25 = abs(v(vdd) - v(xdut.on))
let pair26 = abs(v(xdut.on) - v(y))
let pair27 = abs(v(y) - v(vee))
let pair28 = abs(v(vdd) - v(y))
let pair_max2 = 0.5 * (pair1 + pair2 + abs(pair1 - pair2))
let pair_max3 = 0.5 * (pair_max2 + pair3 + abs(pair_max2 - pair3))
let pair_max4 = 0.5 * (pair_max3 + pair4 + abs(pair_max3 - pair4))
let pair_max5 = 0.5 * (pair_max4 + pair5 + abs(pair_max4 - pair5))
let pair_max6 = 0.5 * (pair_max5 + pair6 + abs(pair_max5 - pair6))
let pair_max7 = 0.5 * (pair_max6 + pair7 + abs(pair_max6 - pair7))
let pair_max8 = 0.5 * (pair_max7 + pair8 + abs(pair_max7 - pair8))
let pair_max9 = 0.5 * (pair_max8 + pair9 + abs(pair_max8 - pair9))
let pair_max10 = 0.5 * (pair_max9 + pair10 + abs(pair_max9 - pair10))
let pair_max11 = 0.5 * (pair_max10 + pair11 + abs(pair_max10 - pair11))
let pair_max12 = 0.5 * (pair_max11 + pair12 + abs(pair_max11 - pair12))
let pair_max13 = 0.5 * (pair_max12 + pair13 + abs(pair_max12 - pair13))
let pair_max14 = 0.5 * (pair_max13 + pair14 + abs(pair_max13 - pair14))
let pair_max15 = 0.5 * (pair_max14 + pair15 + abs(pair_max14 - pair15))
let pair_max16 = 0.5 * (pair_max15 + pair16 + abs(pair_max15 - pair16))
let pair_max17 = 0.5 * (pair_max16 + pair17 + abs(pair_max16 - pair17))
let pair_max18 = 0.5 * (pair_max17 + pair18 + abs(pair_max17 - pair18))
let pair_max19 = 0.5 * (pair_max18 + pair19 + abs(pair_max18 - pair19))
let pair_max20 = 0.5 * (pair_max19 + pair20 + abs(pair_max19 - pair20))
let pair_max21 = 0.5 * (pair_max20 + pair21 + abs(pair_max20 - pair21))
let pair_max22 = 0.5 * (pair_max21 + pair22 + abs(pair_max21 - pair22))
let pair_max23 = 0.5 * (pair_max22 + pair23 + abs(pair_max22 - pair23))
let pair_max24 = 0.5 * (pair_max23 + pair24 + abs(pair_max23 - pair24))
let pair_max25 = 0.5 * (pair_max24 + pair25 + abs(pair_max24 - pair25))
let pair_max26 = 0.5 * (pair_max25 + pair26 + abs(pair_max25 - pair26))
let pair_max27 = 0.5 * (pair_max26 + pair27 + abs(pair_max26 - pair27))
let mos_worst = 0.5 * (pair_max27 + pair28 + abs(pair_max27 - pair28))
meas tran mos_max_v max mos_worst
meas tran mos_unbiased_max_v max mos_worst from=0 to=100n

* SOURCES WITHOUT BIAS
meas tran tail_vds_unbiased_v find v(xdut.ct) at=100n
meas tran source_unbiased_v find v(xdut.s) at=100n
meas tran gate_max_v max v(xdut.g)

* REVERSE VBE
let vber1 = v(xdut.e) - v(a)
let vber2 = v(xdut.e) - v(an)
let vber3 = v(xdut.ce) - v(xdut.cb)
let vber4 = v(xdut.f) - v(xdut.c)
let vber5 = v(xdut.fn) - v(xdut.cn)
let vber_1 = 0.5 * (vber1 + vber2 + abs(vber1 - vber2))
let vber_2 = 0.5 * (vber_1 + vber3 + abs(vber_1 - vber3))
let vber_3 = 0.5 * (vber_2 + vber4 + abs(vber_2 - vber4))
let vber = 0.5 * (vber_3 + vber5 + abs(vber_3 - vber5))
meas tran vbe_reverse_max_v max vber

* STATE ONCE BIASED
meas tran y_end_v find v(y) at=1.2u
.endc
.end
