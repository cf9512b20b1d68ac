# bias layout

source layout/draw.tcl

# draw the upper vias
proc via3 {x y} {
    patch m3 $x $y 0.2 0.32
    patch m4 $x $y 0.2 0.2
    patch via3 $x $y 0.16 0.16
}

# tie a tap ring's local interconnect to metal 1 through a contact on its vertical side
proc ringcon {x y} {
    setbox [expr {$x - 0.085}] [expr {$y - 0.3}] [expr {$x + 0.085}] [expr {$y + 0.3}]
    sky130::mcon_draw vert
}

# ---- channel ----
# Every net that leaves its row gets a metal 3 line between the resistors and the rows. Rows reach it on
# metal 2 from the right and the resistors from the left, so VSS takes the line nearest the resistors.
set channel {}
set k 0
foreach net {VSS VDD sr vcm x vcm_lna y pb nb vbf ps ns vb vbt vbo su} {
    dict set channel $net [expr {34.5 + 0.9 * $k}]
    incr k
}
set reach {}

# join the vias of one net at height y on metal 2, out to the net's channel line if it has one
proc track {net y xs} {
    if {[dict exists $::channel $net]} {
        set xc [dict get $::channel $net]
        lappend xs $xc
        via2 $xc $y
        dict lappend ::reach $net $y
    }
    set xs [lsort -real $xs]
    hwire m2 [lindex $xs 0] [lindex $xs end] $y 0.3
}

# ---- transistor rows ----
set kinds {n sky130_fd_pr__nfet_01v8 p sky130_fd_pr__pfet_01v8 pl sky130_fd_pr__pfet_01v8_lvt}
set row_x 50.5
set row_top -4.0

# Place a row of transistors, each {kind w l left right gate}, inside one tap ring on rail: a substrate
# ring on VSS, an n-well ring on VDD. tracks gives each strip net its track's height in the row. A
# dummy (all three on one net) is shorted at its lower pad, a gate "=net" is tied to its right strip,
# and a rail strip too narrow for its track is tied to the ring beside it.
proc row {rail tracks devices} {
    set wmax 0
    foreach dev $devices {
        set wmax [expr {max($wmax, [lindex $dev 1])}]
    }
    set yc [expr {$::row_top - $wmax / 2.0 - 1.7}]
    set ::row_top [expr {$yc - $wmax / 2.0 - 3.7}]
    set x $::row_x
    set vias {}
    set ties {}
    set last ""

    foreach dev $devices {
        lassign $dev kind w l left right gate
        set type [dict get $::kinds $kind]
        set xc [expr {$x + $l / 2.0}]
        set x [expr {$x + $l + 1.3}]
        place [string map {. p} [join [list $kind w$w l$l] _]] $type [list w $w l $l guard 0] $xc $yc
        set pad [expr {$w / 2.0 + ($kind eq "n" ? 0.275 : 0.32)}]

        # grow both gate pads outwards, so the one left unused still meets the metal area rule
        set half [expr {max(0.145, $l / 2.0 - 0.02)}]
        rect m1 [expr {$xc - $half}] [expr {$yc + $pad - 0.115}] [expr {$xc + $half}] [expr {$yc + $pad + 0.2}]
        rect m1 [expr {$xc - $half}] [expr {$yc - $pad - 0.2}] [expr {$xc + $half}] [expr {$yc - $pad + 0.115}]

        # take each strip to its track, to its neighbour or to the ring
        foreach net [list $left $right] sx [list [expr {$xc - $l / 2.0 - 0.145}] [expr {$xc + $l / 2.0 + 0.145}]] {
            if {[dict exists $tracks $net] && abs([dict get $tracks $net]) + 0.2 <= $w / 2.0} {
                set y [format %.3f [expr {$yc + [dict get $tracks $net]}]]
                via1 $sx $y
                dict lappend vias [list $net $y] $sx
            } elseif {$net eq $rail} {
                lappend ties $sx
            } elseif {$net eq [lindex $last 0]} {
                hwire m1 [lindex $last 1] $sx $yc 0.26
            }
            set last [list $net $sx]
        }

        # short a dummy, tie a diode, or take the gate to its track from the upper pad
        if {$gate eq $left && $gate eq $right} {
            rect m1 [expr {$xc - $l / 2.0 - 0.26}] [expr {$yc - $pad - 0.2}] [expr {$xc + $l / 2.0 + 0.26}] [expr {$yc - $w / 2.0 + 0.05}]
        } elseif {[string index $gate 0] eq "="} {
            rect m1 [expr {$xc + $l / 2.0 - 0.4}] [expr {$yc + $w / 2.0 - 0.15}] [expr {$xc + $l / 2.0 + 0.26}] [expr {$yc + $pad + 0.2}]
        } else {
            set y [format %.3f [expr {$yc + $pad + 0.04}]]
            via1 $xc $y 0.2 0.15
            dict lappend vias [list $gate $y] $xc
        }
    }

    # draw the ring and tie it to the rail
    set ring [list [expr {$::row_x - 1.3}] [expr {$yc - $wmax / 2.0 - 1.3}] $x [expr {$yc + $wmax / 2.0 + 1.3}]]
    setbox {*}$ring
    if {$rail eq "VDD"} {
        sky130::nwell_draw
    } else {
        sky130::subconn_guard_draw
    }
    set y [format %.3f [expr {$yc + [dict get $tracks $rail]}]]
    ringcon [lindex $ring 0] $y
    via1 [lindex $ring 0] $y
    dict lappend vias [list $rail $y] [lindex $ring 0]
    foreach sx $ties {
        set xr [lindex $ring [expr {$sx < $::row_x + 1.0 ? 0 : 2}]]
        ringcon $xr $yc
        hwire m1 $xr $sx $yc 0.26
    }

    dict for {key xs} $vias {
        track {*}$key $xs
    }
}

load bias -force

# ---- multiplier mirror and its copies ----
# Each copy is a stack of two w=4 l=8 pfets, placed outwards from the centre (pc, pf, p2, p1) with the
# b copies mirrored, so all four share one centroid.
set stacks {p1 pb p2 nb pf vbf pc y}
set devices [list {p 4 8 VDD VDD VDD}]
foreach {name drain} $stacks {
    lappend devices [list p 4 8 VDD ${name}a pb] [list p 4 8 ${name}a $drain pb]
}
foreach {drain name} [lreverse $stacks] {
    lappend devices [list p 4 8 $drain ${name}b pb] [list p 4 8 ${name}b VDD pb]
}
lappend devices {p 4 8 VDD VDD VDD}
row VDD {VDD -1.6 pb -0.8 nb 0 vbf 0.8 y 1.6} $devices

# ---- self-cascoded mirrors and line diodes ----
# xpsb and its copies are drawn as two w=20 fingers each. The four cascode midpoints share one track
# height, since each spans only its own mirror, and vcm and vcm_lna keep other nets between them.
set devices [list {pl 8 8 VDD VDD VDD}]
foreach {mid drain} {psm ps pcmm vcm pclm vcm_lna pnsm ns} {
    lappend devices [list pl 8 8 VDD $mid ps] [list pl 20 4 $mid $drain ps] [list pl 20 4 $drain $mid ps]
}
lappend devices {pl 8 8 VDD VDD VDD} {p 7.5 4 VDD vbt =vbt} {p 7.5 4 VDD vbo =vbo} {p 15 16 VDD vb =vb}
row VDD {psm -3.2 pcmm -3.2 pclm -3.2 pnsm -3.2 vcm -2.4 ps -1.6 VDD -0.8 vcm_lna 0 ns 0.8 vb 1.6 vbt 2.4 vbo 3.2} $devices

# ---- beta-multiplier nfets ----
# xn1 at the centre of its eight units
set unit {n 20 4 sr pb nb}
set dummy {n 20 4 VSS VSS VSS}
row VSS {VSS -1.6 sr -0.8 pb 0 nb 0.8} [list $dummy $unit $unit $unit $unit {n 20 4 VSS nb nb} $unit $unit $unit $unit $dummy]

# ---- line sinks ----
# three units per line, interleaved about one centroid
set devices [list {n 4 4 VSS VSS VSS}]
foreach net {vb vbt vbo ns vbt vbo vb vbo vb vbt} {
    lappend devices [list n 4 4 VSS $net ns]
}
lappend devices {n 4 4 VSS VSS VSS}
row VSS {VSS -1.6 ns -0.8 vb 0 vbt 0.8 vbo 1.6} $devices

# ---- follower and start-up sense ----
row VSS {x 1.315 ps -1.4 y 0.6 VSS -0.6 su 3.0} {{n 4 1 x ps y} {n 2 2 VSS y x} {n 20 1 VSS su nb}}

# ---- start-up switch ----
# xstart gets a ring of its own between two substrate rows to keep its small drain away from every n-well.
row VSS {VSS -0.9 pb 0} {{n 0.42 4 VSS pb su}}

# ---- lpf tail units ----
foreach units {{0 1 2} {3 4}} {
    set devices {}
    foreach k $units {
        lappend devices [list n 2 20 VSS nf$k vbf] [list n 2 20 nf$k vbf vbf]
    }
    row VSS {VSS -0.6 vbf 0.6} $devices
}

# ---- start-up pull-up ----
row VDD {su 0 VDD -0.9} {{p 0.42 20 su su3 VSS} {p 0.42 20 su3 su2 VSS} {p 0.42 20 su2 su1 VSS} {p 0.42 20 su1 VDD VSS}}

# ---- poly strings ----
# One bank per string, a dummy bar at each end and every segment a bar of its own joined in metal 1.
# The banks' tops line up, so each top lead takes its own height in the pad to cross to the channel.
proc strap {x1 x2 yc l side} {
    set y [expr {$yc + $side * ($l / 2.0 + 1.0)}]
    rect m1 [expr {min($x1, $x2) - 0.125}] [expr {$y + $side * 0.7}] [expr {max($x1, $x2) + 0.125}] [expr {$y + $side * 1.05}]
}

proc poly_string {net n l x offset} {
    set yc [expr {-$l / 2.0 - 2.9}]
    set count [expr {$n + 2}]
    set name [string map {. p} res_l${l}_n$count]
    set params [list l $l nx $count guard 1 viagl 100 viagr 100]
    place $name sky130_fd_pr__res_high_po_0p35 $params $x $yc
    dict set ::banks $name $params
    set bars {}
    for {set k 0} {$k < $count} {incr k} {
        lappend bars [expr {$x + ($k - ($count - 1) / 2.0) * 0.83}]
    }
    set left [expr {[lindex $bars 0] - 0.74}]
    set right [expr {[lindex $bars end] + 0.74}]

    # tie the dummies to the ring
    foreach side {1 -1} {
        strap $left [lindex $bars 0] $yc $l $side
        strap [lindex $bars end] $right $yc $l $side
    }

    # join the segments, the last one to the dummy beside it
    for {set k 1} {$k <= $n} {incr k} {
        strap [lindex $bars $k] [lindex $bars [expr {$k + 1}]] $yc $l [expr {$k % 2 ? -1 : 1}]
    }

    # bring the top terminal out and tie the ring to VSS at mid height
    set y [expr {$l / 2.0 + 1.0 + $yc + $offset}]
    via1 [lindex $bars 1] $y
    track $net $y [list [lindex $bars 1]]
    via1 $right -50
    lappend ::ring_vss $right
}

set ring_vss {}
set banks {}
poly_string sr 2 134 2.2 -0.25
poly_string x 5 112.5 8.84 0.25
poly_string vcm 11 100 19.21 0.75
poly_string vcm_lna 5 100 29.58 -0.75
track VSS -50 $ring_vss

# ---- follower capacitor ----
# Top plate on y leaves upwards on metal 4, clear of the bottom plate's contact on the right.
set xm 24.0
set ym -116.0
place mim_15 sky130_fd_pr__cap_mim_m3_1 {w 15 l 15} $xm $ym
rect m3 [expr {$xm + 8.0}] [expr {$ym - 1.0}] [expr {[dict get $channel VSS] + 0.2}] [expr {$ym + 1.0}]
dict lappend reach VSS $ym
vwire m4 [expr {$xm - 3.0}] $ym [expr {$ym + 8.6}] 1.0
hwire m4 [expr {$xm - 3.0}] [dict get $channel y] [expr {$ym + 8.6}] 1.0
via3 [dict get $channel y] [expr {$ym + 8.6}]
dict lappend reach y [expr {$ym + 8.6}]

# ---- channel lines and ports ----
dict for {net ys} $reach {
    set x [dict get $channel $net]
    set ys [lsort -real $ys]
    vwire m3 $x [lindex $ys 0] [lindex $ys end] 0.4
    if {$net in {vb vbt vbo vbf vcm_lna vcm VDD VSS}} {
        pin $net m3 $x [lindex $ys end]
    }
}

# ---- check and write ----
finish bias $banks
quit -noprompt
