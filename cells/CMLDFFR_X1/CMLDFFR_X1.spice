.subckt CMLDFFR_X1 D DN CK CKN R RN Q QN VCC VEE VBIAS

* CLOCK LEVEL SHIFT
* One pair of shift followers serves both latches, each with its collector on one diode-connected npn13G2.
XQ11 VCC VCC CC VEE npn13G2 Nx=1
XQ9 CC CK CKL VEE npn13G2 Nx=1
XR11 CKL VEE VEE rppd w=0.5e-6 l=9e-6 m=1 b=0
XQ10 CC CKN CKLN VEE npn13G2 Nx=1
XR12 CKLN VEE VEE rppd w=0.5e-6 l=9e-6 m=1 b=0

* MASTER LATCH
* Transparent while CK is low: its data pair hangs from CKLN. While R is asserted, MX and SX sit up to two swings
* below VCC, so each output follower has its collector on an rppd that takes 0.1 to 0.2 V off its VCE, and the
* loads are 1 um wide for the 0.8 mA they then carry.
XR1 VCC MX VEE rppd w=1e-6 l=3.15e-6 m=1 b=0
XR2 VCC MXN VEE rppd w=1e-6 l=3.15e-6 m=1 b=0
XQ1 MXN D MNA VEE npn13G2 Nx=1
XQ2 MX DN MNA VEE npn13G2 Nx=1
XQ3 MXN MQ MNB VEE npn13G2 Nx=1
XQ4 MX MQN MNB VEE npn13G2 Nx=1
XQ5 MNA CKLN MTAIL VEE npn13G2 Nx=1
XQ6 MNB CKL MTAIL VEE npn13G2 Nx=1
XM1 MTAIL VBIAS VEE VEE sg13_lv_nmos w=16e-6 l=1e-6 ng=8 m=1
XR9 VCC MQC VEE rppd w=0.5e-6 l=0.95e-6 m=1 b=0
XQ7 MQC MX MQ VEE npn13G2 Nx=1
XR7 MQ VEE VEE rppd w=0.5e-6 l=13.5e-6 m=1 b=0
XR10 VCC MQNC VEE rppd w=0.5e-6 l=0.95e-6 m=1 b=0
XQ8 MQNC MXN MQN VEE npn13G2 Nx=1
XR8 MQN VEE VEE rppd w=0.5e-6 l=13.5e-6 m=1 b=0

* SLAVE LATCH
* Transparent while CK is high.
XR3 VCC SX VEE rppd w=1e-6 l=3.15e-6 m=1 b=0
XR4 VCC SXN VEE rppd w=1e-6 l=3.15e-6 m=1 b=0
XQ21 SXN MQ SNA VEE npn13G2 Nx=1
XQ22 SX MQN SNA VEE npn13G2 Nx=1
XQ23 SXN Q SNB VEE npn13G2 Nx=1
XQ24 SX QN SNB VEE npn13G2 Nx=1
XQ25 SNA CKL STAIL VEE npn13G2 Nx=1
XQ26 SNB CKLN STAIL VEE npn13G2 Nx=1
XM2 STAIL VBIAS VEE VEE sg13_lv_nmos w=16e-6 l=1e-6 ng=8 m=1
XR29 VCC QC VEE rppd w=0.5e-6 l=0.95e-6 m=1 b=0
XQ27 QC SX Q VEE npn13G2 Nx=1
XR27 Q VEE VEE rppd w=0.5e-6 l=13.5e-6 m=1 b=0
XR30 VCC QNC VEE rppd w=0.5e-6 l=0.95e-6 m=1 b=0
XQ28 QNC SXN QN VEE npn13G2 Nx=1
XR28 QN VEE VEE rppd w=0.5e-6 l=13.5e-6 m=1 b=0

* RESET SWITCH
* One-level switch at L1 on a cascode. R pulls the Q side (MX, SX) of both latches by one latch tail each; a latch
* holding 1 loses its state above about 0.7 tails, where its hold loop folds. XQ14 carries the whole current while
* R is low, into the load XR13, so that it settles at 2 VBE less that drop. It is one device because the extraction
* would give two devices in its place new names.
XQ12 MX R RE VEE npn13G2 Nx=1
XQ13 SX R RE VEE npn13G2 Nx=1
XQ14 RC RN RE VEE npn13G2 Nx=1
XR13 VCC RC VEE rppd w=0.5e-6 l=1.96e-6 m=2 b=0
XQ16 RE RB RS VEE npn13G2 Nx=2
XR16 VCC RB VEE rppd w=0.5e-6 l=19.5e-6 m=1 b=0
XR17 RB VEE VEE rppd w=0.5e-6 l=19.5e-6 m=1 b=0
XR15 RS RT VEE rppd w=0.5e-6 l=0.5e-6 m=2 b=0
XM3 RT VBIAS VEE VEE sg13_lv_nmos w=32e-6 l=1e-6 ng=16 m=1
.ends
