// cml_latch: CML latch, transparent while CK is high; each pair is one bit
module cml_latch (D, D_N, CK, CK_N, Q, Q_N, VBN, VDD, VSS);
  input D, D_N, CK, CK_N;
  output Q, Q_N;
  input VBN;
  inout VDD, VSS;

  reg state;

  always @(*)
    if (CK)
      state = D;

  assign Q = state;
  assign Q_N = ~state;
endmodule
