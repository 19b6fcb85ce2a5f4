* A stand-in BIASREF_X1 whose inner nodes are set by sources, so that the power-up bench's figures are known.
* Nodes on the VCC side are given as drops from VCC, so they follow the ramp.
.param pa_drop=0.8 pb_drop=0.9 zf_drop=0.75 z_drop=1.0 f_drop=1.7 kd_drop=1.0 ke_drop=1.9 t1_drop=0.85 d_v=0.9 vbias_v=0.64

.subckt BIASREF_X1 VBIAS VCC VEE
VPA VCC pa {pa_drop}
VPB VCC pb {pb_drop}
VZF VCC zf {zf_drop}
VZ VCC z {z_drop}
VF VCC f {f_drop}
VKD VCC kd {kd_drop}
VKE VCC ke {ke_drop}
VT1 VCC t1 {t1_drop}
VD d VEE {d_v}
VOUT out VEE {vbias_v}
ROUT out VBIAS 1k
.ends
