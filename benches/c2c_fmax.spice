CML2CMOS_X1 output swing against input frequency
.include ../cells/CML2CMOS_X1/CML2CMOS_X1.spice
.include ../cells/BIASREF_X1/BIASREF_X1.spice
.include /opt/pdk/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
.param vdd=3.3 vdd_cmos=1.2 vswing=0.35 ifollow=0.3m freq=1g cycles=16

* SUPPLIES
VCC VCC 0 {vdd}
VEE VEE 0 0
VDD VDD 0 {vdd_cmos}

* VBIAS
XBIAS VBIAS VCC 0 BIASREF_X1

* L1 DRIVERS
* A square wave at freq with 30 ps edges at the driver bases.
VSEL SEL 0 pulse(1 0 {0.5 / freq} 30p 30p {0.5 / freq - 30p} {1 / freq})
BAB AB 0 V = v(VCC) - {vswing} * (1 - v(SEL))
BANB ANB 0 V = v(VCC) - {vswing} * v(SEL)
XQA VCC AB A VEE npn13G2 Nx=1
XQAN VCC ANB AN VEE npn13G2 Nx=1
IA A VEE {ifollow}
IAN AN VEE {ifollow}

* CELL
* VCC and VDD are fed through 0 V sources, which read the supply currents.
VSUPPLY VCC VCCD 0
VSUPPLYD VDD VDDD 0
XDUT A AN Y VCCD VEE VBIAS VDDD CML2CMOS_X1
XLOAD1 LOAD1 Y VDD VEE sg13g2_inv_1
XLOAD2 LOAD2 Y VDD VEE sg13g2_inv_1
XLOAD3 LOAD3 Y VDD VEE sg13g2_inv_1
XLOAD4 LOAD4 Y VDD VEE sg13g2_inv_1

* RUN LENGTH
* The last four periods are judged. The times reach the control section as the voltages of two sources, because it
* cannot read a .param.
.param t_end={cycles / freq} t_judge={(cycles - 4) / freq}
VEND TEND 0 {t_end}
VJUDGE TJUDGE 0 {t_judge}

.option method=gear reltol=1e-4 chgtol=1e-16

.control
op
let t_end = v(tend)
let t_judge = v(tjudge)
set t_end = $&t_end
set t_judge = $&t_judge
tran 2p $t_end 0 2p
let y_share = v(y) / v(vdd)
meas tran y_max_share max y_share from=$t_judge to=$t_end
meas tran y_min_share min y_share from=$t_judge to=$t_end
let supply_ma = 1000 * i(vsupply)
let supply_cmos_ma = 1000 * i(vsupplyd)
meas tran supply_avg_ma avg supply_ma from=$t_judge to=$t_end
meas tran supply_cmos_avg_ma avg supply_cmos_ma from=$t_judge to=$t_end
.endc
.end
