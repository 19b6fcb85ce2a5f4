CMLDFFR_X1 reset, capture, swing and supply current
.include ../cells/CMLDFFR_X1/CMLDFFR_X1.spice
.include ../cells/BIASREF_X1/BIASREF_X1.spice
.param vdd=3.3 vee_drop=0 vswing=0.35 ifollow=0.3m

* SUPPLIES
VCC VCC 0 {vdd}
VEE VEE 0 {vee_drop}

* VBIAS
* The bias cell sits on the undropped VEE, so the VEE drop of the cold rows is the far cell's alone.
XBIAS VBIAS VCC 0 BIASREF_X1

* L1 DRIVERS
* Followers at 0.3 mA whose bases sit at VCC or one swing below it. CK has a 2 ns period and rises at 1, 3, 5 ...
* 13 ns. R is high until 5.3 ns, released while CK is high, and asserted again at 12.3 ns while CK is low, Q is
* high and D is high, where the reset must outweigh the slave's hold pair and the open master's data pair.
* D is high except from 7.5 to 9.5 ns, so the flop captures 1, 0 and 1 at 7, 9 and 11 ns.
VDB VCC DB pwl(0 0 7.5n 0 7.55n {vswing} 9.5n {vswing} 9.55n 0)
VDNB VCC DNB pwl(0 {vswing} 7.5n {vswing} 7.55n 0 9.5n 0 9.55n {vswing})
VCKB VCC CKB pulse({vswing} 0 1n 50p 50p 0.95n 2n)
VCKNB VCC CKNB pulse(0 {vswing} 1n 50p 50p 0.95n 2n)
VRB VCC RB pwl(0 0 5.3n 0 5.35n {vswing} 12.3n {vswing} 12.35n 0)
VRNB VCC RNB pwl(0 {vswing} 5.3n {vswing} 5.35n 0 12.3n 0 12.35n {vswing})
XQD VCC DB D VEE npn13G2 Nx=1
XQDN VCC DNB DN VEE npn13G2 Nx=1
XQCK VCC CKB CK VEE npn13G2 Nx=1
XQCKN VCC CKNB CKN VEE npn13G2 Nx=1
XQR VCC RB R VEE npn13G2 Nx=1
XQRN VCC RNB RN VEE npn13G2 Nx=1
ID D VEE {ifollow}
IDN DN VEE {ifollow}
ICK CK VEE {ifollow}
ICKN CKN VEE {ifollow}
IR R VEE {ifollow}
IRN RN VEE {ifollow}

* CELL
* VCC and the CK pin are fed through 0 V sources, which read the supply and pin currents.
VSUPPLY VCC VCCD 0
VPIN CK CKPIN 0
XDUT D DN CKPIN CKN R RN Q QN VCCD VEE VBIAS CMLDFFR_X1

* DIVIDER COPY
* The cascode's base divider XR16 and XR17, drawn again outside the cell, where a source reads its current.
VDIV VCC DIVT 0
XRDA DIVT DIVM VEE rppd w=0.5e-6 l=19.5e-6 m=1 b=0
XRDB DIVM VEE VEE rppd w=0.5e-6 l=19.5e-6 m=1 b=0

.option method=gear reltol=1e-4 chgtol=1e-16

.control
save all
tran 10p 14n
let q_diff = v(q) - v(qn)
let mq_diff = v(xdut.mq) - v(xdut.mqn)
let swing_m = abs(v(xdut.mx) - v(xdut.mxn))
let swing_s = abs(v(xdut.sx) - v(xdut.sxn))
let swing_ck = abs(v(xdut.ckl) - v(xdut.ckln))
let supply_ma = 1000 * i(vsupply)
let pin_ua = 1e6 * i(vpin)

* RESET WITH CK RUNNING
meas tran reset_hold_q_v find q_diff at=3.9n
meas tran reset_open_q_v find q_diff at=4.9n
meas tran reset_open_mq_v find mq_diff at=4.9n
meas tran reset_supply_ma find supply_ma at=4.9n

* CAPTURE
meas tran run1_q_v find q_diff at=7.9n
meas tran run1_hold_q_v find q_diff at=8.9n
meas tran run0_q_v find q_diff at=9.9n
meas tran run0_hold_q_v find q_diff at=10.9n
meas tran run_supply_ma find supply_ma at=7.9n

* RESET AGAINST A HELD 1
meas tran reset_async_q_v find q_diff at=12.95n
meas tran reset_late_q_v find q_diff at=13.9n

* INTERNAL SWINGS
* CK high and low with Q high (7.9 and 8.9 ns) and with Q low (9.9 and 10.9 ns)
meas tran m1_v find swing_m at=7.9n
meas tran m2_v find swing_m at=8.9n
meas tran m3_v find swing_m at=9.9n
meas tran m4_v find swing_m at=10.9n
meas tran s1_v find swing_s at=7.9n
meas tran s2_v find swing_s at=8.9n
meas tran s3_v find swing_s at=9.9n
meas tran s4_v find swing_s at=10.9n
meas tran ck1_v find swing_ck at=7.9n
meas tran ck2_v find swing_ck at=8.9n

* CK PIN AND RESET SWITCH
meas tran pin_high_ua find pin_ua at=7.9n
meas tran pin_low_ua find pin_ua at=8.9n
meas tran rt_v find v(xdut.rt) at=7.9n
meas tran mtail_v find v(xdut.mtail) at=7.9n
meas tran divider_a find i(vdiv) at=7.9n
let divider_ua = 1e6 * divider_a

* OUTPUT FOLLOWERS
* Least VCE over the run, against the model's lower bound of 0.4 V.
let vce7 = v(xdut.mqc) - v(xdut.mq)
let vce8 = v(xdut.mqnc) - v(xdut.mqn)
let vce27 = v(xdut.qc) - v(q)
let vce28 = v(xdut.qnc) - v(qn)
meas tran vce7_min_v min vce7 from=1n to=14n
meas tran vce8_min_v min vce8 from=1n to=14n
meas tran vce27_min_v min vce27 from=1n to=14n
meas tran vce28_min_v min vce28 from=1n to=14n

* WORST VALUES
* Taken in pairs, so that a failed measure leaves the figure unset and the run fails.
let reset_1 = 0.5 * (reset_hold_q_v + reset_open_q_v + abs(reset_hold_q_v - reset_open_q_v))
let reset_2 = 0.5 * (reset_1 + reset_async_q_v + abs(reset_1 - reset_async_q_v))
let reset_q_max_v = 0.5 * (reset_2 + reset_late_q_v + abs(reset_2 - reset_late_q_v))
let one_q_min_v = 0.5 * (run1_q_v + run1_hold_q_v - abs(run1_q_v - run1_hold_q_v))
let zero_q_max_v = 0.5 * (run0_q_v + run0_hold_q_v + abs(run0_q_v - run0_hold_q_v))
let swing_1 = 0.5 * (m1_v + m2_v - abs(m1_v - m2_v))
let swing_2 = 0.5 * (swing_1 + m3_v - abs(swing_1 - m3_v))
let swing_3 = 0.5 * (swing_2 + m4_v - abs(swing_2 - m4_v))
let swing_4 = 0.5 * (swing_3 + s1_v - abs(swing_3 - s1_v))
let swing_5 = 0.5 * (swing_4 + s2_v - abs(swing_4 - s2_v))
let swing_6 = 0.5 * (swing_5 + s3_v - abs(swing_5 - s3_v))
let swing_7 = 0.5 * (swing_6 + s4_v - abs(swing_6 - s4_v))
let swing_8 = 0.5 * (swing_7 + ck1_v - abs(swing_7 - ck1_v))
let swing_min_v = 0.5 * (swing_8 + ck2_v - abs(swing_8 - ck2_v))
let supply_max_ma = 0.5 * (reset_supply_ma + run_supply_ma + abs(reset_supply_ma - run_supply_ma))
let pin_max_ua = 0.5 * (pin_high_ua + pin_low_ua + abs(pin_high_ua - pin_low_ua))
let vce_1 = 0.5 * (vce7_min_v + vce8_min_v - abs(vce7_min_v - vce8_min_v))
let vce_2 = 0.5 * (vce_1 + vce27_min_v - abs(vce_1 - vce27_min_v))
let follower_vce_min_v = 0.5 * (vce_2 + vce28_min_v - abs(vce_2 - vce28_min_v))
print reset_q_max_v
print one_q_min_v
print zero_q_max_v
print swing_min_v
print supply_max_ma
print pin_max_ua
print follower_vce_min_v
print divider_ua
.endc
.end
