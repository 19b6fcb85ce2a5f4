CMLLAT_X1 operating point with CK held high and held low
.include ../cells/CMLLAT_X1/CMLLAT_X1.spice
.include vbias_fixture.spice
.param vdd=3.3 vee_drop=0 vswing=0.35 ifollow=0.3m

* SUPPLIES
VCC VCC 0 {vdd}
VEE VEE 0 {vee_drop}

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

XDUT D DN CK CKN Q QN VCC VEE VBIAS CMLLAT_X1

.control
save all @q.xdut.xq5.qnpn13g2[ie] @q.xdut.xq6.qnpn13g2[ie]
tran 20p 20n
let tail_ma = -1000 * (@q.xdut.xq5.qnpn13g2[ie] + @q.xdut.xq6.qnpn13g2[ie])
let tail_vds_v = v(xdut.tail) - v(vee)
let vce_q9_v = v(xdut.cc9) - v(xdut.ckl)
let vce_q10_v = v(xdut.cc10) - v(xdut.ckln)
let swing_x_v = abs(v(xdut.x) - v(xdut.xn))
let swing_q_v = abs(v(q) - v(qn))
let vds_m7_v = v(xdut.sq) - v(vee)
let vds_m8_v = v(xdut.sqn) - v(vee)
let vds_m9_v = v(xdut.sck) - v(vee)
let vds_m10_v = v(xdut.sckn) - v(vee)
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
meas tran ckhigh_vds_m7_v find vds_m7_v at=9n
meas tran ckhigh_vds_m8_v find vds_m8_v at=9n
meas tran ckhigh_vds_m9_v find vds_m9_v at=9n
meas tran ckhigh_vds_m10_v find vds_m10_v at=9n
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
meas tran cklow_vds_m7_v find vds_m7_v at=19.5n
meas tran cklow_vds_m8_v find vds_m8_v at=19.5n
meas tran cklow_vds_m9_v find vds_m9_v at=19.5n
meas tran cklow_vds_m10_v find vds_m10_v at=19.5n
meas tran cklow_q_v find q_v at=19.5n

* WORST STATE
compose all_shift_vce values ckhigh_vce_q9_v ckhigh_vce_q10_v cklow_vce_q9_v cklow_vce_q10_v
let shift_vce_max_v = vecmax(all_shift_vce)
print shift_vce_max_v
.endc
.end
