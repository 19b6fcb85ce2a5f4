CML2CMOS_X1 current-switch swing and headroom against the digital-operation swing
.include ../cells/CML2CMOS_X1/CML2CMOS_X1.spice
.include ../cells/BIASREF_X1/BIASREF_X1.spice
.include /opt/pdk/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
.param vdd=3.3 vdd_cmos=1.2 vee_drop=0 vswing=0.35 ifollow=0.3m vdig=0.143
.csparam vdig={vdig}
* vdig is V_dig of an npn13G2 switch at -40 C and 1 mA, where the cold row runs. At the cells' own tail the V_dig
* bench gives 130 to 132 mV (doc/v_dig.md), so 143 mV is the stricter bound.

* SUPPLIES
* The run starts from zero and ramps both supplies in 2 ns, because an operating point of the extracted
* BIASREF_X1 does not converge at -40 C; the bench is one transient, as c2c_r1 is.
VCC VCC 0 pwl(0 0 2n {vdd})
VEE VEE 0 {vee_drop}
VDD VDD 0 pwl(0 0 2n {vdd_cmos})

* VBIAS
* The bias cell sits on the undropped VEE, so the VEE drop of the cold rows is the far cell's alone.
XBIAS VBIAS VCC 0 BIASREF_X1

* L1 DRIVERS
* SEL is 1 while A is high. BIASREF_X1 starts within 100 ns (row biasref_startup), so A is held high until
* 205 ns, low until 210 ns and high again until 215 ns, and each state is read 0.1 ns before it ends.
VSEL SEL 0 pwl(0 1 205n 1 205.05n 0 210n 0 210.05n 1)
BAB AB 0 V = v(VCC) - {vswing} * (1 - v(SEL))
BANB ANB 0 V = v(VCC) - {vswing} * v(SEL)
XQA VCC AB A VEE npn13G2 Nx=1
XQAN VCC ANB AN VEE npn13G2 Nx=1
IA A VEE pwl(0 0 2n {ifollow})
IAN AN VEE pwl(0 0 2n {ifollow})

* CELL
XDUT A AN Y VCC VEE VBIAS VDD CML2CMOS_X1
XLOAD1 LOAD1 Y VDD VEE sg13g2_inv_1
XLOAD2 LOAD2 Y VDD VEE sg13g2_inv_1
XLOAD3 LOAD3 Y VDD VEE sg13g2_inv_1
XLOAD4 LOAD4 Y VDD VEE sg13g2_inv_1

.option method=gear reltol=1e-4 chgtol=1e-16

.control
save all

* A 50 ps step reads the held states within 1 uV of a 20 ps step, in a quarter of the time.
tran 10p 215n 0 50p

let swing = abs(v(xdut.c) - v(xdut.cn))
let drive = abs(v(xdut.g) - v(xdut.gn))
let cascode_vce = v(xdut.e) - v(xdut.ce)
let tail_vds = v(xdut.ct) - v(vee)
let tail_vgs = v(vbias) - v(vee)

* SWITCH DEVICE IN CONDUCTION
* XQ1, collector CN, conducts while A is high, and XQ2, collector C, while A is low.
let switch_vce_high = v(xdut.cn) - v(xdut.e)
let switch_vce_low = v(xdut.c) - v(xdut.e)

* A HIGH
meas tran high1_swing_v find swing at=204.9n
meas tran high1_drive_v find drive at=204.9n
meas tran high1_switch_vce_v find switch_vce_high at=204.9n
meas tran high1_cascode_vce_v find cascode_vce at=204.9n
meas tran high1_tail_vds_v find tail_vds at=204.9n
meas tran tail_vgs_v find tail_vgs at=204.9n

* A LOW
meas tran low_swing_v find swing at=209.9n
meas tran low_drive_v find drive at=209.9n
meas tran low_switch_vce_v find switch_vce_low at=209.9n
meas tran low_cascode_vce_v find cascode_vce at=209.9n
meas tran low_tail_vds_v find tail_vds at=209.9n

* A HIGH AGAIN
meas tran high2_swing_v find swing at=214.9n
meas tran high2_drive_v find drive at=214.9n
meas tran high2_switch_vce_v find switch_vce_high at=214.9n
meas tran high2_cascode_vce_v find cascode_vce at=214.9n
meas tran high2_tail_vds_v find tail_vds at=214.9n

* WORST STATE
* Taken in pairs, so that a failed measure leaves the figure unset and the run fails.
let swing_min_1 = 0.5 * (high1_swing_v + low_swing_v - abs(high1_swing_v - low_swing_v))
let swing_min_v = 0.5 * (swing_min_1 + high2_swing_v - abs(swing_min_1 - high2_swing_v))
let drive_min_1 = 0.5 * (high1_drive_v + low_drive_v - abs(high1_drive_v - low_drive_v))
let pair_drive_min_v = 0.5 * (drive_min_1 + high2_drive_v - abs(drive_min_1 - high2_drive_v))
let switch_min_1 = 0.5 * (high1_switch_vce_v + low_switch_vce_v - abs(high1_switch_vce_v - low_switch_vce_v))
let switch_vce_min_v = 0.5 * (switch_min_1 + high2_switch_vce_v - abs(switch_min_1 - high2_switch_vce_v))
let cascode_min_1 = 0.5 * (high1_cascode_vce_v + low_cascode_vce_v - abs(high1_cascode_vce_v - low_cascode_vce_v))
let cascode_vce_min_v = 0.5 * (cascode_min_1 + high2_cascode_vce_v - abs(cascode_min_1 - high2_cascode_vce_v))
let tail_min_1 = 0.5 * (high1_tail_vds_v + low_tail_vds_v - abs(high1_tail_vds_v - low_tail_vds_v))
let tail_vds_min_v = 0.5 * (tail_min_1 + high2_tail_vds_v - abs(tail_min_1 - high2_tail_vds_v))
let swing_margin_v = swing_min_v - vdig
print swing_min_v
print swing_margin_v
print pair_drive_min_v
print switch_vce_min_v
print cascode_vce_min_v
print tail_vds_min_v
.endc
.end
