module tb_dynamic;
  reg a;
  reg ck;
  reg ckb;
  wire y;
  integer checks;
  integer failures;

  // CELL and PRECHARGE are defined on the compile command
  localparam [0:0] precharged = `PRECHARGE;
  localparam [0:0] evaluated = !`PRECHARGE;

  // the input that moves Y equals the precharge level in both cell types
  localparam [0:0] active = `PRECHARGE;
  localparam [0:0] inactive = !`PRECHARGE;

  `CELL model (a, ck, ckb, y);

  task check;
    input [8*24-1:0] name;
    input expected;
    begin
      checks = checks + 1;
      if (y === expected)
        $display("check %0s y=%b expect=%b ok", name, y, expected);
      else begin
        failures = failures + 1;
        $display("check %0s y=%b expect=%b fail", name, y, expected);
      end
    end
  endtask

  initial begin
    checks = 0;
    failures = 0;
    a = inactive;
    ck = 0;
    ckb = 0;

    // precharge ignores the input
    #1 ckb = 1;
    #1 a = active;
    #1 check("precharge", precharged);
    #1 ckb = 0;
    #1 a = inactive;
    #1 a = active;
    #1 check("gap_after_precharge", precharged);

    // active input, then the input returns while CK is still high
    #1 ck = 1;
    #1 check("evaluate_active", evaluated);
    #1 a = inactive;
    #1 check("one_way", evaluated);
    #1 ck = 0;
    #1 a = active;
    #1 a = inactive;
    #1 check("gap_after_evaluate", evaluated);

    // inactive input holds the precharge level
    #1 ckb = 1;
    #1 check("precharge_again", precharged);
    #1 ckb = 0;
    #1 ck = 1;
    #1 check("evaluate_inactive", precharged);
    #1 ck = 0;
    #1 a = active;
    #1 check("gap_held", precharged);

    // precharge wins over an overlapping CK
    #1 ck = 1;
    #1 ckb = 1;
    #1 check("overlap", precharged);
    #1 ck = 0;
    ckb = 0;

    $display("result %0d checks %0d failures", checks, failures);
    $finish;
  end
endmodule
