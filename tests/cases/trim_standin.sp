* trim on the ideal stand-in: the trim, peak and rejection measures against closed forms
.param vdd=1.8
.include tests/cases/standin_susqen.spice
.include benches/lib/fixture.sp
vvdd vdd 0 {vdd}
vgen gen 0 dc 0 ac 1
ven ens 0 {vdd}
.control
set num_threads=1
let ftarget = 2.0e9
let tr_full = 1
.endc
.include benches/lib/trim.sp
.control
echo "tune_word = $&tune_word"
echo "tune_code = $&tune_code"
echo "ftune_code = $&ftune_code"
echo "q_code = $&q_code"
echo "fpk = $&tr_fpk"
echo "gdb0 = $&tr_gdb0"
echo "rlo = $&tr_rlo"
echo "rhi = $&tr_rhi"
.endc
.end
