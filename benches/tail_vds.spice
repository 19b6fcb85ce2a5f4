CMLLAT_X1 tail current against drain voltage at the worst headroom point, biased by BIASREF_X1
.include ../cells/BIASREF_X1/BIASREF_X1.spice
.include ../cells/CMLLAT_X1/CMLLAT_X1.spice
.param vdd=3.3 vee_drop=0 vswing=0.35

* SUPPLIES
* BIASREF_X1 sits on the VEE of a strap (node 0). The latch and the tail copy sit where VEE has risen by
* vee_drop, so the drop takes headroom and gate voltage from their tails, as it does along a row.
VCC VCC 0 {vdd}
VEE VEE 0 {vee_drop}

XBIAS VBIAS VCC 0 BIASREF_X1

.include rppd_drivers.spice

XLAT D DN CK CKN Q QN VCC VEE VBIAS CMLLAT_X1

* TAIL COPY
* A copy of XM1 on the same VBIAS and VEE, its drain swept in the DC analysis
VCOPY COPY VEE 0.85
XMCOPY COPY VBIAS VEE VEE sg13_lv_nmos w=16e-6 l=1e-6 ng=8 m=1

.option method=gear reltol=1e-4 chgtol=1e-16

.control
save all @q.xlat.xq5.qnpn13g2[ie] @q.xlat.xq6.qnpn13g2[ie] @q.xbias.xq8.qnpn13g2[ie]
dc vcopy 0.1 1.4 0.002
let copy_ua = -1e6 * i(vcopy)
let tail_vds = v(xlat.tail) - v(vee)
let replica_vds = v(xbias.d)
let latch_tail = -1e6 * (@q.xlat.xq5.qnpn13g2[ie] + @q.xlat.xq6.qnpn13g2[ie])
let replica = -1e6 * @q.xbias.xq8.qnpn13g2[ie]

* HEADROOM
* The node voltages do not depend on the copy, so each is read at any one point of the sweep.
meas dc tail_vds_v find tail_vds at=0.85
meas dc replica_vds_v find replica_vds at=0.85
meas dc latch_tail_ua find latch_tail at=0.85
meas dc replica_ua find replica at=0.85

* CURRENT CHANGE
meas dc copy_at_replica_ua find copy_ua at=$&replica_vds_v
meas dc copy_at_tail_ua find copy_ua at=$&tail_vds_v
let tail_change_pct = 100 * (copy_at_tail_ua / copy_at_replica_ua - 1)
let tail_to_replica_pct = 100 * (latch_tail_ua / (4 * replica_ua) - 1)
print tail_change_pct
print tail_to_replica_pct
.endc
.end
