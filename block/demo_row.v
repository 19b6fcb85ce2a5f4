// Tiled demonstrator: the central cells in one abutted, strapped row.
module demo_row (D, DN, CK, CKN, R, RN, Y);
  input D, DN, CK, CKN, R, RN;
  output Y;

  wire sync1_q, sync1_qn, sync2_q, sync2_qn, latch_q, latch_qn;

  CMLDFFR_X1 u_sync1 (.D(D), .DN(DN), .CK(CK), .CKN(CKN), .R(R), .RN(RN), .Q(sync1_q), .QN(sync1_qn));
  CMLLAT_X1 u_latch (.D(sync2_q), .DN(sync2_qn), .CK(CK), .CKN(CKN), .Q(latch_q), .QN(latch_qn));
  BIASREF_X1 u_bias ();
  CMLDFFR_X1 u_sync2 (.D(sync1_q), .DN(sync1_qn), .CK(CK), .CKN(CKN), .R(R), .RN(RN), .Q(sync2_q), .QN(sync2_qn));
  CML2CMOS_X1 u_conv (.A(latch_q), .AN(latch_qn), .Y(Y));
endmodule
