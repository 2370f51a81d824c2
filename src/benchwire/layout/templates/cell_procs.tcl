# benchwire: procedures every cell's Magic Tcl source uses; draw.tcl sources this file first.
# Coordinates are in microns; H is the row height (2.72 um), W the cell width (a multiple of
# the 0.46 um unithd site).

units internal
snap internal
# The standard-cell device types are locked in the tech file (they normally only
# come from GDS); unlock them to paint the hd-style devices directly.
tech unlock scnmos
tech unlock scpmoshvt

# Paint one rectangle of a layer.
proc bw_rect {layer x0 y0 x1 y1} {
    box ${x0}um ${y0}um ${x1}um ${y1}um
    paint $layer
}

# Label a rectangle as a port ('port make' acts on the one label under the box).
proc bw_port {name layer x0 y0 x1 y1 index use class} {
    box ${x0}um ${y0}um ${x1}um ${y1}um
    label $name FreeSans 0.2um 0 0 0 c $layer
    port make $index
    port use $use
    port class $class
}

# The row frame: nwell over the top half, pwell under the bottom, and full-width
# VGND/VPWR rails of li1 and met1 joined by an mcon on every site.
proc bw_row {W H} {
    bw_rect nwell -0.19 1.305 [expr {$W + 0.19}] [expr {$H + 0.19}]
    bw_rect pwell 0.07 -0.085 [expr {$W - 0.07}] 1.03
    bw_rect locali 0 -0.085 $W 0.085
    bw_rect locali 0 [expr {$H - 0.085}] $W [expr {$H + 0.085}]
    bw_rect metal1 0 -0.24 $W 0.24
    bw_rect metal1 0 [expr {$H - 0.24}] $W [expr {$H + 0.24}]
    set sites [expr {int(round($W / 0.46))}]
    for {set k 0} {$k < $sites} {incr k} {
        set xc [expr {0.23 + 0.46 * $k}]
        bw_rect viali [expr {$xc - 0.085}] -0.085 [expr {$xc + 0.085}] 0.085
        bw_rect viali [expr {$xc - 0.085}] [expr {$H - 0.085}] [expr {$xc + 0.085}] [expr {$H + 0.085}]
    }
}

# Abstract properties for LEF: fixed bounding box on the unithd site.
proc bw_abstract {W H} {
    property FIXED_BBOX [list 0 0 [expr {int(round($W * 200))}] [expr {int(round($H * 200))}]]
    property LEFclass CORE
    property LEFsite unithd
    property LEFsymmetry "X Y R90"
    box 0 0 0 0
}
