/* Written by stave.merge from STAVE's own ngspice runs. Run make to write it again. */
library (stave_sg13g2_tt_1p20V_25C) {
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
            "0.0194024, 0.0277223, 0.0357766, 0.0515481, 0.0826594, 0.125744, 0.196846, 0.315795, 0.513971, 0.844216", \
            "0.0318426, 0.0437039, 0.0521983, 0.0679468, 0.0991763, 0.142391, 0.213611, 0.33265, 0.53089, 0.861176", \
            "0.0393205, 0.0554559, 0.0671284, 0.0847619, 0.115941, 0.159174, 0.230444, 0.349538, 0.547823, 0.878144", \
            "0.0492889, 0.0718894, 0.0884431, 0.113511, 0.149541, 0.192739, 0.264007, 0.383138, 0.581474, 0.91184", \
            "0.0618581, 0.0934707, 0.117207, 0.153673, 0.206258, 0.259793, 0.331765, 0.450856, 0.649186, 0.979576", \
            "0.076546, 0.120203, 0.153656, 0.206188, 0.283605, 0.362944, 0.461296, 0.587036, 0.785299, 1.11559", \
            "0.0916674, 0.151191, 0.197478, 0.27133, 0.382894, 0.499981, 0.646712, 0.830165, 1.05767, 1.38805", \
            "0.103204, 0.183265, 0.246398, 0.348313, 0.504943, 0.673001, 0.888594, 1.16262, 1.50332, 1.92456" \
          );
        }
        rise_transition (delay_template_8x10) {
          index_1 ("0.0186, 0.0576, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0038, 0.0066, 0.0122, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0109373, 0.0219108, 0.0330981, 0.0554744, 0.100232, 0.162574, 0.265677, 0.438315, 0.726047, 1.2056", \
            "0.0203345, 0.0276688, 0.0361379, 0.0560076, 0.100232, 0.162574, 0.265677, 0.438315, 0.726047, 1.2056", \
            "0.0280256, 0.0378053, 0.0450029, 0.0613866, 0.101105, 0.162574, 0.265677, 0.438316, 0.726047, 1.2056", \
            "0.0402566, 0.0540869, 0.0641148, 0.0796355, 0.111787, 0.165841, 0.265678, 0.438316, 0.726047, 1.2056", \
            "0.0593899, 0.0796538, 0.0943494, 0.116501, 0.149059, 0.19166, 0.276713, 0.438775, 0.726047, 1.2056", \
            "0.0897825, 0.118948, 0.14068, 0.173793, 0.221081, 0.269678, 0.337448, 0.471541, 0.731386, 1.2056", \
            "0.139609, 0.18066, 0.211922, 0.260627, 0.331727, 0.403783, 0.493096, 0.609102, 0.817862, 1.23139", \
            "0.225386, 0.28138, 0.325287, 0.394972, 0.499178, 0.607559, 0.741989, 0.908921, 1.11914, 1.44397" \
          );
        }
        cell_fall (delay_template_8x10) {
          index_1 ("0.0186, 0.0576, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0038, 0.0066, 0.0122, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0180535, 0.0247768, 0.0312055, 0.0437527, 0.0684955, 0.102774, 0.15936, 0.254037, 0.411789, 0.67468", \
            "0.0306626, 0.0410324, 0.0484834, 0.061067, 0.0859408, 0.120328, 0.177001, 0.271741, 0.429533, 0.692451", \
            "0.0387465, 0.0529756, 0.0632135, 0.0786397, 0.103574, 0.137983, 0.194694, 0.289471, 0.447292, 0.71023", \
            "0.0501135, 0.0703367, 0.0850104, 0.107088, 0.138601, 0.173251, 0.229942, 0.324733, 0.482578, 0.745537", \
            "0.0655248, 0.0944293, 0.11582, 0.148345, 0.1948, 0.241714, 0.301126, 0.39579, 0.553577, 0.816514", \
            "0.0857694, 0.126576, 0.157391, 0.205135, 0.274492, 0.344813, 0.431301, 0.538935, 0.696368, 0.959068", \
            "0.111722, 0.168413, 0.21195, 0.28054, 0.382475, 0.487864, 0.618482, 0.780341, 0.979546, 1.24498", \
            "0.144558, 0.221934, 0.282349, 0.378872, 0.525053, 0.679459, 0.874691, 1.11973, 1.42134, 1.79124" \
          );
        }
        fall_transition (delay_template_8x10) {
          index_1 ("0.0186, 0.0576, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0038, 0.0066, 0.0122, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.00819881, 0.0161711, 0.0244802, 0.0411008, 0.0743422, 0.120643, 0.197218, 0.325438, 0.539137, 0.895303", \
            "0.0165884, 0.0222779, 0.0280067, 0.0420725, 0.0743427, 0.120643, 0.197219, 0.325438, 0.539137, 0.895303", \
            "0.0237191, 0.0314144, 0.0371109, 0.0480206, 0.0760045, 0.120644, 0.197219, 0.325438, 0.539138, 0.895303", \
            "0.0354127, 0.0465327, 0.054413, 0.0664761, 0.0880148, 0.125729, 0.197417, 0.325439, 0.539138, 0.895303", \
            "0.0542015, 0.0709873, 0.0828042, 0.100292, 0.125432, 0.154099, 0.212345, 0.327697, 0.539138, 0.895304", \
            "0.0844805, 0.109629, 0.127692, 0.154515, 0.191958, 0.229669, 0.277877, 0.367462, 0.550321, 0.895305", \
            "0.134454, 0.171269, 0.19833, 0.239268, 0.297158, 0.354483, 0.424278, 0.512426, 0.649215, 0.93594", \
            "0.220528, 0.272604, 0.312106, 0.373074, 0.461239, 0.550116, 0.65786, 0.789193, 0.951407, 1.17063" \
          );
        }
      }
    }
  }
}
