# part_bias.tcl -- Magic procs that draw sqn_bias (spice/sqn_bias.spice); layout/block.tcl calls sqn_draw_bias

# rows, bottom to top. Each row sits on its own tap bar (vss under nfets, vdd in the n-well
# under pfets), faces up and owns the wiring channel above it.
#   {INST d g s}                  a device as the schematic sizes it, all fingers in one diffusion
#   {matched {INST d g s} ...}    one finger a unit cell, in common-centroid order, dummies at the ends
#   {res INST a b}  {mim INST top bottom}
# Matching: the constant-gm pair's 4:1 nfets in row 3 come out as D A A B A A D; the vp mirror
# bank (row 4) and its vpc cascodes (row 5) are each a common-centroid row of their own, so that
# a finger count changed in the schematic still gives a symmetric row (bs_centroid). The
# steep part's 4:9 feed mirror has row 7, the resistor-free core's 4:1 pair row 8 to itself and
# the core's pfet mirror row 9.
set bs(rows) {
    {n {
        {xi3n xd eni vss} {xi1n enb en vss} {xi2n eni enb vss} {xi4n xdb xd vss} {xi5n pdn xdb vss}
        {xi7na bstb eni i7} {xi7nb i7 xb vss} {xi8n bst bstb vss} {xpdk ks enb vss}
        {xmk2 k1 eni vss} {xmk1 vp ks k1} {xmk3 vpc ks k1} {xsbg vp bst gb}
        {xi6n xb eni vss}
    }}
    {p {
        {xi1p enb en vdd} {xi2p eni enb vdd} {xi3p xd eni vdd} {xi4p xdb xd vdd} {xi5p pdn xdb vdd}
        {xi6p xb eni vdd} {xi7pa bstb eni vdd} {xi7pb bstb xb vdd} {xi8p bst bstb vdd}
        {xpbg gb bst vdd} {xpuv vp eni vdd} {xpuc vpc eni vdd} {xpug pg eni vdd} {xmpk ks enb vdd}
        {xmpq kq enb vdd} {xqfl vf vq vdd}
    }}
    {n {
        {xsw1 s1 eni vss} {res xrs ns s1}
        {matched {xmn1 vp vn ns} {xmn2 vn vn s2}}
        {xsw2 s2 eni vss} {xmncp vpc vn vss} {xmns ks vn vss}
        {xdc1 vcas vcas c1} {xdc2 c1 c1 vss}
        {xpdv vn enb vss} {xpdb vb enb vss} {xpdf vbuf enb vss} {xpdc vcas enb vss} {xpdn vbn pdn vss}
    }}
    {p {
        {matched {xmp1 p1 vp vdd} {xmp2 p2 vp vdd} {xmpb pb vp vdd} {xmpn pn vp vdd}
                 {xmpf pf vp vdd} {xmpc vcas vp vdd}}
    }}
    {p {
        {matched {xmp1c vp vpc p1} {xmp2c vn vpc p2} {xmpbc vb vpc pb} {xmpnc vbn vpc pn}
                 {xmpfc vbuf vpc pf}}
    }}
    {p {
        {xpeo vbn pg vdd} {xpdl pg pg vdd} {xmpcd vpc vpc vdd}
        {xmbb bb1 gb vdd} {xmbbc vb vpc bb1} {xmbc bc1 gb vdd} {xmbcc vcas vpc bc1}
        {mim xcpg pg vdd} {mim xcd xd vss} {mim xcb xb vss}
    }}
    {n {
        {matched {xnef vf vf vss} {xnec pg vf vss}} {xmnq kq vf vss} {xmk4 vq kq k1}
        {xpdq kq enb vss} {xpda va enb vss} {xpdr vr enb vss} {xpde vf enb vss}
    }}
    {n {
        {matched {xoa va va vss} {xob vq va ox}} {xor ox vr vss} {xod vr vr vss}
    }}
    {p {
        {matched {xq1 va vq vdd} {xq2 vq vq vdd} {xq3 vr vq vdd} {xqf vf vq vdd}} {xpuq vq eni vdd}
    }}
}
set bs(ports)   {en vb vcas vbn vbuf vdd}   ;# m4 to the top edge; vss is the ring
set bs(dummies) 1       ;# dummy units at each end of a matched row
set bs(gap)     0.6     ;# device to device, beyond the gate via
set bs(ugap)    0.62    ;# unit to unit in a matched row
set bs(mimgap)  1.5
set bs(lu_reach) 12.0   ;# pdiff to n-tap is held under 15 um (LU.3)
set bs(ring_w)  0.6
set bs(margin)  1.0     ;# ring to the widest row
set bs(trk_w)   0.34    ;# channel tracks (metal3)
set bs(trk_p)   0.7
set bs(spn_w)   0.3     ;# spines (metal4) joining a net's tracks across channels
set bs(spn_p)   0.8
set bs(pin_w)   0.2     ;# metal2 from a strip or gate up to its track
set bs(rail_w)  1.2     ;# vdd and vss spines
set bs(strap_p) 3.0     ;# vias from a tap bar to the metal3 strap over it
set bs(schem)   spice/sqn_bias.spice

# ---- helpers ---------------------------------------------------------------------------------
proc bs_g {v} {return [expr {round($v / 0.005) * 0.005}]}
proc bs_box {x1 y1 x2 y2} {
    box values [format %.3fum [bs_g $x1]] [format %.3fum [bs_g $y1]] \
        [format %.3fum [bs_g $x2]] [format %.3fum [bs_g $y2]]
}
proc bs_rect {x1 y1 x2 y2 args} {
    if {!$::bs(draw)} return
    bs_box [expr {min($x1,$x2)}] [expr {min($y1,$y2)}] [expr {max($x1,$x2)}] [expr {max($y1,$y2)}]
    foreach l $args {paint $l}
}
# vias at (x, y) with the metals' minimum enclosure, the longer one along dir (v or h) for via1
proc bs_via {n x y {dir v}} {
    switch $n {
        1 {set h 0.13; set layers {m1 m2 via1}
           set e [expr {$dir eq "v" ? {0 0.03 0 0.03} : {0.03 0 0.03 0}}]}
        2 {set h 0.14; set layers {m2 m3 via2}; set e {0 0.045 0.025 0.025}}
        3 {set h 0.16; set layers {m3 m4 via3}; set e {0.03 0 0.005 0.005}}
    }
    lassign $layers lo hi cut
    lassign $e lx ly hx hy
    bs_rect [expr {$x-$h-$lx}] [expr {$y-$h-$ly}] [expr {$x+$h+$lx}] [expr {$y+$h+$ly}] $lo
    bs_rect [expr {$x-$h-$hx}] [expr {$y-$h-$hy}] [expr {$x+$h+$hx}] [expr {$y+$h+$hy}] $hi
    bs_rect [expr {$x-$h}] [expr {$y-$h}] [expr {$x+$h}] [expr {$y+$h}] $cut
}
proc bs_stack {x y} {
    bs_via 1 $x $y h
    bs_via 2 $x $y
    bs_via 3 $x $y
    bs_rect [expr {$x-0.3}] [expr {$y-0.21}] [expr {$x+0.3}] [expr {$y+0.21}] m3
}
# tap bar: diffusion, contacts, li and metal1
proc bs_tap {kind x1 y1 x2 y2} {
    set d [expr {$kind eq "p" ? "psd" : "nsd"}]
    set c [expr {$kind eq "p" ? "psc" : "nsc"}]
    bs_rect $x1 $y1 $x2 $y2 $d li m1
    bs_rect [expr {$x1+0.12}] [expr {$y1+0.12}] [expr {$x2-0.12}] [expr {$y2-0.12}] $c mcon
}
proc bs_place {cell x y {orient ""}} {
    if {!$::bs(draw)} return
    bs_box $x $y $x $y
    if {$orient eq ""} {
        getcell $cell child 0 0 parent [format %.3fum [bs_g $x]] [format %.3fum [bs_g $y]]
    } else {
        getcell $cell $orient child 0 0 parent [format %.3fum [bs_g $x]] [format %.3fum [bs_g $y]]
    }
}
# a kit device drawn by its generator into a cell of its own, once
proc bs_cell {dev pars} {
    set name sqn_bias_[string map {sky130_fd_pr__ ""} $dev]
    foreach {k v} $pars {append name _[string map {. p} [format %g $v]]}
    if {$::bs(draw) && [lsearch [cellname list allcells] $name] < 0} {
        set p [sky130::${dev}_defaults]
        foreach {k v} $pars {dict set p $k $v}
        load $name -silent
        box values 0 0 0 0
        sky130::${dev}_draw $p
        load sqn_bias -silent
    }
    return $name
}

# ---- the schematic ---------------------------------------------------------------------------
# model of an instance (the sizes come from spice_sizes, layout/sizes.tcl)
proc bs_model {inst} {
    if {![info exists ::bs(text)]} {
        set f [open $::bs(schem)]; set ::bs(text) [read $f]; close $f
    }
    foreach line [split $::bs(text) \n] {
        if {[regexp -nocase "^$inst\\s.*\\m(sky130_fd_pr__\\w+)" $line - model]} {return $model}
    }
    error "part_bias: no model for $inst"
}
proc bs_size {inst} {
    set s [spice_sizes $::bs(schem) $inst]
    if {![dict exists $s nf]} {dict set s nf 1}
    dict set s nf [expr {int(round([dict get $s nf]))}]
    return $s
}

# common-centroid order of devices with the given finger counts: half of each device's fingers
# (a device's spread evenly over the half, at (k + 1/2) / half) go left, the odd fingers in the
# middle, and the right half is the left one mirrored
proc bs_centroid {counts} {
    set keys {}
    set mid {}
    set i 0
    foreach {name n} $counts {
        set h [expr {$n / 2}]
        for {set k 0} {$k < $h} {incr k} {
            lappend keys [list [expr {($k + 0.5) / $h}] $i $name]
        }
        if {$n % 2} {lappend mid $name}
        incr i
    }
    set left {}
    foreach k [lsort -real -index 0 [lsort -integer -index 1 $keys]] {lappend left [lindex $k 2]}
    return [concat $left $mid [lreverse $left]]
}

# ---- one MOS at (x, yb): x its left diffusion edge, yb its diffusion bottom -------------------
# strips alternate s, d from the left; the gate pads (on top) join on a metal1 bar that runs right
# to the gate via, unless gate is {join y}, where the row draws one bar at y for all its units.
# Rail strips drop on metal1 to the row's tap bar; every other terminal goes up on metal2.
proc bs_mos {dev fw l nf x yb nets rail ybar {gate own} {dummy 0}} {
    set p [expr {$l + 0.29}]
    set ox [expr {$x + 0.145 + $nf * $p / 2.0}]
    set kind [expr {[string match *pfet* $dev] ? "p" : "n"}]
    set dy [expr {$kind eq "p" ? 0.18 : 0.155}]
    set plo [expr {$kind eq "p" ? 0.205 : 0.16}]
    set cell [bs_cell $dev [list w $fw l $l nf $nf guard 0 botc 0]]
    bs_place $cell $ox [expr {$yb + $fw / 2.0 + $dy}]
    lassign $nets d g s
    set xs {}
    for {set j 0} {$j <= $nf} {incr j} {lappend xs [expr {$ox + ($j - $nf / 2.0) * $p}]}
    set ytop [expr {$yb + $fw}]
    set ypad [expr {$ytop + $plo + 0.115}]
    set yc [expr {$yb + $fw / 2.0}]
    set xr [lindex $xs end]
    if {$dummy} {
        bs_rect [expr {[lindex $xs 0]-0.115}] [expr {$ybar-0.1}] [expr {$xr+0.115}] [expr {$ypad+0.115}] m1
        return [list [expr {$xr + 0.145}] $ypad]
    }
    for {set j 0} {$j <= $nf} {incr j} {
        set xj [lindex $xs $j]
        set net [expr {$j % 2 ? $d : $s}]
        if {$net eq $rail} {
            bs_rect [expr {$xj-0.115}] [expr {$ybar-0.1}] [expr {$xj+0.115}] [expr {$yb+0.1}] m1
        } else {
            bs_via 1 $xj $yc
            bs_pin $net $xj $yc
        }
    }
    set xg [expr {$xr + 0.5}]
    set xf [expr {$ox - ($nf / 2.0 - 0.5) * $p}]
    if {$gate eq "own"} {
        bs_rect [expr {$xf-0.1}] [expr {$ypad-0.115}] [expr {$xg+0.13}] [expr {$ypad+0.115}] m1
        bs_via 1 $xg $ypad h
        bs_pin $g $xg $ypad
    } else {
        # joined: the row draws one bar at gy over every unit's pad
        set gy [lindex $gate 1]
        if {abs($gy - $ypad) > 0.01} {
            bs_rect [expr {$xf-0.1}] [expr {$ypad-0.115}] [expr {$xf+0.1}] $gy m1
        }
    }
    return [list [expr {$xr + ($gate eq "own" ? 0.63 : 0.145)}] [expr {$ypad + 0.16}]]
}
# a metal2 pin of net at (x, y), to be taken up to its track in the row's channel
proc bs_pin {net x y {layer m2}} {
    lappend ::bs(pins) [list $::bs(row) $net $x $y $layer]
}

# ---- one row: items placed from x0, diffusion bottoms at y0 + 1.0 -----------------------------
# returns {width height}
proc bs_row {r x0 y0} {
    global bs
    set ::bs(row) $r
    lassign [lindex $bs(rows) $r] kind items
    set rail [expr {$kind eq "p" ? "vdd" : "vss"}]
    set ybar [expr {$y0 + 0.5}]
    set yb [expr {$y0 + 1.0}]
    set x $x0
    set top $yb
    foreach it $items {
        switch [lindex $it 0] {
            matched {
                set counts {}
                foreach d [lrange $it 1 end] {
                    set sz [bs_size [lindex $d 0]]
                    lappend counts [lindex $d 0] [dict get $sz nf]
                    set nets([lindex $d 0]) [lrange $d 1 3]
                    set fing([lindex $d 0]) [list [expr {[dict get $sz w] / [dict get $sz nf]}] [dict get $sz l]]
                }
                set order [bs_centroid $counts]
                if {$bs(draw)} {puts "part_bias: row $r matched order: $order"}
                lassign $fing([lindex $order 0]) dw dl
                set dev [bs_model [lindex $order 0]]
                set gnet [lindex $nets([lindex $order 0]) 1]
                # one slot for every unit, from the longest finger
                set slot 0
                set gy 0
                foreach u $order {
                    lassign $fing($u) fw fl
                    set slot [expr {max($slot, $fl + 0.58 + $bs(ugap))}]
                    set gy [expr {max($gy, $yb + $fw + ($kind eq "p" ? 0.205 : 0.16) + 0.115)}]
                }
                for {set k 0} {$k < $bs(dummies)} {incr k} {
                    lassign [bs_mos $dev $dw $dl 1 $x $yb {} $rail $ybar own 1] - t
                    set x [expr {$x + $slot}]; set top [expr {max($top, $t)}]
                }
                set xg0 [expr {$x + 0.29 + [lindex $fing([lindex $order 0]) 1] / 2.0 - 0.1}]
                foreach u $order {
                    lassign $fing($u) fw fl
                    bs_mos [bs_model $u] $fw $fl 1 $x $yb $nets($u) $rail $ybar [list join $gy]
                    set xv [expr {$x + 0.435 + $fl + 0.5}]
                    set x [expr {$x + $slot}]
                }
                set top [expr {max($top, $gy + 0.16)}]
                # the joined gate bar and its via, past the last unit
                bs_rect $xg0 [expr {$gy-0.115}] [expr {$xv+0.13}] [expr {$gy+0.115}] m1
                bs_via 1 $xv $gy h
                bs_pin $gnet $xv $gy
                set x [expr {$x + 0.7}]
                for {set k 0} {$k < $bs(dummies)} {incr k} {
                    lassign [bs_mos $dev $dw $dl 1 $x $yb {} $rail $ybar own 1] - t
                    set x [expr {$x + $slot}]; set top [expr {max($top, $t)}]
                }
                set x [expr {$x - $bs(ugap) + $bs(gap)}]
            }
            res {
                lassign $it - inst a b
                set sz [bs_size $inst]
                set w [dict get $sz w]; set l [dict get $sz l]
                set dev sky130_fd_pr__res_high_po_[string map {. p} [format %.2f $w]]
                set cell [bs_cell $dev [list w $w l $l guard 0]]
                # turned 90 degrees: the heads left and right
                set hl [expr {$l / 2.0 + 2.28}]
                set hw [expr {$w / 2.0 + 0.29}]
                set xc [expr {$x + $hl}]
                set yc [expr {$yb + $hw}]
                bs_place $cell $xc $yc 90
                set ht [expr {$l / 2.0 + 1.0}]
                foreach net [list $a $b] xp [list [expr {$xc - $ht}] [expr {$xc + $ht}]] {
                    bs_via 1 $xp $yc
                    bs_pin $net $xp $yc
                }
                set x [expr {$x + 2 * $hl + $bs(gap)}]
                set top [expr {max($top, $yc + $hw)}]
            }
            mim {
                lassign $it - inst t b
                set sz [bs_size $inst]
                set s [dict get $sz w]
                if {abs($s - [dict get $sz l]) > 1e-6} {error "part_bias: $inst is not square"}
                set x [expr {$x + $bs(mimgap) - $bs(gap)}]
                set cell [bs_cell sky130_fd_pr__cap_mim_m3_1 [list w $s l $s]]
                # the generator's capm sits 0.73 left of its origin, the bottom plate's contact
                # column (metal4) on its right
                set hx [expr {$s / 2.0 + 0.93}]
                set hy [expr {$s / 2.0 + 0.2}]
                set ox [expr {$x + $hx}]
                # its bottom plate keeps 1.34 um from the strap over the tap bar (capm.11)
                set oy [expr {$yb + 0.9 + $hy}]
                bs_place $cell $ox $oy
                set pt [expr {$oy + $s / 2.0 - 0.195}]
                bs_pin $t [expr {$ox - 0.73 - $s / 2.0 + 0.6}] [expr {$pt - 0.3}] m4
                bs_pin $b [expr {$ox + $s / 2.0 + 0.67}] [expr {$oy + $s / 2.0 - 0.2}] m4
                lappend bs(obst) [list $r [expr {$x - 0.5}] [expr {$x + 2 * $hx + 0.5}]]
                set x [expr {$x + 2 * $hx + $bs(mimgap)}]
                set top [expr {max($top, $oy + $hy)}]
            }
            default {
                lassign $it inst d g s
                set sz [bs_size $inst]
                set nf [dict get $sz nf]
                set fw [expr {[dict get $sz w] / $nf}]
                # a pfet taller than the latch-up reach of the row's tap gets a well tap beside it
                if {$kind eq "p" && $fw > $bs(lu_reach)} {
                    bs_tap n $x [expr {$ybar - 0.5}] [expr {$x + 0.5}] [expr {$yb + $fw}]
                    set x [expr {$x + 1.0}]
                }
                lassign [bs_mos [bs_model $inst] $fw [dict get $sz l] $nf $x $yb [list $d $g $s] $rail $ybar] xr t
                set x [expr {$xr + $bs(gap)}]
                set top [expr {max($top, $t)}]
            }
        }
    }
    return [list [expr {$x - $bs(gap) - $x0}] [expr {$top - $y0}]]
}

proc bs_spw {net} {return [expr {$net in {vdd vss} ? $::bs(rail_w) : $::bs(spn_w)}]}
proc bs_trky {r t} {return [expr {$::bs(chy,$r) + 0.35 + $t * $::bs(trk_p)}]}

# ---- the cell --------------------------------------------------------------------------------
proc sqn_draw_bias {} {
    global bs
    cellname create sqn_bias
    load sqn_bias -silent
    set nr [llength $bs(rows)]
    set rw $bs(ring_w)

    # pass 1: sizes and pins of every row, placed at x = 0, y = 0
    set bs(draw) 0
    set bs(pins) {}; set bs(obst) {}
    set wmax 0
    for {set r 0} {$r < $nr} {incr r} {
        lassign [bs_row $r 0 0] w h
        set rowsize($r) [list $w $h]
        set wmax [expr {max($wmax, $w)}]
    }
    set xi0 [expr {$rw + $bs(margin)}]
    set wmax [expr {ceil($wmax / 0.01) * 0.01}]
    set xi1 [expr {$xi0 + $wmax}]
    set xmax [expr {$xi1 + $bs(margin) + $rw}]
    for {set r 0} {$r < $nr} {incr r} {
        set rowx($r) [expr {round(($xi0 + ($wmax - [lindex $rowsize($r) 0]) / 2.0) / 0.01) * 0.01}]
    }
    # levels: row r is 2r, its channel 2r+1, the top ring 2 nr
    set pins {}
    foreach p $bs(pins) {
        lassign $p r net x y layer
        lappend pins [list $r $net [expr {$x + $rowx($r)}] $y $layer]
    }
    set obst {}
    foreach o $bs(obst) {
        lassign $o r xa xb
        lappend obst [list [expr {2*$r}] [expr {2*$r+1}] [expr {$xa + $rowx($r)}] [expr {$xb + $rowx($r)}]]
    }
    set top [expr {2 * $nr}]

    # nets: channels they have pins in, and the levels their spine must reach
    set nets {}
    foreach p $pins {
        lassign $p r net x
        if {![dict exists $nets $net]} {dict set nets $net {}}
        dict lappend nets $net [list [expr {2*$r+1}] $x]
    }
    set pmosrows {}
    for {set r 0} {$r < $nr} {incr r} {
        if {[lindex $bs(rows) $r 0] eq "p"} {lappend pmosrows [expr {2*$r}]}
    }
    set spines {}
    foreach net [dict keys $nets] {
        set lv {}; set xsum 0; set n 0
        foreach e [dict get $nets $net] {
            lappend lv [lindex $e 0]; set xsum [expr {$xsum + [lindex $e 1]}]; incr n
        }
        if {$net eq "vdd"} {set lv [concat $lv $pmosrows]}
        if {$net eq "vss"} {lappend lv $top}
        if {$net in $bs(ports)} {lappend lv $top}
        set lv [lsort -integer -unique $lv]
        if {[llength $lv] < 2} continue
        # the supplies enter at the middle, so the rows' rails drop alike on both halves
        set xp [expr {$net in {vdd vss} ? ($xi0 + $xi1) / 2.0 : $xsum / $n}]
        lappend spines [list $net [lindex $lv 0] [lindex $lv end] $xp]
    }
    # spine x: nearest free place to the mean of the net's pins, longest spines first
    set placed {}
    set bylen {}
    foreach s $spines {lappend bylen [list [expr {[lindex $s 2] - [lindex $s 1]}] {*}$s]}
    foreach s [lsort -decreasing -integer -index 0 $bylen] {
        lassign $s - net lo hi xp
        set found 0
        for {set k 0} {$k < 400 && !$found} {incr k} {
            set xc [bs_g [expr {$xp + (($k % 2) ? 1 : -1) * (($k + 1) / 2) * 0.4}]]
            if {$xc < $xi0 + 0.6 || $xc > $xi1 - 0.6} continue
            set ok 1
            foreach q $placed {
                lassign $q qnet qlo qhi qx
                set clear [expr {$bs(spn_p) + ([bs_spw $net] + [bs_spw $qnet]) / 2.0 - $bs(spn_w)}]
                if {$qlo <= $hi && $lo <= $qhi && abs($qx - $xc) < $clear} {set ok 0; break}
            }
            foreach o $obst {
                lassign $o olo ohi oxa oxb
                if {$olo <= $hi && $lo <= $ohi && $xc > $oxa - 0.3 && $xc < $oxb + 0.3} {set ok 0; break}
            }
            # metal2 pins and their vias stand in the channels: keep clear of them
            if {$ok} {
                foreach p $pins {
                    lassign $p pr pnet px - player
                    if {$pnet ne $net && $player eq "m4" && 2*$pr+1 >= $lo && 2*$pr <= $hi && abs($px - $xc) < $bs(spn_p)} {
                        set ok 0; break
                    }
                }
            }
            if {$ok} {set found 1; lappend placed [list $net $lo $hi $xc]}
        }
        if {!$found} {error "part_bias: no room for the spine of $net"}
        dict set spinex $net $xc
        dict set spinelv $net [list $lo $hi]
    }

    # tracks: per channel, each net's span (its pins and its spine), packed left edge first
    for {set r 0} {$r < $nr} {incr r} {
        set span {}
        foreach p $pins {
            lassign $p pr net x
            if {$pr != $r} continue
            if {![dict exists $span $net]} {dict set span $net [list $x $x]}
            lassign [dict get $span $net] a b
            dict set span $net [list [expr {min($a,$x)}] [expr {max($b,$x)}]]
        }
        foreach net [dict keys $span] {
            if {[dict exists $spinex $net]} {
                set xs [dict get $spinex $net]
                lassign [dict get $span $net] a b
                dict set span $net [list [expr {min($a,$xs)}] [expr {max($b,$xs)}]]
            }
        }
        set ends {}
        set trk($r) {}
        set byleft {}
        dict for {net v} $span {lappend byleft [list [lindex $v 0] $net]}
        foreach e [lsort -real -index 0 $byleft] {
            set net [lindex $e 1]
            lassign [dict get $span $net] a b
            set t 0
            while {$t < [llength $ends] && [lindex $ends $t] > $a - 0.9} {incr t}
            if {$t == [llength $ends]} {lappend ends $b} else {lset ends $t $b}
            # a lone pin's track is drawn long enough for metal3's least area
            set pad [expr {$b - $a < 0.15 ? 0.38 : 0.3}]
            dict set trk($r) $net [list $t [expr {$a - $pad}] [expr {$b + $pad}]]
        }
        set ntrk($r) [llength $ends]
    }

    # rows and channels upwards
    set y [expr {$rw + 0.8}]
    for {set r 0} {$r < $nr} {incr r} {
        set rowy($r) $y
        set chy($r) [expr {round(($y + [lindex $rowsize($r) 1] + 0.4) / 0.01) * 0.01}]
        set y [expr {$chy($r) + max(1.0, $ntrk($r) * $bs(trk_p) + 0.4)}]
    }
    set ymax [expr {$y + 0.8 + $rw}]

    # pass 2: draw
    set bs(draw) 1
    set bs(pins) {}
    for {set r 0} {$r < $nr} {incr r} {
        set kind [lindex $bs(rows) $r 0]
        set y0 $rowy($r)
        bs_row $r $rowx($r) $y0
        set xa [expr {$xi0 - 0.3}]; set xb [expr {$xi1 + 0.3}]
        # metal3 over each tap bar: the metal1 bar alone drops ~1.7 mV across the mirror row
        bs_rect $xa $y0 $xb [expr {$y0 + 0.5}] m3
        for {set xv [expr {$xa + 0.5}]} {$xv < $xb - 0.4} {set xv [expr {$xv + $bs(strap_p)}]} {
            if {abs($xv - [dict get $spinex vdd]) < 1.2} continue
            bs_via 1 $xv [expr {$y0 + 0.25}] h
            bs_via 2 $xv [expr {$y0 + 0.25}]
        }
        if {$kind eq "n"} {
            bs_tap p $rw $y0 [expr {$xmax - $rw}] [expr {$y0 + 0.5}]
        } else {
            bs_tap n $xa $y0 $xb [expr {$y0 + 0.5}]
            bs_rect [expr {$xa - 0.3}] [expr {$y0 - 0.3}] [expr {$xb + 0.3}] \
                [expr {$y0 + [lindex $rowsize($r) 1] + 0.1}] nwell
        }
    }
    for {set r 0} {$r < $nr} {incr r} {set bs(chy,$r) $chy($r)}
    foreach p $bs(pins) {
        lassign $p r net x y layer
        set ty [bs_trky $r [lindex [dict get $trk($r) $net] 0]]
        if {$layer eq "m2"} {
            bs_rect [expr {$x - $bs(pin_w)/2}] $y [expr {$x + $bs(pin_w)/2}] $ty m2
            bs_via 2 $x $ty
        } else {
            bs_rect [expr {$x - 0.15}] $y [expr {$x + 0.15}] $ty m4
            bs_via 3 $x $ty
        }
    }
    set hw [expr {$bs(trk_w) / 2.0}]
    for {set r 0} {$r < $nr} {incr r} {
        dict for {net v} $trk($r) {
            lassign $v t a b
            set ty [bs_trky $r $t]
            bs_rect $a [expr {$ty - $hw}] $b [expr {$ty + $hw}] m3
        }
    }
    # spines, with their vias at the tracks and the taps
    dict for {net xs} $spinex {
        lassign [dict get $spinelv $net] lo hi
        set ys {}
        for {set r 0} {$r < $nr} {incr r} {
            if {[dict exists $trk($r) $net]} {
                set ty [bs_trky $r [lindex [dict get $trk($r) $net] 0]]
                bs_via 3 $xs $ty
                lappend ys $ty
            }
            if {$net eq "vdd" && [lindex $bs(rows) $r 0] eq "p"} {
                set ty [expr {$rowy($r) + 0.25}]
                bs_stack $xs $ty
                lappend ys $ty
            }
        }
        if {$net eq "vss"} {
            set ty [expr {$ymax - $rw / 2.0}]
            bs_stack $xs $ty
            lappend ys $ty
        }
        if {$net in $bs(ports)} {lappend ys $ymax}
        set y1 [tcl::mathfunc::min {*}$ys]; set y2 [tcl::mathfunc::max {*}$ys]
        set hs [expr {[bs_spw $net] / 2.0}]
        bs_rect [expr {$xs - $hs}] [expr {$y1 - 0.165}] [expr {$xs + $hs}] [expr {min($y2 + 0.165, $ymax)}] m4
        if {$net in $bs(ports)} {
            bs_box [expr {$xs - $hs}] [expr {$ymax - 0.5}] [expr {$xs + $hs}] $ymax
            label $net c metal4
        }
    }
    foreach port $bs(ports) {
        if {![dict exists $spinex $port]} {error "part_bias: port $port has no spine"}
    }

    # ptap ring (vss)
    bs_tap p 0 0 $xmax $rw
    bs_tap p 0 [expr {$ymax - $rw}] $xmax $ymax
    bs_tap p 0 0 $rw $ymax
    bs_tap p [expr {$xmax - $rw}] 0 $xmax $ymax
    bs_box 2 0 4 $rw
    label vss c metal1
    set bs(size) [list $xmax $ymax]
}
