* kick1.sp -- one band of the wake-up kick row, after trim.sp and wake1.sp (benches/wakeup.sp).
* At the trim's codes and with no input (wake1.sp leaves the tone sources at zero amplitude):
*  - an operating point with en high gives vbn's settled value;
*  - a transient from the powered-down steady state (en low at t = 0, its edge at t_en = 50 ns)
*    in which the deck's ikick drives a differential current pulse from tp into tn every 5 ns
*    from t_en + 20 ns to t_en + 195 ns: 0.2 mA, its rise, top and fall one step each, about
*    13 fC, a ring of about 8 mV across the tank; the run ends at t_en + 200 ns, the wake-up
*    row's limit, so that the kicks span vbn's release at every corner (about 50 ns after the
*    edge at ff_cold, 135 ns at ss_hot) and its approach to its settled value.
* The step is held at kk_h = T/16 of the centre from just before the edge (as wake1.sp). The
* trapezoidal rule maps the imaginary axis onto the unit circle, so a ring that grows in the
* circuit grows in the simulation at any step.
* Writes kick_B.txt (the tank's two sides and vbn) and meta_kick_B.txt (t_en, the first kick,
* the kicks' period and count, the pulse's end after each kick, vbn's settled value); the
* measurement is measure/sqnmeas.py's wakeup post.
.control
setplot const
let kk_h = floor(1e16/ftarget/16)*1e-16
let kk_per = 5e-9
let kk_n = 36
let kk_t0 = 50e-9 + 20e-9
let kk_tstop = 50e-9 + 200e-9
let kk_tfine0 = 49e-9
let kk_pulse = vector(7)
let kk_pulse[0] = 0
let kk_pulse[1] = 0.2e-3
let kk_pulse[2] = kk_t0
let kk_pulse[3] = kk_h
let kk_pulse[4] = kk_h
let kk_pulse[5] = kk_h
let kk_pulse[6] = kk_per
alter @ikick[pulse] = kk_pulse
option numdgt=12
op
let kk_vbn = v(xdut.vbn)
echo "vbn_final $&kk_vbn" > $kickmeta
destroy
setplot const
save v(xdut.tp) v(xdut.tn) v(xdut.vbn)
set nostepsizelimit
stop when time > $&kk_tfine0
tran $&kk_h $&kk_tstop
unset nostepsizelimit
delete all
resume
set wr_singlescale
set wr_vecnames
wrdata $kickwave v(xdut.tp) v(xdut.tn) v(xdut.vbn)
echo "ftarget $&ftarget" >> $kickmeta
echo "t_en 50e-9" >> $kickmeta
echo "kick_t0 $&kk_t0" >> $kickmeta
echo "kick_period $&kk_per" >> $kickmeta
echo "kick_n $&kk_n" >> $kickmeta
let kk_end = 3*kk_h
echo "kick_width $&kk_end" >> $kickmeta
destroy
* the pulse put back where no run reaches it, so that the next band's trim and wake-up
* transient see no source and no breakpoint
alter @ikick[pulse] = [ 0 0 10e-6 1e-12 1e-12 1e-12 10e-6 ]
.endc
