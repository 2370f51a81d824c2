# benchwire: extract one cell with Magic, writing the plain and the C-only netlists
# (rendered by benchwire.extract.magic_extract).
if {[catch {
    load @{cell}
    extract path .
    extract style ngspice()
    extract do capacitance
    extract do coupling
    extract no resistance
    extract all
    # Plain: devices only, LVS settings (no parasitic capacitance).
    ext2spice lvs
    ext2spice -o @{plain}
    # Parasitic capacitance: every coupling and substrate capacitor kept.
    ext2spice cthresh 0
    ext2spice -o @{rc}
} bw_err]} {
    puts "BW_ERROR: $bw_err"
    quit -noprompt
}
puts "BW_DONE"
quit -noprompt
