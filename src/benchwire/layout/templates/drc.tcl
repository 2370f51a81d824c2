# benchwire: Magic DRC of one cell in one style (rendered by benchwire.layout.drc).
# Prints one line per rule: BW_RULE <tab> why-text <tab> number of error boxes.
if {[catch {
    load @{cell}
    # Error areas can lie outside the cell (a too-narrow shape is flagged
    # where the missing width would be); 'drc listall' only reports what is
    # under the box, so the box is grown well past the cell.
    select top cell
    box grow c @{margin}um
    drc style @{style}
    if {[drc list style] ne "@{style}"} {
        error "DRC style @{style} is not available"
    }
    drc check
    drc catchup
    foreach {why boxes} [drc listall why] {
        puts "BW_RULE\t$why\t[llength $boxes]"
    }
} bw_err]} {
    puts "BW_ERROR: $bw_err"
    quit -noprompt
}
puts "BW_DONE"
quit -noprompt
