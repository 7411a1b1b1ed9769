* hold1.sp -- one band of benches/hold.sp. The deck sets ftarget (Hz), hd_sfx (1g8 or 2g0)
* and hd_tc (the corner's temperature). Writes meta_hold_<sfx>.txt (codes, figures at 27 C
* and at hd_tc) and hold_<sfx>.txt (the ring of q + 1 at hd_tc) for measure/sqnmeas.py hold.
.control
option temp = 27
.endc
.include benches/lib/trim.sp
.control
setplot const
let hd_w = tune_word
let hd_q = q_code
let hd_r27lo = tr_rlo
let hd_r27hi = tr_rhi
let hd_p27 = abs(tr_fpk - ftarget)/1e6
* --- the same codes at the corner's temperature: one 2 MHz sweep (the trim's last) ---
* the figures live in the const plot (created here) so that destroying the sweep keeps them
let hd_gdb = 0
let hd_rlo = 0
let hd_rhi = 0
let hd_gmax = 0
let hd_ix = 0
let hd_fpk = 0
let hd_y0 = 0
let hd_y1 = 0
let hd_y2 = 0
let hd_den = 0
let hd_perr = 0
option temp = $hd_tc
ac lin 501 1.4e9 2.4e9
let hd_g = db(abs(v(out_p) - v(out_n))/(abs(v(gen))/2))
let hd_gdb = hd_g[tr_it]
let hd_rlo = hd_g[tr_it] - hd_g[tr_it - tr_noff]
let hd_rhi = hd_g[tr_it] - hd_g[tr_it + tr_noff]
let hd_gmax = vecmax(hd_g)
let hd_ix = vecmax((hd_g ge hd_gmax) * vector(length(hd_g)))
let hd_fpk = tr_fstart + hd_ix*tr_fstep
if (hd_ix gt 0) and (hd_ix lt length(hd_g) - 1)
  let hd_y0 = hd_g[hd_ix - 1]
  let hd_y1 = hd_g[hd_ix]
  let hd_y2 = hd_g[hd_ix + 1]
  let hd_den = hd_y0 - 2*hd_y1 + hd_y2
  if hd_den lt 0
    let hd_fpk = hd_fpk + 0.5*(hd_y0 - hd_y2)/hd_den*tr_fstep
  end
end
let hd_perr = abs(hd_fpk - ftarget)/1e6
destroy
setplot const
* --- the next Q code up at the corner's temperature: a burst, then its ring ---
let hd_skip = 0
if hd_q ge 15
  let hd_skip = 1
end
let hd_tfrom = 5e-9 + 19/ftarget + 2e-9
set hd_meta = "meta_hold_{$hd_sfx}.txt"
echo "ftarget $&ftarget" > $hd_meta
echo "temp_trim 27" >> $hd_meta
echo "temp_judge $hd_tc" >> $hd_meta
echo "word $&hd_w" >> $hd_meta
echo "q $&hd_q" >> $hd_meta
echo "rej_lo_27 $&hd_r27lo" >> $hd_meta
echo "rej_hi_27 $&hd_r27hi" >> $hd_meta
echo "peak_err_27 $&hd_p27" >> $hd_meta
echo "gain $&hd_gdb" >> $hd_meta
echo "rej_lo $&hd_rlo" >> $hd_meta
echo "rej_hi $&hd_rhi" >> $hd_meta
echo "peak_err $&hd_perr" >> $hd_meta
echo "t_from $&hd_tfrom" >> $hd_meta
echo "floor0 1e-9" >> $hd_meta
echo "floor1 4.5e-9" >> $hd_meta
echo "skip $&hd_skip" >> $hd_meta
if hd_skip eq 0
  let hd_q1 = hd_q + 1
  let hd_b3 = floor(hd_q1/8)
  let hd_b2 = floor((hd_q1 - 8*hd_b3)/4)
  let hd_b1 = floor((hd_q1 - 8*hd_b3 - 4*hd_b2)/2)
  let hd_b0 = hd_q1 - 8*hd_b3 - 4*hd_b2 - 2*hd_b1
  let hd_v = hd_b3*vhi
  alter vq3 dc = $&hd_v
  let hd_v = hd_b2*vhi
  alter vq2 dc = $&hd_v
  let hd_v = hd_b1*vhi
  alter vq1 dc = $&hd_v
  let hd_v = hd_b0*vhi
  alter vq0 dc = $&hd_v
  let hd_t2 = 5e-9 + 19/ftarget
  alter @vgen[sin] = [ 0 1m $&ftarget 5e-9 0 ]
  alter @vgen2[sin] = [ 0 -1m $&ftarget $&hd_t2 0 ]
  let hd_tmax = 1/ftarget/50
  * v(gen) stays saved: the next band's trim reads it
  save v(out_p) v(out_n) v(gen)
  tran $&hd_tmax 60n 0 $&hd_tmax
  set wr_singlescale
  set wr_vecnames
  option numdgt=12
  wrdata hold_{$hd_sfx}.txt v(out_p) v(out_n)
  destroy
  setplot const
end
.endc
