* function -- the main function on transistors (rows function_typical, function): per band,
* the trim (AC), then from power-down: the transient's initial operating point is solved with
* en low (the powered-down steady state) and the trimmed codes set; en stays low 50 ns, its
* edge at t_en = 50 ns; a wanted tone at the target and blockers at target -+ 200 MHz, each
* -60 dBm (equal levels), from t = 0. The three tones' amplitudes over t_en + 300 to 400 ns
* (no earlier than 200 ns after the edge) give the output's wanted-to-blocker ratio;
* selectivity_db is its excess over the input's (0 dB), worse band and side (post). The AC
* rejection at the same codes is printed beside it. The step is held at T/40 of the highest
* tone with each source pre-warped for it (benches/lib/func1.sp): the trapezoidal rule lowers
* a simulated resonance by ~(w*h)^2/12 of its frequency (0.13 % at T/50), which on the tank's
* flank moved this figure by up to 0.21 dB on the linear stand-in with the tones on their
* frequencies, and by 0.0002 dB pre-warped (tests/test_decks.py).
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
vgen gen gb1 dc 0 ac 1 sin(0 0 1.8e9 0 0)
vgb1 gb1 gb2 dc 0 sin(0 0 1.6e9 0 0)
vgb2 gb2 0 dc 0 sin(0 0 2.0e9 0 0)
.csparam tone_emf = {tone_emf}
.control
let ftarget = 1.8e9
set bandwave = func_1g8.txt
set bandmeta = meta_func_1g8.txt
.endc
.include benches/lib/trim.sp
.include benches/lib/func1.sp
.control
let ftarget = 2.0e9
set bandwave = func_2g0.txt
set bandmeta = meta_func_2g0.txt
.endc
.include benches/lib/trim.sp
.include benches/lib/func1.sp
.end
