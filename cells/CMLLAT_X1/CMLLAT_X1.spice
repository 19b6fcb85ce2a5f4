.subckt CMLLAT_X1 D DN CK CKN Q QN VCC VEE VBIAS

* CLOCK LEVEL SHIFT
XR9A VCC R9_1 VEE rppd w=0.5e-6 l=2.265e-6 m=1 b=0
XR9B R9_1 CC9 VEE rppd w=0.5e-6 l=2.265e-6 m=1 b=0
XQ9 CC9 CK CKL VEE npn13G2 Nx=1
XR11 CKL SCK VEE rppd w=0.5e-6 l=3.335e-6 m=1 b=0
XM9 SCK VBIAS VEE VEE sg13_lv_nmos w=12e-6 l=1e-6 ng=6 m=1

XR10A VCC R10_1 VEE rppd w=0.5e-6 l=2.265e-6 m=1 b=0
XR10B R10_1 CC10 VEE rppd w=0.5e-6 l=2.265e-6 m=1 b=0
XQ10 CC10 CKN CKLN VEE npn13G2 Nx=1
XR12 CKLN SCKN VEE rppd w=0.5e-6 l=3.335e-6 m=1 b=0
XM10 SCKN VBIAS VEE VEE sg13_lv_nmos w=12e-6 l=1e-6 ng=6 m=1

* SERIES GATE
XR1 VCC X VEE rppd w=0.5e-6 l=1.45e-6 m=1 b=0
XR2 VCC XN VEE rppd w=0.5e-6 l=1.45e-6 m=1 b=0
XQ1 XN D NA VEE npn13G2 Nx=1
XQ2 X DN NA VEE npn13G2 Nx=1
XQ3 XN Q NB VEE npn13G2 Nx=1
XQ4 X QN NB VEE npn13G2 Nx=1
XQ5 NA CKL TAIL VEE npn13G2 Nx=1
XQ6 NB CKLN TAIL VEE npn13G2 Nx=1
XM1 TAIL VBIAS VEE VEE sg13_lv_nmos w=16e-6 l=1e-6 ng=8 m=1

* OUTPUT FOLLOWERS
XQ7 VCC X Q VEE npn13G2 Nx=1
XR7A Q R7_1 VEE rppd w=0.5e-6 l=2.875e-6 m=1 b=0
XR7B R7_1 R7_2 VEE rppd w=0.5e-6 l=2.875e-6 m=1 b=0
XR7C R7_2 SQ VEE rppd w=0.5e-6 l=2.875e-6 m=1 b=0
XM7 SQ VBIAS VEE VEE sg13_lv_nmos w=12e-6 l=1e-6 ng=6 m=1

XQ8 VCC XN QN VEE npn13G2 Nx=1
XR8A QN R8_1 VEE rppd w=0.5e-6 l=2.875e-6 m=1 b=0
XR8B R8_1 R8_2 VEE rppd w=0.5e-6 l=2.875e-6 m=1 b=0
XR8C R8_2 SQN VEE rppd w=0.5e-6 l=2.875e-6 m=1 b=0
XM8 SQN VBIAS VEE VEE sg13_lv_nmos w=12e-6 l=1e-6 ng=6 m=1
.ends
