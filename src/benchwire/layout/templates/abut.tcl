# benchwire: butt cells side by side, in three rows flipped to share their rails, in one
# new cell; flatten it and save it for drc.tcl (rendered by benchwire.layout.abut).
# Prints one line per instance,
#   BW_PLACE <tab> cell <tab> orientation <tab> x <tab> y <tab> width <tab> height
# (FIXED_BBOX lower-left in the row, internal units).
if {[catch {
    set cells {@{cells}}
    # {cell orientation row} per instance, rows in turn, left to right; orientations
    # as in DEF: N, FN (mirrored left-right), FS (mirrored top-bottom), S (both).
    set order {@{order}}
    # Load every cell first: the internal grid settles at the finest one, so
    # the sizes read next stay valid while the row is built.
    foreach cell $cells {
        load $cell
    }
    set height {}
    foreach cell $cells {
        load $cell
        set bbox [property FIXED_BBOX]
        if {[llength $bbox] != 4 || [lindex $bbox 0] != 0 || [lindex $bbox 1] != 0} {
            error "cell $cell: FIXED_BBOX {$bbox} does not start at the origin"
        }
        set width($cell) [lindex $bbox 2]
        if {$height eq {}} {
            set height [lindex $bbox 3]
        } elseif {[lindex $bbox 3] != $height} {
            error "cell $cell: FIXED_BBOX height [lindex $bbox 3] differs from the row height $height"
        }
    }
    load @{row} -silent
    if {[llength [cellname list self]] != 1 || [cellname list self] ne "@{row}"} {
        error "could not open an empty cell @{row}"
    }
    units internal
    snap internal
    set x 0
    set last_row {}
    foreach place $order {
        lassign $place cell orient row
        if {$row ne $last_row} {
            set x 0
            set last_row $row
        }
        set w $width($cell)
        set y [expr {$row * $height}]
        box values $x $y $x $y
        # 'child' names a point of the unmirrored cell; it lands on the box, so
        # the placed cell spans x .. x + w and y .. y + height whatever its orientation.
        switch -- $orient {
            N  { getcell $cell child 0 0 }
            FN { getcell $cell h child $w 0 }
            FS { getcell $cell v child 0 $height }
            S  { getcell $cell 180 child $w $height }
            default { error "unknown orientation $orient" }
        }
        puts "BW_PLACE\t$cell\t$orient\t$x\t$y\t$w\t$height"
        set x [expr {$x + $w}]
    }
    # The flat geometry, every shape of the rows in one cell, for the DRC template.
    flatten @{flat}
    load @{flat}
    save @{flat}
} bw_err]} {
    puts "BW_ERROR: $bw_err"
    quit -noprompt
}
puts "BW_DONE"
quit -noprompt
