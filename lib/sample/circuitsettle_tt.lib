/* Written by circuitsettle liberty from these table files in build/tables/tt:
   sg13g2_dfrbp_1.clock_to_q.toml
   sg13g2_dfrbp_1.pin_capacitance.toml
   sg13g2_dlhq_1.clock_to_q.toml
   sg13g2_dlhq_1.d_to_q.toml
   sg13g2_dlhq_1.pin_capacitance.toml
   Header values from the kit library sg13g2_stdcell_typ_1p20V_25C, cell areas from sg13g2_stdcell.lef.
   Setup and hold are left out of this library. */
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
          values ("0.178924, 0.197581, 0.213639, 0.245065, 0.288288, 0.359507, 0.478623, 0.676757, 1.00681", \
            "0.212147, 0.230836, 0.246881, 0.278305, 0.321545, 0.392809, 0.511843, 0.710001, 1.04012", \
            "0.238902, 0.257584, 0.27365, 0.305052, 0.348276, 0.419517, 0.538611, 0.736751, 1.06693", \
            "0.278892, 0.297586, 0.313635, 0.345005, 0.38828, 0.459589, 0.578674, 0.776832, 1.10692", \
            "0.336066, 0.354767, 0.370819, 0.402208, 0.445511, 0.516653, 0.635715, 0.834048, 1.1642", \
            "0.416309, 0.435049, 0.451082, 0.482461, 0.525751, 0.597017, 0.716197, 0.914385, 1.24457", \
            "0.526902, 0.545905, 0.56193, 0.593249, 0.636565, 0.707867, 0.826943, 1.02521, 1.35537");
        }
        rise_transition (delay_template_7x9) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0066, 0.0122, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ("0.0194521, 0.0376128, 0.0585729, 0.102776, 0.164781, 0.267933, 0.440111, 0.728105, 1.20727", \
            "0.0194199, 0.0376387, 0.0586109, 0.102746, 0.164807, 0.267652, 0.44001, 0.728115, 1.20727", \
            "0.0194545, 0.0376467, 0.0586818, 0.102753, 0.164747, 0.267968, 0.439961, 0.72816, 1.20729", \
            "0.0194535, 0.0376586, 0.0586815, 0.102552, 0.164604, 0.268117, 0.440885, 0.727886, 1.20708", \
            "0.019507, 0.0376702, 0.058679, 0.102673, 0.164575, 0.267798, 0.440859, 0.728083, 1.20716", \
            "0.019706, 0.0376768, 0.0586801, 0.102695, 0.16494, 0.268095, 0.440865, 0.727872, 1.2074", \
            "0.0207848, 0.0382518, 0.0589931, 0.102697, 0.165011, 0.268067, 0.440962, 0.728157, 1.20719");
        }
        cell_fall (delay_template_7x9) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0066, 0.0122, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ("0.158937, 0.175277, 0.188725, 0.21409, 0.248581, 0.305346, 0.400066, 0.557908, 0.820771", \
            "0.192402, 0.208744, 0.2222, 0.247547, 0.282074, 0.338806, 0.433603, 0.591381, 0.854247", \
            "0.218864, 0.235209, 0.248662, 0.273993, 0.308512, 0.365276, 0.460041, 0.617859, 0.880717", \
            "0.257284, 0.273629, 0.287079, 0.312435, 0.346954, 0.403683, 0.498375, 0.656195, 0.919109", \
            "0.310132, 0.32649, 0.339924, 0.365294, 0.399796, 0.456484, 0.551211, 0.709125, 0.971984", \
            "0.379588, 0.39594, 0.409381, 0.434724, 0.469241, 0.525956, 0.620786, 0.778603, 1.0414", \
            "0.469155, 0.485492, 0.498926, 0.524285, 0.558774, 0.615463, 0.710353, 0.868154, 1.13098");
        }
        fall_transition (delay_template_7x9) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0066, 0.0122, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ("0.0153077, 0.0302184, 0.0458314, 0.0781193, 0.123862, 0.200243, 0.328399, 0.542004, 0.898403", \
            "0.0153089, 0.0302135, 0.0458345, 0.0781047, 0.123897, 0.200234, 0.328431, 0.54201, 0.898415", \
            "0.0153116, 0.0302104, 0.0458374, 0.0781218, 0.123856, 0.200245, 0.328428, 0.542037, 0.898503", \
            "0.015301, 0.030191, 0.0458419, 0.0781243, 0.123888, 0.200218, 0.32826, 0.542206, 0.898241", \
            "0.0153095, 0.0302151, 0.0458303, 0.0781241, 0.123872, 0.200228, 0.32831, 0.542275, 0.898488", \
            "0.0153401, 0.0302148, 0.0458329, 0.0781131, 0.123858, 0.200204, 0.328428, 0.542041, 0.898502", \
            "0.0152612, 0.0301802, 0.0458118, 0.0781048, 0.123853, 0.20016, 0.328425, 0.542217, 0.898528");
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
          values ("0.122698, 0.149323, 0.16959, 0.204584, 0.248995, 0.320596, 0.439864, 0.638122, 0.968468", \
            "0.156169, 0.182798, 0.203052, 0.238046, 0.282479, 0.354068, 0.473454, 0.671743, 1.00197", \
            "0.182629, 0.209259, 0.229515, 0.2645, 0.308913, 0.380523, 0.499743, 0.698183, 1.02847", \
            "0.22104, 0.247691, 0.267941, 0.302898, 0.347286, 0.418945, 0.538189, 0.736582, 1.06685", \
            "0.273868, 0.300533, 0.320788, 0.355778, 0.40017, 0.471772, 0.590881, 0.78944, 1.11975", \
            "0.343396, 0.369941, 0.39019, 0.425167, 0.469587, 0.541201, 0.660414, 0.858709, 1.1892", \
            "0.433062, 0.459453, 0.47958, 0.514445, 0.55884, 0.63043, 0.749769, 0.948002, 1.27843");
        }
        rise_transition (delay_template_7x9) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0066, 0.0122, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ("0.0249999, 0.0487015, 0.0698483, 0.11067, 0.169762, 0.270255, 0.442412, 0.72961, 1.2087", \
            "0.0249768, 0.0486569, 0.0698104, 0.110557, 0.169425, 0.270359, 0.442229, 0.729534, 1.20879", \
            "0.0249635, 0.0486634, 0.0698441, 0.110708, 0.169426, 0.27024, 0.442403, 0.729532, 1.2089", \
            "0.0250003, 0.0486816, 0.069785, 0.11064, 0.169742, 0.270478, 0.4417, 0.729117, 1.20868", \
            "0.0248371, 0.048681, 0.0698915, 0.110751, 0.169788, 0.270422, 0.441966, 0.729106, 1.20891", \
            "0.0248007, 0.0486159, 0.0698303, 0.110769, 0.169559, 0.270296, 0.442399, 0.72936, 1.20889", \
            "0.0247531, 0.0484579, 0.069594, 0.110443, 0.169481, 0.27039, 0.442526, 0.729496, 1.20889");
        }
        cell_fall (delay_template_7x9) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0066, 0.0122, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ("0.136501, 0.168688, 0.191247, 0.226032, 0.265555, 0.324912, 0.420559, 0.578584, 0.841631", \
            "0.169727, 0.201909, 0.224479, 0.259265, 0.298812, 0.358155, 0.453841, 0.611887, 0.87492", \
            "0.196479, 0.228627, 0.251198, 0.286003, 0.325556, 0.38493, 0.480633, 0.638655, 0.901724", \
            "0.236466, 0.268562, 0.29114, 0.325987, 0.365578, 0.424979, 0.520772, 0.678893, 0.941883", \
            "0.293615, 0.325639, 0.348195, 0.383075, 0.422682, 0.48215, 0.577889, 0.73618, 0.999142", \
            "0.3732, 0.405667, 0.428333, 0.463317, 0.502995, 0.562479, 0.658297, 0.816639, 1.07958", \
            "0.480936, 0.515813, 0.539275, 0.574831, 0.614741, 0.674396, 0.770394, 0.928623, 1.19177");
        }
        fall_transition (delay_template_7x9) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0066, 0.0122, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ("0.0317056, 0.0551553, 0.0722839, 0.101087, 0.141134, 0.211069, 0.334733, 0.546229, 0.901754", \
            "0.0318269, 0.055193, 0.0723228, 0.101139, 0.141164, 0.211128, 0.33472, 0.5462, 0.901812", \
            "0.0315777, 0.0552199, 0.0723577, 0.101126, 0.141176, 0.211099, 0.334714, 0.54623, 0.901794", \
            "0.0317458, 0.0554129, 0.0725284, 0.101257, 0.141183, 0.211143, 0.334595, 0.546077, 0.90195", \
            "0.0321196, 0.0556459, 0.0727185, 0.1014, 0.141308, 0.211187, 0.334605, 0.54629, 0.901941", \
            "0.0341941, 0.0569164, 0.07358, 0.101908, 0.141553, 0.211336, 0.33483, 0.546338, 0.901981", \
            "0.039879, 0.0615398, 0.0770686, 0.104038, 0.142856, 0.212018, 0.335019, 0.546258, 0.902007");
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
          values ("0.145203, 0.163572, 0.179696, 0.211089, 0.25429, 0.325522, 0.444433, 0.642273, 0.972319", \
            "0.176096, 0.194472, 0.210594, 0.241984, 0.285166, 0.356428, 0.475426, 0.673347, 1.00324", \
            "0.199265, 0.217637, 0.233757, 0.265133, 0.30838, 0.379591, 0.498597, 0.696377, 1.02649", \
            "0.233411, 0.25178, 0.267887, 0.299289, 0.342478, 0.413702, 0.53275, 0.730701, 1.06064", \
            "0.281385, 0.299765, 0.315886, 0.347261, 0.390532, 0.461732, 0.580526, 0.778496, 1.1087", \
            "0.344372, 0.362847, 0.378943, 0.410306, 0.453595, 0.52482, 0.64379, 0.841679, 1.17169", \
            "0.420187, 0.438925, 0.455026, 0.486413, 0.529691, 0.600766, 0.719948, 0.917926, 1.24783");
        }
        rise_transition (delay_template_7x9) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0066, 0.0122, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ("0.0166853, 0.0364358, 0.0579602, 0.102299, 0.164299, 0.267717, 0.440909, 0.728154, 1.20722", \
            "0.0166775, 0.0364534, 0.0579264, 0.1023, 0.16447, 0.267772, 0.44066, 0.728087, 1.20726", \
            "0.0166461, 0.0364349, 0.0579509, 0.10212, 0.164278, 0.267796, 0.440839, 0.728179, 1.20741", \
            "0.0167372, 0.03647, 0.0579535, 0.102291, 0.164475, 0.267702, 0.440635, 0.727926, 1.20736", \
            "0.0167803, 0.03655, 0.0579581, 0.102264, 0.164468, 0.267921, 0.440843, 0.728184, 1.20744", \
            "0.0172365, 0.036667, 0.0580755, 0.102265, 0.164635, 0.26774, 0.44091, 0.727961, 1.20715", \
            "0.0183132, 0.0371505, 0.0583044, 0.102452, 0.164542, 0.267649, 0.440519, 0.727865, 1.20709");
        }
        cell_fall (delay_template_7x9) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0066, 0.0122, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ("0.149813, 0.166589, 0.180122, 0.205448, 0.239927, 0.296702, 0.391489, 0.549299, 0.812169", \
            "0.181976, 0.198756, 0.212284, 0.237616, 0.272094, 0.32886, 0.42364, 0.581461, 0.844294", \
            "0.204866, 0.221643, 0.235177, 0.260504, 0.295021, 0.351745, 0.446602, 0.604397, 0.867221", \
            "0.23731, 0.254099, 0.267625, 0.292944, 0.327469, 0.384122, 0.478968, 0.636839, 0.899627", \
            "0.279964, 0.296751, 0.310324, 0.335617, 0.370125, 0.426828, 0.521598, 0.679321, 0.942304", \
            "0.33208, 0.348874, 0.362379, 0.387732, 0.422224, 0.478976, 0.573718, 0.731597, 0.994457", \
            "0.390985, 0.407791, 0.421319, 0.446653, 0.481157, 0.537905, 0.632662, 0.790453, 1.05339");
        }
        fall_transition (delay_template_7x9) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0066, 0.0122, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ("0.0148983, 0.0300882, 0.0456603, 0.0778741, 0.123694, 0.200148, 0.328421, 0.541957, 0.898538", \
            "0.0149191, 0.0300902, 0.0456917, 0.0778731, 0.123699, 0.200147, 0.328421, 0.541956, 0.898237", \
            "0.0149027, 0.0300941, 0.0456867, 0.0778773, 0.123722, 0.200145, 0.32843, 0.542185, 0.898536", \
            "0.0149217, 0.0300913, 0.0456764, 0.0779012, 0.123722, 0.200039, 0.32832, 0.542204, 0.89847", \
            "0.0149226, 0.0301219, 0.0456864, 0.0778842, 0.123724, 0.20004, 0.328281, 0.542116, 0.898316", \
            "0.0149432, 0.0301136, 0.0456844, 0.0778822, 0.123688, 0.200152, 0.328403, 0.542005, 0.898536", \
            "0.0149747, 0.0301361, 0.0457047, 0.0778747, 0.123715, 0.200154, 0.328406, 0.542051, 0.898546");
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
          values ("0.143437, 0.173627, 0.199038, 0.233605, 0.290471, 0.385391, 0.543288, 0.806278", \
            "0.174203, 0.204384, 0.229799, 0.264376, 0.321231, 0.416142, 0.574071, 0.83702", \
            "0.195829, 0.226023, 0.251436, 0.286038, 0.342891, 0.437841, 0.595783, 0.858744", \
            "0.225751, 0.255951, 0.281338, 0.315961, 0.372804, 0.467773, 0.625711, 0.888705", \
            "0.265557, 0.295755, 0.321175, 0.355755, 0.412634, 0.507654, 0.665519, 0.928604", \
            "0.316547, 0.346779, 0.372214, 0.406814, 0.463648, 0.558681, 0.716576, 0.979748", \
            "0.378183, 0.408541, 0.433996, 0.468603, 0.525418, 0.620412, 0.778444, 1.0416");
        }
        fall_transition (delay_template_7x8) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0122, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ("0.0144779, 0.0455896, 0.0778736, 0.123687, 0.200148, 0.328361, 0.542267, 0.898167", \
            "0.0144773, 0.0455977, 0.0778462, 0.123682, 0.20015, 0.328355, 0.542269, 0.898189", \
            "0.0145046, 0.0455818, 0.077875, 0.12366, 0.200136, 0.328409, 0.542221, 0.898328", \
            "0.0145234, 0.0456131, 0.0778806, 0.123703, 0.20015, 0.328376, 0.542267, 0.898445", \
            "0.0145655, 0.0456239, 0.0778924, 0.1237, 0.200103, 0.32833, 0.542249, 0.898216", \
            "0.0146777, 0.0456807, 0.0779074, 0.123733, 0.200126, 0.3284, 0.542247, 0.898573", \
            "0.0150094, 0.0458318, 0.0779859, 0.123768, 0.200116, 0.328405, 0.542051, 0.898542");
        }
      }
    }
  }
}
