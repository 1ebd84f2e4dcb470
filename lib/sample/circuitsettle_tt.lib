/* Written by circuitsettle liberty from these table files in build/tables/tt:
   sg13g2_dfrbp_1.clock_to_q.toml
   sg13g2_dfrbp_1.constraint.toml
   sg13g2_dfrbp_1.pin_capacitance.toml
   sg13g2_dlhq_1.clock_to_q.toml
   sg13g2_dlhq_1.d_to_q.toml
   sg13g2_dlhq_1.constraint.toml
   sg13g2_dlhq_1.pin_capacitance.toml
   Header values from the kit library sg13g2_stdcell_typ_1p20V_25C, cell areas from sg13g2_stdcell.lef. */
library (circuitsettle_tt) {
  delay_model : table_lookup;
  time_unit : "1ns";
  voltage_unit : "1V";
  current_unit : "1uA";
  pulling_resistance_unit : "1kohm";
  leakage_power_unit : "1pW";
  capacitive_load_unit (1, pf);
  input_threshold_pct_rise : 50;
  input_threshold_pct_fall : 50;
  output_threshold_pct_rise : 50;
  output_threshold_pct_fall : 50;
  slew_lower_threshold_pct_rise : 20;
  slew_lower_threshold_pct_fall : 20;
  slew_upper_threshold_pct_rise : 80;
  slew_upper_threshold_pct_fall : 80;
  slew_derate_from_library : 1;
  nom_process : 1;
  nom_temperature : 25;
  nom_voltage : 1.2;
  operating_conditions (sg13g2_stdcell_typ_1p20V_25C) {
    process : 1;
    temperature : 25;
    voltage : 1.2;
  }
  default_operating_conditions : sg13g2_stdcell_typ_1p20V_25C;
  lu_table_template (constraint_template_4x4) {
    variable_1 : constrained_pin_transition;
    variable_2 : related_pin_transition;
    index_1 ("0.0186, 0.51636, 1.263, 2.5074");
    index_2 ("0.0186, 0.51636, 1.263, 2.5074");
  }
  lu_table_template (delay_template_7x8) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
    index_2 ("0.001, 0.0122, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
  }
  lu_table_template (delay_template_7x9) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
    index_2 ("0.001, 0.0066, 0.0122, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
  }
  cell (sg13g2_dfrbp_1) {
    area : 52.6176;
    ff (IQ, IQN) {
      next_state : "D";
      clocked_on : "CLK";
      clear : "!RESET_B";
    }
    pin (CLK) {
      direction : input;
      capacitance : 0.003749342;
      rise_capacitance : 0.003749342;
      fall_capacitance : 0.003749217;
      clock : true;
    }
    pin (D) {
      direction : input;
      capacitance : 0.001721342;
      rise_capacitance : 0.001721342;
      fall_capacitance : 0.001720492;
      timing () {
        related_pin : "CLK";
        timing_type : setup_rising;
        rise_constraint (constraint_template_4x4) {
          index_1 ("0.0186, 0.51636, 1.263, 2.5074");
          index_2 ("0.0186, 0.51636, 1.263, 2.5074");
          values ("0.1195098, 0.04643534, 0.005369997, -0.0365887", \
            "0.2810086, 0.193426, 0.1457429, 0.1004563", \
            "0.4184338, 0.3143219, 0.2574207, 0.2067519", \
            "0.5623001, 0.4438568, 0.3785646, 0.3219449");
        }
        fall_constraint (constraint_template_4x4) {
          index_1 ("0.0186, 0.51636, 1.263, 2.5074");
          index_2 ("0.0186, 0.51636, 1.263, 2.5074");
          values ("0.1187799, -0.007405699, -0.08703606, -0.1676427", \
            "0.2967739, 0.1724399, 0.08953388, 0.00559418", \
            "0.450909, 0.3288298, 0.2482976, 0.1637832", \
            "0.6219487, 0.4968915, 0.4206316, 0.338784");
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : hold_rising;
        rise_constraint (constraint_template_4x4) {
          index_1 ("0.0186, 0.51636, 1.263, 2.5074");
          index_2 ("0.0186, 0.51636, 1.263, 2.5074");
          values ("-0.04388723, -0.0002777558, 0.03035116, 0.06532625", \
            "-0.1580207, -0.1306085, -0.1004281, -0.06542346", \
            "-0.2207943, -0.224643, -0.1971189, -0.1622186", \
            "-0.2736768, -0.3144063, -0.2957377, -0.2636982");
        }
        fall_constraint (constraint_template_4x4) {
          index_1 ("0.0186, 0.51636, 1.263, 2.5074");
          index_2 ("0.0186, 0.51636, 1.263, 2.5074");
          values ("-0.02166496, 0.0767956, 0.1420117, 0.2120752", \
            "-0.160037, -0.07927887, -0.01636525, 0.05446473", \
            "-0.2394087, -0.2009115, -0.1481442, -0.08117118", \
            "-0.3166532, -0.3281115, -0.2915499, -0.2333716");
        }
      }
    }
    pin (RESET_B) {
      direction : input;
      capacitance : 0.004074617;
      rise_capacitance : 0.003895783;
      fall_capacitance : 0.004074617;
    }
    pin (Q) {
      direction : output;
      function : "IQ";
      timing () {
        related_pin : "CLK";
        timing_type : rising_edge;
        timing_sense : non_unate;
        cell_rise (delay_template_7x9) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0066, 0.0122, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ("0.178924, 0.197581, 0.213639, 0.245065, 0.288288, 0.359581, 0.478695, 0.676764, 1.00691", \
            "0.212147, 0.230836, 0.246881, 0.278305, 0.321545, 0.392815, 0.511906, 0.710046, 1.04017", \
            "0.238902, 0.257584, 0.27365, 0.305052, 0.348276, 0.419566, 0.538689, 0.736829, 1.06697", \
            "0.278892, 0.297586, 0.313635, 0.345005, 0.38828, 0.459604, 0.578689, 0.776843, 1.10694", \
            "0.336066, 0.354767, 0.370819, 0.402208, 0.445511, 0.516747, 0.635767, 0.834031, 1.16422", \
            "0.416309, 0.435049, 0.451082, 0.482461, 0.525751, 0.596986, 0.71616, 0.914349, 1.24455", \
            "0.526902, 0.545905, 0.56193, 0.593249, 0.636565, 0.707846, 0.826973, 1.02515, 1.35542");
        }
        rise_transition (delay_template_7x9) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0066, 0.0122, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ("0.0194521, 0.0376128, 0.0585729, 0.102776, 0.164781, 0.268091, 0.440934, 0.727911, 1.20724", \
            "0.0194199, 0.0376387, 0.0586109, 0.102746, 0.164807, 0.267685, 0.440169, 0.728108, 1.20721", \
            "0.0194545, 0.0376467, 0.0586818, 0.102753, 0.164747, 0.268085, 0.440466, 0.727614, 1.20735", \
            "0.0194535, 0.0376586, 0.0586815, 0.102552, 0.164604, 0.268061, 0.440926, 0.727906, 1.20707", \
            "0.019507, 0.0376702, 0.058679, 0.102673, 0.164575, 0.267863, 0.44094, 0.728105, 1.2074", \
            "0.019706, 0.0376768, 0.0586801, 0.102695, 0.16494, 0.268101, 0.440731, 0.727979, 1.20737", \
            "0.0207848, 0.0382518, 0.0589931, 0.102697, 0.165011, 0.268065, 0.440925, 0.728154, 1.2074");
        }
        cell_fall (delay_template_7x9) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0066, 0.0122, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ("0.158932, 0.175283, 0.188726, 0.214088, 0.248584, 0.305311, 0.400045, 0.55779, 0.820639", \
            "0.192411, 0.208745, 0.222188, 0.247549, 0.282058, 0.338785, 0.433603, 0.591289, 0.854135", \
            "0.218863, 0.235213, 0.248653, 0.274019, 0.308512, 0.365286, 0.460073, 0.617843, 0.880623", \
            "0.257289, 0.273634, 0.287079, 0.312426, 0.346957, 0.403717, 0.498433, 0.656187, 0.919016", \
            "0.310139, 0.326488, 0.339931, 0.365285, 0.399797, 0.45649, 0.551217, 0.709134, 0.971872", \
            "0.379583, 0.395938, 0.409382, 0.434727, 0.469239, 0.525948, 0.620724, 0.778493, 1.04139", \
            "0.469164, 0.485494, 0.498923, 0.524267, 0.558792, 0.615463, 0.710342, 0.868152, 1.13098");
        }
        fall_transition (delay_template_7x9) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0066, 0.0122, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ("0.015345, 0.0302159, 0.0458327, 0.0781169, 0.123859, 0.200201, 0.328281, 0.54217, 0.898471", \
            "0.0152997, 0.0302168, 0.0458374, 0.0781102, 0.123864, 0.20021, 0.328431, 0.542135, 0.898408", \
            "0.015268, 0.0302145, 0.0458291, 0.0781127, 0.123856, 0.200251, 0.328432, 0.541998, 0.898528", \
            "0.0152575, 0.0301836, 0.0458341, 0.0781241, 0.123879, 0.200252, 0.328313, 0.542202, 0.898218", \
            "0.0153771, 0.0302091, 0.0458237, 0.0781186, 0.123859, 0.200228, 0.328298, 0.542268, 0.898338", \
            "0.015301, 0.0302047, 0.0458324, 0.0781231, 0.123864, 0.200179, 0.328415, 0.541994, 0.898522", \
            "0.0152791, 0.0301809, 0.0457997, 0.0781019, 0.123888, 0.200189, 0.328423, 0.542206, 0.898528");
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
        cell_rise (delay_template_7x9) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0066, 0.0122, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ("0.122685, 0.149328, 0.169594, 0.204591, 0.249029, 0.320607, 0.440015, 0.63812, 0.968575", \
            "0.156158, 0.182807, 0.203053, 0.238053, 0.28248, 0.35408, 0.473465, 0.671628, 1.00199", \
            "0.182614, 0.20926, 0.229515, 0.264505, 0.308887, 0.380509, 0.499906, 0.698183, 1.02837", \
            "0.221018, 0.247682, 0.267936, 0.302904, 0.347281, 0.418946, 0.538178, 0.736591, 1.06685", \
            "0.273872, 0.300531, 0.320788, 0.355782, 0.400171, 0.471752, 0.590878, 0.78946, 1.11965", \
            "0.343396, 0.369947, 0.390188, 0.425168, 0.469595, 0.541177, 0.660588, 0.85869, 1.18918", \
            "0.433078, 0.459452, 0.479571, 0.514444, 0.55884, 0.630486, 0.749815, 0.948076, 1.27842");
        }
        rise_transition (delay_template_7x9) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0066, 0.0122, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ("0.0249208, 0.0486703, 0.0698465, 0.110521, 0.169432, 0.270273, 0.442283, 0.72961, 1.2089", \
            "0.0248921, 0.0486645, 0.0698484, 0.110704, 0.169466, 0.270408, 0.442405, 0.72953, 1.20885", \
            "0.0248003, 0.0486657, 0.0698401, 0.110692, 0.169762, 0.270363, 0.442395, 0.729532, 1.20871", \
            "0.0248078, 0.0486619, 0.069801, 0.110669, 0.169748, 0.27048, 0.441775, 0.729076, 1.20869", \
            "0.0249017, 0.0487135, 0.0698916, 0.110737, 0.169786, 0.270034, 0.441955, 0.729316, 1.20863", \
            "0.0247375, 0.0486285, 0.0698565, 0.110575, 0.16952, 0.270367, 0.442246, 0.729371, 1.2089", \
            "0.0249323, 0.048454, 0.0695785, 0.110487, 0.169477, 0.270481, 0.442243, 0.729609, 1.20889");
        }
        cell_fall (delay_template_7x9) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0066, 0.0122, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ("0.136501, 0.168688, 0.191247, 0.226032, 0.265555, 0.324931, 0.420557, 0.578134, 0.839817", \
            "0.169727, 0.201909, 0.224479, 0.259265, 0.298812, 0.358192, 0.453832, 0.611499, 0.873416", \
            "0.196479, 0.228627, 0.251198, 0.286003, 0.325556, 0.38495, 0.480603, 0.638379, 0.900462", \
            "0.236466, 0.268562, 0.29114, 0.325987, 0.365578, 0.424977, 0.520766, 0.678721, 0.940962", \
            "0.293615, 0.325639, 0.348195, 0.383075, 0.422682, 0.482149, 0.577893, 0.736112, 0.998608", \
            "0.3732, 0.405667, 0.428333, 0.463317, 0.502995, 0.5625, 0.658306, 0.816583, 1.07937", \
            "0.480936, 0.515813, 0.539275, 0.574831, 0.614741, 0.674375, 0.770324, 0.928589, 1.19168");
        }
        fall_transition (delay_template_7x9) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0066, 0.0122, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ("0.0317056, 0.0551553, 0.0722839, 0.101087, 0.141134, 0.211081, 0.33467, 0.5463, 0.901687", \
            "0.0318269, 0.055193, 0.0723228, 0.101139, 0.141164, 0.211108, 0.334754, 0.54624, 0.901685", \
            "0.0315777, 0.0552199, 0.0723577, 0.101126, 0.141176, 0.211077, 0.334731, 0.546236, 0.901728", \
            "0.0317458, 0.0554129, 0.0725284, 0.101257, 0.141183, 0.211141, 0.334606, 0.546076, 0.901935", \
            "0.0321196, 0.0556459, 0.0727185, 0.1014, 0.141308, 0.211187, 0.334717, 0.546288, 0.901906", \
            "0.0341941, 0.0569164, 0.07358, 0.101908, 0.141553, 0.21133, 0.334811, 0.546339, 0.902006", \
            "0.039879, 0.0615398, 0.0770686, 0.104038, 0.142856, 0.212017, 0.335083, 0.546244, 0.902015");
        }
      }
    }
  }
  cell (sg13g2_dlhq_1) {
    area : 30.8448;
    latch (IQ, IQN) {
      data_in : "D";
      enable : "GATE";
    }
    pin (GATE) {
      direction : input;
      capacitance : 0.003225292;
      rise_capacitance : 0.003225275;
      fall_capacitance : 0.003225292;
      clock : true;
    }
    pin (D) {
      direction : input;
      capacitance : 0.002798767;
      rise_capacitance : 0.002798767;
      fall_capacitance : 0.002797758;
      timing () {
        related_pin : "GATE";
        timing_type : setup_falling;
        rise_constraint (constraint_template_4x4) {
          index_1 ("0.0186, 0.51636, 1.263, 2.5074");
          index_2 ("0.0186, 0.51636, 1.263, 2.5074");
          values ("0.0965812, 0.09720013, 0.1486976, 0.2256932", \
            "0.2088434, 0.1892873, 0.2118612, 0.2554271", \
            "0.2867489, 0.2552338, 0.2639293, 0.2909031", \
            "0.3720559, 0.3308429, 0.3275746, 0.3413829");
        }
        fall_constraint (constraint_template_4x4) {
          index_1 ("0.0186, 0.51636, 1.263, 2.5074");
          index_2 ("0.0186, 0.51636, 1.263, 2.5074");
          values ("0.04170756, -0.07350719, -0.142036, -0.2107885", \
            "0.1480821, 0.02699011, -0.04533446, -0.1195327", \
            "0.2118374, 0.08514274, 0.008983415, -0.06825256", \
            "0.272153, 0.1395336, 0.05953525, -0.02118572");
        }
      }
      timing () {
        related_pin : "GATE";
        timing_type : hold_falling;
        rise_constraint (constraint_template_4x4) {
          index_1 ("0.0186, 0.51636, 1.263, 2.5074");
          index_2 ("0.0186, 0.51636, 1.263, 2.5074");
          values ("-0.08829141, -0.05599921, -0.03470257, -0.01172755", \
            "-0.2027582, -0.1664233, -0.1468756, -0.1234381", \
            "-0.2816644, -0.2392269, -0.2199705, -0.1968931", \
            "-0.3675837, -0.3188098, -0.297817, -0.2754716");
        }
        fall_constraint (constraint_template_4x4) {
          index_1 ("0.0186, 0.51636, 1.263, 2.5074");
          index_2 ("0.0186, 0.51636, 1.263, 2.5074");
          values ("-0.03360108, 0.08124267, 0.152727, 0.2281177", \
            "-0.1414136, -0.02149171, 0.05233642, 0.1288989", \
            "-0.2058667, -0.08008546, -0.003522957, 0.07538329", \
            "-0.265773, -0.134773, -0.05469483, 0.02694579");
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
        cell_rise (delay_template_7x9) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0066, 0.0122, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ("0.145203, 0.163572, 0.179696, 0.211089, 0.25429, 0.325602, 0.444608, 0.642622, 0.972677", \
            "0.176096, 0.194472, 0.210594, 0.241984, 0.285166, 0.356446, 0.47561, 0.673568, 1.00347", \
            "0.199265, 0.217637, 0.233757, 0.265133, 0.30838, 0.379662, 0.498739, 0.696699, 1.02671", \
            "0.233411, 0.25178, 0.267887, 0.299289, 0.342478, 0.413719, 0.532919, 0.730887, 1.06089", \
            "0.281385, 0.299765, 0.315886, 0.347261, 0.390532, 0.46164, 0.580604, 0.778916, 1.10893", \
            "0.344372, 0.362847, 0.378943, 0.410306, 0.453595, 0.524878, 0.643976, 0.841964, 1.17207", \
            "0.420187, 0.438925, 0.455026, 0.486413, 0.529691, 0.600874, 0.720063, 0.918115, 1.24817");
        }
        rise_transition (delay_template_7x9) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0066, 0.0122, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ("0.0166853, 0.0364358, 0.0579602, 0.102299, 0.164299, 0.267783, 0.440911, 0.728195, 1.20743", \
            "0.0166775, 0.0364534, 0.0579264, 0.1023, 0.16447, 0.267326, 0.440727, 0.728133, 1.20719", \
            "0.0166461, 0.0364349, 0.0579509, 0.10212, 0.164278, 0.267669, 0.440336, 0.728195, 1.20736", \
            "0.0167372, 0.03647, 0.0579535, 0.102291, 0.164475, 0.267823, 0.440613, 0.728146, 1.20736", \
            "0.0167803, 0.03655, 0.0579581, 0.102264, 0.164468, 0.267812, 0.440175, 0.728033, 1.20743", \
            "0.0172365, 0.036667, 0.0580755, 0.102265, 0.164635, 0.267869, 0.440154, 0.72769, 1.20738", \
            "0.0183132, 0.0371505, 0.0583044, 0.102452, 0.164542, 0.267765, 0.440939, 0.728184, 1.2072");
        }
        cell_fall (delay_template_7x9) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0066, 0.0122, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ("0.149818, 0.166594, 0.180122, 0.205446, 0.239927, 0.296703, 0.391489, 0.549293, 0.812042", \
            "0.181973, 0.198756, 0.212286, 0.237605, 0.27212, 0.328862, 0.423647, 0.581379, 0.844225", \
            "0.204864, 0.22165, 0.235182, 0.260516, 0.294973, 0.351733, 0.446466, 0.604339, 0.867069", \
            "0.237306, 0.254097, 0.267629, 0.292961, 0.327423, 0.384211, 0.479043, 0.636846, 0.899574", \
            "0.279965, 0.296784, 0.310283, 0.335617, 0.370119, 0.42685, 0.521635, 0.679334, 0.942296", \
            "0.332082, 0.348874, 0.362395, 0.387735, 0.422263, 0.478972, 0.573717, 0.731573, 0.994444", \
            "0.390988, 0.407791, 0.421319, 0.446647, 0.481178, 0.537899, 0.632673, 0.790458, 1.05336");
        }
        fall_transition (delay_template_7x9) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0066, 0.0122, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ("0.0149044, 0.0300883, 0.0456601, 0.0778744, 0.123694, 0.200148, 0.328421, 0.541959, 0.898507", \
            "0.0149026, 0.0300903, 0.0456882, 0.0778754, 0.123722, 0.200147, 0.328421, 0.5421, 0.898536", \
            "0.0149324, 0.0300874, 0.0456871, 0.0778684, 0.123684, 0.200119, 0.32838, 0.54194, 0.898387", \
            "0.0149162, 0.0301258, 0.0456911, 0.077903, 0.123682, 0.200131, 0.328431, 0.542213, 0.898465", \
            "0.0149248, 0.0300937, 0.0456832, 0.077889, 0.123678, 0.200043, 0.328279, 0.542091, 0.898409", \
            "0.0149397, 0.0301083, 0.0456851, 0.0778813, 0.123726, 0.20015, 0.328396, 0.541993, 0.898482", \
            "0.0149741, 0.0301286, 0.0457047, 0.077875, 0.123724, 0.200146, 0.328414, 0.542075, 0.898544");
        }
      }
      timing () {
        related_pin : "D";
        timing_type : combinational;
        timing_sense : positive_unate;
        cell_rise (delay_template_7x8) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0122, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ("0.166471, 0.200806, 0.232197, 0.27547, 0.346635, 0.465716, 0.663846, 0.994111", \
            "0.197839, 0.23219, 0.263574, 0.306839, 0.377987, 0.497199, 0.695252, 1.02548", \
            "0.220315, 0.25466, 0.286046, 0.329313, 0.400474, 0.519584, 0.717686, 1.04798", \
            "0.25283, 0.287189, 0.318579, 0.361826, 0.433058, 0.552132, 0.750173, 1.0805", \
            "0.298644, 0.332996, 0.364357, 0.40765, 0.478839, 0.597868, 0.795967, 1.12635", \
            "0.362602, 0.396979, 0.42832, 0.471624, 0.542846, 0.661766, 0.860047, 1.19029", \
            "0.451229, 0.485682, 0.51705, 0.56036, 0.631601, 0.750708, 0.948924, 1.27909");
        }
        rise_transition (delay_template_7x8) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0122, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ("0.0165363, 0.0578225, 0.102106, 0.16462, 0.267807, 0.440231, 0.728181, 1.20735", \
            "0.0165371, 0.0578748, 0.102164, 0.164621, 0.267773, 0.440237, 0.728196, 1.20735", \
            "0.0165377, 0.0578394, 0.102139, 0.164622, 0.267795, 0.440142, 0.728177, 1.20738", \
            "0.0165505, 0.0579386, 0.10224, 0.164614, 0.267916, 0.440911, 0.728101, 1.20722", \
            "0.0165689, 0.0578887, 0.102066, 0.164603, 0.26755, 0.440175, 0.728143, 1.20743", \
            "0.0165991, 0.0579512, 0.102157, 0.164549, 0.267898, 0.440577, 0.727773, 1.20713", \
            "0.0169672, 0.05798, 0.102127, 0.16465, 0.267364, 0.440909, 0.727816, 1.20731");
        }
        cell_fall (delay_template_7x8) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0122, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ("0.143414, 0.173565, 0.198935, 0.233523, 0.290297, 0.38516, 0.542602, 0.804311", \
            "0.174196, 0.204328, 0.229717, 0.264253, 0.321091, 0.415942, 0.573555, 0.835467", \
            "0.195836, 0.225972, 0.251365, 0.285922, 0.342742, 0.437648, 0.595335, 0.857493", \
            "0.22576, 0.255887, 0.281261, 0.315842, 0.372661, 0.467507, 0.625412, 0.887809", \
            "0.265549, 0.295703, 0.32109, 0.355637, 0.412477, 0.507411, 0.665325, 0.928065", \
            "0.316537, 0.346742, 0.372143, 0.406684, 0.46346, 0.55845, 0.716394, 0.979384", \
            "0.378203, 0.408513, 0.433936, 0.468502, 0.525276, 0.620234, 0.778199, 1.04126");
        }
        fall_transition (delay_template_7x8) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0122, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ("0.0144942, 0.0455841, 0.0778653, 0.123658, 0.200119, 0.328389, 0.542268, 0.898224", \
            "0.0144785, 0.0455975, 0.077857, 0.123693, 0.200147, 0.32836, 0.542272, 0.898213", \
            "0.0144803, 0.0455948, 0.0778331, 0.123671, 0.200147, 0.328389, 0.54227, 0.898546", \
            "0.0145167, 0.0456119, 0.0778804, 0.123705, 0.200154, 0.328281, 0.542267, 0.898281", \
            "0.0145654, 0.0455934, 0.0778918, 0.1237, 0.200128, 0.328418, 0.542017, 0.898262", \
            "0.0147146, 0.0456888, 0.0779036, 0.12374, 0.200102, 0.328369, 0.542271, 0.898577", \
            "0.0149782, 0.0458179, 0.0779989, 0.123781, 0.200103, 0.328417, 0.542042, 0.898527");
        }
      }
    }
  }
}
