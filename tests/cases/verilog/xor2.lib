/* ==========================================================================
   xor2.lib  --  test input: XOR cell with conditional arcs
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
  cell (XOR2_T) {
    area : 9.072;
    leakage_power () {
      value : 120.5;
      when : "!A&!B";
    }
    pin (A) {
      direction : input;
      capacitance : 0.0021;
      rise_capacitance : 0.0022;
      fall_capacitance : 0.002;
    }
    pin (B) {
      direction : input;
      capacitance : 0.0021;
      rise_capacitance : 0.0022;
      fall_capacitance : 0.002;
    }
    pin (X) {
      direction : output;
      function : "(A^B)";
      max_capacitance : 0.108;
      timing () {
        related_pin : "A";
        timing_sense : non_unate;
        timing_type : combinational;
        when : "!B";
        cell_rise (delay_3x4) {
          index_1 ("0.0186, 0.05, 0.0966");
          index_2 ("0.001, 0.0234, 0.0648, 0.108");
          values ( \
            "0.10006, 0.10106, 0.10206, 0.10306", \
            "0.11006, 0.11106, 0.11206, 0.11306", \
            "0.12006, 0.12106, 0.12206, 0.12306" \
          );
        }
        rise_transition (delay_3x4) {
          index_1 ("0.0186, 0.05, 0.0966");
          index_2 ("0.001, 0.0234, 0.0648, 0.108");
          values ( \
            "0.70006, 0.70106, 0.70206, 0.70306", \
            "0.71006, 0.71106, 0.71206, 0.71306", \
            "0.72006, 0.72106, 0.72206, 0.72306" \
          );
        }
        cell_fall (delay_3x4) {
          index_1 ("0.0186, 0.05, 0.0966");
          index_2 ("0.001, 0.0234, 0.0648, 0.108");
          values ( \
            "0.20006, 0.20106, 0.20206, 0.20306", \
            "0.21006, 0.21106, 0.21206, 0.21306", \
            "0.22006, 0.22106, 0.22206, 0.22306" \
          );
        }
      }
      timing () {
        related_pin : "A";
        timing_sense : non_unate;
        timing_type : combinational;
        when : "B";
        cell_rise (delay_3x4) {
          values ( \
            "0.30006, 0.30106, 0.30206, 0.30306", \
            "0.31006, 0.31106, 0.31206, 0.31306", \
            "0.32006, 0.32106, 0.32206, 0.32306" \
          );
        }
        cell_fall (delay_3x4) {
          values ( \
            "0.40006, 0.40106, 0.40206, 0.40306", \
            "0.41006, 0.41106, 0.41206, 0.41306", \
            "0.42006, 0.42106, 0.42206, 0.42306" \
          );
        }
      }
      timing () {
        related_pin : "B";
        timing_sense : non_unate;
        timing_type : combinational;
        cell_rise (delay_3x4) {
          index_1 ("0.0186, 0.05, 0.0966");
          index_2 ("0.001, 0.0234, 0.0648, 0.108");
          values ( \
            "0.50006, 0.50106, 0.50206, 0.50306", \
            "0.51006, 0.51106, 0.51206, 0.51306", \
            "0.52006, 0.52106, 0.52206, 0.52306" \
          );
        }
        cell_fall (delay_3x4) {
          index_1 ("0.0186, 0.05, 0.0966");
          index_2 ("0.001, 0.0234, 0.0648, 0.108");
          values ( \
            "0.60006, 0.60106, 0.60206, 0.60306", \
            "0.61006, 0.61106, 0.61206, 0.61306", \
            "0.62006, 0.62106, 0.62206, 0.62306" \
          );
        }
      }
      /* internal power */
      internal_power () {
        related_pin : "A";
        when : "!B";
        rise_power (power_3x4) {
          values ("0.1, 0.2, 0.3, 0.4", "0.1, 0.2, 0.3, 0.4", "0.1, 0.2, 0.3, 0.4");
        }
        fall_power (power_3x4) {
          values ("0.1, 0.2, 0.3, 0.4", "0.1, 0.2, 0.3, 0.4", "0.1, 0.2, 0.3, 0.4");
        }
      }
    }
  }
}
