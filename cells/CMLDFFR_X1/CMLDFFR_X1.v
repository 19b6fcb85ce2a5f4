// Master-slave flip-flop on the rising CK edge, reset to 0 while R is high.
module CMLDFFR_X1 (D, DN, CK, CKN, R, RN, Q, QN);
  input D, DN, CK, CKN, R, RN;
  output Q, QN;
  reg state;

  always @(posedge CK or posedge R)
    if (R)
      state <= 1'b0;
    else
      state <= D;

  assign Q = state;
  assign QN = ~state;
endmodule
