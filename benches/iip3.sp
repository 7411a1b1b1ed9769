* iip3 -- stretch row, typical: per band, the trim, then two tones at the target -+ 5 MHz,
* -45 dBm each (available), from the enabled operating point; the spectrum over 50 to 250 ns
* (whole periods of 5 MHz) gives IIP3 = Pin + (P_fund - P_im3)/2, worse product and band (post).
.param tone_emf=5.030m pin_dbm=-45
* KLU: the sparse solver, 22 % faster than the default in a 2,000-step transient of the
* whole macro (this deck has no .noise run, which KLU breaks)
.options klu
.include spice/sqn_coil.spice
.include spice/sqn_core.spice
.include spice/susqen.spice
.include benches/lib/fixture.sp
vvdd vdd 0 {vdd}
ven ens 0 {vdd}
vgen gen gb1 dc 0 ac 1 sin(0 0 1.8e9 0 0)
vgb1 gb1 0 dc 0 sin(0 0 1.8e9 0 0)
.csparam tone_emf = {tone_emf}
.csparam pin_dbm = {pin_dbm}
.control
let ftarget = 1.8e9
set bandwave = iip3_1g8.txt
set bandmeta = meta_iip3_1g8.txt
.endc
.include benches/lib/trim.sp
.include benches/lib/iip3_1.sp
.control
let ftarget = 2.0e9
set bandwave = iip3_2g0.txt
set bandmeta = meta_iip3_2g0.txt
.endc
.include benches/lib/trim.sp
.include benches/lib/iip3_1.sp
.end
