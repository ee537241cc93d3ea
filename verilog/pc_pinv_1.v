module pc_pinv_1 (A, CK, CKB, Y);
  input A;
  input CK;
  input CKB;
  output Y;
  reg Y;

  // predischarge wins, and an evaluation can only pull Y high
  always @*
    if (CKB)
      Y = 1'b0;
    else if (CK && !A)
      Y = 1'b1;
endmodule
