# benchwire: OpenSTA reads the Liberty and the opened ring netlist, writes SDF
# and reads it back; any Warning or Error line fails the run.
# Placeholders: liberty verilog top rise_slew_ns fall_slew_ns sdf
read_liberty ${liberty}
read_verilog ${verilog}
link_design ${top}
check_setup -loops
set_input_transition -rise ${rise_slew_ns} [get_ports ring_in]
set_input_transition -fall ${fall_slew_ns} [get_ports ring_in]
write_sdf -digits 6 -no_timestamp -no_version ${sdf}
read_sdf ${sdf}
report_annotated_delay
