Device limits of every cell, settled and over a toggle transient
.include ../cells/CMLLAT_X1/CMLLAT_X1.spice
.include ../cells/CMLDFFR_X1/CMLDFFR_X1.spice
.include ../cells/BIASREF_X1/BIASREF_X1.spice
.include ../cells/CML2CMOS_X1/CML2CMOS_X1.spice
.param vdd=3.3 vdd_cmos=1.2 vswing=0.35

* SUPPLIES
VCC VCC 0 {vdd}
VEE VEE 0 0
* VDD feeds the CMOS side of CML2CMOS_X1.
VDD VDD 0 {vdd_cmos}

* L1 DRIVERS
* Each input is an npn13G2 follower pulled down by 13.5 um rppd, as the cells' own followers are. Its base sits at
* VCC less the sum of two sources: the held states up to 48 ns, then the toggle pattern.
* Settled states, 4 ns each: CK high and D high, CK low (hold high), D low in hold, CK high and D low,
* CK low (hold low), D high in hold. Then two crossing states, in which one pair has equal inputs and splits its
* current: the data pair with CK high, and the clock pair with D high. R is high for the first nanosecond, because
* the master of CMLDFFR_X1 holds from the operating point and can rest there at its balance point. R is then low up
* to 36 ns, so that CMLDFFR_X1 holds Q high from 32 to 36 ns with CK high; then, with D high, R is high with CK high
* and with CK low, and R and RN are equal with CK low, which splits the reset switch.
VDB VCC DB1 pwl(0 0 8n 0 8.05n {vswing} 20n {vswing} 20.05n 0 24n 0 24.05n {vswing / 2} 28n {vswing / 2} 28.05n 0)
VDNB VCC DNB1 pwl(0 {vswing} 8n {vswing} 8.05n 0 20n 0 20.05n {vswing} 24n {vswing} 24.05n {vswing / 2}
+ 28n {vswing / 2} 28.05n {vswing})
VCKB VCC CKB1 pwl(0 0 4n 0 4.05n {vswing} 12n {vswing} 12.05n 0 16n 0 16.05n {vswing} 24n {vswing} 24.05n 0
+ 28n 0 28.05n {vswing / 2} 32n {vswing / 2} 32.05n 0 40n 0 40.05n {vswing} 48n {vswing} 48.05n 0)
VCKNB VCC CKNB1 pwl(0 {vswing} 4n {vswing} 4.05n 0 12n 0 12.05n {vswing} 16n {vswing} 16.05n 0 24n 0 24.05n {vswing}
+ 28n {vswing} 28.05n {vswing / 2} 32n {vswing / 2} 32.05n {vswing} 40n {vswing} 40.05n 0 48n 0 48.05n {vswing})
VRB VCC RB1 pwl(0 0 1n 0 1.05n {vswing} 36n {vswing} 36.05n 0 44n 0 44.05n {vswing / 2} 48n {vswing / 2} 48.05n {vswing})
VRNB VCC RNB1 pwl(0 {vswing} 1n {vswing} 1.05n 0 36n 0 36.05n {vswing} 44n {vswing} 44.05n {vswing / 2} 48n {vswing / 2}
+ 48.05n 0)

* Toggle: CK at 4 GHz from 48.2 ns, D every 370 ps from 48.1 ns, so D walks across the CK phase in steps of
* 120 ps. The sixth D edge falls on the eighth falling CK edge (49.965 ns), where the latch closes on a moving input.
* R is asserted against the running clock at 49.4 ns, while CK is high, and released at 50.84 ns, on a rising CK
* edge, where CMLDFFR_X1 sees a removal of zero.
VDT DB1 DB pulse(0 {vswing} 48.1n 30p 30p 340p 740p)
VDNT DNB1 DNB pulse(0 {-vswing} 48.1n 30p 30p 340p 740p)
VCKT CKB1 CKB pulse(0 {vswing} 48.2n 30p 30p 95p 250p)
VCKNT CKNB1 CKNB pulse(0 {-vswing} 48.2n 30p 30p 95p 250p)
VRT RB1 RB pwl(0 0 49.385n 0 49.415n {-vswing} 50.825n {-vswing} 50.855n 0)
VRNT RNB1 RNB pwl(0 0 49.385n 0 49.415n {vswing} 50.825n {vswing} 50.855n 0)

XQD VCC DB D VEE npn13G2 Nx=1
XQDN VCC DNB DN VEE npn13G2 Nx=1
XQCK VCC CKB CK VEE npn13G2 Nx=1
XQCKN VCC CKNB CKN VEE npn13G2 Nx=1
XQR VCC RB R VEE npn13G2 Nx=1
XQRN VCC RNB RN VEE npn13G2 Nx=1
XRD D VEE VEE rppd w=0.5e-6 l=13.5e-6 m=1 b=0
XRDN DN VEE VEE rppd w=0.5e-6 l=13.5e-6 m=1 b=0
XRCK CK VEE VEE rppd w=0.5e-6 l=13.5e-6 m=1 b=0
XRCKN CKN VEE VEE rppd w=0.5e-6 l=13.5e-6 m=1 b=0
XRR R VEE VEE rppd w=0.5e-6 l=13.5e-6 m=1 b=0
XRRN RN VEE VEE rppd w=0.5e-6 l=13.5e-6 m=1 b=0

* CELLS
* benches/limits.py finds each cell instance here by its subcircuit name and judges it against
* benches/device_roles.toml.
XDUT D DN CK CKN Q QN VCC VEE VBIAS CMLLAT_X1
XDFF D DN CK CKN R RN QF QFN VCC VEE VBIAS CMLDFFR_X1
XBIAS VBIAS VCC VEE BIASREF_X1
XC2C D DN Y VCC VEE VBIAS VDD CML2CMOS_X1

.option method=gear reltol=1e-4 chgtol=1e-16

.control
* PROBES
* Node voltages and the terminal currents of every npn13G2, so that a new cell needs no probe of its own.
save nointernals alli

tran 10p 52.5n 0 50p

* HELD WINDOWS
* The last nanosecond of each held state
echo settled 3e-9 4e-9 ck_high_d_high > limits_windows.txt
echo settled 7e-9 8e-9 ck_low_hold_high >> limits_windows.txt
echo settled 11e-9 12e-9 ck_low_hold_high_d_low >> limits_windows.txt
echo settled 15e-9 16e-9 ck_high_d_low >> limits_windows.txt
echo settled 19e-9 20e-9 ck_low_hold_low >> limits_windows.txt
echo settled 23e-9 24e-9 ck_low_hold_low_d_high >> limits_windows.txt
echo crossing 27e-9 28e-9 ck_high_d_equal >> limits_windows.txt
echo crossing 31e-9 32e-9 ck_equal_d_high >> limits_windows.txt
echo settled 35e-9 36e-9 ck_high_d_high_flop_high >> limits_windows.txt
echo settled 39e-9 40e-9 reset_ck_high_d_high >> limits_windows.txt
echo settled 43e-9 44e-9 reset_ck_low_d_high >> limits_windows.txt
echo crossing 47e-9 48e-9 reset_equal_ck_low >> limits_windows.txt

* WAVEFORMS
set wr_vecnames
set wr_singlescale
wrdata limits.dat all
.endc
.end
