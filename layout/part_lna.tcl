# sqn_lna: two inductively degenerated cascodes, one a side of the axis x = 0

# placement
set ln(rows)      6      ;# input rows a side, one row cell placed again
set ln(strap)     0.6    ;# gate straps reach this far past the diffusion
set ln(strap1)    0.39   ;# the same in the input rows, whose neighbours share their gate bars
set ln(row_gap)   0.55   ;# diffusion to diffusion between input rows
set ln(bar1)      0.4    ;# metal2 bars of the input rows: narrow, since they cross every gate
set ln(spine_w)   0.8
set ln(spine_gap) 0.3    ;# diffusion to gate spine
set ln(col_u)     1.0    ;# replica column's inner edge
set ln(dev_gap)   0.3    ;# diffusion to diffusion in the replica column
set ln(rep_order) {dummy replica dummy}       ;# replica column, from the axis outwards
set ln(lines)     {s x s x s x s x s x s x}   ;# metal3 lines over the rows, from the axis outwards
set ln(line_w)    0.8
set ln(line_p)    1.2
set ln(sbus_h)    2.0    ;# source bus under the rows (metal3 and metal4)
set ln(dstrap_w)  4.0    ;# metal5 drain strap
set ln(ring_w)    0.6
set ln(axis_w)    0.4    ;# half width of the ptap stripe on the axis
set ln(mim_gap)   1.2    ;# bottom ring to the MIMs' bottom plates
set ln(mim_u)     0.8    ;# axis to a MIM's bottom plate
set ln(vband_y0)  0.18   ;# vcas band over the cascode's top strap, from this above its diffusion
set ln(vband_h)   1.35
set ln(vcol_w)    2.15   ;# metal5 column from the vcas band down to the MIM, at the block's edge
set ln(stub_u)    18.03  ;# en and vdd stubs
set ln(inst)      {m1 {xm1p xm1n} m2 {xm2p xm2n} rb {xrbp xrbn} r1 {xmr1 xmr3} r2 xmr2 cvc {xcvcp xcvcn}}

# helpers
proc ln_g {v} {return [expr {round($v / 0.005) * 0.005}]}
proc ln_box {x1 y1 x2 y2} {
    box values [format %.3fum [ln_g [expr {min($x1,$x2)}]]] [format %.3fum [ln_g [expr {min($y1,$y2)}]]] \
        [format %.3fum [ln_g [expr {max($x1,$x2)}]]] [format %.3fum [ln_g [expr {max($y1,$y2)}]]]
}
proc ln_rect {x1 y1 x2 y2 args} {
    ln_box $x1 $y1 $x2 $y2
    foreach l $args {paint $l}
}
# a via over the box with the metal surrounds the kit wants (via1 0.26, via2 0.28, via3 0.32,
# via4 1.18 minimum)
proc ln_via {n x1 y1 x2 y2} {
    lassign [list [expr {min($x1,$x2)}] [expr {min($y1,$y2)}] [expr {max($x1,$x2)}] [expr {max($y1,$y2)}]] x1 y1 x2 y2
    switch $n {
        1 {set lo m1; set hi m2; set glo 0.04; set ghi 0.04}
        2 {set lo m2; set hi m3; set glo 0.05; set ghi 0.05}
        3 {set lo m3; set hi m4; set glo 0.03; set ghi 0.03}
        4 {set lo m4; set hi m5; set glo 0.0;  set ghi 0.12}
    }
    ln_rect [expr {$x1-$glo}] [expr {$y1-$glo}] [expr {$x2+$glo}] [expr {$y2+$glo}] $lo
    ln_rect [expr {$x1-$ghi}] [expr {$y1-$ghi}] [expr {$x2+$ghi}] [expr {$y2+$ghi}] $hi
    ln_rect $x1 $y1 $x2 $y2 [lindex {- via1 via2 via3 via4} $n]
}
proc ln_stack {lo hi x1 y1 x2 y2} {
    for {set n $lo} {$n < $hi} {incr n} {
        set e [lindex {0.0 0.0 0.01 0.02} $n]
        ln_via $n [expr {min($x1,$x2)-$e}] [expr {min($y1,$y2)-$e}] [expr {max($x1,$x2)+$e}] [expr {max($y1,$y2)+$e}]
    }
}
proc ln_tap {x1 y1 x2 y2} {
    ln_rect $x1 $y1 $x2 $y2 psd li m1
    ln_rect [expr {min($x1,$x2)+0.12}] [expr {min($y1,$y2)+0.12}] [expr {max($x1,$x2)-0.12}] [expr {max($y1,$y2)-0.12}] psc mcon
}
proc ln_edit {cell} {
    set ::ln(cur) $cell
    load $cell -silent
}
proc ln_place {cell x y {orient ""}} {
    ln_box $x $y $x $y
    if {$orient eq ""} {
        getcell $cell child 0 0 parent [format %.3fum $x] [format %.3fum $y]
    } else {
        getcell $cell $orient child 0 0 parent [format %.3fum $x] [format %.3fum $y]
    }
}
# a kit device drawn by its generator into its own cell, once, placed at (x, y)
proc ln_dev {dev pars x y} {
    set p [sky130::${dev}_defaults]
    foreach {k v} $pars {dict set p $k $v}
    set name sqn_lna_d_[lindex [split $dev _] end-1]_[lindex [split $dev _] end]
    foreach {k v} $pars {append name _[string map {. p} $v]}
    if {[lsearch [cellname list allcells] $name] < 0} {
        load $name -silent
        box values 0 0 0 0
        sky130::${dev}_draw $p
        load $::ln(cur) -silent
    }
    ln_place $name $x $y
}
# strip centres of an nf-finger device, as the generator draws them
proc ln_strips {nf l} {
    set pitch [expr {$nf == 1 ? $l + 0.29 : max($l, 0.19) + 0.29}]
    set xs {}
    for {set j 0} {$j <= $nf} {incr j} {lappend xs [ln_g [expr {($j - $nf/2.0) * $pitch}]]}
    return $xs
}
proc ln_half_width {nf l} {return [expr {[lindex [ln_strips $nf $l] end] + 0.145}]}

# sizes from the schematic: finger width, fingers and length of each part, a side each
proc ln_sizes {} {
    global ln
    set f spice/sqn_lna.spice
    foreach {part insts} $ln(inst) {
        foreach inst $insts side [expr {[llength $insts] == 2 ? {p n} : {a}}] {
            set s [spice_sizes $f $inst]
            if {[dict exists $s nf]} {
                set nf [expr {int(round([dict get $s nf]))}]
                dict set s nf $nf
                dict set s wf [expr {round([dict get $s w] / $nf / 0.01) * 0.01}]
            }
            set ln(sz,$part,$side) $s
        }
    }
    foreach side {p n} {
        set nf [dict get $ln(sz,m1,$side) nf]
        if {$nf % $ln(rows)} {error "sqn_lna: $nf input fingers do not fill $ln(rows) rows"}
    }
}
proc ln_sz {part side key} {
    global ln
    if {[info exists ln(sz,$part,a)]} {return [dict get $ln(sz,$part,a) $key]}
    return [dict get $ln(sz,$part,$side) $key]
}
proc ln_max {part key} {return [expr {max([ln_sz $part p $key], [ln_sz $part n $key])}]}

# row cell
# Every finger is contacted at both ends: poly bars join the generator's alternate contacts,
# with a contact row, an mcon row and a metal1 strap over each. Even strips go to a metal2 bar
# over one half of the diffusion (eup 1: the upper), odd strips to one over the other half.
# A dummy (eup "tie") has its strips strapped to its gates.
proc ln_row {w l nf eup ext {strap 0.6} {bar 0}} {
    set cell sqn_lna_row_[string map {. p} "${w}_${nf}_${eup}_[format %.3f $ext]_${strap}_$bar"]
    if {[lsearch [cellname list allcells] $cell] >= 0} {return $cell}
    set parent $::ln(cur)
    ln_edit $cell
    # the device is drawn into the row cell itself: its contacts and the rows painted over
    # them must be in one cell
    set p [sky130::sky130_fd_pr__nfet_01v8_defaults]
    foreach {k v} [list w $w l $l nf $nf guard 0] {dict set p $k $v}
    box values 0 0 0 0
    sky130::sky130_fd_pr__nfet_01v8_draw $p
    set hw [expr {$w / 2.0}]
    set xs [ln_strips $nf $l]
    set xd [expr {[lindex $xs end] + 0.145}]
    set f0 [expr {([lindex $xs 0] + [lindex $xs 1]) / 2.0}]
    set f1 [expr {-$f0}]
    foreach sg {1 -1} {
        ln_rect [expr {$f0-0.165}] [expr {$sg*($hw+0.11)}] [expr {$f1+0.165}] [expr {$sg*($hw+0.44)}] poly
        ln_rect [expr {$f0-0.085}] [expr {$sg*($hw+0.19)}] [expr {$f1+0.085}] [expr {$sg*($hw+0.36)}] pc
        ln_rect [expr {$f0-0.165}] [expr {$sg*($hw+0.19)}] [expr {$f1+0.165}] [expr {$sg*($hw+0.36)}] li
        ln_rect [expr {$f0-0.085}] [expr {$sg*($hw+0.19)}] [expr {$f1+0.085}] [expr {$sg*($hw+0.36)}] mcon
        ln_rect [expr {-$xd-$ext}] [expr {$sg*($hw+0.16)}] [expr {$xd+$ext}] [expr {$sg*($hw+$strap)}] m1
    }
    set y1 0.3; set y2 [expr {$bar > 0 ? $y1 + $bar : $hw - 0.3}]
    foreach x $xs j [lsearch -all $xs *] {
        if {$eup eq "tie"} {
            set sg -1
            ln_rect [expr {$x-0.115}] [expr {-$hw-0.2}] [expr {$x+0.115}] [expr {$hw+0.2}] m1
        } else {
            set sg [expr {(($j % 2 == 0) == $eup) ? 1 : -1}]
        }
        set e [expr {$bar > 0 ? 0.04 : 0.18}]
        ln_rect [expr {$x-0.13}] [expr {$sg*($y1+$e-0.04)}] [expr {$x+0.13}] [expr {$sg*($y2-$e+0.04)}] m1
        ln_via 1 [expr {$x-0.13}] [expr {$sg*($y1+$e)}] [expr {$x+0.13}] [expr {$sg*($y2-$e)}]
    }
    foreach sg [expr {$eup eq "tie" ? -1 : {1 -1}}] {
        ln_rect [expr {-$xd-0.025}] [expr {$sg*$y1}] [expr {$xd+0.025}] [expr {$sg*$y2}] m2
    }
    ln_edit $parent
    return $cell
}

# geometry of both sides
proc ln_geometry {} {
    global ln
    set l1 [ln_max m1 l]; set l2 [ln_max m2 l]
    set ln(hw1) [expr {[ln_max m1 wf] / 2.0}]
    set ln(hw2) [expr {[ln_max m2 wf] / 2.0}]
    set ln(hwr) [expr {[ln_max r1 wf] / 2.0}]
    set ln(hwa) [expr {[ln_sz r2 a wf] / 2.0}]
    set ln(xd1) [ln_half_width [expr {[ln_max m1 nf] / $ln(rows)}] $l1]
    set ln(xd2) [ln_half_width [ln_max m2 nf] $l2]
    set ln(xdm) [expr {max($ln(xd1), $ln(xd2))}]
    set ln(xda) [ln_half_width [ln_sz r2 a nf] [ln_sz r2 a l]]
    set ln(xdr) [ln_half_width [ln_max r1 nf] [ln_max r1 l]]
    set ln(xdd) [ln_half_width 2 [ln_max r1 l]]
    # replica column: the order string from the axis outwards
    set u $ln(col_u); set ln(rep_u) {}
    foreach t $ln(rep_order) {
        set h [expr {$t eq "dummy" ? $ln(xdd) : $ln(xdr)}]
        lappend ln(rep_u) [expr {$u + $h}]
        set u [expr {$u + 2*$h + $ln(dev_gap)}]
    }
    set col_end [expr {$u - $ln(dev_gap)}]
    set ln(rb_l) [ln_max rb l]
    set ln(u_rb) [expr {$col_end - 0.635}]
    # the cascode part of the replica sits on the axis, a dummy each side of it
    set ln(u_dc) [expr {$ln(xda) + $ln(dev_gap) + [ln_half_width 2 [ln_sz r2 a l]]}]
    set dc_end [expr {$ln(u_dc) + [ln_half_width 2 [ln_sz r2 a l]]}]
    set ln(u_si) [ln_g [expr {max($col_end, $dc_end) + 0.37}]]
    set ln(uc) [ln_g [expr {$ln(u_si) + $ln(spine_w) + $ln(spine_gap) + $ln(xdm)}]]
    set ln(u_so) [expr {$ln(uc) + $ln(xdm) + $ln(spine_gap)}]
    set ln(u_ring) [expr {$ln(u_so) + $ln(spine_w) + 0.4}]
    set ln(u_edge) [expr {$ln(u_ring) + $ln(ring_w) + 0.125}]
    # vertical: ring, MIMs, source bus, input rows, cascode, ring
    set ln(mim_w) [ln_max cvc w]; set ln(mim_l) [ln_max cvc l]
    set ln(mim_hh) [expr {$ln(mim_l) / 2.0 + 0.2}]
    set ln(mim_hw) [expr {$ln(mim_w) / 2.0 + 0.93}]
    set ln(u_mim) [expr {$ln(mim_u) + $ln(mim_hw)}]
    if {$ln(u_mim) + $ln(mim_hw) > $ln(u_ring)} {error "sqn_lna: a side's MIM is wider than its half"}
    set ln(y_mim) [ln_g [expr {0.725 + $ln(mim_gap) + $ln(mim_hh)}]]
    set ln(y_s0) [expr {$ln(y_mim) + $ln(mim_hh) + 1.2}]
    set ln(y_s1) [expr {$ln(y_s0) + $ln(sbus_h)}]
    set ln(pitch1) [expr {2 * $ln(hw1) + $ln(row_gap)}]
    set ln(yc) {}
    for {set k 0} {$k < $ln(rows)} {incr k} {
        lappend ln(yc) [ln_g [expr {$ln(y_s1) + 0.5 + $ln(hw1) + $ln(strap1) + $k * $ln(pitch1)}]]
    }
    set ln(y_mid) [ln_g [expr {([lindex $ln(yc) 0] + [lindex $ln(yc) end]) / 2.0}]]
    set ln(y_rb) [ln_g [expr {[lindex $ln(yc) 0] - $ln(hw1) - $ln(strap1) + $ln(rb_l) / 2.0 + 2.2}]]
    set ln(y_rtop) [expr {[lindex $ln(yc) end] + $ln(hw1) + $ln(strap1)}]
    # the replica at mid height, or above the gate resistor where that is long
    set ln(y_r1) [ln_g [expr {max($ln(y_mid), $ln(y_rb) + $ln(rb_l) / 2.0 + 2.5 + $ln(hwr) + $ln(strap))}]]
    set ln(yc2) [ln_g [expr {$ln(y_rtop) + 0.6 + $ln(hw2) + $ln(strap)}]]
    set ln(y_ctop) [expr {$ln(yc2) + max($ln(hw2), $ln(hwa)) + $ln(strap)}]
    set ln(y_ring) [expr {$ln(y_ctop) + 0.4}]
    set ln(y_edge) [expr {$ln(y_ring) + $ln(ring_w) + 0.125}]
    if {$ln(y_r1) + $ln(hwr) + $ln(strap) > $ln(y_rtop)} {
        error "sqn_lna: the gate resistor and the replica do not fit beside the rows"
    }
    # vcas band (metal4) at the cascode's top strap
    set ln(y_vc) [expr {$ln(yc2) + $ln(hw2) + 0.38}]
}

# one side
# Drawn at x >= 0 (the n side); the p side is the same proc with the p sizes, placed mirrored.
proc ln_half {side} {
    global ln
    set cell sqn_lna_half_$side
    ln_edit $cell
    set uc $ln(uc); set hw1 $ln(hw1); set hw2 $ln(hw2); set hwr $ln(hwr)
    set st $ln(strap); set sw $ln(spine_w)
    set ext [expr {$ln(xdm) + $ln(spine_gap) + $sw}]

    # input device as rows of one cell, each pair of rows sharing the gate bar between them,
    # so that every finger is contacted at both ends (the schematic's 0.5 ohm of gate) with
    # seven bars instead of twelve; sources on the upper bar, node x on the lower
    set wf1 [ln_sz m1 $side wf]; set nf1 [expr {[ln_sz m1 $side nf] / $ln(rows)}]
    set row1 [ln_row $wf1 [ln_sz m1 $side l] $nf1 1 [expr {$ext - [ln_half_width $nf1 [ln_sz m1 $side l]]}] $ln(strap1) $ln(bar1)]
    foreach y $ln(yc) {ln_place $row1 $uc $y}

    # cascode above, the same width: node x on its lower bar, the drain on the upper
    set nf2 [ln_sz m2 $side nf]
    set row2 [ln_row [ln_sz m2 $side wf] [ln_sz m2 $side l] $nf2 0 [expr {$ext - [ln_half_width $nf2 [ln_sz m2 $side l]]}]]
    ln_place $row2 $uc $ln(yc2)

    # gate spines at both ends of the rows: the input's with metal2 (and metal3 outside,
    # where the g port lands); the cascode's inner one joins the vcas band
    set yb1 [expr {[lindex $ln(yc) 0] - $hw1 - $ln(strap1)}]
    set yb2 [expr {$ln(yc2) - $hw2 - $st}]
    set yt2 [expr {$ln(yc2) + $hw2 + $st}]
    foreach u [list $ln(u_si) $ln(u_so)] {
        ln_rect $u $yb1 [expr {$u+$sw}] $ln(y_rtop) m1 m2
        ln_via 1 [expr {$u+0.1}] [expr {$yb1+0.1}] [expr {$u+$sw-0.1}] [expr {$ln(y_rtop)-0.1}]
        ln_rect $u $yb2 [expr {$u+$sw}] $yt2 m1
    }
    set u $ln(u_so)
    ln_via 2 [expr {$u+0.1}] [expr {$yb1+0.1}] [expr {$u+$sw-0.1}] [expr {$ln(y_rtop)-0.1}]
    foreach u [list $ln(u_si) $ln(u_so)] {
        ln_rect $u $yb2 [expr {$u+$sw}] $yt2 m2
        ln_via 1 [expr {$u+0.1}] [expr {$yb2+0.1}] [expr {$u+$sw-0.1}] [expr {$yt2-0.1}]
    }

    # vcas: the cascode's bottom strap doubled in metal2, both spines stacked up to metal4, a
    # metal3 and metal4 band at each end of the top strap, and the outer one taken down the
    # edge in metal5 to this side's MIM. The band stays off the middle of the row: over the
    # drain's plates it added 3 fF to the tank.
    set u1 [expr {$ln(u_so)+$sw}]
    ln_via 1 [expr {$ln(u_si)+0.1}] [expr {$yb2+0.07}] [expr {$u1-0.1}] [expr {$yb2+0.37}]
    ln_rect $ln(u_si) $yb2 $u1 [expr {$yb2+0.44}] m2
    set yv0 [expr {$ln(yc2)+$hw2+$ln(vband_y0)}]
    set yv1 [expr {$yv0+$ln(vband_h)}]
    set uv1 [expr {$ln(u_edge)-0.15}]
    set uv0 [expr {$uv1-$ln(vcol_w)}]
    foreach u [list $ln(u_si) $ln(u_so)] {
        ln_stack 2 4 [expr {$u+0.1}] [expr {$yb2+0.1}] [expr {$u+$sw-0.1}] [expr {$yt2-0.07}]
    }
    ln_rect 0 $yv0 [expr {$ln(u_si)+$sw}] $yv1 m4
    ln_rect $ln(u_si) $yv0 [expr {$ln(u_si)+$sw}] $yv1 m3
    ln_rect $ln(u_so) $yv0 [expr {$uv1-0.12}] $yv1 m3 m4
    ln_via 4 [expr {$uv0+0.12}] [expr {$yv0+0.05}] [expr {$uv1-0.12}] [expr {$yv1-0.05}]
    set ytp [expr {$ln(y_mim) + $ln(mim_l) / 2.0 - 0.195}]
    ln_rect $uv0 [expr {$ytp-2.62}] $uv1 [expr {$yv1+0.07}] m5

    # g port: metal2 and metal3 from the outer spine to the edge, half way up the rows. A
    # metal4 bar over the rows feeds the inner spine too, so every strap is fed at both ends.
    set ym $ln(y_mid)
    ln_rect $ln(u_so) [expr {$ym-0.5}] $ln(u_edge) [expr {$ym+0.5}] m2 m3
    ln_stack 2 4 [expr {$ln(u_si)+0.1}] [expr {$ym-0.3}] [expr {$ln(u_si)+$sw-0.1}] [expr {$ym+0.3}]
    ln_via 3 [expr {$ln(u_so)+0.1}] [expr {$ym-0.3}] [expr {$ln(u_so)+$sw-0.1}] [expr {$ym+0.3}]
    ln_rect $ln(u_si) [expr {$ym-0.5}] [expr {$ln(u_so)+$sw}] [expr {$ym+0.5}] m4

    # metal3 lines: s from each row's upper bar down to the source bus, x from each row's
    # lower bar up to the cascode's lower bar
    set n [llength $ln(lines)]
    set hl [expr {$ln(line_w) / 2.0}]
    foreach t $ln(lines) k [lsearch -all $ln(lines) *] {
        set u [expr {$uc + ($k - ($n - 1) / 2.0) * $ln(line_p)}]
        if {$t eq "s"} {
            ln_rect [expr {$u-$hl}] $ln(y_s0) [expr {$u+$hl}] [expr {[lindex $ln(yc) end] + 0.3 + $ln(bar1)}] m3
            foreach y $ln(yc) {
                ln_via 2 [expr {$u-$hl+0.05}] [expr {$y+0.35}] [expr {$u+$hl-0.05}] [expr {$y+0.25+$ln(bar1)}]
            }
        } else {
            ln_rect [expr {$u-$hl}] [expr {[lindex $ln(yc) 0] - 0.3 - $ln(bar1)}] [expr {$u+$hl}] [expr {$ln(yc2)-0.3}] m3
            foreach y $ln(yc) {
                ln_via 2 [expr {$u-$hl+0.05}] [expr {$y-0.25-$ln(bar1)}] [expr {$u+$hl-0.05}] [expr {$y-0.35}]
            }
            ln_via 2 [expr {$u-$hl+0.05}] [expr {$ln(yc2)-$hw2+0.35}] [expr {$u+$hl-0.05}] [expr {$ln(yc2)-0.35}]
        }
    }

    # source bus: metal3 and metal4 under the rows, out to the s port at the edge
    set u0 [expr {$uc - $ln(xdm)}]
    ln_rect $u0 $ln(y_s0) $ln(u_edge) $ln(y_s1) m3 m4
    ln_via 3 [expr {$u0+0.1}] [expr {$ln(y_s0)+0.1}] [expr {$ln(u_so)-0.1}] [expr {$ln(y_s1)-0.1}]

    # drain: upper bar -> metal3 -> metal4 -> metal5 strap to the top edge
    set xd2 [ln_half_width $nf2 [ln_sz m2 $side l]]
    set ya [expr {$ln(yc2)+0.35}]; set yb [expr {$ln(yc2)+$hw2-0.35}]
    ln_via 2 [expr {$uc-$xd2+0.3}] $ya [expr {$uc+$xd2-0.3}] $yb
    ln_via 3 [expr {$uc-$xd2+0.32}] [expr {$ya+0.05}] [expr {$uc+$xd2-0.32}] [expr {$yb-0.05}]
    set hd [expr {$ln(dstrap_w) / 2.0}]
    ln_via 4 [expr {$uc-$hd+0.12}] [expr {$ya+0.1}] [expr {$uc+$hd-0.12}] [expr {$yb-0.1}]
    ln_rect [expr {$uc-$hd}] $ya [expr {$uc+$hd}] $ln(y_edge) m5

    # input half of the replica beside its own side's rows, at their mid height, with a
    # dummy either side; source and dummies on one lower bar, xr up a metal3 line to the axis
    set wr [ln_sz r1 $side wf]; set lr [ln_sz r1 $side l]
    set dcell [ln_row $wr $lr 2 tie 0]
    set rcell [ln_row $wr $lr [ln_sz r1 $side nf] 0 0]
    set y $ln(y_r1)
    foreach t $ln(rep_order) u $ln(rep_u) {
        if {$t eq "dummy"} {ln_place $dcell $u $y} else {ln_place $rcell $u $y; set ur $u}
    }
    set ua [lindex $ln(rep_u) 0]; set ub [lindex $ln(rep_u) end]
    set ha [expr {[lindex $ln(rep_order) 0] eq "dummy" ? $ln(xdd) : $ln(xdr)}]
    set hb [expr {[lindex $ln(rep_order) end] eq "dummy" ? $ln(xdd) : $ln(xdr)}]
    ln_rect [expr {$ua-$ha}] [expr {$y-$hwr+0.3}] [expr {$ub+$hb}] [expr {$y-0.3}] m2
    foreach sg {1 -1} {
        set ys [expr {$y + $sg*($hwr+0.38)}]
        # inner dummy's straps to the axis stripe (vss); the replica's gates to vb
        ln_rect 0.2 [expr {$ys-0.22}] [expr {$ua-$ha+0.1}] [expr {$ys+0.22}] m1
        ln_via 1 [expr {$ur-0.13}] [expr {$ys-0.13}] [expr {$ur+0.13}] [expr {$ys+0.13}]
        ln_rect 0 [expr {$ys-0.17}] [expr {$ur+0.17}] [expr {$ys+0.17}] m2
    }
    ln_via 2 [expr {$ur-0.2}] [expr {$y+0.35}] [expr {$ur+0.2}] [expr {$y+$hwr-0.35}]
    set yx [expr {$ln(yc2) + 1.5}]
    ln_rect [expr {$ur-0.25}] [expr {$y+0.3}] [expr {$ur+0.25}] [expr {$yx+0.5}] m3
    ln_rect 0 [expr {$yx-0.5}] [expr {$ur+0.25}] [expr {$yx+0.5}] m3

    # dummy beside the cascode replica on the axis; its top strap goes up to the ring
    set ra [ln_sz r2 a l]
    set ccell [ln_row [ln_sz r2 a wf] $ra 2 tie 0]
    ln_place $ccell $ln(u_dc) $ln(yc2)
    ln_rect [expr {$ln(u_dc)-0.3}] [expr {$ln(yc2)+$ln(hwa)+0.2}] [expr {$ln(u_dc)+0.3}] [expr {$ln(y_ring)+0.1}] m1

    # this side's MIM below its rows: the top plate to the metal5 column by a via4 strip
    # (clear of the bottom plate's metal4 column at its outer edge) and to the axis in metal4;
    # the bottom plate (vss) tabbed down to the ring
    set ym $ln(y_mim); set um $ln(u_mim); set hm [expr {[ln_sz cvc $side w] / 2.0}]
    ln_dev sky130_fd_pr__cap_mim_m3_1 [list w [ln_sz cvc $side w] l [ln_sz cvc $side l]] $um $ym
    ln_via 4 [expr {$um-$hm-0.3}] [expr {$ytp-2.5}] [expr {$um+$hm-1.2}] [expr {$ytp-0.2}]
    ln_rect [expr {$um-$hm-0.42}] [expr {$ytp-2.62}] $uv1 [expr {$ytp-0.08}] m5
    ln_rect 0 [expr {$ym-4.0}] [expr {$um-$hm-0.3}] [expr {$ym+4.0}] m4
    ln_rect [expr {$um-0.5}] 0.125 [expr {$um+0.5}] [expr {$ym-$ln(mim_hh)+0.2}] m3
    ln_stack 1 3 [expr {$um-0.4}] 0.295 [expr {$um+0.4}] 0.555

    # gate resistor: top end to the inner spine (g), bottom end to vb
    set p [list w [ln_sz rb $side w] l [ln_sz rb $side l] guard 0]
    set w [ln_sz rb $side w]
    ln_dev sky130_fd_pr__res_high_po_[string map {. p} [format %.2f $w]] $p $ln(u_rb) $ln(y_rb)
    set lh [expr {[ln_sz rb $side l] / 2.0}]
    set yt [expr {$ln(y_rb) + $lh + 1.0}]; set ybt [expr {$ln(y_rb) - $lh - 1.0}]
    ln_rect [expr {$ln(u_rb)-0.125}] [expr {$yt-0.25}] [expr {$ln(u_si)+0.4}] [expr {$yt+0.25}] m1
    ln_via 1 [expr {$ln(u_rb)-0.13}] [expr {$ybt-0.13}] [expr {$ln(u_rb)+0.13}] [expr {$ybt+0.13}]
    ln_rect 0 [expr {$ybt-0.17}] [expr {$ln(u_rb)+0.17}] [expr {$ybt+0.17}] m2
    return $cell
}

# the block
proc sqn_draw_lna {} {
    global ln
    if {[lsearch [cellname list allcells] sqn_lna] >= 0} {error "sqn_draw_lna: sqn_lna is drawn already"}
    ln_sizes
    ln_geometry
    ln_edit sqn_lna
    ln_half p
    ln_half n
    ln_edit sqn_lna

    # the p side is the n side's mirror image about x = 0, so both drains see the same wiring
    ln_place sqn_lna_half_n 0 0
    ln_place sqn_lna_half_p 0 0 h

    # The cascode part of the replica stays one full-width finger, on the axis between the
    # cascodes with the sides' dummies beside it: two half-width fingers moved each side's
    # current by +1 %. xr on its upper bar, vb on its lower bar, vcas from its top strap.
    set ya $ln(yc2); set ha $ln(hwa)
    set acell [ln_row [ln_sz r2 a wf] [ln_sz r2 a l] [ln_sz r2 a nf] 1 0]
    ln_place $acell 0 $ya
    ln_via 2 -0.2 [expr {$ya+1.05}] 0.2 [expr {$ya+1.95}]
    set yv [expr {$ya + $ha + 0.38}]
    ln_stack 1 4 -0.14 [expr {$yv-0.14}] 0.14 [expr {$yv+0.14}]
    ln_rect -0.26 [expr {$yv-0.26}] 0.26 [expr {$yv+0.26}] m3

    # vcas up the axis in metal4, from the port past both MIMs to the cascodes' band
    ln_rect -0.5 0 0.5 [expr {max($yv, $ln(y_vc)) + 0.28}] m4

    # axis: ptap stripe from the bottom ring up to the cascode replica, vb on metal2 over it
    set ys [expr {$ya - $ha - $ln(strap) - 0.4}]
    ln_tap -$ln(axis_w) 0.125 $ln(axis_w) $ys
    ln_rect -0.25 0 0.25 [expr {$ya-0.3}] m2

    # ptap ring (vss); its outer edge 0.125 inside the cell's, so that its implant ends there
    set x0 [expr {-$ln(u_edge)+0.125}]; set x1 [expr {-$x0}]
    set y0 0.125; set y1 [expr {$ln(y_edge)-0.125}]
    set r $ln(ring_w)
    ln_tap $x0 $y0 $x1 [expr {$y0+$r}]
    ln_tap $x0 [expr {$y1-$r}] $x1 $y1
    ln_tap $x0 $y0 [expr {$x0+$r}] $y1
    ln_tap [expr {$x1-$r}] $y0 $x1 $y1

    # ports, each on metal in this cell at the block's edge
    set ue $ln(u_edge); set hd [expr {$ln(dstrap_w) / 2.0}]
    foreach {sg s} {-1 p 1 n} {
        set uo [expr {$sg*$ue}]; set ui [expr {$sg*($ue-1.0)}]
        ln_pin g_$s m2 $ui [expr {$ln(y_mid)-0.5}] $uo [expr {$ln(y_mid)+0.5}]
        ln_pin s_$s m3 $ui $ln(y_s0) $uo $ln(y_s1)
        ln_pin d_$s m5 [expr {$sg*($ln(uc)-$hd)}] [expr {$ln(y_edge)-1.0}] [expr {$sg*($ln(uc)+$hd)}] $ln(y_edge)
    }
    ln_pin vb m2 -0.25 0 0.25 0.6
    ln_pin vcas m4 -0.5 0 0.5 0.6
    # en and vdd reach nothing inside the block: stubs only, kept short under the MIMs (capm.11)
    set xs $ln(stub_u)
    ln_pin en m3 [expr {-$xs-0.25}] 0 [expr {-$xs+0.25}] 0.6
    ln_pin vdd m3 [expr {$xs-0.25}] 0 [expr {$xs+0.25}] 0.6
    ln_pin vss m1 $x0 $y0 [expr {$x0+$r}] [expr {$y0+2.0}]
}
proc ln_pin {name layer x1 y1 x2 y2} {
    ln_rect $x1 $y1 $x2 $y2 $layer
    label $name c $layer
}
