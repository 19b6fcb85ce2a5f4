Every internal differential pair of the drawn logic cells against the digital-operation swing, per mismatch sample
.include ../cells/CMLLAT_X1/CMLLAT_X1.spice
.include ../cells/CMLDFFR_X1/CMLDFFR_X1.spice
.include ../cells/CML2CMOS_X1/CML2CMOS_X1.spice
.include ../cells/BIASREF_X1/BIASREF_X1.spice
.include /opt/pdk/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
.param vdd=3.3 vdd_cmos=1.2 vee_drop=0.01 vswing=0.35 start=100n slot=1.5n slots=15 edge=30p
.param track_um=1200 track_w_um=0.4 rsheet=0.103 carea=1.2e-17 cedge=4.48e-17

* SUPPLIES
* The cells sit on VEE raised by the 10 mV that a row may drop between straps, and BIASREF_X1 on the undropped rail.
* The run ramps VCC and VDD from zero and lets VBIAS settle for 100 ns (row biasref_startup) before the first state, because the operating
* point of the extracted BIASREF_X1 needs gmin stepping, fails under KLU, and costs as much as the start-up.
VCC VCC 0 pwl(0 0 2n {vdd})
VEE VEE 0 {vee_drop}
VDD VDD 0 pwl(0 0 2n {vdd_cmos})

* VBIAS
XBIAS VBIAS VCC 0 BIASREF_X1

* VBIAS TRACK
* The stated fanout of BIASREF_X1: 1.2 mm of 0.4 um Metal3 in four sections, with the cells under test at the far
* end and the rest of the 40 tails spread over the sections. The cells hold seven tails' worth of gate (XM1 of the
* latch, XM1, XM2 and the double XM3 of the flop, XM1 and the half-size XM4 of the converter), so 33 copies stand in
* for the rest, with their drains at the tails' drain voltage in the cells.
.param rsection={rsheet * track_um / track_w_um / 4} csection={track_um / 4 * (track_w_um * carea + 2 * cedge)}
RT1 VBIAS VB1 {rsection}
RT2 VB1 VB2 {rsection}
RT3 VB2 VB3 {rsection}
RT4 VB3 VB4 {rsection}
CT0 VBIAS 0 {csection / 2}
CT1 VB1 0 {csection}
CT2 VB2 0 {csection}
CT3 VB3 0 {csection}
CT4 VB4 0 {csection / 2}
VTAILS TAILS VEE 0.4
XMTAILS1 TAILS VB1 VEE VEE sg13_lv_nmos w=16e-6 l=1e-6 ng=8 m=8
XMTAILS2 TAILS VB2 VEE VEE sg13_lv_nmos w=16e-6 l=1e-6 ng=8 m=8
XMTAILS3 TAILS VB3 VEE VEE sg13_lv_nmos w=16e-6 l=1e-6 ng=8 m=8
XMTAILS4 TAILS VB4 VEE VEE sg13_lv_nmos w=16e-6 l=1e-6 ng=8 m=9

* STATES
* One slot per state, read 50 ps before it ends. SCK is the clock of all three cells, SLD the latch's D,
* SDD and SR the flop's D and R, SA the converter's A. D never changes in a slot where CK changes. Slots 1 to 4 hold
* R asserted, the flop's slots 5 to 15 give all eight released states, and the latch's slots 3 to 15 give both
* transparent and all four held states.
VSCK SCK 0 pwl(0 0
+ {start + 2 * slot} 0 {start + 2 * slot + edge} 1
+ {start + 6 * slot} 1 {start + 6 * slot + edge} 0
+ {start + 7 * slot} 0 {start + 7 * slot + edge} 1
+ {start + 9 * slot} 1 {start + 9 * slot + edge} 0
+ {start + 12 * slot} 0 {start + 12 * slot + edge} 1
+ {start + 13 * slot} 1 {start + 13 * slot + edge} 0)
VSLD SLD 0 pwl(0 0
+ {start + 3 * slot} 0 {start + 3 * slot + edge} 1
+ {start + 8 * slot} 1 {start + 8 * slot + edge} 0
+ {start + 10 * slot} 0 {start + 10 * slot + edge} 1
+ {start + 14 * slot} 1 {start + 14 * slot + edge} 0)
VSDD SDD 0 pwl(0 0
+ {start + 1 * slot} 0 {start + 1 * slot + edge} 1
+ {start + 3 * slot} 1 {start + 3 * slot + edge} 0
+ {start + 5 * slot} 0 {start + 5 * slot + edge} 1
+ {start + 8 * slot} 1 {start + 8 * slot + edge} 0
+ {start + 10 * slot} 0 {start + 10 * slot + edge} 1
+ {start + 11 * slot} 1 {start + 11 * slot + edge} 0)
VSR SR 0 pwl(0 1 {start + 4 * slot} 1 {start + 4 * slot + edge} 0)
VSA SA 0 pwl(0 0
+ {start + 2 * slot} 0 {start + 2 * slot + edge} 1
+ {start + 8 * slot} 1 {start + 8 * slot + edge} 0
+ {start + 12 * slot} 0 {start + 12 * slot + edge} 1)

* L1 DRIVERS
* Each input has its own npn13G2 follower pulled down by 13.5 um rppd, as the cells' outputs are.
.subckt l1_driver S P PN VCC VEE vswing=0.35
BB B 0 V = v(VCC) - {vswing} * (1 - v(S))
BBN BN 0 V = v(VCC) - {vswing} * v(S)
XQ VCC B P VEE npn13G2 Nx=1
XR P VEE VEE rppd w=0.5e-6 l=13.5e-6 m=1 b=0
XQN VCC BN PN VEE npn13G2 Nx=1
XRN PN VEE VEE rppd w=0.5e-6 l=13.5e-6 m=1 b=0
.ends
XDLCK SCK LCK LCKN VCC VEE l1_driver vswing={vswing}
XDLD SLD LD LDN VCC VEE l1_driver vswing={vswing}
XDDCK SCK DCK DCKN VCC VEE l1_driver vswing={vswing}
XDDD SDD DD DDN VCC VEE l1_driver vswing={vswing}
XDDR SR DR DRN VCC VEE l1_driver vswing={vswing}
XDA SA A AN VCC VEE l1_driver vswing={vswing}

* CELLS
XLAT LD LDN LCK LCKN LQ LQN VCC VEE VB4 CMLLAT_X1
XDFF DD DDN DCK DCKN DR DRN DQ DQN VCC VEE VB4 CMLDFFR_X1
XC2C A AN Y VCC VEE VB4 VDD CML2CMOS_X1
XLOAD YLOAD Y VDD VEE sg13g2_inv_1

.option method=gear reltol=1e-4 chgtol=1e-16 klu

.control
set wr_singlescale
set wr_vecnames
option numdgt=10

* The stop time is start + slots * slot.
tran 5p 122.5n 0 100p
wrdata swing.dat v(vb4) v(sck) v(sld) v(sdd) v(sr) v(sa)
+ v(xlat.x) v(xlat.xn) v(lq) v(lqn) v(xlat.ckl) v(xlat.ckln)
+ v(xdff.mx) v(xdff.mxn) v(xdff.mq) v(xdff.mqn) v(xdff.sx) v(xdff.sxn) v(dq) v(dqn) v(xdff.ckl) v(xdff.ckln)
+ v(xc2c.c) v(xc2c.cn) v(xc2c.f) v(xc2c.fn) v(xc2c.g) v(xc2c.gn) v(xc2c.o) v(y) v(vdd) v(vee)
.endc
.end
