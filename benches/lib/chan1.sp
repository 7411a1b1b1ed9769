* chan1.sp -- one channel of benches/channels.sp, after trim.sp (tr_full = 1): its figures,
* named by the centre in MHz, and the running worst peak error and rejection
.control
setplot const
let ch_f = ftarget/1e6
set ch_sfx = "$&ch_f"
let ch_err = abs(tr_fpk - ftarget)/1e6
let ch_rw = tr_rlo
if tr_rhi lt ch_rw
  let ch_rw = tr_rhi
end
echo "word_{$ch_sfx} = $&tune_word"
echo "q_{$ch_sfx} = $&q_code"
echo "gain_{$ch_sfx}_db = $&tr_gdb0"
echo "peak_err_{$ch_sfx}_mhz = $&ch_err"
echo "rej_lo_{$ch_sfx}_db = $&tr_rlo"
echo "rej_hi_{$ch_sfx}_db = $&tr_rhi"
if ch_err gt ch_peak
  let ch_peak = ch_err
end
if ch_rw lt ch_rej
  let ch_rej = ch_rw
end
.endc
