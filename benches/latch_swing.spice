CMLLAT_X1 swing and tail headroom against the digital-operation swing
.include ../cells/CMLLAT_X1/CMLLAT_X1.spice
.include ../cells/BIASREF_X1/BIASREF_X1.spice
.param vdd=3.3 vee_drop=0 vswing=0.35 ifollow=0.3m vdig=0.143
.csparam vdig={vdig}
* vdig is the digital-operation swing, 143 mV from the first current-switch sweep at -40 C and 1 mA. At the cells' own
* tail the V_dig bench gives 130 to 132 mV (doc/v_dig.md), so 143 mV is the stricter bound.

* SUPPLIES
VCC VCC 0 {vdd}
VEE VEE 0 {vee_drop}

* VBIAS
* The bias cell sits on the undropped VEE, so the VEE drop of the cold rows is the far cell's alone.
XBIAS VBIAS VCC 0 BIASREF_X1

* L1 DRIVERS
* The latch settles in four states. D high passes the open latch and is held after CK and then D fall, and D low
* passes and is held in the same way.
VDB VCC DB pwl(0 0 14n 0 14.2n {vswing} 34n {vswing} 34.2n 0)
VDNB VCC DNB pwl(0 {vswing} 14n {vswing} 14.2n 0 34n 0 34.2n {vswing})
VCKB VCC CKB pwl(0 0 10n 0 10.2n {vswing} 20n {vswing} 20.2n 0 30n 0 30.2n {vswing})
VCKNB VCC CKNB pwl(0 {vswing} 10n {vswing} 10.2n 0 20n 0 20.2n {vswing} 30n {vswing} 30.2n 0)
XQD VCC DB D VEE npn13G2 Nx=1
XQDN VCC DNB DN VEE npn13G2 Nx=1
XQCK VCC CKB CK VEE npn13G2 Nx=1
XQCKN VCC CKNB CKN VEE npn13G2 Nx=1
ID D VEE {ifollow}
IDN DN VEE {ifollow}
ICK CK VEE {ifollow}
ICKN CKN VEE {ifollow}

* The cell's VCC pin is fed through its own 0 V source, which reads its supply current.
VSUPPLY VCC VCCD 0
XDUT D DN CK CKN Q QN VCCD VEE VBIAS CMLLAT_X1

* TAIL SOURCE TWIN
* A copy of XM1 on the same VBIAS. Its drain stays at 0.8 V while the latch settles, then falls slowly from 1.5 V
* to 0.1 V, so that its current can be read at the tail's own drain voltage.
VTWIN TWIN VEE pwl(0 0.8 40n 0.8 41n 1.5 240n 0.1)
XMTWIN TWIN VBIAS VEE VEE sg13_lv_nmos w=16e-6 l=1e-6 ng=8 m=1

.option method=gear reltol=1e-4 chgtol=1e-16

.control
save all @q.xdut.xq5.qnpn13g2[ie] @q.xdut.xq6.qnpn13g2[ie]
tran 50p 240n
let tail_ma = -1000 * (@q.xdut.xq5.qnpn13g2[ie] + @q.xdut.xq6.qnpn13g2[ie])
let supply_ma = 1000 * i(vsupply)
let swing_x = abs(v(xdut.x) - v(xdut.xn))
let swing_q = abs(v(q) - v(qn))
let swing_ckl = abs(v(xdut.ckl) - v(xdut.ckln))
let tail_vds = v(xdut.tail) - v(vee)
let q_diff = v(q) - v(qn)

* D HIGH
meas tran d1_swing_x_v find swing_x at=9n
meas tran d1_swing_q_v find swing_q at=9n
meas tran d1_swing_ckl_v find swing_ckl at=9n
meas tran d1_tail_vds_v find tail_vds at=9n
meas tran d1_q_diff_v find q_diff at=9n
meas tran d1_tail_ma find tail_ma at=9n
meas tran d1_supply_ma find supply_ma at=9n

* HOLD HIGH
meas tran hold1_swing_x_v find swing_x at=19.5n
meas tran hold1_swing_q_v find swing_q at=19.5n
meas tran hold1_swing_ckl_v find swing_ckl at=19.5n
meas tran hold1_tail_vds_v find tail_vds at=19.5n
meas tran hold1_q_diff_v find q_diff at=19.5n
meas tran hold1_tail_ma find tail_ma at=19.5n
meas tran hold1_supply_ma find supply_ma at=19.5n

* D LOW
meas tran d0_swing_x_v find swing_x at=29.5n
meas tran d0_swing_q_v find swing_q at=29.5n
meas tran d0_swing_ckl_v find swing_ckl at=29.5n
meas tran d0_tail_vds_v find tail_vds at=29.5n
meas tran d0_q_diff_v find q_diff at=29.5n
meas tran d0_tail_ma find tail_ma at=29.5n
meas tran d0_supply_ma find supply_ma at=29.5n

* HOLD LOW
meas tran hold0_swing_x_v find swing_x at=39.5n
meas tran hold0_swing_q_v find swing_q at=39.5n
meas tran hold0_swing_ckl_v find swing_ckl at=39.5n
meas tran hold0_tail_vds_v find tail_vds at=39.5n
meas tran hold0_q_diff_v find q_diff at=39.5n
meas tran hold0_tail_ma find tail_ma at=39.5n
meas tran hold0_supply_ma find supply_ma at=39.5n

* WORST STATE
* Taken in pairs, so that a failed measure leaves the figure unset and the run fails.
let swing_x_min_v_1 = 0.5 * (d1_swing_x_v + hold1_swing_x_v - abs(d1_swing_x_v - hold1_swing_x_v))
let swing_x_min_v_2 = 0.5 * (swing_x_min_v_1 + d0_swing_x_v - abs(swing_x_min_v_1 - d0_swing_x_v))
let swing_x_min_v = 0.5 * (swing_x_min_v_2 + hold0_swing_x_v - abs(swing_x_min_v_2 - hold0_swing_x_v))
let swing_q_min_v_1 = 0.5 * (d1_swing_q_v + hold1_swing_q_v - abs(d1_swing_q_v - hold1_swing_q_v))
let swing_q_min_v_2 = 0.5 * (swing_q_min_v_1 + d0_swing_q_v - abs(swing_q_min_v_1 - d0_swing_q_v))
let swing_q_min_v = 0.5 * (swing_q_min_v_2 + hold0_swing_q_v - abs(swing_q_min_v_2 - hold0_swing_q_v))
let swing_ckl_min_v_1 = 0.5 * (d1_swing_ckl_v + hold1_swing_ckl_v - abs(d1_swing_ckl_v - hold1_swing_ckl_v))
let swing_ckl_min_v_2 = 0.5 * (swing_ckl_min_v_1 + d0_swing_ckl_v - abs(swing_ckl_min_v_1 - d0_swing_ckl_v))
let swing_ckl_min_v = 0.5 * (swing_ckl_min_v_2 + hold0_swing_ckl_v - abs(swing_ckl_min_v_2 - hold0_swing_ckl_v))
let tail_vds_min_v_1 = 0.5 * (d1_tail_vds_v + hold1_tail_vds_v - abs(d1_tail_vds_v - hold1_tail_vds_v))
let tail_vds_min_v_2 = 0.5 * (tail_vds_min_v_1 + d0_tail_vds_v - abs(tail_vds_min_v_1 - d0_tail_vds_v))
let tail_vds_min_v = 0.5 * (tail_vds_min_v_2 + hold0_tail_vds_v - abs(tail_vds_min_v_2 - hold0_tail_vds_v))
let swing_x_margin_v = swing_x_min_v - vdig
print swing_x_min_v swing_q_min_v swing_ckl_min_v tail_vds_min_v swing_x_margin_v

* TAIL CURRENT AGAINST DRAIN VOLTAGE
let twin_ma = -1000 * i(vtwin)
meas tran twin_at_0v8_ma find twin_ma at=39n
meas tran twin_at_vds_ma find twin_ma when v(twin)=$&tail_vds_min_v fall=1
let twin_change_pct = 100 * (twin_at_vds_ma / twin_at_0v8_ma - 1)
print twin_change_pct
.endc
.end
