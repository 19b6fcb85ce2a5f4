* A stand-in CML2CMOS_X1 whose collectors swing by a set amount in each input state, the rest of its inner nodes set by sources.
.param swing_high=0.53 swing_low=0.53 drive_high=0.19 drive_low=0.19 e_v=2.2 ce_v=0.8 ct_v=0.6

.subckt CML2CMOS_X1 A AN Y VCC VEE VBIAS VDD

* CURRENT SWITCH
* XQ1 pulls CN down while A is above AN, XQ2 pulls C down otherwise.
BC c VEE V = v(VCC) - v(VEE) - (v(A) > v(AN) ? 0 : {swing_low})
BCN cn VEE V = v(VCC) - v(VEE) - (v(A) > v(AN) ? {swing_high} : 0)
VE e VEE {e_v}
VCE ce VEE {ce_v}
VCT ct VEE {ct_v}

* PAIR GATES
BG g VEE V = v(A) > v(AN) ? 0.7 + {drive_high} : 0.7
BGN gn VEE V = v(A) > v(AN) ? 0.7 : 0.7 + {drive_low}

* OUTPUT
BY Y VEE V = v(A) > v(AN) ? v(VDD) - v(VEE) : 0
.ends
