/* Written by stave.merge from STAVE's own ngspice runs. Run make to write it again. */
library (stave_sg13g2_tt_1p20V_25C_10y_p058_k30) {
  comment : "NBTI-aged for 10 years, static probability 0.58, K = 30 mV, n = 1/6";
  delay_model : table_lookup;
  time_unit : "1ns";
  voltage_unit : "1V";
  current_unit : "1uA";
  capacitive_load_unit (1,pf);
  pulling_resistance_unit : "1kohm";
  leakage_power_unit : "1pW";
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
  voltage_map (VDD, 1.2);
  voltage_map (VSS, 0);
  operating_conditions (sg13g2_stdcell_typ_1p20V_25C) {
    process : 1;
    temperature : 25;
    voltage : 1.2;
  }
  default_operating_conditions : sg13g2_stdcell_typ_1p20V_25C;
  lu_table_template (delay_template_8x10) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.0186, 0.0576, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
    index_2 ("0.001, 0.0038, 0.0066, 0.0122, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
  }
  cell (sg13g2_inv_1) {
    area : 5.4432;
    pg_pin (VDD) {
      voltage_name : VDD;
      pg_type : primary_power;
    }
    pg_pin (VSS) {
      voltage_name : VSS;
      pg_type : primary_ground;
    }
    pin (A) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.00374901;
      rise_capacitance : 0.00374872;
      fall_capacitance : 0.0037493;
    }
    pin (Y) {
      direction : output;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      function : "!A";
      max_capacitance : 0.3;
      timing () {
        related_pin : "A";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (delay_template_8x10) {
          index_1 ("0.0186, 0.0576, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0038, 0.0066, 0.0122, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0206271, 0.0296919, 0.038444, 0.0555692, 0.0893393, 0.136102, 0.213272, 0.342372, 0.557458, 0.915881", \
            "0.0349066, 0.0468179, 0.0555509, 0.0726672, 0.106583, 0.153496, 0.2308, 0.360001, 0.575159, 0.93363", \
            "0.0441856, 0.060518, 0.0722493, 0.0902272, 0.124088, 0.17103, 0.248396, 0.377662, 0.592873, 0.951384", \
            "0.0573215, 0.0805502, 0.097341, 0.122596, 0.15922, 0.206104, 0.283476, 0.412795, 0.62807, 0.986637", \
            "0.0754317, 0.108542, 0.133035, 0.170205, 0.223282, 0.27704, 0.354322, 0.483593, 0.698881, 1.05749", \
            "0.100076, 0.146463, 0.181627, 0.23619, 0.315378, 0.395647, 0.494576, 0.626063, 0.841212, 1.19974", \
            "0.133597, 0.197477, 0.246771, 0.324767, 0.441079, 0.561352, 0.71035, 0.895255, 1.12639, 1.4847", \
            "0.179955, 0.266545, 0.334396, 0.443276, 0.609118, 0.785062, 1.00781, 1.28725, 1.63149, 2.05484" \
          );
        }
        rise_transition (delay_template_8x10) {
          index_1 ("0.0186, 0.0576, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0038, 0.0066, 0.0122, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0115011, 0.0235302, 0.0355639, 0.059631, 0.107767, 0.174814, 0.285701, 0.471372, 0.780823, 1.29657", \
            "0.0202944, 0.0280039, 0.0376027, 0.0597325, 0.107767, 0.174815, 0.285701, 0.471373, 0.780825, 1.29658", \
            "0.0282101, 0.0378332, 0.0452938, 0.0638311, 0.107983, 0.174815, 0.285702, 0.471373, 0.780825, 1.29658", \
            "0.0410066, 0.0545787, 0.0644134, 0.0799603, 0.116223, 0.176357, 0.285702, 0.471373, 0.780825, 1.29658", \
            "0.0609928, 0.081301, 0.0957419, 0.117416, 0.149567, 0.197521, 0.292426, 0.471338, 0.780826, 1.29658", \
            "0.0923608, 0.122336, 0.144252, 0.177015, 0.223277, 0.270992, 0.344411, 0.494483, 0.782263, 1.29658", \
            "0.143145, 0.186048, 0.21831, 0.267867, 0.338593, 0.40916, 0.496587, 0.615988, 0.850025, 1.30956", \
            "0.229398, 0.288774, 0.334795, 0.407096, 0.513622, 0.622146, 0.754357, 0.917541, 1.12468, 1.48622" \
          );
        }
        cell_fall (delay_template_8x10) {
          index_1 ("0.0186, 0.0576, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0038, 0.0066, 0.0122, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0181113, 0.0248218, 0.0312311, 0.0437531, 0.0684734, 0.10274, 0.159317, 0.253989, 0.411737, 0.674626", \
            "0.0306683, 0.0410779, 0.0485248, 0.0611024, 0.0859543, 0.120322, 0.176978, 0.271706, 0.42949, 0.692402", \
            "0.038536, 0.0529308, 0.0632152, 0.0786599, 0.103591, 0.137987, 0.194682, 0.289445, 0.447255, 0.710185", \
            "0.049133, 0.0698792, 0.0847529, 0.106983, 0.138572, 0.173237, 0.229926, 0.324709, 0.482545, 0.745495", \
            "0.0622508, 0.0924452, 0.114479, 0.147602, 0.194464, 0.24155, 0.301036, 0.395725, 0.553522, 0.816461", \
            "0.0767516, 0.120028, 0.15235, 0.201847, 0.27272, 0.343824, 0.43078, 0.538667, 0.696184, 0.958936", \
            "0.0896916, 0.15047, 0.196769, 0.269085, 0.37517, 0.483304, 0.615851, 0.778914, 0.978801, 1.24451", \
            "0.0944171, 0.178113, 0.243005, 0.346013, 0.500565, 0.661942, 0.863385, 1.11306, 1.41764, 1.78926" \
          );
        }
        fall_transition (delay_template_8x10) {
          index_1 ("0.0186, 0.0576, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0038, 0.0066, 0.0122, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.00816202, 0.0161599, 0.0244695, 0.0410903, 0.0743317, 0.120633, 0.197208, 0.325428, 0.539127, 0.895292", \
            "0.0165441, 0.0222123, 0.0279557, 0.0420484, 0.0743322, 0.120633, 0.197208, 0.325428, 0.539127, 0.895292", \
            "0.0238286, 0.0314206, 0.0370818, 0.0479842, 0.0759858, 0.120633, 0.197209, 0.325428, 0.539127, 0.895293", \
            "0.0359289, 0.046879, 0.0546249, 0.0665557, 0.0880183, 0.12572, 0.197407, 0.325428, 0.539127, 0.895293", \
            "0.0553873, 0.072215, 0.0838541, 0.100994, 0.125765, 0.154234, 0.21238, 0.327696, 0.539128, 0.895293", \
            "0.0864199, 0.112244, 0.13045, 0.157021, 0.193694, 0.230722, 0.278415, 0.36765, 0.550363, 0.895294", \
            "0.137, 0.175441, 0.203351, 0.244967, 0.30258, 0.358779, 0.427104, 0.513994, 0.649873, 0.936139", \
            "0.222994, 0.278085, 0.319442, 0.382668, 0.472721, 0.561711, 0.667773, 0.79619, 0.955538, 1.17262" \
          );
        }
      }
    }
  }
}
