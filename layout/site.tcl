# site layout

source layout/draw.tcl

# draw the upper vias
proc via3 {x y} {
    rect m3 [expr {$x - 0.25}] [expr {$y - 0.25}] [expr {$x + 0.25}] [expr {$y + 0.25}]
    rect m4 [expr {$x - 0.25}] [expr {$y - 0.25}] [expr {$x + 0.25}] [expr {$y + 0.25}]
    rect via3 [expr {$x - 0.16}] [expr {$y - 0.16}] [expr {$x + 0.16}] [expr {$y + 0.16}]
}
proc via4 {x y} {
    rect m4 [expr {$x - 0.65}] [expr {$y - 0.65}] [expr {$x + 0.65}] [expr {$y + 0.65}]
    rect m5 [expr {$x - 1.025}] [expr {$y - 1.025}] [expr {$x + 1.025}] [expr {$y + 1.025}]
    rect via4 [expr {$x - 0.59}] [expr {$y - 0.59}] [expr {$x + 0.59}] [expr {$y + 0.59}]
}

# contact a tap ring's local interconnect up to metal 1
proc tap {x y} {
    setbox [expr {$x - 0.085}] [expr {$y - 0.085}] [expr {$x + 0.085}] [expr {$y + 0.085}]
    sky130::mcon_draw
}

# diffusion strip k of a row of fingers centred at x, counted from the left
proc strip {x l nf k} {
    expr {$x + ($k - $nf / 2.0) * ($l + 0.29)}
}

# ---- floorplan ----
# The cell tiles a column at a pitch of its height, mirrored copies sharing the rails. The channel on
# the left holds 64 o and 64 en lines on met3 and met4 at 0.6 um pitch for the other sites. Every
# n-well keeps 0.64 um from the top and bottom edges, so that wells of different nets in mirrored
# neighbours stay 1.27 um apart.
load site -force
set width 124.3
set height 15.0
set channel 38.4
set shield [expr {$channel + 0.3}]

set xf 56.5
set yf 7.2
set xg 74.2
set xr 79.8
set yr 4.5
set yp 12.5
set xn 86.5
set yi 2.6
set xe [expr {$xn + 2.53}]
set ye 7.2
set xs [expr {$xe + 17.5}]
set ytop 10.48
set ybot 4.52

set yo 8.6
set yen 0.75
set yinput 1.3
set ysw 4.41
set yvss 0.25
set yvdd [expr {$height - 0.25}]

# ---- devices ----
# follower: 14 fingers of w=10 l=2, sources (even strips) and ring on o, gates contacted at the top only
place follower sky130_fd_pr__pfet_01v8 {w 10 l 2 nf 14 botc 0 viagl 100} $xf $yf

# pseudo-resistor pair sharing mid in the centre strip, in a ring on mid
place pseudo sky130_fd_pr__pfet_01v8 {w 0.42 l 4 nf 2 botc 0} $xr $yp

# reset switch, p-tap ring on VSS
place reset sky130_fd_pr__nfet_g5v0d10v5 {w 0.42 l 8 botc 0 viagr 100} $xr $yr

# inverter nfet in the substrate
place inverter_n sky130_fd_pr__nfet_01v8 {w 0.42 l 0.15 viagl 100} $xn $yi

# VDD well: inverter pfet, enable switch and the four units of the current source, top left unit xs1
place inverter_p sky130_fd_pr__pfet_01v8 {w 0.84 l 0.15 guard 0 topc 0} $xe $yi
place enable sky130_fd_pr__pfet_01v8_lvt {w 4 l 0.35 guard 0 topc 0} $xe $ye
place source_top sky130_fd_pr__pfet_01v8 {w 5 l 16 nf 2 guard 0 botc 0} $xs $ytop
place source_bottom sky130_fd_pr__pfet_01v8 {w 5 l 16 nf 2 guard 0 topc 0} $xs $ybot
set well [list [expr {$xe - 0.89}] [expr {$ybot - 3.15}] [expr {$xs + 16.86}] [expr {$ytop + 3.15}]]
setbox {*}$well
sky130::nwell_draw

# ---- rails and shield ----
# draw the half rails and the VSS shield on met3 and met4
rect m1 $channel 0 $width 0.5
rect m1 $channel [expr {$height - 0.5}] $width $height
rect m3 $channel 0 [expr {$channel + 0.6}] $height
rect m4 $channel 0 [expr {$channel + 0.6}] $height

# drop the shield to the VSS rail; its met2 reaches the edge to merge with the neighbour's
via1 $shield $yvss
via2 $shield $yvss
via3 $shield $yvss
rect m2 [expr {$shield - 0.19}] 0 [expr {$shield + 0.19}] 0.44

# fix the abutment box, so the empty channel counts in the cell
setbox 0 0 $width $height
property FIXED_BBOX [box values]

# ---- follower ----
set l 2
set nf 14

# join the gates along the top
set ygate [expr {$yf + 5.14}]
hwire m1 [expr {$xf - 15.865}] [strip $xr 4 2 0] $ygate 0.23

# drop the drains to VSS and join the sources and ring on o
for {set k 0} {$k <= $nf} {incr k} {
    set x [strip $xf $l $nf $k]
    if {$k % 2} {
        vwire m1 $x [expr {$yf - 5.18}] $yvss 0.23
    } else {
        via1 $x $yo
    }
}
via1 [expr {$xf - 16.6}] $yo

# ---- gate node ----
# take g down to the reset drain and up to the plate pin
vwire m1 $xg $ygate [expr {$yr - 0.155}] 0.3
hwire m1 $xg [strip $xr 8 1 0] [expr {$yr - 0.155}] 0.26
via1 $xg $ygate
via2 $xg $ygate
via3 $xg $ygate
via4 $xg $ygate
pin g m5 $xg $ygate

# ---- pseudo-resistor ----
# join mid: centre strip, both gates and the ring
rect m1 [expr {$xr - 0.115}] [expr {$yp - 0.39}] [expr {$xr + 0.115}] [expr {$yp + 0.465}]
rect m1 [expr {$xr - 0.2}] [expr {$yp + 0.235}] [expr {$xr + 0.2}] [expr {$yp + 0.465}]
vwire m1 $xr [expr {$yp + 0.35}] [expr {$yp + 0.865}] 0.23
tap $xr [expr {$yp + 0.865}]

# take the far strip down to the reset's ring on VSS
set xpv [strip $xr 4 2 2]
set xrr [expr {$xr + 4.815}]
vwire m1 $xpv [expr {$yp - 0.18}] [expr {$yr + 0.7}] 0.23
hwire m1 $xpv $xrr [expr {$yr + 0.7}] 0.23

# ---- reset ----
# tie the source and ring to VSS
hwire m1 [strip $xr 8 1 1] $xrr [expr {$yr - 0.155}] 0.26
vwire m1 $xrr $yr $yvss 0.23

# bring the gate to a gate_reset line through the cell
set xgr [expr {$xr + 3.0}]
via1 $xgr [expr {$yr + 0.33}]
via2 $xgr [expr {$yr + 0.33}]
rect m3 [expr {$xgr - 0.2}] 0 [expr {$xgr + 0.2}] $height
pin gate_reset m3 $xgr [expr {$height / 2}]

# ---- inverter ----
# en to both gates from below
foreach {x ypad} [list $xn [expr {$yi - 0.485}] $xe [expr {$yi - 0.56}]] {
    rect m1 [expr {$x - 0.145}] $yinput [expr {$x + 0.145}] $ypad
    via1 $x $yinput
}

# grow the nfet's unused top gate pad to the metal area rule
rect m1 [expr {$xn - 0.145}] [expr {$yi + 0.37}] [expr {$xn + 0.145}] [expr {$yi + 0.7}]

# run en in along the VSS rail, clear of the follower's gate ends
hwire m2 [expr {$channel + 0.15}] $xn $yen 0.3
vwire m2 $xn $yen $yinput 0.3
hwire m2 $xn $xe $yinput 0.3
pin en m2 [expr {$channel + 0.15}] $yen

# tie the nfet's source to its ring and the ring to VSS
set xnr [expr {$xn - 0.79}]
hwire m1 $xnr [expr {$xn - 0.22}] $yi 0.23
vwire m1 $xnr $yi $yvss 0.23

# tie the pfet's source to the well ring
set xwl [lindex $well 0]
tap $xwl [expr {$yi + 0.18}]
hwire m1 $xwl [expr {$xe - 0.22}] [expr {$yi + 0.18}] 0.23

# join enb: both drains and the enable switch's gate
via1 [expr {$xn + 0.22}] $yi
via1 [expr {$xe + 0.22}] $yi
hwire m2 [expr {$xn + 0.22}] [expr {$xe + 0.22}] $yi 0.3
rect m1 [expr {$xe + 0.105}] [expr {$yi + 0.3}] [expr {$xe + 0.335}] [expr {$ye - 2.025}]

# ---- current source and enable switch ----
# join o: follower, enable drain, xs1 drain
hwire m2 [expr {$channel + 0.15}] [strip $xs 16 2 0] $yo 0.3
pin o m2 [expr {$channel + 0.15}] $yo
via1 [expr {$xe - 0.32}] $yo
via1 [strip $xs 16 2 0] $yo

# join sw: enable source, top right unit, both bottom outer units
set xsr [strip $xs 16 2 2]
via1 [expr {$xe + 0.32}] [expr {$ye - 1.3}]
vwire m2 [expr {$xe + 0.32}] [expr {$ye - 1.3}] $ysw 0.3
hwire m2 [expr {$xe + 0.32}] $xsr $ysw 0.3
via1 [strip $xs 16 2 0] $ysw
via1 $xsr $ysw
rect m1 [expr {$xsr - 0.115}] [expr {$ybot + 2.6}] [expr {$xsr + 0.115}] [expr {$ytop - 2.6}]

# join VDD: both centre strips, up to the rail
rect m1 [expr {$xs - 0.115}] [expr {$ybot + 2.6}] [expr {$xs + 0.115}] [expr {$ytop - 2.6}]
via1 $xs [expr {$ytop + 1.8}]
vwire m2 $xs [expr {$ytop + 1.8}] $yvdd 0.3
via1 $xs $yvdd
foreach x [list [expr {$xs - 8.0}] [expr {$xs + 12.0}] [expr {$xe + 2.0}]] {
    tap $x [lindex $well 3]
    vwire m1 $x [lindex $well 3] $yvdd 0.23
}

# join vb: gate bars of both rows, to a line through the cell
set xvb [expr {$xs + 8.0}]
foreach y [list [expr {$ytop + 2.64}] [expr {$ybot - 2.64}]] {
    hwire m1 [expr {$xs - 16.125}] [expr {$xs + 16.125}] $y 0.23
    via1 $xvb $y
    via2 $xvb $y
}
rect m3 [expr {$xvb - 0.2}] 0 [expr {$xvb + 0.2}] $height
pin vb m3 $xvb [expr {$height / 2}]

# label the rails
pin VSS m1 [expr {$width - 1.0}] $yvss
pin VDD m1 [expr {$width - 1.0}] $yvdd

# ---- check and write ----
finish site
quit -noprompt
