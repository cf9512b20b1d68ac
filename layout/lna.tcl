# lna layout

source layout/draw.tcl

# draw the upper vias
proc via3 {x y} {
    patch m3 $x $y 0.2 0.32
    patch m4 $x $y 0.2 0.2
    patch via3 $x $y 0.16 0.16
}
proc via4 {x y} {
    patch m4 $x $y 0.7 0.7
    patch m5 $x $y 0.8 0.8
    patch via4 $x $y 0.59 0.59
}

# tie a tap ring's local interconnect to metal 1 through a contact along the ring
proc tap {x y dir} {
    if {$dir eq "vert"} {
        patch li $x $y 0.085 0.3
    } else {
        patch li $x $y 0.3 0.085
    }
    sky130::mcon_draw $dir
}

# Place a transistor with its centre at x y and grow both gate pads outwards, so the one left unused
# still meets the metal area rule.
proc device {type w l x y {guard 1} {ring ""}} {
    set name [string map {. p} [join [list [string range $type 14 end] w$w l$l g$guard $ring] _]]
    set params [list w $w l $l guard $guard]
    if {$ring ne ""} {lappend params $ring 100}
    place $name $type $params $x $y
    set gate [expr {[string match *pfet* $type] ? 0.32 : 0.275}]
    set pad [expr {$w / 2.0 + $gate}]
    set half [expr {max(0.145, $l / 2.0 - 0.02)}]
    rect m1 [expr {$x - $half}] [expr {$y + $pad - 0.115}] [expr {$x + $half}] [expr {$y + $pad + 0.2}]
    rect m1 [expr {$x - $half}] [expr {$y - $pad - 0.2}] [expr {$x + $half}] [expr {$y - $pad + 0.115}]
}

proc mim {w l x y} {
    place [string map {. p} mim_${w}_$l] sky130_fd_pr__cap_mim_m3_1 [list w $w l $l] $x $y
}

# Place a bank of n high-resistance poly bars of length l, with metal 1 on its tap ring's sides, and
# return the bars' x.
proc bank {l n x y} {
    set name res_l[string map {. p} $l]_n$n
    set params [list l $l nx $n guard 1 viagl 100 viagr 100]
    place $name sky130_fd_pr__res_high_po_0p35 $params $x $y
    dict set ::banks $name $params
    set bars {}
    for {set k 0} {$k < $n} {incr k} {
        lappend bars [expr {$x + ($k - ($n - 1) / 2.0) * 0.83}]
    }
    return $bars
}

# join a bar's pad (centred on y) to another bar or to the ring, at the pad's outer end
proc strap {x1 x2 y side} {
    set y1 [expr {$y + $side * 0.7}]
    set y2 [expr {$y + $side * 1.05}]
    rect m1 [expr {min($x1, $x2) - 0.125}] $y1 [expr {max($x1, $x2) + 0.125}] $y2
}

load lna -force
set banks {}

# ---- input capacitors ----
# Two rows of six 30 um units, checkered gn and gp, inside a ring of dummy units. Top plates leave
# outwards: in the channel above row 1 gn runs inside on metal 4 and gp outside on metal 5, below
# row 2 the other way round, so each input sees the same neighbours. Bottom plates meet in the middle
# channel, mo on metal 3 over mr on metal 2. C2n and C2p sit in the centre column; out enters it from
# above and VSS from below, on metal 2 under the channels.
set pitch_x 35.26
set pitch_y 33.8
proc column_x {c} {
    expr {($c > 0 ? 1 : -1) * (6 + (abs($c) - 0.5) * $::pitch_x)}
}
proc row_y {r} {
    expr {(1.5 - $r) * $::pitch_y}
}

# place the twelve units, top plates to the buses outside and bottom plates to the middle
foreach r {1 2} {
    set side [expr {$r == 1 ? 1 : -1}]
    set y [row_y $r]
    set k 0
    foreach c {-3 -2 -1 1 2 3} {
        set x [column_x $c]
        mim 30 30 $x $y
        set on_gn [expr {($r == 1) == ($k % 2 == 0)}]
        if {$on_gn == ($r == 1)} {
            rect m4 [expr {$x - 7}] [expr {$y + $side * 14.7}] [expr {$x - 5}] [expr {$side * 32.75}]
        } else {
            # Magic refuses a via4 over the plate's contact, so the rise to metal 5 stands beside it.
            rect m4 [expr {$x - 17.49}] [expr {$y + $side * 12.71}] [expr {$x - 15.4}] [expr {$y + $side * 13.89}]
            rect via4 [expr {$x - 17.49}] [expr {$y + $side * 12.71}] [expr {$x - 16.31}] [expr {$y + $side * 13.89}]
            rect m5 [expr {$x - 17.7}] [expr {$y + $side * 12.5}] [expr {$x - 16.1}] [expr {$side * 35.4}]
        }
        if {$on_gn} {
            rect m3 [expr {$x + 5}] [expr {$y - $side * 15.1}] [expr {$x + 7}] 0
        } else {
            rect m3 [expr {$x + 5}] [expr {$y - $side * 15.1}] [expr {$x + 7}] [expr {$side * 0.8}]
            via2 [expr {$x + 6}] [expr {$side * 1.0}]
            vwire m2 [expr {$x + 6}] 0 [expr {$side * 1.0}] 0.6
        }
        incr k
    }
}

# run the top plates' buses and join them round the sides
hwire m4 -100.8 111.78 32.75 0.7
hwire m5 -111.78 77.25 34.6 1.6
hwire m4 -111.78 53.54 -32.75 0.7
hwire m5 -75.79 111.78 -34.6 1.6
vwire m4 111.78 -34.6 32.75 1.0
vwire m4 -111.78 -32.75 34.6 1.0
via4 111.78 -34.6
via4 -111.78 34.6

# run the bottom plates' buses along the middle channel, mo out on the right and mr on the left
hwire m3 -88.65 146.5 0 1.0
hwire m2 -90.5 100.65 0 1.0
via2 -90.5 0
hwire m3 -146.5 -90.5 0 1.0

# bring gn out on the right and gp on the left
hwire m4 111.78 151.0 0 1.0
hwire m4 -151.0 -111.78 0 1.0

# place the dummy ring with each top plate shorted to its bottom plate
set ring {}
foreach c {-4 -3 -2 -1 1 2 3 4} {
    lappend ring 0 $c 3 $c
}
foreach r {1 2} {
    lappend ring $r -4 $r 4
}
foreach {r c} $ring {
    set x [column_x $c]
    set y [row_y $r]
    mim 30 30 $x $y
    rect m4 [expr {$x + 14.0}] [expr {$y - 8}] [expr {$x + 15.5}] [expr {$y + 8}]
}

# bridge the dummies' bottom plates, leaving the exits at the middle open
set columns {-4 -3 -2 -1 1 2 3 4}
for {set i 0} {$i < 7} {incr i} {
    set x1 [expr {[column_x [lindex $columns $i]] + 15.93}]
    set x2 [expr {[column_x [lindex $columns [expr {$i + 1}]]] - 15.93}]
    foreach r {0 3} {
        rect m3 $x1 [expr {[row_y $r] - 8}] $x2 [expr {[row_y $r] + 8}]
    }
}
foreach c {-4 4} {
    set x [column_x $c]
    rect m3 [expr {$x - 8}] 32.1 [expr {$x + 8}] 35.5
    rect m3 [expr {$x - 8}] -35.5 [expr {$x + 8}] -32.1
}

# join the ring's two halves under the left column and tie the upper half to the VSS rail
set x [column_x -4]
vwire m2 $x [expr {-$pitch_y}] $pitch_y 0.4
via2 $x $pitch_y
via2 $x [expr {-$pitch_y}]
rect m3 -24.63 65.8 -22.63 71.3
via2 -23.63 71.0

# place the feedback capacitors, same way up, and join their plates
mim 6.92 6.92 0 6
mim 6.92 6.92 0 -6
rect m4 -1.5 9.165 -0.5 32.75
rect m4 -1.5 -9.165 -0.5 -32.75
foreach {side end} {1 67.4 -1 -50.7} {
    rect m3 3.4 [expr {$side * 9.56}] 5.4 [expr {$side * 11.8}]
    via2 5.0 [expr {$side * 11.6}]
    vwire m2 5.0 [expr {$side * 11.6}] $end 0.4
    via2 5.0 $end
}

# label the array's ports
pin gn m4 149.0 0
pin mo m3 146.0 0
pin gp m4 -149.0 0
pin mr m3 -146.0 0

# ---- pseudo-resistors and settle switches ----
# One group on each side of the array, s = 1 for gn (returned to out) and -1 for gp (to vcm_lna).
# The switch sits in a deep n-well on vcm_lna, more than 4.5 um from the pseudo-resistors' well.
proc feedback {s gx xout xvcm} {
    set ys -5.5
    set xin [expr {$gx - $s * 3.5}]
    set x2 [expr {$gx + $s * 5.43}]
    set xset [expr {$gx + $s * 10}]

    # bring the input down from the array's metal 4
    foreach via {via3 via2 via1} {
        $via $xin 0
    }
    vwire m1 $xin $ys 4 0.3

    # place the pseudo-resistors with their rings overlapped on the mid side
    device sky130_fd_pr__pfet_01v8 0.42 4 $gx 4 1 [expr {$s > 0 ? "viagr" : "viagl"}]
    device sky130_fd_pr__pfet_01v8 0.42 4 $x2 4 1 [expr {$s > 0 ? "viagl" : "viagr"}]
    hwire m1 $xin [expr {$gx - $s * 2.145}] 4 0.3
    hwire m1 [expr {$gx + $s * 2.145}] [expr {$x2 - $s * 2.145}] 4 0.3
    rect m1 [expr {$gx + $s * 1.9}] 3.8 [expr {$gx + $s * 2.26}] 4.6
    rect m1 [expr {$x2 - $s * 1.9}] 3.8 [expr {$x2 - $s * 2.26}] 4.6
    hwire m1 [expr {$x2 + $s * 2.145}] [expr {$gx + $s * 8.5}] 4 0.3
    via1 [expr {$gx + $s * 8.5}] 4
    hwire m2 [expr {$gx + $s * 8.5}] $xout 4 0.3
    via2 $xout 4

    # place the switch in its deep n-well
    setbox [expr {$gx - 2.5}] [expr {$ys - 2.71}] [expr {$gx + 2.5}] [expr {$ys + 2.71}]
    sky130::deep_nwell_draw
    device sky130_fd_pr__nfet_01v8 0.42 0.15 $gx $ys 1 viagb
    hwire m1 $xin [expr {$gx - $s * 0.22}] $ys 0.3
    hwire m1 [expr {$gx + $s * 0.22}] [expr {$gx + $s * 3.0}] $ys 0.3
    via1 [expr {$gx + $s * 3.0}] $ys
    hwire m2 [expr {$gx + $s * 3.0}] $xout $ys 0.3
    via2 $xout $ys

    # bring settle to the gate
    vwire m1 $gx [expr {$ys + 0.6}] -2.5 0.3
    via1 $gx -2.5
    hwire m2 $gx $xset -2.5 0.3
    via2 $xset -2.5
    vwire m3 $xset -2.5 68.8 0.4
    via2 $xset 68.8

    # tie the p-well and the deep n-well to vcm_lna
    vwire m1 $gx [expr {$ys - 0.995}] -9.5 0.3
    tap $gx [expr {$ys - 2.74}] horiz
    via1 $gx -9.5
    hwire m2 $gx $xvcm -9.5 0.3
    via2 $xvcm -9.5
    vwire m3 $xvcm -9.5 69.8 0.4
    via2 $xvcm 69.8
}
feedback 1 155.0 167.0 169.0
feedback -1 -155.0 -167.0 -167.0
vwire m3 167.0 -5.5 80.5 0.4
pin out m3 167.0 75.0

# ---- rails ----
foreach {name y width} {settle 68.8 0.4 vcm_lna 69.8 0.4 VSS 71.0 0.6} {
    hwire m2 -170 170 $y $width
    pin $name m2 -169.5 $y
}

# ---- mirror load and second stage ----
# One p-tap ring holds the mirror (dummy, xmo1, xmd1, xmd2, xmo2, dummy) and the second stage's four
# fingers. Tracks cross the fingers on metal 2.
set ym 86.0
set ya 86.68
set mirror {}
for {set k 0} {$k < 6} {incr k} {
    lappend mirror [expr {-67.47 + $k * 5.3}]
}
lassign $mirror m0 m1 m2 m3 m4 m5
set stage {}
for {set k 0} {$k < 4} {incr k} {
    lappend stage [expr {$m5 + 4.28 + $k * 2.3}]
}
set y_d1 92.0
set y_d2 87.0
set y_vss 83.5
set y_so 80.6
set y_sd 79.4
set y_out 89.5

foreach x $mirror {
    device sky130_fd_pr__nfet_01v8_lvt 16 4 $x $ym 0
}
foreach x $stage {
    device sky130_fd_pr__nfet_01v8 10 1 $x $ya 0
}
setbox [expr {$m0 - 3.29}] [expr {$ym - 9.3}] [expr {[lindex $stage end] + 1.79}] [expr {$ym + 9.3}]
sky130::subconn_guard_draw

# short the dummies at their lower pads and tie them to VSS
foreach x [list $m0 $m5] {
    rect m1 [expr {$x - 2.26}] [expr {$ym - 8.475}] [expr {$x + 2.26}] [expr {$ym - 7.8}]
    via1 [expr {$x - 2.145}] $y_vss
    via1 [expr {$x + 2.145}] $y_vss
}

# join the mirror's gates and make xmd1 the diode
rect m1 [expr {$m1 - 1.98}] [expr {$ym + 8.16}] [expr {$m4 + 1.98}] [expr {$ym + 8.475}]
rect m1 [expr {$m2 + 1.9}] [expr {$ym + 7.9}] [expr {$m2 + 2.26}] [expr {$ym + 8.3}]

# connect sources and drains to their tracks
foreach {x net_left net_right} [list $m1 so d1 $m2 sd d2 $m3 sd d2 $m4 so d1] {
    via1 [expr {$x - 2.145}] [set y_$net_left]
    via1 [expr {$x + 2.145}] [set y_$net_right]
}
foreach x $stage {
    via1 [expr {$x - 0.645}] $y_vss
    via1 [expr {$x + 0.645}] $y_out
}
rect m1 [expr {[lindex $stage 0] - 0.48}] [expr {$ya + 5.16}] [expr {[lindex $stage end] + 0.48}] [expr {$ya + 5.475}]
via1 [expr {([lindex $stage 0] + [lindex $stage end]) / 2.0}] $y_d1 0.2 0.15

# tie the ring to VSS at its right side
tap -28.0 $y_vss vert
via1 -28.0 $y_vss

# ---- degeneration resistors ----
# Bars ABBA between dummies: xrsd on bars 1 and 4, xrso on bars 2 and 3, joined at the top.
set yr 87.5
lassign [bank 13 6 -76.0 $yr] b0 b1 b2 b3 b4 b5
set top [expr {$yr + 7.4975}]
set bottom [expr {$yr - 7.4975}]
strap $b3 $b5 $bottom -1
strap $b5 -73.085 $bottom -1
strap $b5 -73.085 $top 1
strap -78.915 $b0 $bottom -1
strap -78.915 $b0 $top 1
strap $b2 $b3 $top 1
via1 $b1 94.5
via1 $b4 94.5
hwire m2 $b1 $b4 94.5 0.3
via1 $b1 $y_sd
via1 $b2 $y_so
via1 -73.185 $y_vss

# run the mirror's tracks
hwire m2 $b1 [expr {$m3 - 2.145}] $y_sd 0.3
hwire m2 $b2 [expr {$m4 - 2.145}] $y_so 0.3
hwire m2 [expr {$m2 + 2.145}] [expr {$m3 + 2.145}] $y_d2 0.3
hwire m2 -73.185 -27.0 $y_vss 0.3
hwire m2 [expr {$m1 + 2.145}] -24.415 $y_d1 0.3
hwire m2 [expr {[lindex $stage 0] + 0.645}] -17.1 $y_out 0.3
pin d1 m2 -27.5 $y_d1
pin d2 m2 [expr {($m2 + $m3) / 2.0 + 2.145}] $y_d2

# drop VSS to the rail
via2 -27.0 $y_vss
via2 -27.0 76.0
vwire m3 -27.0 71.0 $y_vss 0.4
via2 -27.0 71.0

# ---- nulling resistor and Miller capacitor ----
# Bars 1 and 2 between dummies, joined at the bottom: d1 enters bar 1, bar 2 gives z.
set yz 83.0
lassign [bank 16 4 -24.0 $yz] z0 z1 z2 z3
set top [expr {$yz + 8.9975}]
set bottom [expr {$yz - 8.9975}]
strap $z1 $z2 $bottom -1
strap -26.085 $z0 $bottom -1
strap -26.085 $z0 $top 1
strap $z3 -21.915 $bottom -1
strap $z3 -21.915 $top 1
via1 $z1 $y_d1
via1 $z2 $y_d1
via1 -25.985 76.0
hwire m2 -27.0 -25.985 76.0 0.3

# join z to the Miller capacitor's top plate
mim 30 29 0 88.0
hwire m2 $z2 -18.5 $y_d1 0.3
via2 -18.5 $y_d1
via3 -18.5 $y_d1
hwire m4 -18.5 -15.0 $y_d1 1.0

# bring out from the capacitor's bottom plate to the second stage, the load, C2n and the gn group
rect m3 -17.5 89.0 -15.8 90.0
via2 -17.1 $y_out
rect m3 -10.5 102.6 -9.5 111.2
via2 -10.0 111.0
rect m3 4.5 67.2 5.5 73.4
rect m3 15.8 80.0 18.0 81.0
via2 17.6 80.5
hwire m2 17.6 167.0 80.5 0.3
via2 167.0 80.5

# ---- tail and second-stage load ----
# One n-well on VDD: dummy, xt1, xt2, xl1, xl2, dummy.
set yp 108.0
foreach x $mirror {
    device sky130_fd_pr__pfet_01v8 10 4 $x $yp 0
}
setbox [expr {$m0 - 3.29}] [expr {$yp - 6.7}] [expr {$m5 + 3.29}] [expr {$yp + 6.7}]
sky130::nwell_draw
foreach x [list $m0 $m5] {
    rect m1 [expr {$x - 2.26}] [expr {$yp - 5.52}] [expr {$x + 2.26}] [expr {$yp - 4.9}]
    via1 [expr {$x - 2.145}] 105.0
    via1 [expr {$x + 2.145}] 105.0
}
foreach {x y} [list $m1 108.0 $m2 108.0 $m3 111.0 $m4 111.0] {
    via1 [expr {$x - 2.145}] 105.0
    via1 [expr {$x + 2.145}] $y
}
tap [expr {$m5 + 3.29}] 105.0 vert
via1 [expr {$m5 + 3.29}] 105.0
hwire m2 [expr {$m0 - 4.0}] [expr {$m5 + 3.29}] 105.0 0.3
hwire m2 [expr {$m1 + 2.145}] [expr {$m2 + 2.145}] 108.0 0.3
hwire m2 [expr {$m3 + 2.145}] -10.0 111.0 0.3
pin VDD m2 [expr {$m0 - 4.0}] 105.0
pin ts m2 [expr {($m1 + $m2) / 2.0 + 2.145}] 108.0

# join each pair's gates and label them
foreach {xa xb name} [list $m1 $m2 vbt $m3 $m4 vbo] {
    rect m1 [expr {$xa - 1.98}] [expr {$yp + 5.205}] [expr {$xb + 1.98}] [expr {$yp + 5.52}]
    via1 [expr {($xa + $xb) / 2.0}] [expr {$yp + 5.36}] 0.2 0.15
    pin $name m2 [expr {($xa + $xb) / 2.0}] [expr {$yp + 5.36}]
}

# ---- check and write ----
finish lna $banks
quit -noprompt
