* A stand-in CMLLAT_X1 for the BIASREF_X1 benches. Its tail is set by a source, and its clock pair switches with
* the coupling bench's clock, low at 0.5 ns and high again at 1.5 ns.
.param tail_v=0.8 ckl_high=1.64 ckl_low=1.3

.subckt CMLLAT_X1 D DN CK CKN Q QN VCC VEE VBIAS

* INNER NODES
VTAIL tail VEE {tail_v}
VCKL ckl VEE pwl(0 {ckl_high} 0.5n {ckl_high} 0.52n {ckl_low} 1.5n {ckl_low} 1.52n {ckl_high})
VCKLN ckln VEE pwl(0 {ckl_low} 0.5n {ckl_low} 0.52n {ckl_high} 1.5n {ckl_high} 1.52n {ckl_low})

* DEVICES PROBED BY NAME
XQ5 VCC ckl e5 VEE npn13G2 Nx=1
XQ6 VCC ckln e6 VEE npn13G2 Nx=1
RE5 e5 VEE 5k
RE6 e6 VEE 5k
RQ Q VEE 7k
RQN QN VEE 7k
.ends
