* startup -- the self-biased bias started by a supply ramp (row startup_supply), 2.0 GHz band.
* The trim at the full supply (AC), then a transient from all nodes at 0 V: vdd ramps 0 to vdd
* in 2 us with en tied to vdd (through the fixture's 1 kohm), no tone; then for the last 200 ns
* (2.0 to 2.2 us) a -60 dBm tone at the target; the post compares its gain over 2.1 to 2.2 us
* with the AC gain at the same codes: start_err_db. A dead or partial start misses by about
* 20*log(kQE), ~8 dB.
.param tone_emf=0.8944m ftarget=2.0e9
* KLU: the sparse solver, 22 % faster than the default in a 2,000-step transient of the
* whole macro (this deck has no .noise run, which KLU breaks)
.options klu
.include spice/sqn_coil.spice
.include spice/sqn_core.spice
.include spice/susqen.spice
.include benches/lib/fixture.sp
vvdd vdd 0 dc {vdd} pwl(0 0 2u {vdd})
ven ens 0 dc {vdd} pwl(0 0 2u {vdd})
vgen gen 0 dc 0 ac 1 sin(0 {tone_emf} {ftarget} 2.0u 0)
.csparam tone_emf = {tone_emf}
.csparam ftarget = {ftarget}
.include benches/lib/trim.sp
.control
setplot const
let su_tmax = 1/ftarget/50
let su_amp = tone_emf/2
let su_tfine = 1.99e-6
save v(out_p) v(out_n)
* two phases in one run: the ramp and the bias's start, with no RF anywhere, under ngspice's
* own step control (nostepsizelimit: the step bounded by the error control and a fiftieth of
* the run); from 10 ns before the tone to the end the step is held at tstep, T/50 of the tone
set nostepsizelimit
stop when time > $&su_tfine
tran $&su_tmax 2.2u
unset nostepsizelimit
delete all
resume
set wr_singlescale
set wr_vecnames
option numdgt=12
wrdata start.txt v(out_p) v(out_n)
echo "ftarget $&ftarget" > meta_start.txt
echo "t_meas0 2.1e-6" >> meta_start.txt
echo "t_meas1 2.2e-6" >> meta_start.txt
echo "amp_avail $&su_amp" >> meta_start.txt
echo "gain_ac_db $&tr_gdb0" >> meta_start.txt
.endc
.end
