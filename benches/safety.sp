* safety -- spot check of the model's safety table on the transistors (make safety; no row).
* Two tune words (st1, st2; T = 4*tune + ftune), each at the Q code that the model names as
* the lowest to oscillate (sq1, sq2; loop gain >= 1) and at the code below it: a burst of 19
* cycles at the word's peak (sf1, sf2, from the model), then the ring's growth or decay over
* 80 ns. The post (measure/sqnmeas.py safety) fits each ring: decay in dB per 40 ns, negative
* when it grows; it names each case by the word as "tune".
* The make target sets the six parameters from the model's tables (--at); the defaults below
* are placeholders that the target always overrides. Cases 1 to 4: (st1, sq1 - 1), (st1, sq1),
* (st2, sq2 - 1), (st2, sq2); each writes safety_K.txt and meta_safety_K.txt.
.param st1=24 sq1=6 sf1=1.8e9 st2=12 sq2=5 sf2=2.0e9 bamp=1m
.include spice/sqn_coil.spice
.include spice/sqn_core.spice
.include spice/susqen.spice
.include benches/lib/fixture.sp
vvdd vdd 0 {vdd}
ven ens 0 {vdd}
vgen gen gmid dc 0 ac 1 sin(0 0 1.9e9 5n 0)
vgen2 gmid 0 dc 0 sin(0 0 1.9e9 15n 0)
.csparam st1 = {st1}
.csparam sq1 = {sq1}
.csparam sf1 = {sf1}
.csparam st2 = {st2}
.csparam sq2 = {sq2}
.csparam sf2 = {sf2}
.csparam bamp = {bamp}
.control
let sa_tv = vector(4)
let sa_qv = vector(4)
let sa_fv = vector(4)
let sa_tv[0] = st1
let sa_tv[1] = st1
let sa_tv[2] = st2
let sa_tv[3] = st2
let sa_qv[0] = sq1 - 1
let sa_qv[1] = sq1
let sa_qv[2] = sq2 - 1
let sa_qv[3] = sq2
let sa_fv[0] = sf1
let sa_fv[1] = sf1
let sa_fv[2] = sf2
let sa_fv[3] = sf2
set wr_singlescale
set wr_vecnames
option numdgt=12
let sa_k = 0
dowhile sa_k lt 4
  let sa_case = sa_k + 1
  let sa_t = sa_tv[sa_k]
  let sa_q = sa_qv[sa_k]
  let sa_f = sa_fv[sa_k]
  * the code pins (as benches/lib/trim.sp sets them)
  let sa_b4 = floor(sa_t/16)
  let sa_b3 = floor((sa_t - 16*sa_b4)/8)
  let sa_b2 = floor((sa_t - 16*sa_b4 - 8*sa_b3)/4)
  let sa_b1 = floor((sa_t - 16*sa_b4 - 8*sa_b3 - 4*sa_b2)/2)
  let sa_b0 = sa_t - 16*sa_b4 - 8*sa_b3 - 4*sa_b2 - 2*sa_b1
  let sa_v = sa_b4*vhi
  alter vtune2 dc = $&sa_v
  let sa_v = sa_b3*vhi
  alter vtune1 dc = $&sa_v
  let sa_v = sa_b2*vhi
  alter vtune0 dc = $&sa_v
  let sa_v = sa_b1*vhi
  alter vftune1 dc = $&sa_v
  let sa_v = sa_b0*vhi
  alter vftune0 dc = $&sa_v
  let sa_b3 = floor(sa_q/8)
  let sa_b2 = floor((sa_q - 8*sa_b3)/4)
  let sa_b1 = floor((sa_q - 8*sa_b3 - 4*sa_b2)/2)
  let sa_b0 = sa_q - 8*sa_b3 - 4*sa_b2 - 2*sa_b1
  let sa_v = sa_b3*vhi
  alter vq3 dc = $&sa_v
  let sa_v = sa_b2*vhi
  alter vq2 dc = $&sa_v
  let sa_v = sa_b1*vhi
  alter vq1 dc = $&sa_v
  let sa_v = sa_b0*vhi
  alter vq0 dc = $&sa_v
  * a 19-cycle burst at the code's peak, then the ring over 80 ns
  let sa_m = -bamp
  let sa_t1 = 5e-9 + 19/sa_f
  alter @vgen[sin] = [ 0 $&bamp $&sa_f 5e-9 0 ]
  alter @vgen2[sin] = [ 0 $&sa_m $&sa_f $&sa_t1 0 ]
  let sa_tmax = 1/sa_f/50
  save v(out_p) v(out_n)
  tran $&sa_tmax 80n 0 $&sa_tmax
  set sa_wave = safety_{$&sa_case}.txt
  set sa_meta = meta_safety_{$&sa_case}.txt
  wrdata $sa_wave v(out_p) v(out_n)
  let sa_tfrom = sa_t1 + 2e-9
  echo "ftarget $&sa_f" > $sa_meta
  echo "t_from $&sa_tfrom" >> $sa_meta
  echo "floor0 1e-9" >> $sa_meta
  echo "floor1 4.5e-9" >> $sa_meta
  echo "tune $&sa_t" >> $sa_meta
  echo "q $&sa_q" >> $sa_meta
  destroy
  let sa_k = sa_k + 1
end
.endc
.end
