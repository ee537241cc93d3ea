module pc_ninv_1 (A, CK, CKB, Y);
  input A;
  input CK;
  input CKB;
  output Y;
  reg Y;

  // precharge wins, and an evaluation can only pull Y low
  always @*
    if (CKB)
      Y = 1'b1;
    else if (CK && A)
      Y = 1'b0;
endmodule
