* supply1.sp -- one band of the supply bench, after trim.sp (see benches/supply.sp).
.control
setplot const
let sp_psr = 0
alter @vgen[acmag] = 0
alter @vvdd[acmag] = 0.02
ac lin 1 $&ftarget $&ftarget
let sp_psr = tr_gdb0 - db(abs(v(out_p) - v(out_n))/0.02)
destroy
alter @vgen[acmag] = 1
alter @vvdd[acmag] = 0
if sp_band lt 1.9
  echo "psr_1g8 $&sp_psr" > meta_supply.txt
else
  echo "psr_2g0 $&sp_psr" >> meta_supply.txt
end
.endc
