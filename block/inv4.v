// four dynamic inverters, N and P alternating, on one clock pair
module inv4 (A, CK, CKB, Y);
  input A;
  input CK;
  input CKB;
  output Y;

  wire y0;
  wire y1;
  wire y2;

  pc_ninv_1 stage0 (.A(A),  .CK(CK), .CKB(CKB), .Y(y0));
  pc_pinv_1 stage1 (.A(y0), .CK(CK), .CKB(CKB), .Y(y1));
  pc_ninv_1 stage2 (.A(y1), .CK(CK), .CKB(CKB), .Y(y2));
  pc_pinv_1 stage3 (.A(y2), .CK(CK), .CKB(CKB), .Y(Y));
endmodule
