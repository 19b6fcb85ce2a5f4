CML2CMOS_X1 delays, full swing, duty cycle and supply currents at one input frequency
.include ../cells/CML2CMOS_X1/CML2CMOS_X1.spice
.include ../cells/BIASREF_X1/BIASREF_X1.spice
.include /opt/pdk/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
.param vdd=3.3 vdd_cmos=1.2 vswing=0.35 ifollow=0.3m freq=1g edge=30p settle=60n warm=6 judged=4 tail=1n
.csparam period={1 / freq} t_clock={settle} warm={warm} judged={judged} tail={tail}

* SUPPLIES
* The run starts from zero and ramps both supplies in 2 ns, as c2c_r1 does, because an operating point of the
* extracted BIASREF_X1 does not converge reliably. There is no op and no DC analysis.
VCC VCC 0 pwl(0 0 2n {vdd})
VEE VEE 0 0
VDD VDD 0 pwl(0 0 2n {vdd_cmos})

* VBIAS
XBIAS VBIAS VCC 0 BIASREF_X1

* L1 DRIVERS
* SEL is 1 while A is high. A is held high until settle, then toggles at freq, falling first. With only this
* cell on VBIAS, the extracted BIASREF_X1 is within 0.01 % of its final VBIAS 40 ns after the ramp at tt and ss,
* against the 100 ns that row biasref_startup allows into the full fanout, so settle is 60 ns.
VSEL SEL 0 pulse(1 0 {settle} {edge} {edge} {0.5 / freq - edge} {1 / freq})
BAB AB 0 V = v(VCC) - {vswing} * (1 - v(SEL))
BANB ANB 0 V = v(VCC) - {vswing} * v(SEL)
XQA VCC AB A VEE npn13G2 Nx=1
XQAN VCC ANB AN VEE npn13G2 Nx=1
IA A VEE pwl(0 0 2n {ifollow})
IAN AN VEE pwl(0 0 2n {ifollow})

* CELL
* VCC and VDD are fed through 0 V sources, which read the supply currents. Y drives four sg13g2_inv_1 inputs.
VSUPPLY VCC VCCD 0
VSUPPLYD VDD VDDD 0
XDUT A AN Y VCCD VEE VBIAS VDDD CML2CMOS_X1
XLOAD1 LOAD1 Y VDD VEE sg13g2_inv_1
XLOAD2 LOAD2 Y VDD VEE sg13g2_inv_1
XLOAD3 LOAD3 Y VDD VEE sg13g2_inv_1
XLOAD4 LOAD4 Y VDD VEE sg13g2_inv_1

.option method=gear reltol=1e-4 chgtol=1e-16

.control

* RUN LENGTH
* From t_clock, warm periods bring the cell into its periodic state and the next judged periods are read; tail
* leaves room for the Y edges that follow the last judged input edge. The step is held at 20 ps at every
* frequency: at 3 GHz a step of a fiftieth of the period moved the Y levels by only 0.2 % of VDD and took 2.5
* times as long.
let t_judge = t_clock + warm * period
let t_judged_end = t_judge + judged * period
let t_stop = t_judged_end + tail
set t_stop = $&t_stop
tran 20p $t_stop
let ad = v(a) - v(an)
meas tran vdd_v find v(vdd) at=$&t_judge
let y_share = v(y) / vdd_v

* SWING IN EACH JUDGED PERIOD
let full_periods = 0
let crossing_periods = 0
let high_periods = 0
let low_periods = 0
let k = 0
while k < judged
  let t_from = t_judge + k * period
  let t_to = t_from + period
  meas tran y_low_share min y_share from=$&t_from to=$&t_to
  meas tran y_high_share max y_share from=$&t_from to=$&t_to
  let full_periods = full_periods + (y_low_share lt 0.1) * (y_high_share gt 0.9)
  let crossing_periods = crossing_periods + (y_low_share lt 0.5) * (y_high_share gt 0.5)
  let high_periods = high_periods + (y_low_share ge 0.5)
  let low_periods = low_periods + (y_high_share le 0.5)
  let k = k + 1
end
let y_full_swing = full_periods eq judged
print y_full_swing

* SUPPLY CURRENTS
let supply = 1000 * i(vsupply)
let supply_cmos = 1000 * i(vsupplyd)
meas tran supply_ma avg supply from=$&t_judge to=$&t_judged_end
meas tran supply_cmos_ma avg supply_cmos from=$&t_judge to=$&t_judged_end

* DUTY CYCLE
* Y is high from each rise through half of VDD to the fall that follows it. A Y that stays on one side of half
* of VDD through the judged periods is high for all or none of each.
if crossing_periods eq judged
  let high_sum = 0
  let k = 0
  while k < judged
    let t_from = t_judge + k * period
    meas tran y_rise_s when y_share=0.5 rise=1 td=$&t_from
    meas tran y_fall_s when y_share=0.5 fall=1 td=$&y_rise_s
    let high_sum = high_sum + y_fall_s - y_rise_s
    let k = k + 1
  end
  let duty_error_pct = 100 * (high_sum / judged / period - 0.5)
  print duty_error_pct
else
  if high_periods eq judged
    let duty_error_pct = 50
    print duty_error_pct
  end
  if low_periods eq judged
    let duty_error_pct = -50
    print duty_error_pct
  end
end

* DELAYS
* Each edge of A - AN pairs with the next edge of Y the same way, which holds while the delay is below a period.
* Only a Y that swings fully is timed, because one that does not may skip an edge and pair a period late.
if y_full_swing
  let rise_sum = 0
  let fall_sum = 0
  let k = 0
  while k < judged
    let t_from = t_judge + k * period
    meas tran a_rise_s when ad=0 rise=1 td=$&t_from
    meas tran y_rise_s when y_share=0.5 rise=1 td=$&a_rise_s
    meas tran a_fall_s when ad=0 fall=1 td=$&a_rise_s
    meas tran y_fall_s when y_share=0.5 fall=1 td=$&a_fall_s
    let rise_sum = rise_sum + y_rise_s - a_rise_s
    let fall_sum = fall_sum + y_fall_s - a_fall_s
    let k = k + 1
  end
  let delay_rise_ps = 1e12 * rise_sum / judged
  let delay_fall_ps = 1e12 * fall_sum / judged
  print delay_rise_ps
  print delay_fall_ps
end
.endc
.end
