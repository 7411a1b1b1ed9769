* pd -- power-down current (row pd_current, at 85 C): en low, the mean supply current over
* the last 1 us of 2 us, with every code pin low and then every code pin high; pd_ua is the
* worse (the post reads meta_pd.txt). Each bias node is printed in mV at the end of the
* second run (<= 10 mV expected).
* KLU: the sparse solver, 22 % faster than the default in a 2,000-step transient of the
* whole macro (this deck has no .noise run, which KLU breaks)
.options klu
.include spice/sqn_coil.spice
.include spice/sqn_core.spice
.include spice/susqen.spice
.include benches/lib/fixture.sp
vvdd vdd 0 {vdd}
ven ens 0 0
vgen gen 0 dc 0 ac 1
.control
setplot const
let pd_lo = 0
let pd_hi = 0
save i(vvdd) v(xdut.vb) v(xdut.vcas) v(xdut.vbn) v(xdut.vbuf) v(xdut.g_p) v(xdut.g_n)
tran 1n 2u 0 10n
meas tran pd_m avg i(vvdd) from=1u to=2u
let pd_lo = -1e6*pd_m
destroy
alter vtune2 dc = $&vhi
alter vtune1 dc = $&vhi
alter vtune0 dc = $&vhi
alter vftune1 dc = $&vhi
alter vftune0 dc = $&vhi
alter vq3 dc = $&vhi
alter vq2 dc = $&vhi
alter vq1 dc = $&vhi
alter vq0 dc = $&vhi
tran 1n 2u 0 10n
meas tran pd_m2 avg i(vvdd) from=1u to=2u
let pd_hi = -1e6*pd_m2
echo "pd_codes_low $&pd_lo" > meta_pd.txt
echo "pd_codes_high $&pd_hi" >> meta_pd.txt
let pd_n = length(v(xdut.vb)) - 1
let pd_vb = 1e3*v(xdut.vb)[pd_n]
let pd_vcas = 1e3*v(xdut.vcas)[pd_n]
let pd_vbn = 1e3*v(xdut.vbn)[pd_n]
let pd_vbuf = 1e3*v(xdut.vbuf)[pd_n]
let pd_vgp = 1e3*v(xdut.g_p)[pd_n]
echo "pd_vb_mv = $&pd_vb"
echo "pd_vcas_mv = $&pd_vcas"
echo "pd_vbn_mv = $&pd_vbn"
echo "pd_vbuf_mv = $&pd_vbuf"
echo "pd_vg_lna_mv = $&pd_vgp"
.endc
.end
