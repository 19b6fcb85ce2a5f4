BIASREF_X1 power-up with its VBIAS held at 0 V
.include ../cells/BIASREF_X1/BIASREF_X1.spice
.param vdd=3.465 ramp=1n release=101n

* SUPPLIES
VCC VCC 0 pwl(0 0 {ramp} {vdd})
VEE VEE 0 0

* VBIAS HELD
* A switch shorts VBIAS to VEE for 100 ns after the ramp, as a slow row of decoupling would hold it, then lets go.
VHOLD HOLD 0 pwl(0 1 {release - 1n} 1 {release} 0)
SHOLD VBIAS VEE HOLD 0 hold_switch
.model hold_switch sw vt=0.5 vh=0.1 ron=1 roff=1e12

* FANOUT
* Ten CMLLAT_X1 tail sources with their drains at a settled tail voltage.
XLOAD TAILS VBIAS VEE VEE sg13_lv_nmos w=16e-6 l=1e-6 ng=8 m=10
VTAILS TAILS 0 0.85

XDUT VBIAS VCC VEE BIASREF_X1

.option method=gear reltol=1e-4 chgtol=1e-16

.control
tran 20p 400n 0 0.5n

* MOS TERMINAL PAIRS
* Every pair of XM1 to XM9 that is not shorted in the schematic (XM7 sits on T1)
let vcc_pa = abs(v(vcc) - v(xdut.pa))
let pa_pb = abs(v(xdut.pa) - v(xdut.pb))
let vcc_pb = abs(v(vcc) - v(xdut.pb))
let vcc_zf = abs(v(vcc) - v(xdut.zf))
let zf_z = abs(v(xdut.zf) - v(xdut.z))
let vcc_z = abs(v(vcc) - v(xdut.z))
let t1_z = abs(v(xdut.t1) - v(xdut.z))
let vbias_vee = abs(v(vbias) - v(vee))
let vbias_d = abs(v(vbias) - v(xdut.d))
let d_vee = abs(v(xdut.d) - v(vee))
meas tran vcc_pa_max_v max vcc_pa
meas tran pa_pb_max_v max pa_pb
meas tran vcc_pb_max_v max vcc_pb
meas tran vcc_zf_max_v max vcc_zf
meas tran zf_z_max_v max zf_z
meas tran vcc_z_max_v max vcc_z
meas tran t1_z_max_v max t1_z
meas tran vbias_vee_max_v max vbias_vee
meas tran vbias_d_max_v max vbias_d
meas tran d_vee_max_v max d_vee

* CURRENT-FED BASES
let vce_xq5 = v(xdut.zf) - v(xdut.f)
let vce_xq10 = v(xdut.kd) - v(xdut.ke)
meas tran vce_xq5_max_v max vce_xq5
meas tran vce_xq10_max_v max vce_xq10

* STATE ONCE RELEASED
meas tran vbias_end_v find v(vbias) at=400n

* WORST VALUES
* Taken in pairs, so that a failed measure leaves the figure unset and the run fails.
let mos_1 = 0.5 * (vcc_pa_max_v + pa_pb_max_v + abs(vcc_pa_max_v - pa_pb_max_v))
let mos_2 = 0.5 * (mos_1 + vcc_pb_max_v + abs(mos_1 - vcc_pb_max_v))
let mos_3 = 0.5 * (mos_2 + vcc_zf_max_v + abs(mos_2 - vcc_zf_max_v))
let mos_4 = 0.5 * (mos_3 + zf_z_max_v + abs(mos_3 - zf_z_max_v))
let mos_5 = 0.5 * (mos_4 + vcc_z_max_v + abs(mos_4 - vcc_z_max_v))
let mos_6 = 0.5 * (mos_5 + vbias_vee_max_v + abs(mos_5 - vbias_vee_max_v))
let mos_7 = 0.5 * (mos_6 + vbias_d_max_v + abs(mos_6 - vbias_d_max_v))
let mos_8 = 0.5 * (mos_7 + d_vee_max_v + abs(mos_7 - d_vee_max_v))
let mos_max_v = 0.5 * (mos_8 + t1_z_max_v + abs(mos_8 - t1_z_max_v))
let vce_current_fed_max_v = 0.5 * (vce_xq5_max_v + vce_xq10_max_v + abs(vce_xq5_max_v - vce_xq10_max_v))
print mos_max_v
print vce_current_fed_max_v
.endc
.end
