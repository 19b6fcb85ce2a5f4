.subckt BIASREF_X1 VBIAS VCC VEE

* BANDGAP CORE
* Brokaw cell: XQ3 (eight emitters) and XQ4 share the base B, and the loop through XM1, XM2 and XQ5 holds their
* currents equal, so B = VBE + 3 I R4 with the start-up sense XQ12 as the third branch on R4.
* The diode and resistor above each collector keep VCE(XQ3, XQ4) between 0.7 and 1.4 V over supply and temperature.
XM1 PA PA VCC VCC sg13_lv_pmos w=4e-6 l=2e-6 ng=2 m=1
XM2 PB PA VCC VCC sg13_lv_pmos w=4e-6 l=2e-6 ng=2 m=1
XQ1 PA PA KA VEE npn13G2 Nx=1
XR1 KA CA VEE rppd w=0.5e-6 l=18e-6 m=1 b=0
* XQ15 clamps the reverse VBE of XQ1 when VCC falls fast and the mirror's gates pull PA down with it.
XQ15 KA KA PA VEE npn13G2 Nx=1
XQ2 PB PB KB VEE npn13G2 Nx=1
XR2 KB CB VEE rppd w=0.5e-6 l=18e-6 m=1 b=0
XQ3 CA B EA VEE npn13G2 Nx=8
XR3 EA E VEE rppd w=0.5e-6 l=3.9e-6 m=1 b=0
XQ4 CB B E VEE npn13G2 Nx=1
XR4 E VEE VEE rppd w=0.5e-6 l=7.4e-6 m=1 b=0
XM8 VCC PB VCC VCC sg13_lv_pmos w=2e-6 l=2e-6 ng=1 m=1

* REFERENCE CURRENT
* XQ5 drives B through XR5, so the current of XQ5 is B over XR6, twelve segments of a CML load.
XQ5 ZF PB F VEE npn13G2 Nx=1
XR5 F B VEE rppd w=0.5e-6 l=13e-6 m=1 b=0
XR6A B R6_1 VEE rppd w=0.5e-6 l=1.45e-6 m=1 b=0
XR6B R6_1 R6_2 VEE rppd w=0.5e-6 l=1.45e-6 m=1 b=0
XR6C R6_2 R6_3 VEE rppd w=0.5e-6 l=1.45e-6 m=1 b=0
XR6D R6_3 R6_4 VEE rppd w=0.5e-6 l=1.45e-6 m=1 b=0
XR6E R6_4 R6_5 VEE rppd w=0.5e-6 l=1.45e-6 m=1 b=0
XR6F R6_5 R6_6 VEE rppd w=0.5e-6 l=1.45e-6 m=1 b=0
XR6G R6_6 R6_7 VEE rppd w=0.5e-6 l=1.45e-6 m=1 b=0
XR6H R6_7 R6_8 VEE rppd w=0.5e-6 l=1.45e-6 m=1 b=0
XR6I R6_8 R6_9 VEE rppd w=0.5e-6 l=1.45e-6 m=1 b=0
XR6J R6_9 R6_10 VEE rppd w=0.5e-6 l=1.45e-6 m=1 b=0
XR6K R6_10 R6_11 VEE rppd w=0.5e-6 l=1.45e-6 m=1 b=0
XR6L R6_11 VEE VEE rppd w=0.5e-6 l=1.45e-6 m=1 b=0
XM3 ZF ZF VCC VCC sg13_lv_pmos w=16e-6 l=1e-6 ng=8 m=1
XM4 Z ZF VCC VCC sg13_lv_pmos w=16e-6 l=1e-6 ng=8 m=1

* REPLICA
* XQ6, XQ7 and XQ8 hold the drain D of the replica XM5 three VBE below VCC, where every tail source's drain sits.
XQ6 VCC VCC T1 VEE npn13G2 Nx=1
XQ7 T1 T1 T2 VEE npn13G2 Nx=1
XR7 T2 VEE VEE rppd w=0.5e-6 l=10e-6 m=1 b=0
XR8 Z Y VEE rppd w=0.5e-6 l=9e-6 m=1 b=0
XQ8 Y T2 D VEE npn13G2 Nx=1
XM5 D VBIAS VEE VEE sg13_lv_nmos w=4e-6 l=1e-6 ng=2 m=1
* XM7 hangs Z from T1, which falls only as fast as XR7 discharges it, so a fast VCC fall cannot drag Z below KE.
XM7 T1 Z T1 T1 sg13_lv_pmos w=4.8e-6 l=4e-6 ng=3 m=1

* VBIAS DRIVER
* Z integrates the reference current less the replica's, and XQ10 turns it into the current of the diode XM6.
* XR12 takes 0.2 V off VCE of XQ10, whose base is fed by a current, for the start-up into a loaded VBIAS.
XQ9 VCC VCC KC VEE npn13G2 Nx=1
XR12 KC KD VEE rppd w=0.5e-6 l=3e-6 m=1 b=0
XQ10 KD Z KE VEE npn13G2 Nx=1
XR9 KE VBIAS VEE rppd w=0.5e-6 l=18e-6 m=1 b=0
XM6 VBIAS VBIAS VEE VEE sg13_lv_nmos w=4e-6 l=1e-6 ng=2 m=1
XM9 VEE VBIAS VEE VEE sg13_lv_nmos w=12e-6 l=3e-6 ng=6 m=1

* START-UP
* XQ11 pulls PA while the core carries no current. XQ12 senses the core and lifts the emitter drive of XQ11 off.
XQ12 SND B E VEE npn13G2 Nx=1
XQ13 SN SN SND VEE npn13G2 Nx=1
XR11 T1 SN VEE rppd w=0.5e-6 l=38e-6 m=1 b=0
XQ11 PA SN SE VEE npn13G2 Nx=1
XR10 SE T2 VEE rppd w=0.5e-6 l=19e-6 m=1 b=0
.ends
