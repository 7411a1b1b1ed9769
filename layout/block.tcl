# draws one drawn block of the macro (not the core) and writes build/layout/sqn_BLOCK.gds:
#   SQN_BLOCK=lna magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc layout/block.tcl
set here [file dirname [file normalize [info script]]]
cd [file dirname $here]
set block $::env(SQN_BLOCK)
source $here/sizes.tcl
source $here/part_$block.tcl

snap internal
# Magic exits 0 after a Tcl error in a script, so an error in the drawing must quit by hand
if {[catch {sqn_draw_$block} err]} {
    puts "block.tcl: drawing sqn_$block failed: $err"
    quit 1 -noprompt
}
load sqn_$block -silent

# the GDS is written before any DRC run: Magic's DRC loads its own CIF style, and a GDS
# written after it loses the resistor implant layer
file mkdir build/layout
cif ostyle gdsii
gds write build/layout/sqn_$block.gds
puts "block.tcl: wrote build/layout/sqn_$block.gds"
quit -noprompt
