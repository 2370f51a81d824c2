# benchwire: write one cell as GDS (rendered by benchwire.layout.magic).
if {[catch {
    load @{cell}
    gds write @{gds}
} bw_err]} {
    puts "BW_ERROR: $bw_err"
    quit -noprompt
}
puts "BW_DONE"
quit -noprompt
