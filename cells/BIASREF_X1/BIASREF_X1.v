// Bias reference of a CML row; VBIAS is an analog line with no logic level.
module BIASREF_X1 (VBIAS);
  output VBIAS;
endmodule
