* A small cell with one npn13G2 of each base role, an nMOS source and a pMOS, for tests/test_limits.py.
.subckt LIMITS_X1 A VCC VEE VBIAS
XQ1 X A TAIL VEE npn13G2 Nx=1
XR1 VCC X VEE rppd w=0.5e-6 l=2e-6 m=1 b=0
XQ2 VCC X Y VEE npn13G2 Nx=2
XQ3 Z Y TAIL VEE npn13G2 Nx=1
XQ4 VCC VCC Z VEE npn13G2 Nx=1
XM1 TAIL VBIAS VEE VEE sg13_lv_nmos w=1e-6 l=1e-6 ng=1 m=1
XM2 P VB2 VCC VCC sg13_lv_pmos w=1e-6 l=1e-6 ng=1 m=1
.ends
