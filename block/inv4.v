// four dynamic inverters, N and P alternating, on one clock pair, and an N carry
// stage whose late input C is the output of the first P stage
module inv4 (A, G, P, CK, CKB, Y, CB);
  input A;
  input G;
  input P;
  input CK;
  input CKB;
  output Y;
  output CB;

  wire y0;
  wire y1;
  wire y2;

  pc_ninv_1 stage0 (.A(A),  .CK(CK), .CKB(CKB), .Y(y0));
  pc_pinv_1 stage1 (.A(y0), .CK(CK), .CKB(CKB), .Y(y1));
  pc_ninv_1 stage2 (.A(y1), .CK(CK), .CKB(CKB), .Y(y2));
  pc_pinv_1 stage3 (.A(y2), .CK(CK), .CKB(CKB), .Y(Y));
  pc_ncarry_1 carry (.G(G), .P(P), .C(y1), .CK(CK), .CKB(CKB), .CB(CB));
endmodule
