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
    # The node beside each gate edge, for the layout-dependent device parameters
    # (benchwire.extract.lod): a unit square of that side's diffusion, in internal units.
    units internal
    set bw_fh [open @{nodes} w]
    foreach bw_probe [list @{probes}] {
        lassign $bw_probe bw_id bw_layer bw_x0 bw_y0 bw_x1 bw_y1
        box $bw_x0 $bw_y0 $bw_x1 $bw_y1
        select clear
        select area $bw_layer
        puts $bw_fh "$bw_id [getnode]"
    }
    close $bw_fh
} bw_err]} {
    puts "BW_ERROR: $bw_err"
    quit -noprompt
}
puts "BW_DONE"
quit -noprompt
