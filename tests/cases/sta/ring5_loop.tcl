# Golden case: OpenSTA on a closed 5-stage ring of bw_inv_1.
# The test runner defines $liberty (the committed Liberty) and $case_dir.
# OpenSTA breaks the combinational loop by itself, silently, by disabling one
# cell arc (listed as "loop"); benchwire therefore times the opened ring.
read_liberty $liberty
read_verilog [file join $case_dir ring5.v]
link_design ring5
report_disabled_edges
