CMLDFFR_X1 reset, capture and operating point
.include ../cells/CMLDFFR_X1/CMLDFFR_X1.spice
.include ../cells/BIASREF_X1/BIASREF_X1.spice
.param vdd=3.3 vswing=0.35 ifollow=0.3m

* SUPPLIES
VCC VCC 0 {vdd}
VEE VEE 0 0
XBIAS VBIAS VCC 0 BIASREF_X1

* L1 DRIVERS
* Followers at 0.3 mA whose bases sit at VCC or one swing below it. CK has a 2 ns period, rising at 1, 3, 5, ... ns.
* R is high until 5.3 ns and again from 11.3 ns, while CK is high; D is high except from 7.5 to 9.5 ns.
VDB VCC DB pwl(0 0 7.5n 0 7.55n {vswing} 9.5n {vswing} 9.55n 0)
VDNB VCC DNB pwl(0 {vswing} 7.5n {vswing} 7.55n 0 9.5n 0 9.55n {vswing})
VCKB VCC CKB pulse({vswing} 0 1n 50p 50p 0.95n 2n)
VCKNB VCC CKNB pulse(0 {vswing} 1n 50p 50p 0.95n 2n)
VRB VCC RB pwl(0 0 5.3n 0 5.35n {vswing} 11.3n {vswing} 11.35n 0)
VRNB VCC RNB pwl(0 {vswing} 5.3n {vswing} 5.35n 0 11.3n 0 11.35n {vswing})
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

.option method=gear reltol=1e-4 chgtol=1e-16

VSUPPLY VCC VCCD 0
XDUT D DN CK CKN R RN Q QN VCCD VEE VBIAS CMLDFFR_X1

.control
save all
tran 10p 13n
let q_v = v(q) - v(qn)
let mq_v = v(xdut.mq) - v(xdut.mqn)
let supply_ma = 1000 * i(vsupply)
meas tran reset_q_v find q_v at=4.9n
meas tran reset_mq_lo_v find mq_v at=3.9n
meas tran reset_mq_hi_v find mq_v at=4.9n
meas tran run_q1_v find q_v at=7.9n
meas tran run_q0_v find q_v at=9.9n
meas tran run_q1b_v find q_v at=11.2n
meas tran reset2_q_v find q_v at=12.9n
meas tran reset_supply_ma find supply_ma at=12.9n
meas tran run_supply_ma find supply_ma at=7.9n
meas tran re_v find v(xdut.re) at=4.9n
meas tran rs_v find v(xdut.rs) at=4.9n
meas tran rt_v find v(xdut.rt) at=4.9n
meas tran rb_v find v(xdut.rb) at=4.9n
meas tran rc_v find v(xdut.rc) at=7.9n
meas tran re_run_v find v(xdut.re) at=7.9n
meas tran mx_reset_v find v(xdut.mx) at=4.9n
meas tran sx_reset_v find v(xdut.sx) at=4.9n
meas tran rt_run_v find v(xdut.rt) at=7.9n
meas tran mtail_v find v(xdut.mtail) at=7.9n
.endc
.end
