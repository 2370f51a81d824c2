# benchwire: OpenSTA reads the Liberty and a netlist mapped by Yosys, links it and times one path.
# Placeholders: liberty verilog top from_port to_port transition load digits
# transition and load are in the Liberty's own time and capacitance units.
read_liberty ${liberty}
read_verilog ${verilog}
link_design ${top}
check_setup -loops
set_input_transition ${transition} [all_inputs]
set_load ${load} [all_outputs]
report_checks -unconstrained -from [get_ports ${from_port}] -to [get_ports ${to_port}] -fields {slew cap} -digits ${digits}
