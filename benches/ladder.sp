* ladder -- Susqen's tuning ladder: the whole macro's code-to-peak table (no row of its own;
* it places the capacitor bank, design review R16).
* Runs the trim of each band (benches/lib/trim.sp, 2.0 GHz then 1.8 GHz) for its q code, then
* finds the peak of the AC gain at every tune word 0..31 (4*tune + ftune), three times: at
* q = 0 (the trim's step 1), at the 2.0 GHz band's trimmed q and at the 1.8 GHz band's trimmed q (the
* pair's capacitance and the tank's loss move the peak a little with q, and the peak rows
* are judged at the trimmed q). The peak search is the trim's: 1.4 to 2.4 GHz in 20 MHz
* steps, then 2 MHz steps over +-20 MHz about the largest, refined by a parabola.
* Prints (MHz):
*  f_word0_mhz .. f_word31_mhz                at q = 0
*  f_word0_q2g0_mhz .. f_word31_q2g0_mhz      at q = q_2g0 (the 2.0 GHz trim's q)
*  f_word0_q1g8_mhz .. f_word31_q1g8_mhz      at q = q_1g8 (the 1.8 GHz trim's q)
*  step_max_mhz, step_max_q2g0_mhz, step_max_q1g8_mhz: the widest step between neighbouring
*    words whose span overlaps 1.8 to 2.0 GHz, in each table
*  step_2g0_q2g0_mhz: the step whose span holds 2.0 GHz, at the 2.0 GHz trim's q
*  reach_hi_mhz = f_word0_q2g0 - 2000, reach_lo_mhz = 1800 - f_word31_q1g8 (the band ends'
*    margins inside the reach, at the trimmed q of the band that uses that end)
*  word_2g0, q_2g0, word_1g8, q_1g8: the two trims' codes
.include spice/sqn_coil.spice
.include spice/sqn_core.spice
.include spice/susqen.spice
.include benches/lib/fixture.sp
vvdd vdd 0 {vdd}
ven ens 0 {vdd}
vgen gen 0 dc 0 ac 1
.control
let ftarget = 2.0e9
.endc
.include benches/lib/trim.sp
.control
setplot const
let ld_t2g0 = tune_word
let ld_q2g0 = q_code
let ftarget = 1.8e9
.endc
.include benches/lib/trim.sp
.control
setplot const
let ld_t1g8 = tune_word
let ld_q1g8 = q_code
echo "word_2g0 = $&ld_t2g0"
echo "q_2g0 = $&ld_q2g0"
echo "word_1g8 = $&ld_t1g8"
echo "q_1g8 = $&ld_q1g8"
let ld_f = vector(32)*0
let ld_j = 0
let ld_q = 0
let ld_k = 0
let ld_b0 = 0
let ld_b1 = 0
let ld_b2 = 0
let ld_b3 = 0
let ld_b4 = 0
let ld_st2 = 0
let ld_v = 0
let ld_g = 0
let ld_gmax = 0
let ld_ix = 0
let ld_f0 = 0
let ld_f1 = 0
let ld_fpk = 0
let ld_y0 = 0
let ld_y1 = 0
let ld_y2 = 0
let ld_den = 0
let ld_x = 0
let ld_st = 0
let ld_stmax = 0
dowhile ld_j lt 3
  let ld_q = 0
  set ld_sfx = ""
  if ld_j eq 1
    let ld_q = ld_q2g0
    set ld_sfx = "_q2g0"
  end
  if ld_j eq 2
    let ld_q = ld_q1g8
    set ld_sfx = "_q1g8"
  end
  let ld_b3 = floor(ld_q/8)
  let ld_b2 = floor((ld_q - 8*ld_b3)/4)
  let ld_b1 = floor((ld_q - 8*ld_b3 - 4*ld_b2)/2)
  let ld_b0 = ld_q - 8*ld_b3 - 4*ld_b2 - 2*ld_b1
  let ld_v = ld_b3*vhi
  alter vq3 dc = $&ld_v
  let ld_v = ld_b2*vhi
  alter vq2 dc = $&ld_v
  let ld_v = ld_b1*vhi
  alter vq1 dc = $&ld_v
  let ld_v = ld_b0*vhi
  alter vq0 dc = $&ld_v
  let ld_k = 0
  dowhile ld_k lt 32
    let ld_b4 = floor(ld_k/16)
    let ld_b3 = floor((ld_k - 16*ld_b4)/8)
    let ld_b2 = floor((ld_k - 16*ld_b4 - 8*ld_b3)/4)
    let ld_b1 = floor((ld_k - 16*ld_b4 - 8*ld_b3 - 4*ld_b2)/2)
    let ld_b0 = ld_k - 16*ld_b4 - 8*ld_b3 - 4*ld_b2 - 2*ld_b1
    let ld_v = ld_b4*vhi
    alter vtune2 dc = $&ld_v
    let ld_v = ld_b3*vhi
    alter vtune1 dc = $&ld_v
    let ld_v = ld_b2*vhi
    alter vtune0 dc = $&ld_v
    let ld_v = ld_b1*vhi
    alter vftune1 dc = $&ld_v
    let ld_v = ld_b0*vhi
    alter vftune0 dc = $&ld_v
    ac lin 51 1.4e9 2.4e9
    let ld_g = db(abs(v(out_p) - v(out_n))/(abs(v(gen))/2))
    let ld_gmax = vecmax(ld_g)
    let ld_ix = vecmax((ld_g ge ld_gmax) * vector(length(ld_g)))
    let ld_f0 = 1.4e9 + ld_ix*20e6 - 20e6
    let ld_f1 = ld_f0 + 40e6
    destroy
    ac lin 21 $&ld_f0 $&ld_f1
    let ld_g = db(abs(v(out_p) - v(out_n))/(abs(v(gen))/2))
    let ld_gmax = vecmax(ld_g)
    let ld_ix = vecmax((ld_g ge ld_gmax) * vector(length(ld_g)))
    let ld_fpk = ld_f0 + ld_ix*2e6
    if (ld_ix gt 0) and (ld_ix lt length(ld_g) - 1)
      let ld_y0 = ld_g[ld_ix - 1]
      let ld_y1 = ld_g[ld_ix]
      let ld_y2 = ld_g[ld_ix + 1]
      let ld_den = ld_y0 - 2*ld_y1 + ld_y2
      if ld_den lt 0
        let ld_fpk = ld_fpk + 0.5*(ld_y0 - ld_y2)/ld_den*2e6
      end
    end
    destroy
    let ld_f[ld_k] = ld_fpk/1e6
    let ld_x = ld_fpk/1e6
    set ld_sk = "$&ld_k"
    echo "f_word{$ld_sk}{$ld_sfx}_mhz = $&ld_x"
    let ld_k = ld_k + 1
  end
  * widest step whose span overlaps the band
  let ld_stmax = 0
  let ld_st2 = 0
  let ld_k = 0
  dowhile ld_k lt 31
    let ld_st = (ld_f[ld_k] - ld_f[ld_k + 1])*(ld_f[ld_k] gt 1800)*(ld_f[ld_k + 1] lt 2000)
    if ld_st gt ld_stmax
      let ld_stmax = ld_st
    end
    if (ld_f[ld_k] ge 2000) and (ld_f[ld_k + 1] lt 2000)
      let ld_st2 = ld_f[ld_k] - ld_f[ld_k + 1]
    end
    let ld_k = ld_k + 1
  end
  echo "step_max{$ld_sfx}_mhz = $&ld_stmax"
  if ld_j eq 1
    echo "step_2g0_q2g0_mhz = $&ld_st2"
    let ld_x = ld_f[0] - 2000
    echo "reach_hi_mhz = $&ld_x"
  end
  if ld_j eq 2
    let ld_x = 1800 - ld_f[31]
    echo "reach_lo_mhz = $&ld_x"
  end
  let ld_j = ld_j + 1
end
.endc
.end
