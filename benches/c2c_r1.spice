CML2CMOS_X1 gate levels, output and device limits (review R1)
.include ../cells/CML2CMOS_X1/CML2CMOS_X1.spice
.include ../cells/BIASREF_X1/BIASREF_X1.spice
.include /opt/pdk/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
.param vdd=3.3 vdd_cmos=1.2 vswing=0.35 ifollow=0.3m

* SUPPLIES
* The run starts from zero and ramps both supplies in 2 ns. An operating point of the extracted BIASREF_X1
* does not converge at -40 C (XQ6 diverges in gmin and source stepping from either end of an input sweep),
* so the whole bench is one transient and the DC characteristic is a slow ramp of the input.
VCC VCC 0 pwl(0 0 2n {vdd})
VEE VEE 0 0
VDD VDD 0 pwl(0 0 2n {vdd_cmos})

* VBIAS
XBIAS VBIAS VCC 0 BIASREF_X1

* L1 DRIVERS
* SEL is 1 while A is high. BIASREF_X1 starts within 100 ns (row biasref_startup), so the states are taken from
* 200 ns on: A falls at 203 ns and rises at 206 ns, then SEL ramps down from 210 to 260 ns and up from 270 to
* 320 ns, 0.35 V in 50 ns against the cell's 0.3 ns of delay.
VSEL SEL 0 pwl(0 1 203n 1 203.05n 0 206n 0 206.05n 1 210n 1 260n 0 270n 0 320n 1)
BAB AB 0 V = v(VCC) - {vswing} * (1 - v(SEL))
BANB ANB 0 V = v(VCC) - {vswing} * v(SEL)
XQA VCC AB A VEE npn13G2 Nx=1
XQAN VCC ANB AN VEE npn13G2 Nx=1
IA A VEE pwl(0 0 2n {ifollow})
IAN AN VEE pwl(0 0 2n {ifollow})

* CELL
* VCC and VDD are fed through 0 V sources, which read the supply currents. Y drives four sg13g2_inv_1 inputs.
VSUPPLY VCC VCCD 0
VSUPPLYD VDD VDDD 0
XDUT A AN Y VCCD VEE VBIAS VDDD CML2CMOS_X1
XLOAD1 LOAD1 Y VDD VEE sg13g2_inv_1
XLOAD2 LOAD2 Y VDD VEE sg13g2_inv_1
XLOAD3 LOAD3 Y VDD VEE sg13g2_inv_1
XLOAD4 LOAD4 Y VDD VEE sg13g2_inv_1

.option method=gear reltol=1e-4 chgtol=1e-16

.control
save all
tran 5p 330n 0 20p
let ad = v(a) - v(an)
let g_diff = v(xdut.g) - v(xdut.gn)

* SLOW RAMP OF THE INPUT
* A is high at 202.9 and 208.9 ns and low at 205.9 ns; the slow ramp runs from A high at 210 ns to A low at
* 260 ns and back at 320 ns, and its ends stand for the ends of a DC sweep.
meas tran dc_g_high_v find v(xdut.g) at=210n
meas tran dc_gn_low_v find v(xdut.gn) at=210n
meas tran dc_g_low_v find v(xdut.g) at=260n
meas tran dc_gn_high_v find v(xdut.gn) at=260n
meas tran dc_source_high_v find v(xdut.s) at=210n
meas tran dc_source_low_v find v(xdut.s) at=260n
meas tran dc_y_high_v find v(y) at=210n
meas tran dc_y_low_v find v(y) at=260n

* PAIR GATES, SOURCE AND BODY
meas tran g_high_v find v(xdut.g) at=202.9n
meas tran gn_low_v find v(xdut.gn) at=202.9n
meas tran g_low_v find v(xdut.g) at=205.9n
meas tran gn_high_v find v(xdut.gn) at=205.9n
meas tran drive_high_v find g_diff at=202.9n
meas tran drive_low_v find g_diff at=205.9n
meas tran source_high_v find v(xdut.s) at=202.9n
meas tran source_low_v find v(xdut.s) at=205.9n
meas tran body_v max v(vee) from=200n to=320n
meas tran g_max_v max v(xdut.g) from=200n to=320n
meas tran g_min_v min v(xdut.g) from=200n to=320n
meas tran gn_max_v max v(xdut.gn) from=200n to=320n
meas tran gn_min_v min v(xdut.gn) from=200n to=320n
let gate_max_v = 0.5 * (g_max_v + gn_max_v + abs(g_max_v - gn_max_v))
let gate_min_v = 0.5 * (g_min_v + gn_min_v - abs(g_min_v - gn_min_v))
let drive_min_v = 0.5 * (drive_high_v - drive_low_v - abs(drive_high_v + drive_low_v))
let source_max_v = 0.5 * (source_high_v + source_low_v + abs(source_high_v - source_low_v))
let source_min_v = 0.5 * (source_high_v + source_low_v - abs(source_high_v - source_low_v))

* SETTLED VCE OF THE CONDUCTING NPN13G2
* XQ1 conducts while A is high, XQ2 while A is low, the cascode and the followers always.
let vce1 = v(xdut.cn) - v(xdut.e)
let vce2 = v(xdut.c) - v(xdut.e)
let vce3 = v(xdut.e) - v(xdut.ce)
let vce4 = v(vcc) - v(xdut.f)
let vce5 = v(vcc) - v(xdut.fn)
let vce_high = 0.5 * (vce1 + vce3 + abs(vce1 - vce3))
let vce_low = 0.5 * (vce2 + vce3 + abs(vce2 - vce3))
let vce_followers = 0.5 * (vce4 + vce5 + abs(vce4 - vce5))
meas tran vce_high_v find vce_high at=202.9n
meas tran vce_low_v find vce_low at=205.9n
meas tran vce_follow_high_v find vce_followers at=202.9n
meas tran vce_follow_low_v find vce_followers at=205.9n
let vce_1 = 0.5 * (vce_high_v + vce_low_v + abs(vce_high_v - vce_low_v))
let vce_2 = 0.5 * (vce_follow_high_v + vce_follow_low_v + abs(vce_follow_high_v - vce_follow_low_v))
let vce_settled_max_v = 0.5 * (vce_1 + vce_2 + abs(vce_1 - vce_2))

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
meas tran vbe_reverse_max_v max vber from=200n to=320n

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
meas tran mos_max_v max mos_worst from=200n to=320n

* SUPPLY CURRENTS
let supply_ma = 1000 * i(vsupply)
let supply_cmos_ma = 1000 * i(vsupplyd)
meas tran supply_high_ma find supply_ma at=202.9n
meas tran supply_low_ma find supply_ma at=205.9n
meas tran supply_cmos_high_ma find supply_cmos_ma at=202.9n
meas tran supply_cmos_low_ma find supply_cmos_ma at=205.9n
let supply_max_ma = 0.5 * (supply_high_ma + supply_low_ma + abs(supply_high_ma - supply_low_ma))
let supply_cmos_max_ma = 0.5 * (supply_cmos_high_ma + supply_cmos_low_ma + abs(supply_cmos_high_ma - supply_cmos_low_ma))

print gate_max_v
print gate_min_v
print drive_min_v
print source_max_v
print source_min_v
print vce_settled_max_v
print supply_max_ma
print supply_cmos_max_ma

* OUTPUT, WHERE VDD IS UP
* Y must be within 10 % of its rail in each held state, and the delays are taken at half of VDD.
meas tran vdd_v find v(vdd) at=202.9n
if vdd_v > 0.5
  let y_share = v(y) / vdd_v
  meas tran y_high1 find y_share at=202.9n
  meas tran y_low1 find y_share at=205.9n
  meas tran y_high2 find y_share at=208.9n
  let y_high_min = 0.5 * (y_high1 + y_high2 - abs(y_high1 - y_high2))
  let y_ok = (y_high_min gt 0.9) * (y_low1 lt 0.1) * (dc_y_high_v gt 0.9 * vdd_v) * (dc_y_low_v lt 0.1 * vdd_v)
  meas tran fall_s trig ad val=0 td=200n fall=1 targ y_share val=0.5 td=200n fall=1
  meas tran rise_s trig ad val=0 td=200n rise=1 targ y_share val=0.5 td=200n rise=1
  let delay_fall_ps = 1e12 * fall_s
  let delay_rise_ps = 1e12 * rise_s
  let y_high_share = y_high_min
  let y_low_share = y_low1
  print y_ok
  print y_high_share
  print y_low_share
  print delay_rise_ps
  print delay_fall_ps

  * INPUT THRESHOLD
  * A - AN where Y crosses half of VDD, the mean of the ramp down and up. Their split is the lag of O, which
  * slews slowly near balance, not a hysteresis.
  meas tran threshold_fall_v find ad when y_share=0.5 from=210n to=260n cross=1
  meas tran threshold_rise_v find ad when y_share=0.5 from=270n to=320n cross=1
  let threshold_mv = 500 * (threshold_fall_v + threshold_rise_v)
  let ramp_split_mv = 1000 * (threshold_rise_v - threshold_fall_v)
  print threshold_mv
  print ramp_split_mv
end
.endc
.end
