// four dynamic inverters, N and P alternating, on one clock pair, an N carry
// stage whose late input C is the output of the first P stage, a P carry stage
// whose late input CB is the N carry's output and whose GB comes from a static
// inverter, and the two static carry gates, one into the other
module inv4 (A, G, P, G1, PB, CK, CKB, Y, C, S);
  input A;
  input G;
  input P;
  input G1;
  input PB;
  input CK;
  input CKB;
  output Y;
  output C;
  output S;

  wire y0;
  wire y1;
  wire y2;
  wire cb;
  wire gb1;
  wire s0;

  pc_ninv_1 stage0 (.A(A),  .CK(CK), .CKB(CKB), .Y(y0));
  pc_pinv_1 stage1 (.A(y0), .CK(CK), .CKB(CKB), .Y(y1));
  pc_ninv_1 stage2 (.A(y1), .CK(CK), .CKB(CKB), .Y(y2));
  pc_pinv_1 stage3 (.A(y2), .CK(CK), .CKB(CKB), .Y(Y));
  pc_ncarry_1 carry0 (.G(G), .P(P), .C(y1), .CK(CK), .CKB(CKB), .CB(cb));
  pc_inv_1 invert (.A(G1), .Y(gb1));
  pc_pcarry_1 carry1 (.GB(gb1), .PB(PB), .CB(cb), .CK(CK), .CKB(CKB), .C(C));
  pc_a21oi_1 static0 (.A1(A), .A2(G), .B1(P), .Y(s0));
  pc_o21ai_1 static1 (.A1(s0), .A2(P), .B1(G), .Y(S));
endmodule
