/* okb_tagcmp_ss: tag comparators (keeperbench issue 14), characterised with ngspice on Magic-extracted
   netlists by keeperbench.taglib; see its docstring for every arc's definition. */
library (okb_tagcmp_ss) {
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
  nom_temperature : 125;
  nom_voltage : 1.08;
  capacitive_load_unit (1, pf);
  operating_conditions (okb_tagcmp_ss) {
    process : 1;
    temperature : 125;
    voltage : 1.08;
  }
  default_operating_conditions : okb_tagcmp_ss;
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
    cell_leakage_power : 13006.5;
    pin (CLK) {
      direction : "input";
      clock : true;
      capacitance : 0.00210738;
    }
    pin (AF0) {
      direction : "input";
      capacitance : 0.00410677;
      timing () {
        related_pin : "CLK";
        timing_type : setup_falling;
        rise_constraint (scalar) {
          values ("0.308887");
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : hold_falling;
        fall_constraint (scalar) {
          values ("-1.09561");
        }
      }
    }
    pin (AF1) {
      direction : "input";
      capacitance : 0.00410677;
      timing () {
        related_pin : "CLK";
        timing_type : setup_falling;
        rise_constraint (scalar) {
          values ("0.308887");
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : hold_falling;
        fall_constraint (scalar) {
          values ("-1.09561");
        }
      }
    }
    pin (AF10) {
      direction : "input";
      capacitance : 0.00410677;
      timing () {
        related_pin : "CLK";
        timing_type : setup_falling;
        rise_constraint (scalar) {
          values ("0.308887");
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : hold_falling;
        fall_constraint (scalar) {
          values ("-1.09561");
        }
      }
    }
    pin (AF11) {
      direction : "input";
      capacitance : 0.00410677;
      timing () {
        related_pin : "CLK";
        timing_type : setup_falling;
        rise_constraint (scalar) {
          values ("0.308887");
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : hold_falling;
        fall_constraint (scalar) {
          values ("-1.09561");
        }
      }
    }
    pin (AF12) {
      direction : "input";
      capacitance : 0.00410677;
      timing () {
        related_pin : "CLK";
        timing_type : setup_falling;
        rise_constraint (scalar) {
          values ("0.308887");
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : hold_falling;
        fall_constraint (scalar) {
          values ("-1.09561");
        }
      }
    }
    pin (AF13) {
      direction : "input";
      capacitance : 0.00410677;
      timing () {
        related_pin : "CLK";
        timing_type : setup_falling;
        rise_constraint (scalar) {
          values ("0.308887");
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : hold_falling;
        fall_constraint (scalar) {
          values ("-1.09561");
        }
      }
    }
    pin (AF14) {
      direction : "input";
      capacitance : 0.00410677;
      timing () {
        related_pin : "CLK";
        timing_type : setup_falling;
        rise_constraint (scalar) {
          values ("0.308887");
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : hold_falling;
        fall_constraint (scalar) {
          values ("-1.09561");
        }
      }
    }
    pin (AF15) {
      direction : "input";
      capacitance : 0.00410677;
      timing () {
        related_pin : "CLK";
        timing_type : setup_falling;
        rise_constraint (scalar) {
          values ("0.308887");
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : hold_falling;
        fall_constraint (scalar) {
          values ("-1.09561");
        }
      }
    }
    pin (AF16) {
      direction : "input";
      capacitance : 0.00410677;
      timing () {
        related_pin : "CLK";
        timing_type : setup_falling;
        rise_constraint (scalar) {
          values ("0.308887");
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : hold_falling;
        fall_constraint (scalar) {
          values ("-1.09561");
        }
      }
    }
    pin (AF17) {
      direction : "input";
      capacitance : 0.00410677;
      timing () {
        related_pin : "CLK";
        timing_type : setup_falling;
        rise_constraint (scalar) {
          values ("0.308887");
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : hold_falling;
        fall_constraint (scalar) {
          values ("-1.09561");
        }
      }
    }
    pin (AF18) {
      direction : "input";
      capacitance : 0.00410677;
      timing () {
        related_pin : "CLK";
        timing_type : setup_falling;
        rise_constraint (scalar) {
          values ("0.308887");
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : hold_falling;
        fall_constraint (scalar) {
          values ("-1.09561");
        }
      }
    }
    pin (AF19) {
      direction : "input";
      capacitance : 0.00410677;
      timing () {
        related_pin : "CLK";
        timing_type : setup_falling;
        rise_constraint (scalar) {
          values ("0.308887");
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : hold_falling;
        fall_constraint (scalar) {
          values ("-1.09561");
        }
      }
    }
    pin (AF2) {
      direction : "input";
      capacitance : 0.00410677;
      timing () {
        related_pin : "CLK";
        timing_type : setup_falling;
        rise_constraint (scalar) {
          values ("0.308887");
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : hold_falling;
        fall_constraint (scalar) {
          values ("-1.09561");
        }
      }
    }
    pin (AF3) {
      direction : "input";
      capacitance : 0.00410677;
      timing () {
        related_pin : "CLK";
        timing_type : setup_falling;
        rise_constraint (scalar) {
          values ("0.308887");
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : hold_falling;
        fall_constraint (scalar) {
          values ("-1.09561");
        }
      }
    }
    pin (AF4) {
      direction : "input";
      capacitance : 0.00410677;
      timing () {
        related_pin : "CLK";
        timing_type : setup_falling;
        rise_constraint (scalar) {
          values ("0.308887");
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : hold_falling;
        fall_constraint (scalar) {
          values ("-1.09561");
        }
      }
    }
    pin (AF5) {
      direction : "input";
      capacitance : 0.00410677;
      timing () {
        related_pin : "CLK";
        timing_type : setup_falling;
        rise_constraint (scalar) {
          values ("0.308887");
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : hold_falling;
        fall_constraint (scalar) {
          values ("-1.09561");
        }
      }
    }
    pin (AF6) {
      direction : "input";
      capacitance : 0.00410677;
      timing () {
        related_pin : "CLK";
        timing_type : setup_falling;
        rise_constraint (scalar) {
          values ("0.308887");
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : hold_falling;
        fall_constraint (scalar) {
          values ("-1.09561");
        }
      }
    }
    pin (AF7) {
      direction : "input";
      capacitance : 0.00410677;
      timing () {
        related_pin : "CLK";
        timing_type : setup_falling;
        rise_constraint (scalar) {
          values ("0.308887");
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : hold_falling;
        fall_constraint (scalar) {
          values ("-1.09561");
        }
      }
    }
    pin (AF8) {
      direction : "input";
      capacitance : 0.00410677;
      timing () {
        related_pin : "CLK";
        timing_type : setup_falling;
        rise_constraint (scalar) {
          values ("0.308887");
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : hold_falling;
        fall_constraint (scalar) {
          values ("-1.09561");
        }
      }
    }
    pin (AF9) {
      direction : "input";
      capacitance : 0.00410677;
      timing () {
        related_pin : "CLK";
        timing_type : setup_falling;
        rise_constraint (scalar) {
          values ("0.308887");
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : hold_falling;
        fall_constraint (scalar) {
          values ("-1.09561");
        }
      }
    }
    pin (AT0) {
      direction : "input";
      capacitance : 0.00410677;
      timing () {
        related_pin : "CLK";
        timing_type : setup_falling;
        rise_constraint (scalar) {
          values ("0.308887");
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : hold_falling;
        fall_constraint (scalar) {
          values ("-1.09561");
        }
      }
    }
    pin (AT1) {
      direction : "input";
      capacitance : 0.00410677;
      timing () {
        related_pin : "CLK";
        timing_type : setup_falling;
        rise_constraint (scalar) {
          values ("0.308887");
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : hold_falling;
        fall_constraint (scalar) {
          values ("-1.09561");
        }
      }
    }
    pin (AT10) {
      direction : "input";
      capacitance : 0.00410677;
      timing () {
        related_pin : "CLK";
        timing_type : setup_falling;
        rise_constraint (scalar) {
          values ("0.308887");
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : hold_falling;
        fall_constraint (scalar) {
          values ("-1.09561");
        }
      }
    }
    pin (AT11) {
      direction : "input";
      capacitance : 0.00410677;
      timing () {
        related_pin : "CLK";
        timing_type : setup_falling;
        rise_constraint (scalar) {
          values ("0.308887");
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : hold_falling;
        fall_constraint (scalar) {
          values ("-1.09561");
        }
      }
    }
    pin (AT12) {
      direction : "input";
      capacitance : 0.00410677;
      timing () {
        related_pin : "CLK";
        timing_type : setup_falling;
        rise_constraint (scalar) {
          values ("0.308887");
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : hold_falling;
        fall_constraint (scalar) {
          values ("-1.09561");
        }
      }
    }
    pin (AT13) {
      direction : "input";
      capacitance : 0.00410677;
      timing () {
        related_pin : "CLK";
        timing_type : setup_falling;
        rise_constraint (scalar) {
          values ("0.308887");
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : hold_falling;
        fall_constraint (scalar) {
          values ("-1.09561");
        }
      }
    }
    pin (AT14) {
      direction : "input";
      capacitance : 0.00410677;
      timing () {
        related_pin : "CLK";
        timing_type : setup_falling;
        rise_constraint (scalar) {
          values ("0.308887");
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : hold_falling;
        fall_constraint (scalar) {
          values ("-1.09561");
        }
      }
    }
    pin (AT15) {
      direction : "input";
      capacitance : 0.00410677;
      timing () {
        related_pin : "CLK";
        timing_type : setup_falling;
        rise_constraint (scalar) {
          values ("0.308887");
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : hold_falling;
        fall_constraint (scalar) {
          values ("-1.09561");
        }
      }
    }
    pin (AT16) {
      direction : "input";
      capacitance : 0.00410677;
      timing () {
        related_pin : "CLK";
        timing_type : setup_falling;
        rise_constraint (scalar) {
          values ("0.308887");
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : hold_falling;
        fall_constraint (scalar) {
          values ("-1.09561");
        }
      }
    }
    pin (AT17) {
      direction : "input";
      capacitance : 0.00410677;
      timing () {
        related_pin : "CLK";
        timing_type : setup_falling;
        rise_constraint (scalar) {
          values ("0.308887");
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : hold_falling;
        fall_constraint (scalar) {
          values ("-1.09561");
        }
      }
    }
    pin (AT18) {
      direction : "input";
      capacitance : 0.00410677;
      timing () {
        related_pin : "CLK";
        timing_type : setup_falling;
        rise_constraint (scalar) {
          values ("0.308887");
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : hold_falling;
        fall_constraint (scalar) {
          values ("-1.09561");
        }
      }
    }
    pin (AT19) {
      direction : "input";
      capacitance : 0.00410677;
      timing () {
        related_pin : "CLK";
        timing_type : setup_falling;
        rise_constraint (scalar) {
          values ("0.308887");
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : hold_falling;
        fall_constraint (scalar) {
          values ("-1.09561");
        }
      }
    }
    pin (AT2) {
      direction : "input";
      capacitance : 0.00410677;
      timing () {
        related_pin : "CLK";
        timing_type : setup_falling;
        rise_constraint (scalar) {
          values ("0.308887");
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : hold_falling;
        fall_constraint (scalar) {
          values ("-1.09561");
        }
      }
    }
    pin (AT3) {
      direction : "input";
      capacitance : 0.00410677;
      timing () {
        related_pin : "CLK";
        timing_type : setup_falling;
        rise_constraint (scalar) {
          values ("0.308887");
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : hold_falling;
        fall_constraint (scalar) {
          values ("-1.09561");
        }
      }
    }
    pin (AT4) {
      direction : "input";
      capacitance : 0.00410677;
      timing () {
        related_pin : "CLK";
        timing_type : setup_falling;
        rise_constraint (scalar) {
          values ("0.308887");
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : hold_falling;
        fall_constraint (scalar) {
          values ("-1.09561");
        }
      }
    }
    pin (AT5) {
      direction : "input";
      capacitance : 0.00410677;
      timing () {
        related_pin : "CLK";
        timing_type : setup_falling;
        rise_constraint (scalar) {
          values ("0.308887");
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : hold_falling;
        fall_constraint (scalar) {
          values ("-1.09561");
        }
      }
    }
    pin (AT6) {
      direction : "input";
      capacitance : 0.00410677;
      timing () {
        related_pin : "CLK";
        timing_type : setup_falling;
        rise_constraint (scalar) {
          values ("0.308887");
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : hold_falling;
        fall_constraint (scalar) {
          values ("-1.09561");
        }
      }
    }
    pin (AT7) {
      direction : "input";
      capacitance : 0.00410677;
      timing () {
        related_pin : "CLK";
        timing_type : setup_falling;
        rise_constraint (scalar) {
          values ("0.308887");
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : hold_falling;
        fall_constraint (scalar) {
          values ("-1.09561");
        }
      }
    }
    pin (AT8) {
      direction : "input";
      capacitance : 0.00410677;
      timing () {
        related_pin : "CLK";
        timing_type : setup_falling;
        rise_constraint (scalar) {
          values ("0.308887");
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : hold_falling;
        fall_constraint (scalar) {
          values ("-1.09561");
        }
      }
    }
    pin (AT9) {
      direction : "input";
      capacitance : 0.00410677;
      timing () {
        related_pin : "CLK";
        timing_type : setup_falling;
        rise_constraint (scalar) {
          values ("0.308887");
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : hold_falling;
        fall_constraint (scalar) {
          values ("-1.09561");
        }
      }
    }
    pin (B0) {
      direction : "input";
      capacitance : 0.00526476;
    }
    pin (B1) {
      direction : "input";
      capacitance : 0.00526476;
    }
    pin (B10) {
      direction : "input";
      capacitance : 0.00526476;
    }
    pin (B11) {
      direction : "input";
      capacitance : 0.00526476;
    }
    pin (B12) {
      direction : "input";
      capacitance : 0.00526476;
    }
    pin (B13) {
      direction : "input";
      capacitance : 0.00526476;
    }
    pin (B14) {
      direction : "input";
      capacitance : 0.00526476;
    }
    pin (B15) {
      direction : "input";
      capacitance : 0.00526476;
    }
    pin (B16) {
      direction : "input";
      capacitance : 0.00526476;
    }
    pin (B17) {
      direction : "input";
      capacitance : 0.00526476;
    }
    pin (B18) {
      direction : "input";
      capacitance : 0.00526476;
    }
    pin (B19) {
      direction : "input";
      capacitance : 0.00526476;
    }
    pin (B2) {
      direction : "input";
      capacitance : 0.00526476;
    }
    pin (B3) {
      direction : "input";
      capacitance : 0.00526476;
    }
    pin (B4) {
      direction : "input";
      capacitance : 0.00526476;
    }
    pin (B5) {
      direction : "input";
      capacitance : 0.00526476;
    }
    pin (B6) {
      direction : "input";
      capacitance : 0.00526476;
    }
    pin (B7) {
      direction : "input";
      capacitance : 0.00526476;
    }
    pin (B8) {
      direction : "input";
      capacitance : 0.00526476;
    }
    pin (B9) {
      direction : "input";
      capacitance : 0.00526476;
    }
    pin (BN0) {
      direction : "input";
      capacitance : 0.00526476;
    }
    pin (BN1) {
      direction : "input";
      capacitance : 0.00526476;
    }
    pin (BN10) {
      direction : "input";
      capacitance : 0.00526476;
    }
    pin (BN11) {
      direction : "input";
      capacitance : 0.00526476;
    }
    pin (BN12) {
      direction : "input";
      capacitance : 0.00526476;
    }
    pin (BN13) {
      direction : "input";
      capacitance : 0.00526476;
    }
    pin (BN14) {
      direction : "input";
      capacitance : 0.00526476;
    }
    pin (BN15) {
      direction : "input";
      capacitance : 0.00526476;
    }
    pin (BN16) {
      direction : "input";
      capacitance : 0.00526476;
    }
    pin (BN17) {
      direction : "input";
      capacitance : 0.00526476;
    }
    pin (BN18) {
      direction : "input";
      capacitance : 0.00526476;
    }
    pin (BN19) {
      direction : "input";
      capacitance : 0.00526476;
    }
    pin (BN2) {
      direction : "input";
      capacitance : 0.00526476;
    }
    pin (BN3) {
      direction : "input";
      capacitance : 0.00526476;
    }
    pin (BN4) {
      direction : "input";
      capacitance : 0.00526476;
    }
    pin (BN5) {
      direction : "input";
      capacitance : 0.00526476;
    }
    pin (BN6) {
      direction : "input";
      capacitance : 0.00526476;
    }
    pin (BN7) {
      direction : "input";
      capacitance : 0.00526476;
    }
    pin (BN8) {
      direction : "input";
      capacitance : 0.00526476;
    }
    pin (BN9) {
      direction : "input";
      capacitance : 0.00526476;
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
            "1.14412, 1.28623, 1.48871", \
            "1.15049, 1.29256, 1.49531", \
            "1.15347, 1.29546, 1.49859" \
          );
        }
        rise_transition (tag_delay_3x3) {
          index_1 ("0.0186, 0.0966, 0.174");
          index_2 ("0.001, 0.0234, 0.0648");
          values ( \
            "0.0728013, 0.201813, 0.476044", \
            "0.0727539, 0.201785, 0.476572", \
            "0.0726508, 0.201722, 0.476821" \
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
            "0.426459, 0.502811, 0.589631", \
            "0.45589, 0.532255, 0.621734", \
            "0.485778, 0.562137, 0.654363" \
          );
        }
        fall_transition (tag_delay_3x3) {
          index_1 ("0.0186, 0.0966, 0.174");
          index_2 ("0.001, 0.0234, 0.0648");
          values ( \
            "0.0387259, 0.103705, 0.245817", \
            "0.0386796, 0.103691, 0.245575", \
            "0.0386232, 0.103665, 0.245422" \
          );
        }
      }
    }
  }
  cell (tagcmp20_cdl) {
    area : 329.696;
    dont_touch : true;
    dont_use : true;
    cell_leakage_power : 16702.3;
    pin (CLK) {
      direction : "input";
      clock : true;
      capacitance : 0.00945926;
    }
    pin (AF0) {
      direction : "input";
      capacitance : 0.0045188;
      timing () {
        related_pin : "CLK";
        timing_type : setup_falling;
        rise_constraint (scalar) {
          values ("0.418457");
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : hold_falling;
        fall_constraint (scalar) {
          values ("-1.05576");
        }
      }
    }
    pin (AF1) {
      direction : "input";
      capacitance : 0.0045188;
      timing () {
        related_pin : "CLK";
        timing_type : setup_falling;
        rise_constraint (scalar) {
          values ("0.418457");
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : hold_falling;
        fall_constraint (scalar) {
          values ("-1.05576");
        }
      }
    }
    pin (AF10) {
      direction : "input";
      capacitance : 0.0045188;
      timing () {
        related_pin : "CLK";
        timing_type : setup_falling;
        rise_constraint (scalar) {
          values ("0.418457");
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : hold_falling;
        fall_constraint (scalar) {
          values ("-1.05576");
        }
      }
    }
    pin (AF11) {
      direction : "input";
      capacitance : 0.0045188;
      timing () {
        related_pin : "CLK";
        timing_type : setup_falling;
        rise_constraint (scalar) {
          values ("0.418457");
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : hold_falling;
        fall_constraint (scalar) {
          values ("-1.05576");
        }
      }
    }
    pin (AF12) {
      direction : "input";
      capacitance : 0.0045188;
      timing () {
        related_pin : "CLK";
        timing_type : setup_falling;
        rise_constraint (scalar) {
          values ("0.418457");
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : hold_falling;
        fall_constraint (scalar) {
          values ("-1.05576");
        }
      }
    }
    pin (AF13) {
      direction : "input";
      capacitance : 0.0045188;
      timing () {
        related_pin : "CLK";
        timing_type : setup_falling;
        rise_constraint (scalar) {
          values ("0.418457");
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : hold_falling;
        fall_constraint (scalar) {
          values ("-1.05576");
        }
      }
    }
    pin (AF14) {
      direction : "input";
      capacitance : 0.0045188;
      timing () {
        related_pin : "CLK";
        timing_type : setup_falling;
        rise_constraint (scalar) {
          values ("0.418457");
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : hold_falling;
        fall_constraint (scalar) {
          values ("-1.05576");
        }
      }
    }
    pin (AF15) {
      direction : "input";
      capacitance : 0.0045188;
      timing () {
        related_pin : "CLK";
        timing_type : setup_falling;
        rise_constraint (scalar) {
          values ("0.418457");
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : hold_falling;
        fall_constraint (scalar) {
          values ("-1.05576");
        }
      }
    }
    pin (AF16) {
      direction : "input";
      capacitance : 0.0045188;
      timing () {
        related_pin : "CLK";
        timing_type : setup_falling;
        rise_constraint (scalar) {
          values ("0.418457");
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : hold_falling;
        fall_constraint (scalar) {
          values ("-1.05576");
        }
      }
    }
    pin (AF17) {
      direction : "input";
      capacitance : 0.0045188;
      timing () {
        related_pin : "CLK";
        timing_type : setup_falling;
        rise_constraint (scalar) {
          values ("0.418457");
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : hold_falling;
        fall_constraint (scalar) {
          values ("-1.05576");
        }
      }
    }
    pin (AF18) {
      direction : "input";
      capacitance : 0.0045188;
      timing () {
        related_pin : "CLK";
        timing_type : setup_falling;
        rise_constraint (scalar) {
          values ("0.418457");
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : hold_falling;
        fall_constraint (scalar) {
          values ("-1.05576");
        }
      }
    }
    pin (AF19) {
      direction : "input";
      capacitance : 0.0045188;
      timing () {
        related_pin : "CLK";
        timing_type : setup_falling;
        rise_constraint (scalar) {
          values ("0.418457");
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : hold_falling;
        fall_constraint (scalar) {
          values ("-1.05576");
        }
      }
    }
    pin (AF2) {
      direction : "input";
      capacitance : 0.0045188;
      timing () {
        related_pin : "CLK";
        timing_type : setup_falling;
        rise_constraint (scalar) {
          values ("0.418457");
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : hold_falling;
        fall_constraint (scalar) {
          values ("-1.05576");
        }
      }
    }
    pin (AF3) {
      direction : "input";
      capacitance : 0.0045188;
      timing () {
        related_pin : "CLK";
        timing_type : setup_falling;
        rise_constraint (scalar) {
          values ("0.418457");
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : hold_falling;
        fall_constraint (scalar) {
          values ("-1.05576");
        }
      }
    }
    pin (AF4) {
      direction : "input";
      capacitance : 0.0045188;
      timing () {
        related_pin : "CLK";
        timing_type : setup_falling;
        rise_constraint (scalar) {
          values ("0.418457");
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : hold_falling;
        fall_constraint (scalar) {
          values ("-1.05576");
        }
      }
    }
    pin (AF5) {
      direction : "input";
      capacitance : 0.0045188;
      timing () {
        related_pin : "CLK";
        timing_type : setup_falling;
        rise_constraint (scalar) {
          values ("0.418457");
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : hold_falling;
        fall_constraint (scalar) {
          values ("-1.05576");
        }
      }
    }
    pin (AF6) {
      direction : "input";
      capacitance : 0.0045188;
      timing () {
        related_pin : "CLK";
        timing_type : setup_falling;
        rise_constraint (scalar) {
          values ("0.418457");
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : hold_falling;
        fall_constraint (scalar) {
          values ("-1.05576");
        }
      }
    }
    pin (AF7) {
      direction : "input";
      capacitance : 0.0045188;
      timing () {
        related_pin : "CLK";
        timing_type : setup_falling;
        rise_constraint (scalar) {
          values ("0.418457");
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : hold_falling;
        fall_constraint (scalar) {
          values ("-1.05576");
        }
      }
    }
    pin (AF8) {
      direction : "input";
      capacitance : 0.0045188;
      timing () {
        related_pin : "CLK";
        timing_type : setup_falling;
        rise_constraint (scalar) {
          values ("0.418457");
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : hold_falling;
        fall_constraint (scalar) {
          values ("-1.05576");
        }
      }
    }
    pin (AF9) {
      direction : "input";
      capacitance : 0.0045188;
      timing () {
        related_pin : "CLK";
        timing_type : setup_falling;
        rise_constraint (scalar) {
          values ("0.418457");
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : hold_falling;
        fall_constraint (scalar) {
          values ("-1.05576");
        }
      }
    }
    pin (AT0) {
      direction : "input";
      capacitance : 0.0045188;
      timing () {
        related_pin : "CLK";
        timing_type : setup_falling;
        rise_constraint (scalar) {
          values ("0.418457");
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : hold_falling;
        fall_constraint (scalar) {
          values ("-1.05576");
        }
      }
    }
    pin (AT1) {
      direction : "input";
      capacitance : 0.0045188;
      timing () {
        related_pin : "CLK";
        timing_type : setup_falling;
        rise_constraint (scalar) {
          values ("0.418457");
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : hold_falling;
        fall_constraint (scalar) {
          values ("-1.05576");
        }
      }
    }
    pin (AT10) {
      direction : "input";
      capacitance : 0.0045188;
      timing () {
        related_pin : "CLK";
        timing_type : setup_falling;
        rise_constraint (scalar) {
          values ("0.418457");
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : hold_falling;
        fall_constraint (scalar) {
          values ("-1.05576");
        }
      }
    }
    pin (AT11) {
      direction : "input";
      capacitance : 0.0045188;
      timing () {
        related_pin : "CLK";
        timing_type : setup_falling;
        rise_constraint (scalar) {
          values ("0.418457");
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : hold_falling;
        fall_constraint (scalar) {
          values ("-1.05576");
        }
      }
    }
    pin (AT12) {
      direction : "input";
      capacitance : 0.0045188;
      timing () {
        related_pin : "CLK";
        timing_type : setup_falling;
        rise_constraint (scalar) {
          values ("0.418457");
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : hold_falling;
        fall_constraint (scalar) {
          values ("-1.05576");
        }
      }
    }
    pin (AT13) {
      direction : "input";
      capacitance : 0.0045188;
      timing () {
        related_pin : "CLK";
        timing_type : setup_falling;
        rise_constraint (scalar) {
          values ("0.418457");
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : hold_falling;
        fall_constraint (scalar) {
          values ("-1.05576");
        }
      }
    }
    pin (AT14) {
      direction : "input";
      capacitance : 0.0045188;
      timing () {
        related_pin : "CLK";
        timing_type : setup_falling;
        rise_constraint (scalar) {
          values ("0.418457");
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : hold_falling;
        fall_constraint (scalar) {
          values ("-1.05576");
        }
      }
    }
    pin (AT15) {
      direction : "input";
      capacitance : 0.0045188;
      timing () {
        related_pin : "CLK";
        timing_type : setup_falling;
        rise_constraint (scalar) {
          values ("0.418457");
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : hold_falling;
        fall_constraint (scalar) {
          values ("-1.05576");
        }
      }
    }
    pin (AT16) {
      direction : "input";
      capacitance : 0.0045188;
      timing () {
        related_pin : "CLK";
        timing_type : setup_falling;
        rise_constraint (scalar) {
          values ("0.418457");
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : hold_falling;
        fall_constraint (scalar) {
          values ("-1.05576");
        }
      }
    }
    pin (AT17) {
      direction : "input";
      capacitance : 0.0045188;
      timing () {
        related_pin : "CLK";
        timing_type : setup_falling;
        rise_constraint (scalar) {
          values ("0.418457");
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : hold_falling;
        fall_constraint (scalar) {
          values ("-1.05576");
        }
      }
    }
    pin (AT18) {
      direction : "input";
      capacitance : 0.0045188;
      timing () {
        related_pin : "CLK";
        timing_type : setup_falling;
        rise_constraint (scalar) {
          values ("0.418457");
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : hold_falling;
        fall_constraint (scalar) {
          values ("-1.05576");
        }
      }
    }
    pin (AT19) {
      direction : "input";
      capacitance : 0.0045188;
      timing () {
        related_pin : "CLK";
        timing_type : setup_falling;
        rise_constraint (scalar) {
          values ("0.418457");
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : hold_falling;
        fall_constraint (scalar) {
          values ("-1.05576");
        }
      }
    }
    pin (AT2) {
      direction : "input";
      capacitance : 0.0045188;
      timing () {
        related_pin : "CLK";
        timing_type : setup_falling;
        rise_constraint (scalar) {
          values ("0.418457");
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : hold_falling;
        fall_constraint (scalar) {
          values ("-1.05576");
        }
      }
    }
    pin (AT3) {
      direction : "input";
      capacitance : 0.0045188;
      timing () {
        related_pin : "CLK";
        timing_type : setup_falling;
        rise_constraint (scalar) {
          values ("0.418457");
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : hold_falling;
        fall_constraint (scalar) {
          values ("-1.05576");
        }
      }
    }
    pin (AT4) {
      direction : "input";
      capacitance : 0.0045188;
      timing () {
        related_pin : "CLK";
        timing_type : setup_falling;
        rise_constraint (scalar) {
          values ("0.418457");
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : hold_falling;
        fall_constraint (scalar) {
          values ("-1.05576");
        }
      }
    }
    pin (AT5) {
      direction : "input";
      capacitance : 0.0045188;
      timing () {
        related_pin : "CLK";
        timing_type : setup_falling;
        rise_constraint (scalar) {
          values ("0.418457");
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : hold_falling;
        fall_constraint (scalar) {
          values ("-1.05576");
        }
      }
    }
    pin (AT6) {
      direction : "input";
      capacitance : 0.0045188;
      timing () {
        related_pin : "CLK";
        timing_type : setup_falling;
        rise_constraint (scalar) {
          values ("0.418457");
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : hold_falling;
        fall_constraint (scalar) {
          values ("-1.05576");
        }
      }
    }
    pin (AT7) {
      direction : "input";
      capacitance : 0.0045188;
      timing () {
        related_pin : "CLK";
        timing_type : setup_falling;
        rise_constraint (scalar) {
          values ("0.418457");
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : hold_falling;
        fall_constraint (scalar) {
          values ("-1.05576");
        }
      }
    }
    pin (AT8) {
      direction : "input";
      capacitance : 0.0045188;
      timing () {
        related_pin : "CLK";
        timing_type : setup_falling;
        rise_constraint (scalar) {
          values ("0.418457");
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : hold_falling;
        fall_constraint (scalar) {
          values ("-1.05576");
        }
      }
    }
    pin (AT9) {
      direction : "input";
      capacitance : 0.0045188;
      timing () {
        related_pin : "CLK";
        timing_type : setup_falling;
        rise_constraint (scalar) {
          values ("0.418457");
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : hold_falling;
        fall_constraint (scalar) {
          values ("-1.05576");
        }
      }
    }
    pin (B0) {
      direction : "input";
      capacitance : 0.00578788;
    }
    pin (B1) {
      direction : "input";
      capacitance : 0.00578788;
    }
    pin (B10) {
      direction : "input";
      capacitance : 0.00578788;
    }
    pin (B11) {
      direction : "input";
      capacitance : 0.00578788;
    }
    pin (B12) {
      direction : "input";
      capacitance : 0.00578788;
    }
    pin (B13) {
      direction : "input";
      capacitance : 0.00578788;
    }
    pin (B14) {
      direction : "input";
      capacitance : 0.00578788;
    }
    pin (B15) {
      direction : "input";
      capacitance : 0.00578788;
    }
    pin (B16) {
      direction : "input";
      capacitance : 0.00578788;
    }
    pin (B17) {
      direction : "input";
      capacitance : 0.00578788;
    }
    pin (B18) {
      direction : "input";
      capacitance : 0.00578788;
    }
    pin (B19) {
      direction : "input";
      capacitance : 0.00578788;
    }
    pin (B2) {
      direction : "input";
      capacitance : 0.00578788;
    }
    pin (B3) {
      direction : "input";
      capacitance : 0.00578788;
    }
    pin (B4) {
      direction : "input";
      capacitance : 0.00578788;
    }
    pin (B5) {
      direction : "input";
      capacitance : 0.00578788;
    }
    pin (B6) {
      direction : "input";
      capacitance : 0.00578788;
    }
    pin (B7) {
      direction : "input";
      capacitance : 0.00578788;
    }
    pin (B8) {
      direction : "input";
      capacitance : 0.00578788;
    }
    pin (B9) {
      direction : "input";
      capacitance : 0.00578788;
    }
    pin (BN0) {
      direction : "input";
      capacitance : 0.00578788;
    }
    pin (BN1) {
      direction : "input";
      capacitance : 0.00578788;
    }
    pin (BN10) {
      direction : "input";
      capacitance : 0.00578788;
    }
    pin (BN11) {
      direction : "input";
      capacitance : 0.00578788;
    }
    pin (BN12) {
      direction : "input";
      capacitance : 0.00578788;
    }
    pin (BN13) {
      direction : "input";
      capacitance : 0.00578788;
    }
    pin (BN14) {
      direction : "input";
      capacitance : 0.00578788;
    }
    pin (BN15) {
      direction : "input";
      capacitance : 0.00578788;
    }
    pin (BN16) {
      direction : "input";
      capacitance : 0.00578788;
    }
    pin (BN17) {
      direction : "input";
      capacitance : 0.00578788;
    }
    pin (BN18) {
      direction : "input";
      capacitance : 0.00578788;
    }
    pin (BN19) {
      direction : "input";
      capacitance : 0.00578788;
    }
    pin (BN2) {
      direction : "input";
      capacitance : 0.00578788;
    }
    pin (BN3) {
      direction : "input";
      capacitance : 0.00578788;
    }
    pin (BN4) {
      direction : "input";
      capacitance : 0.00578788;
    }
    pin (BN5) {
      direction : "input";
      capacitance : 0.00578788;
    }
    pin (BN6) {
      direction : "input";
      capacitance : 0.00578788;
    }
    pin (BN7) {
      direction : "input";
      capacitance : 0.00578788;
    }
    pin (BN8) {
      direction : "input";
      capacitance : 0.00578788;
    }
    pin (BN9) {
      direction : "input";
      capacitance : 0.00578788;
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
            "0.919921, 1.04923, 1.25052", \
            "0.931989, 1.06126, 1.26255", \
            "0.940993, 1.07021, 1.27149" \
          );
        }
        rise_transition (tag_delay_3x3) {
          index_1 ("0.0186, 0.0966, 0.174");
          index_2 ("0.001, 0.0234, 0.0648");
          values ( \
            "0.0627932, 0.195388, 0.474053", \
            "0.0627327, 0.195366, 0.474807", \
            "0.0626239, 0.195315, 0.475386" \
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
            "0.408655, 0.484459, 0.587381", \
            "0.439494, 0.515285, 0.618917", \
            "0.469841, 0.545605, 0.649943" \
          );
        }
        fall_transition (tag_delay_3x3) {
          index_1 ("0.0186, 0.0966, 0.174");
          index_2 ("0.001, 0.0234, 0.0648");
          values ( \
            "0.0394566, 0.10429, 0.245218", \
            "0.0394285, 0.104283, 0.24518", \
            "0.0393685, 0.104263, 0.245183" \
          );
        }
      }
    }
  }
}
