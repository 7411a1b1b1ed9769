* wiring1.sp -- one band of benches/wiring.sp: the pins set to wr_word and wr_q, then gain at
* ftarget, peak and rejection at both 200 MHz offsets, printed under the band's name (the
* deck then includes benches/lib/nf.sp)
.control
setplot const
let wr_v = 0
let wr_g = 0
let wr_k = 0
let wr_ix = 0
let wr_gdb = 0
let wr_fpk = 0
let wr_rlo = 0
let wr_rhi = 0
let wr_y0 = 0
let wr_y1 = 0
let wr_y2 = 0

* codes
let wr_v = vhi*floor(wr_word/16)
alter vtune2 dc = $&wr_v
let wr_v = vhi*(floor(wr_word/8) - 2*floor(wr_word/16))
alter vtune1 dc = $&wr_v
let wr_v = vhi*(floor(wr_word/4) - 2*floor(wr_word/8))
alter vtune0 dc = $&wr_v
let wr_v = vhi*(floor(wr_word/2) - 2*floor(wr_word/4))
alter vftune1 dc = $&wr_v
let wr_v = vhi*(wr_word - 2*floor(wr_word/2))
alter vftune0 dc = $&wr_v
let wr_v = vhi*floor(wr_q/8)
alter vq3 dc = $&wr_v
let wr_v = vhi*(floor(wr_q/4) - 2*floor(wr_q/8))
alter vq2 dc = $&wr_v
let wr_v = vhi*(floor(wr_q/2) - 2*floor(wr_q/4))
alter vq1 dc = $&wr_v
let wr_v = vhi*(wr_q - 2*floor(wr_q/2))
alter vq0 dc = $&wr_v

* gain on a 2 MHz grid holding the target and both offsets
ac lin 501 1.4e9 2.4e9
let wr_g = db(abs(v(out_p) - v(out_n))/(abs(v(gen))/2))
let wr_ix = floor((ftarget - 1.4e9)/2e6 + 0.5)
let wr_gdb = wr_g[wr_ix]
let wr_rlo = wr_gdb - wr_g[wr_ix - 100]
let wr_rhi = wr_gdb - wr_g[wr_ix + 100]

* peak: the largest point and a parabola through its neighbours
let wr_ix = 1
let wr_k = 1
dowhile wr_k lt 500
  if wr_g[wr_k] gt wr_g[wr_ix]
    let wr_ix = wr_k
  end
  let wr_k = wr_k + 1
end
let wr_y0 = wr_g[wr_ix - 1]
let wr_y1 = wr_g[wr_ix]
let wr_y2 = wr_g[wr_ix + 1]
let wr_fpk = 1.4e9 + 2e6*(wr_ix + 0.5*(wr_y0 - wr_y2)/(wr_y0 - 2*wr_y1 + wr_y2))
destroy

let wr_v = wr_fpk/1e6
if wr_band eq 0
  echo "gain_1g8_db = $&wr_gdb"
  echo "peak_1g8_mhz = $&wr_v"
  echo "rej_lo_1g8_db = $&wr_rlo"
  echo "rej_hi_1g8_db = $&wr_rhi"
else
  echo "gain_2g0_db = $&wr_gdb"
  echo "peak_2g0_mhz = $&wr_v"
  echo "rej_lo_2g0_db = $&wr_rlo"
  echo "rej_hi_2g0_db = $&wr_rhi"
end
.endc
