library (kit_capacitance_case) {
  time_unit : "1ns";
  capacitive_load_unit (1,pf);
  cell (sg13g2_inv_1) {
    pin (Y) {
      direction : "output";
      function : "!A";
    }
    pin (A) {
      direction : "input";
      capacitance : 0.003;
      rise_capacitance : 0.0031;
      fall_capacitance : 0.0029;
    }
  }
  cell (sg13g2_nand2_2) {
    pin (Y) {
      direction : "output";
      function : "!(A&B)";
    }
    pin (A) {
      direction : "input";
      capacitance : 0.006;
      rise_capacitance : 0.0062;
      fall_capacitance : 0.0058;
    }
    pin (B) {
      direction : "input";
      capacitance : 0.006;
      rise_capacitance : 0.0063;
      fall_capacitance : 0.0057;
    }
  }
}
