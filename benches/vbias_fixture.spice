* VBIAS FIXTURE
* The reference is three segments of the load's geometry, so the tail current is 350 mV over one load at every
* res corner and temperature. The mirror gain of 7/64 into a one-finger replica stands for 7/8 of the reference
* in the eight-finger tail.
VFXBG FXBG VEE 1.2
XFXR1 FXBG FXR_1 VEE rppd w=0.5e-6 l=1.45e-6 m=1 b=0
XFXR2 FXR_1 FXR_2 VEE rppd w=0.5e-6 l=1.45e-6 m=1 b=0
XFXR3 FXR_2 FXREF VEE rppd w=0.5e-6 l=1.45e-6 m=1 b=0
VFXREF FXREF VEE 0
FFXMIRROR VCC VBIAS VFXREF 0.109375
XFXM VBIAS VBIAS VEE VEE sg13_lv_nmos w=2e-6 l=1e-6 ng=1 m=1
