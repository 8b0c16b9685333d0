library (stave_sg13g2_tt_1p20V_25C) {
  time_unit : "1ns";
  capacitive_load_unit (1,pf);
  cell (sg13g2_inv_1) {
    pin (A) {
      direction : input;
      capacitance : 0.0031;
      rise_capacitance : 0.0032;
      fall_capacitance : 0.003;
    }
    pin (Y) {
      direction : output;
      function : "!A";
    }
  }
  cell (sg13g2_nand2_2) {
    pin (A) {
      direction : input;
      capacitance : 0.0058;
      rise_capacitance : 0.0059;
      fall_capacitance : 0.0057;
    }
    pin (B) {
      direction : input;
      capacitance : 0.00585;
      rise_capacitance : 0.006;
      fall_capacitance : 0.0057;
    }
    pin (Y) {
      direction : output;
      function : "!(A&B)";
    }
  }
}
