* tb_bias_ff -- corner glance of sqn_bias: ff, 1.9 V, -40 C; then power-down at ff, 85 C, 1.9 V
* (run from /work/main: ngspice -b benches/blocks/tb_bias_ff.sp). Same consumers and drive as
* tb_bias.sp (kept identical by copy); figures carry the suffix _ff_1v9_m40c.
.include build/kit/ff.inc
.include spice/sqn_bias.spice

xdut en_i vb vcas vbn vbuf vdd 0 sqn_bias
* 2 kohm poly: res_high_po w=1 l=5.7 (head ~0.3 k + 0.3 k/um); 3.3 pF MIM 40.6 x 40.6 um
vsb vb db 0
xlb db vb 0 0 sky130_fd_pr__nfet_01v8 w=10 l=0.15 nf=2 ad=2.175 as=2.175 pd=15.87 ps=15.87
xrb1 vb g1 0 sky130_fd_pr__res_high_po w=1 l=5.7
xcb1 g1 0 sky130_fd_pr__cap_mim_m3_1 w=40.6 l=40.6
xrb2 vb g2 0 sky130_fd_pr__res_high_po w=1 l=5.7
xcb2 g2 0 sky130_fd_pr__cap_mim_m3_1 w=40.6 l=40.6
xcb3 vb 0 sky130_fd_pr__cap_mim_m3_1 w=22.4 l=22.4
vsn vbn dn 0
xln dn vbn 0 0 sky130_fd_pr__nfet_01v8 w=4 l=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xcn vbn 0 sky130_fd_pr__cap_mim_m3_1 w=14.1 l=14.1
vsf vbuf df 0
xlf df vbuf 0 0 sky130_fd_pr__nfet_01v8 w=5 l=0.5 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
xcf vbuf 0 sky130_fd_pr__cap_mim_m3_1 w=15.8 l=15.8
xcc1 vcas 0 sky130_fd_pr__cap_mim_m3_1 w=31.6 l=31.6
xcc2 vcas 0 sky130_fd_pr__cap_mim_m3_1 w=15.8 l=15.8

* drive: the supply and the en driver (1 kohm, 100 ps edges)
vdd vdd 0 pwl(0 1.8 10u 1.8)
ven en 0 pwl(0 0 1u 0 1.0001u 1.8 10u 1.8)
ren en en_i 1k

.save i(vsb) i(vsn) i(vsf) v(vb) v(vbn) v(vbuf) v(vcas) i(vdd) v(xdut.eni) v(xdut.pdn)
+ v(vdd) v(xdut.vp) v(xdut.vn) v(xdut.ks) @m.xdut.xmk2.msky130_fd_pr__nfet_01v8[id]

.control
set num_threads=1
echo "bench = tb_bias_ff  corner = ff  temp = -40  vdd = 1.9"
option temp=-40
  alter @vdd[pwl] = [ 0 1.9 10u 1.9 ]
  alter @ven[pwl] = [ 0 0 1u 0 1.0001u 1.9 10u 1.9 ]
  tran 0.1n 1.5u
  let n = length(time) - 1
  * final values (enabled) and power-down values (en low for 1 us)
  let ib = i(vsb)[n]
  let in = i(vsn)[n]
  let if = i(vsf)[n]
  let ibua = ib*1e6
  let inua = in*1e6
  let ifua = if*1e6
  let vbf = v(vb)[n]
  let vbnf = v(vbn)[n]
  let vbuff = v(vbuf)[n]
  let vcasf = v(vcas)[n]
  meas tran idd avg i(vdd) from=1.4u to=1.5u
  meas tran ipd avg i(vdd) from=0.5u to=0.99u
  meas tran pvb find v(vb) at=0.99u
  meas tran pvbn find v(vbn) at=0.99u
  meas tran pvbuf find v(vbuf) at=0.99u
  meas tran pvcas find v(vcas) at=0.99u
  meas tran pvn find v(xdut.vn) at=0.99u
  meas tran pvp find v(xdut.vp) at=0.99u
  let iddua = -idd*1e6
  let ipdna = -ipd*1e9
  let pvbmv = pvb*1e3
  let pvbnmv = pvbn*1e3
  let pvbufmv = pvbuf*1e3
  let pvcasmv = pvcas*1e3
  let pvnmv = pvn*1e3
  let pvpdrop = (1.9 - pvp)*1e3
  echo "ib_ua_ff_1v9_m40c = $&ibua"
  echo "ibn_ua_ff_1v9_m40c = $&inua"
  echo "ibuf_ua_ff_1v9_m40c = $&ifua"
  echo "v_vb_ff_1v9_m40c = $&vbf"
  echo "v_vbn_ff_1v9_m40c = $&vbnf"
  echo "v_vbuf_ff_1v9_m40c = $&vbuff"
  echo "v_vcas_ff_1v9_m40c = $&vcasf"
  echo "idd_ua_ff_1v9_m40c = $&iddua"
  echo "pd_na_ff_1v9_m40c = $&ipdna"
  echo "pd_vb_mv_ff_1v9_m40c = $&pvbmv"
  echo "pd_vbn_mv_ff_1v9_m40c = $&pvbnmv"
  echo "pd_vbuf_mv_ff_1v9_m40c = $&pvbufmv"
  echo "pd_vcas_mv_ff_1v9_m40c = $&pvcasmv"
  echo "pd_vn_mv_ff_1v9_m40c = $&pvnmv"
  echo "pd_vp_below_vdd_mv_ff_1v9_m40c = $&pvpdrop"
  * settling to 1 % from the en edge (1 us): diode currents and node voltages
  let e1 = abs(i(vsb)/ib - 1)
  let e2 = abs(i(vsn)/in - 1)
  let e3 = abs(i(vsf)/if - 1)
  let e4 = abs(v(vcas)/vcasf - 1)
  let e5 = abs(v(vb)/vbf - 1)
  let e6 = abs(v(vbn)/vbnf - 1)
  let e7 = abs(v(vbuf)/vbuff - 1)
  unlet t1 t2 t3 t4 t5 t6 t7
  meas tran t1 when e1=0.01 cross=last
  meas tran t2 when e2=0.01 cross=last
  meas tran t3 when e3=0.01 cross=last
  meas tran t4 when e4=0.01 cross=last
  meas tran t5 when e5=0.01 cross=last
  meas tran t6 when e6=0.01 cross=last
  meas tran t7 when e7=0.01 cross=last
  let s1 = (t1-1u)*1e9
  let s2 = (t2-1u)*1e9
  let s3 = (t3-1u)*1e9
  let s4 = (t4-1u)*1e9
  let s5 = (t5-1u)*1e9
  let s6 = (t6-1u)*1e9
  let s7 = (t7-1u)*1e9
  echo "settle_ib_ns_ff_1v9_m40c = $&s1"
  echo "settle_ibn_ns_ff_1v9_m40c = $&s2"
  echo "settle_ibuf_ns_ff_1v9_m40c = $&s3"
  echo "settle_vcas_ns_ff_1v9_m40c = $&s4"
  echo "settle_vb_ns_ff_1v9_m40c = $&s5"
  echo "settle_vbn_ns_ff_1v9_m40c = $&s6"
  echo "settle_vbuf_ns_ff_1v9_m40c = $&s7"
  * release order: others at the buffered en (eni), vbn at pdn; vbn overshoot after release
  let hv = 1.9/2
  meas tran tre when v(xdut.eni)=hv rise=1
  meas tran trn when v(xdut.pdn)=hv fall=1
  let rele = (tre-1u)*1e9
  let reln = (trn-1u)*1e9
  meas tran vbnmax max v(vbn) from=1u to=1.5u
  meas tran ibnmax max i(vsn) from=1u to=1.5u
  let osmv = (vbnmax - vbnf)*1e3
  let ospc = (ibnmax/in - 1)*100
  echo "release_others_ns_ff_1v9_m40c = $&rele"
  echo "release_vbn_ns_ff_1v9_m40c = $&reln"
  echo "vbn_overshoot_mv_ff_1v9_m40c = $&osmv"
  echo "ibn_overshoot_pct_ff_1v9_m40c = $&ospc"
  * start-up kick: current in its en-gated device
  let ik = @m.xdut.xmk2.msky130_fd_pr__nfet_01v8[id]
  meas tran ikpk max ik from=1u to=1.5u
  meas tran ikpd max ik from=0.5u to=0.99u
  let ikpkua = ikpk*1e6
  let ikpdna = ikpd*1e9
  let ikend = ik[n]*1e9
  echo "kick_peak_ua_ff_1v9_m40c = $&ikpkua"
  echo "kick_end_na_ff_1v9_m40c = $&ikend"
  echo "kick_pd_na_ff_1v9_m40c = $&ikpdna"

* power-down current at 85 C, 1.9 V
option temp=85
alter @vdd[pwl] = [ 0 1.9 10u 1.9 ]
alter @ven[pwl] = [ 0 0 10u 0 ]
tran 1n 2u
meas tran ipd avg i(vdd) from=1u to=2u
let ipdna = -ipd*1e9
echo "pd_na_ff_85c_1v9 = $&ipdna"
meas tran pvb find v(vb) at=2u
meas tran pvbn find v(vbn) at=2u
meas tran pvbuf find v(vbuf) at=2u
meas tran pvcas find v(vcas) at=2u
let m1 = pvb*1e3
let m2 = pvbn*1e3
let m3 = pvbuf*1e3
let m4 = pvcas*1e3
echo "pd_vb_mv_ff_85c_1v9 = $&m1"
echo "pd_vbn_mv_ff_85c_1v9 = $&m2"
echo "pd_vbuf_mv_ff_85c_1v9 = $&m3"
echo "pd_vcas_mv_ff_85c_1v9 = $&m4"
.endc
.end
