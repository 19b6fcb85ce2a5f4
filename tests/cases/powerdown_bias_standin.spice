* A stand-in BIASREF_X1 for the power-down bench, its inner nodes set by sources.
* Nodes that follow VCC are given as drops from VCC; B, EA and E sit on VEE.
.param pa_drop=0.8 ka_drop=1.5 pb_drop=0.9 kb_drop=1.6 f_drop=1.7 t1_drop=0.85 t2_drop=1.7 d_drop=2.5
.param kc_drop=0.8 z_drop=0.9 ke_drop=1.7 sn_drop=1.4 se_drop=1.9 snd_drop=2.2 b_v=1.05 ea_v=0.35 e_v=0.3

.subckt BIASREF_X1 VBIAS VCC VEE
VPA VCC pa {pa_drop}
VKA VCC ka {ka_drop}
VPB VCC pb {pb_drop}
VKB VCC kb {kb_drop}
VF VCC f {f_drop}
VT1 VCC t1 {t1_drop}
VT2 VCC t2 {t2_drop}
VD VCC d {d_drop}
VKC VCC kc {kc_drop}
VZ VCC z {z_drop}
VKE VCC ke {ke_drop}
VSN VCC sn {sn_drop}
VSE VCC se {se_drop}
VSND VCC snd {snd_drop}
VB b VEE {b_v}
VEA ea VEE {ea_v}
VE e VEE {e_v}
RBIAS VBIAS VEE 10k
.ends
