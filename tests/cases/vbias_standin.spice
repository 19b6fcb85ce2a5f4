* A stand-in BIASREF_X1 for the latch benches, whose stand-in latch does not read VBIAS.
.subckt BIASREF_X1 VBIAS VCC VEE
VBIAS VBIAS VEE 0.64
.ends
