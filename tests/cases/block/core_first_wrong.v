// Deliberate test bug: sel_6 takes its data inputs exchanged, so s[6] is wrong whenever s_lo[6] and s_hi[6] differ.
// ============================================================================
// core_first_wrong.v  --  core_first with one miswired multiplexer
// ============================================================================
// Copied from block/core_first.v with the data inputs of sel_6 exchanged.

module core_first (a, b, ci, s, co);

  input  [7:0] a;
  input  [7:0] b;
  input        ci;
  output [7:0] s;
  output       co;

  wire [7:0] p;
  wire [7:0] g;
  wire [4:1] c;
  wire [8:5] c_lo;
  wire [8:5] c_hi;
  wire [7:4] s_lo;
  wire [7:4] s_hi;
  wire zero;
  wire one;

  sg13g2_tielo tie_zero (.L_LO(zero));
  sg13g2_tiehi tie_one (.L_HI(one));

  XOR2_TG_X1 prop_0 (.A(a[0]), .B(b[0]), .X(p[0]));
  sg13g2_and2_1 gen_0 (.A(a[0]), .B(b[0]), .X(g[0]));
  XOR2_TG_X1 prop_1 (.A(a[1]), .B(b[1]), .X(p[1]));
  sg13g2_and2_1 gen_1 (.A(a[1]), .B(b[1]), .X(g[1]));
  XOR2_TG_X1 prop_2 (.A(a[2]), .B(b[2]), .X(p[2]));
  sg13g2_and2_1 gen_2 (.A(a[2]), .B(b[2]), .X(g[2]));
  XOR2_TG_X1 prop_3 (.A(a[3]), .B(b[3]), .X(p[3]));
  sg13g2_and2_1 gen_3 (.A(a[3]), .B(b[3]), .X(g[3]));
  XOR2_TG_X1 prop_4 (.A(a[4]), .B(b[4]), .X(p[4]));
  sg13g2_and2_1 gen_4 (.A(a[4]), .B(b[4]), .X(g[4]));
  XOR2_TG_X1 prop_5 (.A(a[5]), .B(b[5]), .X(p[5]));
  sg13g2_and2_1 gen_5 (.A(a[5]), .B(b[5]), .X(g[5]));
  XOR2_TG_X1 prop_6 (.A(a[6]), .B(b[6]), .X(p[6]));
  sg13g2_and2_1 gen_6 (.A(a[6]), .B(b[6]), .X(g[6]));
  XOR2_TG_X1 prop_7 (.A(a[7]), .B(b[7]), .X(p[7]));
  sg13g2_and2_1 gen_7 (.A(a[7]), .B(b[7]), .X(g[7]));
  XOR2_TG_X1 sum_0 (.A(p[0]), .B(ci), .X(s[0]));
  CGEN_X1 carry_0 (.G(g[0]), .P(p[0]), .CI(ci), .CO(c[1]));
  XOR2_TG_X1 sum_1 (.A(p[1]), .B(c[1]), .X(s[1]));
  CGEN_X1 carry_1 (.G(g[1]), .P(p[1]), .CI(c[1]), .CO(c[2]));
  XOR2_TG_X1 sum_2 (.A(p[2]), .B(c[2]), .X(s[2]));
  CGEN_X1 carry_2 (.G(g[2]), .P(p[2]), .CI(c[2]), .CO(c[3]));
  XOR2_TG_X1 sum_3 (.A(p[3]), .B(c[3]), .X(s[3]));
  CGEN_X1 carry_3 (.G(g[3]), .P(p[3]), .CI(c[3]), .CO(c[4]));
  XOR2_TG_X1 sum_lo_4 (.A(p[4]), .B(zero), .X(s_lo[4]));
  CGEN_X1 carry_lo_4 (.G(g[4]), .P(p[4]), .CI(zero), .CO(c_lo[5]));
  XOR2_TG_X1 sum_lo_5 (.A(p[5]), .B(c_lo[5]), .X(s_lo[5]));
  CGEN_X1 carry_lo_5 (.G(g[5]), .P(p[5]), .CI(c_lo[5]), .CO(c_lo[6]));
  XOR2_TG_X1 sum_lo_6 (.A(p[6]), .B(c_lo[6]), .X(s_lo[6]));
  CGEN_X1 carry_lo_6 (.G(g[6]), .P(p[6]), .CI(c_lo[6]), .CO(c_lo[7]));
  XOR2_TG_X1 sum_lo_7 (.A(p[7]), .B(c_lo[7]), .X(s_lo[7]));
  CGEN_X1 carry_lo_7 (.G(g[7]), .P(p[7]), .CI(c_lo[7]), .CO(c_lo[8]));
  XOR2_TG_X1 sum_hi_4 (.A(p[4]), .B(one), .X(s_hi[4]));
  CGEN_X1 carry_hi_4 (.G(g[4]), .P(p[4]), .CI(one), .CO(c_hi[5]));
  XOR2_TG_X1 sum_hi_5 (.A(p[5]), .B(c_hi[5]), .X(s_hi[5]));
  CGEN_X1 carry_hi_5 (.G(g[5]), .P(p[5]), .CI(c_hi[5]), .CO(c_hi[6]));
  XOR2_TG_X1 sum_hi_6 (.A(p[6]), .B(c_hi[6]), .X(s_hi[6]));
  CGEN_X1 carry_hi_6 (.G(g[6]), .P(p[6]), .CI(c_hi[6]), .CO(c_hi[7]));
  XOR2_TG_X1 sum_hi_7 (.A(p[7]), .B(c_hi[7]), .X(s_hi[7]));
  CGEN_X1 carry_hi_7 (.G(g[7]), .P(p[7]), .CI(c_hi[7]), .CO(c_hi[8]));
  MUX2_TG_X1 sel_4 (.A0(s_lo[4]), .A1(s_hi[4]), .S(c[4]), .X(s[4]));
  MUX2_TG_X1 sel_5 (.A0(s_lo[5]), .A1(s_hi[5]), .S(c[4]), .X(s[5]));
  MUX2_TG_X1 sel_6 (.A0(s_hi[6]), .A1(s_lo[6]), .S(c[4]), .X(s[6]));
  MUX2_TG_X1 sel_7 (.A0(s_lo[7]), .A1(s_hi[7]), .S(c[4]), .X(s[7]));
  MUX2_TG_X1 sel_co (.A0(c_lo[8]), .A1(c_hi[8]), .S(c[4]), .X(co));

endmodule
