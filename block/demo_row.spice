.subckt demo_row D DN CK CKN R RN Y VCC VEE VDD
XU_SYNC1 D DN CK CKN R RN SYNC1_Q SYNC1_QN VCC VEE VBIAS CMLDFFR_X1
XU_LATCH SYNC2_Q SYNC2_QN CK CKN LATCH_Q LATCH_QN VCC VEE VBIAS CMLLAT_X1
XU_BIAS VBIAS VCC VEE BIASREF_X1
XU_SYNC2 SYNC1_Q SYNC1_QN CK CKN R RN SYNC2_Q SYNC2_QN VCC VEE VBIAS CMLDFFR_X1
XU_CONV LATCH_Q LATCH_QN Y VCC VEE VBIAS VDD CML2CMOS_X1
.ends
