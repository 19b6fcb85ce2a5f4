* Stand-ins for BIASREF_X1 and the kit's devices, each with a parameter that offsets one instance from the others.
.subckt BIASREF_X1 VBIAS VCC VEE
VBIAS VBIAS VEE 0.64
.ends

* dvbe adds to VBE through a source in the emitter.
.subckt npn13G2 c b e s Nx=1 dvbe=0
Qnpn13g2 c b ei standin_npn
VSHIFT ei e {dvbe}
.model standin_npn npn(is=1e-17 bf=100)
.ends

* dw scales the width, and with it the current, of a square-law device.
.subckt sg13_lv_nmos d g s b w=1e-6 l=1e-6 ng=1 m=1 dw=0
M1 d g s b standin_nmos w={w * (1 + dw)} l={l}
.model standin_nmos nmos(level=1 vto=0.4 kp=200u)
.ends

* dr scales the resistance.
.subckt rppd 1 2 bn w=0.5e-6 l=1e-6 m=1 b=0 dr=0
R1 1 2 {260 * l / w * (1 + dr)}
.ends
