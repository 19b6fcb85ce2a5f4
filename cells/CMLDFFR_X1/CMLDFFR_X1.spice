.subckt CMLDFFR_X1 D DN CK CKN R RN Q QN VCC VEE VBIAS

* CLOCK LEVEL SHIFT
* One pair of shift followers serves both latches, each with its collector on one diode-connected npn13G2.
XQ11 VCC VCC CC VEE npn13G2 Nx=1
XQ9 CC CK CKL VEE npn13G2 Nx=1
XR11 CKL VEE VEE rppd w=0.5e-6 l=9e-6 m=1 b=0
XQ10 CC CKN CKLN VEE npn13G2 Nx=1
XR12 CKLN VEE VEE rppd w=0.5e-6 l=9e-6 m=1 b=0

* MASTER LATCH
* Transparent while CK is low: its data pair hangs from CKLN.
XR1 VCC MX VEE rppd w=0.5e-6 l=1.45e-6 m=1 b=0
XR2 VCC MXN VEE rppd w=0.5e-6 l=1.45e-6 m=1 b=0
XQ1 MXN D MNA VEE npn13G2 Nx=1
XQ2 MX DN MNA VEE npn13G2 Nx=1
XQ3 MXN MQ MNB VEE npn13G2 Nx=1
XQ4 MX MQN MNB VEE npn13G2 Nx=1
XQ5 MNA CKLN MTAIL VEE npn13G2 Nx=1
XQ6 MNB CKL MTAIL VEE npn13G2 Nx=1
XM1 MTAIL VBIAS VEE VEE sg13_lv_nmos w=16e-6 l=1e-6 ng=8 m=1
XQ7 VCC MX MQ VEE npn13G2 Nx=1
XR7 MQ VEE VEE rppd w=0.5e-6 l=13.5e-6 m=1 b=0
XQ8 VCC MXN MQN VEE npn13G2 Nx=1
XR8 MQN VEE VEE rppd w=0.5e-6 l=13.5e-6 m=1 b=0

* SLAVE LATCH
* Transparent while CK is high.
XR3 VCC SX VEE rppd w=0.5e-6 l=1.45e-6 m=1 b=0
XR4 VCC SXN VEE rppd w=0.5e-6 l=1.45e-6 m=1 b=0
XQ21 SXN MQ SNA VEE npn13G2 Nx=1
XQ22 SX MQN SNA VEE npn13G2 Nx=1
XQ23 SXN Q SNB VEE npn13G2 Nx=1
XQ24 SX QN SNB VEE npn13G2 Nx=1
XQ25 SNA CKL STAIL VEE npn13G2 Nx=1
XQ26 SNB CKLN STAIL VEE npn13G2 Nx=1
XM2 STAIL VBIAS VEE VEE sg13_lv_nmos w=16e-6 l=1e-6 ng=8 m=1
XQ27 VCC SX Q VEE npn13G2 Nx=1
XR27 Q VEE VEE rppd w=0.5e-6 l=13.5e-6 m=1 b=0
XQ28 VCC SXN QN VEE npn13G2 Nx=1
XR28 QN VEE VEE rppd w=0.5e-6 l=13.5e-6 m=1 b=0

* RESET SWITCH
* One-level switch at L1 on a cascode; R pulls the Q side (MX, SX) of both latches by twice a latch tail each.
* The RN side's collectors share one load, so that its on device settles at 2 VBE less that drop.
XQ12 MX R RE VEE npn13G2 Nx=1
XQ13 SX R RE VEE npn13G2 Nx=1
XQ14 RC RN RE VEE npn13G2 Nx=1
XQ15 RC RN RE VEE npn13G2 Nx=1
XR13 VCC RC VEE rppd w=0.5e-6 l=2.2e-6 m=4 b=0
XQ16 RE RB RS VEE npn13G2 Nx=4
XR16 VCC RB VEE rppd w=0.5e-6 l=27e-6 m=1 b=0
XR17 RB VEE VEE rppd w=0.5e-6 l=27e-6 m=1 b=0
XR15 RS RT VEE rppd w=0.5e-6 l=0.5e-6 m=4 b=0
XM3 RT VBIAS VEE VEE sg13_lv_nmos w=64e-6 l=1e-6 ng=32 m=1
.ends
