/* okb_tagcmp_tt: tag comparators (keeperbench issue 14), characterised with ngspice on Magic-extracted
   netlists by keeperbench.taglib; see its docstring for every arc's definition. */
library (okb_tagcmp_tt) {
  delay_model : table_lookup;
  time_unit : "1ns";
  voltage_unit : "1V";
  current_unit : "1uA";
  leakage_power_unit : "1pW";
  pulling_resistance_unit : "1kohm";
  slew_derate_from_library : 1;
  input_threshold_pct_fall : 50;
  input_threshold_pct_rise : 50;
  output_threshold_pct_fall : 50;
  output_threshold_pct_rise : 50;
  slew_lower_threshold_pct_fall : 20;
  slew_lower_threshold_pct_rise : 20;
  slew_upper_threshold_pct_fall : 80;
  slew_upper_threshold_pct_rise : 80;
  nom_process : 1;
  nom_temperature : 25;
  nom_voltage : 1.2;
  capacitive_load_unit (1, pf);
  operating_conditions (okb_tagcmp_tt) {
    process : 1;
    temperature : 25;
    voltage : 1.2;
  }
  default_operating_conditions : okb_tagcmp_tt;
  lu_table_template (tag_delay_3x3) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.0186, 0.0966, 0.174");
    index_2 ("0.001, 0.0234, 0.0648");
  }
  cell (tagcmp20) {
    area : 275.77;
    dont_touch : true;
    dont_use : true;
    cell_leakage_power : 3429.51;
    pin (CLK) {
      direction : "input";
      clock : true;
      capacitance : 0.00219239;
    }
    pin (AF0) {
      direction : "input";
      capacitance : 0.00428073;
      timing () {
        related_pin : "CLK";
        timing_type : setup_falling;
        rise_constraint (scalar) {
          values ("0.189355");
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : hold_falling;
        fall_constraint (scalar) {
          values ("-1.16533");
        }
      }
    }
    pin (AF1) {
      direction : "input";
      capacitance : 0.00428073;
      timing () {
        related_pin : "CLK";
        timing_type : setup_falling;
        rise_constraint (scalar) {
          values ("0.189355");
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : hold_falling;
        fall_constraint (scalar) {
          values ("-1.16533");
        }
      }
    }
    pin (AF10) {
      direction : "input";
      capacitance : 0.00428073;
      timing () {
        related_pin : "CLK";
        timing_type : setup_falling;
        rise_constraint (scalar) {
          values ("0.189355");
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : hold_falling;
        fall_constraint (scalar) {
          values ("-1.16533");
        }
      }
    }
    pin (AF11) {
      direction : "input";
      capacitance : 0.00428073;
      timing () {
        related_pin : "CLK";
        timing_type : setup_falling;
        rise_constraint (scalar) {
          values ("0.189355");
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : hold_falling;
        fall_constraint (scalar) {
          values ("-1.16533");
        }
      }
    }
    pin (AF12) {
      direction : "input";
      capacitance : 0.00428073;
      timing () {
        related_pin : "CLK";
        timing_type : setup_falling;
        rise_constraint (scalar) {
          values ("0.189355");
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : hold_falling;
        fall_constraint (scalar) {
          values ("-1.16533");
        }
      }
    }
    pin (AF13) {
      direction : "input";
      capacitance : 0.00428073;
      timing () {
        related_pin : "CLK";
        timing_type : setup_falling;
        rise_constraint (scalar) {
          values ("0.189355");
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : hold_falling;
        fall_constraint (scalar) {
          values ("-1.16533");
        }
      }
    }
    pin (AF14) {
      direction : "input";
      capacitance : 0.00428073;
      timing () {
        related_pin : "CLK";
        timing_type : setup_falling;
        rise_constraint (scalar) {
          values ("0.189355");
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : hold_falling;
        fall_constraint (scalar) {
          values ("-1.16533");
        }
      }
    }
    pin (AF15) {
      direction : "input";
      capacitance : 0.00428073;
      timing () {
        related_pin : "CLK";
        timing_type : setup_falling;
        rise_constraint (scalar) {
          values ("0.189355");
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : hold_falling;
        fall_constraint (scalar) {
          values ("-1.16533");
        }
      }
    }
    pin (AF16) {
      direction : "input";
      capacitance : 0.00428073;
      timing () {
        related_pin : "CLK";
        timing_type : setup_falling;
        rise_constraint (scalar) {
          values ("0.189355");
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : hold_falling;
        fall_constraint (scalar) {
          values ("-1.16533");
        }
      }
    }
    pin (AF17) {
      direction : "input";
      capacitance : 0.00428073;
      timing () {
        related_pin : "CLK";
        timing_type : setup_falling;
        rise_constraint (scalar) {
          values ("0.189355");
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : hold_falling;
        fall_constraint (scalar) {
          values ("-1.16533");
        }
      }
    }
    pin (AF18) {
      direction : "input";
      capacitance : 0.00428073;
      timing () {
        related_pin : "CLK";
        timing_type : setup_falling;
        rise_constraint (scalar) {
          values ("0.189355");
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : hold_falling;
        fall_constraint (scalar) {
          values ("-1.16533");
        }
      }
    }
    pin (AF19) {
      direction : "input";
      capacitance : 0.00428073;
      timing () {
        related_pin : "CLK";
        timing_type : setup_falling;
        rise_constraint (scalar) {
          values ("0.189355");
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : hold_falling;
        fall_constraint (scalar) {
          values ("-1.16533");
        }
      }
    }
    pin (AF2) {
      direction : "input";
      capacitance : 0.00428073;
      timing () {
        related_pin : "CLK";
        timing_type : setup_falling;
        rise_constraint (scalar) {
          values ("0.189355");
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : hold_falling;
        fall_constraint (scalar) {
          values ("-1.16533");
        }
      }
    }
    pin (AF3) {
      direction : "input";
      capacitance : 0.00428073;
      timing () {
        related_pin : "CLK";
        timing_type : setup_falling;
        rise_constraint (scalar) {
          values ("0.189355");
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : hold_falling;
        fall_constraint (scalar) {
          values ("-1.16533");
        }
      }
    }
    pin (AF4) {
      direction : "input";
      capacitance : 0.00428073;
      timing () {
        related_pin : "CLK";
        timing_type : setup_falling;
        rise_constraint (scalar) {
          values ("0.189355");
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : hold_falling;
        fall_constraint (scalar) {
          values ("-1.16533");
        }
      }
    }
    pin (AF5) {
      direction : "input";
      capacitance : 0.00428073;
      timing () {
        related_pin : "CLK";
        timing_type : setup_falling;
        rise_constraint (scalar) {
          values ("0.189355");
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : hold_falling;
        fall_constraint (scalar) {
          values ("-1.16533");
        }
      }
    }
    pin (AF6) {
      direction : "input";
      capacitance : 0.00428073;
      timing () {
        related_pin : "CLK";
        timing_type : setup_falling;
        rise_constraint (scalar) {
          values ("0.189355");
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : hold_falling;
        fall_constraint (scalar) {
          values ("-1.16533");
        }
      }
    }
    pin (AF7) {
      direction : "input";
      capacitance : 0.00428073;
      timing () {
        related_pin : "CLK";
        timing_type : setup_falling;
        rise_constraint (scalar) {
          values ("0.189355");
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : hold_falling;
        fall_constraint (scalar) {
          values ("-1.16533");
        }
      }
    }
    pin (AF8) {
      direction : "input";
      capacitance : 0.00428073;
      timing () {
        related_pin : "CLK";
        timing_type : setup_falling;
        rise_constraint (scalar) {
          values ("0.189355");
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : hold_falling;
        fall_constraint (scalar) {
          values ("-1.16533");
        }
      }
    }
    pin (AF9) {
      direction : "input";
      capacitance : 0.00428073;
      timing () {
        related_pin : "CLK";
        timing_type : setup_falling;
        rise_constraint (scalar) {
          values ("0.189355");
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : hold_falling;
        fall_constraint (scalar) {
          values ("-1.16533");
        }
      }
    }
    pin (AT0) {
      direction : "input";
      capacitance : 0.00428073;
      timing () {
        related_pin : "CLK";
        timing_type : setup_falling;
        rise_constraint (scalar) {
          values ("0.189355");
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : hold_falling;
        fall_constraint (scalar) {
          values ("-1.16533");
        }
      }
    }
    pin (AT1) {
      direction : "input";
      capacitance : 0.00428073;
      timing () {
        related_pin : "CLK";
        timing_type : setup_falling;
        rise_constraint (scalar) {
          values ("0.189355");
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : hold_falling;
        fall_constraint (scalar) {
          values ("-1.16533");
        }
      }
    }
    pin (AT10) {
      direction : "input";
      capacitance : 0.00428073;
      timing () {
        related_pin : "CLK";
        timing_type : setup_falling;
        rise_constraint (scalar) {
          values ("0.189355");
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : hold_falling;
        fall_constraint (scalar) {
          values ("-1.16533");
        }
      }
    }
    pin (AT11) {
      direction : "input";
      capacitance : 0.00428073;
      timing () {
        related_pin : "CLK";
        timing_type : setup_falling;
        rise_constraint (scalar) {
          values ("0.189355");
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : hold_falling;
        fall_constraint (scalar) {
          values ("-1.16533");
        }
      }
    }
    pin (AT12) {
      direction : "input";
      capacitance : 0.00428073;
      timing () {
        related_pin : "CLK";
        timing_type : setup_falling;
        rise_constraint (scalar) {
          values ("0.189355");
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : hold_falling;
        fall_constraint (scalar) {
          values ("-1.16533");
        }
      }
    }
    pin (AT13) {
      direction : "input";
      capacitance : 0.00428073;
      timing () {
        related_pin : "CLK";
        timing_type : setup_falling;
        rise_constraint (scalar) {
          values ("0.189355");
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : hold_falling;
        fall_constraint (scalar) {
          values ("-1.16533");
        }
      }
    }
    pin (AT14) {
      direction : "input";
      capacitance : 0.00428073;
      timing () {
        related_pin : "CLK";
        timing_type : setup_falling;
        rise_constraint (scalar) {
          values ("0.189355");
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : hold_falling;
        fall_constraint (scalar) {
          values ("-1.16533");
        }
      }
    }
    pin (AT15) {
      direction : "input";
      capacitance : 0.00428073;
      timing () {
        related_pin : "CLK";
        timing_type : setup_falling;
        rise_constraint (scalar) {
          values ("0.189355");
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : hold_falling;
        fall_constraint (scalar) {
          values ("-1.16533");
        }
      }
    }
    pin (AT16) {
      direction : "input";
      capacitance : 0.00428073;
      timing () {
        related_pin : "CLK";
        timing_type : setup_falling;
        rise_constraint (scalar) {
          values ("0.189355");
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : hold_falling;
        fall_constraint (scalar) {
          values ("-1.16533");
        }
      }
    }
    pin (AT17) {
      direction : "input";
      capacitance : 0.00428073;
      timing () {
        related_pin : "CLK";
        timing_type : setup_falling;
        rise_constraint (scalar) {
          values ("0.189355");
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : hold_falling;
        fall_constraint (scalar) {
          values ("-1.16533");
        }
      }
    }
    pin (AT18) {
      direction : "input";
      capacitance : 0.00428073;
      timing () {
        related_pin : "CLK";
        timing_type : setup_falling;
        rise_constraint (scalar) {
          values ("0.189355");
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : hold_falling;
        fall_constraint (scalar) {
          values ("-1.16533");
        }
      }
    }
    pin (AT19) {
      direction : "input";
      capacitance : 0.00428073;
      timing () {
        related_pin : "CLK";
        timing_type : setup_falling;
        rise_constraint (scalar) {
          values ("0.189355");
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : hold_falling;
        fall_constraint (scalar) {
          values ("-1.16533");
        }
      }
    }
    pin (AT2) {
      direction : "input";
      capacitance : 0.00428073;
      timing () {
        related_pin : "CLK";
        timing_type : setup_falling;
        rise_constraint (scalar) {
          values ("0.189355");
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : hold_falling;
        fall_constraint (scalar) {
          values ("-1.16533");
        }
      }
    }
    pin (AT3) {
      direction : "input";
      capacitance : 0.00428073;
      timing () {
        related_pin : "CLK";
        timing_type : setup_falling;
        rise_constraint (scalar) {
          values ("0.189355");
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : hold_falling;
        fall_constraint (scalar) {
          values ("-1.16533");
        }
      }
    }
    pin (AT4) {
      direction : "input";
      capacitance : 0.00428073;
      timing () {
        related_pin : "CLK";
        timing_type : setup_falling;
        rise_constraint (scalar) {
          values ("0.189355");
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : hold_falling;
        fall_constraint (scalar) {
          values ("-1.16533");
        }
      }
    }
    pin (AT5) {
      direction : "input";
      capacitance : 0.00428073;
      timing () {
        related_pin : "CLK";
        timing_type : setup_falling;
        rise_constraint (scalar) {
          values ("0.189355");
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : hold_falling;
        fall_constraint (scalar) {
          values ("-1.16533");
        }
      }
    }
    pin (AT6) {
      direction : "input";
      capacitance : 0.00428073;
      timing () {
        related_pin : "CLK";
        timing_type : setup_falling;
        rise_constraint (scalar) {
          values ("0.189355");
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : hold_falling;
        fall_constraint (scalar) {
          values ("-1.16533");
        }
      }
    }
    pin (AT7) {
      direction : "input";
      capacitance : 0.00428073;
      timing () {
        related_pin : "CLK";
        timing_type : setup_falling;
        rise_constraint (scalar) {
          values ("0.189355");
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : hold_falling;
        fall_constraint (scalar) {
          values ("-1.16533");
        }
      }
    }
    pin (AT8) {
      direction : "input";
      capacitance : 0.00428073;
      timing () {
        related_pin : "CLK";
        timing_type : setup_falling;
        rise_constraint (scalar) {
          values ("0.189355");
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : hold_falling;
        fall_constraint (scalar) {
          values ("-1.16533");
        }
      }
    }
    pin (AT9) {
      direction : "input";
      capacitance : 0.00428073;
      timing () {
        related_pin : "CLK";
        timing_type : setup_falling;
        rise_constraint (scalar) {
          values ("0.189355");
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : hold_falling;
        fall_constraint (scalar) {
          values ("-1.16533");
        }
      }
    }
    pin (B0) {
      direction : "input";
      capacitance : 0.00546353;
    }
    pin (B1) {
      direction : "input";
      capacitance : 0.00546353;
    }
    pin (B10) {
      direction : "input";
      capacitance : 0.00546353;
    }
    pin (B11) {
      direction : "input";
      capacitance : 0.00546353;
    }
    pin (B12) {
      direction : "input";
      capacitance : 0.00546353;
    }
    pin (B13) {
      direction : "input";
      capacitance : 0.00546353;
    }
    pin (B14) {
      direction : "input";
      capacitance : 0.00546353;
    }
    pin (B15) {
      direction : "input";
      capacitance : 0.00546353;
    }
    pin (B16) {
      direction : "input";
      capacitance : 0.00546353;
    }
    pin (B17) {
      direction : "input";
      capacitance : 0.00546353;
    }
    pin (B18) {
      direction : "input";
      capacitance : 0.00546353;
    }
    pin (B19) {
      direction : "input";
      capacitance : 0.00546353;
    }
    pin (B2) {
      direction : "input";
      capacitance : 0.00546353;
    }
    pin (B3) {
      direction : "input";
      capacitance : 0.00546353;
    }
    pin (B4) {
      direction : "input";
      capacitance : 0.00546353;
    }
    pin (B5) {
      direction : "input";
      capacitance : 0.00546353;
    }
    pin (B6) {
      direction : "input";
      capacitance : 0.00546353;
    }
    pin (B7) {
      direction : "input";
      capacitance : 0.00546353;
    }
    pin (B8) {
      direction : "input";
      capacitance : 0.00546353;
    }
    pin (B9) {
      direction : "input";
      capacitance : 0.00546353;
    }
    pin (BN0) {
      direction : "input";
      capacitance : 0.00546353;
    }
    pin (BN1) {
      direction : "input";
      capacitance : 0.00546353;
    }
    pin (BN10) {
      direction : "input";
      capacitance : 0.00546353;
    }
    pin (BN11) {
      direction : "input";
      capacitance : 0.00546353;
    }
    pin (BN12) {
      direction : "input";
      capacitance : 0.00546353;
    }
    pin (BN13) {
      direction : "input";
      capacitance : 0.00546353;
    }
    pin (BN14) {
      direction : "input";
      capacitance : 0.00546353;
    }
    pin (BN15) {
      direction : "input";
      capacitance : 0.00546353;
    }
    pin (BN16) {
      direction : "input";
      capacitance : 0.00546353;
    }
    pin (BN17) {
      direction : "input";
      capacitance : 0.00546353;
    }
    pin (BN18) {
      direction : "input";
      capacitance : 0.00546353;
    }
    pin (BN19) {
      direction : "input";
      capacitance : 0.00546353;
    }
    pin (BN2) {
      direction : "input";
      capacitance : 0.00546353;
    }
    pin (BN3) {
      direction : "input";
      capacitance : 0.00546353;
    }
    pin (BN4) {
      direction : "input";
      capacitance : 0.00546353;
    }
    pin (BN5) {
      direction : "input";
      capacitance : 0.00546353;
    }
    pin (BN6) {
      direction : "input";
      capacitance : 0.00546353;
    }
    pin (BN7) {
      direction : "input";
      capacitance : 0.00546353;
    }
    pin (BN8) {
      direction : "input";
      capacitance : 0.00546353;
    }
    pin (BN9) {
      direction : "input";
      capacitance : 0.00546353;
    }
    pin (MATCH) {
      direction : "output";
      max_capacitance : 0.0648;
      timing () {
        related_pin : "CLK";
        timing_type : falling_edge;
        cell_rise (tag_delay_3x3) {
          index_1 ("0.0186, 0.0966, 0.174");
          index_2 ("0.001, 0.0234, 0.0648");
          values ( \
            "0.694259, 0.78454, 0.913959", \
            "0.714232, 0.804487, 0.933901", \
            "0.739211, 0.829446, 0.958861" \
          );
        }
        rise_transition (tag_delay_3x3) {
          index_1 ("0.0186, 0.0966, 0.174");
          index_2 ("0.001, 0.0234, 0.0648");
          values ( \
            "0.0451177, 0.129603, 0.307495", \
            "0.0450837, 0.12959, 0.307491", \
            "0.0450434, 0.129565, 0.307484" \
          );
        }
      }
      timing () {
        related_pin : "AT0 AT1 AT2 AT3 AT4 AT5 AT6 AT7 AT8 AT9 AT10 AT11 AT12 AT13 AT14 AT15 AT16 AT17 AT18 AT19 AF0 AF1 AF2 AF3 AF4 AF5 AF6 AF7 AF8 AF9 AF10 AF11 AF12 AF13 AF14 AF15 AF16 AF17 AF18 AF19";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_fall (tag_delay_3x3) {
          index_1 ("0.0186, 0.0966, 0.174");
          index_2 ("0.001, 0.0234, 0.0648");
          values ( \
            "0.269912, 0.317152, 0.383725", \
            "0.300167, 0.347391, 0.41397", \
            "0.330021, 0.377217, 0.443798" \
          );
        }
        fall_transition (tag_delay_3x3) {
          index_1 ("0.0186, 0.0966, 0.174");
          index_2 ("0.001, 0.0234, 0.0648");
          values ( \
            "0.0241764, 0.0636376, 0.148479", \
            "0.0241707, 0.0636341, 0.148476", \
            "0.0241401, 0.0636082, 0.148468" \
          );
        }
      }
    }
  }
  cell (tagcmp20_cdl) {
    area : 329.696;
    dont_touch : true;
    dont_use : true;
    cell_leakage_power : 4851.8;
    pin (CLK) {
      direction : "input";
      clock : true;
      capacitance : 0.0100226;
    }
    pin (AF0) {
      direction : "input";
      capacitance : 0.00471983;
      timing () {
        related_pin : "CLK";
        timing_type : setup_falling;
        rise_constraint (scalar) {
          values ("0.23418");
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : hold_falling;
        fall_constraint (scalar) {
          values ("-1.06572");
        }
      }
    }
    pin (AF1) {
      direction : "input";
      capacitance : 0.00471983;
      timing () {
        related_pin : "CLK";
        timing_type : setup_falling;
        rise_constraint (scalar) {
          values ("0.23418");
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : hold_falling;
        fall_constraint (scalar) {
          values ("-1.06572");
        }
      }
    }
    pin (AF10) {
      direction : "input";
      capacitance : 0.00471983;
      timing () {
        related_pin : "CLK";
        timing_type : setup_falling;
        rise_constraint (scalar) {
          values ("0.23418");
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : hold_falling;
        fall_constraint (scalar) {
          values ("-1.06572");
        }
      }
    }
    pin (AF11) {
      direction : "input";
      capacitance : 0.00471983;
      timing () {
        related_pin : "CLK";
        timing_type : setup_falling;
        rise_constraint (scalar) {
          values ("0.23418");
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : hold_falling;
        fall_constraint (scalar) {
          values ("-1.06572");
        }
      }
    }
    pin (AF12) {
      direction : "input";
      capacitance : 0.00471983;
      timing () {
        related_pin : "CLK";
        timing_type : setup_falling;
        rise_constraint (scalar) {
          values ("0.23418");
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : hold_falling;
        fall_constraint (scalar) {
          values ("-1.06572");
        }
      }
    }
    pin (AF13) {
      direction : "input";
      capacitance : 0.00471983;
      timing () {
        related_pin : "CLK";
        timing_type : setup_falling;
        rise_constraint (scalar) {
          values ("0.23418");
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : hold_falling;
        fall_constraint (scalar) {
          values ("-1.06572");
        }
      }
    }
    pin (AF14) {
      direction : "input";
      capacitance : 0.00471983;
      timing () {
        related_pin : "CLK";
        timing_type : setup_falling;
        rise_constraint (scalar) {
          values ("0.23418");
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : hold_falling;
        fall_constraint (scalar) {
          values ("-1.06572");
        }
      }
    }
    pin (AF15) {
      direction : "input";
      capacitance : 0.00471983;
      timing () {
        related_pin : "CLK";
        timing_type : setup_falling;
        rise_constraint (scalar) {
          values ("0.23418");
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : hold_falling;
        fall_constraint (scalar) {
          values ("-1.06572");
        }
      }
    }
    pin (AF16) {
      direction : "input";
      capacitance : 0.00471983;
      timing () {
        related_pin : "CLK";
        timing_type : setup_falling;
        rise_constraint (scalar) {
          values ("0.23418");
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : hold_falling;
        fall_constraint (scalar) {
          values ("-1.06572");
        }
      }
    }
    pin (AF17) {
      direction : "input";
      capacitance : 0.00471983;
      timing () {
        related_pin : "CLK";
        timing_type : setup_falling;
        rise_constraint (scalar) {
          values ("0.23418");
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : hold_falling;
        fall_constraint (scalar) {
          values ("-1.06572");
        }
      }
    }
    pin (AF18) {
      direction : "input";
      capacitance : 0.00471983;
      timing () {
        related_pin : "CLK";
        timing_type : setup_falling;
        rise_constraint (scalar) {
          values ("0.23418");
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : hold_falling;
        fall_constraint (scalar) {
          values ("-1.06572");
        }
      }
    }
    pin (AF19) {
      direction : "input";
      capacitance : 0.00471983;
      timing () {
        related_pin : "CLK";
        timing_type : setup_falling;
        rise_constraint (scalar) {
          values ("0.23418");
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : hold_falling;
        fall_constraint (scalar) {
          values ("-1.06572");
        }
      }
    }
    pin (AF2) {
      direction : "input";
      capacitance : 0.00471983;
      timing () {
        related_pin : "CLK";
        timing_type : setup_falling;
        rise_constraint (scalar) {
          values ("0.23418");
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : hold_falling;
        fall_constraint (scalar) {
          values ("-1.06572");
        }
      }
    }
    pin (AF3) {
      direction : "input";
      capacitance : 0.00471983;
      timing () {
        related_pin : "CLK";
        timing_type : setup_falling;
        rise_constraint (scalar) {
          values ("0.23418");
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : hold_falling;
        fall_constraint (scalar) {
          values ("-1.06572");
        }
      }
    }
    pin (AF4) {
      direction : "input";
      capacitance : 0.00471983;
      timing () {
        related_pin : "CLK";
        timing_type : setup_falling;
        rise_constraint (scalar) {
          values ("0.23418");
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : hold_falling;
        fall_constraint (scalar) {
          values ("-1.06572");
        }
      }
    }
    pin (AF5) {
      direction : "input";
      capacitance : 0.00471983;
      timing () {
        related_pin : "CLK";
        timing_type : setup_falling;
        rise_constraint (scalar) {
          values ("0.23418");
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : hold_falling;
        fall_constraint (scalar) {
          values ("-1.06572");
        }
      }
    }
    pin (AF6) {
      direction : "input";
      capacitance : 0.00471983;
      timing () {
        related_pin : "CLK";
        timing_type : setup_falling;
        rise_constraint (scalar) {
          values ("0.23418");
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : hold_falling;
        fall_constraint (scalar) {
          values ("-1.06572");
        }
      }
    }
    pin (AF7) {
      direction : "input";
      capacitance : 0.00471983;
      timing () {
        related_pin : "CLK";
        timing_type : setup_falling;
        rise_constraint (scalar) {
          values ("0.23418");
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : hold_falling;
        fall_constraint (scalar) {
          values ("-1.06572");
        }
      }
    }
    pin (AF8) {
      direction : "input";
      capacitance : 0.00471983;
      timing () {
        related_pin : "CLK";
        timing_type : setup_falling;
        rise_constraint (scalar) {
          values ("0.23418");
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : hold_falling;
        fall_constraint (scalar) {
          values ("-1.06572");
        }
      }
    }
    pin (AF9) {
      direction : "input";
      capacitance : 0.00471983;
      timing () {
        related_pin : "CLK";
        timing_type : setup_falling;
        rise_constraint (scalar) {
          values ("0.23418");
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : hold_falling;
        fall_constraint (scalar) {
          values ("-1.06572");
        }
      }
    }
    pin (AT0) {
      direction : "input";
      capacitance : 0.00471983;
      timing () {
        related_pin : "CLK";
        timing_type : setup_falling;
        rise_constraint (scalar) {
          values ("0.23418");
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : hold_falling;
        fall_constraint (scalar) {
          values ("-1.06572");
        }
      }
    }
    pin (AT1) {
      direction : "input";
      capacitance : 0.00471983;
      timing () {
        related_pin : "CLK";
        timing_type : setup_falling;
        rise_constraint (scalar) {
          values ("0.23418");
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : hold_falling;
        fall_constraint (scalar) {
          values ("-1.06572");
        }
      }
    }
    pin (AT10) {
      direction : "input";
      capacitance : 0.00471983;
      timing () {
        related_pin : "CLK";
        timing_type : setup_falling;
        rise_constraint (scalar) {
          values ("0.23418");
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : hold_falling;
        fall_constraint (scalar) {
          values ("-1.06572");
        }
      }
    }
    pin (AT11) {
      direction : "input";
      capacitance : 0.00471983;
      timing () {
        related_pin : "CLK";
        timing_type : setup_falling;
        rise_constraint (scalar) {
          values ("0.23418");
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : hold_falling;
        fall_constraint (scalar) {
          values ("-1.06572");
        }
      }
    }
    pin (AT12) {
      direction : "input";
      capacitance : 0.00471983;
      timing () {
        related_pin : "CLK";
        timing_type : setup_falling;
        rise_constraint (scalar) {
          values ("0.23418");
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : hold_falling;
        fall_constraint (scalar) {
          values ("-1.06572");
        }
      }
    }
    pin (AT13) {
      direction : "input";
      capacitance : 0.00471983;
      timing () {
        related_pin : "CLK";
        timing_type : setup_falling;
        rise_constraint (scalar) {
          values ("0.23418");
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : hold_falling;
        fall_constraint (scalar) {
          values ("-1.06572");
        }
      }
    }
    pin (AT14) {
      direction : "input";
      capacitance : 0.00471983;
      timing () {
        related_pin : "CLK";
        timing_type : setup_falling;
        rise_constraint (scalar) {
          values ("0.23418");
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : hold_falling;
        fall_constraint (scalar) {
          values ("-1.06572");
        }
      }
    }
    pin (AT15) {
      direction : "input";
      capacitance : 0.00471983;
      timing () {
        related_pin : "CLK";
        timing_type : setup_falling;
        rise_constraint (scalar) {
          values ("0.23418");
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : hold_falling;
        fall_constraint (scalar) {
          values ("-1.06572");
        }
      }
    }
    pin (AT16) {
      direction : "input";
      capacitance : 0.00471983;
      timing () {
        related_pin : "CLK";
        timing_type : setup_falling;
        rise_constraint (scalar) {
          values ("0.23418");
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : hold_falling;
        fall_constraint (scalar) {
          values ("-1.06572");
        }
      }
    }
    pin (AT17) {
      direction : "input";
      capacitance : 0.00471983;
      timing () {
        related_pin : "CLK";
        timing_type : setup_falling;
        rise_constraint (scalar) {
          values ("0.23418");
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : hold_falling;
        fall_constraint (scalar) {
          values ("-1.06572");
        }
      }
    }
    pin (AT18) {
      direction : "input";
      capacitance : 0.00471983;
      timing () {
        related_pin : "CLK";
        timing_type : setup_falling;
        rise_constraint (scalar) {
          values ("0.23418");
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : hold_falling;
        fall_constraint (scalar) {
          values ("-1.06572");
        }
      }
    }
    pin (AT19) {
      direction : "input";
      capacitance : 0.00471983;
      timing () {
        related_pin : "CLK";
        timing_type : setup_falling;
        rise_constraint (scalar) {
          values ("0.23418");
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : hold_falling;
        fall_constraint (scalar) {
          values ("-1.06572");
        }
      }
    }
    pin (AT2) {
      direction : "input";
      capacitance : 0.00471983;
      timing () {
        related_pin : "CLK";
        timing_type : setup_falling;
        rise_constraint (scalar) {
          values ("0.23418");
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : hold_falling;
        fall_constraint (scalar) {
          values ("-1.06572");
        }
      }
    }
    pin (AT3) {
      direction : "input";
      capacitance : 0.00471983;
      timing () {
        related_pin : "CLK";
        timing_type : setup_falling;
        rise_constraint (scalar) {
          values ("0.23418");
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : hold_falling;
        fall_constraint (scalar) {
          values ("-1.06572");
        }
      }
    }
    pin (AT4) {
      direction : "input";
      capacitance : 0.00471983;
      timing () {
        related_pin : "CLK";
        timing_type : setup_falling;
        rise_constraint (scalar) {
          values ("0.23418");
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : hold_falling;
        fall_constraint (scalar) {
          values ("-1.06572");
        }
      }
    }
    pin (AT5) {
      direction : "input";
      capacitance : 0.00471983;
      timing () {
        related_pin : "CLK";
        timing_type : setup_falling;
        rise_constraint (scalar) {
          values ("0.23418");
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : hold_falling;
        fall_constraint (scalar) {
          values ("-1.06572");
        }
      }
    }
    pin (AT6) {
      direction : "input";
      capacitance : 0.00471983;
      timing () {
        related_pin : "CLK";
        timing_type : setup_falling;
        rise_constraint (scalar) {
          values ("0.23418");
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : hold_falling;
        fall_constraint (scalar) {
          values ("-1.06572");
        }
      }
    }
    pin (AT7) {
      direction : "input";
      capacitance : 0.00471983;
      timing () {
        related_pin : "CLK";
        timing_type : setup_falling;
        rise_constraint (scalar) {
          values ("0.23418");
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : hold_falling;
        fall_constraint (scalar) {
          values ("-1.06572");
        }
      }
    }
    pin (AT8) {
      direction : "input";
      capacitance : 0.00471983;
      timing () {
        related_pin : "CLK";
        timing_type : setup_falling;
        rise_constraint (scalar) {
          values ("0.23418");
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : hold_falling;
        fall_constraint (scalar) {
          values ("-1.06572");
        }
      }
    }
    pin (AT9) {
      direction : "input";
      capacitance : 0.00471983;
      timing () {
        related_pin : "CLK";
        timing_type : setup_falling;
        rise_constraint (scalar) {
          values ("0.23418");
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : hold_falling;
        fall_constraint (scalar) {
          values ("-1.06572");
        }
      }
    }
    pin (B0) {
      direction : "input";
      capacitance : 0.00601115;
    }
    pin (B1) {
      direction : "input";
      capacitance : 0.00601115;
    }
    pin (B10) {
      direction : "input";
      capacitance : 0.00601115;
    }
    pin (B11) {
      direction : "input";
      capacitance : 0.00601115;
    }
    pin (B12) {
      direction : "input";
      capacitance : 0.00601115;
    }
    pin (B13) {
      direction : "input";
      capacitance : 0.00601115;
    }
    pin (B14) {
      direction : "input";
      capacitance : 0.00601115;
    }
    pin (B15) {
      direction : "input";
      capacitance : 0.00601115;
    }
    pin (B16) {
      direction : "input";
      capacitance : 0.00601115;
    }
    pin (B17) {
      direction : "input";
      capacitance : 0.00601115;
    }
    pin (B18) {
      direction : "input";
      capacitance : 0.00601115;
    }
    pin (B19) {
      direction : "input";
      capacitance : 0.00601115;
    }
    pin (B2) {
      direction : "input";
      capacitance : 0.00601115;
    }
    pin (B3) {
      direction : "input";
      capacitance : 0.00601115;
    }
    pin (B4) {
      direction : "input";
      capacitance : 0.00601115;
    }
    pin (B5) {
      direction : "input";
      capacitance : 0.00601115;
    }
    pin (B6) {
      direction : "input";
      capacitance : 0.00601115;
    }
    pin (B7) {
      direction : "input";
      capacitance : 0.00601115;
    }
    pin (B8) {
      direction : "input";
      capacitance : 0.00601115;
    }
    pin (B9) {
      direction : "input";
      capacitance : 0.00601115;
    }
    pin (BN0) {
      direction : "input";
      capacitance : 0.00601115;
    }
    pin (BN1) {
      direction : "input";
      capacitance : 0.00601115;
    }
    pin (BN10) {
      direction : "input";
      capacitance : 0.00601115;
    }
    pin (BN11) {
      direction : "input";
      capacitance : 0.00601115;
    }
    pin (BN12) {
      direction : "input";
      capacitance : 0.00601115;
    }
    pin (BN13) {
      direction : "input";
      capacitance : 0.00601115;
    }
    pin (BN14) {
      direction : "input";
      capacitance : 0.00601115;
    }
    pin (BN15) {
      direction : "input";
      capacitance : 0.00601115;
    }
    pin (BN16) {
      direction : "input";
      capacitance : 0.00601115;
    }
    pin (BN17) {
      direction : "input";
      capacitance : 0.00601115;
    }
    pin (BN18) {
      direction : "input";
      capacitance : 0.00601115;
    }
    pin (BN19) {
      direction : "input";
      capacitance : 0.00601115;
    }
    pin (BN2) {
      direction : "input";
      capacitance : 0.00601115;
    }
    pin (BN3) {
      direction : "input";
      capacitance : 0.00601115;
    }
    pin (BN4) {
      direction : "input";
      capacitance : 0.00601115;
    }
    pin (BN5) {
      direction : "input";
      capacitance : 0.00601115;
    }
    pin (BN6) {
      direction : "input";
      capacitance : 0.00601115;
    }
    pin (BN7) {
      direction : "input";
      capacitance : 0.00601115;
    }
    pin (BN8) {
      direction : "input";
      capacitance : 0.00601115;
    }
    pin (BN9) {
      direction : "input";
      capacitance : 0.00601115;
    }
    pin (MATCH) {
      direction : "output";
      max_capacitance : 0.0648;
      timing () {
        related_pin : "CLK";
        timing_type : falling_edge;
        cell_rise (tag_delay_3x3) {
          index_1 ("0.0186, 0.0966, 0.174");
          index_2 ("0.001, 0.0234, 0.0648");
          values ( \
            "0.557363, 0.6396, 0.768255", \
            "0.580273, 0.662489, 0.791145", \
            "0.606824, 0.689019, 0.817674" \
          );
        }
        rise_transition (tag_delay_3x3) {
          index_1 ("0.0186, 0.0966, 0.174");
          index_2 ("0.001, 0.0234, 0.0648");
          values ( \
            "0.0392205, 0.12552, 0.306627", \
            "0.0391876, 0.125505, 0.306621", \
            "0.0391551, 0.12549, 0.306616" \
          );
        }
      }
      timing () {
        related_pin : "AT0 AT1 AT2 AT3 AT4 AT5 AT6 AT7 AT8 AT9 AT10 AT11 AT12 AT13 AT14 AT15 AT16 AT17 AT18 AT19 AF0 AF1 AF2 AF3 AF4 AF5 AF6 AF7 AF8 AF9 AF10 AF11 AF12 AF13 AF14 AF15 AF16 AF17 AF18 AF19";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_fall (tag_delay_3x3) {
          index_1 ("0.0186, 0.0966, 0.174");
          index_2 ("0.001, 0.0234, 0.0648");
          values ( \
            "0.256573, 0.303939, 0.37052", \
            "0.287725, 0.335139, 0.401723", \
            "0.317389, 0.364811, 0.431401" \
          );
        }
        fall_transition (tag_delay_3x3) {
          index_1 ("0.0186, 0.0966, 0.174");
          index_2 ("0.001, 0.0234, 0.0648");
          values ( \
            "0.0251847, 0.0643944, 0.148934", \
            "0.0252394, 0.064434, 0.148949", \
            "0.0252426, 0.0644295, 0.14895" \
          );
        }
      }
    }
  }
}
