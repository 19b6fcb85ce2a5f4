.subckt CMLLAT_X1 D DN CK CKN Q QN VCC VEE VBIAS

* CLOCK LEVEL SHIFT
* The shift followers share one diode-connected collector load, so each settles at VCE = VBE or VBE + Vs.
XQ11 VCC VCC CC VEE npn13G2 Nx=1
XQ9 CC CK CKL VEE npn13G2 Nx=1
XR11 CKL VEE VEE rppd w=0.5e-6 l=9e-6 m=1 b=0
XQ10 CC CKN CKLN VEE npn13G2 Nx=1
XR12 CKLN VEE VEE rppd w=0.5e-6 l=9e-6 m=1 b=0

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
XR7 Q VEE VEE rppd w=0.5e-6 l=13.5e-6 m=1 b=0
XQ8 VCC XN QN VEE npn13G2 Nx=1
XR8 QN VEE VEE rppd w=0.5e-6 l=13.5e-6 m=1 b=0
.ends
