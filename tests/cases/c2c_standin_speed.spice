* A stand-in CML2CMOS_X1 for the speed bench, whose Y edges and supply currents are known beforehand.
.param y_tau_rise=100p y_tau_fall=100p y_stuck=0 r_vcc=3.3k i_vdd=0.4m

.subckt CML2CMOS_X1 A AN Y VCC VEE VBIAS VDD

* SUPPLY CURRENTS
* The VDD current follows Y, so its average over whole periods is half of i_vdd while both edges are equal.
RVCC VCC VEE {r_vcc}
BVDD VDD VEE I = {i_vdd} * v(yd)

* OUTPUT
* YD approaches the input state through y_tau_rise while it rises and y_tau_fall while it falls. A positive
* y_stuck holds Y high, a negative one low.
BYR yr VEE V = v(A) > v(AN) ? 1 : 0
BYD VEE yd I = 1p * (v(yr) - v(yd)) / (v(yr) > v(yd) ? {y_tau_rise} : {y_tau_fall})
CYD yd VEE 1p
BY Y VEE V = v(VDD) * ({y_stuck} > 0 ? 1 : {y_stuck} < 0 ? 0 : v(yd))
.ends
