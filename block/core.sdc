# ============================================================================
# core.sdc  --  virtual clock and port budgets of the core block
# ============================================================================

set clk_period 2.5
set port_budget [expr {0.2 * $clk_period}]

# virtual clock
create_clock -name vclk -period $clk_period

# port delays
set_input_delay  $port_budget -clock vclk [all_inputs]
set_output_delay $port_budget -clock vclk [all_outputs]

# drive and load
set_driving_cell -lib_cell sg13g2_buf_1 -pin X [all_inputs]
set_load 0.005 [all_outputs]
