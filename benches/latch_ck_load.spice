CMLLAT_X1 clock pin load with one follower driving ten CK inputs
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
* One follower at 0.3 mA drives the CK pins of all ten latches, and an unloaded twin gives its level without load.
VDB VCC DB 0
VDNB VCC DNB {vswing}
VCKB VCC CKB pwl(0 0 10n 0 10.2n {vswing})
VCKNB VCC CKNB pwl(0 {vswing} 10n {vswing} 10.2n 0)
XQD VCC DB D VEE npn13G2 Nx=1
XQDN VCC DNB DN VEE npn13G2 Nx=1
XQCK VCC CKB CK VEE npn13G2 Nx=1
XQCKN VCC CKNB CKN VEE npn13G2 Nx=1
XQTWIN VCC CKB CKTWIN VEE npn13G2 Nx=1
ID D VEE {ifollow}
IDN DN VEE {ifollow}
ICK CK VEE {ifollow}
ICKN CKN VEE {ifollow}
ITWIN CKTWIN VEE {ifollow}

* TEN LATCHES
* Each CK pin is fed through its own 0 V source, which reads the pin's current.
VPIN1 CK CK_1 0
XDUT1 D DN CK_1 CKN Q_1 QN_1 VCC VEE VBIAS CMLLAT_X1
VPIN2 CK CK_2 0
XDUT2 D DN CK_2 CKN Q_2 QN_2 VCC VEE VBIAS CMLLAT_X1
VPIN3 CK CK_3 0
XDUT3 D DN CK_3 CKN Q_3 QN_3 VCC VEE VBIAS CMLLAT_X1
VPIN4 CK CK_4 0
XDUT4 D DN CK_4 CKN Q_4 QN_4 VCC VEE VBIAS CMLLAT_X1
VPIN5 CK CK_5 0
XDUT5 D DN CK_5 CKN Q_5 QN_5 VCC VEE VBIAS CMLLAT_X1
VPIN6 CK CK_6 0
XDUT6 D DN CK_6 CKN Q_6 QN_6 VCC VEE VBIAS CMLLAT_X1
VPIN7 CK CK_7 0
XDUT7 D DN CK_7 CKN Q_7 QN_7 VCC VEE VBIAS CMLLAT_X1
VPIN8 CK CK_8 0
XDUT8 D DN CK_8 CKN Q_8 QN_8 VCC VEE VBIAS CMLLAT_X1
VPIN9 CK CK_9 0
XDUT9 D DN CK_9 CKN Q_9 QN_9 VCC VEE VBIAS CMLLAT_X1
VPIN10 CK CK_10 0
XDUT10 D DN CK_10 CKN Q_10 QN_10 VCC VEE VBIAS CMLLAT_X1

.option method=gear reltol=1e-4 chgtol=1e-16

.control
save all @q.xdut1.xq9.qnpn13g2[ic]
tran 50p 20n
let pin_ua = 1e6 * i(vpin1)
let total_ua = 1e6 * (i(vpin1) + i(vpin2) + i(vpin3) + i(vpin4) + i(vpin5) + i(vpin6) + i(vpin7) + i(vpin8) + i(vpin9) + i(vpin10))
let q9_ic_ma = 1000 * @q.xdut1.xq9.qnpn13g2[ic]
let drop_mv = 1000 * (v(cktwin) - v(ck))

* CK HIGH
meas tran ckhigh_pin_ua find pin_ua at=9n
meas tran ckhigh_total_ua find total_ua at=9n
meas tran ckhigh_q9_ic_ma find q9_ic_ma at=9n
meas tran ckhigh_drop_mv find drop_mv at=9n
meas tran ckhigh_ck_v find v(ck) at=9n

* CK LOW
meas tran cklow_pin_ua find pin_ua at=19.5n
meas tran cklow_total_ua find total_ua at=19.5n
meas tran cklow_q9_ic_ma find q9_ic_ma at=19.5n
meas tran cklow_drop_mv find drop_mv at=19.5n
meas tran cklow_ck_v find v(ck) at=19.5n

* WORST STATE
* Taken in pairs, so that a failed measure leaves the figure unset and the run fails.
let ckhigh_pin_abs_ua = abs(ckhigh_pin_ua)
let cklow_pin_abs_ua = abs(cklow_pin_ua)
let pin_max_ua = 0.5 * (ckhigh_pin_abs_ua + cklow_pin_abs_ua + abs(ckhigh_pin_abs_ua - cklow_pin_abs_ua))
print pin_max_ua
.endc
.end
