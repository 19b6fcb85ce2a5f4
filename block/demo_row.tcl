# BIASREF_X1 at mid-row: 218.40 um of cells to its left and 216.00 um to its right.
set rows {
    {u_sync1 CMLDFFR_X1 u_latch CMLLAT_X1 u_bias BIASREF_X1 u_sync2 CMLDFFR_X1 u_conv CML2CMOS_X1}
}
set bias_nets {VBIAS}
