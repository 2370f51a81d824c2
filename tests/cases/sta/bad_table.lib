/* benchwire planted fault: a delay table whose row has fewer values than its
   index_2 axis. OpenSTA must warn ("row has 1 columns but axis has 2") and
   run_sta must raise. The numbers are placeholders of a fault case, not data. */
library (benchwire_bad_table) {
  delay_model : table_lookup;
  time_unit : "1ns";
  voltage_unit : "1V";
  capacitive_load_unit (1, pf);
  lu_table_template (del_2_2) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("1, 2");
    index_2 ("1, 2");
  }
  cell (bw_inv_1) {
    pin (A) { direction : input; capacitance : 1; }
    pin (Y) {
      direction : output;
      function : "(!A)";
      timing () {
        related_pin : "A";
        timing_sense : negative_unate;
        cell_rise (del_2_2) {
          index_1 ("1, 2");
          index_2 ("1, 2");
          values ("1", "1, 1");
        }
      }
    }
  }
}
