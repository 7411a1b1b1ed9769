# part_capbank.tcl -- Magic procs that draw the tank's capacitor banks in one cell, sqn_capbank:
# the coarse bank (spice/sqn_capbank.spice: fixed MIMs as anti-parallel halves, seven switched
# units sqn_capunit, MIM - NMOS switch - MIM, in binary groups 1, 2, 4) and the fine bank
# (spice/sqn_finebank.spice: three units sqn_fineunit, a quarter of the coarse unit, in groups
# 1, 2), with one driver sqn_capdrv a bit. Source it under the sky130A magicrc and call
# sqn_draw_capbank. (LVS flattens the core, so one cell may hold both schematic blocks.)
#
# How the parts join (layout/sqn_core.tcl): the cell lies at y >= 0 with its bottom edge at y = 0;
# the tank's axis is x = 0; tp and tn run over the whole height on metal5 straps at x in [-14,-10]
# and [10,14]; tune2..0, ftune1..0 and vdd reach the top edge (metal3, metal2); a ptap ring (vss)
# goes round.
#
# Floor plan, bottom to top:
#   ring | fixed rows (a MIM pair each) | units (column) | metal3 tracks | drivers | ring
# Every unit is mirrored about x = 0: the tp-side MIM at x < 0 under the tp strap, the tn-side
# MIM at x > 0, the switch on the axis, the bias resistors outside the MIMs, the nb buses
# (metal2) outside the resistors, the g buses (metal4) on the axis. The fine unit is drawn by
# the same proc from its own MIM side and switch size, at the coarse unit's pitch and columns
# (pull-downs, MIM inner edge, resistors, buses): only its switch and its MIMs are smaller.
# Units: um. The MIM sides are variables; placement and wiring follow them.

# ---- sizes (the ladder: one edit here and a rebuild) ------------------------------------------
set cb(mim_u)   12.15  ;# unit MIM side (xca, xcb)
set cb(mim_f)   8.7   ;# fixed MIM side (xcf*)
set cb(n_fix)   4      ;# fixed MIMs: an even count, half with the bottom plate on each node
set cb(sw_w)    5.85   ;# switch finger width (W = sw_w * sw_nf = 81.9)
set cb(sw_nf)   14     ;# switch fingers, drawn as two halves of sw_nf/2 (8 + 8 strips: a, b
                       ;# get the same junction area, where one 14-finger device gives 8 + 7)
set cb(sw_l)    0.15
set cb(fmim_u)  6.15   ;# fine unit (sqn_fineunit): MIM side, a quarter of the unit's step
set cb(fsw_w)   3.7    ;#   switch finger width (W = fsw_w * fsw_nf = 22.2)
set cb(fsw_nf)  6      ;#   switch fingers, two halves of 3 (4 + 4 strips: a, b alike)
set cb(pd_w)    1.0    ;# ON-state pull-downs xpa, xpb
set cb(r_w)     0.35   ;# bias resistors xra, xrb: res_high_po 0.35 x 50.9 um, folded in an
set cb(r_l)     50.9   ;#   even number of series segments to fit a unit's height (6 here:
                       ;#   each segment a node more in every simulation of the core)
set cb(dn1_w)   1.0    ;# driver: inverter 1 (drives nb), NMOS
set cb(dp1_w)   4.0    ;#   PMOS, 2 fingers
set cb(dn2_w)   2.0    ;# inverter 2 (drives g), NMOS
set cb(dp2_w)   4.0    ;#   PMOS, 2 fingers
set cb(d_l)     0.15

# ---- placement -------------------------------------------------------------------------------
# the bits: code pin and unit cell of each (0..2 the coarse bank, 3 and 4 the fine bank)
set cb(pins)    {tune0 tune1 tune2 ftune0 ftune1}
set cb(cells)   {sqn_capunit sqn_capunit sqn_capunit sqn_fineunit sqn_fineunit}
# bit of each unit, bottom to top: bits 1, 2 and 4 centred on the column's middle, bits 0 and 3
# in the two slots either side of it
set cb(order)   {4 2 1 2 0 3 2 1 2 4}
set cb(strap)   {10.0 14.0}   ;# metal5 tank straps, |x| range (the core joins the parts there)
set cb(ring_w)  0.6           ;# ptap ring width
set cb(trk_w)   0.5           ;# metal3 track width
set cb(trk_p)   1.0           ;# metal3 track pitch
set cb(bus_w)   0.5           ;# nb bus (metal2) and g bus (metal4) width
set cb(bus_p)   1.0           ;# nb bus pitch
set cb(gbus_x)  {-3.0 -1.5 0.0 1.5 3.0} ;# g bus centres of bits 0..4 on the axis
set cb(drv_w)   6.6           ;# driver cell width (the five abut)
set cb(drv_h)   10.0          ;# driver cell height (vss rail at 0, vdd rail at the top)
set cb(fix_gap) 0.6           ;# fixed rows to the ring and to the units

# ---- drawing helpers ---------------------------------------------------------------------------
proc cb_g {v} {return [expr {round($v / 0.005) * 0.005}]}   ;# 5 nm grid
proc cb_box {x1 y1 x2 y2} {
    box values [format %.3fum [cb_g $x1]] [format %.3fum [cb_g $y1]] \
        [format %.3fum [cb_g $x2]] [format %.3fum [cb_g $y2]]
}
proc cb_rect {x1 y1 x2 y2 args} {
    cb_box $x1 $y1 $x2 $y2
    foreach l $args {paint $l}
}
# a via over the box (x1 y1 x2 y2): cuts as the box allows, with the metal surrounds
# (the kit's: via1 0.26 / via2 0.28 / via3 0.32 / via4 1.18 minimum, mcon 0.17)
proc cb_via {n x1 y1 x2 y2} {
    switch $n {
        0 {set lo li; set hi m1; set glo 0.0;  set ghi 0.06}
        1 {set lo m1; set hi m2; set glo 0.04; set ghi 0.04}
        2 {set lo m2; set hi m3; set glo 0.05; set ghi 0.05}
        3 {set lo m3; set hi m4; set glo 0.03; set ghi 0.03}
        4 {set lo m4; set hi m5; set glo 0.0;  set ghi 0.12}
    }
    set c [lindex {mcon via1 via2 via3 via4} $n]
    cb_rect [expr {$x1-$glo}] [expr {$y1-$glo}] [expr {$x2+$glo}] [expr {$y2+$glo}] $lo
    cb_rect [expr {$x1-$ghi}] [expr {$y1-$ghi}] [expr {$x2+$ghi}] [expr {$y2+$ghi}] $hi
    cb_rect $x1 $y1 $x2 $y2 $c
}
# a via stack from layer lo to layer hi (0 = li..m1, 1 = m1..m2, ...) over one box
proc cb_stack {lo hi x1 y1 x2 y2} {
    for {set n $lo} {$n < $hi} {incr n} {
        set e [lindex {0.0 0.0 0.01 0.02} $n]
        cb_via $n [expr {$x1-$e}] [expr {$y1-$e}] [expr {$x2+$e}] [expr {$y2+$e}]
    }
}
# substrate (p) or well (n) tap bar: diffusion, contacts, li and metal1
proc cb_tap {kind x1 y1 x2 y2} {
    set d [expr {$kind eq "p" ? "psd" : "nsd"}]
    set c [expr {$kind eq "p" ? "psc" : "nsc"}]
    cb_rect $x1 $y1 $x2 $y2 $d li m1
    cb_rect [expr {$x1+0.12}] [expr {$y1+0.12}] [expr {$x2-0.12}] [expr {$y2-0.12}] $c
    cb_rect [expr {$x1+0.12}] [expr {$y1+0.12}] [expr {$x2-0.12}] [expr {$y2-0.12}] mcon
}
proc cb_edit {cell} {
    set ::cb(cur) $cell
    load $cell -silent
}
# place a copy of cell with its origin at (x, y); orient: "" (as drawn), h (mirrored, x -> -x),
# 180 (turned about its origin)
proc cb_place {cell x y {orient ""}} {
    cb_box $x $y $x $y
    if {$orient eq ""} {
        getcell $cell child 0 0 parent [format %.3fum $x] [format %.3fum $y]
    } else {
        getcell $cell $orient child 0 0 parent [format %.3fum $x] [format %.3fum $y]
    }
}
# one kit device drawn by its generator into its own cell (once) and placed at (x, y)
proc cb_dev {dev pars x y {orient ""}} {
    set p [sky130::${dev}_defaults]
    foreach {k v} $pars {dict set p $k $v}
    set name sqn_capbank_d_[lindex [split $dev _] end-1]_[lindex [split $dev _] end]
    foreach {k v} $pars {append name _[string map {. p - m} $v]}
    if {[lsearch [cellname list allcells] $name] < 0} {
        load $name -silent
        box values 0 0 0 0
        sky130::${dev}_draw $p
        load $::cb(cur) -silent
    }
    # with the gate contact on top only, the generator centres its bounding box, not the channel:
    # the channel sits 0.155 um low
    if {[dict exists $p botc] && [dict get $p botc] == 0 && [dict get $p topc] == 1} {
        set y [expr {$y + 0.155}]
    }
    cb_place $name $x $y $orient
}
# the generator's MIM cell has the capm centred 0.73 um left of its origin (the bottom-plate
# contact column is on its right): place it by the capm centre (xc, yc)
proc cb_mim {side xc yc {orient ""}} {
    set dx [expr {$orient eq "h" ? -0.73 : ($orient eq "180" ? -0.73 : 0.73)}]
    cb_dev sky130_fd_pr__cap_mim_m3_1 [list w $side l $side] [expr {$xc + $dx}] $yc $orient
}

# ---- derived geometry --------------------------------------------------------------------------
# a unit's switch of nf fingers of w, as two halves: strip pitch 0.48 (L = 0.15 with alternating
# gate contacts). Returns nfh (fingers a half), hx (half centre |x|, nsdm 0.38 apart), xo (outer
# strip |x|), xg1 xg2 (gate metal1 verticals |x|), ys (switch centre)
proc cb_switch {w nf} {
    set nfh [expr {$nf / 2}]
    set hx  [cb_g [expr {$nfh * 0.24 + 0.47}]]
    set xo  [expr {$hx + $nfh * 0.24}]
    set xg1 [cb_g [expr {$xo + 0.35}]]
    return [list $nfh $hx $xo $xg1 [expr {$xg1 + 0.3}] [cb_g [expr {1.4 + $w / 2.0}]]]
}
proc cb_geometry {} {
    global cb
    set s $cb(mim_u)
    # the columns follow the coarse unit (the larger); the fine unit is drawn into them
    lassign [cb_switch $cb(sw_w) $cb(sw_nf)] - - - - xg2
    set cb(xpd)   [cb_g [expr {$xg2 + 0.75}]]                  ;# pull-down centre |x|
    set cb(gc)    [cb_g [expr {$cb(xpd) + 1.32}]]              ;# MIM capm inner edge |x|
    set cb(P_u)   [cb_g [expr {$s + 1.6}]]                     ;# unit pitch (capm.11: 1.34 to the next plate)
    # bias resistor: an even number of segments that fit between the unit's rails
    set lmax [expr {$cb(P_u) - 5.26}]
    set n [expr {int(ceil($cb(r_l) / $lmax))}]
    if {$n % 2} {incr n}
    set cb(r_n)   $n
    set cb(r_seg) [expr {round($cb(r_l) / $n / 0.01) * 0.01}]
    set cb(r_hw)  [expr {($n - 1) * 0.415 + 0.64}]             ;# resistor cell half width
    set cb(xr)    [cb_g [expr {$cb(gc) + $s + 0.2 + 1.0 + $cb(r_hw)}]]   ;# resistor centre |x|
    set cb(yr)    [cb_g [expr {($cb(P_u) + 0.5) / 2.0}]]
    set cb(xnb0)  [cb_g [expr {$cb(xr) + $cb(r_hw) + 1.0}]]   ;# innermost nb bus centre |x|
    set kmax [expr {[llength $cb(pins)] - 1}]                  ;# outermost nb bus
    set cb(xU)    [cb_g [expr {$cb(xnb0) + $kmax * $cb(bus_p) + $cb(bus_w) / 2.0 + 0.6}]]  ;# ring inner |x|
    set cb(xU)    [expr {max($cb(xU), [cb_fix_reach] + 0.8)}]
}
# how far the fixed rows reach in |x|
proc cb_fix_reach {} {
    global cb
    return [expr {$cb(gc) + $cb(mim_f) + 0.2}]
}

# ---- unit cell parts ---------------------------------------------------------------------------
# switch half: nfh fingers of w, strips alternately a, b (both halves alike)
proc cb_cell_swhalf {cell w nfh} {
    global cb
    cb_edit $cell
    box values 0 0 0 0
    set p [sky130::sky130_fd_pr__nfet_01v8_defaults]
    dict set p w $w; dict set p l $cb(sw_l); dict set p nf $nfh; dict set p guard 0
    sky130::sky130_fd_pr__nfet_01v8_draw $p
}
# bias resistor: r_n segments of r_seg in series (li jumpers alternately at the top and the
# bottom). Terminal a: the right segment's bottom end, lifted to metal3; terminal nb: the left
# segment's bottom end, on a metal1 stub going left.
proc cb_cell_res {} {
    global cb
    cb_edit sqn_capbank_res
    box values 0 0 0 0
    set p [sky130::sky130_fd_pr__res_high_po_0p35_defaults]
    dict set p w $cb(r_w); dict set p l $cb(r_seg); dict set p nx $cb(r_n); dict set p guard 0
    sky130::sky130_fd_pr__res_high_po_0p35_draw $p
    set n $cb(r_n); set hl [expr {$cb(r_seg) / 2.0}]
    for {set j 0} {$j < $n - 1} {incr j} {
        # segment j counted from the right; jumper j..j+1 at the top for even j
        set x1 [expr {($n - 1) / 2.0 * 0.83 - ($j + 1) * 0.83}]
        set x2 [expr {$x1 + 0.83}]
        if {$j % 2 == 0} {
            cb_rect [expr {$x1-0.175}] [expr {$hl+0.9}] [expr {$x2+0.175}] [expr {$hl+2.08}] li
        } else {
            cb_rect [expr {$x1-0.175}] [expr {-$hl-2.08}] [expr {$x2+0.175}] [expr {-$hl-0.9}] li
        }
    }
    set xa [expr {($n - 1) / 2.0 * 0.83}]
    cb_rect [expr {$xa-0.18}] [expr {-$hl-2.05}] [expr {$xa+0.18}] [expr {-$hl+0.05}] m1
    cb_stack 1 3 [expr {$xa-0.13}] [expr {-$hl-1.8}] [expr {$xa+0.13}] [expr {-$hl-0.3}]
    cb_rect [expr {$xa-0.2}] [expr {-$hl-1.85}] [expr {$xa+0.2}] [expr {-$hl-0.25}] m3
}

# ---- unit cell: sqn_capunit, sqn_fineunit ------------------------------------------------------
# One proc draws both: cell, its MIM side s, its switch's finger width w and finger count nf.
# Origin on the tank axis at the unit's bottom; pitch, pull-downs, MIM inner edge, resistors
# and stubs are the coarse unit's (cb_geometry), and the MIMs' bottom edges line up with the
# coarse MIMs'. Pins for the parent: g on a metal3 bar across the axis at y = cb(yg,cell) (a
# via3 to the bit's metal4 bus); nb on metal1 stubs at y = cb(ynb) over the bus region on both
# sides (a via1 to the bit's metal2 bus); the vss rail (metal1, y 0..0.5) runs to the ring.
proc cb_cell_unit {cell s w nf} {
    global cb
    lassign [cb_switch $w $nf] nfh hx xo xg1 xg2 ys
    set hw [expr {$w / 2.0}]
    set ym [cb_g [expr {($cb(P_u) - $cb(mim_u) + $s) / 2.0}]]   ;# MIM centre
    cb_cell_swhalf ${cell}_swh $w $nfh
    cb_edit $cell
    # switch: two halves side by side
    cb_place ${cell}_swh [expr {-$hx}] $ys
    cb_place ${cell}_swh $hx $ys
    set sa {}; set sb {}
    foreach xc [list [expr {-$hx}] $hx] {
        for {set i 0} {$i <= $nfh} {incr i} {
            set x [expr {$xc + ($i - $nfh / 2.0) * 0.48}]
            if {$i % 2 == 0} {lappend sa $x} else {lappend sb $x}
        }
    }
    # gate bars (metal1) over the generator's alternating poly contacts, joined at both sides
    set yb1 [expr {$ys - $hw - 0.39}]; set yb2 [expr {$ys - $hw - 0.16}]
    set yt1 [expr {$ys + $hw + 0.16}]; set yt2 [expr {$ys + $hw + 0.39}]
    cb_rect [expr {-$xg2}] $yb1 $xg2 $yb2 m1
    cb_rect [expr {-$xg2}] $yt1 $xg2 $yt2 m1
    cb_rect [expr {-$xg2}] $yb1 [expr {-$xg1}] $yt2 m1
    cb_rect $xg1 $yb1 $xg2 $yt2 m1
    # S/D combs (metal2): a over the upper half, b over the lower half
    set ya1 [expr {$ys + 0.3}]; set ya2 [expr {$ys + $hw - 0.3}]
    set yb_1 [expr {$ys - $hw + 0.3}]; set yb_2 [expr {$ys - 0.3}]
    foreach x $sa {
        cb_rect [expr {$x-0.13}] [expr {$ya1+0.14}] [expr {$x+0.13}] [expr {$ya2-0.14}] m1
        cb_via 1 [expr {$x-0.13}] [expr {$ya1+0.18}] [expr {$x+0.13}] [expr {$ya2-0.18}]
    }
    foreach x $sb {
        cb_rect [expr {$x-0.13}] [expr {$yb_1+0.14}] [expr {$x+0.13}] [expr {$yb_2-0.14}] m1
        cb_via 1 [expr {$x-0.13}] [expr {$yb_1+0.18}] [expr {$x+0.13}] [expr {$yb_2-0.18}]
    }
    set xv [expr {$cb(xpd) + 0.22}]          ;# pull-down drain |x| = via2 to the MIM plate
    cb_rect [expr {-$xv-0.3}] $ya1 [expr {[lindex $sa end]+0.2}] $ya2 m2
    cb_rect [expr {[lindex $sb 0]-0.2}] $yb_1 [expr {$xv+0.3}] $yb_2 m2
    # the combs reach the MIM bottom plates (metal3) through via2
    cb_via 2 [expr {-$xv-0.14}] [expr {$ya1+0.2}] [expr {-$xv+0.14}] [expr {$ya2-0.2}]
    cb_via 2 [expr {$xv-0.14}] [expr {$yb_1+0.2}] [expr {$xv+0.14}] [expr {$yb_2-0.2}]
    # pull-downs: xpa beside the a comb (left), xpb beside the b comb (right); drain outside,
    # source inside (li down to the rail), gate contact on top (metal1 to the gate vertical)
    set ypa [expr {$ys + $hw - 0.75 - $cb(pd_w) / 2.0}]
    set ypb [expr {$ys - $hw + 0.75 + $cb(pd_w) / 2.0}]
    set pdh [expr {$cb(pd_w) / 2.0}]
    foreach {sg yp} [list -1 $ypa 1 $ypb] {
        set xc [expr {$sg * $cb(xpd)}]
        cb_dev sky130_fd_pr__nfet_01v8 [list w $cb(pd_w) l $cb(sw_l) nf 1 topc 1 botc 0 guard 0] $xc $yp
        set xd [expr {$xc + $sg * 0.22}]; set xs [expr {$xc - $sg * 0.22}]
        cb_via 1 [expr {$xd-0.13}] [expr {$yp-$pdh+0.1}] [expr {$xd+0.13}] [expr {$yp+$pdh-0.1}]
        cb_rect [expr {$xs-0.085}] 0.3 [expr {$xs+0.085}] [expr {$yp-$pdh+0.1}] li
        set x1 [expr {min($xc - 0.145, $sg * $xg1)}]
        set x2 [expr {max($xc + 0.145, $sg * $xg1)}]
        cb_rect $x1 [expr {$yp+$pdh+0.16}] $x2 [expr {$yp+$pdh+0.39}] m1
    }
    # vss rail: metal1 over the whole width, substrate contacts under the switch
    cb_rect [expr {-$cb(xU)}] 0 $cb(xU) 0.5 m1
    cb_rect [expr {-$cb(xpd)-0.4}] 0.085 [expr {$cb(xpd)+0.4}] 0.415 li
    cb_rect [expr {-$xo}] 0.045 $xo 0.455 psd
    cb_rect [expr {-$xo+0.12}] 0.165 [expr {$xo-0.12}] 0.335 psc
    cb_rect [expr {-$cb(xpd)-0.3}] 0.165 [expr {$cb(xpd)+0.3}] 0.335 mcon
    # g pin: metal1 pad on the top gate bar, via1, via2 up to the metal3 bar across the g buses
    set yg [expr {$ys + $hw + 0.55}]
    set cb(yg,$cell) $yg
    cb_rect -0.3 $yt1 0.3 [expr {$yg+0.25}] m1
    cb_stack 1 3 -0.14 [expr {$yg-0.14}] 0.14 [expr {$yg+0.14}]
    set xgb [expr {[lindex $cb(gbus_x) end] + $cb(bus_w) / 2.0 + 0.3}]
    cb_rect [expr {-$xgb}] [expr {$yg-0.3}] $xgb [expr {$yg+0.3}] m3
    # MIMs: tp side (left) as drawn, tn side mirrored; the bottom-plate contact columns face the
    # axis on both, so a and b see the same metal
    set xm [expr {$cb(gc) + $s / 2.0}]
    cb_mim $s [expr {-$xm}] $ym
    cb_mim $s $xm $ym h
    # top plates to the straps. Magic has no via4 over the MIM contact, so each top plate's
    # metal4 goes on past the capm's top edge under its strap and a via4 row sits there; the
    # via4s are the parent's (Magic refuses a subcell's via4 under the parent's metal5 strap)
    lassign $cb(strap) sx1 sx2
    set vx1 [expr {max($sx1 + 0.15, $cb(gc) + 0.2)}]
    set vx2 [expr {min($sx2 - 0.15, $cb(gc) + $s - 0.2)}]
    set vy1 [expr {$ym + $s / 2.0}]; set vy2 [expr {$vy1 + 1.18}]
    cb_rect [expr {-$vx2}] [expr {$vy1-0.3}] [expr {-$vx1}] [expr {$vy2+0.02}] m4
    cb_rect $vx1 [expr {$vy1-0.3}] $vx2 [expr {$vy2+0.02}] m4
    set cb(u_v4,$cell) [list [list [expr {-$vx2}] $vy1 [expr {-$vx1}] $vy2] [list $vx1 $vy1 $vx2 $vy2]]
    # bias resistors outside the MIMs (tn side mirrored); a reaches the plate on metal3
    set hl [expr {$cb(r_seg) / 2.0}]
    set xa [expr {$cb(xr) - ($cb(r_n) - 1) / 2.0 * 0.83}]   ;# |x| of terminal a
    set xw [expr {$cb(xr) + ($cb(r_n) - 1) / 2.0 * 0.83}]   ;# |x| of terminal nb
    set ya1 [expr {$cb(yr) - $hl - 1.85}]; set ya2 [expr {$cb(yr) - $hl - 0.25}]
    set xp [expr {$cb(gc) + $s + 0.1}]
    cb_place sqn_capbank_res [expr {-$cb(xr)}] $cb(yr)
    cb_place sqn_capbank_res $cb(xr) $cb(yr) h
    cb_rect [expr {-$xp}] $ya1 [expr {-$xa}] $ya2 m3
    cb_rect $xa $ya1 $xp $ya2 m3
    # nb stubs over the bus region
    set cb(ynb) [cb_g [expr {$cb(yr) - $hl - 1.08}]]
    set xe [expr {$cb(xU) - 0.3}]
    cb_rect [expr {-$xe}] [expr {$cb(ynb)-0.22}] [expr {-$xw}] [expr {$cb(ynb)+0.22}] m1
    cb_rect $xw [expr {$cb(ynb)-0.22}] $xe [expr {$cb(ynb)+0.22}] m1
}

# ---- fixed half: one fixed MIM with its bottom-plate tail ----------------------------------------
# Origin at the row centre. The MIM lies left of the axis with its top plate under the tp strap;
# its bottom plate runs on a metal3 tail under the row to the tn strap. The row's other half is
# this cell turned 180 degrees: the same metal on tn as on tp.
proc cb_cell_fix {} {
    global cb
    set s $cb(mim_f); set gc $cb(gc)
    cb_edit sqn_capbank_fix
    set xm [expr {$gc + $s / 2.0}]
    cb_mim $s [expr {-$xm}] 0
    lassign $cb(strap) sx1 sx2
    # tail: metal3 1.3 high, 1.4 under the row's MIMs (capm.11), from the plate's outer end to
    # the tn strap, where a via3 lifts it to a metal4 pad
    set xo [expr {$gc + $s + 0.2}]
    set yt2 [expr {-$s / 2.0 - 1.4}]; set yt1 [expr {$yt2 - 1.3}]
    cb_rect [expr {-$xo}] $yt1 [expr {$sx2 - 0.1}] $yt2 m3
    cb_rect [expr {-$xo}] $yt2 [expr {-$xo + 1.0}] [expr {-$s / 2.0 - 0.1}] m3
    cb_via 3 [expr {$sx1 + 0.3}] [expr {$yt1 + 0.1}] [expr {$sx2 - 0.3}] [expr {$yt2 - 0.1}]
    cb_rect [expr {$sx1 + 0.3}] [expr {$yt1 + 0.06}] [expr {$sx2 - 0.3}] [expr {$yt2 - 0.06}] m4
    # the top plate's metal4 goes on up to the other half's tail pad (both tp): one via4 field (the
    # parent's) above the MIM serves both (Magic has no via4 over the MIM contact)
    cb_rect [expr {-$sx2+0.3}] [expr {$s/2.0-0.3}] [expr {-$sx1-0.3}] [expr {-$yt2+0.06}] m4
    set cb(f_v4) [list [list [expr {-$sx2+0.3}] [expr {$s/2.0+0.1}] [expr {-$sx1-0.3}] [expr {-$yt1-0.06}]]]
    set cb(f_h) [expr {$s + 2 * (1.4 + 1.3)}]
}

# ---- driver: sqn_capdrv ------------------------------------------------------------------------
# Origin at the lower left. The parent draws the rails over the driver row: vss (ptap, y 0..0.5),
# vdd (ntap, top 0.5) and the N-well. Pins: tune on metal3 going up at x = 1.45; nb and g on
# metal2 going down at x = 2.65 and 5.65.
proc cb_cell_drv {} {
    global cb
    set H $cb(drv_h); set l $cb(d_l)
    cb_edit sqn_capdrv
    set n1 [list w $cb(dn1_w) l $l nf 1 topc 1 botc 0 guard 0]
    set n2 [list w $cb(dn2_w) l $l nf 1 topc 1 botc 0 guard 0]
    set p1 [list w [expr {$cb(dp1_w)/2.0}] l $l nf 2 guard 0]
    set p2 [list w [expr {$cb(dp2_w)/2.0}] l $l nf 2 guard 0]
    set yn1 [expr {1.3 + $cb(dn1_w) / 2.0}]; set yn2 [expr {1.3 + $cb(dn2_w) / 2.0}]
    set yp [expr {4.5 + $cb(dp1_w) / 4.0}]
    set hp [expr {$cb(dp1_w) / 4.0}]
    cb_dev sky130_fd_pr__nfet_01v8 $n1 1.5 $yn1
    cb_dev sky130_fd_pr__nfet_01v8 $n2 4.5 $yn2
    cb_dev sky130_fd_pr__pfet_01v8 $p1 1.5 $yp
    cb_dev sky130_fd_pr__pfet_01v8 $p2 4.5 $yp
    foreach {xc yn wn} [list 1.5 $yn1 $cb(dn1_w) 4.5 $yn2 $cb(dn2_w)] {
        set yntop [expr {$yn + $wn / 2.0}]
        # NMOS source to the vss rail (li)
        cb_rect [expr {$xc-0.305}] 0.3 [expr {$xc-0.135}] [expr {$yn - $wn/2.0 + 0.1}] li
        # PMOS fingers joined by a poly bar under the diffusion (the generator alternates them)
        cb_rect [expr {$xc-0.405}] [expr {$yp-$hp-0.485}] [expr {$xc+0.405}] [expr {$yp-$hp-0.13}] poly
        # gate joint (metal1): NMOS top contact to PMOS bottom contact
        cb_rect [expr {$xc-0.25}] [expr {$yntop+0.16}] [expr {$xc+0.145}] [expr {$yp-$hp-0.205}] m1
        # the generator's unused top gate pad of PMOS finger 2: grown to metal1's minimum area
        cb_rect [expr {$xc+0.095}] [expr {$yp+$hp+0.205}] [expr {$xc+0.385}] [expr {$yp+$hp+0.55}] m1
        # PMOS sources: left one up to the vdd rail (li), right one through metal2
        cb_rect [expr {$xc-0.565}] [expr {$yp+$hp-0.1}] [expr {$xc-0.395}] [expr {$H-0.3}] li
        set xs [expr {$xc + 0.48}]
        cb_via 1 [expr {$xs-0.13}] [expr {$yp+0.2}] [expr {$xs+0.13}] [expr {$yp+$hp-0.1}]
        cb_rect [expr {$xs-0.13}] [expr {$yp+0.16}] [expr {$xs+0.13}] [expr {$H-0.1}] m2
        cb_via 1 [expr {$xs-0.13}] [expr {$H-0.38}] [expr {$xs+0.13}] [expr {$H-0.12}]
    }
    # tune: from inverter 1's gate joint up on metal3
    set yj [expr {1.3 + $cb(dn1_w) + 0.16 + 0.5}]
    cb_stack 1 3 1.31 [expr {$yj-0.14}] 1.59 [expr {$yj+0.14}]
    cb_rect 1.25 [expr {$yj-0.2}] 1.65 $H m3
    # nb: inverter 1's drains to inverter 2's gate joint, and down on metal2 at x = 2.65
    cb_via 1 1.59 [expr {$yn1-0.3}] 1.85 [expr {$yn1+0.3}]
    # (PMOS drains contacted on their lower half, sources on the upper half)
    cb_via 1 1.37 [expr {$yp-$hp+0.1}] 1.63 [expr {$yp-0.2}]
    cb_rect 2.45 0 2.85 [expr {$yp-0.16}] m2
    cb_rect 1.55 [expr {$yn1-0.34}] 2.85 [expr {$yn1+0.34}] m2
    cb_rect 1.33 [expr {$yp-$hp+0.06}] 2.85 [expr {$yp-0.16}] m2
    set yj2 [expr {1.3 + $cb(dn2_w) + 0.16 + 0.3}]
    cb_via 1 4.3 [expr {$yj2-0.13}] 4.56 [expr {$yj2+0.13}]
    cb_rect 2.45 [expr {$yj2-0.2}] 4.6 [expr {$yj2+0.2}] m2
    # g: inverter 2's drains, down on metal2 at x = 5.65
    cb_via 1 4.59 [expr {$yn2-0.3}] 4.85 [expr {$yn2+0.3}]
    cb_via 1 4.37 [expr {$yp-$hp+0.1}] 4.63 [expr {$yp-0.2}]
    cb_rect 5.45 0 5.85 [expr {$yp-0.16}] m2
    cb_rect 4.55 [expr {$yn2-0.34}] 5.85 [expr {$yn2+0.34}] m2
    cb_rect 4.33 [expr {$yp-$hp+0.06}] 5.85 [expr {$yp-0.16}] m2
}

# ---- the bank ----------------------------------------------------------------------------------
proc sqn_draw_capbank {} {
    global cb
    if {[lsearch [cellname list allcells] sqn_capbank] >= 0} {
        error "sqn_draw_capbank: sqn_capbank is drawn already in this session"
    }
    cb_geometry
    cb_edit sqn_capbank
    cb_cell_res
    cb_cell_unit sqn_capunit $cb(mim_u) $cb(sw_w) $cb(sw_nf)
    cb_cell_unit sqn_fineunit $cb(fmim_u) $cb(fsw_w) $cb(fsw_nf)
    cb_cell_fix
    cb_cell_drv
    cb_edit sqn_capbank
    set rw $cb(ring_w); set xU $cb(xU)
    # fixed rows: a MIM pair each, the second half turned 180 degrees (anti-parallel halves)
    set Pf [expr {$cb(f_h) + 0.5}]
    set e 0.13   ;# the ring's implant (psdm) grows 0.125 past its tap: the tap sits 0.13 in
    set y [expr {$e + $rw + $cb(fix_gap)}]
    for {set r 0} {$r < $cb(n_fix) / 2} {incr r} {
        set yc [cb_g [expr {$y + $cb(f_h) / 2.0}]]
        cb_place sqn_capbank_fix 0 $yc
        cb_place sqn_capbank_fix 0 $yc 180
        foreach v $cb(f_v4) {
            lassign $v x1 y1 x2 y2
            cb_via 4 $x1 [expr {$yc+$y1}] $x2 [expr {$yc+$y2}]
            cb_via 4 [expr {-$x2}] [expr {$yc-$y2}] [expr {-$x1}] [expr {$yc-$y1}]
        }
        set y [expr {$y + $Pf}]
    }
    # units in the column, bit order cb(order)
    set yu0 [cb_g [expr {$y + $cb(fix_gap) - 0.4}]]
    set nu [llength $cb(order)]
    set nb [llength $cb(pins)]
    set i 0
    foreach bit $cb(order) {
        set yu [expr {$yu0 + $i * $cb(P_u)}]
        set cell [lindex $cb(cells) $bit]
        cb_place $cell 0 $yu
        foreach v $cb(u_v4,$cell) {
            lassign $v x1 y1 x2 y2
            cb_via 4 $x1 [expr {$yu+$y1}] $x2 [expr {$yu+$y2}]
        }
        # g: via3 onto the bit's metal4 bus
        set xg [lindex $cb(gbus_x) $bit]
        set yg [expr {$yu + $cb(yg,$cell)}]
        cb_via 3 [expr {$xg-0.16}] [expr {$yg-0.16}] [expr {$xg+0.16}] [expr {$yg+0.16}]
        # nb: via1 onto the bit's metal2 bus on both sides
        set xb [expr {$cb(xnb0) + $bit * $cb(bus_p)}]
        set yb [expr {$yu + $cb(ynb)}]
        foreach sg {-1 1} {
            cb_via 1 [expr {$sg*$xb-0.13}] [expr {$yb-0.13}] [expr {$sg*$xb+0.13}] [expr {$yb+0.13}]
        }
        incr i
    }
    set yu_top [expr {$yu0 + $nu * $cb(P_u)}]
    # metal3 tracks over the column: nb0..nb4, then g0..g4 upwards
    set yc0 [expr {$yu_top + 0.6}]
    set ytrk {}
    for {set k 0} {$k < 2 * $nb} {incr k} {lappend ytrk [expr {$yc0 + $k * $cb(trk_p) + $cb(trk_w) / 2.0}]}
    set yd0 [cb_g [expr {$yc0 + 2 * $nb * $cb(trk_p) + 0.3}]]
    set H $cb(drv_h)
    set xd0 [expr {-$nb / 2.0 * $cb(drv_w)}]
    set bw [expr {$cb(bus_w) / 2.0}]; set tw [expr {$cb(trk_w) / 2.0}]
    set ybus0 [expr {$yu0 + 0.6}]
    set yg0 [expr {min($cb(yg,sqn_capunit), $cb(yg,sqn_fineunit))}]   ;# the lower g pin
    for {set k 0} {$k < $nb} {incr k} {
        set xb [expr {$cb(xnb0) + $k * $cb(bus_p)}]
        set yt [lindex $ytrk $k]
        # nb bus pair (metal2) up to track k, the track joins them
        foreach sg {-1 1} {
            cb_rect [expr {$sg*$xb-$bw}] $ybus0 [expr {$sg*$xb+$bw}] [expr {$yt+$tw}] m2
            cb_via 2 [expr {$sg*$xb-0.14}] [expr {$yt-0.14}] [expr {$sg*$xb+0.14}] [expr {$yt+0.14}]
        }
        cb_rect [expr {-$xb-$bw}] [expr {$yt-$tw}] [expr {$xb+$bw}] [expr {$yt+$tw}] m3
        # driver k's nb stub down to track k
        set xdn [expr {$xd0 + $k * $cb(drv_w) + 2.65}]
        cb_rect [expr {$xdn-0.2}] [expr {$yt-0.2}] [expr {$xdn+0.2}] $yd0 m2
        cb_via 2 [expr {$xdn-0.14}] [expr {$yt-0.14}] [expr {$xdn+0.14}] [expr {$yt+0.14}]
        # g bus (metal4) from the lowest unit up to track nb+k; driver k's g stub down to it
        set xg [lindex $cb(gbus_x) $k]
        set ytg [lindex $ytrk [expr {$nb + $k}]]
        cb_rect [expr {$xg-$bw}] [expr {$yu0 + $yg0 - 0.5}] [expr {$xg+$bw}] [expr {$ytg+$tw}] m4
        cb_via 3 [expr {$xg-0.16}] [expr {$ytg-0.16}] [expr {$xg+0.16}] [expr {$ytg+0.16}]
        set xdg [expr {$xd0 + $k * $cb(drv_w) + 5.65}]
        cb_rect [expr {$xdg-0.2}] [expr {$ytg-0.2}] [expr {$xdg+0.2}] $yd0 m2
        cb_via 2 [expr {$xdg-0.14}] [expr {$ytg-0.14}] [expr {$xdg+0.14}] [expr {$ytg+0.14}]
        cb_rect [expr {min($xg,$xdg)-0.3}] [expr {$ytg-$tw}] [expr {max($xg,$xdg)+0.3}] [expr {$ytg+$tw}] m3
        cb_place sqn_capdrv [expr {$xd0 + $k * $cb(drv_w)}] $yd0
    }
    # driver rails: vss (ptap) over the whole width, vdd (ntap) over the drivers, the N-well
    set xd1 [expr {-$xd0}]
    cb_rect [expr {-$xU}] $yd0 $xU [expr {$yd0+0.5}] m1
    cb_tap p [expr {$xd0-0.5}] [expr {$yd0+0.025}] [expr {$xd1+0.5}] [expr {$yd0+0.475}]
    cb_rect $xd0 [expr {$yd0+3.9}] $xd1 [expr {$yd0+$H+0.25}] nwell
    cb_tap n [expr {$xd0+0.3}] [expr {$yd0+$H-0.475}] [expr {$xd1-0.3}] [expr {$yd0+$H-0.025}]
    cb_rect $xd0 [expr {$yd0+$H-0.5}] $xd1 [expr {$yd0+$H}] m1
    # ring
    # ring: ptap inset by e so that the cell's edge is its metal, the ring's metal1 out to the edge
    set ytop [cb_g [expr {$yd0 + $H + 0.9 + $rw + $e}]]
    set xR [expr {$xU + $rw}]
    set xB [expr {$xR + $e}]
    cb_tap p [expr {-$xR}] $e $xR [expr {$e+$rw}]
    cb_tap p [expr {-$xR}] [expr {$ytop-$e-$rw}] $xR [expr {$ytop-$e}]
    cb_tap p [expr {-$xR}] $e [expr {-$xU}] [expr {$ytop-$e}]
    cb_tap p $xU $e $xR [expr {$ytop-$e}]
    cb_rect [expr {-$xB}] 0 $xB [expr {$e+$rw}] m1
    cb_rect [expr {-$xB}] [expr {$ytop-$e-$rw}] $xB $ytop m1
    cb_rect [expr {-$xB}] 0 [expr {-$xU}] $ytop m1
    cb_rect $xU 0 $xB $ytop m1
    # tank straps (metal5) over the whole height
    lassign $cb(strap) sx1 sx2
    cb_rect [expr {-$sx2}] 0 [expr {-$sx1}] $ytop m5
    cb_rect $sx1 0 $sx2 $ytop m5
    # ports: tune, ftune (metal3) and vdd (metal2) at the top edge
    set cb(ports) {}
    cb_port tp m5 [expr {-$sx2}] 0 [expr {-$sx1}] 1.0
    cb_port tn m5 $sx1 0 $sx2 1.0
    for {set k [expr {$nb - 1}]} {$k >= 0} {incr k -1} {
        set xt [expr {$xd0 + $k * $cb(drv_w) + 1.45}]
        cb_rect [expr {$xt-0.2}] [expr {$yd0+$H-0.1}] [expr {$xt+0.2}] $ytop m3
        cb_port [lindex $cb(pins) $k] m3 [expr {$xt-0.2}] [expr {$ytop-0.4}] [expr {$xt+0.2}] $ytop
    }
    set xv [expr {$xd1 - 0.6}]
    cb_via 1 [expr {$xv-0.13}] [expr {$yd0+$H-0.38}] [expr {$xv+0.13}] [expr {$yd0+$H-0.12}]
    cb_rect [expr {$xv-0.2}] [expr {$yd0+$H-0.45}] [expr {$xv+0.2}] $ytop m2
    cb_port vdd m2 [expr {$xv-0.2}] [expr {$ytop-0.4}] [expr {$xv+0.2}] $ytop
    cb_port vss m1 [expr {-$xB}] [expr {$ytop-$e-$rw}] [expr {-$xU}] $ytop
    set cb(bbox) [list [expr {-$xB}] 0 $xB $ytop]
}
proc cb_port {name layer x1 y1 x2 y2} {
    global cb
    cb_box $x1 $y1 $x2 $y2
    label $name c $layer
    port make
    lappend cb(ports) [list $name $layer $x1 $y1 $x2 $y2]
}
