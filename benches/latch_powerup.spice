CMLLAT_X1 power-up with VCC before VBIAS
.include ../cells/CMLLAT_X1/CMLLAT_X1.spice
.param vdd=3.465 vswing=0.35 ramp=1n bias_start=110n bias_ramp=1u vbias_end=0.64

* SUPPLIES
VCC VCC 0 pwl(0 0 {ramp} {vdd})
VEE VEE 0 0

* VBIAS
* Held at 0 V by a source for over 100 ns after the ramp, then raised over bias_ramp to about its settled value.
VBIAS VBIAS 0 pwl(0 0 {bias_start} 0 {bias_start + bias_ramp} {vbias_end})

.include rppd_drivers.spice

XDUT D DN CK CKN Q QN VCC VEE VBIAS CMLLAT_X1

.option method=gear reltol=1e-4 chgtol=1e-16

.control
tran 20p 1.2u 0 1n

* XM1 TAIL
* Drain TAIL, gate VBIAS, source and body VEE.
let vgs = abs(v(vbias) - v(vee))
let vgd = abs(v(vbias) - v(xdut.tail))
let vds = abs(v(xdut.tail) - v(vee))
let vgb = abs(v(vbias) - v(vee))
meas tran xm1_vgs_max_v max vgs
meas tran xm1_vgd_max_v max vgd
meas tran xm1_vds_max_v max vds
meas tran xm1_vgb_max_v max vgb
let over = 1e9 * (vds gt 1.65)
meas tran xm1_vds_over_ns integ over
meas tran xm1_vds_unbiased_v find vds at=100n
meas tran vbias_unbiased_v find v(vbias) at=100n

* STATE ONCE BIASED
meas tran vbias_end_v find v(vbias) at=1.2u
let q_diff = v(q) - v(qn)
meas tran q_end_v find q_diff at=1.2u

* WORST TERMINAL PAIR
* Taken in pairs at every time point, so that a missing probe leaves the figure unset and the run fails.
let worst_1 = 0.5 * (vgs + vgd + abs(vgs - vgd))
let worst_2 = 0.5 * (worst_1 + vds + abs(worst_1 - vds))
let worst = 0.5 * (worst_2 + vgb + abs(worst_2 - vgb))
meas tran mos_max_v max worst
.endc
.end
