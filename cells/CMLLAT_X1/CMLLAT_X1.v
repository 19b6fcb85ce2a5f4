// D latch, transparent while CK is high.
module CMLLAT_X1 (D, DN, CK, CKN, Q, QN);
  input D, DN, CK, CKN;
  output Q, QN;
  reg state;

  always @*
    if (CK && !CKN)
      state = D;

  assign Q = state;
  assign QN = ~state;
endmodule
