BIASREF_X1 VBIAS disturbance from aligned clock edges of its fanout
.include ../cells/BIASREF_X1/BIASREF_X1.spice
.include ../cells/CMLLAT_X1/CMLLAT_X1.spice
.param vdd=3.3 vswing=0.35 edge=20p fanout=40 track_um=1200 track_w_um=0.4 rsheet=0.103 carea=1.2e-17 cedge=4.48e-17

* SUPPLIES
VCC VCC 0 {vdd}
VEE VEE 0 0

XBIAS VBIAS VCC VEE BIASREF_X1

* VBIAS TRACK
* Metal3 from the kit's technology LEF (0.103 ohm/sq, 1.2e-5 pF/um2 of area and 4.48e-5 pF/um of edge), fed at
* one end and lumped as four sections, with a quarter of the fanout at the far end of each.
.param rsection={rsheet * track_um / track_w_um / 4} csection={track_um / 4 * (track_w_um * carea + 2 * cedge)}
RT1 VBIAS VB1 {rsection}
RT2 VB1 VB2 {rsection}
RT3 VB2 VB3 {rsection}
RT4 VB3 VB4 {rsection}
CT0 VBIAS VEE {csection / 2}
CT1 VB1 VEE {csection}
CT2 VB2 VEE {csection}
CT3 VB3 VEE {csection}
CT4 VB4 VEE {csection / 2}

* L1 DRIVERS
* Every input of every latch has its own npn13G2 follower pulled down by 13.5 um rppd, as the cells' own are. All
* bases share one source, so the clock edges are aligned. D stays high, CK falls at 0.5 ns and rises at 1.5 ns.
VDB VCC DB 0
VDNB VCC DNB {vswing}
VCKB VCC CKB pwl(0 0 0.5n 0 {0.5n + edge} {vswing} 1.5n {vswing} {1.5n + edge} 0)
VCKNB VCC CKNB pwl(0 {vswing} 0.5n {vswing} {0.5n + edge} 0 1.5n 0 {1.5n + edge} {vswing})

* LATCHES
* Each section holds one CMLLAT_X1 and the tail sources of the other latches of that section. Their drains follow
* the real tail through an ideal buffer, so they couple into VBIAS as latches switching on the same edge would,
* and the run costs four latches instead of the whole fanout.

* SECTION 1
XQD1 VCC DB D1 VEE npn13G2 Nx=1
XQDN1 VCC DNB DN1 VEE npn13G2 Nx=1
XQCK1 VCC CKB CK1 VEE npn13G2 Nx=1
XQCKN1 VCC CKNB CKN1 VEE npn13G2 Nx=1
XRD1 D1 VEE VEE rppd w=0.5e-6 l=13.5e-6 m=1 b=0
XRDN1 DN1 VEE VEE rppd w=0.5e-6 l=13.5e-6 m=1 b=0
XRCK1 CK1 VEE VEE rppd w=0.5e-6 l=13.5e-6 m=1 b=0
XRCKN1 CKN1 VEE VEE rppd w=0.5e-6 l=13.5e-6 m=1 b=0
XLAT1 D1 DN1 CK1 CKN1 Q1 QN1 VCC VEE VB1 CMLLAT_X1
ETAIL1 TAIL1 VEE XLAT1.TAIL VEE 1
XMTAILS1 TAIL1 VB1 VEE VEE sg13_lv_nmos w=16e-6 l=1e-6 ng=8 m={fanout / 4 - 1}

* SECTION 2
XQD2 VCC DB D2 VEE npn13G2 Nx=1
XQDN2 VCC DNB DN2 VEE npn13G2 Nx=1
XQCK2 VCC CKB CK2 VEE npn13G2 Nx=1
XQCKN2 VCC CKNB CKN2 VEE npn13G2 Nx=1
XRD2 D2 VEE VEE rppd w=0.5e-6 l=13.5e-6 m=1 b=0
XRDN2 DN2 VEE VEE rppd w=0.5e-6 l=13.5e-6 m=1 b=0
XRCK2 CK2 VEE VEE rppd w=0.5e-6 l=13.5e-6 m=1 b=0
XRCKN2 CKN2 VEE VEE rppd w=0.5e-6 l=13.5e-6 m=1 b=0
XLAT2 D2 DN2 CK2 CKN2 Q2 QN2 VCC VEE VB2 CMLLAT_X1
ETAIL2 TAIL2 VEE XLAT2.TAIL VEE 1
XMTAILS2 TAIL2 VB2 VEE VEE sg13_lv_nmos w=16e-6 l=1e-6 ng=8 m={fanout / 4 - 1}

* SECTION 3
XQD3 VCC DB D3 VEE npn13G2 Nx=1
XQDN3 VCC DNB DN3 VEE npn13G2 Nx=1
XQCK3 VCC CKB CK3 VEE npn13G2 Nx=1
XQCKN3 VCC CKNB CKN3 VEE npn13G2 Nx=1
XRD3 D3 VEE VEE rppd w=0.5e-6 l=13.5e-6 m=1 b=0
XRDN3 DN3 VEE VEE rppd w=0.5e-6 l=13.5e-6 m=1 b=0
XRCK3 CK3 VEE VEE rppd w=0.5e-6 l=13.5e-6 m=1 b=0
XRCKN3 CKN3 VEE VEE rppd w=0.5e-6 l=13.5e-6 m=1 b=0
XLAT3 D3 DN3 CK3 CKN3 Q3 QN3 VCC VEE VB3 CMLLAT_X1
ETAIL3 TAIL3 VEE XLAT3.TAIL VEE 1
XMTAILS3 TAIL3 VB3 VEE VEE sg13_lv_nmos w=16e-6 l=1e-6 ng=8 m={fanout / 4 - 1}

* SECTION 4
XQD4 VCC DB D4 VEE npn13G2 Nx=1
XQDN4 VCC DNB DN4 VEE npn13G2 Nx=1
XQCK4 VCC CKB CK4 VEE npn13G2 Nx=1
XQCKN4 VCC CKNB CKN4 VEE npn13G2 Nx=1
XRD4 D4 VEE VEE rppd w=0.5e-6 l=13.5e-6 m=1 b=0
XRDN4 DN4 VEE VEE rppd w=0.5e-6 l=13.5e-6 m=1 b=0
XRCK4 CK4 VEE VEE rppd w=0.5e-6 l=13.5e-6 m=1 b=0
XRCKN4 CKN4 VEE VEE rppd w=0.5e-6 l=13.5e-6 m=1 b=0
XLAT4 D4 DN4 CK4 CKN4 Q4 QN4 VCC VEE VB4 CMLLAT_X1
ETAIL4 TAIL4 VEE XLAT4.TAIL VEE 1
XMTAILS4 TAIL4 VB4 VEE VEE sg13_lv_nmos w=16e-6 l=1e-6 ng=8 m={fanout / 4 - 1}

.option method=gear reltol=1e-4 chgtol=1e-16

.control
tran 10p 2.2n

* FAR END
* Settled just before the first edge, then the largest excursion either way after it
meas tran vbias_far_settled_v find v(vb4) at=0.45n
meas tran vbias_far_max_v max v(vb4) from=0.48n to=2.2n
meas tran vbias_far_min_v min v(vb4) from=0.48n to=2.2n
let far_up_mv = 1000 * (vbias_far_max_v - vbias_far_settled_v)
let far_down_mv = 1000 * (vbias_far_settled_v - vbias_far_min_v)
let vbias_disturb_mv = 0.5 * (far_up_mv + far_down_mv + abs(far_up_mv - far_down_mv))

* CELL OUTPUT
meas tran vbias_near_settled_v find v(vbias) at=0.45n
meas tran vbias_near_max_v max v(vbias) from=0.48n to=2.2n
meas tran vbias_near_min_v min v(vbias) from=0.48n to=2.2n
let near_up_mv = 1000 * (vbias_near_max_v - vbias_near_settled_v)
let near_down_mv = 1000 * (vbias_near_settled_v - vbias_near_min_v)
let vbias_near_disturb_mv = 0.5 * (near_up_mv + near_down_mv + abs(near_up_mv - near_down_mv))

* CLOCK AT THE FAR END
* The clock pair of the far latch must have switched, or no disturbance was made.
let far_ck = v(xlat4.ckl) - v(xlat4.ckln)
meas tran far_ck_high_v find far_ck at=0.45n
meas tran far_ck_low_v find far_ck at=1.45n
let far_ck_step_v = far_ck_high_v - far_ck_low_v
print vbias_disturb_mv
print vbias_near_disturb_mv
print far_ck_step_v
.endc
.end
