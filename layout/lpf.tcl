# lpf layout

source layout/draw.tcl

# draw the upper vias
proc via3 {x y} {
    rect m3 [expr {$x - 0.25}] [expr {$y - 0.25}] [expr {$x + 0.25}] [expr {$y + 0.25}]
    rect m4 [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
    rect via3 [expr {$x - 0.16}] [expr {$y - 0.16}] [expr {$x + 0.16}] [expr {$y + 0.16}]
}

# put a contact on a tap ring's li, with its metal
proc tap {x y dir} {
    if {$dir eq "vert"} {
        setbox [expr {$x - 0.085}] [expr {$y - 0.3}] [expr {$x + 0.085}] [expr {$y + 0.3}]
    } else {
        setbox [expr {$x - 0.3}] [expr {$y - 0.085}] [expr {$x + 0.3}] [expr {$y + 0.085}]
    }
    sky130::mcon_draw $dir
}

# place a device in a cell named after its type and parameters
proc device {type params x y {orient 0}} {
    set name [string map {. p " " _} [join [list [string range $type 13 end] $params] _]]
    place $name $type $params $x $y $orient
}

# Positions inside a generated row of nf fingers centred on x: strip i (0 to nf) and finger j.
proc strip {x l nf i} {expr {$x + ($i - $nf / 2.0) * ($l + 0.29)}}
proc finger {x l nf j} {expr {$x + ($j + 0.5 - $nf / 2.0) * ($l + 0.29)}}

# ---- input pair ----
# Fingers A B B A share one diffusion, with strips drain a, tail, drain b, tail, drain a, and a dummy on
# VSS at each end inside one tap ring. side is 1 for a mirror above the pair and -1 for one below. Gate b
# is joined on the mirror side and gate a on the tail side, on a line whose y is returned.
proc pair {y w side} {
    set nfet sky130_fd_pr__nfet_01v8
    device $nfet [list w $w l 2 nf 4 guard 0] 0 $y
    foreach xd {-6.5 6.5} {
        device $nfet [list w $w l 2 guard 0] $xd $y
    }
    set inner [expr {$w / 2.0 - 0.1}]
    set pad_in [expr {$w / 2.0 + 0.16}]
    set pad_out [expr {$w / 2.0 + 0.39}]

    # join gate b over the drain b strip, and gate a on the other side
    rect m1 -2.125 [expr {$y + $side * $pad_in}] 2.125 [expr {$y + $side * $pad_out}]
    set ya [expr {$y - $side * ($w / 2.0 + 1.0)}]
    foreach j {0 3} {
        set xf [finger 0 2 4 $j]
        rect m1 [expr {$xf - 0.5}] [expr {$y - $side * $pad_in}] [expr {$xf + 0.5}] [expr {$ya - $side * 0.15}]
    }
    hwire m1 [finger 0 2 4 0] [finger 0 2 4 3] $ya 0.3

    # via the drains towards the mirror and the tails away from it
    foreach i {0 2 4} {
        via1 [strip 0 2 4 $i] [expr {$y + $side * 0.5}]
    }
    foreach i {1 3} {
        via1 [strip 0 2 4 $i] [expr {$y - $side * 0.5}]
    }

    # tie each dummy's gate, source and drain to the ring
    set yring [expr {$y + $side * ($w / 2.0 + 1.5)}]
    foreach xd {-6.5 6.5} {
        rect m1 [expr {$xd - 1.26}] [expr {$y + $side * $inner}] [expr {$xd + 1.26}] [expr {$y + $side * $pad_out}]
        vwire m1 $xd [expr {$y + $side * $pad_out}] $yring 0.3
        tap $xd $yring horiz
    }

    # draw the ring and contact it towards the VSS rail
    setbox -9.0 [expr {min($yring, $y - $side * ($w / 2.0 + 2.0))}] 9.0 [expr {max($yring, $y - $side * ($w / 2.0 + 2.0))}]
    sky130::subconn_guard_draw
    tap 9.0 $y vert
    return $ya
}

# ---- mirror load ----
# Fingers A B B A on one diffusion, with strips diode, VDD, output, VDD, diode and the gates joined on the
# side away from the pair. Its ring and n-well are on VDD.
proc mirror {y w l side rings} {
    set params [list w $w l $l nf 4]
    foreach r $rings {lappend params $r 100}
    device sky130_fd_pr__pfet_01v8_lvt $params 0 $y
    set ybar [expr {$y + $side * ($w / 2.0 + 0.32)}]
    set yring [expr {$y - $side * ($w / 2.0 + 0.83)}]
    set yfar [expr {$y + $side * ($w / 2.0 + 0.83)}]

    # join the gates and the diode strips
    rect m1 [strip 0 $l 4 0] [expr {$ybar - 0.115}] [strip 0 $l 4 4] [expr {$ybar + 0.115}]
    foreach i {0 4} {
        set xs [strip 0 $l 4 $i]
        vwire m1 $xs [expr {$y + $side * ($w / 2.0 - 0.05)}] $ybar 0.23
    }

    # strap the VDD strips to the ring, and via the output strip
    foreach i {1 3} {
        set xs [strip 0 $l 4 $i]
        via1 $xs $y
        vwire m2 $xs $y $yring 0.3
        via1 $xs $yring
    }
    via1 0 $y
    return [list $ybar $yring $yfar]
}

# ---- MOS capacitor array ----
# m rows of nf fingers of w=20 l=20, with the gates on the node and the strips on VSS. Each row gets a tap
# ring of its own: with one ring around all rows, the middle row's diffusion fails the 15 um latch-up
# distance to a tap (LU.2). The gates rise on m2 to a bus at ybus.
proc caparray {x y nf m ybus} {
    set pitch 22.2
    set ybottom [expr {$y - ($m - 1) / 2.0 * $pitch}]
    set ytop [expr {$y + ($m - 1) / 2.0 * $pitch}]
    set xl [expr {[strip $x 20 $nf 0] + 0.165}]
    set xr [expr {[strip $x 20 $nf $nf] - 0.165}]
    for {set r 0} {$r < $m} {incr r} {
        set yr [expr {$ybottom + $r * $pitch}]
        device sky130_fd_pr__nfet_01v8 [list w 20 l 20 nf $nf viagb 100] $x $yr

        # join the row's gate pads on both sides
        foreach side {-1 1} {
            set yp [expr {$yr + $side * 10.275}]
            rect m1 $xl [expr {$yp - 0.115}] $xr [expr {$yp + 0.115}]
            for {set j 0} {$j < $nf} {incr j} {
                via1 [finger $x 20 $nf $j] $yp
            }
        }

        # tie every strip to the row's ring
        for {set i 0} {$i <= $nf} {incr i} {
            via1 [strip $x 20 $nf $i] $yr
            via1 [strip $x 20 $nf $i] [expr {$yr - 10.785}]
        }
    }

    # run the gates up to the bus and the strips down to the lowest ring
    for {set j 0} {$j < $nf} {incr j} {
        vwire m2 [finger $x 20 $nf $j] [expr {$ybottom - 10.275}] $ybus 0.3
    }
    hwire m2 [finger $x 20 $nf 0] [finger $x 20 $nf [expr {$nf - 1}]] $ybus 0.3
    for {set i 0} {$i <= $nf} {incr i} {
        vwire m2 [strip $x 20 $nf $i] [expr {$ybottom - 10.785}] $ytop 0.3
    }
    return [expr {$ybottom - 10.785}]
}

# ---- lpf ----
load lpf -force
set vss_x 44.0
set vdd_x 45.5
set edge_x 45.9
set vss_rails {}
set vdd_rails {}

# place both integrators about their tails, the first one above
puts "lpf: drawing the integrators"
set ya1 [pair 18 2 1]
set ya2 [pair -6 4 -1]
lassign [mirror 27 2.5 20 1 {viagb 100 viagt 100}] ybar1 yring1 ytop1
lassign [mirror -15 1 8 -1 {viagt 100}] ybar2 yring2
lappend vdd_rails 40.0 $yring1 17.0 $yring2
lappend vss_rails 9.0 18 9.0 -6

# join each pair's drains to its mirror
foreach {ypair ybar ymir} [list 18 $ybar1 27 -6 $ybar2 -15] {
    set side [expr {$ymir > $ypair ? 1 : -1}]
    foreach xs {-4.58 4.58} {
        vwire m2 $xs [expr {$ypair + $side * 0.5}] $ybar 0.3
        via1 $xs $ybar
    }
    vwire m2 0 [expr {$ypair + $side * 0.5}] $ymir 0.3
}

# place the tail rows (strips VSS, stack, tail, stack, VSS) and tie their ends to the rings
set nfet sky130_fd_pr__nfet_01v8
foreach yt {9 3} {
    device $nfet {w 2 l 20 nf 4 viagl 100 viagr 100} 0 $yt
    foreach i {0 4} {
        set xs [strip 0 20 4 $i]
        hwire m1 $xs [expr {$xs + ($i == 0 ? -0.6 : 0.6)}] $yt 0.4
    }
    lappend vss_rails 41.15 $yt
}

# join the tails to the pairs
foreach {ypair ytail yjoin} {18 9 14.0 -6 3 -1.0} {
    set side [expr {$ytail < $ypair ? -1 : 1}]
    foreach xs {-2.29 2.29} {
        vwire m2 $xs [expr {$ypair + $side * 0.5}] $yjoin 0.3
    }
    hwire m2 -2.29 2.29 $yjoin 0.3
    vwire m2 0 $yjoin $ytail 0.3
    via1 0 $ytail
}

# join the tail gates and bring out vbf
rect m1 -40.415 7.61 40.415 7.84
rect m1 -40.415 4.16 40.415 4.39
foreach xb {-30 30} {
    rect m1 [expr {$xb - 0.5}] 4.2 [expr {$xb + 0.5}] 7.8
}
via1 35 7.725
via2 35 7.725
hwire m3 35 $edge_x 7.725 0.3
pin vbf m3 $edge_x 7.725

# ---- integrating capacitors ----
puts "lpf: drawing the capacitor arrays"
set ring_v1 [caparray -45 -53.485 3 3 -18.0]
set ring_out [caparray 12 -42.385 2 2 -19.0]
lappend vss_rails 12 $ring_out -45 $ring_v1

# ---- v1 and out ----
# v1 and out run down to their arrays on m2 beside the rows, and cross the pairs' risers on m3.
set v1_x 14.0
set out_x 18.0

# join v1: first pair's drain b, second pair's gate a, array
vwire m2 $v1_x 23.0 -18.0 0.3
via2 0 23.0
hwire m3 0 $v1_x 23.0 0.3
via2 $v1_x 23.0
hwire m1 [finger 0 2 4 3] $v1_x $ya2 0.3
via1 $v1_x $ya2
hwire m2 -45 $v1_x -18.0 0.3

# join out: first pair's gate b, second pair's drain b, array
vwire m2 $out_x 21.6 -19.0 0.3
via1 -1.145 [expr {18 + 1.16 + 0.115}]
vwire m2 -1.145 19.3 21.6 0.3
via2 -1.145 21.6
hwire m3 -1.145 $out_x 21.6 0.3
via2 $out_x 21.6
via2 0 -11.0
hwire m3 0 $out_x -11.0 0.3
via2 $out_x -11.0
hwire m2 12 $out_x -19.0 0.3

# bring out to the right edge
via2 $out_x -17.0
hwire m3 $out_x $edge_x -17.0 0.3
pin out m3 $edge_x -17.0

# tie xn2b's drain to its gate
rect m1 -0.115 -8.2 0.115 -7.9

# ---- coupling capacitor and x ----
# x is a TOhm node. Keep it on one short m1 line from the top plate to the pair, with the pseudo-resistor
# and the switch just above it: no other line runs beside it, and only the pair's tail risers cross it.
puts "lpf: drawing x, the switch and the inverter"
device sky130_fd_pr__cap_mim_m3_1 {w 29 l 30} -62 17 180
pin in m3 -77.0 17

# drop x from the top plate and run it to the pair's gate a line
set x_y $ya1
rect m4 -48.0 [expr {$x_y - 0.3}] -44.6 [expr {$x_y + 0.3}]
via3 -44.6 $x_y
via2 -44.6 $x_y
via1 -44.6 $x_y
hwire m1 -44.6 [finger 0 2 4 0] $x_y 0.3

# place the pseudo-resistors: strips vcm, prmid and x, gates and ring on prmid
set pr_x -24.0
set pr_y 19.4
device sky130_fd_pr__pfet_01v8 {w 0.42 l 4 nf 2 viagt 100} $pr_x $pr_y
rect m1 [expr {$pr_x - 4.125}] [expr {$pr_y + 0.415}] [expr {$pr_x + 4.125}] [expr {$pr_y + 0.645}]
rect m1 [expr {$pr_x - 0.2}] [expr {$pr_y + 0.1}] [expr {$pr_x + 0.2}] [expr {$pr_y + 1.1}]
rect m1 [expr {$pr_x + 4.29}] $x_y [expr {$pr_x + 4.69}] [expr {$pr_y + 0.21}]

# place the settle switch: strips x and vcm, ring on vcm
set sw_x -31.7
device sky130_fd_pr__pfet_01v8_lvt {w 0.42 l 0.35 viagr 100} $sw_x $pr_y
rect m1 [expr {$sw_x - 0.72}] $x_y [expr {$sw_x - 0.32}] [expr {$pr_y + 0.21}]
rect m1 [expr {$sw_x - 0.155}] [expr {$pr_y - 0.73}] [expr {$sw_x + 0.155}] [expr {$pr_y - 0.415}]
hwire m1 [expr {$sw_x + 0.32}] [expr {$pr_x - 4.29}] $pr_y 0.3
via1 -29.6 $pr_y
vwire m2 -29.6 $pr_y 37.5 0.3
pin vcm m2 -29.6 37.5

# ---- settle inverter ----
set inv_y 33.0
set xn -38.0
set xp -35.2
device $nfet {w 0.42 l 0.15 viagl 100} $xn $inv_y
device sky130_fd_pr__pfet_01v8 {w 0.84 l 0.15 viagr 100} $xp $inv_y
foreach {x pad} [list $xn 0.485 $xp 0.74] {
    rect m1 [expr {$x - 0.145}] [expr {$inv_y + $pad - 0.115}] [expr {$x + 0.145}] [expr {$inv_y + $pad + 0.2}]
    rect m1 [expr {$x - 0.145}] [expr {$inv_y - $pad - 0.2}] [expr {$x + 0.145}] [expr {$inv_y - $pad + 0.115}]
}
hwire m1 [expr {$xn - 0.79}] [expr {$xn - 0.22}] $inv_y 0.26
hwire m1 [expr {$xn + 0.22}] [expr {$xp - 0.22}] $inv_y 0.26
hwire m1 [expr {$xp + 0.22}] [expr {$xp + 0.79}] $inv_y 0.26

# join the inverter's gates to settle
set y_settle 35.2
vwire m1 $xn [expr {$inv_y + 0.485 + 0.04}] $y_settle 0.3
vwire m1 $xp [expr {$inv_y + 0.74 + 0.04}] $y_settle 0.3
hwire m1 $xn $xp $y_settle 0.3
via1 -37.0 $y_settle
vwire m2 -37.0 $y_settle 37.5 0.3
pin settle m2 -37.0 37.5

# run settleb to the switch's gate
set xb [expr {($xn + $xp) / 2.0}]
via1 $xb $inv_y
vwire m2 $xb $inv_y 31.0 0.3
hwire m2 $xb $sw_x 31.0 0.3
vwire m2 $sw_x 31.0 21.0 0.3
via1 $sw_x 21.0
vwire m1 $sw_x [expr {$pr_y + 0.5}] 21.0 0.3

# supply the inverter from the first mirror's ring and a VSS line along the top
vwire m1 [expr {$xp + 0.79}] $inv_y $ytop1 0.3
vwire m1 [expr {$xn - 0.79}] $inv_y 36.5 0.3
lappend vss_rails [expr {$xn - 0.79}] 36.5

# ---- supplies ----
foreach {x_rail rails} [list $vss_x $vss_rails $vdd_x $vdd_rails] {
    set ys {}
    foreach {x y} $rails {
        hwire m1 $x $x_rail $y 0.3
        via1 $x_rail $y
        lappend ys $y
    }
    set ys [lsort -real $ys]
    vwire m2 $x_rail [lindex $ys 0] [lindex $ys end] 0.4
}
pin VSS m2 $vss_x -30.0
pin VDD m2 $vdd_x 0.0

# ---- check and write ----
finish lpf
quit -noprompt
