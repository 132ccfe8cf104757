/* ----------------------------------------------------------------------------
 * exsumma_ss_1p08V_125C.lib  Exsumma cells at ss, written by exsumma.characterise
 * ----------------------------------------------------------------------------
 * Generated from the netlists of signoff extract; rebuild it, never edit it.
 */

library (exsumma_ss_1p08V_125C) {
  delay_model : table_lookup;
  capacitive_load_unit (1,pf);
  current_unit : "1uA";
  leakage_power_unit : "1pW";
  pulling_resistance_unit : "1kohm";
  time_unit : "1ns";
  voltage_unit : "1V";
  default_cell_leakage_power : 0;
  default_fanout_load : 1;
  default_inout_pin_cap : 0.006;
  default_input_pin_cap : 0.006;
  default_leakage_power_density : 0;
  default_max_capacitance : 0.3;
  default_max_transition : 2.5074;
  default_output_pin_cap : 0;
  input_threshold_pct_fall : 50;
  input_threshold_pct_rise : 50;
  nom_process : 1;
  nom_temperature : 125;
  nom_voltage : 1.08;
  output_threshold_pct_fall : 50;
  output_threshold_pct_rise : 50;
  slew_derate_from_library : 1;
  slew_lower_threshold_pct_fall : 20;
  slew_lower_threshold_pct_rise : 20;
  slew_upper_threshold_pct_fall : 80;
  slew_upper_threshold_pct_rise : 80;
  operating_conditions (exsumma_ss_1p08V_125C) {
    process : 1;
    temperature : 125;
    voltage : 1.08;
  }
  default_operating_conditions : exsumma_ss_1p08V_125C;
  lu_table_template (delay_template_8x7) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 1.8852, 2.5074");
    index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
  }
  lu_table_template (delay_template_8x8) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 1.8852, 2.5074");
    index_2 ("0.001, 0.0122, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
  }
  power_lut_template (power_template_8x7) {
    variable_1 : input_transition_time;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 1.8852, 2.5074");
    index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
  }
  power_lut_template (power_template_8x8) {
    variable_1 : input_transition_time;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 1.8852, 2.5074");
    index_2 ("0.001, 0.0122, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
  }
  cell (exs_fa_mirror_1) {
    area : 36.288;
    cell_leakage_power : 1545.82;
    leakage_power () {
      value : 1190.43;
      when : "!A&!B&!CI";
    }
    leakage_power () {
      value : 1418.89;
      when : "!A&!B&CI";
    }
    leakage_power () {
      value : 1507.96;
      when : "!A&B&!CI";
    }
    leakage_power () {
      value : 1626.59;
      when : "!A&B&CI";
    }
    leakage_power () {
      value : 1611.52;
      when : "A&!B&!CI";
    }
    leakage_power () {
      value : 1508.65;
      when : "A&!B&CI";
    }
    leakage_power () {
      value : 1760.65;
      when : "A&B&!CI";
    }
    leakage_power () {
      value : 1741.87;
      when : "A&B&CI";
    }
    pin (CO) {
      direction : "output";
      function : "((A&B)|(A&CI))|(B&CI)";
      min_capacitance : 0.001;
      max_capacitance : 0.3;
      timing () {
        related_pin : "A";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise (delay_template_8x8) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 1.8852, 2.5074");
          index_2 ("0.001, 0.0122, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.127848, 0.198259, 0.259954, 0.343789, 0.479914, 0.706265, 1.08289, 1.71021", \
            "0.158404, 0.228544, 0.290226, 0.374056, 0.510214, 0.736539, 1.11314, 1.74041", \
            "0.189719, 0.259598, 0.321265, 0.405149, 0.541351, 0.767738, 1.14436, 1.77165", \
            "0.246632, 0.318322, 0.379896, 0.46375, 0.599974, 0.826429, 1.20311, 1.83043", \
            "0.32812, 0.405924, 0.468343, 0.552779, 0.688923, 0.915334, 1.29202, 1.91937", \
            "0.436049, 0.527863, 0.591706, 0.67619, 0.812779, 1.03997, 1.41668, 2.04393", \
            "0.512334, 0.617692, 0.684179, 0.769137, 0.905513, 1.13225, 1.50977, 2.13714", \
            "0.572663, 0.690228, 0.760241, 0.846112, 0.982476, 1.20897, 1.58616, 2.21435" \
          );
        }
        rise_transition (delay_template_8x8) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 1.8852, 2.5074");
          index_2 ("0.001, 0.0122, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0350086, 0.114559, 0.19746, 0.313033, 0.504499, 0.825942, 1.36362, 2.26077", \
            "0.0348231, 0.114587, 0.197453, 0.312961, 0.504349, 0.825795, 1.36347, 2.26064", \
            "0.0351421, 0.114605, 0.197391, 0.312878, 0.504325, 0.825749, 1.36342, 2.26057", \
            "0.0400102, 0.115901, 0.197694, 0.3129, 0.504294, 0.825712, 1.36339, 2.26052", \
            "0.0502338, 0.121576, 0.201536, 0.315178, 0.505436, 0.825887, 1.36345, 2.26054", \
            "0.0693351, 0.134755, 0.20882, 0.319457, 0.508743, 0.828532, 1.36502, 2.26082", \
            "0.0839111, 0.149633, 0.218243, 0.324433, 0.510873, 0.830441, 1.36669, 2.26251", \
            "0.0962437, 0.164564, 0.228882, 0.330607, 0.513705, 0.83156, 1.3681, 2.26378" \
          );
        }
        cell_fall (delay_template_8x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 1.8852, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.175325, 0.295501, 0.359935, 0.459954, 0.624288, 0.897112, 1.35113", \
            "0.201457, 0.321427, 0.385837, 0.485817, 0.65008, 0.922811, 1.37674", \
            "0.230522, 0.35026, 0.4147, 0.514706, 0.678968, 0.951696, 1.4056", \
            "0.289933, 0.41012, 0.474589, 0.574632, 0.738934, 1.01169, 1.4656", \
            "0.380496, 0.510351, 0.575865, 0.676056, 0.840337, 1.11307, 1.56696", \
            "0.500834, 0.64913, 0.716304, 0.817753, 0.983366, 1.25687, 1.71059", \
            "0.586923, 0.752553, 0.821729, 0.923679, 1.08886, 1.36288, 1.81792", \
            "0.656298, 0.837475, 0.909018, 1.01184, 1.17692, 1.45049, 1.90602" \
          );
        }
        fall_transition (delay_template_8x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 1.8852, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0411743, 0.15419, 0.228538, 0.354004, 0.568974, 0.933038, 1.54192", \
            "0.0411504, 0.154085, 0.228378, 0.35381, 0.568739, 0.932759, 1.54164", \
            "0.0407104, 0.154072, 0.228417, 0.35378, 0.568694, 0.932683, 1.54153", \
            "0.0430646, 0.154338, 0.228504, 0.353769, 0.568667, 0.932643, 1.54147", \
            "0.0547017, 0.160823, 0.232562, 0.355738, 0.569166, 0.932781, 1.54152", \
            "0.0739935, 0.174101, 0.242233, 0.362924, 0.574528, 0.936124, 1.54283", \
            "0.0892386, 0.188084, 0.251659, 0.367795, 0.577494, 0.939182, 1.54584", \
            "0.102012, 0.202014, 0.261847, 0.373612, 0.579918, 0.940943, 1.54804" \
          );
        }
      }
      timing () {
        related_pin : "B";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise (delay_template_8x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 1.8852, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.127811, 0.258735, 0.3427, 0.478713, 0.704823, 1.08121, 1.70829", \
            "0.161247, 0.292054, 0.376044, 0.512106, 0.738235, 1.11463, 1.74172", \
            "0.191678, 0.32231, 0.406325, 0.542395, 0.768565, 1.145, 1.7721", \
            "0.24574, 0.378145, 0.462143, 0.598222, 0.824463, 1.20095, 1.82809", \
            "0.326286, 0.465527, 0.549914, 0.685956, 0.912198, 1.28872, 1.91589", \
            "0.434582, 0.588977, 0.674026, 0.810452, 1.037, 1.41351, 2.04062", \
            "0.510894, 0.681356, 0.767411, 0.903952, 1.13035, 1.50717, 2.13428", \
            "0.571915, 0.757904, 0.84537, 0.982227, 1.20857, 1.58525, 2.21267" \
          );
        }
        rise_transition (delay_template_8x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 1.8852, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0343769, 0.197009, 0.312878, 0.504304, 0.825353, 1.36294, 2.26008", \
            "0.0344311, 0.197042, 0.312893, 0.504289, 0.825354, 1.36294, 2.26009", \
            "0.0344195, 0.197025, 0.31281, 0.504247, 0.825336, 1.36295, 2.26009", \
            "0.0382084, 0.197313, 0.312823, 0.504145, 0.825283, 1.36296, 2.26011", \
            "0.046197, 0.200641, 0.314562, 0.504845, 0.825385, 1.36302, 2.26015", \
            "0.0621551, 0.208368, 0.319246, 0.507654, 0.827051, 1.3639, 2.26037", \
            "0.0760195, 0.218037, 0.324869, 0.51037, 0.828615, 1.36496, 2.26127", \
            "0.0876754, 0.228714, 0.331653, 0.513737, 0.830077, 1.36604, 2.26207" \
          );
        }
        cell_fall (delay_template_8x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 1.8852, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.172251, 0.292605, 0.357013, 0.457055, 0.621467, 0.894381, 1.34849", \
            "0.200615, 0.321099, 0.385554, 0.485641, 0.650096, 0.923021, 1.37712", \
            "0.227245, 0.347638, 0.412106, 0.512214, 0.676687, 0.949628, 1.40374", \
            "0.278531, 0.399679, 0.464154, 0.564286, 0.728795, 1.00177, 1.45591", \
            "0.357842, 0.487482, 0.552916, 0.653286, 0.817838, 1.09083, 1.54498", \
            "0.469134, 0.614326, 0.681803, 0.783365, 0.948543, 1.22186, 1.67584", \
            "0.551252, 0.710985, 0.78059, 0.883126, 1.04834, 1.32172, 1.77619", \
            "0.618142, 0.791337, 0.863202, 0.966933, 1.13245, 1.40572, 1.86027" \
          );
        }
        fall_transition (delay_template_8x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 1.8852, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0406908, 0.153952, 0.228312, 0.353652, 0.568726, 0.932838, 1.54175", \
            "0.0411325, 0.153948, 0.228194, 0.353555, 0.568607, 0.93269, 1.54155", \
            "0.0411125, 0.153951, 0.228151, 0.353489, 0.568587, 0.932665, 1.54151", \
            "0.0431556, 0.154227, 0.228279, 0.353475, 0.568572, 0.932656, 1.54149", \
            "0.0510051, 0.159909, 0.231856, 0.355257, 0.569153, 0.932864, 1.54158", \
            "0.065988, 0.172026, 0.240923, 0.361353, 0.572932, 0.934957, 1.54259", \
            "0.0790486, 0.183934, 0.249844, 0.366806, 0.57598, 0.937077, 1.54425", \
            "0.0901858, 0.195743, 0.259085, 0.372699, 0.579088, 0.938859, 1.54574" \
          );
        }
      }
      timing () {
        related_pin : "CI";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise (delay_template_8x8) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 1.8852, 2.5074");
          index_2 ("0.001, 0.0122, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.115548, 0.188618, 0.250233, 0.333949, 0.469655, 0.695576, 1.0718, 1.69871", \
            "0.146587, 0.219316, 0.280991, 0.364742, 0.500531, 0.726491, 1.10275, 1.72969", \
            "0.177775, 0.250512, 0.312218, 0.396, 0.531823, 0.757863, 1.13417, 1.76114", \
            "0.230848, 0.307129, 0.368874, 0.452558, 0.588353, 0.814445, 1.19081, 1.81782", \
            "0.304569, 0.390731, 0.453969, 0.538292, 0.674011, 0.899964, 1.27629, 1.9033", \
            "0.400669, 0.506699, 0.573131, 0.657882, 0.793895, 1.0205, 1.39675, 2.02357", \
            "0.468039, 0.591454, 0.662698, 0.748715, 0.884572, 1.11064, 1.48753, 2.11439", \
            "0.521173, 0.659378, 0.736313, 0.824397, 0.960513, 1.18629, 1.56276, 2.19034" \
          );
        }
        rise_transition (delay_template_8x8) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 1.8852, 2.5074");
          index_2 ("0.001, 0.0122, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.039029, 0.115332, 0.197375, 0.312495, 0.5036, 0.824754, 1.36248, 2.25963", \
            "0.0385245, 0.115432, 0.197451, 0.312481, 0.503541, 0.824736, 1.36247, 2.25966", \
            "0.0397867, 0.115655, 0.197442, 0.312384, 0.503484, 0.824715, 1.36248, 2.25965", \
            "0.0476975, 0.118109, 0.198192, 0.312493, 0.50337, 0.824656, 1.36247, 2.25965", \
            "0.0630972, 0.126791, 0.203649, 0.315481, 0.504611, 0.824794, 1.36247, 2.25966", \
            "0.0875117, 0.146083, 0.214932, 0.32168, 0.508345, 0.827272, 1.36389, 2.25982", \
            "0.106343, 0.166431, 0.229047, 0.329504, 0.511369, 0.829115, 1.36534, 2.26129", \
            "0.122472, 0.186142, 0.244494, 0.339201, 0.515706, 0.830486, 1.3666, 2.26236" \
          );
        }
        cell_fall (delay_template_8x8) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 1.8852, 2.5074");
          index_2 ("0.001, 0.0122, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.158646, 0.226387, 0.277464, 0.34158, 0.441171, 0.605136, 0.877561, 1.33116", \
            "0.185951, 0.253506, 0.304603, 0.368761, 0.468378, 0.63235, 0.904782, 1.35838", \
            "0.215449, 0.282939, 0.334064, 0.398294, 0.497964, 0.661967, 0.934422, 1.38804", \
            "0.27374, 0.342153, 0.393388, 0.457687, 0.557401, 0.72144, 0.993925, 1.44756", \
            "0.358349, 0.434993, 0.488594, 0.554158, 0.65405, 0.817952, 1.09034, 1.54393", \
            "0.469738, 0.561886, 0.619837, 0.687069, 0.788124, 0.953223, 1.22636, 1.67958", \
            "0.549389, 0.655177, 0.718125, 0.787575, 0.889218, 1.05387, 1.32728, 1.78182", \
            "0.613815, 0.73142, 0.799556, 0.871635, 0.974294, 1.13891, 1.41183, 1.86664" \
          );
        }
        fall_transition (delay_template_8x8) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 1.8852, 2.5074");
          index_2 ("0.001, 0.0122, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.039921, 0.0986031, 0.153261, 0.227622, 0.352728, 0.567684, 0.931783, 1.54062", \
            "0.0395511, 0.098546, 0.15329, 0.227678, 0.352738, 0.567702, 0.931788, 1.54062", \
            "0.0401238, 0.0987148, 0.153354, 0.227775, 0.352828, 0.567703, 0.931778, 1.54063", \
            "0.0432818, 0.0997819, 0.153875, 0.228001, 0.352895, 0.567706, 0.931772, 1.54062", \
            "0.0553562, 0.109641, 0.161371, 0.232801, 0.355159, 0.568216, 0.931812, 1.54061", \
            "0.0750111, 0.1288, 0.175898, 0.243134, 0.362343, 0.573485, 0.93493, 1.54175", \
            "0.09074, 0.147646, 0.19121, 0.253636, 0.367697, 0.576371, 0.937822, 1.54437", \
            "0.103989, 0.165347, 0.206645, 0.264953, 0.374118, 0.579112, 0.939479, 1.54636" \
          );
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (power_template_8x8) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 1.8852, 2.5074");
          index_2 ("0.001, 0.0122, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.00430685, 0.0044938, 0.0045606, 0.00459867, 0.00462442, 0.00464128, 0.00465262, 0.00466044", \
            "0.00417129, 0.00434822, 0.00441672, 0.00445945, 0.00448984, 0.0045099, 0.0045229, 0.00453154", \
            "0.00410109, 0.00426186, 0.00432959, 0.00437537, 0.00441055, 0.00443519, 0.00445154, 0.0044623", \
            "0.00406271, 0.0042001, 0.00426532, 0.004313, 0.00435285, 0.00438343, 0.00440487, 0.00441933", \
            "0.00413913, 0.00424245, 0.00430172, 0.00434852, 0.0043909, 0.00442627, 0.00445344, 0.00447273", \
            "0.00445945, 0.00450994, 0.00455842, 0.00460126, 0.00464315, 0.00468106, 0.00471263, 0.00473705", \
            "0.00485382, 0.00485954, 0.00489809, 0.00493592, 0.00497519, 0.00501295, 0.00504615, 0.00507308", \
            "0.00528076, 0.00524543, 0.00527457, 0.00530719, 0.00534327, 0.00537955, 0.00541304, 0.00544135" \
          );
        }
        fall_power (power_template_8x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 1.8852, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.00849232, 0.00878278, 0.00884123, 0.00888969, 0.00893112, 0.00896822, 0.00900323", \
            "0.00837014, 0.00864457, 0.00870148, 0.00874805, 0.00878702, 0.00882116, 0.00885284", \
            "0.00832488, 0.00858328, 0.00864095, 0.00868874, 0.00872848, 0.00876265, 0.00879385", \
            "0.00832219, 0.0085494, 0.00860848, 0.00865946, 0.00870194, 0.00873765, 0.00876917", \
            "0.00843888, 0.00861003, 0.00866811, 0.00872177, 0.00876809, 0.0088066, 0.00883936", \
            "0.00878984, 0.0088742, 0.00892625, 0.00897911, 0.0090281, 0.00906986, 0.00910482", \
            "0.0091938, 0.00920583, 0.00925087, 0.00930052, 0.00934905, 0.00939226, 0.0094287", \
            "0.00962096, 0.00956888, 0.00960698, 0.00965252, 0.00969944, 0.00974276, 0.00978019" \
          );
        }
      }
      internal_power () {
        related_pin : "B";
        rise_power (power_template_8x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 1.8852, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.00427588, 0.00455357, 0.00460158, 0.00463924, 0.00466932, 0.00469386, 0.00471485", \
            "0.00420513, 0.00447914, 0.0045306, 0.00457136, 0.00460361, 0.00462952, 0.0046513", \
            "0.0041193, 0.00438167, 0.00443641, 0.00448085, 0.00451619, 0.00454431, 0.0045675", \
            "0.00402419, 0.00426793, 0.0043262, 0.00437524, 0.00441495, 0.00444645, 0.00447189", \
            "0.00398367, 0.00419193, 0.00425136, 0.00430477, 0.00434991, 0.00438636, 0.00441561", \
            "0.00411037, 0.00425789, 0.00431373, 0.00436852, 0.0044189, 0.00446117, 0.0044957", \
            "0.00436283, 0.00445977, 0.00451038, 0.00456302, 0.00461408, 0.0046595, 0.00469748", \
            "0.00468145, 0.00473301, 0.00477847, 0.00482802, 0.00487791, 0.00492438, 0.00496458" \
          );
        }
        fall_power (power_template_8x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 1.8852, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.00896827, 0.00925007, 0.00930699, 0.00935553, 0.00939797, 0.009436, 0.00947028", \
            "0.0089041, 0.00916991, 0.00922412, 0.0092696, 0.00930923, 0.00934472, 0.00937724", \
            "0.00886286, 0.00911729, 0.00917241, 0.00921879, 0.00925857, 0.00929376, 0.00932583", \
            "0.00881998, 0.00905051, 0.00910774, 0.0091568, 0.00919816, 0.00923367, 0.00926537", \
            "0.00884286, 0.00902951, 0.00908681, 0.00913849, 0.00918251, 0.00921941, 0.00925125", \
            "0.00906314, 0.00917325, 0.00922504, 0.00927587, 0.0093217, 0.0093603, 0.00939277", \
            "0.00938256, 0.00943, 0.00947532, 0.0095231, 0.00956845, 0.00960787, 0.00964094", \
            "0.00974312, 0.00973649, 0.00977594, 0.00982034, 0.00986453, 0.00990435, 0.00993815" \
          );
        }
      }
      internal_power () {
        related_pin : "CI";
        rise_power (power_template_8x8) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 1.8852, 2.5074");
          index_2 ("0.001, 0.0122, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.00451361, 0.00471089, 0.00477744, 0.00481782, 0.00484835, 0.00487168, 0.00488997, 0.0049049", \
            "0.00439611, 0.0045728, 0.00464242, 0.00468842, 0.00472405, 0.00475116, 0.00477145, 0.00478757", \
            "0.00431531, 0.00447351, 0.00454391, 0.00459374, 0.00463426, 0.00466553, 0.00468913, 0.00470745", \
            "0.00427782, 0.00441168, 0.00447993, 0.00453148, 0.00457598, 0.00461204, 0.00463996, 0.00466135", \
            "0.00436354, 0.00445897, 0.00452026, 0.00457047, 0.00461698, 0.00465726, 0.00468999, 0.0047157", \
            "0.00470803, 0.00473968, 0.00478768, 0.00483244, 0.00487771, 0.00492038, 0.00495702, 0.00498724", \
            "0.00513323, 0.0051085, 0.00514398, 0.00518228, 0.00522424, 0.00526606, 0.00530414, 0.0053366", \
            "0.00559739, 0.00552019, 0.00554363, 0.00557526, 0.00561328, 0.0056533, 0.00569139, 0.00572518" \
          );
        }
        fall_power (power_template_8x8) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 1.8852, 2.5074");
          index_2 ("0.001, 0.0122, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.007925, 0.00810995, 0.00817962, 0.00822661, 0.00826774, 0.00830415, 0.00833532, 0.00836147", \
            "0.00784059, 0.00801583, 0.00808637, 0.00813488, 0.00817689, 0.00821373, 0.0082453, 0.00827188", \
            "0.00784064, 0.00800412, 0.00807586, 0.00812713, 0.00817154, 0.00820995, 0.00824258, 0.00826988", \
            "0.00789672, 0.00803462, 0.00810674, 0.00816143, 0.00820943, 0.00825046, 0.0082848, 0.00831325", \
            "0.0080627, 0.00815872, 0.00822534, 0.00828045, 0.00833105, 0.00837484, 0.00841125, 0.00844109", \
            "0.00844839, 0.00847668, 0.0085298, 0.00858046, 0.00863116, 0.0086772, 0.00871604, 0.00874766", \
            "0.00886128, 0.0088324, 0.00887237, 0.00891648, 0.00896455, 0.00901083, 0.00905071, 0.00908332", \
            "0.00928976, 0.00920949, 0.00923714, 0.00927418, 0.00931815, 0.00936294, 0.00940298, 0.00943624" \
          );
        }
      }
    }
    pin (S) {
      direction : "output";
      function : "(A^B)^CI";
      min_capacitance : 0.001;
      max_capacitance : 0.3;
      timing () {
        related_pin : "A";
        timing_sense : non_unate;
        timing_type : combinational;
        cell_rise (delay_template_8x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 1.8852, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.290984, 0.414322, 0.495346, 0.629814, 0.855358, 1.23144, 1.85834", \
            "0.317071, 0.440406, 0.521427, 0.6559, 0.881453, 1.25755, 1.88447", \
            "0.345836, 0.469209, 0.550223, 0.684719, 0.910255, 1.28637, 1.91328", \
            "0.405305, 0.528437, 0.609427, 0.743919, 0.969458, 1.34557, 1.97249", \
            "0.505227, 0.624641, 0.705324, 0.839604, 1.06505, 1.4411, 2.06799", \
            "0.644783, 0.757139, 0.837022, 0.970727, 1.19581, 1.5717, 2.1985", \
            "0.747227, 0.85454, 0.933785, 1.0671, 1.29186, 1.66742, 2.29413", \
            "0.830341, 0.933829, 1.01251, 1.14542, 1.36996, 1.74536, 2.37185" \
          );
        }
        rise_transition (delay_template_8x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 1.8852, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0406261, 0.193876, 0.308427, 0.500476, 0.823203, 1.36145, 2.25863", \
            "0.0406455, 0.193901, 0.308429, 0.500514, 0.823258, 1.36151, 2.25869", \
            "0.0412839, 0.193914, 0.308488, 0.500512, 0.82327, 1.36153, 2.25871", \
            "0.0414442, 0.193937, 0.308495, 0.500518, 0.823278, 1.36154, 2.25872", \
            "0.0427194, 0.194189, 0.308564, 0.500563, 0.823282, 1.36154, 2.25874", \
            "0.0461403, 0.194671, 0.308624, 0.500426, 0.82314, 1.3615, 2.25874", \
            "0.0497429, 0.195406, 0.309056, 0.500546, 0.823006, 1.36129, 2.25861", \
            "0.05302, 0.196209, 0.309417, 0.500754, 0.823072, 1.36119, 2.25847" \
          );
        }
        cell_fall (delay_template_8x8) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 1.8852, 2.5074");
          index_2 ("0.001, 0.0122, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.266536, 0.338733, 0.388108, 0.450499, 0.549422, 0.712904, 0.984828, 1.43796", \
            "0.296845, 0.369098, 0.418492, 0.480909, 0.579847, 0.743352, 1.01532, 1.4685", \
            "0.32747, 0.399767, 0.449147, 0.511565, 0.610502, 0.77402, 1.04599, 1.49919", \
            "0.385007, 0.456468, 0.505789, 0.568179, 0.667111, 0.830615, 1.10259, 1.55579", \
            "0.473555, 0.541721, 0.590474, 0.652613, 0.751378, 0.914787, 1.1867, 1.63986", \
            "0.598695, 0.661235, 0.708779, 0.770251, 0.868513, 1.03144, 1.30312, 1.7562", \
            "0.691623, 0.749854, 0.796303, 0.857234, 0.955166, 1.11793, 1.38926, 1.84203", \
            "0.767013, 0.822032, 0.867503, 0.927928, 1.02552, 1.18808, 1.45933, 1.91188" \
          );
        }
        fall_transition (delay_template_8x8) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 1.8852, 2.5074");
          index_2 ("0.001, 0.0122, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0475593, 0.10229, 0.152867, 0.225722, 0.350998, 0.566578, 0.930529, 1.53923", \
            "0.0480152, 0.102294, 0.15285, 0.225814, 0.351057, 0.566694, 0.930669, 1.53939", \
            "0.0476892, 0.102313, 0.152953, 0.225782, 0.351073, 0.566685, 0.930676, 1.53942", \
            "0.0477607, 0.102462, 0.152928, 0.225816, 0.351106, 0.566716, 0.930705, 1.53944", \
            "0.0484947, 0.102613, 0.153032, 0.225883, 0.351098, 0.566737, 0.930716, 1.53946", \
            "0.0495113, 0.103506, 0.153419, 0.225897, 0.350737, 0.566293, 0.930404, 1.53941", \
            "0.0514209, 0.10466, 0.154106, 0.22635, 0.351104, 0.566281, 0.9301, 1.539", \
            "0.053851, 0.106052, 0.154935, 0.226828, 0.351422, 0.566516, 0.930085, 1.53879" \
          );
        }
      }
      timing () {
        related_pin : "B";
        timing_sense : non_unate;
        timing_type : combinational;
        cell_rise (delay_template_8x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 1.8852, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.287884, 0.408752, 0.490125, 0.625088, 0.851122, 1.22772, 1.85511", \
            "0.319121, 0.440238, 0.521701, 0.656741, 0.8829, 1.25962, 1.88713", \
            "0.346227, 0.467423, 0.548917, 0.684011, 0.910197, 1.28696, 1.91452", \
            "0.397419, 0.518317, 0.599849, 0.734983, 0.961201, 1.33799, 1.96557", \
            "0.483865, 0.601533, 0.682835, 0.817832, 1.04401, 1.42078, 2.04837", \
            "0.608099, 0.720225, 0.800586, 0.934675, 1.16005, 1.53665, 2.16413", \
            "0.70093, 0.808322, 0.888129, 1.02187, 1.24683, 1.62233, 2.24957", \
            "0.777569, 0.880945, 0.960247, 1.09365, 1.31841, 1.69377, 2.32007" \
          );
        }
        rise_transition (delay_template_8x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 1.8852, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0377079, 0.193993, 0.309262, 0.501478, 0.824199, 1.36237, 2.25952", \
            "0.037603, 0.194007, 0.309253, 0.501592, 0.824324, 1.36251, 2.25962", \
            "0.0377823, 0.194022, 0.309296, 0.501589, 0.82433, 1.36251, 2.25964", \
            "0.0377054, 0.194021, 0.309306, 0.501579, 0.824328, 1.36252, 2.25966", \
            "0.0378233, 0.193616, 0.309107, 0.501513, 0.824277, 1.3625, 2.25965", \
            "0.0400151, 0.193584, 0.308288, 0.500311, 0.823361, 1.3621, 2.25973", \
            "0.0420004, 0.194154, 0.308778, 0.500519, 0.822778, 1.3613, 2.25905", \
            "0.0439241, 0.1947, 0.309142, 0.500873, 0.822985, 1.36089, 2.25849" \
          );
        }
        cell_fall (delay_template_8x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 1.8852, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.281088, 0.419218, 0.485961, 0.588366, 0.754248, 1.02792, 1.48261", \
            "0.302813, 0.441048, 0.507837, 0.610299, 0.776235, 1.04997, 1.5047", \
            "0.326049, 0.464231, 0.53102, 0.633498, 0.799452, 1.0732, 1.52795", \
            "0.375109, 0.513085, 0.57987, 0.682357, 0.848326, 1.12208, 1.57684", \
            "0.46444, 0.607976, 0.675214, 0.777912, 0.943958, 1.21772, 1.67249", \
            "0.596128, 0.752962, 0.822921, 0.928106, 1.09667, 1.3709, 1.82554", \
            "0.697095, 0.866462, 0.938258, 1.04431, 1.21272, 1.48909, 1.9451", \
            "0.781292, 0.962371, 1.03618, 1.14343, 1.31206, 1.58783, 2.04567" \
          );
        }
        fall_transition (delay_template_8x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 1.8852, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0552896, 0.165445, 0.23806, 0.361905, 0.575635, 0.938263, 1.54659", \
            "0.0554695, 0.165462, 0.238123, 0.361938, 0.575644, 0.938318, 1.54664", \
            "0.0554259, 0.165483, 0.238135, 0.361943, 0.575652, 0.938312, 1.54664", \
            "0.05543, 0.165556, 0.238177, 0.361961, 0.575663, 0.938311, 1.54664", \
            "0.061929, 0.169132, 0.24029, 0.363062, 0.576178, 0.938527, 1.54673", \
            "0.0755506, 0.181299, 0.25146, 0.373046, 0.583142, 0.942466, 1.54775", \
            "0.0879319, 0.19186, 0.259419, 0.377978, 0.588097, 0.947293, 1.55228", \
            "0.0984023, 0.202358, 0.267743, 0.383453, 0.590536, 0.950385, 1.55547" \
          );
        }
      }
      timing () {
        related_pin : "CI";
        timing_sense : non_unate;
        timing_type : combinational;
        cell_rise (delay_template_8x8) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 1.8852, 2.5074");
          index_2 ("0.001, 0.0122, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.272142, 0.334337, 0.392157, 0.473389, 0.608182, 0.834074, 1.21051, 1.83773", \
            "0.299644, 0.361836, 0.41965, 0.500862, 0.63563, 0.861517, 1.23795, 1.86517", \
            "0.330079, 0.392232, 0.449997, 0.531206, 0.665972, 0.891825, 1.26824, 1.89546", \
            "0.390223, 0.452003, 0.509702, 0.590876, 0.725604, 0.951417, 1.3278, 1.95499", \
            "0.485981, 0.543822, 0.601006, 0.681967, 0.81653, 1.04222, 1.41851, 2.04564", \
            "0.618233, 0.669415, 0.724811, 0.804846, 0.938886, 1.16452, 1.54093, 2.16805", \
            "0.715396, 0.761801, 0.815859, 0.895193, 1.02877, 1.2539, 1.63003, 2.25742", \
            "0.794422, 0.837292, 0.890235, 0.968981, 1.10216, 1.32702, 1.7029, 2.33012" \
          );
        }
        rise_transition (delay_template_8x8) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 1.8852, 2.5074");
          index_2 ("0.001, 0.0122, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0376194, 0.113462, 0.19398, 0.309305, 0.501585, 0.824315, 1.36253, 2.25968", \
            "0.0380606, 0.113432, 0.194036, 0.309265, 0.501606, 0.824343, 1.36255, 2.25969", \
            "0.0375961, 0.113408, 0.194017, 0.309315, 0.501581, 0.82434, 1.36254, 2.25969", \
            "0.0376058, 0.113426, 0.194011, 0.309312, 0.501578, 0.824338, 1.36254, 2.25969", \
            "0.0388011, 0.113874, 0.194472, 0.309792, 0.501895, 0.824478, 1.36261, 2.25973", \
            "0.0409265, 0.11454, 0.194476, 0.309575, 0.502078, 0.825053, 1.36334, 2.2602", \
            "0.0432184, 0.115647, 0.194948, 0.30978, 0.501899, 0.824832, 1.36339, 2.26063", \
            "0.0459122, 0.117119, 0.195614, 0.310075, 0.502017, 0.824701, 1.36324, 2.26069" \
          );
        }
        cell_fall (delay_template_8x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 1.8852, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.26791, 0.405574, 0.472146, 0.5744, 0.740161, 1.01377, 1.46844", \
            "0.287111, 0.4245, 0.49101, 0.593178, 0.758832, 1.0323, 1.48683", \
            "0.311711, 0.449, 0.5155, 0.617659, 0.783298, 1.05673, 1.51121", \
            "0.366157, 0.503345, 0.569854, 0.672041, 0.837696, 1.11113, 1.56559", \
            "0.468942, 0.610979, 0.677876, 0.780263, 0.946001, 1.21947, 1.67394", \
            "0.61267, 0.769459, 0.838713, 0.943272, 1.11132, 1.38514, 1.83952", \
            "0.717859, 0.888997, 0.9599, 1.06505, 1.23286, 1.50893, 1.96455", \
            "0.804217, 0.988292, 1.06113, 1.16725, 1.33504, 1.6104, 2.06808" \
          );
        }
        fall_transition (delay_template_8x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 1.8852, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0555747, 0.165696, 0.238444, 0.362366, 0.576204, 0.93901, 1.54745", \
            "0.0553562, 0.165536, 0.238162, 0.362047, 0.575863, 0.938612, 1.54704", \
            "0.0553484, 0.165534, 0.238135, 0.361991, 0.575773, 0.938486, 1.54688", \
            "0.0555309, 0.165618, 0.238231, 0.362012, 0.575728, 0.938399, 1.54677", \
            "0.0630352, 0.168936, 0.240136, 0.363006, 0.576164, 0.938547, 1.54679", \
            "0.0808657, 0.181344, 0.250892, 0.372297, 0.582606, 0.942134, 1.54762", \
            "0.0950946, 0.192909, 0.259023, 0.377046, 0.587414, 0.946823, 1.55203", \
            "0.107103, 0.204573, 0.267761, 0.382409, 0.589576, 0.949892, 1.5552" \
          );
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (power_template_8x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 1.8852, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.00849232, 0.00878278, 0.00884123, 0.00888969, 0.00893112, 0.00896822, 0.00900323", \
            "0.00837014, 0.00864457, 0.00870148, 0.00874805, 0.00878702, 0.00882116, 0.00885284", \
            "0.00832488, 0.00858328, 0.00864095, 0.00868874, 0.00872848, 0.00876265, 0.00879385", \
            "0.00832219, 0.0085494, 0.00860848, 0.00865946, 0.00870194, 0.00873765, 0.00876917", \
            "0.00843888, 0.00861003, 0.00866811, 0.00872177, 0.00876809, 0.0088066, 0.00883936", \
            "0.00878984, 0.0088742, 0.00892625, 0.00897911, 0.0090281, 0.00906986, 0.00910482", \
            "0.0091938, 0.00920583, 0.00925087, 0.00930052, 0.00934905, 0.00939226, 0.0094287", \
            "0.00962096, 0.00956888, 0.00960698, 0.00965252, 0.00969944, 0.00974276, 0.00978019" \
          );
        }
        fall_power (power_template_8x8) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 1.8852, 2.5074");
          index_2 ("0.001, 0.0122, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.00430685, 0.0044938, 0.0045606, 0.00459867, 0.00462442, 0.00464128, 0.00465262, 0.00466044", \
            "0.00417129, 0.00434822, 0.00441672, 0.00445945, 0.00448984, 0.0045099, 0.0045229, 0.00453154", \
            "0.00410109, 0.00426186, 0.00432959, 0.00437537, 0.00441055, 0.00443519, 0.00445154, 0.0044623", \
            "0.00406271, 0.0042001, 0.00426532, 0.004313, 0.00435285, 0.00438343, 0.00440487, 0.00441933", \
            "0.00413913, 0.00424245, 0.00430172, 0.00434852, 0.0043909, 0.00442627, 0.00445344, 0.00447273", \
            "0.00445945, 0.00450994, 0.00455842, 0.00460126, 0.00464315, 0.00468106, 0.00471263, 0.00473705", \
            "0.00485382, 0.00485954, 0.00489809, 0.00493592, 0.00497519, 0.00501295, 0.00504615, 0.00507308", \
            "0.00528076, 0.00524543, 0.00527457, 0.00530719, 0.00534327, 0.00537955, 0.00541304, 0.00544135" \
          );
        }
      }
      internal_power () {
        related_pin : "B";
        rise_power (power_template_8x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 1.8852, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.00888417, 0.00918253, 0.00924255, 0.00929533, 0.00934357, 0.00938722, 0.00942659", \
            "0.00886554, 0.00915462, 0.00921433, 0.00926604, 0.00931253, 0.00935487, 0.0093934", \
            "0.00884364, 0.00912274, 0.00918422, 0.00923736, 0.0092844, 0.00932677, 0.00936516", \
            "0.00881358, 0.00906847, 0.00913273, 0.00918867, 0.00923696, 0.00927923, 0.00931691", \
            "0.00883157, 0.00903899, 0.00910338, 0.00916174, 0.009212, 0.00925461, 0.00929146", \
            "0.00902043, 0.0091445, 0.00920196, 0.00925858, 0.00930958, 0.00935235, 0.00938787", \
            "0.00931562, 0.00937351, 0.00942284, 0.00947491, 0.0095241, 0.00956639, 0.00960094", \
            "0.00966037, 0.00966291, 0.00970524, 0.00975274, 0.00979956, 0.00984132, 0.00987559" \
          );
        }
        fall_power (power_template_8x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 1.8852, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0118004, 0.0120537, 0.0121406, 0.0122226, 0.0123006, 0.0123758, 0.0124494", \
            "0.0115637, 0.0117928, 0.0118726, 0.0119475, 0.0120178, 0.0120854, 0.0121515", \
            "0.0114845, 0.0116996, 0.0117771, 0.0118509, 0.0119203, 0.0119867, 0.0120512", \
            "0.0114333, 0.0116174, 0.0116932, 0.011768, 0.0118389, 0.0119061, 0.0119703", \
            "0.0115003, 0.0116056, 0.0116739, 0.0117467, 0.0118185, 0.0118867, 0.0119509", \
            "0.0118472, 0.0118275, 0.0118785, 0.0119413, 0.012009, 0.0120754, 0.0121384", \
            "0.0123224, 0.0122033, 0.0122392, 0.0122911, 0.0123524, 0.012416, 0.0124776", \
            "0.0128505, 0.012649, 0.012672, 0.0127143, 0.0127696, 0.0128303, 0.0128908" \
          );
        }
      }
      internal_power () {
        related_pin : "CI";
        rise_power (power_template_8x8) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 1.8852, 2.5074");
          index_2 ("0.001, 0.0122, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.007925, 0.00810995, 0.00817962, 0.00822661, 0.00826774, 0.00830415, 0.00833532, 0.00836147", \
            "0.00784059, 0.00801583, 0.00808637, 0.00813488, 0.00817689, 0.00821373, 0.0082453, 0.00827188", \
            "0.00784064, 0.00800412, 0.00807586, 0.00812713, 0.00817154, 0.00820995, 0.00824258, 0.00826988", \
            "0.00789672, 0.00803462, 0.00810674, 0.00816143, 0.00820943, 0.00825046, 0.0082848, 0.00831325", \
            "0.0080627, 0.00815872, 0.00822534, 0.00828045, 0.00833105, 0.00837484, 0.00841125, 0.00844109", \
            "0.00844839, 0.00847668, 0.0085298, 0.00858046, 0.00863116, 0.0086772, 0.00871604, 0.00874766", \
            "0.00886128, 0.0088324, 0.00887237, 0.00891648, 0.00896455, 0.00901083, 0.00905071, 0.00908332", \
            "0.00928976, 0.00920949, 0.00923714, 0.00927418, 0.00931815, 0.00936294, 0.00940298, 0.00943624" \
          );
        }
        fall_power (power_template_8x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 1.8852, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0105517, 0.0107739, 0.010846, 0.0109102, 0.0109672, 0.0110186, 0.011065", \
            "0.0102957, 0.0104978, 0.0105668, 0.0106288, 0.0106839, 0.0107336, 0.0107787", \
            "0.010213, 0.0103982, 0.0104649, 0.0105263, 0.0105812, 0.0106308, 0.0106756", \
            "0.0101957, 0.0103474, 0.0104121, 0.0104749, 0.0105322, 0.0105835, 0.0106291", \
            "0.0103711, 0.0104356, 0.0104932, 0.0105549, 0.0106144, 0.0106681, 0.0107152", \
            "0.0108928, 0.0108206, 0.0108617, 0.0109147, 0.0109719, 0.0110262, 0.0110745", \
            "0.0114802, 0.0113, 0.0113258, 0.0113687, 0.0114207, 0.0114736, 0.011522", \
            "0.0120954, 0.0118235, 0.0118357, 0.0118685, 0.0119144, 0.0119648, 0.0120127" \
          );
        }
      }
    }
    pin (A) {
      direction : "input";
      max_transition : 2.5074;
      capacitance : 0.00806593;
      rise_capacitance : 0.00810714;
      rise_capacitance_range (0.00770651, 0.00856589);
      fall_capacitance : 0.00802473;
      fall_capacitance_range (0.00764781, 0.00839307);
    }
    pin (B) {
      direction : "input";
      max_transition : 2.5074;
      capacitance : 0.00832646;
      rise_capacitance : 0.00837354;
      rise_capacitance_range (0.00774382, 0.00906723);
      fall_capacitance : 0.00827939;
      fall_capacitance_range (0.00769058, 0.00892203);
    }
    pin (CI) {
      direction : "input";
      max_transition : 2.5074;
      capacitance : 0.00574773;
      rise_capacitance : 0.00570465;
      rise_capacitance_range (0.00525424, 0.00615384);
      fall_capacitance : 0.00579081;
      fall_capacitance_range (0.00541752, 0.00616607);
    }
  }
}
