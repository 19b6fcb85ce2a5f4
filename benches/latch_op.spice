CMLLAT_X1 operating point with CK held high and held low
.include ../cells/CMLLAT_X1/CMLLAT_X1.spice
.include ../cells/BIASREF_X1/BIASREF_X1.spice
.param vdd=3.3 vee_drop=0 vswing=0.35 ifollow=0.3m

* SUPPLIES
VCC VCC 0 {vdd}
VEE VEE 0 {vee_drop}

* VBIAS
* The bias cell sits on the undropped VEE, so the VEE drop of the cold rows is the far cell's alone.
XBIAS VBIAS VCC 0 BIASREF_X1

* L1 DRIVERS
* Each input is an npn13G2 follower at 0.3 mA whose base sits at VCC or one swing below it, as a CML output does.
* D is high while CK is high, and falls at 14 ns, after CK has fallen at 10 ns, so the second state is a hold.
VDB VCC DB pwl(0 0 14n 0 14.2n {vswing})
VDNB VCC DNB pwl(0 {vswing} 14n {vswing} 14.2n 0)
VCKB VCC CKB pwl(0 0 10n 0 10.2n {vswing})
VCKNB VCC CKNB pwl(0 {vswing} 10n {vswing} 10.2n 0)
XQD VCC DB D VEE npn13G2 Nx=1
XQDN VCC DNB DN VEE npn13G2 Nx=1
XQCK VCC CKB CK VEE npn13G2 Nx=1
XQCKN VCC CKNB CKN VEE npn13G2 Nx=1
ID D VEE {ifollow}
IDN DN VEE {ifollow}
ICK CK VEE {ifollow}
ICKN CKN VEE {ifollow}

.option method=gear reltol=1e-4 chgtol=1e-16

* The cell's VCC pin is fed through its own 0 V source, which reads its supply current.
VSUPPLY VCC VCCD 0
XDUT D DN CK CKN Q QN VCCD VEE VBIAS CMLLAT_X1

.control
save all @q.xdut.xq5.qnpn13g2[ie] @q.xdut.xq6.qnpn13g2[ie] @q.xdut.xq7.qnpn13g2[ie] @q.xdut.xq8.qnpn13g2[ie] @q.xdut.xq9.qnpn13g2[ie] @q.xdut.xq10.qnpn13g2[ie]
tran 20p 20n
let tail_ma = -1000 * (@q.xdut.xq5.qnpn13g2[ie] + @q.xdut.xq6.qnpn13g2[ie])
let tail_vds_v = v(xdut.tail) - v(vee)
let vce_q9_v = v(xdut.cc) - v(xdut.ckl)
let vce_q10_v = v(xdut.cc) - v(xdut.ckln)
let swing_x_v = abs(v(xdut.x) - v(xdut.xn))
let swing_q_v = abs(v(q) - v(qn))
let swing_ckl_v = abs(v(xdut.ckl) - v(xdut.ckln))
let q7_ma = -1000 * @q.xdut.xq7.qnpn13g2[ie]
let q8_ma = -1000 * @q.xdut.xq8.qnpn13g2[ie]
let q9_ma = -1000 * @q.xdut.xq9.qnpn13g2[ie]
let q10_ma = -1000 * @q.xdut.xq10.qnpn13g2[ie]
let q_v = v(q) - v(qn)

* CK HIGH
meas tran ckhigh_ckl_v find v(xdut.ckl) at=9n
meas tran ckhigh_ckln_v find v(xdut.ckln) at=9n
meas tran ckhigh_tail_v find v(xdut.tail) at=9n
meas tran ckhigh_vce_q9_v find vce_q9_v at=9n
meas tran ckhigh_vce_q10_v find vce_q10_v at=9n
meas tran ckhigh_tail_vds_v find tail_vds_v at=9n
meas tran ckhigh_tail_ma find tail_ma at=9n
meas tran ckhigh_swing_x_v find swing_x_v at=9n
meas tran ckhigh_swing_q_v find swing_q_v at=9n
meas tran ckhigh_swing_ckl_v find swing_ckl_v at=9n
meas tran ckhigh_q7_ma find q7_ma at=9n
meas tran ckhigh_q8_ma find q8_ma at=9n
meas tran ckhigh_q9_ma find q9_ma at=9n
meas tran ckhigh_q10_ma find q10_ma at=9n
meas tran ckhigh_q_v find q_v at=9n

* CK LOW
meas tran cklow_ckl_v find v(xdut.ckl) at=19.5n
meas tran cklow_ckln_v find v(xdut.ckln) at=19.5n
meas tran cklow_tail_v find v(xdut.tail) at=19.5n
meas tran cklow_vce_q9_v find vce_q9_v at=19.5n
meas tran cklow_vce_q10_v find vce_q10_v at=19.5n
meas tran cklow_tail_vds_v find tail_vds_v at=19.5n
meas tran cklow_tail_ma find tail_ma at=19.5n
meas tran cklow_swing_x_v find swing_x_v at=19.5n
meas tran cklow_swing_q_v find swing_q_v at=19.5n
meas tran cklow_swing_ckl_v find swing_ckl_v at=19.5n
meas tran cklow_q7_ma find q7_ma at=19.5n
meas tran cklow_q8_ma find q8_ma at=19.5n
meas tran cklow_q9_ma find q9_ma at=19.5n
meas tran cklow_q10_ma find q10_ma at=19.5n
meas tran cklow_q_v find q_v at=19.5n

* SUPPLY CURRENT
let supply_ma = 1000 * i(vsupply)
meas tran ckhigh_supply_ma find supply_ma at=9n
meas tran cklow_supply_ma find supply_ma at=19.5n

* WORST STATE
* Taken in pairs, so that a failed measure leaves the figure unset and the run fails.
let shift_vce_max_v_1 = 0.5 * (ckhigh_vce_q9_v + ckhigh_vce_q10_v + abs(ckhigh_vce_q9_v - ckhigh_vce_q10_v))
let shift_vce_max_v_2 = 0.5 * (shift_vce_max_v_1 + cklow_vce_q9_v + abs(shift_vce_max_v_1 - cklow_vce_q9_v))
let shift_vce_max_v = 0.5 * (shift_vce_max_v_2 + cklow_vce_q10_v + abs(shift_vce_max_v_2 - cklow_vce_q10_v))
let shift_vce_min_v_1 = 0.5 * (ckhigh_vce_q9_v + ckhigh_vce_q10_v - abs(ckhigh_vce_q9_v - ckhigh_vce_q10_v))
let shift_vce_min_v_2 = 0.5 * (shift_vce_min_v_1 + cklow_vce_q9_v - abs(shift_vce_min_v_1 - cklow_vce_q9_v))
let shift_vce_min_v = 0.5 * (shift_vce_min_v_2 + cklow_vce_q10_v - abs(shift_vce_min_v_2 - cklow_vce_q10_v))
print shift_vce_max_v shift_vce_min_v
.endc
.end
