* iip3_1.sp -- one band of the iip3 bench, after trim.sp (see benches/iip3.sp).
.control
setplot const
let ip_f1 = ftarget - 5e6
let ip_f2 = ftarget + 5e6
let ip_tmax = 1/ip_f2/50
alter @vgen[sin] = [ 0 $&tone_emf $&ip_f1 0 0 ]
alter @vgb1[sin] = [ 0 $&tone_emf $&ip_f2 0 0 ]
save v(out_p) v(out_n) v(gen)
tran $&ip_tmax 250n 0 $&ip_tmax
set wr_singlescale
set wr_vecnames
option numdgt=12
wrdata $bandwave v(out_p) v(out_n)
echo "ftarget $&ftarget" > $bandmeta
echo "t_meas0 50e-9" >> $bandmeta
echo "t_meas1 250e-9" >> $bandmeta
echo "pin_dbm $&pin_dbm" >> $bandmeta
destroy
alter @vgen[sin] = [ 0 0 $&ip_f1 0 0 ]
alter @vgb1[sin] = [ 0 0 $&ip_f2 0 0 ]
.endc
