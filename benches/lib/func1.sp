* func1.sp -- one band of the function bench, after trim.sp (see benches/function.sp).
.control
setplot const
let fn_flo = ftarget - 200e6
let fn_fhi = ftarget + 200e6
let fn_tmax = 1/fn_fhi/100
alter @vgen[sin] = [ 0 $&tone_emf $&ftarget 0 0 ]
alter @vgb1[sin] = [ 0 $&tone_emf $&fn_flo 0 0 ]
alter @vgb2[sin] = [ 0 $&tone_emf $&fn_fhi 0 0 ]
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
echo "t_meas0 350e-9" >> $bandmeta
echo "t_meas1 450e-9" >> $bandmeta
echo "ac_rej_lo $&tr_rlo" >> $bandmeta
echo "ac_rej_hi $&tr_rhi" >> $bandmeta
destroy
alter @vgen[sin] = [ 0 0 $&ftarget 0 0 ]
alter @vgb1[sin] = [ 0 0 $&fn_flo 0 0 ]
alter @vgb2[sin] = [ 0 0 $&fn_fhi 0 0 ]
.endc
