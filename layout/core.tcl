# core layout

source layout/draw.tcl

# Draw a device from the kit's generator into a cell of its own, placed with its centre at x y. The
# generator resets the box to the origin, so it can't draw in place. Return the left and right diffusion
# strips (x), the gate pads' distance from the centre, the ring's metal (x) and the centre (x).
proc device {type w l x y {guard 1} {ring ""}} {
    set name [string map {. p} [join [list [string range $type 13 end] w$w l$l g$guard $ring] _]]
    if {[cellname list exists $name] eq "0"} {
        set params [dict merge [sky130::${type}_defaults] [list w $w l $l guard $guard]]
        if {$ring ne ""} {dict set params $ring 100}
        cellname create $name
        pushstack $name
        sky130::${type}_draw $params
        popstack
    }
    setbox $x $y $x $y
    getcell $name child 0 0
    set gate [expr {[string match *pfet* $type] ? 0.32 : 0.275}]
    set strip [expr {$l / 2.0 + 0.145}]
    set ringx [expr {$l / 2.0 + 0.715}]
    set pad [expr {$w / 2.0 + $gate}]

    # grow both gate pads outwards, so the one left unused still meets the metal area rule
    set half [expr {max(0.145, $l / 2.0 - 0.02)}]
    rect m1 [expr {$x - $half}] [expr {$y + $pad - 0.115}] [expr {$x + $half}] [expr {$y + $pad + 0.2}]
    rect m1 [expr {$x - $half}] [expr {$y - $pad - 0.2}] [expr {$x + $half}] [expr {$y - $pad + 0.115}]
    return [dict create left [expr {$x - $strip}] right [expr {$x + $strip}] \
        pad $pad ringleft [expr {$x - $ringx}] ringright [expr {$x + $ringx}] x $x]
}

# ---- select slice ----
# A slice is drawn in its own coordinates: x from its left edge, and y from the centre of its gate row,
# counted towards its buffers. side is 1 for a slice above its bus and -1 for one mirrored below it.
set slice_width 11.4

proc slice {x0 yc side o sel bus} {
    set y [list apply {{yc side d} {expr {$yc + $side * $d}}} $yc $side]

    # place the gate row: dummy pfet, gate pfet, gate nfet, dummy nfet
    set p2 [device sky130_fd_pr__pfet_01v8_lvt 5 0.35 [expr {$x0 + 1.2}] [{*}$y 0] 1 viagl]
    set p1 [device sky130_fd_pr__pfet_01v8_lvt 10 0.35 [expr {$x0 + 4.9}] [{*}$y 0] 1 viagl]
    set n1 [device sky130_fd_pr__nfet_01v8 3 0.15 [expr {$x0 + 7.6}] [{*}$y 0] 1 viagl]
    set n2 [device sky130_fd_pr__nfet_01v8 1.5 0.15 [expr {$x0 + 9.8}] [{*}$y 0] 1 viagr]

    # place the buffer row: sel to selb, selb to selp
    set yi [{*}$y 9.5]
    set i1n [device sky130_fd_pr__nfet_01v8 0.42 0.15 [expr {$x0 + 1.2}] $yi 1 viagl]
    set i1p [device sky130_fd_pr__pfet_01v8 0.84 0.15 [expr {$x0 + 3.6}] $yi 1 viagr]
    set i2p [device sky130_fd_pr__pfet_01v8 0.84 0.15 [expr {$x0 + 5.71}] $yi 1 viagl]
    set i2n [device sky130_fd_pr__nfet_01v8 0.42 0.15 [expr {$x0 + 8.3}] $yi 1 viagr]

    # strap the dummy pfet and its well to mo, the gate pfet's well to o, the dummy nfet to mo
    hwire m1 [dict get $p2 ringleft] [dict get $p2 right] [{*}$y 0] 0.26
    hwire m1 [dict get $p1 ringleft] [dict get $p1 left] [{*}$y 0] 0.26
    hwire m1 [dict get $n2 left] [dict get $n2 right] [{*}$y 0] 0.26

    # strap the buffers' sources to their rings and their outputs across
    hwire m1 [dict get $i1n ringleft] [dict get $i1n left] $yi 0.26
    hwire m1 [dict get $i1p right] [dict get $i2p ringleft] $yi 0.26
    hwire m1 [dict get $i2p ringleft] [dict get $i2p left] $yi 0.26
    hwire m1 [dict get $i2n right] [dict get $i2n ringright] $yi 0.26
    hwire m1 [dict get $i1n right] [dict get $i1p left] $yi 0.26
    hwire m1 [dict get $i2p right] [dict get $i2n left] $yi 0.26

    # join sel to the first buffer's gates
    set ysel [{*}$y 11.3]
    foreach dev [list $i1n $i1p] {
        vwire m1 [dict get $dev x] [expr {$yi + $side * ([dict get $dev pad] + 0.04)}] $ysel 0.3
    }
    hwire m1 [dict get $i1n x] [dict get $i1p x] $ysel 0.3

    # run the selb and selp tracks between the rows
    set yb [{*}$y 7.5]
    set yp [{*}$y 6.8]
    hwire m2 [expr {$x0 + 2.4}] [dict get $n2 x] $yb 0.3
    hwire m2 [dict get $p2 x] [dict get $n1 x] $yp 0.3

    # tie selb: first buffer's output, second buffer's gates, gate pfet, dummy nfet
    vwire m1 [expr {$x0 + 2.4}] $yi $yb 0.3
    via1 [expr {$x0 + 2.4}] $yb
    foreach dev [list $i2p $i2n] {
        vwire m1 [dict get $dev x] [expr {$yi - $side * ([dict get $dev pad] + 0.04)}] $yb 0.3
        via1 [dict get $dev x] $yb
    }
    foreach dev [list $p1 $n2] {
        vwire m1 [dict get $dev x] [{*}$y [expr {[dict get $dev pad] + 0.04}]] $yb 0.3
        via1 [dict get $dev x] $yb
    }

    # tie selp: second buffer's output, gate nfet, dummy pfet
    vwire m1 [expr {$x0 + 7.0}] $yi $yp 0.3
    via1 [expr {$x0 + 7.0}] $yp
    foreach dev [list $p2 $n1] {
        vwire m1 [dict get $dev x] [{*}$y [expr {[dict get $dev pad] + 0.04}]] $yp 0.3
        via1 [dict get $dev x] $yp
    }

    # join the gates' site side and bring o to the slice's outer edge
    set yo [{*}$y 1.0]
    hwire m2 [dict get $p1 left] [dict get $n1 left] $yo 0.3
    via1 [dict get $p1 left] $yo
    via1 [dict get $n1 left] $yo
    via2 [expr {$x0 + 6.4}] $yo
    vwire m3 [expr {$x0 + 6.4}] $yo [{*}$y 13.3] 0.4
    pin $o m3 [expr {$x0 + 6.4}] [{*}$y 13.1]

    # join the gates' bus side and both dummies, and drop to the bus
    set ym [{*}$y -0.5]
    hwire m2 [dict get $p2 right] [dict get $n2 left] $ym 0.3
    foreach x [list [dict get $p2 right] [dict get $p1 right] [dict get $n1 right] [dict get $n2 left]] {
        via1 $x $ym
    }
    via2 [expr {$x0 + 3.0}] $ym
    vwire m3 [expr {$x0 + 3.0}] $ym $bus 0.4
    via2 [expr {$x0 + 3.0}] $bus

    # run VSS and VDD past the buffers and VSS under the gate row
    set yss [{*}$y 12.1]
    set ydd [{*}$y 12.8]
    set ysg [{*}$y -2.0]
    hwire m2 $x0 [expr {$x0 + $::slice_width}] $yss 0.4
    hwire m2 $x0 [expr {$x0 + $::slice_width}] $ydd 0.4
    hwire m2 $x0 [expr {$x0 + $::slice_width}] $ysg 0.4
    foreach x [list [dict get $i1n ringleft] [dict get $i2n ringright]] {
        vwire m1 $x $yi $yss 0.3
        via1 $x $yss
    }
    vwire m1 [dict get $i2p ringleft] $yi $ydd 0.3
    via1 [dict get $i2p ringleft] $ydd
    via1 [dict get $n1 ringleft] $ysg
    vwire m1 [dict get $n2 ringright] [{*}$y 0] $ysg 0.3
    via1 [dict get $n2 ringright] $ysg

    # bring in the select, or tie it to VDD in the reference slice, which is always on
    if {$sel eq "VDD"} {
        vwire m1 [expr {$x0 + 2.4}] $ysel $ydd 0.3
        via1 [expr {$x0 + 2.4}] $ydd
    } else {
        via1 [expr {$x0 + 2.4}] $ysel
        via2 [expr {$x0 + 2.4}] $ysel
        vwire m3 [expr {$x0 + 2.4}] $ysel [{*}$y 13.3] 0.4
        pin $sel m3 [expr {$x0 + 2.4}] [{*}$y 13.1]
    }
    return [list $yss $ydd $ysg]
}

# ---- input pair ----
# Six columns of w=20 l=2 fingers in two rows, ABBA over BAAB with a dummy at each row end: A is the gp
# side (drain d1), B the gn side (drain d2). Sources, wells, dummies and the ring are all on ts.
proc pair {x0 y1} {
    set pitch 3.3
    set y2 [expr {$y1 - 23.32}]
    set rows [list $y1 {D A B B A D} $y2 {D B A A B D}]
    set ygp [expr {$y1 - 11.3}]
    set ygn [expr {$y1 - 12.0}]
    set xend [expr {$x0 + 5 * $pitch}]
    set ring [list [expr {$x0 - 2.3}] [expr {$y2 - 11.3}] [expr {$xend + 2.3}] [expr {$y1 + 11.3}]]
    set xts [expr {$xend + 3.3}]
    set xd1 [expr {$xend + 4.1}]
    set xd2 [expr {$xend + 4.9}]

    # run the gate tracks between the rows
    hwire m2 [expr {$x0 - 0.5}] [expr {$xd2 + 1.0}] $ygp 0.3
    hwire m2 [expr {$x0 - 0.5}] [expr {$xd2 + 1.0}] $ygn 0.3

    foreach {yc kinds} $rows {
        set inner [expr {$yc > $ygp ? -1 : 1}]
        set tracks [dict create D ts A d1 B d2]
        set ytrack [dict create ts [expr {$yc + 5}] d1 $yc d2 [expr {$yc - 5}]]
        dict for {net yt} $ytrack {
            set xj [dict get [dict create ts $xts d1 $xd1 d2 $xd2] $net]
            hwire m2 [expr {$x0 - 1.3}] $xj $yt 0.3
            via2 $xj $yt
        }
        set k 0
        foreach kind $kinds {
            set xc [expr {$x0 + $k * $pitch}]
            set f [device sky130_fd_pr__pfet_01v8_lvt 20 2 $xc $yc 0]
            via1 [dict get $f left] [dict get $ytrack ts]
            set ypad [expr {$yc + $inner * [dict get $f pad]}]
            if {$kind eq "D"} {
                # join a dummy's gate, source and drain at its outer pad
                set yo [expr {$yc - $inner * 9.9}]
                set yp [expr {$yc - $inner * 10.435}]
                rect m1 [expr {$xc - 1.26}] [expr {min($yo, $yp)}] [expr {$xc + 1.26}] [expr {max($yo, $yp)}]
            } else {
                via1 [dict get $f right] [dict get $ytrack [dict get $tracks $kind]]
                set yg [expr {$kind eq "A" ? $ygp : $ygn}]
                # the two rows' gate risers share a column, so each keeps to its own half of the pad
                set xg [expr {$xc + $inner * 0.5}]
                vwire m1 $xg [expr {$ypad - $inner * 0.04}] $yg 0.4
                via1 $xg $yg
            }
            incr k
        }
    }

    # join the rows on metal 3
    foreach xj [list $xts $xd1 $xd2] {
        vwire m3 $xj [expr {$y1 + 5}] [expr {$y2 - 5}] 0.4
    }

    # draw one n-well with its tap ring on ts
    setbox {*}$ring
    sky130::nwell_draw
    set xr [lindex $ring 2]
    foreach yt [list [expr {$y1 + 5}] [expr {$y2 + 5}]] {
        setbox [expr {$xr - 0.085}] [expr {$yt - 0.3}] [expr {$xr + 0.085}] [expr {$yt + 0.3}]
        sky130::mcon_draw vert
        via1 $xr $yt
    }

    pin gp m2 [expr {$xd2 + 0.85}] $ygp
    pin gn m2 [expr {$xd2 + 0.85}] $ygn
    pin ts m3 $xts $y1
    pin d1 m3 $xd1 [expr {$y1 - 2.5}]
    pin d2 m3 $xd2 [expr {$y1 - 7.5}]
}

# ---- core ----
load core -force
set rows_y 0
set ref_y -16.8
set bus_mo -7.7
set bus_mr -9.1
set shields {-7.0 -8.4 -9.8}
set rails_vss {}
set rails_vdd {}

# place eight site slices above the buses and the reference slice mirrored below them
for {set k 0} {$k < 8} {incr k} {
    lassign [slice [expr {$k * $slice_width}] $rows_y 1 o$k sel$k $bus_mo] vss vdd vss_gate
}
lappend rails_vss $vss $vss_gate
lappend rails_vdd $vdd
lassign [slice 0 $ref_y -1 oref VDD $bus_mr] vss vdd vss_gate
lappend rails_vss $vss $vss_gate
lappend rails_vdd $vdd

# run the buses at equal length with VSS shields beside them
set bus_left 2.5
set bus_right [expr {8 * $slice_width + 1.0}]
hwire m2 $bus_left $bus_right $bus_mo 0.4
hwire m2 $bus_left $bus_right $bus_mr 0.4
foreach y $shields {
    hwire m2 -1.0 $bus_right $y 0.4
    lappend rails_vss $y
}
pin mo m2 [expr {$bus_right - 0.2}] $bus_mo
pin mr m2 [expr {$bus_right - 0.2}] $bus_mr

# strap the supplies at the left end
foreach y $rails_vss {
    hwire m2 -1.0 0 $y 0.4
    via2 -1.0 $y
}
foreach y $rails_vdd {
    hwire m2 -2.0 0 $y 0.4
    via2 -2.0 $y
}
vwire m3 -1.0 [lindex [lsort -real $rails_vss] 0] [lindex [lsort -real $rails_vss] end] 0.4
vwire m3 -2.0 [lindex [lsort -real $rails_vdd] 0] [lindex [lsort -real $rails_vdd] end] 0.4
pin VSS m3 -1.0 -4.5
pin VDD m3 -2.0 -4.5

pair [expr {8 * $slice_width + 6.0}] 3.7

# ---- check and write ----
finish core
quit -noprompt
