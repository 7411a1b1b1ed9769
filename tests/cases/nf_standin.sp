* NF measure on a resistive stand-in with a closed-form noise figure
.param vdd=1.8
.include tests/cases/standin_resistive.spice
.include benches/lib/fixture.sp
vvdd vdd 0 {vdd}
vgen gen 0 dc 0 ac 1
ven ens 0 {vdd}
.control
set num_threads=1
let ftarget = 1.9e9
.endc
.include benches/lib/nf.sp
.end
