# part_negres.tcl -- Magic procs that draw sqn_negres (spice/sqn_negres.spice): the cross-coupled
# pair in binary sections 1:2:4:8 on their own tail units, the reference diode halves, the dummies
# and the four code gates. Source it under the sky130A magicrc and call sqn_draw_negres.
#
# How the parts join (layout/sqn_core.tcl): the cell lies at y <= 0 with its top edge at y = 0;
# the tank's axis is x = 0; tp and tn reach the top edge on metal5 straps at x in [-14,-10] and
# [10,14]; every other port sits on metal1..metal4 at the left or bottom edge; a ptap ring (vss)
# goes round.
#
# Floor plan, top to bottom:
#   ring | tank tracks B, A (metal3) | pair row | ptap | s3..s0, gs3..gs0 (metal3) |
#   switch row | mirror row (with R and dummies) | ptap | code gates | en bus | ring
# Units: um. Unit cells are drawn once and placed as copies in the order of the schematic's header.

# ---- sizes (the ladder: one edit here and a rebuild) ------------------------------------------
set nr(pair_w)   2.0   ;# pair finger width (W = 4 a device = 2 fingers)
set nr(pair_l)   0.15
set nr(pair_nf)  4     ;# strips s tp s tn s: m1 = fingers 0,1 (drain tp), m2 = fingers 2,3
set nr(sw_w)     2.0   ;# switch finger width (W = 4, 2 fingers, drain s shared in the middle)
set nr(sw_l)     0.15
set nr(mt_w)     2.5   ;# the tail row's one finger: 2.5 um x 1 um (mirror, reference, dummies)
set nr(mt_l)     1.0
set nr(mt_nf)    4     ;# mirror W = 10
set nr(g_w)      1.0   ;# code gate devices (the inverter's PMOS is 2 x g_w)
set nr(g_l)      0.15

# ---- placement -------------------------------------------------------------------------------
set nr(pair_row) {_ 3 2 3 1 3 2 3 0 3 2 3 1 3 2 3 _}
set nr(tail_row) {_ R 3 2 3 1 3 2 3 0 3 2 3 1 3 2 3 R _}
set nr(pair_pitch) 3.4  ;# pair unit to pair unit
set nr(tail_pitch) 6.2  ;# tail unit slot: ~0.75 um between mirror diffusions
set nr(fing_pitch) 2.3  ;# R and dummy slot: the same ~0.75 um gap as between the tail units
set nr(gate_pitch) 4.4  ;# code gate cells abut (wells and rails merge)
set nr(ring_w)   0.6    ;# ptap ring width
set nr(trk_w)    0.5    ;# metal3 track width
set nr(trk_p)    0.8    ;# metal3 track pitch
# rows (y of the device centres)
set nr(y_p)  -5.0                        ;# pair row
set nr(y_A)  [expr {$nr(y_p) + 2.4}]     ;# tank track A (nearer the devices)
set nr(y_B)  [expr {$nr(y_p) + 3.4}]     ;# tank track B
set nr(y_tp) [expr {$nr(y_p) - 2.85}]    ;# ptap under the pair row
set nr(y_s3) [expr {$nr(y_p) - 4.0}]     ;# s3 s2 s1 s0 gs3 gs2 gs1 gs0 downwards, trk_p apart
set nr(y_sw) [expr {$nr(y_p) - 11.8}]    ;# switch row
set nr(y_m)  [expr {$nr(y_sw) - 3.6}]    ;# mirror row
set nr(y_tm) [expr {$nr(y_m) - 2.0}]     ;# ptap under the mirror row
set nr(y_q)  [expr {$nr(y_m) - 8.5}]     ;# code gates (NMOS row centre)
set nr(y_en) [expr {$nr(y_q) - 2.0}]     ;# en bus (metal2)
set nr(y_bot) [expr {$nr(y_q) - 3.0}]    ;# bottom edge
set nr(strap) {10.0 14.0}                ;# metal5 tank straps, |x| range (the core joins the parts there)

# ---- drawing helpers ---------------------------------------------------------------------------
proc nr_box {x1 y1 x2 y2} {
    box values [format %.3fum $x1] [format %.3fum $y1] [format %.3fum $x2] [format %.3fum $y2]
}
proc nr_rect {x1 y1 x2 y2 args} {
    nr_box $x1 $y1 $x2 $y2
    foreach l $args {paint $l}
}
# a via centred at (x, y), drawn with the kit's via procs (metal surrounds as the kit wants)
proc nr_via {n x y} {
    set h [dict get {1 0.13 2 0.14 3 0.16 4 0.59} $n]
    nr_box [expr {$x-$h}] [expr {$y-$h}] [expr {$x+$h}] [expr {$y+$h}]
    sky130::via${n}_draw
}
# kit MOS generator: the generator draws at the origin of the cell being edited, so each device
# gets its own cell (as gencell would) drawn once, and is placed with its origin at (x, y)
proc nr_mos {type x y pars} {
    set p [sky130::sky130_fd_pr__${type}_defaults]
    dict set p guard 0
    foreach {k v} $pars {dict set p $k $v}
    set name sqn_negres_d_[string index $type 0]
    foreach k {w l nf topc botc} {append name _[string map {. p} [dict get $p $k]]}
    if {[lsearch [cellname list allcells] $name] < 0} {
        load $name -silent
        box values 0 0 0 0
        sky130::sky130_fd_pr__${type}_draw $p
        load $::nr(cur)
    }
    nr_place $name $x $y
}
# substrate or well tap bar: diffusion, contacts, li and metal1 over the whole bar
proc nr_tap {kind x1 y1 x2 y2} {
    set d [expr {$kind eq "p" ? "psd" : "nsd"}]
    set c [expr {$kind eq "p" ? "psc" : "nsc"}]
    nr_rect $x1 $y1 $x2 $y2 $d li m1
    nr_rect [expr {$x1+0.12}] [expr {$y1+0.12}] [expr {$x2-0.12}] [expr {$y2-0.12}] $c
    nr_rect [expr {$x1+0.12}] [expr {$y1+0.12}] [expr {$x2-0.12}] [expr {$y2-0.12}] mcon
}
# strip centres of an nf-finger device from the generator (pitch: the gate, or its 0.185 um
# minimum for stretching, plus 2 x 0.145 to the contact centres; on the 5 nm grid)
proc nr_strips {nf l} {
    if {$nf == 1} {set pitch [expr {$l + 0.29}]} else {
        set pitch [expr {($l < 0.185 ? 0.19 : $l) + 0.29}]
    }
    set xs {}
    for {set j 0} {$j <= $nf} {incr j} {lappend xs [expr {($j - $nf/2.0) * $pitch}]}
    return $xs
}
proc nr_edit {cell} {
    set ::nr(cur) $cell
    load $cell -silent
}
proc nr_place {cell x y} {
    nr_box $x $y $x $y
    getcell $cell child 0 0 parent [format %.3fum $x] [format %.3fum $y]
}

# ---- unit cell: one cross-coupled pair ---------------------------------------------------------
# One diffusion, strips s|tp|s|tn|s: fingers 0,1 (gate tn) drain into tp, fingers 2,3 (gate tp)
# into tn; the cell is mirror-symmetric about its centre with tp and tn exchanged. The generator
# contacts fingers alternately top and bottom (L < 0.26); poly bars join each device's two
# fingers at both ends. Pins (metal2 pads): gates at (-1.4|+1.4, hw+0.275), drains at
# (-|+0.48, 0.6), the source bar under the device.
proc nr_cell_pair {} {
    global nr
    nr_edit sqn_negres_pair
    set w $nr(pair_w); set l $nr(pair_l); set hw [expr {$w/2.0}]
    nr_mos nfet_01v8 0 0 [list w $w l $l nf $nr(pair_nf)]
    set xs [nr_strips $nr(pair_nf) $l]
    set hl [expr {$l/2.0}]
    # finger centres between strips; even fingers are contacted below, odd above
    foreach k {0 2} {
        set ga [expr {([lindex $xs $k] + [lindex $xs [expr {$k+1}]])/2.0}]
        set gb [expr {([lindex $xs [expr {$k+1}]] + [lindex $xs [expr {$k+2}]])/2.0}]
        nr_rect [expr {$ga-$hl}] [expr {$hw+0.11}] $gb [expr {$hw+0.44}] poly
        nr_rect $ga [expr {-$hw-0.44}] [expr {$gb+$hl}] [expr {-$hw-0.11}] poly
    }
    # bottom pads carry no wire: widen their metal1 to the minimum area
    foreach k {0 2} {
        set ga [expr {([lindex $xs $k] + [lindex $xs [expr {$k+1}]])/2.0}]
        nr_rect [expr {$ga-0.2}] [expr {-$hw-0.39}] [expr {$ga+0.2}] [expr {-$hw-0.16}] m1
    }
    # gate lines (metal1 over the top pads) out to the gate pins at +-1.4
    nr_rect -1.58 [expr {$hw+0.145}] -0.095 [expr {$hw+0.405}] m1
    nr_rect 0.095 [expr {$hw+0.145}] 1.58 [expr {$hw+0.405}] m1
    foreach x {-1.4 1.4} {nr_via 1 $x [expr {$hw+0.275}]}
    # drains tp, tn: via up
    foreach j {1 3} {nr_via 1 [lindex $xs $j] 0.6}
    # sources: via down to the source bar
    foreach j {0 2 4} {
        set x [lindex $xs $j]
        nr_via 1 $x -0.6
        nr_rect [expr {$x-0.13}] [expr {-$hw-0.8}] [expr {$x+0.13}] -0.6 m2
    }
    nr_rect -1.53 [expr {-$hw-0.95}] 1.53 [expr {-$hw-0.65}] m2
}

# ---- unit cell: one tail unit (switch above its mirror device) ----------------------------------
# origin = switch centre; the mirror sits dy_m below. Switch strips x|s|x (s shared in the
# middle), mirror strips vss|x|vss|x|vss; x joins on a metal2 bar between them. Mirror gates are
# contacted on top only: their pads line up into the vbn line drawn by the row.
proc nr_cell_tail {} {
    global nr
    nr_edit sqn_negres_tail
    set w $nr(sw_w); set l $nr(sw_l); set hw [expr {$w/2.0}]; set hl [expr {$l/2.0}]
    set ym [expr {$nr(y_m) - $nr(y_sw)}]
    nr_mos nfet_01v8 0 0 [list w $w l $l nf 2]
    set xs [nr_strips 2 $l]
    set ga [expr {([lindex $xs 0] + [lindex $xs 1])/2.0}]
    set gb [expr {([lindex $xs 1] + [lindex $xs 2])/2.0}]
    nr_rect [expr {$ga-$hl}] [expr {$hw+0.11}] $gb [expr {$hw+0.44}] poly
    nr_rect $ga [expr {-$hw-0.44}] [expr {$gb+$hl}] [expr {-$hw-0.11}] poly
    nr_rect [expr {$ga-0.2}] [expr {-$hw-0.39}] [expr {$ga+0.2}] [expr {-$hw-0.16}] m1
    # gate line to the gs pin at (1.0, hw+0.275); s pin at (0, 0.6)
    nr_rect 0.095 [expr {$hw+0.145}] 1.18 [expr {$hw+0.405}] m1
    nr_via 1 1.0 [expr {$hw+0.275}]
    nr_via 1 0 0.6
    # mirror: generator with top contacts only (its diffusion centre is 0.155 below the box point)
    set mw $nr(mt_w); set mhw [expr {$mw/2.0}]
    nr_mos nfet_01v8 0 [expr {$ym+0.155}] [list w $mw l $nr(mt_l) nf $nr(mt_nf) botc 0]
    set ms [nr_strips $nr(mt_nf) $nr(mt_l)]
    # x: switch outer strips and mirror drains onto the bar
    set yb [expr {$ym + 2.05}]
    foreach j {0 2} {
        set x [lindex $xs $j]
        nr_via 1 $x -0.6
        nr_rect [expr {$x-0.13}] $yb [expr {$x+0.13}] -0.6 m2
    }
    foreach j {1 3} {
        set x [lindex $ms $j]
        nr_via 1 $x [expr {$ym+0.7}]
        nr_rect [expr {$x-0.13}] [expr {$ym+0.7}] [expr {$x+0.13}] $yb m2
    }
    nr_rect [expr {[lindex $ms 1]-0.13}] [expr {$yb-0.15}] [expr {[lindex $ms 3]+0.13}] [expr {$yb+0.15}] m2
    # mirror sources straight down to the ptap bar under the row
    foreach j {0 2 4} {
        set x [lindex $ms $j]
        nr_rect [expr {$x-0.115}] [expr {$ym-$mhw-0.9}] [expr {$x+0.115}] [expr {$ym-$mhw}] m1
    }
}

# ---- unit cell: one 2.5 x 1 finger (reference half or dummy), top contact only --------------------
proc nr_cell_fing {} {
    global nr
    nr_edit sqn_negres_fing
    nr_mos nfet_01v8 0 0.155 [list w $nr(mt_w) l $nr(mt_l) nf 1 botc 0]
}

# ---- unit cell: code gate gsw = q AND en (NAND2 + inverter), columns en | q | nq --------------
# NMOS row at y = 0 (gates contacted on top), PMOS row above (contacted below), gate lines run
# between the rows. Pins: en, q on metal3 at (0, 1.2) and (c1-0.5, 1.2); gsw on metal4 at
# (c2+0.44, 4.0); vss ptap and vdd ntap bars span the cell so that abutted cells share them.
proc nr_cell_qgate {} {
    global nr
    nr_edit sqn_negres_qgate
    set w $nr(g_w); set l $nr(g_l); set hw [expr {$w/2.0}]
    set c0 0.0; set c1 1.4; set c2 2.8
    set xl -0.7; set xr [expr {$xl + $nr(gate_pitch)}]
    set yb 2.0                      ;# PMOS diffusion bottom
    foreach c [list $c0 $c1 $c2] {
        nr_mos nfet_01v8 $c 0.155 [list w $w l $l nf 1 botc 0]
    }
    foreach c [list $c0 $c1] {
        nr_mos pfet_01v8 $c [expr {$yb+$hw-0.18}] [list w $w l $l nf 1 topc 0]
    }
    nr_mos pfet_01v8 $c2 [expr {$yb+$w-0.18}] [list w [expr {2*$w}] l $l nf 1 topc 0]
    set s [expr {$l/2.0 + 0.145}]   ;# strip offset of a one-finger device
    # gate lines between the rows
    foreach c [list $c0 $c1 $c2] {
        nr_rect [expr {$c-0.145}] [expr {$hw+0.16}] [expr {$c+0.145}] [expr {$yb-0.205}] m1
    }
    # rails: vss ptap under the NMOS row, vdd ntap in the well over the PMOS row
    nr_tap p $xl -1.3 $xr -0.8
    set ytop [expr {$yb + 2*$w}]
    nr_tap n $xl [expr {$ytop+0.5}] $xr [expr {$ytop+1.0}]
    nr_rect [expr {$xl-0.2}] 1.3 [expr {$xr+0.2}] [expr {$ytop+1.2}] nwell
    # sources to the rails: N en and N inverter to vss, P en, P q and P inverter to vdd
    foreach x [list [expr {$c0-$s}] [expr {$c2-$s}]] {
        nr_rect [expr {$x-0.115}] -0.9 [expr {$x+0.115}] [expr {-$hw+0.1}] m1
    }
    foreach {x top} [list [expr {$c0-$s}] [expr {$yb+$w}] [expr {$c1+$s}] [expr {$yb+$w}] \
                         [expr {$c2-$s}] [expr {$yb+2*$w}]] {
        nr_rect [expr {$x-0.115}] [expr {$top-0.1}] [expr {$x+0.115}] [expr {$ytop+0.6}] m1
    }
    # m: N en drain to N q source
    nr_rect [expr {$c0+$s-0.115}] -0.13 [expr {$c1-$s+0.115}] 0.13 m1
    # nq: P en / P q drains (metal1 bar), N q drain and the inverter's gate line (metal2)
    set yp [expr {$yb+$hw}]
    nr_rect [expr {$c0+$s-0.115}] [expr {$yp-0.13}] [expr {$c1-$s+0.115}] [expr {$yp+0.13}] m1
    nr_via 1 [expr {$c1-$s}] $yp
    nr_via 1 [expr {$c1+$s}] 0
    nr_via 1 $c2 1.2
    nr_rect [expr {$c1-$s-0.13}] [expr {$yp-0.13}] [expr {$c1+$s+0.13}] [expr {$yp+0.13}] m2
    nr_rect [expr {$c1+$s-0.13}] 0 [expr {$c1+$s+0.13}] $yp m2
    nr_rect [expr {$c1+$s-0.13}] 1.07 $c2 1.33 m2
    # gsw: inverter drains (metal2) up to the via stack for the gs line
    set xg [expr {$c2+0.44}]
    nr_via 1 [expr {$c2+$s}] 0
    nr_via 1 [expr {$c2+$s}] [expr {$yb+$w}]
    nr_rect [expr {$xg-0.14}] -0.13 [expr {$xg+0.14}] 4.0 m2
    nr_via 2 $xg 4.0
    nr_via 3 $xg 4.0
    nr_rect [expr {$xg-0.25}] 3.75 [expr {$xg+0.25}] 4.25 m3
    # inputs: en from its gate line, q from a stub left of its gate line; via up to metal3
    nr_rect [expr {$c1-0.63}] 1.07 $c1 1.33 m1
    foreach x [list $c0 [expr {$c1-0.5}]] {
        nr_via 1 $x 1.2
        nr_via 2 $x 1.2
    }
}

# ---- the cell --------------------------------------------------------------------------------
# x of each slot of a row whose slots have the given widths, centred on x = 0
proc nr_row_x {widths} {
    set tot 0.0
    foreach wd $widths {set tot [expr {$tot + $wd}]}
    set x [expr {-$tot/2.0}]; set xs {}
    foreach wd $widths {lappend xs [expr {$x + $wd/2.0}]; set x [expr {$x + $wd}]}
    return $xs
}
proc nr_m2v {x y1 y2} {nr_rect [expr {$x-0.13}] [expr {min($y1,$y2)}] [expr {$x+0.13}] [expr {max($y1,$y2)}] m2}

proc sqn_draw_negres {} {
    global nr
    nr_cell_pair
    nr_cell_tail
    nr_cell_fing
    nr_cell_qgate
    nr_edit sqn_negres
    set hp [expr {$nr(pair_w)/2.0}]
    set hs [expr {$nr(sw_w)/2.0}]
    set hm [expr {$nr(mt_w)/2.0}]
    for {set k 3} {$k >= 0} {incr k -1} {
        set ys($k)  [expr {$nr(y_s3) - (3-$k)*$nr(trk_p)}]
        set ygs($k) [expr {$nr(y_s3) - (7-$k)*$nr(trk_p)}]
        set sx($k) {}; set gx($k) {}
    }

    # tail row: slots in the written order
    set wd {}
    foreach t $nr(tail_row) {lappend wd [expr {[string is digit $t] ? $nr(tail_pitch) : $nr(fing_pitch)}]}
    set txs [nr_row_x $wd]
    set xmin [expr {[lindex $txs 0] - $nr(fing_pitch)/2.0 - 1.0 - $nr(ring_w)}]
    set xmax [expr {-$xmin}]
    # the ring's ptap sits 0.125 inside the edge, so that its p+ implant (0.125 round the tap)
    # ends on the cell's edge and nothing lies above y = 0
    set ri 0.125
    set rx0 [expr {$xmin+$ri}]; set rx1 [expr {$xmax-$ri}]
    set ry0 [expr {$nr(y_bot)+$ri}]; set ry1 [expr {-$ri}]
    set tvx {}                                  ;# x of the switch s pins (for the pair drops)
    foreach t $nr(tail_row) x $txs {
        if {[string is digit $t]} {
            nr_place sqn_negres_tail $x $nr(y_sw)
            lappend tvx [list $x $t]
            # s up to its track, gs up to its track
            nr_m2v $x [expr {$nr(y_sw)+0.6}] $ys($t)
            nr_via 2 $x $ys($t)
            nr_m2v [expr {$x+1.0}] [expr {$nr(y_sw)+$hs+0.275}] $ygs($t)
            nr_via 2 [expr {$x+1.0}] $ygs($t)
            lappend sx($t) $x; lappend gx($t) [expr {$x+1.0}]
        } else {
            nr_place sqn_negres_fing $x $nr(y_m)
            set si [expr {$x < 0 ? -1 : 1}]
            set xin  [expr {$x - $si*0.645}]    ;# strip towards the row centre
            set xout [expr {$x + $si*0.645}]
            set ybot [expr {$nr(y_m)-$hm-0.9}]
            nr_rect [expr {$xout-0.115}] $ybot [expr {$xout+0.115}] [expr {$nr(y_m)-$hm}] m1
            if {$t eq "R"} {
                # reference half: drain (inner strip) up into the vbn line, source down to vss
                nr_rect [expr {$xin-0.115}] [expr {$nr(y_m)+$hm}] [expr {$xin+0.115}] [expr {$nr(y_m)+$hm+0.3}] m1
                lappend rx $x
            } else {
                # dummy: all to vss; gate pad out to the ring
                nr_rect [expr {$xin-0.115}] $ybot [expr {$xin+0.115}] [expr {$nr(y_m)-$hm}] m1
                set xe [expr {$si < 0 ? $rx0 : $rx1}]
                nr_rect [expr {min($x,$xe)}] [expr {$nr(y_m)+$hm+0.16}] [expr {max($x,$xe)}] [expr {$nr(y_m)+$hm+0.39}] m1
            }
        }
    }
    # vbn line over the mirror gate pads, from reference half to reference half
    set yv [expr {$nr(y_m)+$hm+0.275}]
    nr_rect [expr {[lindex $rx 0]-0.48}] [expr {$yv-0.115}] [expr {[lindex $rx 1]+0.48}] [expr {$yv+0.115}] m1
    # vbn port: metal2 from the left reference half out over the ring to the left edge
    nr_via 1 [lindex $rx 0] $yv
    nr_rect $xmin [expr {$yv-0.18}] [lindex $rx 0] [expr {$yv+0.18}] m2
    nr_box $xmin [expr {$yv-0.18}] [expr {$xmin+0.5}] [expr {$yv+0.18}]
    label vbn center metal2

    # pair row: slots in the written order
    set wd {}
    foreach t $nr(pair_row) {lappend wd $nr(pair_pitch)}
    set pxs [nr_row_x $wd]
    set ya_top [expr {$nr(y_A)+0.2}]; set yb_top [expr {$nr(y_B)+0.2}]
    set yg [expr {$nr(y_p)+$hp+0.275}]
    set yd [expr {$nr(y_p)+0.6}]
    set ysb [expr {$nr(y_p)-$hp-0.8}]           ;# source bar centre
    set trA_l {}; set trA_r {}; set trB_l {}; set trB_r {}
    set dd [lindex [nr_strips $nr(pair_nf) $nr(pair_l)] 3]   ;# drain pins at -dd (tp), +dd (tn)
    foreach t $nr(pair_row) x $pxs {
        nr_place sqn_negres_pair $x $nr(y_p)
        if {![string is digit $t]} {
            # dummy: drains and gates down onto the source bar, the bar to the ptap bar
            foreach dx {-1.4 1.4} {nr_m2v [expr {$x+$dx}] $yg $ysb}
            foreach dx [list -$dd $dd] {nr_m2v [expr {$x+$dx}] $yd $ysb}
            nr_m2v $x $ysb $nr(y_tp)
            nr_via 1 $x $nr(y_tp)
            continue
        }
        # tank: on the left half A = tp, B = tn; on the right half A = tn, B = tp (mirror image
        # with tp and tn exchanged). The centre unit's left side is on the left half.
        #   pins: tp drain x-dd, tn drain x+dd, tn gate x-1.4, tp gate x+1.4
        foreach {dx net} [list -$dd tp $dd tn -1.4 tn 1.4 tp] {
            set xp [expr {$x+$dx}]
            set left [expr {$xp < 0}]
            set onA [expr {($net eq "tp") == $left}]
            set ytr [expr {$onA ? $nr(y_A) : $nr(y_B)}]
            set y0 [expr {abs($dx) > 1 ? $yg : $yd}]
            nr_m2v $xp $y0 $ytr
            nr_via 2 $xp $ytr
            if {$onA} {
                if {$left} {lappend trA_l $xp} else {lappend trA_r $xp}
            } else {
                if {$left} {lappend trB_l $xp} else {lappend trB_r $xp}
            }
        }
        # source drop to the section track: from the bar, clear of the switches' s pins
        foreach dx {0 -0.8 0.8} {
            set xd [expr {$x+$dx}]; set ok 1
            foreach v $tvx {
                if {[lindex $v 1] != $t && abs([lindex $v 0]-$xd) < 0.6} {set ok 0}
            }
            if {$ok} break
        }
        nr_m2v $xd $ysb $ys($t)
        nr_via 2 $xd $ys($t)
        lappend sx($t) $xd
    }
    # tank tracks (metal3). Crossing at the centre: tp goes from A (left) over metal4 to B
    # (right); tn goes from B (left) down a metal3 jog to A (right).
    set tw [expr {$nr(trk_w)/2.0}]
    set yA $nr(y_A); set yB $nr(y_B)
    set xl [expr {[tcl::mathfunc::min {*}$trB_l] - 0.3}]
    nr_rect [expr {[tcl::mathfunc::min {*}$trA_l]-0.3}] [expr {$yA-$tw}] -0.25 [expr {$yA+$tw}] m3
    nr_rect 0.25 [expr {$yA-$tw}] [expr {[tcl::mathfunc::max {*}$trA_r]+0.3}] [expr {$yA+$tw}] m3
    nr_rect $xl [expr {$yB-$tw}] 0.55 [expr {$yB+$tw}] m3
    nr_rect 0.9 [expr {$yB-$tw}] [expr {[tcl::mathfunc::max {*}$trB_r]+0.3}] [expr {$yB+$tw}] m3
    nr_rect 0.25 $yA 0.55 $yB m3
    nr_via 3 -1.0 $yA
    nr_via 3 1.15 $yB
    nr_rect -1.16 [expr {$yA-0.16}] -0.84 [expr {$yB+0.16}] m4
    nr_rect -1.16 [expr {$yB-0.16}] 1.31 [expr {$yB+0.16}] m4
    # straps: metal5 over the whole height; tp lands on A (left), tn on A (right)
    foreach {si net} {-1 tp 1 tn} {
        set xa [expr {$si*[lindex $nr(strap) 0]}]; set xb [expr {$si*[lindex $nr(strap) 1]}]
        set xc [expr {($xa+$xb)/2.0}]
        nr_rect [expr {min($xa,$xb)}] $nr(y_bot) [expr {max($xa,$xb)}] 0 m5
        nr_via 3 $xc $yA
        nr_via 4 $xc $yA
        nr_box [expr {min($xa,$xb)}] [expr {-1.0}] [expr {max($xa,$xb)}] 0
        label $net center metal5
    }

    # ptap bars under the pair row and the mirror row, across to the ring
    set ht 0.25
    nr_tap p $rx0 [expr {$nr(y_tp)-$ht}] $rx1 [expr {$nr(y_tp)+$ht}]
    nr_tap p $rx0 [expr {$nr(y_tm)-$ht}] $rx1 [expr {$nr(y_tm)+$ht}]

    # code gates: q3 q2 q1 q0 from the left, abutted
    set n 4
    set gx0 [expr {-($n*$nr(gate_pitch))/2.0 + 0.7}]
    set ybe $nr(y_en)
    foreach k {3 2 1 0} i {0 1 2 3} {
        set x [expr {$gx0 + $i*$nr(gate_pitch)}]
        nr_place sqn_negres_qgate $x $nr(y_q)
        # the cell's vss bar joins the ring in metal (not only through the substrate)
        nr_rect [expr {$x+1.9}] [expr {$nr(y_bot)+0.3}] [expr {$x+2.3}] [expr {$nr(y_q)-1.0}] m1
        # gsw up on metal4 to its gs track
        set xg [expr {$x+2.8+0.44}]
        nr_rect [expr {$xg-0.16}] [expr {$nr(y_q)+4.0}] [expr {$xg+0.16}] $ygs($k) m4
        nr_via 3 $xg $ygs($k)
        lappend gx($k) $xg
        # en down to the en bus (via2), q down to the bottom edge (metal3)
        nr_rect [expr {$x-0.15}] [expr {$ybe-0.15}] [expr {$x+0.15}] [expr {$nr(y_q)+1.2}] m3
        nr_via 2 $x $ybe
        set xq [expr {$x+0.9}]
        nr_rect [expr {$xq-0.15}] $nr(y_bot) [expr {$xq+0.15}] [expr {$nr(y_q)+1.2}] m3
        nr_box [expr {$xq-0.15}] $nr(y_bot) [expr {$xq+0.15}] [expr {$nr(y_bot)+0.5}]
        label q$k center metal3
    }
    set gxl [expr {$gx0 - 0.7}]
    set gxr [expr {$gxl + $n*$nr(gate_pitch)}]
    # en bus (metal2) under the gates; en port: metal3 from its left end down to the bottom edge
    set xe [expr {$gx0-0.9}]
    nr_rect [expr {$xe-0.15}] [expr {$ybe-0.15}] [expr {$gx0+3*$nr(gate_pitch)+0.2}] [expr {$ybe+0.15}] m2
    nr_via 2 $xe $ybe
    nr_rect [expr {$xe-0.15}] $nr(y_bot) [expr {$xe+0.15}] $ybe m3
    nr_box [expr {$xe-0.15}] $nr(y_bot) [expr {$xe+0.15}] [expr {$nr(y_bot)+0.5}]
    label en center metal3
    # vdd port: from the ntap rail's right end down on metal3 to the bottom edge
    set yvd [expr {$nr(y_q) + 2.0 + 2*$nr(g_w) + 0.75}]
    set xv [expr {$gxr + 0.6}]
    nr_rect $gxr [expr {$yvd-0.25}] $xv [expr {$yvd+0.25}] m1
    nr_via 1 $xv $yvd
    nr_via 2 $xv $yvd
    nr_rect [expr {$xv-0.15}] $nr(y_bot) [expr {$xv+0.15}] $yvd m3
    nr_box [expr {$xv-0.15}] $nr(y_bot) [expr {$xv+0.15}] [expr {$nr(y_bot)+0.5}]
    label vdd center metal3

    # section tracks s0..s3 and gate lines gs0..gs3 (metal3), each as long as its taps
    for {set k 0} {$k < 4} {incr k} {
        foreach {y xsl} [list $ys($k) $sx($k) $ygs($k) $gx($k)] {
            nr_rect [expr {[tcl::mathfunc::min {*}$xsl]-0.3}] [expr {$y-$tw}] \
                    [expr {[tcl::mathfunc::max {*}$xsl]+0.3}] [expr {$y+$tw}] m3
        }
    }

    # ptap ring (vss) round the part; its outer edge is the cell's edge
    set r $nr(ring_w)
    nr_tap p $rx0 [expr {$ry1-$r}] $rx1 $ry1
    nr_tap p $rx0 $ry0 $rx1 [expr {$ry0+$r}]
    nr_tap p $rx0 $ry0 [expr {$rx0+$r}] $ry1
    nr_tap p [expr {$rx1-$r}] $ry0 $rx1 $ry1
    nr_box [expr {$rx0+5}] $ry0 [expr {$rx0+6}] [expr {$ry0+$r}]
    label vss center metal1
}
