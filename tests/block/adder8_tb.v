// ============================================================================
// adder8_tb.v  --  exhaustive testbench for the 8-bit core block
// ============================================================================

`timescale 1ns/1ps

module adder8_tb;

  reg  [7:0] a;
  reg  [7:0] b;
  reg        ci;
  wire [7:0] s;
  wire       co;

  integer vector;
  integer errors = 0;

  `DUT under_test (.a(a), .b(b), .ci(ci), .s(s), .co(co));

  initial begin
    for (vector = 0; vector < (1 << 17); vector = vector + 1) begin
      {a, b, ci} = vector;
      #1;
      if ({co, s} !== a + b + ci) begin
        errors = errors + 1;
        if (errors <= 8)
          $display("MISMATCH a=%0d b=%0d ci=%0d got %0d", a, b, ci, {co, s});
      end
    end
    $display("CHECKED %0d ERRORS %0d", vector, errors);
    $finish;
  end

endmodule
