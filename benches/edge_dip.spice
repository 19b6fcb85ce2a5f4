CMLLAT_X1 and CMLDFFR_X1 output swing through the clock edges with D held
.include ../cells/CMLLAT_X1/CMLLAT_X1.spice
.include ../cells/CMLDFFR_X1/CMLDFFR_X1.spice
.include ../cells/BIASREF_X1/BIASREF_X1.spice
.param vdd=3.3 vswing=0.35 period=250p edge=20p ck_delay=100p d_change=2.4125n

* SUPPLIES
VCC VCC 0 {vdd}
VEE VEE 0 0

* VBIAS
XBIAS VBIAS VCC VEE BIASREF_X1

* L1 DRIVERS
* A 4 GHz clock whose pins cross falling at 110 ps and rising at 235 ps, then every 250 ps. D is high until it
* falls halfway between the crossings at 2.36 and 2.485 ns, and low to the end. The post script judges the edges
* from 1 ns after the start or the change of D, and eight to eleven of them remain in either state. R stays low.
VDB VCC DB pwl(0 0 {d_change} 0 {d_change + edge} {vswing})
VDNB VCC DNB pwl(0 {vswing} {d_change} {vswing} {d_change + edge} 0)
VCKB VCC CKB pulse(0 {vswing} {ck_delay} {edge} {edge} {period / 2 - edge} {period})
VCKNB VCC CKNB pulse({vswing} 0 {ck_delay} {edge} {edge} {period / 2 - edge} {period})
VRB VCC RB {vswing}
VRNB VCC RNB 0

* Every input of either cell has its own npn13G2 follower pulled down by 13.5 um rppd, as the cells' own are.
XQD1 VCC DB D1 VEE npn13G2 Nx=1
XQDN1 VCC DNB DN1 VEE npn13G2 Nx=1
XQCK1 VCC CKB CK1 VEE npn13G2 Nx=1
XQCKN1 VCC CKNB CKN1 VEE npn13G2 Nx=1
XRD1 D1 VEE VEE rppd w=0.5e-6 l=13.5e-6 m=1 b=0
XRDN1 DN1 VEE VEE rppd w=0.5e-6 l=13.5e-6 m=1 b=0
XRCK1 CK1 VEE VEE rppd w=0.5e-6 l=13.5e-6 m=1 b=0
XRCKN1 CKN1 VEE VEE rppd w=0.5e-6 l=13.5e-6 m=1 b=0

XQD2 VCC DB D2 VEE npn13G2 Nx=1
XQDN2 VCC DNB DN2 VEE npn13G2 Nx=1
XQCK2 VCC CKB CK2 VEE npn13G2 Nx=1
XQCKN2 VCC CKNB CKN2 VEE npn13G2 Nx=1
XQR2 VCC RB R2 VEE npn13G2 Nx=1
XQRN2 VCC RNB RN2 VEE npn13G2 Nx=1
XRD2 D2 VEE VEE rppd w=0.5e-6 l=13.5e-6 m=1 b=0
XRDN2 DN2 VEE VEE rppd w=0.5e-6 l=13.5e-6 m=1 b=0
XRCK2 CK2 VEE VEE rppd w=0.5e-6 l=13.5e-6 m=1 b=0
XRCKN2 CKN2 VEE VEE rppd w=0.5e-6 l=13.5e-6 m=1 b=0
XRR2 R2 VEE VEE rppd w=0.5e-6 l=13.5e-6 m=1 b=0
XRRN2 RN2 VEE VEE rppd w=0.5e-6 l=13.5e-6 m=1 b=0

* CELLS
XLAT D1 DN1 CK1 CKN1 Q1 QN1 VCC VEE VBIAS CMLLAT_X1
XDFFR D2 DN2 CK2 CKN2 R2 RN2 Q2 QN2 VCC VEE VBIAS CMLDFFR_X1

.option method=gear reltol=1e-4 chgtol=1e-16

.control
* The dip lasts a few picoseconds, so the step is held to 1 ps.
tran 0.5p 4.45n 0 1p

let lat_ck = v(ck1) - v(ckn1)
let lat_d = v(d1) - v(dn1)
let lat_q = v(q1) - v(qn1)
let lat_x = v(xlat.x) - v(xlat.xn)
let dffr_ck = v(ck2) - v(ckn2)
let dffr_d = v(d2) - v(dn2)
let dffr_q = v(q2) - v(qn2)
let dffr_sx = v(xdffr.sx) - v(xdffr.sxn)

* WAVEFORMS
set wr_vecnames
set wr_singlescale
wrdata edge_dip.dat lat_ck lat_d lat_q lat_x dffr_ck dffr_d dffr_q dffr_sx
.endc
.end
