* Stand-ins for the V_dig bench: the devices of bench_devices.spice with emitter and base resistance in the npn
.subckt npn13G2 c b e s Nx=1
Qnpn13g2 c b e standin_npn
.model standin_npn npn(is=1e-17 bf=100 re=100 rb=1000)
.ends

.subckt rppd 1 2 bn w=0.5e-6 l=1e-6 m=1 b=0
R1 1 2 {260 * l / w}
.ends

.subckt sg13_lv_nmos d g s b w=1e-6 l=1e-6 ng=1 m=1
M1 d g s b standin_nmos w={w} l={l}
.model standin_nmos nmos(level=1 vto=0.4 kp=200u)
.ends
