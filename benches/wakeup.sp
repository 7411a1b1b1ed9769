* wakeup -- wake-up from the powered-down state, both bands (rows wakeup, wakeup_ring,
* startup_enable, wake_kick). Per band: the trim (en high, AC), then a transient from the
* powered-down steady state: the transient's initial operating point is solved with en low
* (the PWL's value at t = 0), which is that steady state (design review R3, R5); en stays low
* 50 ns more, then its edge at t_en = 50 ns (100 ps); a -60 dBm tone at the target from t_en
* to t_en + 800 ns (stepped at T/16 with the tone where the trapezoidal rule maps it onto the
* target, and stopped after its last whole period before 800 ns: benches/lib/wake1.sp).
* (The plan's 1 us of en low before the edge is replaced by that operating point: same start,
* a twentieth of the steps; the failure notes, 19, give the comparison run.)
* measure/sqnmeas.py (post) prints wake_ns (last time the per-cycle envelope is outside
* +-1 dB of its mean over t_en + 700 to 800 ns), start_err_db (|that mean as gain - AC gain
* at the same codes|) and ring_mv (peak 100 to 150 ns after the tone stops), the worse band
* of each.
* Then, per band at the same codes and with no input, a second transient from the same
* powered-down state with a small differential kick into the tank every 5 ns from 20 to 195 ns
* after the edge (benches/lib/kick1.sp): sqnmeas.py prints kick_growth_db (each ring's largest
* half-cycle peak after its first, over the first, until the next kick; the largest over kicks
* and bands: above 0 dB the ring grew, so the tank's net conductance was negative while
* waking) and vbn_overshoot_mv (vbn's largest value in that run less its settled value).
.param tone_emf=0.8944m
* KLU: the sparse solver, 22 % faster than the default in a 2,000-step transient of the
* whole macro (this deck has no .noise run, which KLU breaks)
.options klu
.include spice/sqn_coil.spice
.include spice/sqn_core.spice
.include spice/susqen.spice
.include benches/lib/fixture.sp
vvdd vdd 0 {vdd}
ven ens 0 dc {vdd} pwl(0 0 50n 0 50.1n {vdd})
vgen gen gmid dc 0 ac 1 sin(0 0 1.8e9 50n 0)
vgen2 gmid 0 dc 0 sin(0 0 1.8e9 850n 0)
* the kick, from tp into tn: at rest (its pulse beyond every run) but in kick1.sp
ikick xdut.tp xdut.tn dc 0 pulse(0 0 10e-6 1e-12 1e-12 1e-12 10e-6)
.csparam tone_emf = {tone_emf}
.control
let ftarget = 1.8e9
set bandwave = wake_1g8.txt
set bandmeta = meta_wake_1g8.txt
set kickwave = kick_1g8.txt
set kickmeta = meta_kick_1g8.txt
.endc
.include benches/lib/trim.sp
.include benches/lib/wake1.sp
.include benches/lib/kick1.sp
.control
let ftarget = 2.0e9
set bandwave = wake_2g0.txt
set bandmeta = meta_wake_2g0.txt
set kickwave = kick_2g0.txt
set kickmeta = meta_kick_2g0.txt
.endc
.include benches/lib/trim.sp
.include benches/lib/wake1.sp
.include benches/lib/kick1.sp
.end
