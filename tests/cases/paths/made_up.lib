/* Made-up numbers, for running the mapping, OpenSTA and path-check chain before our own Liberty exists. */
/* The header's thresholds and units follow the kit's typical Liberty; no table value is measured. */
library (made_up_tt) {
  delay_model : table_lookup;
  capacitive_load_unit (1,pf);
  current_unit : "1uA";
  leakage_power_unit : "1pW";
  pulling_resistance_unit : "1kohm";
  time_unit : "1ns";
  voltage_unit : "1V";
  input_threshold_pct_fall : 50;
  input_threshold_pct_rise : 50;
  output_threshold_pct_fall : 50;
  output_threshold_pct_rise : 50;
  slew_derate_from_library : 1;
  slew_lower_threshold_pct_fall : 20;
  slew_lower_threshold_pct_rise : 20;
  slew_upper_threshold_pct_fall : 80;
  slew_upper_threshold_pct_rise : 80;
  nom_process : 1;
  nom_temperature : 25;
  nom_voltage : 1.2;
  operating_conditions (made_up_tt) {
    process : 1;
    temperature : 25;
    voltage : 1.2;
  }
  default_operating_conditions : made_up_tt;

  lu_table_template (delay_3x3) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.0186, 0.0966, 0.6408");
    index_2 ("0.001, 0.0234, 0.108");
  }
  lu_table_template (constraint_2x2) {
    variable_1 : constrained_pin_transition;
    variable_2 : related_pin_transition;
    index_1 ("0.0186, 0.51636");
    index_2 ("0.0186, 0.51636");
  }

  cell (sg13g2_dfrbp_1) {
    area : 50;
    ff (IQ, IQN) {
      clocked_on : "CLK";
      next_state : "D";
      clear : "!RESET_B";
    }
    pin (CLK) {
      direction : input;
      clock : true;
      capacitance : 0.002;
    }
    pin (D) {
      direction : input;
      capacitance : 0.0018;
      timing () {
        related_pin : "CLK";
        timing_type : setup_rising;
        rise_constraint (constraint_2x2) {
          values ("0.08, 0.07", "0.12, 0.10");
        }
        fall_constraint (constraint_2x2) {
          values ("0.10, 0.09", "0.15, 0.13");
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : hold_rising;
        rise_constraint (constraint_2x2) {
          values ("-0.05, -0.03", "-0.08, -0.06");
        }
        fall_constraint (constraint_2x2) {
          values ("-0.03, -0.02", "-0.06, -0.05");
        }
      }
    }
    pin (RESET_B) {
      direction : input;
      capacitance : 0.0025;
    }
    pin (Q) {
      direction : output;
      function : "IQ";
      timing () {
        related_pin : "CLK";
        timing_type : rising_edge;
        timing_sense : non_unate;
        cell_rise (delay_3x3) {
          values ("0.150, 0.215, 0.450", "0.160, 0.225, 0.460", "0.230, 0.295, 0.530");
        }
        rise_transition (delay_3x3) {
          values ("0.030, 0.110, 0.420", "0.032, 0.112, 0.422", "0.040, 0.118, 0.430");
        }
        cell_fall (delay_3x3) {
          values ("0.145, 0.200, 0.410", "0.155, 0.210, 0.420", "0.225, 0.280, 0.490");
        }
        fall_transition (delay_3x3) {
          values ("0.025, 0.085, 0.320", "0.027, 0.087, 0.322", "0.035, 0.093, 0.330");
        }
      }
    }
    pin (Q_N) {
      direction : output;
      function : "IQN";
      timing () {
        related_pin : "CLK";
        timing_type : rising_edge;
        timing_sense : non_unate;
        cell_rise (delay_3x3) {
          values ("0.190, 0.255, 0.490", "0.200, 0.265, 0.500", "0.270, 0.335, 0.570");
        }
        rise_transition (delay_3x3) {
          values ("0.030, 0.110, 0.420", "0.032, 0.112, 0.422", "0.040, 0.118, 0.430");
        }
        cell_fall (delay_3x3) {
          values ("0.185, 0.240, 0.450", "0.195, 0.250, 0.460", "0.265, 0.320, 0.530");
        }
        fall_transition (delay_3x3) {
          values ("0.025, 0.085, 0.320", "0.027, 0.087, 0.322", "0.035, 0.093, 0.330");
        }
      }
    }
  }

  cell (sg13g2_dfrbpq_2) {
    area : 56;
    ff (IQ, IQN) {
      clocked_on : "CLK";
      next_state : "D";
      clear : "!RESET_B";
    }
    pin (CLK) {
      direction : input;
      clock : true;
      capacitance : 0.002;
    }
    pin (D) {
      direction : input;
      capacitance : 0.0018;
      timing () {
        related_pin : "CLK";
        timing_type : setup_rising;
        rise_constraint (constraint_2x2) {
          values ("0.08, 0.07", "0.12, 0.10");
        }
        fall_constraint (constraint_2x2) {
          values ("0.10, 0.09", "0.15, 0.13");
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : hold_rising;
        rise_constraint (constraint_2x2) {
          values ("-0.05, -0.03", "-0.08, -0.06");
        }
        fall_constraint (constraint_2x2) {
          values ("-0.03, -0.02", "-0.06, -0.05");
        }
      }
    }
    pin (RESET_B) {
      direction : input;
      capacitance : 0.0025;
    }
    pin (Q) {
      direction : output;
      function : "IQ";
      timing () {
        related_pin : "CLK";
        timing_type : rising_edge;
        timing_sense : non_unate;
        cell_rise (delay_3x3) {
          values ("0.170, 0.205, 0.330", "0.180, 0.215, 0.340", "0.250, 0.285, 0.410");
        }
        rise_transition (delay_3x3) {
          values ("0.025, 0.065, 0.220", "0.027, 0.067, 0.222", "0.035, 0.073, 0.230");
        }
        cell_fall (delay_3x3) {
          values ("0.165, 0.195, 0.300", "0.175, 0.205, 0.310", "0.245, 0.275, 0.380");
        }
        fall_transition (delay_3x3) {
          values ("0.022, 0.050, 0.170", "0.024, 0.052, 0.172", "0.032, 0.058, 0.180");
        }
      }
    }
  }

  cell (sg13g2_dlhq_1) {
    area : 30;
    latch (IQ, IQN) {
      enable : "GATE";
      data_in : "D";
    }
    pin (GATE) {
      direction : input;
      clock : true;
      capacitance : 0.0017;
    }
    pin (D) {
      direction : input;
      capacitance : 0.0016;
      timing () {
        related_pin : "GATE";
        timing_type : setup_falling;
        rise_constraint (constraint_2x2) {
          values ("0.09, 0.08", "0.13, 0.11");
        }
        fall_constraint (constraint_2x2) {
          values ("0.11, 0.10", "0.16, 0.14");
        }
      }
      timing () {
        related_pin : "GATE";
        timing_type : hold_falling;
        rise_constraint (constraint_2x2) {
          values ("-0.04, -0.03", "-0.07, -0.05");
        }
        fall_constraint (constraint_2x2) {
          values ("-0.02, -0.01", "-0.05, -0.04");
        }
      }
    }
    pin (Q) {
      direction : output;
      function : "IQ";
      timing () {
        related_pin : "GATE";
        timing_type : rising_edge;
        timing_sense : non_unate;
        cell_rise (delay_3x3) {
          values ("0.120, 0.185, 0.420", "0.130, 0.195, 0.430", "0.200, 0.265, 0.500");
        }
        rise_transition (delay_3x3) {
          values ("0.030, 0.110, 0.420", "0.032, 0.112, 0.422", "0.040, 0.118, 0.430");
        }
        cell_fall (delay_3x3) {
          values ("0.115, 0.170, 0.380", "0.125, 0.180, 0.390", "0.195, 0.250, 0.460");
        }
        fall_transition (delay_3x3) {
          values ("0.025, 0.085, 0.320", "0.027, 0.087, 0.322", "0.035, 0.093, 0.330");
        }
      }
      timing () {
        related_pin : "D";
        timing_type : combinational;
        timing_sense : positive_unate;
        cell_rise (delay_3x3) {
          values ("0.110, 0.175, 0.410", "0.120, 0.185, 0.420", "0.190, 0.255, 0.490");
        }
        rise_transition (delay_3x3) {
          values ("0.030, 0.110, 0.420", "0.032, 0.112, 0.422", "0.040, 0.118, 0.430");
        }
        cell_fall (delay_3x3) {
          values ("0.105, 0.160, 0.370", "0.115, 0.170, 0.380", "0.185, 0.240, 0.450");
        }
        fall_transition (delay_3x3) {
          values ("0.025, 0.085, 0.320", "0.027, 0.087, 0.322", "0.035, 0.093, 0.330");
        }
      }
    }
  }
}
