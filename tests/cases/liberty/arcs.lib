library (arcs) {
  delay_model : table_lookup;
  time_unit : "1ns";
  capacitive_load_unit (1, pf);
  nom_voltage : 1.2;
  nom_temperature : 25;

  lu_table_template (delay_2x2) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.01, 0.04");
    index_2 ("0.001, 0.004");
  }

  cell (inv_x1) {
    area : 9.6768;
    cell_leakage_power : 60.5;
    pin (A) {
      direction : input;
      capacitance : 0.003;
    }
    pin (Y) {
      direction : output;
      function : "!A";
      timing () {
        related_pin : "A";
        timing_sense : negative_unate;
        cell_rise (delay_2x2) {
          index_1 ("0.01, 0.04");
          index_2 ("0.001, 0.004");
          values ("0.0121, 0.0214", \
                  "0.0302, 0.0448");
        }
        cell_fall (delay_2x2) {
          index_1 ("0.01, 0.04");
          index_2 ("0.001, 0.004");
          values ("0.0103, 0.0182", \
                  "0.0261, 0.0391");
        }
      }
    }
  }

  cell (sel_slow_first) {
    area : 12.0;
    pin (A) {
      direction : input;
    }
    pin (S) {
      direction : input;
    }
    pin (X) {
      direction : output;
      function : "A^S";
      timing () {
        related_pin : "S";
        timing_sense : positive_unate;
        when : "!A";
        cell_rise (delay_2x2) {
          values ("0.020, 0.030", "0.040, 0.0800");
        }
        cell_fall (delay_2x2) {
          values ("0.020, 0.030", "0.040, 0.0700");
        }
      }
      timing () {
        related_pin : "S";
        timing_sense : negative_unate;
        when : "A";
        cell_rise (delay_2x2) {
          values ("0.020, 0.030", "0.040, 0.0600");
        }
        cell_fall (delay_2x2) {
          values ("0.020, 0.030", "0.040, 0.0500");
        }
      }
    }
  }

  cell (sel_slow_last) {
    area : 12.0;
    pin (A) {
      direction : input;
    }
    pin (S) {
      direction : input;
    }
    pin (X) {
      direction : output;
      function : "A^S";
      timing () {
        related_pin : "S";
        timing_sense : negative_unate;
        when : "A";
        cell_rise (delay_2x2) {
          values ("0.020, 0.030", "0.040, 0.0600");
        }
        cell_fall (delay_2x2) {
          values ("0.020, 0.030", "0.040, 0.0500");
        }
      }
      timing () {
        related_pin : "S";
        timing_sense : positive_unate;
        when : "!A";
        cell_rise (delay_2x2) {
          values ("0.020, 0.030", "0.040, 0.0800");
        }
        cell_fall (delay_2x2) {
          values ("0.020, 0.030", "0.040, 0.0700");
        }
      }
    }
  }

  cell (tiehi) {
    area : 9.6768;
    pin (L_HI) {
      direction : output;
      function : "1";
    }
  }
}
