/* ==========================================================================
   garbled.lib  --  test input: cell group never closed
   ========================================================================== */

library (CELLS__typ_1p20V_25C) {
  time_unit : "1ns";
  cell (INV_T) {
    area : 3.6;
    pin (A) {
      direction : input;
      capacitance : 0.002;
    }
    pin (Y) {
      direction : output;
      function : "!A";
  }
}
