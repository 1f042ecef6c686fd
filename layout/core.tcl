# ------------------------------------------------------------------------------
# core.tcl  drawn cells of the intwake core
# ------------------------------------------------------------------------------
# Cells are drawn from the kit's device generators and wired with explicit
# rectangles; each writes build/layout/CELL.gds. Sizes are in um.

set lay_out build/layout
file mkdir $lay_out

# ---- shared helpers ----------------------------------------------------------

# Paint LAYER over the box x1 y1 x2 y2.
proc lay_paint {layer x1 y1 x2 y2} {
    box values ${x1}um ${y1}um ${x2}um ${y2}um
    paint $layer
}

# A via1 centred on (x, y): 0.26 um via, met1 0.05 um wider east-west and met2 0.05 um
# taller north-south, so that each metal covers the cut by 0.085 um on one pair of sides.
proc lay_via1 {x y} {
    lay_paint via1 [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
    lay_paint m1   [expr {$x - 0.18}] [expr {$y - 0.13}] [expr {$x + 0.18}] [expr {$y + 0.13}]
    lay_paint m2   [expr {$x - 0.13}] [expr {$y - 0.18}] [expr {$x + 0.13}] [expr {$y + 0.18}]
}

# Horizontal bar on LAYER from x1 to x2, h high, centred on y; vertical bar w wide,
# centred on x, from y1 to y2.
proc lay_hbar {layer x1 x2 y h} {
    lay_paint $layer $x1 [expr {$y - $h / 2.0}] $x2 [expr {$y + $h / 2.0}]
}
proc lay_vbar {layer x y1 y2 w} {
    lay_paint $layer [expr {$x - $w / 2.0}] $y1 [expr {$x + $w / 2.0}] $y2
}

# A port label TEXT on LAYER over the box x1 y1 x2 y2, which is painted in the cell
# itself so that the label has its metal in the top cell (not only in a device below).
proc lay_port {text layer x1 y1 x2 y2} {
    lay_paint $layer $x1 $y1 $x2 $y2
    label $text center $layer
    port make
}

# Place the kit's generated device GEN (e.g. sky130_fd_pr__nfet_01v8_lvt) with the
# generator's parameters ARGS, its centre at (x, y). Returns the instance name.
proc lay_device {gen inst x y args} {
    set cell [magic::gencell_makecell sky130::$gen {*}$args]
    box values ${x}um ${y}um ${x}um ${y}um
    getcell $cell child 0 0 parent ${x}um ${y}um
    identify $inst
    return $inst
}

# Centres of the diffusion strips (nf + 1 of them, left to right) and of the gates (nf)
# of a generated device of gate length l centred at x. The generator puts the strips at
# a pitch of the gate length (at least 0.185 um for several fingers), rounded up to the
# 5 nm grid, plus twice the 0.145 um from gate edge to contact centre.
proc lay_pitch {l nf} {
    set le [expr {($nf > 1 && $l < 0.185) ? 0.185 : $l}]
    set he [expr {ceil($le / 2.0 / 0.005 - 1e-6) * 0.005}]
    return [expr {2.0 * ($he + 0.145)}]
}
proc lay_strips {x l nf} {
    set p [lay_pitch $l $nf]
    set xs {}
    for {set k 0} {$k <= $nf} {incr k} { lappend xs [expr {$x + ($k - $nf / 2.0) * $p}] }
    return $xs
}
proc lay_gates {x l nf} {
    set p [lay_pitch $l $nf]
    set xs {}
    for {set k 1} {$k <= $nf} {incr k} { lappend xs [expr {$x + ($k - 0.5 - $nf / 2.0) * $p}] }
    return $xs
}

# An mcon centred on (x, y) on a 0.17 um li line, with a 0.36 um met1 pad over it.
proc lay_mcon {x y} {
    lay_paint mcon [expr {$x - 0.085}] [expr {$y - 0.085}] [expr {$x + 0.085}] [expr {$y + 0.085}]
    lay_paint m1   [expr {$x - 0.18}] [expr {$y - 0.18}] [expr {$x + 0.18}] [expr {$y + 0.18}]
}

# A via2 on (x, y) and a via3 0.6 um above it, joined by a met3 pad: from a met2 line
# at y to a met4 line that ends over the upper via.
proc lay_via24 {x y} {
    lay_paint m2   [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
    lay_paint via2 [expr {$x - 0.14}] [expr {$y - 0.14}] [expr {$x + 0.14}] [expr {$y + 0.14}]
    lay_paint m3   [expr {$x - 0.35}] [expr {$y - 0.3}] [expr {$x + 0.35}] [expr {$y + 0.95}]
    set yv [expr {$y + 0.6}]
    lay_paint via3 [expr {$x - 0.16}] [expr {$yv - 0.16}] [expr {$x + 0.16}] [expr {$yv + 0.16}]
    lay_paint m4   [expr {$x - 0.2}] [expr {$yv - 0.2}] [expr {$x + 0.2}] [expr {$yv + 0.2}]
}

# A via2 on (x, y) from a met2 line into a met3 plate above it.
proc lay_via2 {x y} {
    lay_paint m2   [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
    lay_paint via2 [expr {$x - 0.14}] [expr {$y - 0.14}] [expr {$x + 0.14}] [expr {$y + 0.14}]
    lay_paint m3   [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
}

# A closed tap ring of DIFF (psd or nsd) with contacts CONT and li, 0.17 um wide about
# the centre lines x1 x2 y1 y2. As in the generator's guard rings, the contacts stop
# 0.335 um short of each corner.
proc lay_ring {diff cont x1 y1 x2 y2} {
    foreach layer [list $diff li] {
        lay_paint $layer [expr {$x1 - 0.085}] [expr {$y1 - 0.085}] [expr {$x2 + 0.085}] [expr {$y1 + 0.085}]
        lay_paint $layer [expr {$x1 - 0.085}] [expr {$y2 - 0.085}] [expr {$x2 + 0.085}] [expr {$y2 + 0.085}]
        lay_paint $layer [expr {$x1 - 0.085}] [expr {$y1 - 0.085}] [expr {$x1 + 0.085}] [expr {$y2 + 0.085}]
        lay_paint $layer [expr {$x2 - 0.085}] [expr {$y1 - 0.085}] [expr {$x2 + 0.085}] [expr {$y2 + 0.085}]
    }
    lay_paint $cont [expr {$x1 + 0.335}] [expr {$y1 - 0.085}] [expr {$x2 - 0.335}] [expr {$y1 + 0.085}]
    lay_paint $cont [expr {$x1 + 0.335}] [expr {$y2 - 0.085}] [expr {$x2 - 0.335}] [expr {$y2 + 0.085}]
    lay_paint $cont [expr {$x1 - 0.085}] [expr {$y1 + 0.335}] [expr {$x1 + 0.085}] [expr {$y2 - 0.335}]
    lay_paint $cont [expr {$x2 - 0.085}] [expr {$y1 + 0.335}] [expr {$x2 + 0.085}] [expr {$y2 - 0.335}]
}

# Start a new cell and make it the edit cell.
proc lay_begin {cell} {
    if {[cellname list exists $cell] ne 0} { cellname delete $cell }
    cellname create $cell
    load $cell
    select top cell
    units internal
    snap internal
}

# Write the cell being edited as build/layout/CELL.gds.
proc lay_write {cell} {
    global lay_out
    load $cell
    select top cell
    gds write $lay_out/$cell.gds
    puts "wrote $lay_out/$cell.gds"
}

# ---- replica -----------------------------------------------------------------
# XM1 VREP VREP VSS VSS nfet_01v8_lvt w=10 l=0.15 nf=4, drawn as six fingers of 2.5 um
# in one diffusion: a shorted dummy at each end (gate, source, drain on VSS), and the
# four fingers between them as S D S D S. The generator's guard ring is the substrate tap.
#
#   strips s0..s6 : VSS VSS VREP VSS VREP VSS VSS
#   gates  g1..g6 : VSS VREP VREP VREP VREP VSS   (odd gates contacted below, even above)
#
# VREP: the drains' met1 strips run up to a met1 bar over the upper gate contacts and
# down over the lower ones. VSS: local interconnect joins each dummy to the guard ring,
# and a met2 bar joins the middle source to the outer ones.
proc draw_replica {} {
    set w 2.5 ; set l 0.15 ; set nf 6
    lay_begin replica
    lay_device sky130_fd_pr__nfet_01v8_lvt XM1 0 0 w $w l $l nf $nf m 1 guard 1
    set s [lay_strips 0 $l $nf]
    set g [lay_gates 0 $l $nf]
    set hw [expr {$w / 2.0}]
    set gy [expr {$hw + 0.275}]             ;# gate contact centre
    # guard ring contact centre, from the generator's rules
    set p [lay_pitch $l $nf]
    set gx [expr {(($nf - 1) * $p + $p + 0.29) / 2.0 + 0.28 + 0.06 + 0.085}]

    # VREP: drains s2 s4 up to the bar over g2 g4, and down over g3 g5
    foreach k {2 4} {
        set x [lindex $s $k]
        lay_paint m1 [expr {$x - 0.115}] [expr {-$gy - 0.115}] [expr {$x + 0.115}] [expr {$gy + 0.115}]
    }
    lay_paint m1 [expr {[lindex $g 1] - 0.145}] [expr {$gy - 0.115}] [expr {[lindex $s 4] + 0.115}] [expr {$gy + 0.115}]

    # VSS: dummy gates g1 g6 onto their inner strips s1 s5 in met1
    lay_paint m1 [expr {[lindex $s 1] - 0.115}] [expr {-$gy - 0.115}] [expr {[lindex $s 1] + 0.115}] $hw
    lay_paint m1 [expr {[lindex $s 5] - 0.115}] [expr -$hw] [expr {[lindex $s 5] + 0.115}] [expr {$gy + 0.115}]
    # dummies to the guard ring in li (ring li is 0.17 wide about the contact centre)
    lay_paint li [expr {-$gx - 0.085}] [expr {-$gy - 0.085}] [expr {[lindex $s 1] + 0.085}] [expr {$hw + 0.02}]
    lay_paint li [expr {[lindex $s 5] - 0.085}] [expr {-$hw - 0.02}] [expr {$gx + 0.085}] [expr {$gy + 0.085}]
    # middle source s3 to s1 and s5 in met2
    foreach k {1 3 5} { lay_via1 [lindex $s $k] 0 }
    lay_paint m2 [expr {[lindex $s 1] - 0.13}] -0.13 [expr {[lindex $s 5] + 0.13}] 0.13

    lay_port VREP m1 [lindex $g 1] [expr {$gy - 0.1}] [lindex $s 4] [expr {$gy + 0.1}]
    lay_port VSS  m2 [lindex $s 1] -0.1 [lindex $s 5] 0.1
    lay_write replica
}

# ---- follower ----------------------------------------------------------------
# Self-biased PMOS-input OTA. Two rows: the tail pair on top, its n-well tap ring tied to
# VOUT; below it the input pair (left, n-well ring to VOUT) and the mirror (right, p-tap
# ring to VSS). The devices are drawn centred on y = 0 (input pair and mirror) and y = yt.
#
#   tail   XMT1 XMT2 pfet_01v8_lvt w=0.42 l=20, as two fingers
#          strips VOUT TAIL VOUT, gates VSS
#   pair   XMI XMF pfet_01v8_lvt w=16 l=2 nf=4 each, as ten 4 um fingers
#          strips s0..s10: TAIL TAIL X TAIL OUT TAIL OUT TAIL X TAIL TAIL
#          gates  g1..g10: TAIL IN IN OUT OUT OUT OUT IN IN TAIL   (dummies g1 g10)
#   mirror XMD XMM nfet_01v8_lvt w=8 l=2 nf=2 each, as six 4 um fingers
#          strips s0..s6: X X VSS OUT VSS X X, all gates X   (dummies g1 g6)
#
# met1: the pair's OUT gates and drains over the top (diode XMF), the IN gates' lower
# contacts in two groups, the mirror's gates and X strips over the top, the mirror's
# sources down to its ring's lower side, and VSS from the tail gates down the ring's
# right side to that lower side.
# met2: buses across both devices of the lower row at y = 1 (TAIL, pair only),
# 0 (X) and -1 (OUT), the IN bus on the pair's lower gate contacts, and TAIL from the
# tail's middle strip down to its bus.
proc draw_follower {} {
    lay_begin follower
    set w 4.0 ; set l 2.0
    # input pair at the origin
    set np 10
    lay_device sky130_fd_pr__pfet_01v8_lvt XMP 0 0 w $w l $l nf $np m 1 guard 1
    set ps [lay_strips 0 $l $np]
    set pg [lay_gates 0 $l $np]
    set pgy [expr {$w / 2.0 + 0.32}]          ;# pfet gate contact centre
    set pring_x 12.02 ; set pring_y 2.83       ;# its guard ring's contact centres
    # mirror to the right, outside the pair's n-well (edge at 12.285) by 0.49 um.
    # Without lower gate contacts the generator centres the ring, and the device sits
    # (0.275 + 0.165 - 0.13) / 2 = 0.155 um below the cell's origin: lift it by that.
    set xm 20.3 ; set nm 6
    lay_device sky130_fd_pr__nfet_01v8_lvt XMN $xm 0.155 w $w l $l nf $nm m 1 guard 1 \
        botc 0 viagb 100
    set ms [lay_strips $xm $l $nm]
    set mgy [expr {$w / 2.0 + 0.275}]         ;# nfet gate contact centre
    set mring_x [expr {$xm + 7.44}] ; set mring_b [expr {0.155 - 2.63}]
    # tail above, its middle strip over the pair's strip s9 (a TAIL source)
    set xt [lindex $ps 9] ; set yt 4.6 ; set lt 20.0
    lay_device sky130_fd_pr__pfet_01v8_lvt XMT $xt $yt w 0.42 l $lt nf 2 m 1 guard 1 viagt 100
    set ts [lay_strips $xt $lt 2]
    set tgy [expr {0.21 + 0.32}]
    set tring_x 20.86 ; set tring_y 1.04

    # one n-well for both p devices (the pair's well ends at y 3.095 and x 12.285, the
    # tail's at 1.305 below yt and 21.125 left of xt), and the pair's ring tied to the
    # tail's in li, near their left ends
    lay_paint nwell [expr {$xt - 21.125}] 3.0 12.285 3.4
    lay_vbar li [expr {1.27 - $pring_x}] $pring_y [expr {$yt - $tring_y}] 0.5

    # ---- tail: VOUT strips to the ring, gates joined below and taken to VSS
    lay_paint li [expr {$xt - $tring_x - 0.085}] [expr {$yt - 0.23}] [expr {[lindex $ts 0] + 0.085}] [expr {$yt + 0.23}]
    lay_paint li [expr {[lindex $ts 2] - 0.085}] [expr {$yt - 0.23}] [expr {$xt + $tring_x + 0.085}] [expr {$yt + 0.23}]
    lay_hbar m1 [expr {$xt - 0.2}] [expr {$xt + 0.2}] [expr {$yt - $tgy}] 0.23
    lay_vbar m1 $mring_x [expr {$mring_b - 0.115}] [expr {$yt - $tgy + 0.115}] 0.23
    lay_hbar m1 $xm $mring_x $mring_b 0.23
    # TAIL: middle strip down to the pair's TAIL bus
    lay_via1 $xt $yt
    lay_vbar m2 $xt 1.0 $yt 0.26

    # ---- pair
    # dummies g1 g10 onto the outer strips s0 s10 (TAIL) over the top
    foreach {k j} {0 0 10 9} {
        set x [lindex $ps $k]
        lay_vbar m1 $x 0 [expr {$pgy + 0.115}] 0.23
        set xg [lindex $pg $j]
        if {$k == 0} {
            lay_hbar m1 [expr {$x - 0.115}] $xg $pgy 0.23
        } else {
            lay_hbar m1 $xg [expr {$x + 0.115}] $pgy 0.23
        }
    }
    # XMF: OUT gates g4..g7 joined over the top, with its drains s4 s6
    lay_hbar m1 [expr {[lindex $pg 3] - 0.98}] [expr {[lindex $pg 6] + 0.98}] $pgy 0.23
    foreach k {4 6} { lay_vbar m1 [lindex $ps $k] 0 [expr {$pgy + 0.115}] 0.23 }
    # XMI: IN gates g2 g3 and g8 g9 joined below, and the two groups in met2
    lay_hbar m1 [expr {[lindex $pg 1] - 0.98}] [expr {[lindex $pg 2] + 0.98}] -$pgy 0.23
    lay_hbar m1 [expr {[lindex $pg 7] - 0.98}] [expr {[lindex $pg 8] + 0.98}] -$pgy 0.23
    foreach j {1 8} { lay_via1 [lindex $pg $j] -$pgy }
    lay_hbar m2 [lindex $pg 1] [lindex $pg 8] -$pgy 0.3

    # ---- mirror: all gates and the X strips joined over the top, sources to the ring
    lay_hbar m1 [expr {[lindex $ms 0] - 0.115}] [expr {[lindex $ms end] + 0.115}] $mgy 0.23
    foreach k {0 1 5 6} { lay_vbar m1 [lindex $ms $k] 0 [expr {$mgy + 0.115}] 0.23 }
    foreach k {2 4} { lay_vbar m1 [lindex $ms $k] $mring_b 0 0.23 }

    # ---- buses in met2 across the lower row
    foreach k {0 1 3 5 7 9 10} { lay_via1 [lindex $ps $k] 1.0 }
    lay_hbar m2 [lindex $ps 0] [lindex $ps 10] 1.0 0.3
    foreach k {2 8} { lay_via1 [lindex $ps $k] 0 }
    foreach k {1 5} { lay_via1 [lindex $ms $k] 0 }
    lay_hbar m2 [lindex $ps 2] [lindex $ms 5] 0 0.3
    foreach k {4 6} { lay_via1 [lindex $ps $k] -1.0 }
    lay_via1 [lindex $ms 3] -1.0
    lay_hbar m2 [lindex $ps 4] [lindex $ms 3] -1.0 0.3

    # ---- ports
    set yv [expr {$yt + $tring_y}]
    lay_port VOUT m1 [expr {$xt - 1.0}] [expr {$yv - 0.1}] [expr {$xt + 1.0}] [expr {$yv + 0.1}]
    lay_port IN   m2 [expr {[lindex $pg 1] + 1.0}] [expr {-$pgy - 0.1}] [expr {[lindex $pg 1] + 3.0}] [expr {-$pgy + 0.1}]
    lay_port OUT  m2 [expr {[lindex $ps 6] + 0.5}] -1.1 [expr {[lindex $ps 6] + 2.0}] -0.9
    lay_port VSS  m1 [expr {$mring_x - 0.1}] 3.0 [expr {$mring_x + 0.1}] 3.3
    lay_write follower
}

# ---- rectifier ---------------------------------------------------------------
# Three-stage Dickson rectifier. Lower row, west to east: the gate filter resistor
# XRG, stage 1 (XMS1, XMD1) inside a p+ ring on VSS and an n-well ring on VOUT, and the
# deep n-well on VOUT holding XMS2 XMD2 XMS3 XMD3, each in its own p-well. The six MIM
# capacitors sit in one row above, bottom plates on VSS (CG CS1 CS2) and RF (C1 C2 C3)
# merged in met3, each top plate brought down in met4 to its net's met2 bus.
#
#   XMS1   nfet_01v8_lvt w=15 l=0.15 nf=6, as eight 2.5 um fingers like the replica
#          strips s0..s8: VSS VSS P1 VSS P1 VSS P1 VSS VSS
#          gates  g1..g8: VSS G1 G1 G1 G1 G1 G1 VSS   (dummies g1 g8)
#   diodes nfet_01v8_lvt w=8 l=0.35 nf=2, as two 4 um fingers, cathode in the middle
#
# met2 buses across the lower row: P1 at y = -0.6, S1 1.2, P2 -1.2, S2 0.6, P3 -1.8 and
# VOUT 0. G1 leaves XMS1 to the west at y = 0, away from the RF plates in the east.
proc draw_rect {} {
    lay_begin rect

    # ---- placement
    set yc 15.53                              ;# capacitor row, bottom plates from 7.5
    set pitch 18.5
    set caps {XCG XCS1 XCS2 XC1 XC2 XC3}
    set cx0 -10.0
    # 1 um more between the VSS and RF plates, which must keep 1.34 um from each
    # other's MIM layer
    set k 0
    foreach name $caps {
        set cx($name) [expr {$cx0 + $k * $pitch + ($k > 2 ? 1.0 : 0.0)}]
        lay_device sky130_fd_pr__cap_mim_m3_1 $name $cx($name) $yc w 15.66 l 15.66
        incr k
    }
    set xr -7.5 ; set yr 4.3
    lay_device sky130_fd_pr__res_xhigh_po_0p35 XRG $xr $yr w 0.35 l 6.7 m 1 guard 1
    lay_device sky130_fd_pr__nfet_01v8_lvt XMS1 0 0 w 2.5 l 0.15 nf 8 m 1 guard 1
    # XMD1 is raised so that its guard ring ends level with XMS1's on the south, where
    # the rings are kept tight for the replica outside them
    set xd1 4.5 ; set yd1 0.75
    lay_device sky130_fd_pr__nfet_01v8_lvt XMD1 $xd1 $yd1 w 4 l 0.35 nf 2 m 1 guard 1
    set diodes {XMS2 XMD2 XMS3 XMD3}
    set k 0
    foreach name $diodes {
        set xd($name) [expr {17.3 + 5.0 * $k}]
        lay_device sky130_fd_pr__nfet_01v8_lvt $name $xd($name) 0 w 4 l 0.35 nf 2 m 1 guard 1
        incr k
    }

    # ---- capacitor bottom plates: gaps between like plates filled in met3
    foreach {a b} {XCG XCS1 XCS1 XCS2 XC1 XC2 XC2 XC3} {
        lay_paint m3 [expr {$cx($a) + 8.7}] [expr {$yc - 8.03}] [expr {$cx($b) - 8.7}] [expr {$yc + 8.03}]
    }

    # ---- stage 1: rings
    # p+ ring on VSS, then the n-well ring on VOUT, both closed
    lay_ring psd psc -3.4 -2.6 6.6 4.1
    lay_ring nsd nsc -4.8 -3.27 8.0 4.77
    lay_paint nwell -5.3 -3.69 8.5 -2.85
    lay_paint nwell -5.3 4.35 8.5 5.19
    lay_paint nwell -5.3 -3.69 -4.3 5.19
    lay_paint nwell 7.5 -3.69 8.5 5.19
    # the devices' own guard rings strapped to the p+ ring in li
    lay_paint li -0.15 1.95 0.15 4.1
    lay_paint li [expr {$xd1 - 0.15}] [expr {$yd1 + 2.7}] [expr {$xd1 + 0.15}] 4.1

    # ---- XMS1
    set w 2.5 ; set l 0.15 ; set nf 8
    set s [lay_strips 0 $l $nf]
    set g [lay_gates 0 $l $nf]
    set hw [expr {$w / 2.0}]
    set gy [expr {$hw + 0.275}]
    set p [lay_pitch $l $nf]
    set gx [expr {(($nf - 1) * $p + $p + 0.29) / 2.0 + 0.28 + 0.06 + 0.085}]
    # dummies: gates g1 g8 onto strips s1 s7 in met1, and to the guard ring in li
    lay_paint m1 [expr {[lindex $s 1] - 0.115}] [expr {-$gy - 0.115}] [expr {[lindex $s 1] + 0.115}] $hw
    lay_paint m1 [expr {[lindex $s 7] - 0.115}] [expr -$hw] [expr {[lindex $s 7] + 0.115}] [expr {$gy + 0.115}]
    lay_paint li [expr {-$gx - 0.085}] [expr {-$gy - 0.085}] [expr {[lindex $s 1] + 0.085}] [expr {$hw + 0.02}]
    lay_paint li [expr {[lindex $s 7] - 0.085}] [expr {-$hw - 0.02}] [expr {$gx + 0.085}] [expr {$gy + 0.085}]
    # VSS: sources s3 s5 to s1 s7
    foreach k {1 3 5 7} { lay_via1 [lindex $s $k] 0.6 }
    lay_hbar m2 [expr {[lindex $s 1] - 0.13}] [expr {[lindex $s 7] + 0.13}] 0.6 0.3
    # P1: drains s2 s4 s6
    foreach k {2 4 6} { lay_via1 [lindex $s $k] -0.6 }
    # G1: upper contacts of g2 g4 g6 and lower ones of g3 g5 g7, joined in met2 on the west
    set xg -2.3
    foreach j {1 3 5} { lay_via1 [lindex $g $j] $gy }
    foreach j {2 4 6} { lay_via1 [lindex $g $j] -$gy }
    lay_hbar m2 [expr {$xg - 0.13}] [expr {[lindex $g 5] + 0.13}] $gy 0.36
    lay_hbar m2 [expr {$xg - 0.13}] [expr {[lindex $g 6] + 0.13}] -$gy 0.36
    lay_vbar m2 $xg [expr {-$gy - 0.18}] [expr {$gy + 0.18}] 0.26

    # ---- XMD1: gates onto the middle strip (P1), outer strips on S1
    set ds [lay_strips $xd1 0.35 2]
    set dg [lay_gates $xd1 0.35 2]
    foreach y {-2.275 2.275} {
        lay_hbar m1 [expr {[lindex $dg 0] - 0.155}] [expr {[lindex $dg 1] + 0.155}] [expr {$yd1 + $y}] 0.23
    }
    lay_vbar m1 $xd1 [expr {$yd1 - 2.39}] [expr {$yd1 + 2.39}] 0.23
    lay_via1 $xd1 -0.6
    foreach k {0 2} { lay_via1 [lindex $ds $k] 1.2 }

    # ---- deep n-well: outer n-well with its VOUT ring, one p-well hole per diode
    set dx1 14.0 ; set dx2 35.6 ; set dy 4.9
    lay_paint dnwell $dx1 -$dy $dx2 $dy
    lay_paint nwell [expr {$dx1 - 0.4}] [expr {-$dy - 0.4}] [expr {$dx2 + 0.4}] [expr {$dy + 0.4}]
    foreach name $diodes {
        box values [expr {$xd($name) - 1.8}]um -3.4um [expr {$xd($name) + 1.8}]um 3.4um
        erase nwell
    }
    lay_ring nsd nsc [expr {$dx1 + 0.5}] [expr {-$dy + 0.5}] [expr {$dx2 - 0.5}] [expr {$dy - 0.5}]

    # each diode: gate, outer strips and p-well tap on the anode, cathode in the middle
    foreach name $diodes {
        set x $xd($name)
        set ds [lay_strips $x 0.35 2]
        set dg [lay_gates $x 0.35 2]
        lay_paint li [expr {$x - 1.295}] -1.8 [expr {[lindex $ds 0] + 0.085}] 1.8
        lay_paint li [expr {[lindex $ds 2] - 0.085}] -1.8 [expr {$x + 1.295}] 1.8
        lay_hbar m1 [expr {[lindex $ds 0] - 0.115}] [expr {[lindex $dg 1] + 0.155}] -2.275 0.23
        lay_hbar m1 [expr {[lindex $dg 0] - 0.155}] [expr {[lindex $ds 2] + 0.115}] 2.275 0.23
        lay_vbar m1 [lindex $ds 0] -2.39 0 0.23
        lay_vbar m1 [lindex $ds 2] 0 2.39 0.23
        set anode($name) [lindex $ds 0]
    }
    foreach {name ya yk} {XMS2 1.2 -1.2  XMD2 -1.2 0.6  XMS3 0.6 -1.8  XMD3 -1.8 0} {
        lay_via1 $anode($name) $ya
        lay_via1 $xd($name) $yk
    }

    # ---- met2 buses and the top plates brought down in met4
    # net, y, first and last via, x of the met4 line from the top plate
    set ytop [expr {$yc - 7.635 + 0.4}]
    foreach {net y x1 x2 xl} [list \
            P1 -0.6 [lindex $s 2]           $xd1           40.0 \
            S1  1.2 [expr {$xd1 - 0.64}]    $anode(XMS2)   10.0 \
            P2 -1.2 $xd(XMS2)               $anode(XMD2)   58.0 \
            S2  0.6 $xd(XMD2)               $anode(XMS3)   24.5 \
            P3 -1.8 $xd(XMS3)               $anode(XMD3)   78.0] {
        lay_hbar m2 [expr {$x1 - 0.13}] [expr {max($x2 + 0.13, $xl + 0.2)}] $y 0.3
        lay_via24 $xl $y
        lay_vbar m4 $xl [expr {$y + 0.4}] $ytop 0.8
    }

    # VOUT: cathode of XMD3 to the deep n-well's ring and to the stage-1 n-well ring
    lay_hbar m2 7.87 [expr {$xd(XMD3) + 0.13}] 0 0.3
    foreach x [list 8.0 [expr {$dx1 + 0.5}]] {
        lay_mcon $x 0
        lay_via1 $x 0
    }

    # ---- G1: XMS1 to XRG and the top plate of XCG
    set xcg -12.0
    lay_hbar m2 [expr {$xcg - 0.2}] $xg 0 0.3
    lay_via1 $xr 0
    lay_via24 $xcg 0
    lay_vbar m4 $xcg 0.4 $ytop 0.8

    # ---- VSS: the p+ ring and XRG's guard ring to the bottom plate of XCG, beside its
    # MIM layer
    set xv -2.5
    set yg [expr {$yr + 5.995}]
    lay_mcon $xv 4.1
    lay_via1 $xv 4.1
    lay_mcon $xr $yg
    lay_via1 $xr $yg
    lay_vbar m2 $xv 3.9 [expr {$yg + 0.15}] 0.3
    lay_hbar m2 $xr $xv $yg 0.3
    lay_via2 $xv $yg

    # ---- ports
    set yb [expr {$yr + 4.3}]
    lay_port VB   m1 [expr {$xr - 0.1}] [expr {$yb - 0.3}] [expr {$xr + 0.1}] [expr {$yb + 0.3}]
    lay_port RF   m3 [expr {$cx(XC1) + 7.4}] [expr {$yc - 1.0}] [expr {$cx(XC1) + 8.0}] [expr {$yc + 1.0}]
    lay_port VSS  m3 [expr {$cx(XCS1) + 7.4}] [expr {$yc - 1.0}] [expr {$cx(XCS1) + 8.0}] [expr {$yc + 1.0}]
    lay_port VOUT m2 10.5 -0.1 12.5 0.1
    lay_write rect
}

draw_replica
draw_follower
draw_rect
quit -noprompt
