# benchwire: OpenSTA's delay calculation on the arcs of a three-state buffer and a 2:1 multiplexer.
# Placeholders: liberty verilog top transition load digits mux
# The netlist (see benchwire.sta.tristate) puts two bw_ebufn_1 on one bus; instance u0 drives it from
# port a under enable te0_b. report_dcalc from u0/TE_B lists both of its three-state groups
# (three_state_enable: Z1 and Z0; three_state_disable: 0Z and 1Z); from u0/A the combinational arc.
# With mux 1, instance um (a bw_mux2_1) reads the bus on A0, and report_dcalc from um/S lists both
# of its select groups (positive_unate and negative_unate, told apart by `when`).
# transition and load are in the Liberty's own time and capacitance units.
read_liberty ${liberty}
read_verilog ${verilog}
link_design ${top}
check_setup -loops
set_input_transition ${transition} [all_inputs]
set_load ${load} [all_outputs]
report_dcalc -from u0/A -to u0/Z -digits ${digits}
report_dcalc -from u0/TE_B -to u0/Z -digits ${digits}
if {${mux}} {
  report_dcalc -from um/S -to um/X -digits ${digits}
}
