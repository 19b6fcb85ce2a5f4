* A stand-in CMLLAT_X1 whose inner nodes are set by sources, so that a bench's figures are known beforehand.
.param tail_peak=1.0 tail_end=0.8 cc_v=2.4 ckl_high=1.6 ckl_low=1.25 ckln_high=1.6 ckln_low=1.25
.param x_first=2.95 x_second=3.3 xn_v=3.3 e9_first=0 e9_second=0

.subckt CMLLAT_X1 D DN CK CKN Q QN VCC VEE VBIAS

* INNER NODES
VTAIL tail VEE pwl(0 0 1n {tail_peak} 200n {tail_peak} 300n {tail_end})
VCC_ cc VEE {cc_v}
VCKL ckl VEE pwl(0 {ckl_high} 10n {ckl_high} 10.2n {ckl_low})
VCKLN ckln VEE pwl(0 {ckln_low} 10n {ckln_low} 10.2n {ckln_high})
VX x VEE pwl(0 {x_first} 10n {x_first} 10.2n {x_second})
VXN xn VEE {xn_v}
VE9 e9_return VEE pwl(0 {e9_first} 10n {e9_first} 10.2n {e9_second})

* DEVICES PROBED BY NAME
XQ5 VCC ckl e5 VEE npn13G2 Nx=1
XQ6 VCC ckln e6 VEE npn13G2 Nx=1
XQ7 VCC x Q VEE npn13G2 Nx=1
XQ8 VCC xn QN VEE npn13G2 Nx=1
XQ9 cc CK e9 VEE npn13G2 Nx=1
XQ10 cc CKN e10 VEE npn13G2 Nx=1
RE5 e5 VEE 5k
RE6 e6 VEE 5k
RQ Q VEE 7k
RQN QN VEE 7k
RE9 e9 e9_return 5k
RE10 e10 VEE 5k
.ends
