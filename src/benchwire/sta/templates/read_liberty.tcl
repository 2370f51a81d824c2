# benchwire: OpenSTA reads one Liberty file; any Warning or Error line fails the run.
# Placeholders: liberty
read_liberty ${liberty}
puts "benchwire: read [get_name [lindex [get_libs *] 0]]"
