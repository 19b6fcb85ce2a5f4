set rows {
    {u_sync1 CMLDFFR_X1 u_bias1 BIASREF_X1 u_sync2 CMLDFFR_X1}
    {u_conv CML2CMOS_X1 u_bias2 BIASREF_X1 u_latch CMLLAT_X1}
}
set bias_nets {VBIAS1 VBIAS2}
