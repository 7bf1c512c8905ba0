/* small.lib   hand-written Liberty cells of tests/delays.test */
library (small) {
  time_unit : "1ns";
  capacitive_load_unit (1,pf);
  lu_table_template (delay_2x2) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("1, 2");
    index_2 ("1, 2");
  }
  lu_table_template ("swapped_2x2") {
    variable_1 : "total_output_net_capacitance";
    variable_2 : "input_net_transition";
    index_1 ("1, 2");
    index_2 ("1, 2");
  }
  cell (buffer) {
    pg_pin (VDD) {
      pg_type : primary_power;
    }
    pin (A) {
      direction : input;
      capacitance : 0.002;
      rise_capacitance : 0.003;
    }
    pin (X) {
      direction : output;
      timing () {
        related_pin : "A";
        timing_type : combinational;
        cell_rise (delay_2x2) {
          index_1 ("0.1, 0.3");
          index_2 ("0.001, 0.003");
          values ("1.0, 2.0", \
                  "3.0, 4.0");
        }
        rise_transition (delay_2x2) {
          index_1 ("0.1, 0.3");
          index_2 ("0.001, 0.003");
          values ( \
            "0.1, 0.2", \
            "0.1, 0.2" \
          );
        }
      }
    }
  }
  cell ("conditional") {
    pin ("A") {
      direction : "input";
      capacitance : 0.0020000000;
    }
    pin ("X") {
      direction : "output";
      timing () {
        related_pin : "A";
        when : "B";
        cell_rise ("delay_2x2") {
          index_1("0.1, 0.3");
          index_2("0.001, 0.003");
          values("1.0, 2.0", "3.0, 4.0");
        }
      }
      timing () {
        related_pin : "A";
        when : "!B";
        cell_rise ("delay_2x2") {
          index_1("0.1, 0.3");
          index_2("0.001, 0.003");
          values("1.5, 2.5", "3.5, 4.5");
        }
      }
    }
  }
  cell (swapped) {
    pin (A) {
      direction : input;
      capacitance : 0.002;
    }
    pin (X) {
      direction : output;
      timing () {
        related_pin : "A";
        cell_rise (swapped_2x2) {
          index_1 ("0.001, 0.003");
          index_2 ("0.1, 0.3");
          values ("1.0, 2.0", "3.0, 4.0");
        }
      }
    }
  }
  cell (short) {
    pin (A) {
      direction : input;
      capacitance : 0.002;
    }
    pin (X) {
      direction : output;
      timing () {
        related_pin : "A";
        cell_rise (delay_2x2) {
          index_1 ("0.1, 0.3");
          index_2 ("0.001, 0.003");
          values ("1.0, 2.0", "3.0");
        }
      }
    }
  }
}
