* supply -- supply ripple (row supply_ripple, 20 mismatch samples at each corner): per band,
* the trim, then an AC run with the generator off and 20 mV on vdd at the target:
* psr = in-band gain (dB) - gain from the vdd tone to the differential output (dB);
* each band's figure goes to meta_supply.txt; the post prints psr_db, the worse band.
* KLU: the sparse solver, 22 % faster than the default in a 2,000-step transient of the
* whole macro (this deck has no .noise run, which KLU breaks)
.options klu
.include spice/sqn_coil.spice
.include spice/sqn_core.spice
.include spice/susqen.spice
.include benches/lib/fixture.sp
vvdd vdd 0 dc {vdd} ac 0
ven ens 0 {vdd}
vgen gen 0 dc 0 ac 1
.control
let ftarget = 1.8e9
let sp_band = 1.8
.endc
.include benches/lib/trim.sp
.include benches/lib/supply1.sp
.control
let ftarget = 2.0e9
let sp_band = 2.0
.endc
.include benches/lib/trim.sp
.include benches/lib/supply1.sp
.end
