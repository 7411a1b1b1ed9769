* bias_ref -- the pair's reference current from sqn_bias after en, outputs loaded as tb_bias loads them
.include spice/sqn_bias.spice

xdut en_i vb vcas vbn vbuf vdd 0 sqn_bias

* vb: LNA replica diode, R_b branches and gate capacitance
vsb vb db 0
xlb db vb 0 0 sky130_fd_pr__nfet_01v8 w=10 l=0.15 nf=2 ad=2.175 as=2.175 pd=15.87 ps=15.87
xrb1 vb g1 0 sky130_fd_pr__res_high_po w=1 l=5.7
xcb1 g1 0 sky130_fd_pr__cap_mim_m3_1 w=40.6 l=40.6
xrb2 vb g2 0 sky130_fd_pr__res_high_po w=1 l=5.7
xcb2 g2 0 sky130_fd_pr__cap_mim_m3_1 w=40.6 l=40.6
xcb3 vb 0 sky130_fd_pr__cap_mim_m3_1 w=22.4 l=22.4

* vbn: the pair DAC's reference diode (two nfets w=2.5 l=1) and its tail gates
vsn vbn dn 0
xln0 dn vbn 0 0 sky130_fd_pr__nfet_01v8 w=2.5 l=1 nf=1 ad=0.725 as=0.725 pd=5.58 ps=5.58
xln1 dn vbn 0 0 sky130_fd_pr__nfet_01v8 w=2.5 l=1 nf=1 ad=0.725 as=0.725 pd=5.58 ps=5.58
xcn vbn 0 sky130_fd_pr__cap_mim_m3_1 w=14.1 l=14.1

* vbuf: buffer sink reference diode; vcas: the LNA's decoupling
vsf vbuf df 0
xlf df vbuf 0 0 sky130_fd_pr__nfet_01v8 w=5 l=0.5 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
xcf vbuf 0 sky130_fd_pr__cap_mim_m3_1 w=15.8 l=15.8
xcc1 vcas 0 sky130_fd_pr__cap_mim_m3_1 w=31.6 l=31.6
xcc2 vcas 0 sky130_fd_pr__cap_mim_m3_1 w=15.8 l=15.8

vdd vdd 0 {vdd}
ven en 0 pwl(0 0 0.1u 0 0.1001u {vdd})
ren en en_i 1k

.control
set num_threads=1
tran 0.2n 0.8u
meas tran ibn avg i(vsn) from=0.75u to=0.8u
meas tran ib avg i(vsb) from=0.75u to=0.8u
meas tran ibuf avg i(vsf) from=0.75u to=0.8u
meas tran vc avg v(vcas) from=0.75u to=0.8u
let ibnua = ibn*1e6
let ibua = ib*1e6
let ibufua = ibuf*1e6
echo "ibn_ua = $&ibnua"
echo "ib_ua = $&ibua"
echo "ibuf_ua = $&ibufua"
echo "vcas_v = $&vc"
.endc
.end
