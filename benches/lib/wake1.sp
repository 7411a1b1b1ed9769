* wake1.sp -- one band of the wakeup bench, after trim.sp (see benches/wakeup.sp).
.control
setplot const
let wk_tmax = 1/ftarget/50
let wk_amp = tone_emf/2
alter @vgen[sin] = [ 0 $&tone_emf $&ftarget 50e-9 0 ]
let wk_m = -tone_emf
alter @vgen2[sin] = [ 0 $&wk_m $&ftarget 850e-9 0 ]
save v(out_p) v(out_n) v(gen)
tran $&wk_tmax 1.0u 0 $&wk_tmax
set wr_singlescale
set wr_vecnames
option numdgt=12
wrdata $bandwave v(out_p) v(out_n)
echo "ftarget $&ftarget" > $bandmeta
echo "t_en 50e-9" >> $bandmeta
echo "t_off 850e-9" >> $bandmeta
echo "amp_avail $&wk_amp" >> $bandmeta
echo "gain_ac_db $&tr_gdb0" >> $bandmeta
destroy
alter @vgen[sin] = [ 0 0 $&ftarget 50e-9 0 ]
alter @vgen2[sin] = [ 0 0 $&ftarget 850e-9 0 ]
.endc
