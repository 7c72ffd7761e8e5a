/* ==========================================================================
   broken.lib  --  test input: cells whose tables cannot give a delay
   ========================================================================== */

library (CELLS__typ_1p20V_25C) {
  delay_model : table_lookup;
  time_unit : "1ns";
  voltage_unit : "1V";
  capacitive_load_unit (1,pf);
  nom_voltage : 1.2;
  nom_temperature : 25;
  lu_table_template (delay_3x4) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.0186, 0.05, 0.0966");
    index_2 ("0.001, 0.0234, 0.0648, 0.108");
  }
  power_lut_template (power_3x4) {
    variable_1 : input_transition_time;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.0186, 0.05, 0.0966");
    index_2 ("0.001, 0.0234, 0.0648, 0.108");
  }
  cell (OFFGRID) {
    pin (A) {
      direction : input;
      capacitance : 0.0021;
      rise_capacitance : 0.0022;
      fall_capacitance : 0.002;
    }
    pin (Y) {
      direction : output;
      function : "!A";
      timing () {
        related_pin : "A";
        timing_sense : non_unate;
        timing_type : combinational;
        cell_rise (delay_3x4) {
          index_1 ("0.0186, 0.05, 0.1");
          index_2 ("0.001, 0.0234, 0.0648, 0.108");
          values ( \
            "0.10006, 0.10106, 0.10206, 0.10306", \
            "0.11006, 0.11106, 0.11206, 0.11306", \
            "0.12006, 0.12106, 0.12206, 0.12306" \
          );
        }
        cell_fall (delay_3x4) {
          index_1 ("0.0186, 0.05, 0.1");
          index_2 ("0.001, 0.0234, 0.0648, 0.108");
          values ( \
            "0.20006, 0.20106, 0.20206, 0.20306", \
            "0.21006, 0.21106, 0.21206, 0.21306", \
            "0.22006, 0.22106, 0.22206, 0.22306" \
          );
        }
      }
    }
  }
  cell (NOFALL) {
    pin (A) {
      direction : input;
      capacitance : 0.0021;
      rise_capacitance : 0.0022;
      fall_capacitance : 0.002;
    }
    pin (Y) {
      direction : output;
      function : "!A";
      timing () {
        related_pin : "A";
        timing_sense : non_unate;
        timing_type : combinational;
        cell_rise (delay_3x4) {
          index_1 ("0.0186, 0.05, 0.0966");
          index_2 ("0.001, 0.0234, 0.0648, 0.108");
          values ( \
            "0.10006, 0.10106, 0.10206, 0.10306", \
            "0.11006, 0.11106, 0.11206, 0.11306", \
            "0.12006, 0.12106, 0.12206, 0.12306" \
          );
        }
      }
    }
  }
}
