library (plesiosync_tt) {
  time_unit : "1ns";
  cell (CMLDFFR_X1) {
    pin (R) {
      direction : input;
      min_pulse_width_high : 0.04859;
    }
    pin (CK) {
      direction : input;
      clock : true;
      min_pulse_width_high : 0.03375;
      min_pulse_width_low : 0.0391406;
    }
  }
  cell (CMLLAT_X1) {
    pin (CK) {
      direction : input;
      min_pulse_width_high : 0.0283594;
    }
  }
}
