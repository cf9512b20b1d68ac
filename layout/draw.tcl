# drawing procedures

# write into build/layout, on Magic's internal grid
set out build/layout
file mkdir $out
snap internal

# set the box, corners in um
proc setbox {x1 y1 x2 y2} {
    box [format %.3fum $x1] [format %.3fum $y1] [format %.3fum $x2] [format %.3fum $y2]
}

# paint a rectangle, corners in um
proc rect {layer x1 y1 x2 y2} {
    setbox [expr {min($x1, $x2)}] [expr {min($y1, $y2)}] [expr {max($x1, $x2)}] [expr {max($y1, $y2)}]
    paint $layer
}

# paint a rectangle of half sizes hx and hy centred on x y
proc patch {layer x y hx hy} {
    rect $layer [expr {$x - $hx}] [expr {$y - $hy}] [expr {$x + $hx}] [expr {$y + $hy}]
}

# draw a wire between two points on one axis
proc hwire {layer x1 x2 y width} {
    set h [expr {$width / 2.0}]
    rect $layer [expr {min($x1, $x2) - $h}] [expr {$y - $h}] [expr {max($x1, $x2) + $h}] [expr {$y + $h}]
}
proc vwire {layer x y1 y2 width} {
    set h [expr {$width / 2.0}]
    rect $layer [expr {$x - $h}] [expr {min($y1, $y2) - $h}] [expr {$x + $h}] [expr {max($y1, $y2) + $h}]
}

# Draw vias with enclosure on every side for either wire direction. A via1 landing on a thin horizontal
# gate line takes its metal 1 turned (hx 0.2, hy 0.15).
proc via1 {x y {hx 0.15} {hy 0.2}} {
    patch m1 $x $y $hx $hy
    patch m2 $x $y 0.2 0.15
    patch via1 $x $y 0.13 0.13
}
proc via2 {x y} {
    patch m2 $x $y 0.19 0.19
    patch m3 $x $y 0.2 0.2
    patch via2 $x $y 0.14 0.14
}

# label a port on metal, in the top cell
proc pin {name layer x y} {
    patch $layer $x $y 0.15 0.15
    label $name c $layer
    port make
}

# Draw a generator's device into a cell of its own, once, and place it with its origin, the device's
# centre, at x y, turned by orient if given. The generator resets the box to the origin, so it can't draw
# in place.
proc place {name type params x y {orient ""}} {
    if {[cellname list exists $name] eq "0"} {
        cellname create $name
        pushstack $name
        sky130::${type}_draw [dict merge [sky130::${type}_defaults] $params]
        popstack
    }
    setbox $x $y $x $y
    getcell $name {*}$orient child 0 0
}

# Count the top cell's errors in Magic's full rules, then write its GDS into build/layout. Redraw the resistor
# banks given (cell name, then the generator's parameters) before writing: after a DRC run Magic writes
# the bars without their RPM implant, and LVS then reads them as generic poly.
proc finish {cell {banks {}}} {
    global out
    select top cell
    drc style drc(full)
    drc check
    drc catchup
    set errors [drc list count total]
    puts "$cell: [expr {$errors eq "" ? 0 : $errors}] DRC errors in Magic"
    dict for {name params} $banks {
        pushstack $name
        select top cell
        erase *
        sky130::sky130_fd_pr__res_high_po_0p35_draw [dict merge [sky130::sky130_fd_pr__res_high_po_0p35_defaults] $params]
        popstack
    }
    select top cell
    gds write $out/$cell.gds
    puts "$cell: wrote $out/$cell.gds"
}
