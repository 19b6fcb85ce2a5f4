* A stand-in BIASREF_X1 whose inner nodes are set by sources, so that the figures of the BIASREF_X1 benches are
* known beforehand. Nodes on the VCC side are drops from VCC, so they follow the ramp. The bases of XQ5, XQ8 and
* XQ10 are fed by currents, so their collector currents are 100 times those. The other npn13G2 sit with their base
* on their emitter and carry nothing.
.param iref=100u iref_per_v=0 iref_per_v2=0 iref_per_k=0 fast_end=1 slow_end=1 replica=100u
.param vbias_v=0.64 vbias_per_v=0 vbias_per_k=0 settle=40n
.param leave=1 leave_at=2 back_at=3 dip=0 bump=0
.param pa_drop=0.8 zf_drop=0.75 f_drop=1.8 kd_drop=0.9 ke_drop=1.9 d_v=0.85
.param pa_fast=0.8 pa_slow=0.8 d_fast=0.85 d_slow=0.85 f_fast=1.8 f_slow=1.8 ke_fast=1.9 ke_slow=1.9
* The deck's VCC ramp picks the fast or slow values. Decks without a ramp get the fast ones.
.param ramp=1n
.param end_ratio={ramp < 1u ? fast_end : slow_end}
.param pa_top={ramp < 1u ? pa_fast : pa_slow} d_top={ramp < 1u ? d_fast : d_slow}
.param f_top={ramp < 1u ? f_fast : f_slow} ke_top={ramp < 1u ? ke_fast : ke_slow}

.subckt BIASREF_X1 VBIAS VCC VEE

* REFERENCE CURRENT
* The VCC and temperature terms are taken about the run's point. The end ratio scales the current after 50 ns of
* a transient, the fast or the slow one as the deck's ramp says.
BIB5 VEE pb i = max(1e-9, {iref / 100} * (1 + {iref_per_v} * (v(vcc, vee) - {vdd}) +
+ {iref_per_v2} * (v(vcc, vee) - {vdd}) * (v(vcc, vee) - {vdd}) + {iref_per_k} * (temper - 27)) *
+ (time > 50e-9 ? {end_ratio} : 1))
XQ5 zf pb f VEE npn13G2 Nx=1
BIB10 VEE z i = 1e-8
XQ10 kd z ke VEE npn13G2 Nx=1
IB8 VEE t2 {replica / 100}
XQ8 y t2 d VEE npn13G2 Nx=1

* VBIAS
* Held at 0 V until settle, then at its value, which may leave by leave (a ratio) from leave_at to back_at. A dip
* at 0.6 ns and a bump at 1.6 ns, 200 ps each, stand for clock coupling.
BVBIAS vset VEE v = {vbias_v} + {vbias_per_v} * (v(vcc, vee) - {vdd}) + {vbias_per_k} * (temper - 27)
VSHAPE vshape 0 dc 1 pwl(0 0 {settle - 10p} 0 {settle} 1 {leave_at} 1 {leave_at + 10p} {leave} {back_at} {leave}
+ {back_at + 10p} 1)
BSHAPED vshaped VEE v = v(vset, VEE) * v(vshape)
VCOUPLE VBIAS vshaped dc 0 pwl(0 0 0.6n 0 0.62n {-dip} 0.8n {-dip} 0.82n 0 1.6n 0 1.62n {bump} 1.8n {bump} 1.82n 0)

* INNER NODES
VPA VCC pa pwl(0 {pa_drop} 30n {pa_drop} 31n {pa_top} 40n {pa_top} 41n {pa_drop})
VKA VCC ka 1.6
VKB VCC kb 1.6
VCA ca VEE 1.4
VEA ea VEE 0.36
VB b VEE 1.05
VCB cb VEE 1.5
VE e VEE 0.3
VZF VCC zf {zf_drop}
VF VCC f pwl(0 {f_drop} 30n {f_drop} 31n {f_top} 40n {f_top} 41n {f_drop})
VT1 VCC t1 0.85
VY VCC y 1.45
VD d VEE pwl(0 {d_v} 30n {d_v} 31n {d_top} 40n {d_top} 41n {d_v})
VKC VCC kc 0.8
VKD VCC kd {kd_drop}
VKE VCC ke pwl(0 {ke_drop} 30n {ke_drop} 31n {ke_top} 40n {ke_top} 41n {ke_drop})
VSND snd VEE 1.2
VSN sn VEE 1.95
VSE VCC se 1.65

* OTHER NPN13G2
XQ1 pa ka ka VEE npn13G2 Nx=1
XQ2 kb kb kb VEE npn13G2 Nx=1
XQ3 ca ea ea VEE npn13G2 Nx=1
XQ4 cb e e VEE npn13G2 Nx=1
XQ6 VCC t1 t1 VEE npn13G2 Nx=1
XQ7 t1 t1 t1 VEE npn13G2 Nx=1
XQ9 VCC kc kc VEE npn13G2 Nx=1
XQ11 pa se se VEE npn13G2 Nx=1
XQ12 snd e e VEE npn13G2 Nx=1
XQ13 sn snd snd VEE npn13G2 Nx=1
.ends
