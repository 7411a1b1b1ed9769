* func1.sp -- one band of the function bench, after trim.sp (see benches/function.sp).
.control
setplot const
let fn_flo = ftarget - 200e6
let fn_fhi = ftarget + 200e6
* held step T/40 of the highest tone, each source pre-warped as in the wakeup bench
* (benches/lib/wake1.sp): under the trapezoidal rule a tone at f is the circuit's response at
* tan(pi f h)/(pi h), so each source is set where that lands on its own frequency. At the plan's
* T/100 with the tones on their frequencies 0.05 dB of warping was left on a tank's flank, for
* two and a half times the steps. The post reads each tone at its source frequency.
let fn_tmax = floor(1e16/fn_fhi/40)*1e-16
let fn_fw = atan(pi*ftarget*fn_tmax)/(pi*fn_tmax)
let fn_fwlo = atan(pi*fn_flo*fn_tmax)/(pi*fn_tmax)
let fn_fwhi = atan(pi*fn_fhi*fn_tmax)/(pi*fn_tmax)
let fn_sin = vector(5)*0
let fn_sin[1] = tone_emf
let fn_sin[2] = fn_fw
alter @vgen[sin] = fn_sin
let fn_sin[2] = fn_fwlo
alter @vgb1[sin] = fn_sin
let fn_sin[2] = fn_fwhi
alter @vgb2[sin] = fn_sin
let fn_tfine = 300e-9
save v(out_p) v(out_n)
* two phases in one run: to fn_tfine (the wake-up and its settling, which no row reads here)
* ngspice's own step control (nostepsizelimit: the step bounded by the error control and a
* fiftieth of the run, not by tstep); from there, 50 ns (16 tank time constants) before the
* window, the step is held at tstep again. The window's spectrum is the same as with the
* whole run at tstep (benches/function.sp)
set nostepsizelimit
stop when time > $&fn_tfine
tran $&fn_tmax 450n
unset nostepsizelimit
delete all
resume
set wr_singlescale
set wr_vecnames
option numdgt=12
wrdata $bandwave v(out_p) v(out_n)
echo "ftarget $&ftarget" > $bandmeta
echo "ftone $&fn_fw" >> $bandmeta
echo "ftone_lo $&fn_fwlo" >> $bandmeta
echo "ftone_hi $&fn_fwhi" >> $bandmeta
echo "t_meas0 350e-9" >> $bandmeta
echo "t_meas1 450e-9" >> $bandmeta
echo "ac_rej_lo $&tr_rlo" >> $bandmeta
echo "ac_rej_hi $&tr_rhi" >> $bandmeta
destroy
alter @vgen[sin] = [ 0 0 $&ftarget 0 0 ]
alter @vgb1[sin] = [ 0 0 $&fn_flo 0 0 ]
alter @vgb2[sin] = [ 0 0 $&fn_fhi 0 0 ]
.endc
