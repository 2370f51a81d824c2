# benchwire: timing of one traversal of an opened N-stage ring, both edges.
# Placeholders: liberty verilog top rise_slew_ns fall_slew_ns digits
# The ring is opened at ring_out -> ring_in (see benchwire.sta.netlist); the
# caller closes it by making the input transition at ring_in equal to the
# slew reported at ring_out, iterating a bounded number of times.
read_liberty ${liberty}
read_verilog ${verilog}
link_design ${top}
check_setup -loops
set_input_transition -rise ${rise_slew_ns} [get_ports ring_in]
set_input_transition -fall ${fall_slew_ns} [get_ports ring_in]
report_checks -unconstrained -rise_from [get_ports ring_in] -to [get_ports ring_out] -fields {slew cap} -digits ${digits}
report_checks -unconstrained -fall_from [get_ports ring_in] -to [get_ports ring_out] -fields {slew cap} -digits ${digits}
