// four dynamic inverters, N and P alternating, on one clock pair, an N carry
// stage whose late input C is the output of the first P stage, and a P carry stage
// whose late input CB is the N carry's output
module inv4 (A, G, P, GB, PB, CK, CKB, Y, C);
  input A;
  input G;
  input P;
  input GB;
  input PB;
  input CK;
  input CKB;
  output Y;
  output C;

  wire y0;
  wire y1;
  wire y2;
  wire cb;

  pc_ninv_1 stage0 (.A(A),  .CK(CK), .CKB(CKB), .Y(y0));
  pc_pinv_1 stage1 (.A(y0), .CK(CK), .CKB(CKB), .Y(y1));
  pc_ninv_1 stage2 (.A(y1), .CK(CK), .CKB(CKB), .Y(y2));
  pc_pinv_1 stage3 (.A(y2), .CK(CK), .CKB(CKB), .Y(Y));
  pc_ncarry_1 carry0 (.G(G), .P(P), .C(y1), .CK(CK), .CKB(CKB), .CB(cb));
  pc_pcarry_1 carry1 (.GB(GB), .PB(PB), .CB(cb), .CK(CK), .CKB(CKB), .C(C));
endmodule
