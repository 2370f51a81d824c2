# benchwire: draw one cell from its Tcl source (after cell_procs.tcl) and save it (rendered by benchwire.layout.magic).
if {[catch {
    load @{cell} -silent
    if {[llength [cellname list self]] != 1 || [cellname list self] ne "@{cell}"} {
        error "could not open an empty cell @{cell}"
    }
    source @{procs}
    source @{tcl}
    select top cell
    save @{cell}
} bw_err]} {
    puts "BW_ERROR: $bw_err"
    quit -noprompt
}
puts "BW_DONE"
quit -noprompt
