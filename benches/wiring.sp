* wiring -- the whole macro at fixed codes, no trim: gain, peak, rejection and NF per band
* codes come in as parameters (signoff sim ... --at), so two netlists of the same macro
* (C-only extraction with the wiring estimates, or Magic's resistance extraction) are
* compared at the same codes
.include spice/sqn_coil.spice
.include spice/sqn_core.spice
.include spice/susqen.spice
.include benches/lib/fixture.sp
.param word_1g8=28 q_1g8=7 word_2g0=9 q_2g0=7
vvdd vdd 0 {vdd}
ven ens 0 {vdd}
vgen gen 0 dc 0 ac 1
.csparam word_1g8 = {word_1g8}
.csparam q_1g8 = {q_1g8}
.csparam word_2g0 = {word_2g0}
.csparam q_2g0 = {q_2g0}
.control
setplot const
let wr_band = 0
let wr_word = word_1g8
let wr_q = q_1g8
let ftarget = 1.8e9
.endc
.include benches/lib/wiring1.sp
.include benches/lib/nf.sp
.control
echo "nf_1g8_db = $&nf_db"
setplot const
let wr_band = 1
let wr_word = word_2g0
let wr_q = q_2g0
let ftarget = 2.0e9
.endc
.include benches/lib/wiring1.sp
.include benches/lib/nf.sp
.control
echo "nf_2g0_db = $&nf_db"
.endc
