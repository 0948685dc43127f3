/* okb_tagcmp_ff: tag comparators (keeperbench issue 14), characterised with ngspice on Magic-extracted
   netlists by keeperbench.taglib; see its docstring for every arc's definition. */
library (okb_tagcmp_ff) {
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
  nom_temperature : -40;
  nom_voltage : 1.32;
  capacitive_load_unit (1, pf);
  operating_conditions (okb_tagcmp_ff) {
    process : 1;
    temperature : -40;
    voltage : 1.32;
  }
  default_operating_conditions : okb_tagcmp_ff;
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
    cell_leakage_power : 8912.77;
    pin (CLK) {
      direction : "input";
      clock : true;
      capacitance : 0.00228444;
    }
    pin (AF0) {
      direction : "input";
      capacitance : 0.0044679;
      timing () {
        related_pin : "CLK";
        timing_type : setup_falling;
        rise_constraint (scalar) {
          values ("0.12959");
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : hold_falling;
        fall_constraint (scalar) {
          values ("-1.20518");
        }
      }
    }
    pin (AF1) {
      direction : "input";
      capacitance : 0.0044679;
      timing () {
        related_pin : "CLK";
        timing_type : setup_falling;
        rise_constraint (scalar) {
          values ("0.12959");
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : hold_falling;
        fall_constraint (scalar) {
          values ("-1.20518");
        }
      }
    }
    pin (AF10) {
      direction : "input";
      capacitance : 0.0044679;
      timing () {
        related_pin : "CLK";
        timing_type : setup_falling;
        rise_constraint (scalar) {
          values ("0.12959");
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : hold_falling;
        fall_constraint (scalar) {
          values ("-1.20518");
        }
      }
    }
    pin (AF11) {
      direction : "input";
      capacitance : 0.0044679;
      timing () {
        related_pin : "CLK";
        timing_type : setup_falling;
        rise_constraint (scalar) {
          values ("0.12959");
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : hold_falling;
        fall_constraint (scalar) {
          values ("-1.20518");
        }
      }
    }
    pin (AF12) {
      direction : "input";
      capacitance : 0.0044679;
      timing () {
        related_pin : "CLK";
        timing_type : setup_falling;
        rise_constraint (scalar) {
          values ("0.12959");
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : hold_falling;
        fall_constraint (scalar) {
          values ("-1.20518");
        }
      }
    }
    pin (AF13) {
      direction : "input";
      capacitance : 0.0044679;
      timing () {
        related_pin : "CLK";
        timing_type : setup_falling;
        rise_constraint (scalar) {
          values ("0.12959");
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : hold_falling;
        fall_constraint (scalar) {
          values ("-1.20518");
        }
      }
    }
    pin (AF14) {
      direction : "input";
      capacitance : 0.0044679;
      timing () {
        related_pin : "CLK";
        timing_type : setup_falling;
        rise_constraint (scalar) {
          values ("0.12959");
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : hold_falling;
        fall_constraint (scalar) {
          values ("-1.20518");
        }
      }
    }
    pin (AF15) {
      direction : "input";
      capacitance : 0.0044679;
      timing () {
        related_pin : "CLK";
        timing_type : setup_falling;
        rise_constraint (scalar) {
          values ("0.12959");
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : hold_falling;
        fall_constraint (scalar) {
          values ("-1.20518");
        }
      }
    }
    pin (AF16) {
      direction : "input";
      capacitance : 0.0044679;
      timing () {
        related_pin : "CLK";
        timing_type : setup_falling;
        rise_constraint (scalar) {
          values ("0.12959");
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : hold_falling;
        fall_constraint (scalar) {
          values ("-1.20518");
        }
      }
    }
    pin (AF17) {
      direction : "input";
      capacitance : 0.0044679;
      timing () {
        related_pin : "CLK";
        timing_type : setup_falling;
        rise_constraint (scalar) {
          values ("0.12959");
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : hold_falling;
        fall_constraint (scalar) {
          values ("-1.20518");
        }
      }
    }
    pin (AF18) {
      direction : "input";
      capacitance : 0.0044679;
      timing () {
        related_pin : "CLK";
        timing_type : setup_falling;
        rise_constraint (scalar) {
          values ("0.12959");
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : hold_falling;
        fall_constraint (scalar) {
          values ("-1.20518");
        }
      }
    }
    pin (AF19) {
      direction : "input";
      capacitance : 0.0044679;
      timing () {
        related_pin : "CLK";
        timing_type : setup_falling;
        rise_constraint (scalar) {
          values ("0.12959");
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : hold_falling;
        fall_constraint (scalar) {
          values ("-1.20518");
        }
      }
    }
    pin (AF2) {
      direction : "input";
      capacitance : 0.0044679;
      timing () {
        related_pin : "CLK";
        timing_type : setup_falling;
        rise_constraint (scalar) {
          values ("0.12959");
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : hold_falling;
        fall_constraint (scalar) {
          values ("-1.20518");
        }
      }
    }
    pin (AF3) {
      direction : "input";
      capacitance : 0.0044679;
      timing () {
        related_pin : "CLK";
        timing_type : setup_falling;
        rise_constraint (scalar) {
          values ("0.12959");
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : hold_falling;
        fall_constraint (scalar) {
          values ("-1.20518");
        }
      }
    }
    pin (AF4) {
      direction : "input";
      capacitance : 0.0044679;
      timing () {
        related_pin : "CLK";
        timing_type : setup_falling;
        rise_constraint (scalar) {
          values ("0.12959");
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : hold_falling;
        fall_constraint (scalar) {
          values ("-1.20518");
        }
      }
    }
    pin (AF5) {
      direction : "input";
      capacitance : 0.0044679;
      timing () {
        related_pin : "CLK";
        timing_type : setup_falling;
        rise_constraint (scalar) {
          values ("0.12959");
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : hold_falling;
        fall_constraint (scalar) {
          values ("-1.20518");
        }
      }
    }
    pin (AF6) {
      direction : "input";
      capacitance : 0.0044679;
      timing () {
        related_pin : "CLK";
        timing_type : setup_falling;
        rise_constraint (scalar) {
          values ("0.12959");
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : hold_falling;
        fall_constraint (scalar) {
          values ("-1.20518");
        }
      }
    }
    pin (AF7) {
      direction : "input";
      capacitance : 0.0044679;
      timing () {
        related_pin : "CLK";
        timing_type : setup_falling;
        rise_constraint (scalar) {
          values ("0.12959");
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : hold_falling;
        fall_constraint (scalar) {
          values ("-1.20518");
        }
      }
    }
    pin (AF8) {
      direction : "input";
      capacitance : 0.0044679;
      timing () {
        related_pin : "CLK";
        timing_type : setup_falling;
        rise_constraint (scalar) {
          values ("0.12959");
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : hold_falling;
        fall_constraint (scalar) {
          values ("-1.20518");
        }
      }
    }
    pin (AF9) {
      direction : "input";
      capacitance : 0.0044679;
      timing () {
        related_pin : "CLK";
        timing_type : setup_falling;
        rise_constraint (scalar) {
          values ("0.12959");
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : hold_falling;
        fall_constraint (scalar) {
          values ("-1.20518");
        }
      }
    }
    pin (AT0) {
      direction : "input";
      capacitance : 0.0044679;
      timing () {
        related_pin : "CLK";
        timing_type : setup_falling;
        rise_constraint (scalar) {
          values ("0.12959");
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : hold_falling;
        fall_constraint (scalar) {
          values ("-1.20518");
        }
      }
    }
    pin (AT1) {
      direction : "input";
      capacitance : 0.0044679;
      timing () {
        related_pin : "CLK";
        timing_type : setup_falling;
        rise_constraint (scalar) {
          values ("0.12959");
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : hold_falling;
        fall_constraint (scalar) {
          values ("-1.20518");
        }
      }
    }
    pin (AT10) {
      direction : "input";
      capacitance : 0.0044679;
      timing () {
        related_pin : "CLK";
        timing_type : setup_falling;
        rise_constraint (scalar) {
          values ("0.12959");
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : hold_falling;
        fall_constraint (scalar) {
          values ("-1.20518");
        }
      }
    }
    pin (AT11) {
      direction : "input";
      capacitance : 0.0044679;
      timing () {
        related_pin : "CLK";
        timing_type : setup_falling;
        rise_constraint (scalar) {
          values ("0.12959");
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : hold_falling;
        fall_constraint (scalar) {
          values ("-1.20518");
        }
      }
    }
    pin (AT12) {
      direction : "input";
      capacitance : 0.0044679;
      timing () {
        related_pin : "CLK";
        timing_type : setup_falling;
        rise_constraint (scalar) {
          values ("0.12959");
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : hold_falling;
        fall_constraint (scalar) {
          values ("-1.20518");
        }
      }
    }
    pin (AT13) {
      direction : "input";
      capacitance : 0.0044679;
      timing () {
        related_pin : "CLK";
        timing_type : setup_falling;
        rise_constraint (scalar) {
          values ("0.12959");
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : hold_falling;
        fall_constraint (scalar) {
          values ("-1.20518");
        }
      }
    }
    pin (AT14) {
      direction : "input";
      capacitance : 0.0044679;
      timing () {
        related_pin : "CLK";
        timing_type : setup_falling;
        rise_constraint (scalar) {
          values ("0.12959");
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : hold_falling;
        fall_constraint (scalar) {
          values ("-1.20518");
        }
      }
    }
    pin (AT15) {
      direction : "input";
      capacitance : 0.0044679;
      timing () {
        related_pin : "CLK";
        timing_type : setup_falling;
        rise_constraint (scalar) {
          values ("0.12959");
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : hold_falling;
        fall_constraint (scalar) {
          values ("-1.20518");
        }
      }
    }
    pin (AT16) {
      direction : "input";
      capacitance : 0.0044679;
      timing () {
        related_pin : "CLK";
        timing_type : setup_falling;
        rise_constraint (scalar) {
          values ("0.12959");
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : hold_falling;
        fall_constraint (scalar) {
          values ("-1.20518");
        }
      }
    }
    pin (AT17) {
      direction : "input";
      capacitance : 0.0044679;
      timing () {
        related_pin : "CLK";
        timing_type : setup_falling;
        rise_constraint (scalar) {
          values ("0.12959");
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : hold_falling;
        fall_constraint (scalar) {
          values ("-1.20518");
        }
      }
    }
    pin (AT18) {
      direction : "input";
      capacitance : 0.0044679;
      timing () {
        related_pin : "CLK";
        timing_type : setup_falling;
        rise_constraint (scalar) {
          values ("0.12959");
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : hold_falling;
        fall_constraint (scalar) {
          values ("-1.20518");
        }
      }
    }
    pin (AT19) {
      direction : "input";
      capacitance : 0.0044679;
      timing () {
        related_pin : "CLK";
        timing_type : setup_falling;
        rise_constraint (scalar) {
          values ("0.12959");
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : hold_falling;
        fall_constraint (scalar) {
          values ("-1.20518");
        }
      }
    }
    pin (AT2) {
      direction : "input";
      capacitance : 0.0044679;
      timing () {
        related_pin : "CLK";
        timing_type : setup_falling;
        rise_constraint (scalar) {
          values ("0.12959");
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : hold_falling;
        fall_constraint (scalar) {
          values ("-1.20518");
        }
      }
    }
    pin (AT3) {
      direction : "input";
      capacitance : 0.0044679;
      timing () {
        related_pin : "CLK";
        timing_type : setup_falling;
        rise_constraint (scalar) {
          values ("0.12959");
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : hold_falling;
        fall_constraint (scalar) {
          values ("-1.20518");
        }
      }
    }
    pin (AT4) {
      direction : "input";
      capacitance : 0.0044679;
      timing () {
        related_pin : "CLK";
        timing_type : setup_falling;
        rise_constraint (scalar) {
          values ("0.12959");
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : hold_falling;
        fall_constraint (scalar) {
          values ("-1.20518");
        }
      }
    }
    pin (AT5) {
      direction : "input";
      capacitance : 0.0044679;
      timing () {
        related_pin : "CLK";
        timing_type : setup_falling;
        rise_constraint (scalar) {
          values ("0.12959");
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : hold_falling;
        fall_constraint (scalar) {
          values ("-1.20518");
        }
      }
    }
    pin (AT6) {
      direction : "input";
      capacitance : 0.0044679;
      timing () {
        related_pin : "CLK";
        timing_type : setup_falling;
        rise_constraint (scalar) {
          values ("0.12959");
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : hold_falling;
        fall_constraint (scalar) {
          values ("-1.20518");
        }
      }
    }
    pin (AT7) {
      direction : "input";
      capacitance : 0.0044679;
      timing () {
        related_pin : "CLK";
        timing_type : setup_falling;
        rise_constraint (scalar) {
          values ("0.12959");
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : hold_falling;
        fall_constraint (scalar) {
          values ("-1.20518");
        }
      }
    }
    pin (AT8) {
      direction : "input";
      capacitance : 0.0044679;
      timing () {
        related_pin : "CLK";
        timing_type : setup_falling;
        rise_constraint (scalar) {
          values ("0.12959");
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : hold_falling;
        fall_constraint (scalar) {
          values ("-1.20518");
        }
      }
    }
    pin (AT9) {
      direction : "input";
      capacitance : 0.0044679;
      timing () {
        related_pin : "CLK";
        timing_type : setup_falling;
        rise_constraint (scalar) {
          values ("0.12959");
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : hold_falling;
        fall_constraint (scalar) {
          values ("-1.20518");
        }
      }
    }
    pin (B0) {
      direction : "input";
      capacitance : 0.00568679;
    }
    pin (B1) {
      direction : "input";
      capacitance : 0.00568679;
    }
    pin (B10) {
      direction : "input";
      capacitance : 0.00568679;
    }
    pin (B11) {
      direction : "input";
      capacitance : 0.00568679;
    }
    pin (B12) {
      direction : "input";
      capacitance : 0.00568679;
    }
    pin (B13) {
      direction : "input";
      capacitance : 0.00568679;
    }
    pin (B14) {
      direction : "input";
      capacitance : 0.00568679;
    }
    pin (B15) {
      direction : "input";
      capacitance : 0.00568679;
    }
    pin (B16) {
      direction : "input";
      capacitance : 0.00568679;
    }
    pin (B17) {
      direction : "input";
      capacitance : 0.00568679;
    }
    pin (B18) {
      direction : "input";
      capacitance : 0.00568679;
    }
    pin (B19) {
      direction : "input";
      capacitance : 0.00568679;
    }
    pin (B2) {
      direction : "input";
      capacitance : 0.00568679;
    }
    pin (B3) {
      direction : "input";
      capacitance : 0.00568679;
    }
    pin (B4) {
      direction : "input";
      capacitance : 0.00568679;
    }
    pin (B5) {
      direction : "input";
      capacitance : 0.00568679;
    }
    pin (B6) {
      direction : "input";
      capacitance : 0.00568679;
    }
    pin (B7) {
      direction : "input";
      capacitance : 0.00568679;
    }
    pin (B8) {
      direction : "input";
      capacitance : 0.00568679;
    }
    pin (B9) {
      direction : "input";
      capacitance : 0.00568679;
    }
    pin (BN0) {
      direction : "input";
      capacitance : 0.00568679;
    }
    pin (BN1) {
      direction : "input";
      capacitance : 0.00568679;
    }
    pin (BN10) {
      direction : "input";
      capacitance : 0.00568679;
    }
    pin (BN11) {
      direction : "input";
      capacitance : 0.00568679;
    }
    pin (BN12) {
      direction : "input";
      capacitance : 0.00568679;
    }
    pin (BN13) {
      direction : "input";
      capacitance : 0.00568679;
    }
    pin (BN14) {
      direction : "input";
      capacitance : 0.00568679;
    }
    pin (BN15) {
      direction : "input";
      capacitance : 0.00568679;
    }
    pin (BN16) {
      direction : "input";
      capacitance : 0.00568679;
    }
    pin (BN17) {
      direction : "input";
      capacitance : 0.00568679;
    }
    pin (BN18) {
      direction : "input";
      capacitance : 0.00568679;
    }
    pin (BN19) {
      direction : "input";
      capacitance : 0.00568679;
    }
    pin (BN2) {
      direction : "input";
      capacitance : 0.00568679;
    }
    pin (BN3) {
      direction : "input";
      capacitance : 0.00568679;
    }
    pin (BN4) {
      direction : "input";
      capacitance : 0.00568679;
    }
    pin (BN5) {
      direction : "input";
      capacitance : 0.00568679;
    }
    pin (BN6) {
      direction : "input";
      capacitance : 0.00568679;
    }
    pin (BN7) {
      direction : "input";
      capacitance : 0.00568679;
    }
    pin (BN8) {
      direction : "input";
      capacitance : 0.00568679;
    }
    pin (BN9) {
      direction : "input";
      capacitance : 0.00568679;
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
            "0.422283, 0.480858, 0.563418", \
            "0.446781, 0.50534, 0.587903", \
            "0.474274, 0.532819, 0.615374" \
          );
        }
        rise_transition (tag_delay_3x3) {
          index_1 ("0.0186, 0.0966, 0.174");
          index_2 ("0.001, 0.0234, 0.0648");
          values ( \
            "0.028939, 0.0844524, 0.197661", \
            "0.0289132, 0.0844428, 0.197657", \
            "0.028897, 0.084421, 0.197648" \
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
            "0.183972, 0.216488, 0.261237", \
            "0.212534, 0.245042, 0.289788", \
            "0.240422, 0.272925, 0.317671" \
          );
        }
        fall_transition (tag_delay_3x3) {
          index_1 ("0.0186, 0.0966, 0.174");
          index_2 ("0.001, 0.0234, 0.0648");
          values ( \
            "0.0171826, 0.0440767, 0.102201", \
            "0.0171855, 0.044061, 0.102197", \
            "0.017173, 0.0440473, 0.102192" \
          );
        }
      }
    }
  }
  cell (tagcmp20_cdl) {
    area : 329.696;
    dont_touch : true;
    dont_use : true;
    cell_leakage_power : 13267.1;
    pin (CLK) {
      direction : "input";
      clock : true;
      capacitance : 0.0107227;
    }
    pin (AF0) {
      direction : "input";
      capacitance : 0.00492464;
      timing () {
        related_pin : "CLK";
        timing_type : setup_falling;
        rise_constraint (scalar) {
          values ("0.174414");
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : hold_falling;
        fall_constraint (scalar) {
          values ("-1.07568");
        }
      }
    }
    pin (AF1) {
      direction : "input";
      capacitance : 0.00492464;
      timing () {
        related_pin : "CLK";
        timing_type : setup_falling;
        rise_constraint (scalar) {
          values ("0.174414");
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : hold_falling;
        fall_constraint (scalar) {
          values ("-1.07568");
        }
      }
    }
    pin (AF10) {
      direction : "input";
      capacitance : 0.00492464;
      timing () {
        related_pin : "CLK";
        timing_type : setup_falling;
        rise_constraint (scalar) {
          values ("0.174414");
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : hold_falling;
        fall_constraint (scalar) {
          values ("-1.07568");
        }
      }
    }
    pin (AF11) {
      direction : "input";
      capacitance : 0.00492464;
      timing () {
        related_pin : "CLK";
        timing_type : setup_falling;
        rise_constraint (scalar) {
          values ("0.174414");
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : hold_falling;
        fall_constraint (scalar) {
          values ("-1.07568");
        }
      }
    }
    pin (AF12) {
      direction : "input";
      capacitance : 0.00492464;
      timing () {
        related_pin : "CLK";
        timing_type : setup_falling;
        rise_constraint (scalar) {
          values ("0.174414");
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : hold_falling;
        fall_constraint (scalar) {
          values ("-1.07568");
        }
      }
    }
    pin (AF13) {
      direction : "input";
      capacitance : 0.00492464;
      timing () {
        related_pin : "CLK";
        timing_type : setup_falling;
        rise_constraint (scalar) {
          values ("0.174414");
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : hold_falling;
        fall_constraint (scalar) {
          values ("-1.07568");
        }
      }
    }
    pin (AF14) {
      direction : "input";
      capacitance : 0.00492464;
      timing () {
        related_pin : "CLK";
        timing_type : setup_falling;
        rise_constraint (scalar) {
          values ("0.174414");
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : hold_falling;
        fall_constraint (scalar) {
          values ("-1.07568");
        }
      }
    }
    pin (AF15) {
      direction : "input";
      capacitance : 0.00492464;
      timing () {
        related_pin : "CLK";
        timing_type : setup_falling;
        rise_constraint (scalar) {
          values ("0.174414");
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : hold_falling;
        fall_constraint (scalar) {
          values ("-1.07568");
        }
      }
    }
    pin (AF16) {
      direction : "input";
      capacitance : 0.00492464;
      timing () {
        related_pin : "CLK";
        timing_type : setup_falling;
        rise_constraint (scalar) {
          values ("0.174414");
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : hold_falling;
        fall_constraint (scalar) {
          values ("-1.07568");
        }
      }
    }
    pin (AF17) {
      direction : "input";
      capacitance : 0.00492464;
      timing () {
        related_pin : "CLK";
        timing_type : setup_falling;
        rise_constraint (scalar) {
          values ("0.174414");
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : hold_falling;
        fall_constraint (scalar) {
          values ("-1.07568");
        }
      }
    }
    pin (AF18) {
      direction : "input";
      capacitance : 0.00492464;
      timing () {
        related_pin : "CLK";
        timing_type : setup_falling;
        rise_constraint (scalar) {
          values ("0.174414");
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : hold_falling;
        fall_constraint (scalar) {
          values ("-1.07568");
        }
      }
    }
    pin (AF19) {
      direction : "input";
      capacitance : 0.00492464;
      timing () {
        related_pin : "CLK";
        timing_type : setup_falling;
        rise_constraint (scalar) {
          values ("0.174414");
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : hold_falling;
        fall_constraint (scalar) {
          values ("-1.07568");
        }
      }
    }
    pin (AF2) {
      direction : "input";
      capacitance : 0.00492464;
      timing () {
        related_pin : "CLK";
        timing_type : setup_falling;
        rise_constraint (scalar) {
          values ("0.174414");
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : hold_falling;
        fall_constraint (scalar) {
          values ("-1.07568");
        }
      }
    }
    pin (AF3) {
      direction : "input";
      capacitance : 0.00492464;
      timing () {
        related_pin : "CLK";
        timing_type : setup_falling;
        rise_constraint (scalar) {
          values ("0.174414");
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : hold_falling;
        fall_constraint (scalar) {
          values ("-1.07568");
        }
      }
    }
    pin (AF4) {
      direction : "input";
      capacitance : 0.00492464;
      timing () {
        related_pin : "CLK";
        timing_type : setup_falling;
        rise_constraint (scalar) {
          values ("0.174414");
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : hold_falling;
        fall_constraint (scalar) {
          values ("-1.07568");
        }
      }
    }
    pin (AF5) {
      direction : "input";
      capacitance : 0.00492464;
      timing () {
        related_pin : "CLK";
        timing_type : setup_falling;
        rise_constraint (scalar) {
          values ("0.174414");
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : hold_falling;
        fall_constraint (scalar) {
          values ("-1.07568");
        }
      }
    }
    pin (AF6) {
      direction : "input";
      capacitance : 0.00492464;
      timing () {
        related_pin : "CLK";
        timing_type : setup_falling;
        rise_constraint (scalar) {
          values ("0.174414");
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : hold_falling;
        fall_constraint (scalar) {
          values ("-1.07568");
        }
      }
    }
    pin (AF7) {
      direction : "input";
      capacitance : 0.00492464;
      timing () {
        related_pin : "CLK";
        timing_type : setup_falling;
        rise_constraint (scalar) {
          values ("0.174414");
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : hold_falling;
        fall_constraint (scalar) {
          values ("-1.07568");
        }
      }
    }
    pin (AF8) {
      direction : "input";
      capacitance : 0.00492464;
      timing () {
        related_pin : "CLK";
        timing_type : setup_falling;
        rise_constraint (scalar) {
          values ("0.174414");
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : hold_falling;
        fall_constraint (scalar) {
          values ("-1.07568");
        }
      }
    }
    pin (AF9) {
      direction : "input";
      capacitance : 0.00492464;
      timing () {
        related_pin : "CLK";
        timing_type : setup_falling;
        rise_constraint (scalar) {
          values ("0.174414");
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : hold_falling;
        fall_constraint (scalar) {
          values ("-1.07568");
        }
      }
    }
    pin (AT0) {
      direction : "input";
      capacitance : 0.00492464;
      timing () {
        related_pin : "CLK";
        timing_type : setup_falling;
        rise_constraint (scalar) {
          values ("0.174414");
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : hold_falling;
        fall_constraint (scalar) {
          values ("-1.07568");
        }
      }
    }
    pin (AT1) {
      direction : "input";
      capacitance : 0.00492464;
      timing () {
        related_pin : "CLK";
        timing_type : setup_falling;
        rise_constraint (scalar) {
          values ("0.174414");
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : hold_falling;
        fall_constraint (scalar) {
          values ("-1.07568");
        }
      }
    }
    pin (AT10) {
      direction : "input";
      capacitance : 0.00492464;
      timing () {
        related_pin : "CLK";
        timing_type : setup_falling;
        rise_constraint (scalar) {
          values ("0.174414");
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : hold_falling;
        fall_constraint (scalar) {
          values ("-1.07568");
        }
      }
    }
    pin (AT11) {
      direction : "input";
      capacitance : 0.00492464;
      timing () {
        related_pin : "CLK";
        timing_type : setup_falling;
        rise_constraint (scalar) {
          values ("0.174414");
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : hold_falling;
        fall_constraint (scalar) {
          values ("-1.07568");
        }
      }
    }
    pin (AT12) {
      direction : "input";
      capacitance : 0.00492464;
      timing () {
        related_pin : "CLK";
        timing_type : setup_falling;
        rise_constraint (scalar) {
          values ("0.174414");
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : hold_falling;
        fall_constraint (scalar) {
          values ("-1.07568");
        }
      }
    }
    pin (AT13) {
      direction : "input";
      capacitance : 0.00492464;
      timing () {
        related_pin : "CLK";
        timing_type : setup_falling;
        rise_constraint (scalar) {
          values ("0.174414");
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : hold_falling;
        fall_constraint (scalar) {
          values ("-1.07568");
        }
      }
    }
    pin (AT14) {
      direction : "input";
      capacitance : 0.00492464;
      timing () {
        related_pin : "CLK";
        timing_type : setup_falling;
        rise_constraint (scalar) {
          values ("0.174414");
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : hold_falling;
        fall_constraint (scalar) {
          values ("-1.07568");
        }
      }
    }
    pin (AT15) {
      direction : "input";
      capacitance : 0.00492464;
      timing () {
        related_pin : "CLK";
        timing_type : setup_falling;
        rise_constraint (scalar) {
          values ("0.174414");
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : hold_falling;
        fall_constraint (scalar) {
          values ("-1.07568");
        }
      }
    }
    pin (AT16) {
      direction : "input";
      capacitance : 0.00492464;
      timing () {
        related_pin : "CLK";
        timing_type : setup_falling;
        rise_constraint (scalar) {
          values ("0.174414");
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : hold_falling;
        fall_constraint (scalar) {
          values ("-1.07568");
        }
      }
    }
    pin (AT17) {
      direction : "input";
      capacitance : 0.00492464;
      timing () {
        related_pin : "CLK";
        timing_type : setup_falling;
        rise_constraint (scalar) {
          values ("0.174414");
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : hold_falling;
        fall_constraint (scalar) {
          values ("-1.07568");
        }
      }
    }
    pin (AT18) {
      direction : "input";
      capacitance : 0.00492464;
      timing () {
        related_pin : "CLK";
        timing_type : setup_falling;
        rise_constraint (scalar) {
          values ("0.174414");
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : hold_falling;
        fall_constraint (scalar) {
          values ("-1.07568");
        }
      }
    }
    pin (AT19) {
      direction : "input";
      capacitance : 0.00492464;
      timing () {
        related_pin : "CLK";
        timing_type : setup_falling;
        rise_constraint (scalar) {
          values ("0.174414");
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : hold_falling;
        fall_constraint (scalar) {
          values ("-1.07568");
        }
      }
    }
    pin (AT2) {
      direction : "input";
      capacitance : 0.00492464;
      timing () {
        related_pin : "CLK";
        timing_type : setup_falling;
        rise_constraint (scalar) {
          values ("0.174414");
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : hold_falling;
        fall_constraint (scalar) {
          values ("-1.07568");
        }
      }
    }
    pin (AT3) {
      direction : "input";
      capacitance : 0.00492464;
      timing () {
        related_pin : "CLK";
        timing_type : setup_falling;
        rise_constraint (scalar) {
          values ("0.174414");
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : hold_falling;
        fall_constraint (scalar) {
          values ("-1.07568");
        }
      }
    }
    pin (AT4) {
      direction : "input";
      capacitance : 0.00492464;
      timing () {
        related_pin : "CLK";
        timing_type : setup_falling;
        rise_constraint (scalar) {
          values ("0.174414");
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : hold_falling;
        fall_constraint (scalar) {
          values ("-1.07568");
        }
      }
    }
    pin (AT5) {
      direction : "input";
      capacitance : 0.00492464;
      timing () {
        related_pin : "CLK";
        timing_type : setup_falling;
        rise_constraint (scalar) {
          values ("0.174414");
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : hold_falling;
        fall_constraint (scalar) {
          values ("-1.07568");
        }
      }
    }
    pin (AT6) {
      direction : "input";
      capacitance : 0.00492464;
      timing () {
        related_pin : "CLK";
        timing_type : setup_falling;
        rise_constraint (scalar) {
          values ("0.174414");
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : hold_falling;
        fall_constraint (scalar) {
          values ("-1.07568");
        }
      }
    }
    pin (AT7) {
      direction : "input";
      capacitance : 0.00492464;
      timing () {
        related_pin : "CLK";
        timing_type : setup_falling;
        rise_constraint (scalar) {
          values ("0.174414");
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : hold_falling;
        fall_constraint (scalar) {
          values ("-1.07568");
        }
      }
    }
    pin (AT8) {
      direction : "input";
      capacitance : 0.00492464;
      timing () {
        related_pin : "CLK";
        timing_type : setup_falling;
        rise_constraint (scalar) {
          values ("0.174414");
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : hold_falling;
        fall_constraint (scalar) {
          values ("-1.07568");
        }
      }
    }
    pin (AT9) {
      direction : "input";
      capacitance : 0.00492464;
      timing () {
        related_pin : "CLK";
        timing_type : setup_falling;
        rise_constraint (scalar) {
          values ("0.174414");
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : hold_falling;
        fall_constraint (scalar) {
          values ("-1.07568");
        }
      }
    }
    pin (B0) {
      direction : "input";
      capacitance : 0.00626197;
    }
    pin (B1) {
      direction : "input";
      capacitance : 0.00626197;
    }
    pin (B10) {
      direction : "input";
      capacitance : 0.00626197;
    }
    pin (B11) {
      direction : "input";
      capacitance : 0.00626197;
    }
    pin (B12) {
      direction : "input";
      capacitance : 0.00626197;
    }
    pin (B13) {
      direction : "input";
      capacitance : 0.00626197;
    }
    pin (B14) {
      direction : "input";
      capacitance : 0.00626197;
    }
    pin (B15) {
      direction : "input";
      capacitance : 0.00626197;
    }
    pin (B16) {
      direction : "input";
      capacitance : 0.00626197;
    }
    pin (B17) {
      direction : "input";
      capacitance : 0.00626197;
    }
    pin (B18) {
      direction : "input";
      capacitance : 0.00626197;
    }
    pin (B19) {
      direction : "input";
      capacitance : 0.00626197;
    }
    pin (B2) {
      direction : "input";
      capacitance : 0.00626197;
    }
    pin (B3) {
      direction : "input";
      capacitance : 0.00626197;
    }
    pin (B4) {
      direction : "input";
      capacitance : 0.00626197;
    }
    pin (B5) {
      direction : "input";
      capacitance : 0.00626197;
    }
    pin (B6) {
      direction : "input";
      capacitance : 0.00626197;
    }
    pin (B7) {
      direction : "input";
      capacitance : 0.00626197;
    }
    pin (B8) {
      direction : "input";
      capacitance : 0.00626197;
    }
    pin (B9) {
      direction : "input";
      capacitance : 0.00626197;
    }
    pin (BN0) {
      direction : "input";
      capacitance : 0.00626197;
    }
    pin (BN1) {
      direction : "input";
      capacitance : 0.00626197;
    }
    pin (BN10) {
      direction : "input";
      capacitance : 0.00626197;
    }
    pin (BN11) {
      direction : "input";
      capacitance : 0.00626197;
    }
    pin (BN12) {
      direction : "input";
      capacitance : 0.00626197;
    }
    pin (BN13) {
      direction : "input";
      capacitance : 0.00626197;
    }
    pin (BN14) {
      direction : "input";
      capacitance : 0.00626197;
    }
    pin (BN15) {
      direction : "input";
      capacitance : 0.00626197;
    }
    pin (BN16) {
      direction : "input";
      capacitance : 0.00626197;
    }
    pin (BN17) {
      direction : "input";
      capacitance : 0.00626197;
    }
    pin (BN18) {
      direction : "input";
      capacitance : 0.00626197;
    }
    pin (BN19) {
      direction : "input";
      capacitance : 0.00626197;
    }
    pin (BN2) {
      direction : "input";
      capacitance : 0.00626197;
    }
    pin (BN3) {
      direction : "input";
      capacitance : 0.00626197;
    }
    pin (BN4) {
      direction : "input";
      capacitance : 0.00626197;
    }
    pin (BN5) {
      direction : "input";
      capacitance : 0.00626197;
    }
    pin (BN6) {
      direction : "input";
      capacitance : 0.00626197;
    }
    pin (BN7) {
      direction : "input";
      capacitance : 0.00626197;
    }
    pin (BN8) {
      direction : "input";
      capacitance : 0.00626197;
    }
    pin (BN9) {
      direction : "input";
      capacitance : 0.00626197;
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
            "0.339897, 0.393316, 0.475144", \
            "0.365951, 0.419349, 0.501189", \
            "0.39416, 0.447542, 0.529381" \
          );
        }
        rise_transition (tag_delay_3x3) {
          index_1 ("0.0186, 0.0966, 0.174");
          index_2 ("0.001, 0.0234, 0.0648");
          values ( \
            "0.0255695, 0.0813523, 0.196839", \
            "0.0255742, 0.081347, 0.196834", \
            "0.0255474, 0.0813367, 0.196828" \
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
            "0.186977, 0.220554, 0.265357", \
            "0.217799, 0.251504, 0.296317", \
            "0.246185, 0.279928, 0.324744" \
          );
        }
        fall_transition (tag_delay_3x3) {
          index_1 ("0.0186, 0.0966, 0.174");
          index_2 ("0.001, 0.0234, 0.0648");
          values ( \
            "0.019202, 0.0455876, 0.102869", \
            "0.0193754, 0.0457044, 0.102909", \
            "0.0194266, 0.0457434, 0.102922" \
          );
        }
      }
    }
  }
}
