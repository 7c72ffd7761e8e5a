// ============================================================================
// final_small.v  --  test input: four instances, one of them fill
// ============================================================================
module small (a,
    b,
    x,
    y);
 input a;
 input b;
 output x;
 output y;

 wire zero;

 sg13g2_tielo tie_zero (.L_LO(zero));
 sg13g2_xor2_1 prop_0 (.A(a),
    .B(b),
    .X(x));
 XOR2_TG_X1 sum_0 (.A(a),
    .B(zero),
    .X(y));
 sg13g2_fill_1 FILLER_0_0 ();
endmodule
