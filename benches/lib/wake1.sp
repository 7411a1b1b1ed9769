* wake1.sp -- one band of the wakeup bench, after trim.sp (see benches/wakeup.sp).
.control
setplot const
* The step is held at wk_h = T/16 of the centre from just before the edge. With a held step,
* the trapezoidal rule maps a tone at f onto the circuit's response at tan(pi f h)/(pi h) (its
* frequency warping, exact for the linear small-signal response: the bilinear transform), so
* the tone is put at wk_f = atan(pi ftarget h)/(pi h), whose image is the centre itself: the
* envelope and the final gain are the circuit's at the centre, with no warping left (at the
* plan's T/50 with the tone at the centre, 0.13 % of frequency was left, up to ~0.2 dB of gain
* on a tank's flank), for about a third of T/50's simulation time. The tone stops after a whole
* number of its periods, at t_off (as close to 800 ns after the edge as that allows).
* The sources get their values as vectors (alter ... = vector): a $& substitution carries
* only five digits, which put the stopping source's delay off by enough to leave 1 % of the
* tone running after t_off. wk_h is rounded to 0.1 fs so that the step that `tran` reads
* through $& is the one the warping is computed for.
let wk_h = floor(1e16/ftarget/16)*1e-16
let wk_f = atan(pi*ftarget*wk_h)/(pi*wk_h)
let wk_toff = 50e-9 + floor(800e-9*wk_f)/wk_f
let wk_amp = tone_emf/2
let wk_sin = vector(5)
let wk_sin[1] = tone_emf
let wk_sin[2] = wk_f
let wk_sin[3] = 50e-9
let wk_sin[4] = 0
let wk_sin[0] = 0
alter @vgen[sin] = wk_sin
let wk_sin[1] = -tone_emf
let wk_sin[3] = wk_toff
alter @vgen2[sin] = wk_sin
let wk_tfine0 = 49e-9
save v(out_p) v(out_n)
* two phases in one run: before the edge (en low, no tone: the powered-down steady state)
* ngspice's own step control (nostepsizelimit: the step bounded by the error control and a
* fiftieth of the run); from just before the edge to the end, the step is held at wk_h.
* After the tone stops the step stays held: with the error control's larger steps there, the
* trapezoidal rule left a few uV of numerical ringing in a tank that decays to pV
* (tests/test_decks.py's stand-in), and that window is the ring row's
set nostepsizelimit
stop when time > $&wk_tfine0
tran $&wk_h 1.0u
unset nostepsizelimit
delete all
resume
set wr_singlescale
set wr_vecnames
option numdgt=12
wrdata $bandwave v(out_p) v(out_n)
echo "ftarget $&ftarget" > $bandmeta
echo "t_en 50e-9" >> $bandmeta
echo "ftone $&wk_f" >> $bandmeta
echo "t_off $&wk_toff" >> $bandmeta
echo "amp_avail $&wk_amp" >> $bandmeta
echo "gain_ac_db $&tr_gdb0" >> $bandmeta
destroy
alter @vgen[sin] = [ 0 0 $&ftarget 50e-9 0 ]
alter @vgen2[sin] = [ 0 0 $&ftarget 850e-9 0 ]
.endc
