/* a Liberty whose header is cut off mid-group */
library (broken) {
  time_unit : "1ns";
  operating_conditions (tt) {
    voltage : 1.8
