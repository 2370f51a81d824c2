# benchwire: OpenSTA reads the Liberty and a netlist mapped by Yosys and links it.
# Placeholders: liberty verilog top
read_liberty ${liberty}
read_verilog ${verilog}
link_design ${top}
check_setup -loops
report_instance [lindex [get_cells *] 0]
