* band.sp -- the band bench's figures after the trim (included by band_1g8.sp and band_2g0.sp
* after trim.sp; the trim leaves the pins at its codes and its last AC plot current).
*  gain_db, peak_err_mhz, rej_lo_db, rej_hi_db : from the trim's sweep at the trimmed codes
*  s11_db       : worst |S11| over 1.8 to 2.0 GHz, differential, 100 ohm reference
*  response.txt : the gain (dB) from 1.4 to 2.4 GHz at the trimmed codes (for the datasheet)
*  reach_margin_mhz: the band end inside the reach at the trimmed q: bd_rsign times (the peak
*                 of word bd_rword less the target); the deck sets both (2.0 GHz: word 0, +1;
*                 1.8 GHz: word 31, -1); negative when the end is out of reach
*  idd_ma       : mean supply current over 2 to 4 ns of a transient at the trimmed codes
*                 (before the burst starts), never from `op` alone
*  next_decay_db: q + 1, a burst of 19 cycles at the target (sized for ~10 mV of ring),
*                 then the decay fit in measure/sqnmeas.py (post); -99 when q = 15
* The deck defines the burst: vgen (AC 1, SIN from 5 ns) and vgen2 (its negative 19 periods
* later), so the generator is quiet before 5 ns and after the burst.
.control
* --- AC figures at the trimmed codes (the trim's last plot) ---
* the response at the trimmed codes, kept in the run folder for the datasheet's plot
let bd_resp = db(abs(v(out_p) - v(out_n))/(abs(v(gen))/2))
set wr_singlescale
set wr_vecnames
option numdgt=12
wrdata response.txt bd_resp
let bd_zin = v(in_p,in_n)/((v(sp) - v(in_p))/50)
let bd_s = db(abs((bd_zin - 100)/(bd_zin + 100)))
let bd_i0 = floor((1.8e9 - 1.4e9)/2e6 + 0.5)
let bd_i1 = floor((2.0e9 - 1.4e9)/2e6 + 0.5)
let bd_s11 = vecmax(bd_s[bd_i0,bd_i1])
let gain_db = tr_gdb0
let peak_err_mhz = abs(tr_fpk - ftarget)/1e6
echo "tune_word = $&tune_word"
echo "tune_code = $&tune_code"
echo "ftune_code = $&ftune_code"
echo "q_code = $&q_code"
echo "gain_db = $&gain_db"
echo "peak_err_mhz = $&peak_err_mhz"
echo "rej_lo_db = $&tr_rlo"
echo "rej_hi_db = $&tr_rhi"
echo "s11_db = $&bd_s11"
setplot const
let bd_idd = 0
let bd_q1 = 0
let bd_skip = 0
let bd_v = 0
let bd_b0 = 0
let bd_b1 = 0
let bd_b2 = 0
let bd_b3 = 0
let bd_tfrom = 0
let bd_tmax = 0
* --- reach margin: the band end inside the reach, at the trimmed q (design review R16) ---
* the deck sets bd_rword (word 0 for the 2.0 GHz band, 31 for 1.8 GHz) and bd_rsign (+1: the
* word's peak less the target; -1: the target less the word's peak). The word's peak is
* found as the trim finds one (20 MHz steps, then 2 MHz over +-20 MHz, parabola); the tune
* pins go back to the trimmed word before the noise and transient runs.
let bd_rb0 = 0
let bd_rb1 = 0
let bd_rb2 = 0
let bd_rg = 0
let bd_rgmax = 0
let bd_rix = 0
let bd_rf0 = 0
let bd_rf1 = 0
let bd_rfpk = 0
let bd_ry0 = 0
let bd_ry1 = 0
let bd_ry2 = 0
let bd_rden = 0
let reach_margin_mhz = 0
* word 0 or 31: every tune pin low or every one high
let bd_v = vhi*(bd_rword gt 0)
alter vtune2 dc = $&bd_v
alter vtune1 dc = $&bd_v
alter vtune0 dc = $&bd_v
alter vftune1 dc = $&bd_v
alter vftune0 dc = $&bd_v
ac lin 51 1.4e9 2.4e9
let bd_rg = db(abs(v(out_p) - v(out_n))/(abs(v(gen))/2))
let bd_rgmax = vecmax(bd_rg)
let bd_rix = vecmax((bd_rg ge bd_rgmax) * vector(length(bd_rg)))
let bd_rf0 = 1.4e9 + bd_rix*20e6 - 20e6
let bd_rf1 = bd_rf0 + 40e6
destroy
setplot const
ac lin 21 $&bd_rf0 $&bd_rf1
let bd_rg = db(abs(v(out_p) - v(out_n))/(abs(v(gen))/2))
let bd_rgmax = vecmax(bd_rg)
let bd_rix = vecmax((bd_rg ge bd_rgmax) * vector(length(bd_rg)))
let bd_rfpk = bd_rf0 + bd_rix*2e6
if (bd_rix gt 0) and (bd_rix lt length(bd_rg) - 1)
  let bd_ry0 = bd_rg[bd_rix - 1]
  let bd_ry1 = bd_rg[bd_rix]
  let bd_ry2 = bd_rg[bd_rix + 1]
  let bd_rden = bd_ry0 - 2*bd_ry1 + bd_ry2
  if bd_rden lt 0
    let bd_rfpk = bd_rfpk + 0.5*(bd_ry0 - bd_ry2)/bd_rden*2e6
  end
end
destroy
setplot const
let reach_margin_mhz = bd_rsign*(bd_rfpk - ftarget)/1e6
echo "reach_margin_mhz = $&reach_margin_mhz"
let bd_rb2 = floor(tune_code/4)
let bd_rb1 = floor((tune_code - 4*bd_rb2)/2)
let bd_rb0 = tune_code - 4*bd_rb2 - 2*bd_rb1
let bd_v = bd_rb2*vhi
alter vtune2 dc = $&bd_v
let bd_v = bd_rb1*vhi
alter vtune1 dc = $&bd_v
let bd_v = bd_rb0*vhi
alter vtune0 dc = $&bd_v
let bd_rb1 = floor(ftune_code/2)
let bd_v = bd_rb1*vhi
alter vftune1 dc = $&bd_v
let bd_v = (ftune_code - 2*bd_rb1)*vhi
alter vftune0 dc = $&bd_v
let bd_v = 0
.endc
.include benches/lib/nf.sp
.control
* --- supply current at the trimmed codes, from a transient ---
save i(vvdd)
tran 20p 4n 0 20p
meas tran bd_iddm avg i(vvdd) from=2n to=4n
let bd_idd = -1e3*bd_iddm
destroy
echo "idd_ma = $&bd_idd"
* --- next Q code up: kicked ring ---
let bd_skip = 0
if q_code ge 15
  let bd_skip = 1
end
let bd_tfrom = 5e-9 + 19/ftarget + 2e-9
echo "ftarget $&ftarget" > meta_decay.txt
echo "t_from $&bd_tfrom" >> meta_decay.txt
echo "floor0 1e-9" >> meta_decay.txt
echo "floor1 4.5e-9" >> meta_decay.txt
echo "skip $&bd_skip" >> meta_decay.txt
if bd_skip eq 0
  let bd_q1 = q_code + 1
  let bd_b3 = floor(bd_q1/8)
  let bd_b2 = floor((bd_q1 - 8*bd_b3)/4)
  let bd_b1 = floor((bd_q1 - 8*bd_b3 - 4*bd_b2)/2)
  let bd_b0 = bd_q1 - 8*bd_b3 - 4*bd_b2 - 2*bd_b1
  let bd_v = bd_b3*vhi
  alter vq3 dc = $&bd_v
  let bd_v = bd_b2*vhi
  alter vq2 dc = $&bd_v
  let bd_v = bd_b1*vhi
  alter vq1 dc = $&bd_v
  let bd_v = bd_b0*vhi
  alter vq0 dc = $&bd_v
  let bd_tmax = 1/ftarget/50
  save v(out_p) v(out_n)
  tran $&bd_tmax 60n 0 $&bd_tmax
  set wr_singlescale
  set wr_vecnames
  option numdgt=12
  wrdata decay.txt v(out_p) v(out_n)
  destroy
end
.endc
