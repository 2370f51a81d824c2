# benchwire: OpenSTA times a chain of cells from its input port to its output port, both input edges.
# Placeholders: liberty verilog top in_port out_port transition load digits
# transition and load are in the Liberty's own time and capacitance units.
read_liberty ${liberty}
read_verilog ${verilog}
link_design ${top}
check_setup -loops
set_input_transition ${transition} [get_ports ${in_port}]
set_load ${load} [get_ports ${out_port}]
report_checks -unconstrained -rise_from [get_ports ${in_port}] -to [get_ports ${out_port}] -fields {slew cap} -digits ${digits}
report_checks -unconstrained -fall_from [get_ports ${in_port}] -to [get_ports ${out_port}] -fields {slew cap} -digits ${digits}
