# part_buffer.tcl -- Magic procs that draw sqn_buffer (spice/sqn_buffer.spice), called by layout/block.tcl

# the p side is the mirror image of the n side about x = 0: follower over its sink, the sink
# row holds the reference diode on the axis between the sinks and a dummy finger at each end,
# so that both sinks see the diode alike; each switch sits under its sink, shifted towards the
# axis so that the output strap does not cover it
set bf(cell)       sqn_buffer
set bf(schematic)  spice/sqn_buffer.spice
set bf(sink_row)   {dummy xmsp xmd xmsn dummy}
set bf(followers)  {xmfp xmfn}
set bf(switches)   {xmep xmen}
set bf(sink_gap)   1.0    ;# diffusion to diffusion in the sink row
set bf(tap_gap)    0.6    ;# dummy diffusion to the ring
set bf(sw_in)      6.0    ;# switch centre inside its sink's centre
set bf(ring_w)     0.6
set bf(out_w)      2.0    ;# output strap (metal4)
set bf(in_w)       2.0    ;# input strap (metal5)
set bf(vdd_w)      1.6    ;# drain feeds and the vdd bus (metal3)
set bf(vdd_h)      1.0    ;# vdd bus height
set bf(sp_h)       0.4    ;# sp bar (metal1) height

# rows, bottom to top: vss side of the ring | switches | sp bars | sink row | ptap bar |
# followers | vdd bus | ring; the rows' metal1 lies row_gap apart
set bf(row_gap)    0.4
set bf(vss_top)    1.3    ;# top of the bottom side's metal1
set bf(y_en)       {0.9 1.4}
set bf(tap_h)      0.5

# drawing helpers
proc bf_g {v} {return [expr {round($v / 0.005) * 0.005}]}
proc bf_box {x1 y1 x2 y2} {
    set v {}
    foreach a [list [expr {min($x1,$x2)}] [expr {min($y1,$y2)}] [expr {max($x1,$x2)}] [expr {max($y1,$y2)}]] {
        lappend v [format %.3fum [bf_g $a]]
    }
    box values {*}$v
}
proc bf_rect {x1 y1 x2 y2 args} {
    bf_box $x1 $y1 $x2 $y2
    foreach l $args {paint $l}
}
# via n over the box, with the metal surrounds the kit wants (0 = mcon ... 4 = via4)
proc bf_via {n x1 y1 x2 y2} {
    switch $n {
        0 {set lo li; set hi m1; set glo 0.0;  set ghi 0.06}
        1 {set lo m1; set hi m2; set glo 0.04; set ghi 0.04}
        2 {set lo m2; set hi m3; set glo 0.05; set ghi 0.05}
        3 {set lo m3; set hi m4; set glo 0.03; set ghi 0.03}
        4 {set lo m4; set hi m5; set glo 0.0;  set ghi 0.12}
    }
    set c [lindex {mcon via1 via2 via3 via4} $n]
    bf_rect [expr {$x1-$glo}] [expr {$y1-$glo}] [expr {$x2+$glo}] [expr {$y2+$glo}] $lo
    bf_rect [expr {$x1-$ghi}] [expr {$y1-$ghi}] [expr {$x2+$ghi}] [expr {$y2+$ghi}] $hi
    bf_rect $x1 $y1 $x2 $y2 $c
}
# a stack of square vias of side 2h centred at (x, y), from metal lo to metal hi
proc bf_stack {lo hi x y {h 0.4}} {
    for {set n $lo} {$n < $hi} {incr n} {
        bf_via $n [expr {$x-$h}] [expr {$y-$h}] [expr {$x+$h}] [expr {$y+$h}]
    }
}
proc bf_tap {x1 y1 x2 y2} {
    bf_rect $x1 $y1 $x2 $y2 psd li m1
    bf_rect [expr {$x1+0.12}] [expr {$y1+0.12}] [expr {$x2-0.12}] [expr {$y2-0.12}] psc mcon
}
proc bf_edit {cell} {
    set ::bf(cur) $cell
    load $cell -silent
}
proc bf_place {cell x y {orient ""}} {
    bf_box $x $y $x $y
    set at [list [format %.3fum [bf_g $x]] [format %.3fum [bf_g $y]]]
    if {$orient eq ""} {
        getcell $cell child 0 0 parent {*}$at
    } else {
        getcell $cell $orient child 0 0 parent {*}$at
    }
}
proc bf_label {name layer x1 y1 x2 y2} {
    bf_box $x1 $y1 $x2 $y2
    label $name c $layer
    port make
}
proc bf_port {name layer x1 y1 x2 y2} {
    bf_rect $x1 $y1 $x2 $y2 $layer
    bf_label $name $layer $x1 $y1 $x2 $y2
}

# device geometry of an instance: finger width, l, fingers, strip centres, diffusion half width
proc bf_dev {inst} {
    set s [spice_sizes $::bf(schematic) $inst]
    set nf [expr {int(round([dict get $s nf]))}]
    set l [dict get $s l]
    set wf [expr {[dict get $s w] / $nf}]
    if {$nf == 1} {set pitch [expr {$l + 0.29}]} else {
        set pitch [expr {($l < 0.185 ? 0.19 : $l) + 0.29}]
    }
    set xs {}
    for {set j 0} {$j <= $nf} {incr j} {lappend xs [bf_g [expr {($j - $nf/2.0) * $pitch}]]}
    return [dict create wf $wf l $l nf $nf xs $xs half [expr {[lindex $xs end] + 0.145}]]
}
# the kit's generator, drawn once into its own cell and placed with its channel centre at (x, y)
proc bf_mos {d x y {botc 1}} {
    set p [sky130::sky130_fd_pr__nfet_01v8_defaults]
    dict set p w [dict get $d wf]; dict set p l [dict get $d l]; dict set p nf [dict get $d nf]
    dict set p guard 0; dict set p botc $botc
    set name sqn_buffer_n
    foreach k {w l nf botc} {append name _[string map {. p} [dict get $p $k]]}
    if {[lsearch [cellname list allcells] $name] < 0} {
        load $name -silent
        box values 0 0 0 0
        sky130::sky130_fd_pr__nfet_01v8_draw $p
        load $::bf(cur) -silent
    }
    # with the top contacts alone the generator centres its outline, not the channel
    if {!$botc} {set y [expr {$y + 0.155}]}
    bf_place $name $x $y
}
proc bf_unit_name {kind d} {
    return sqn_buffer_${kind}_[string map {. p} [dict get $d wf]_[dict get $d l]_[dict get $d nf]]
}

# follower and switch unit: even strips (the outer ones) on a metal2 comb over the upper half,
# odd strips on one over the lower half; the alternate gate pads joined by metal1 bars round the
# +x side to a pad for the via stack, centred 1.1 um right of the last strip
proc bf_cell_fet {d} {
    set name [bf_unit_name fet $d]
    if {[lsearch [cellname list allcells] $name] >= 0} {return $name}
    set parent $::bf(cur)
    bf_edit $name
    set hw [expr {[dict get $d wf] / 2.0}]
    set xs [dict get $d xs]
    set x0 [lindex $xs 0]; set xo [lindex $xs end]
    bf_mos $d 0 0
    bf_rect $x0 [expr {$hw+0.16}] [expr {$xo+0.65}] [expr {$hw+0.39}] m1
    bf_rect $x0 [expr {-$hw-0.39}] [expr {$xo+0.65}] [expr {-$hw-0.16}] m1
    bf_rect [expr {$xo+0.35}] [expr {-$hw-0.39}] [expr {$xo+0.65}] [expr {$hw+0.39}] m1
    bf_rect [expr {$xo+0.35}] -0.5 [expr {$xo+1.6}] 0.5 m1
    set j 0
    foreach x $xs {
        if {$j % 2 == 0} {
            bf_via 1 [expr {$x-0.13}] 0.48 [expr {$x+0.13}] [expr {$hw-0.48}]
        } else {
            bf_via 1 [expr {$x-0.13}] [expr {-$hw+0.48}] [expr {$x+0.13}] -0.48
        }
        incr j
    }
    bf_rect [expr {$x0-0.17}] 0.3 [expr {$xo+0.17}] [expr {$hw-0.3}] m2
    bf_rect [expr {[lindex $xs 1]-0.17}] [expr {-$hw+0.3}] [expr {[lindex $xs end-1]+0.17}] -0.3 m2
    bf_edit $parent
    return $name
}

# sink unit (gates contacted on top): drains (odd strips) on a metal2 bar over the channel,
# sources (even strips) down on metal1 to the sp bar, 0.3 um under the diffusion
proc bf_cell_sink {d} {
    set name [bf_unit_name sink $d]
    if {[lsearch [cellname list allcells] $name] >= 0} {return $name}
    set parent $::bf(cur)
    bf_edit $name
    set hw [expr {[dict get $d wf] / 2.0}]
    set xs [dict get $d xs]
    bf_mos $d 0 0 0
    set yb [expr {$hw + 0.3}]
    set j 0
    foreach x $xs {
        if {$j % 2 == 0} {
            bf_rect [expr {$x-0.115}] [expr {-$yb}] [expr {$x+0.115}] [expr {-$hw}] m1
        } else {
            bf_via 1 [expr {$x-0.13}] [expr {-$hw+0.2}] [expr {$x+0.13}] [expr {$hw-0.2}]
        }
        incr j
    }
    bf_rect [expr {[lindex $xs 0]-0.115}] [expr {-$yb-$::bf(sp_h)}] [expr {[lindex $xs end]+0.115}] [expr {-$yb}] m1
    bf_rect [expr {[lindex $xs 1]-0.17}] [expr {-$hw+0.16}] [expr {[lindex $xs end-1]+0.17}] [expr {$hw-0.16}] m2
    bf_edit $parent
    return $name
}

# x of the slots of a row of diffusions, gap apart, centred on x = 0
proc bf_row_x {halves gap} {
    set tot [expr {$gap * ([llength $halves] - 1)}]
    foreach h $halves {set tot [expr {$tot + 2*$h}]}
    set x [expr {-$tot/2.0}]; set xs {}
    foreach h $halves {
        lappend xs [bf_g [expr {$x + $h}]]
        set x [expr {$x + 2*$h + $gap}]
    }
    return $xs
}

proc sqn_draw_buffer {} {
    global bf
    bf_edit $bf(cell)
    set r $bf(ring_w)
    set g $bf(row_gap)
    lassign $bf(y_en) yen0 yen1

    # sink row in its written order; a dummy is one finger of its neighbour
    set halves {}
    set n [llength $bf(sink_row)]
    for {set i 0} {$i < $n} {incr i} {
        set slot [lindex $bf(sink_row) $i]
        if {$slot eq "dummy"} {
            set d [bf_dev [lindex $bf(sink_row) [expr {$i ? $i-1 : 1}]]]
            set h [expr {[dict get $d l]/2.0 + 0.29}]
            dict set d nf 1
            dict set d xs [list [expr {-$h+0.145}] [expr {$h-0.145}]]
            dict set d half $h
        } else {
            set d [bf_dev $slot]
        }
        set dev($slot) $d
        lappend halves [dict get $d half]
    }
    set sxs [bf_row_x $halves $bf(sink_gap)]
    set xin [expr {[lindex $sxs end] + [lindex $halves end] + $bf(tap_gap)}]
    set xout [expr {$xin + $r}]

    # row heights from the devices (half finger width plus the gate pads)
    foreach inst [concat $bf(followers) $bf(switches)] {set dev($inst) [bf_dev $inst]}
    foreach {row insts} [list fol $bf(followers) sw $bf(switches) sink {xmsp xmd xmsn}] {
        set ht($row) 0.0
        foreach inst $insts {set ht($row) [expr {max($ht($row), [dict get $dev($inst) wf]/2.0)}]}
    }
    set yw [expr {$bf(vss_top) + $g + $ht(sw) + 0.39}]
    set ysp0 [expr {$yw + $ht(sw) + 0.39 + $g}]
    set ysp1 [expr {$ysp0 + $bf(sp_h)}]
    set ys [expr {$ysp1 + 0.3 + $ht(sink)}]
    set ytp0 [expr {$ys + $ht(sink) + 0.39 + $g}]
    set ytp1 [expr {$ytp0 + $bf(tap_h)}]
    set yf [expr {$ytp1 + $g + $ht(fol) + 0.39}]
    set yvd0 [expr {$yf + $ht(fol) + 0.39 + $g}]
    set yvd1 [expr {$yvd0 + $bf(vdd_h)}]
    set ytop [bf_g [expr {$yvd1 + $g + $r + 0.125}]]

    set gate_x {}
    foreach slot $bf(sink_row) x $sxs {
        set d $dev($slot)
        set hw [expr {[dict get $d wf] / 2.0}]
        set ypad [expr {$ys + $hw + 0.39}]
        if {$slot eq "dummy"} {
            # dummy: gate, drain and source to the ring on metal1
            bf_mos $d $x $ys 0
            set xe [expr {$x < 0 ? -$xout : $xout}]
            bf_rect [expr {min($x-0.51, $xe)}] [expr {$ys+$hw-0.1}] [expr {max($x+0.51, $xe)}] $ypad m1
            continue
        }
        if {$slot eq "xmd"} {
            # diode: drains joined to the gate pads, sources down to the ring
            bf_mos $d $x $ys 0
            set j 0
            foreach k [dict get $d xs] {
                set xd [expr {$x+$k}]
                if {$j % 2} {
                    bf_rect [expr {$xd-0.2}] [expr {$ys-$hw+0.16}] [expr {$xd+0.2}] $ypad m1
                    bf_via 1 [expr {$xd-0.13}] [expr {$ys-$hw+0.2}] [expr {$xd+0.13}] [expr {$ys+$hw-0.2}]
                } else {
                    bf_rect [expr {$xd-0.15}] [expr {$r+0.125}] [expr {$xd+0.15}] [expr {$ys-$hw}] m1
                }
                incr j
            }
            # vbuf: metal2 from the drain down to the bottom edge
            bf_rect [expr {$x-0.2}] 0 [expr {$x+0.2}] [expr {$ys+$hw-0.2}] m2
            bf_label vbuf m2 [expr {$x-0.2}] 0 [expr {$x+0.2}] 0.5
        } else {
            bf_place [bf_cell_sink $d] $x $ys [expr {$x < 0 ? "h" : ""}]
            set sink_x($slot) $x
        }
        foreach k [dict get $d xs] {lappend gate_x [expr {$x+$k}]}
    }
    # vbuf: one metal1 bar over the gate pads of both sinks and the diode
    set hw [expr {[dict get $dev(xmd) wf] / 2.0}]
    bf_rect [tcl::mathfunc::min {*}$gate_x] [expr {$ys+$hw+0.16}] [tcl::mathfunc::max {*}$gate_x] [expr {$ys+$hw+0.39}] m1

    # each side: follower over the sink, switch under it
    foreach sink {xmsp xmsn} fol $bf(followers) sw $bf(switches) port_in {in_p in_n} port_out {out_p out_n} {
        set xc $sink_x($sink)
        set sg [expr {$xc < 0 ? -1 : 1}]
        set or [expr {$sg < 0 ? "h" : ""}]

        # follower: drains to vdd (upper comb), sources to out (lower comb), gate from the in strap
        set df $dev($fol)
        set hf [expr {[dict get $df wf] / 2.0}]
        bf_place [bf_cell_fet $df] $xc $yf $or
        set xg [expr {$xc + $sg * ([lindex [dict get $df xs] end] + 1.1)}]
        bf_stack 1 4 $xg $yf
        bf_stack 4 5 $xg $yf 0.59
        set wi [expr {$bf(in_w)/2.0}]
        bf_rect [expr {$xg-$wi}] [expr {$yf-1.0}] [expr {$xg+$wi}] $ytop m5
        bf_label $port_in m5 [expr {$xg-$wi}] [expr {$ytop-1.0}] [expr {$xg+$wi}] $ytop
        set vw [expr {$bf(vdd_w)/2.0}]
        bf_via 2 [expr {$xc-$vw+0.1}] [expr {$yf+0.6}] [expr {$xc+$vw-0.1}] [expr {$yf+$hf-0.6}]
        bf_rect [expr {$xc-$vw}] [expr {$yf+0.55}] [expr {$xc+$vw}] $yvd1 m3
        bf_via 2 [expr {$xc-$vw+0.1}] [expr {$yf-$hf+0.6}] [expr {$xc+$vw-0.1}] [expr {$yf-0.6}]
        bf_via 3 [expr {$xc-$vw+0.1}] [expr {$yf-$hf+0.6}] [expr {$xc+$vw-0.1}] [expr {$yf-0.6}]

        # output strap: follower sources, sink drains, down to the bottom edge
        set ow [expr {$bf(out_w)/2.0}]
        set hs [expr {[dict get $dev($sink) wf] / 2.0}]
        bf_rect [expr {$xc-$ow}] 0 [expr {$xc+$ow}] [expr {$yf-0.55}] m4
        bf_via 2 [expr {$xc-$ow+0.1}] [expr {$ys-$hs+0.3}] [expr {$xc+$ow-0.1}] [expr {$ys+$hs-0.3}]
        bf_via 3 [expr {$xc-$ow+0.1}] [expr {$ys-$hs+0.3}] [expr {$xc+$ow-0.1}] [expr {$ys+$hs-0.3}]
        bf_label $port_out m4 [expr {$xc-$ow}] 0 [expr {$xc+$ow}] 1.0

        # switch: drains up to the sp bar, sources down to the ring, gate to the en bus
        set de $dev($sw)
        set xw [expr {$xc - $sg * $bf(sw_in)}]
        bf_place [bf_cell_fet $de] $xw $yw $or
        set xe [expr {[lindex [dict get $de xs] end] + 0.17}]
        bf_rect [expr {$xw-$xe}] [expr {$yw+0.3}] [expr {$xw+$xe}] $ysp1 m2
        bf_via 1 [expr {$xw-$xe+0.1}] [expr {$ysp0+0.07}] [expr {$xw+$xe-0.1}] [expr {$ysp1-0.07}]
        bf_rect [expr {$xw-$xe}] [expr {0.125+0.05}] [expr {$xw+$xe}] [expr {$yw-0.3}] m2
        bf_via 1 [expr {$xw-$xe+0.1}] [expr {0.125+0.17}] [expr {$xw+$xe-0.1}] [expr {0.125+$r-0.17}]
        set xg [expr {$xw + $sg * ([lindex [dict get $de xs] end] + 1.1)}]
        bf_stack 1 3 $xg $yw
        bf_rect [expr {$xg-0.2}] $yen0 [expr {$xg+0.2}] [expr {$yw+0.2}] m3
        set en_x($sg) $xg
    }

    # en bus (metal3) between the switch gates, port at the bottom edge right of the axis
    bf_rect [expr {$en_x(-1)-0.2}] $yen0 [expr {$en_x(1)+0.2}] $yen1 m3
    bf_port en m3 1.5 0 2.0 $yen1

    # vdd bus (metal3) over the drain feeds, port up to the top edge on the axis
    set xv [expr {abs($sink_x(xmsn)) + $bf(vdd_w)/2.0}]
    bf_rect [expr {-$xv}] $yvd0 $xv $yvd1 m3
    bf_port vdd m3 -0.5 $yvd0 0.5 $ytop

    # ptap ring (vss) and a ptap bar between the sink and follower rows
    set ri 0.125
    set ytr [expr {$ytop - $ri}]
    bf_tap [expr {-$xout}] $ri $xout [expr {$ri+$r}]
    bf_tap [expr {-$xout}] [expr {$ytr-$r}] $xout $ytr
    bf_tap [expr {-$xout}] $ri [expr {-$xin}] $ytr
    bf_tap $xin $ri $xout $ytr
    bf_tap [expr {-$xin}] $ytp0 $xin $ytp1
    # the bottom side carries both switches' current: wider metal, port on the axis
    bf_rect [expr {-$xout}] $ri $xout $bf(vss_top) m1
    bf_label vss m1 -0.5 $ri 0.5 $bf(vss_top)
}
