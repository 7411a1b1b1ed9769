* supply1.sp -- one band of the supply bench, after trim.sp (see benches/supply.sp).
* Each sample is trimmed alone, so the bench also records, per band, whether the trim found a
* code (its worse-side rejection at the trimmed codes) and whether the code above it is
* stable: at q + 1, the tank's loaded admittance near its resonance from three AC points (the
* inverse of the gain, 1 MHz apart), once at the target and once at the resonance that the
* first estimate gives; measure/sqnmeas.py turns them into the decay of a ring per 40 ns
* (negative when the tank's net conductance is).
.control
setplot const
let sp_psr = 0
let sp_q1 = 0
let sp_v = 0
let sp_b0 = 0
let sp_b1 = 0
let sp_b2 = 0
let sp_b3 = 0
let sp_fc = 0
let sp_f0 = 0
let sp_f1 = 0
let sp_df = 1e6
let sp_y = 0
let sp_r = 0
let sp_a = 0
let sp_b = 0
let sp_it = 0
let sp_skip = 0
alter @vgen[acmag] = 0
alter @vvdd[acmag] = 0.02
ac lin 1 $&ftarget $&ftarget
let sp_psr = tr_gdb0 - db(abs(v(out_p) - v(out_n))/0.02)
destroy
alter @vgen[acmag] = 1
alter @vvdd[acmag] = 0
let sp_rej = tr_rlo
if tr_rhi lt sp_rej
  let sp_rej = tr_rhi
end
if sp_band lt 1.9
  echo "psr_1g8 $&sp_psr" > meta_supply.txt
  echo "q_1g8 $&q_code" >> meta_supply.txt
  echo "rej_1g8 $&sp_rej" >> meta_supply.txt
  set sp_tag = "1g8"
else
  echo "psr_2g0 $&sp_psr" >> meta_supply.txt
  echo "q_2g0 $&q_code" >> meta_supply.txt
  echo "rej_2g0 $&sp_rej" >> meta_supply.txt
  set sp_tag = "2g0"
end

* next code up
if q_code ge 15
  let sp_skip = 1
end
let sp_fc = ftarget
if sp_skip eq 0
  let sp_q1 = q_code + 1
  let sp_b3 = floor(sp_q1/8)
  let sp_b2 = floor((sp_q1 - 8*sp_b3)/4)
  let sp_b1 = floor((sp_q1 - 8*sp_b3 - 4*sp_b2)/2)
  let sp_b0 = sp_q1 - 8*sp_b3 - 4*sp_b2 - 2*sp_b1
  let sp_v = sp_b3*vhi
  alter vq3 dc = $&sp_v
  let sp_v = sp_b2*vhi
  alter vq2 dc = $&sp_v
  let sp_v = sp_b1*vhi
  alter vq1 dc = $&sp_v
  let sp_v = sp_b0*vhi
  alter vq0 dc = $&sp_v
  let sp_it = 0
  dowhile sp_it lt 2
    let sp_f0 = sp_fc - sp_df
    let sp_f1 = sp_fc + sp_df
    ac lin 3 $&sp_f0 $&sp_f1
    let sp_y = (abs(v(gen))/2)/(v(out_p) - v(out_n))
    * y/(dy/df) = (f - f_res) - j bw/2 near the resonance: its real part moves the centre
    let sp_r = sp_y[1]/((sp_y[2] - sp_y[0])/(2*sp_df))
    if sp_it eq 0
      let sp_fc = sp_fc - real(sp_r)
      if sp_fc gt ftarget + 100e6
        let sp_fc = ftarget + 100e6
      end
      if sp_fc lt ftarget - 100e6
        let sp_fc = ftarget - 100e6
      end
    else
      let sp_a = real(sp_y[0])
      let sp_b = imag(sp_y[0])
      echo "next_y0_re_$sp_tag $&sp_a" >> meta_supply.txt
      echo "next_y0_im_$sp_tag $&sp_b" >> meta_supply.txt
      let sp_a = real(sp_y[1])
      let sp_b = imag(sp_y[1])
      echo "next_y1_re_$sp_tag $&sp_a" >> meta_supply.txt
      echo "next_y1_im_$sp_tag $&sp_b" >> meta_supply.txt
      let sp_a = real(sp_y[2])
      let sp_b = imag(sp_y[2])
      echo "next_y2_re_$sp_tag $&sp_a" >> meta_supply.txt
      echo "next_y2_im_$sp_tag $&sp_b" >> meta_supply.txt
    end
    destroy
    let sp_it = sp_it + 1
  end
end
echo "next_skip_$sp_tag $&sp_skip" >> meta_supply.txt
echo "next_fc_$sp_tag $&sp_fc" >> meta_supply.txt
echo "next_df_$sp_tag $&sp_df" >> meta_supply.txt
.endc
