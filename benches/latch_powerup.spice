CMLLAT_X1 power-up with VCC before VBIAS
.include ../cells/CMLLAT_X1/CMLLAT_X1.spice
.param vdd=3.465 vswing=0.35 ramp=1n bias_start=100n bias_ramp=1u vbias_end=0.64

* SUPPLIES
VCC VCC 0 pwl(0 0 {ramp} {vdd})
VEE VEE 0 0

* VBIAS
* Held at 0 V by a source, then raised over bias_ramp to about its settled value.
VBIAS VBIAS 0 pwl(0 0 {bias_start} 0 {bias_start + bias_ramp} {vbias_end})

* L1 DRIVERS
* Upstream followers with the cell's own pull-down, so that they too carry no current until VBIAS rises.
* One 9.18 um rppd has the resistance of the cell's three 2.875 um segments. D and CK are held high.
VDB VCC DB 0
VDNB VCC DNB {vswing}
VCKB VCC CKB 0
VCKNB VCC CKNB {vswing}
XQD VCC DB D VEE npn13G2 Nx=1
XQDN VCC DNB DN VEE npn13G2 Nx=1
XQCK VCC CKB CK VEE npn13G2 Nx=1
XQCKN VCC CKNB CKN VEE npn13G2 Nx=1
XRD D SD VEE rppd w=0.5e-6 l=9.18e-6 m=1 b=0
XRDN DN SDN VEE rppd w=0.5e-6 l=9.18e-6 m=1 b=0
XRCK CK SDCK VEE rppd w=0.5e-6 l=9.18e-6 m=1 b=0
XRCKN CKN SDCKN VEE rppd w=0.5e-6 l=9.18e-6 m=1 b=0
XMD SD VBIAS VEE VEE sg13_lv_nmos w=12e-6 l=1e-6 ng=6 m=1
XMDN SDN VBIAS VEE VEE sg13_lv_nmos w=12e-6 l=1e-6 ng=6 m=1
XMCK SDCK VBIAS VEE VEE sg13_lv_nmos w=12e-6 l=1e-6 ng=6 m=1
XMCKN SDCKN VBIAS VEE VEE sg13_lv_nmos w=12e-6 l=1e-6 ng=6 m=1

XDUT D DN CK CKN Q QN VCC VEE VBIAS CMLLAT_X1

.option method=gear reltol=1e-4 chgtol=1e-16

.control
tran 20p 1.2u 0 1n
let vbias_v = v(vbias)

* XM1 TAIL
let vds = v(xdut.tail) - v(vee)
let vgd = abs(v(vbias) - v(xdut.tail))
let vgs = v(vbias) - v(vee)
meas tran xm1_vds_max_v max vds
meas tran xm1_vgd_max_v max vgd
meas tran xm1_vgs_max_v max vgs
let over = 1e9 * (vds gt 1.65)
meas tran xm1_vds_over_ns integ over
meas tran xm1_vds_end_v find vds at=1.2u

* XM7 Q PULL-DOWN
let vds = v(xdut.sq) - v(vee)
let vgd = abs(v(vbias) - v(xdut.sq))
meas tran xm7_vds_max_v max vds
meas tran xm7_vgd_max_v max vgd
meas tran xm7_vgs_max_v max vgs
let over = 1e9 * (vds gt 1.65)
meas tran xm7_vds_over_ns integ over
meas tran xm7_vds_end_v find vds at=1.2u

* XM8 QN PULL-DOWN
let vds = v(xdut.sqn) - v(vee)
let vgd = abs(v(vbias) - v(xdut.sqn))
meas tran xm8_vds_max_v max vds
meas tran xm8_vgd_max_v max vgd
meas tran xm8_vgs_max_v max vgs
let over = 1e9 * (vds gt 1.65)
meas tran xm8_vds_over_ns integ over
meas tran xm8_vds_end_v find vds at=1.2u

* XM9 CKL PULL-DOWN
let vds = v(xdut.sck) - v(vee)
let vgd = abs(v(vbias) - v(xdut.sck))
meas tran xm9_vds_max_v max vds
meas tran xm9_vgd_max_v max vgd
meas tran xm9_vgs_max_v max vgs
let over = 1e9 * (vds gt 1.65)
meas tran xm9_vds_over_ns integ over
meas tran xm9_vds_end_v find vds at=1.2u

* XM10 CKLN PULL-DOWN
let vds = v(xdut.sckn) - v(vee)
let vgd = abs(v(vbias) - v(xdut.sckn))
meas tran xm10_vds_max_v max vds
meas tran xm10_vgd_max_v max vgd
meas tran xm10_vgs_max_v max vgs
let over = 1e9 * (vds gt 1.65)
meas tran xm10_vds_over_ns integ over
meas tran xm10_vds_end_v find vds at=1.2u

* VBIAS
meas tran vbias_end_v find vbias_v at=1.2u

* WORST SOURCE
compose all_mos values xm1_vds_max_v xm1_vgd_max_v xm1_vgs_max_v xm7_vds_max_v xm7_vgd_max_v xm7_vgs_max_v xm8_vds_max_v xm8_vgd_max_v xm8_vgs_max_v xm9_vds_max_v xm9_vgd_max_v xm9_vgs_max_v xm10_vds_max_v xm10_vgd_max_v xm10_vgs_max_v
let mos_max_v = vecmax(all_mos)
print mos_max_v
.endc
.end
