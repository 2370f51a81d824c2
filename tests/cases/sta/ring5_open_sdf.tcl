# Golden case: the opened 5-stage ring; SDF written and read back, every arc annotated.
# The test runner defines $liberty (the committed Liberty) and $case_dir.
read_liberty $liberty
read_verilog [file join $case_dir ring5_open.v]
link_design ring5_open
check_setup -loops
report_disabled_edges
set_input_transition 0.03 [get_ports ring_in]
write_sdf -digits 6 -no_timestamp -no_version ring5_open.sdf
read_sdf ring5_open.sdf
report_annotated_delay
