* kicked ring on the ideal stand-in at a chosen q code: a stable code decays at the closed-form
* rate, a code past oscillation (a planted oscillating code) keeps ringing
.param vdd=1.8 qcode=6 ftarget=1.9e9
.include tests/cases/standin_susqen.spice
.include benches/lib/fixture.sp
vvdd vdd 0 {vdd}
vgen gen gmid dc 0 ac 1 sin(0 1m {ftarget} 5n 0)
vgen2 gmid 0 dc 0 sin(0 -1m {ftarget} {5n + 19/ftarget} 0)
ven ens 0 {vdd}
.csparam qcode = {qcode}
.control
set num_threads=1
let b3 = floor(qcode/8)
let b2 = floor((qcode - 8*b3)/4)
let b1 = floor((qcode - 8*b3 - 4*b2)/2)
let b0 = qcode - 8*b3 - 4*b2 - 2*b1
let v = b3*vhi
alter vq3 dc = $&v
let v = b2*vhi
alter vq2 dc = $&v
let v = b1*vhi
alter vq1 dc = $&v
let v = b0*vhi
alter vq0 dc = $&v
save v(out_p) v(out_n)
tran 10p 200n 0 10p
set wr_singlescale
set wr_vecnames
option numdgt=12
wrdata ring.txt v(out_p) v(out_n)
.endc
.end
