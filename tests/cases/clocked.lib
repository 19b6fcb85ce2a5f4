library (plesiosync_tt) {
  time_unit : "1ns";
  cell (CMLLAT_X1) {
    pin (D) {
      direction : input;
      timing () {
        related_pin : "CK";
        timing_type : setup_falling;
        rise_constraint (constraint_1x1) {
          index_1 ("0.03");
          index_2 ("0.03");
          values ( "0.016" );
        }
        fall_constraint (constraint_1x1) {
          index_1 ("0.03");
          index_2 ("0.03");
          values ( "0.04" );
        }
      }
      timing () {
        related_pin : "CK";
        timing_type : hold_falling;
        rise_constraint (constraint_1x1) {
          index_1 ("0.03");
          index_2 ("0.03");
          values ( "-0.004" );
        }
        fall_constraint (constraint_1x1) {
          index_1 ("0.03");
          index_2 ("0.03");
          values ( "0.0375" );
        }
      }
    }
  }
  cell (CMLDFFR_X1) {
    pin (D) {
      direction : input;
      timing () {
        related_pin : "CK";
        timing_type : setup_rising;
        rise_constraint (constraint_1x1) {
          index_1 ("0.03");
          index_2 ("0.03");
          values ( "0.012" );
        }
        fall_constraint (constraint_1x1) {
          index_1 ("0.03");
          index_2 ("0.03");
          values ( "0.018" );
        }
      }
      timing () {
        related_pin : "CK";
        timing_type : hold_rising;
        rise_constraint (constraint_1x1) {
          index_1 ("0.03");
          index_2 ("0.03");
          values ( "-0.006" );
        }
        fall_constraint (constraint_1x1) {
          index_1 ("0.03");
          index_2 ("0.03");
          values ( "-0.009" );
        }
      }
    }
    pin (R) {
      direction : input;
      timing () {
        related_pin : "CK";
        timing_type : recovery_rising;
        fall_constraint (constraint_1x1) {
          index_1 ("0.03");
          index_2 ("0.03");
          values ( "-0.004" );
        }
      }
      timing () {
        related_pin : "CK";
        timing_type : removal_rising;
        fall_constraint (constraint_1x1) {
          index_1 ("0.03");
          index_2 ("0.03");
          values ( "0.0075" );
        }
      }
    }
  }
}
