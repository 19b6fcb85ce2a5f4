* A stand-in BIASREF_X1 for the V_dig bench. VBIAS of 1 V sets 576 uA in the stand-in tail, and the npn13G2 multipliers
* are those that the kit's wcs corner sets.
.param vbias=1.0 vbic_re=1.27 vbic_rbx=1.12 vbic_is=0.74 vbic_ibei=1.33
.subckt BIASREF_X1 VBIAS VCC VEE
VBIAS VBIAS VEE {vbias}
.ends
