BIASREF_X1 reference current, VBIAS, supply and temperature drift, start-up into its fanout
.include ../cells/BIASREF_X1/BIASREF_X1.spice
.param vdd=3.3 ramp=1n fanout=40 track_um=1200 track_w_um=0.4 rsheet=0.103 carea=1.2e-17 cedge=4.48e-17

* SUPPLIES
* The DC value serves the operating point and the sweeps. The transients start from 0 V and ramp VCC in ramp.
VCC VCC 0 dc {vdd} pwl(0 0 {ramp} {vdd})
VEE VEE 0 0

XDUT VBIAS VCC VEE BIASREF_X1

* VBIAS TRACK AND FANOUT
* Metal3 from the kit's technology LEF (0.103 ohm/sq, 1.2e-5 pF/um2 of area and 4.48e-5 pF/um of edge) as four
* sections, each with a quarter of the tail sources at its far end. The tails' drains sit at about a quarter of
* VCC, where a two-level tail settles, and follow the ramp.
.param rsection={rsheet * track_um / track_w_um / 4} csection={track_um / 4 * (track_w_um * carea + 2 * cedge)}
RT1 VBIAS VB1 {rsection}
RT2 VB1 VB2 {rsection}
RT3 VB2 VB3 {rsection}
RT4 VB3 VB4 {rsection}
CT0 VBIAS VEE {csection / 2}
CT1 VB1 VEE {csection}
CT2 VB2 VEE {csection}
CT3 VB3 VEE {csection}
CT4 VB4 VEE {csection / 2}
.csparam fanout={fanout} track_ff={4e15 * csection}
ETAILS TAILS VEE VCC VEE 0.26
XMLOAD1 TAILS VB1 VEE VEE sg13_lv_nmos w=16e-6 l=1e-6 ng=8 m={fanout / 4}
XMLOAD2 TAILS VB2 VEE VEE sg13_lv_nmos w=16e-6 l=1e-6 ng=8 m={fanout / 4}
XMLOAD3 TAILS VB3 VEE VEE sg13_lv_nmos w=16e-6 l=1e-6 ng=8 m={fanout / 4}
XMLOAD4 TAILS VB4 VEE VEE sg13_lv_nmos w=16e-6 l=1e-6 ng=8 m={fanout / 4}

* MIRRORED SOURCE
* One CMLLAT_X1 tail on VBIAS with its drain held where the replica's drain sits at tt.
VCOPY COPY VEE 0.85
XMCOPY COPY VBIAS VEE VEE sg13_lv_nmos w=16e-6 l=1e-6 ng=8 m=1

* TAIL GATE CAPACITANCE
* A copy of XM1 whose gate follows VBIAS through an ideal buffer, so its AC current loads nothing else
EGATE GATEDC VEE VBIAS VEE 1
VGATE GATEDC GATE dc 0 ac 1
VGATED GATED VEE 0.85
XMGATE GATED GATE VEE VEE sg13_lv_nmos w=16e-6 l=1e-6 ng=8 m=1

* LOAD SEGMENT
* One rppd of the CML load's geometry at the current a CMLLAT_X1 load carries, four times the reference.
ISEGMENT VEE SEGMENT 400u
XRSEGMENT SEGMENT VEE VEE rppd w=0.5e-6 l=1.45e-6 m=1 b=0

.option method=gear reltol=1e-4 chgtol=1e-16

.control
save all
foreach device xq1 xq2 xq3 xq4 xq5 xq6 xq7 xq8 xq9 xq10 xq11 xq12 xq13
  save @q.xdut.{$device}.qnpn13g2[ic] @q.xdut.{$device}.qnpn13g2[ib]
end

* OPERATING POINT
* ngspice numbers the plots in run order: op1, ac1, dc1, tran1, tran2, dc2. Figures that compare two analyses
* name their plots.
op
let iref_ua = 1e6 * @q.xdut.xq5.qnpn13g2[ic]
let vbias_v = v(vbias) - v(vee)
let b_v = v(xdut.b) - v(vee)
let d_v = v(xdut.d) - v(vee)
let segment_ohm = v(segment) / 400u
let swing_ref_v = 4 * iref_ua * 1e-6 * segment_ohm
let tail_copy_ua = -1e6 * i(vcopy)
print iref_ua vbias_v b_v d_v segment_ohm swing_ref_v tail_copy_ua

* REFERENCE DEVICES
let xq1_vce_v = v(xdut.pa) - v(xdut.ka)
let xq2_vce_v = v(xdut.pb) - v(xdut.kb)
let xq3_vce_v = v(xdut.ca) - v(xdut.ea)
let xq4_vce_v = v(xdut.cb) - v(xdut.e)
let xq5_vce_v = v(xdut.zf) - v(xdut.f)
let xq6_vce_v = v(vcc) - v(xdut.t1)
let xq7_vce_v = v(xdut.t1) - v(xdut.t2)
let xq8_vce_v = v(xdut.y) - v(xdut.d)
let xq9_vce_v = v(vcc) - v(xdut.kc)
let xq10_vce_v = v(xdut.kd) - v(xdut.ke)
let xq11_vce_v = v(xdut.pa) - v(xdut.se)
let xq12_vce_v = v(xdut.snd) - v(xdut.e)
let xq13_vce_v = v(xdut.sn) - v(xdut.snd)
print xq1_vce_v xq2_vce_v xq3_vce_v xq4_vce_v xq5_vce_v xq6_vce_v xq7_vce_v xq8_vce_v xq9_vce_v xq10_vce_v
print xq11_vce_v xq12_vce_v xq13_vce_v
let xq1_ib_ua = 1e6 * @q.xdut.xq1.qnpn13g2[ib]
let xq2_ib_ua = 1e6 * @q.xdut.xq2.qnpn13g2[ib]
let xq3_ib_ua = 1e6 * @q.xdut.xq3.qnpn13g2[ib]
let xq4_ib_ua = 1e6 * @q.xdut.xq4.qnpn13g2[ib]
let xq5_ib_ua = 1e6 * @q.xdut.xq5.qnpn13g2[ib]
let xq6_ib_ua = 1e6 * @q.xdut.xq6.qnpn13g2[ib]
let xq7_ib_ua = 1e6 * @q.xdut.xq7.qnpn13g2[ib]
let xq8_ib_ua = 1e6 * @q.xdut.xq8.qnpn13g2[ib]
let xq9_ib_ua = 1e6 * @q.xdut.xq9.qnpn13g2[ib]
let xq10_ib_ua = 1e6 * @q.xdut.xq10.qnpn13g2[ib]
let xq11_ib_ua = 1e6 * @q.xdut.xq11.qnpn13g2[ib]
let xq12_ib_ua = 1e6 * @q.xdut.xq12.qnpn13g2[ib]
let xq13_ib_ua = 1e6 * @q.xdut.xq13.qnpn13g2[ib]
print xq1_ib_ua xq2_ib_ua xq3_ib_ua xq4_ib_ua xq5_ib_ua xq6_ib_ua xq7_ib_ua xq8_ib_ua xq9_ib_ua xq10_ib_ua
print xq11_ib_ua xq12_ib_ua xq13_ib_ua

* FANOUT
ac lin 1 1meg 1meg
let tail_gate_ff = 1e15 * abs(imag(i(vgate))) / (2 * pi * 1meg)
let fanout_pf = 1e-3 * (fanout * tail_gate_ff + track_ff)
print tail_gate_ff fanout_pf

* SUPPLY SWEEP
dc vcc 3.135 3.465 0.011
let iref = 1e6 * @q.xdut.xq5.qnpn13g2[ic]
let vbias = v(vbias) - v(vee)
meas dc iref_vcc_max_ua max iref
meas dc iref_vcc_min_ua min iref
meas dc vbias_vcc_max_v max vbias
meas dc vbias_vcc_min_v min vbias
let iref_vcc_change_pct = 100 * (iref_vcc_max_ua - iref_vcc_min_ua) / op1.iref_ua
let vbias_vcc_change_mv = 1000 * (vbias_vcc_max_v - vbias_vcc_min_v)
print iref_vcc_change_pct vbias_vcc_change_mv

* START-UP
* The same lines judge the 1 ns ramp (plot tran1) and the 1 ms ramp (plot tran2). The 1 ms ramp runs with a
* coarse maximum step, since the cell follows it quasi-statically. A reset drops every save, and a device
* vector that is not saved reads as one number, so the probe is saved again after it.
foreach run 1 2
  if $run = 1
    set speed = fast
    set tstop = 300n
    tran 0.1n $tstop
  else
    set speed = slow
    set tstop = 1.05m
    alterparam ramp=1m
    reset
    save all @q.xdut.xq5.qnpn13g2[ic]
    tran 0.1u $tstop 0 0.5u
  end
  let iref = 1e6 * @q.xdut.xq5.qnpn13g2[ic]
  meas tran {$speed}_iref_end_ua find iref at=$tstop

  * MOS TERMINAL PAIRS
  * Every body is tied to its source, so VGB equals VGS and these ten differences are every VGS, VGD and VDS
  * of XM1 to XM9. XM7 (on T1), XM8 and XM9 are gate capacitors.
  let pa_vcc = abs(v(xdut.pa) - v(vcc))
  let pa_pb = abs(v(xdut.pa) - v(xdut.pb))
  let pb_vcc = abs(v(xdut.pb) - v(vcc))
  let zf_vcc = abs(v(xdut.zf) - v(vcc))
  let zf_z = abs(v(xdut.zf) - v(xdut.z))
  let z_vcc = abs(v(xdut.z) - v(vcc))
  let z_t1 = abs(v(xdut.z) - v(xdut.t1))
  let vbias_vee = abs(v(vbias) - v(vee))
  let vbias_d = abs(v(vbias) - v(xdut.d))
  let d_vee = abs(v(xdut.d) - v(vee))
  let mos_1 = 0.5 * (pa_vcc + pa_pb + abs(pa_vcc - pa_pb))
  let mos_2 = 0.5 * (mos_1 + pb_vcc + abs(mos_1 - pb_vcc))
  let mos_3 = 0.5 * (mos_2 + zf_vcc + abs(mos_2 - zf_vcc))
  let mos_4 = 0.5 * (mos_3 + zf_z + abs(mos_3 - zf_z))
  let mos_5 = 0.5 * (mos_4 + z_vcc + abs(mos_4 - z_vcc))
  let mos_6 = 0.5 * (mos_5 + vbias_vee + abs(mos_5 - vbias_vee))
  let mos_7 = 0.5 * (mos_6 + vbias_d + abs(mos_6 - vbias_d))
  let mos_8 = 0.5 * (mos_7 + d_vee + abs(mos_7 - d_vee))
  let mos_worst = 0.5 * (mos_8 + z_t1 + abs(mos_8 - z_t1))
  meas tran {$speed}_mos_max_v max mos_worst

  * CURRENT-FED NPN13G2
  let xq5_vce = v(xdut.zf) - v(xdut.f)
  let xq10_vce = v(xdut.kd) - v(xdut.ke)
  meas tran {$speed}_xq5_vce_max_v max xq5_vce
  meas tran {$speed}_xq10_vce_max_v max xq10_vce
end

* SETTLING AFTER THE 1 NS RAMP
setplot tran1
let out = abs(v(vbias) - op1.vbias_v) gt (0.01 * op1.vbias_v)
meas tran vbias_settled_s when out=0.5 fall=last
let startup_ns = 1e9 * vbias_settled_s - 1
let started_fast = fast_iref_end_ua gt (0.5 * op1.iref_ua)
let started_slow = tran2.slow_iref_end_ua gt (0.5 * op1.iref_ua)
let mos_startup_max_v = 0.5 * (fast_mos_max_v + tran2.slow_mos_max_v + abs(fast_mos_max_v - tran2.slow_mos_max_v))
let vce_fast = 0.5 * (fast_xq5_vce_max_v + fast_xq10_vce_max_v + abs(fast_xq5_vce_max_v - fast_xq10_vce_max_v))
let vce_slow = 0.5 * (tran2.slow_xq5_vce_max_v + tran2.slow_xq10_vce_max_v + abs(tran2.slow_xq5_vce_max_v - tran2.slow_xq10_vce_max_v))
let vce_current_fed_startup_max_v = 0.5 * (vce_fast + vce_slow + abs(vce_fast - vce_slow))
print startup_ns
print started_fast
print started_slow
print mos_startup_max_v
print vce_current_fed_startup_max_v

* TEMPERATURE SWEEP
dc temp -40 125 5
let iref = 1e6 * @q.xdut.xq5.qnpn13g2[ic]
let vbias = v(vbias) - v(vee)
meas dc iref_temp_max_ua max iref
meas dc iref_temp_min_ua min iref
meas dc vbias_temp_max_v max vbias
meas dc vbias_temp_min_v min vbias
let iref_temp_change_pct = 100 * (iref_temp_max_ua - iref_temp_min_ua) / op1.iref_ua
let vbias_temp_change_mv = 1000 * (vbias_temp_max_v - vbias_temp_min_v)
print iref_temp_change_pct vbias_temp_change_mv
.endc
.end
