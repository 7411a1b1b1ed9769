# sqn_core.tcl -- draws Susqen's core, sqn_core (spice/sqn_core.spice): the coarse and fine
# banks (one cell, sqn_capbank) above the pair and its DAC sqn_negres, joined on the tank's
# axis. `make layout` runs it:
#   magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc layout/sqn_core.tcl
# and it writes build/layout/sqn_core.gds (never committed).
#
# The two parts are drawn by their own procs (layout/part_capbank.tcl, layout/part_negres.tcl),
# each a cell of unit cells drawn once and placed as copies in a matched order, with the tank nodes
# on two metal5 straps at x = -12 (tp) and x = +12 (tn) over its whole height. Here the straps
# are bridged, the two substrate rings joined, vdd brought from the pair's bottom edge to the
# bank's top edge round the right side on metal4, and every port labelled in the top cell.
# Units: um; the tank's axis is x = 0.
set here [file dirname [file normalize [info script]]]
cd [file dirname $here]
source $here/part_capbank.tcl
source $here/part_negres.tcl

set core(gap)   4.0          ;# between the pair's top edge (y = 0) and the bank's bottom edge
set core(strap) {10.0 14.0}  ;# metal5 tank straps, |x| range (both parts draw theirs there)
set core(pin)   1.0          ;# length of the port stubs drawn past the parts' edges
set core(vdd_w) 1.0

proc core_box {x1 y1 x2 y2} {
    box values [format %.3fum $x1] [format %.3fum $y1] [format %.3fum $x2] [format %.3fum $y2]
}
proc core_rect {x1 y1 x2 y2 layer} { core_box $x1 $y1 $x2 $y2; paint $layer }
# a port: a stub of metal in the top cell over the part's pin, with the label on it
proc core_pin {name layer x1 y1 x2 y2} { core_rect $x1 $y1 $x2 $y2 $layer; label $name c $layer }

snap internal
sqn_draw_capbank
sqn_draw_negres
cellname create sqn_core
load sqn_core -silent
# the pair with its top edge at y = 0, the bank with its bottom edge at y = gap
core_box 0 0 0 0
getcell sqn_negres child 0 0 parent 0um 0um
getcell sqn_capbank child 0 0 parent 0um [format %.3fum $core(gap)]
set yb $core(gap)                               ;# bank's bottom edge
# the parts' outlines, in internal units of 5 nm, as Magic has them
proc core_bbox {cell} {
    load $cell -silent
    select top cell
    set b [box values]
    load sqn_core -silent
    return [lmap v $b {expr {$v * 0.005}}]
}
lassign [core_bbox sqn_capbank] bx0 by0 bx1 by1
lassign [core_bbox sqn_negres] nx0 ny0 nx1 ny1
set ytop [expr {$yb + $by1}]                    ;# bank's top edge
set ybot $ny0                                   ;# pair's bottom edge
set core(vdd_x) [expr {max($bx1, $nx1) + 6.0}]
select clear

# tank: the straps bridged across the gap, straight and mirrored (equal on tp and tn)
lassign $core(strap) s0 s1
core_pin tp metal5 -$s1 -0.5 -$s0 [expr {$yb + 0.5}]
core_pin tn metal5  $s0 -0.5  $s1 [expr {$yb + 0.5}]

# vss: the two substrate rings joined on metal1 on both sides of the axis, clear of the straps
foreach {x0 x1} {-28 -18 18 28} { core_rect $x0 -0.6 $x1 [expr {$yb + 0.6}] metal1 }
core_pin vss metal1 -28 -0.6 -18 [expr {$yb + 0.6}]

# the banks' code pins tune2..0, ftune1..0 (metal3) at the bank's top edge, extended up
# (positions from the part)
foreach pin $cb(ports) {
    lassign $pin name layer x0 y0 x1 y1
    if {[string match *tune* $name]} {
        core_pin $name $layer $x0 [expr {$yb + $y0}] $x1 [expr {$yb + $y1 + $core(pin)}]
    } elseif {$name eq "vdd"} {
        set bvdd [list $x0 $x1]
    }
}
# the pair's code pins and en (metal3) at its bottom edge, extended down
foreach {name xc} {q3 -7.2 q2 -2.8 q1 1.6 q0 6.0 en -9.0} {
    core_pin $name metal3 [expr {$xc - 0.15}] [expr {$ybot - $core(pin)}] [expr {$xc + 0.15}] [expr {$ybot + 0.4}]
}
# vbn (metal2) at the pair's left edge, extended left
core_pin vbn metal2 [expr {$nx0 - $core(pin)}] -19.055 [expr {$nx0 + 0.5}] -18.695

# vdd: the pair's pin (metal3, x = 9.4, bottom edge) and the bank's (metal2, at the driver
# row's right end, top edge) joined by a metal4 path round the right side, outside both parts
set w $core(vdd_w)
set xv $core(vdd_x)
set yl [expr {$ybot - $core(pin) - 1.0}]        ;# below the pair's pins
set yh [expr {$ytop + $core(pin) + 1.0}]        ;# above the bank's pins
core_rect 9.25 [expr {$yl}] 9.55 [expr {$ybot + 0.4}] metal3
core_box 9.0 [expr {$yl - 0.1}] 9.8 [expr {$yl + 0.6}]
paint metal3
sky130::via3_draw
core_rect 9.0 [expr {$yl - 0.1}] [expr {$xv + $w}] [expr {$yl - 0.1 + $w}] metal4
core_rect $xv [expr {$yl - 0.1}] [expr {$xv + $w}] [expr {$yh + 0.1}] metal4
core_rect 9.0 [expr {$yh + 0.1 - $w}] [expr {$xv + $w}] [expr {$yh + 0.1}] metal4
lassign $bvdd bv0 bv1
core_rect $bv0 [expr {$ytop - 0.4}] $bv1 [expr {$yh}] metal2
core_box [expr {$bv0 - 0.2}] [expr {$yh - 0.7}] [expr {$bv1 + 0.2}] [expr {$yh + 0.1}]
paint metal2
paint metal3
sky130::via2_draw
sky130::via3_draw
core_box $xv [expr {($yl + $yh)/2 - 0.5}] [expr {$xv + $w}] [expr {($yl + $yh)/2 + 0.5}]
label vdd c metal4

# write the GDS before any DRC run (Magic's DRC loads its own CIF style, and a GDS written
# after it loses the resistor implant layer)
file mkdir build/layout
cif ostyle gdsii
gds write build/layout/sqn_core.gds
puts "sqn_core.tcl: wrote build/layout/sqn_core.gds"
quit -noprompt
