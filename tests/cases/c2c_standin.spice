* A stand-in CML2CMOS_X1 whose inner nodes are set by sources, so that a bench's figures are known beforehand.
.param g_high=0.9 g_low=0.7 source_v=0.3 k_v=0.6 ct_peak=1.2 ct_end=0.66 y_stuck=0 y_tau=100p

.subckt CML2CMOS_X1 A AN Y VCC VEE VBIAS VDD

* SWITCH AND FOLLOWERS
VC c VEE 3.3
VCN cn VEE 2.8
VE e VEE 1.6
VCB cb VEE 1.65
VCE ce VEE 0.8
VCT ct VEE pwl(0 0 1n {ct_peak} 200n {ct_peak} 300n {ct_end})
VF f VEE 2.45
VFN fn VEE 1.95

* CMOS STAGE
* G is high while A is above AN. Y follows A through an RC of y_tau, unless y_stuck holds it high.
BG g VEE V = v(A) > v(AN) ? {g_high} : {g_low}
BGN gn VEE V = v(A) > v(AN) ? {g_low} : {g_high}
VS s VEE {source_v}
VDP dp VEE 0.6
VDN dn VEE 0.6
VK k VEE {k_v}
VO o VEE 0.5
VON on VEE 0.5
BYR yr VEE V = v(A) > v(AN) ? 1 : 0
RY yr yd 1k
CY yd VEE {y_tau / 1k}
BY Y VEE V = v(VDD) * ({y_stuck} > 0 ? 1 : v(yd))
.ends
