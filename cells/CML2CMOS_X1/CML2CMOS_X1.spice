.subckt CML2CMOS_X1 A AN Y VCC VEE VBIAS VDD

* CURRENT SWITCH
XR1 VCC C VEE rppd w=0.5e-6 l=2.4e-6 m=1 b=0
XR2 VCC CN VEE rppd w=0.5e-6 l=2.4e-6 m=1 b=0
XQ1 CN A E VEE npn13G2 Nx=1
XQ2 C AN E VEE npn13G2 Nx=1
XQ3 E CB CE VEE npn13G2 Nx=1
XR3 VCC CB VEE rppd w=0.5e-6 l=19.5e-6 m=1 b=0
XR4 CB VEE VEE rppd w=0.5e-6 l=19.5e-6 m=1 b=0
XR5 CE CT VEE rppd w=0.5e-6 l=0.5e-6 m=1 b=0
XM1 CT VBIAS VEE VEE sg13_lv_nmos w=16e-6 l=1e-6 ng=8 m=1

* FOLLOWERS AND GATE DIVIDERS
* The taps sit at 0.361 of the follower outputs, not 0.4, so that the high gate stays below 1.0 V at 3.465 V and 125 C.
XQ4 VCC C F VEE npn13G2 Nx=1
XR6 F G VEE rppd w=0.5e-6 l=11.9e-6 m=1 b=0
XR7 G VEE VEE rppd w=0.5e-6 l=6.6e-6 m=1 b=0
XQ5 VCC CN FN VEE npn13G2 Nx=1
XR8 FN GN VEE rppd w=0.5e-6 l=11.9e-6 m=1 b=0
XR9 GN VEE VEE rppd w=0.5e-6 l=6.6e-6 m=1 b=0

* CMOS STAGE
* The pMOS diodes are 8 um wide to hold DP and DN up, because at 125 C the pair's source rises to about 0.45 V and an on
* device pushed into triode hands part of the tail to the off device. O is driven by twice the current of either side.
XM2 DP G S VEE sg13_lv_nmos w=16e-6 l=0.13e-6 ng=8 m=1
XM3 DN GN S VEE sg13_lv_nmos w=16e-6 l=0.13e-6 ng=8 m=1
XM4 S VBIAS VEE VEE sg13_lv_nmos w=8e-6 l=1e-6 ng=4 m=1
XM5 DP DP VDD VDD sg13_lv_pmos w=8e-6 l=0.13e-6 ng=4 m=1
XM6 O DP VDD VDD sg13_lv_pmos w=16e-6 l=0.13e-6 ng=8 m=1
XM7 DN DN VDD VDD sg13_lv_pmos w=8e-6 l=0.13e-6 ng=4 m=1
XM8 K DN VDD VDD sg13_lv_pmos w=8e-6 l=0.13e-6 ng=4 m=1
XM9 K K VEE VEE sg13_lv_nmos w=2e-6 l=0.13e-6 ng=1 m=1
XM10 O K VEE VEE sg13_lv_nmos w=4e-6 l=0.13e-6 ng=2 m=1

* OUTPUT INVERTERS
XM11 ON O VEE VEE sg13_lv_nmos w=1.48e-6 l=0.13e-6 ng=1 m=1
XM12 ON O VDD VDD sg13_lv_pmos w=2.24e-6 l=0.13e-6 ng=1 m=1
XM13 Y ON VEE VEE sg13_lv_nmos w=2.96e-6 l=0.13e-6 ng=2 m=1
XM14 Y ON VDD VDD sg13_lv_pmos w=4.48e-6 l=0.13e-6 ng=2 m=1
.ends
