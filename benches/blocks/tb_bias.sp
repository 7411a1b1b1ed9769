* tb_bias -- block bench of sqn_bias at one corner, given on the command line:
*   `make blocks CORNER=ss_cold` (signoff sim signoff/crossings.toml tb_bias --corner ...)
* Consumers are stand-ins that load each output as the real block will; each output current
* is sensed in its diode's drain (the current the consumer's mirror copies).
*   vb  : LNA replica diode nfet w=10 l=0.15 nf=2, two branches 2 kohm poly + 3.3 pF MIM
*         (the LNA gates through R_b) and 1 pF MIM
*   vbn : the pair DAC's reference diode as sqn_negres draws it (two nfets w=2.5 l=1) plus
*         0.4 pF MIM (15 tail-unit gates): the steep part of vbn has no cascode, so its
*         current follows the diode's voltage
*   vbuf: buffer-sink reference diode nfet w=5 l=0.5 plus 0.5 pF MIM (two sink gates)
*   vcas: 2 pF MIM plus 0.5 pF (cascode gates)
* en is driven through 1 kohm with 100 ps edges at the supply's level.
* Runs, at the corner's supply and temperature: (1) en step after 1 us powered down:
* currents, voltages, supply and power-down currents, power-down node voltages, 1 % settling,
* vbn order and overshoot, kick; (2) supply ramp 0 -> vdd in 2 us with en following the
* supply; (3) small-signal look: 20 mV supply step.
.include spice/sqn_bias.spice

xdut en_i vb vcas vbn vbuf vdd 0 sqn_bias
.include benches/blocks/bias_loads.sp

* drive: the supply and the en driver (1 kohm, 100 ps edges)
vdd vdd 0 pwl(0 {vdd} 10u {vdd})
ven en 0 pwl(0 0 1u 0 1.0001u {vdd} 10u {vdd})
.csparam vsup = {vdd}
ren en en_i 1k

.save i(vsb) i(vsn) i(vsf) v(vb) v(vbn) v(vbuf) v(vcas) i(vdd) v(xdut.eni) v(xdut.pdn)
+ v(vdd) v(xdut.vp) v(xdut.vn) v(xdut.ks) v(xdut.bst)

.control
set num_threads=1
set wr_singlescale
set vs = "$&vsup"
* ---------------- (1) en step ----------------
alter @vdd[pwl] = [ 0 $vs 10u $vs ]
alter @ven[pwl] = [ 0 0 1u 0 1.0001u $vs 10u $vs ]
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
let pvpdrop = ($vs - pvp)*1e3
echo "ib_ua = $&ibua"
echo "ibn_ua = $&inua"
echo "ibuf_ua = $&ifua"
echo "v_vb = $&vbf"
echo "v_vbn = $&vbnf"
echo "v_vbuf = $&vbuff"
echo "v_vcas = $&vcasf"
echo "idd_ua = $&iddua"
echo "pd_na = $&ipdna"
echo "pd_vb_mv = $&pvbmv"
echo "pd_vbn_mv = $&pvbnmv"
echo "pd_vbuf_mv = $&pvbufmv"
echo "pd_vcas_mv = $&pvcasmv"
echo "pd_vn_mv = $&pvnmv"
echo "pd_vp_below_vdd_mv = $&pvpdrop"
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
echo "settle_ib_ns = $&s1"
echo "settle_ibn_ns = $&s2"
echo "settle_ibuf_ns = $&s3"
echo "settle_vcas_ns = $&s4"
echo "settle_vb_ns = $&s5"
echo "settle_vbn_ns = $&s6"
echo "settle_vbuf_ns = $&s7"
* release order: others at the buffered en (eni), vbn at pdn; vbn overshoot after release
let hv = $vs/2
meas tran tre when v(xdut.eni)=hv rise=1
meas tran trn when v(xdut.pdn)=hv fall=1
meas tran tbe when v(xdut.bst)=hv fall=1 from=1u
let rele = (tre-1u)*1e9
let reln = (trn-1u)*1e9
let bste = (tbe-1u)*1e9
echo "boost_end_ns = $&bste"
meas tran vbnmax max v(vbn) from=1u to=1.5u
meas tran ibnmax max i(vsn) from=1u to=1.5u
let osmv = (vbnmax - vbnf)*1e3
let ospc = (ibnmax/in - 1)*100
echo "release_others_ns = $&rele"
echo "release_vbn_ns = $&reln"
echo "vbn_overshoot_mv = $&osmv"
echo "ibn_overshoot_pct = $&ospc"
* start-up kick: its gate node ks (the kick conducts while ks is high); a net, not a device
* current, so that the bench reads the drawn bias's extraction as well as the schematic
let ks = v(xdut.ks)
meas tran kspk max ks from=1u to=1.5u
meas tran kspd max ks from=0.5u to=0.99u
let kspdmv = kspd*1e3
let ksend = ks[n]*1e3
echo "kick_gate_peak_v = $&kspk"
echo "kick_gate_end_mv = $&ksend"
echo "kick_gate_pd_mv = $&kspdmv"
set ibref = "$&ib"
set inref = "$&in"
set ifref = "$&if"
set vcref = "$&vcasf"

* ---------------- (2) supply ramp 0 -> vdd in 2 us, en following ----------------
alter @vdd[pwl] = [ 0 0 2u $vs 10u $vs ]
alter @ven[pwl] = [ 0 0 2u $vs 10u $vs ]
tran 0.5n 4u
let n = length(time) - 1
let ks = v(xdut.ks)
let r1 = i(vsb)[n]/$ibref
let r2 = i(vsn)[n]/$inref
let r3 = i(vsf)[n]/$ifref
let r4 = v(vcas)[n]/$vcref
echo "ramp_ib_over_step = $&r1"
echo "ramp_ibn_over_step = $&r2"
echo "ramp_ibuf_over_step = $&r3"
echo "ramp_vcas_over_step = $&r4"
let e1 = abs(i(vsb)/$ibref - 1)
let e2 = abs(i(vsn)/$inref - 1)
let e3 = abs(i(vsf)/$ifref - 1)
let e4 = abs(v(vcas)/$vcref - 1)
unlet t1 t2 t3 t4
meas tran t1 when e1=0.01 cross=last
meas tran t2 when e2=0.01 cross=last
meas tran t3 when e3=0.01 cross=last
meas tran t4 when e4=0.01 cross=last
let s1 = t1*1e9
let s2 = t2*1e9
let s3 = t3*1e9
let s4 = t4*1e9
echo "ramp_ib_within_1pct_ns = $&s1"
echo "ramp_ibn_within_1pct_ns = $&s2"
echo "ramp_ibuf_within_1pct_ns = $&s3"
echo "ramp_vcas_within_1pct_ns = $&s4"
meas tran kspk max ks
let ksend = ks[n]*1e3
echo "ramp_kick_gate_peak_v = $&kspk"
echo "ramp_kick_gate_end_mv = $&ksend"
let ksth = vsup/2
meas tran tkoff when ks=ksth fall=last
let tkoffns = tkoff*1e9
echo "ramp_kick_off_at_ns = $&tkoffns"

* ---------------- (3) step look: 20 mV supply step (100 ps) with the loop running ----------------
* the loop's own node vn and the vb current, normalised to their final change: a loop near
* oscillation would ring (overshoot, undershoot below the start, repeated crossings)
let vs2 = vsup + 0.02
set vs2 = "$&vs2"
alter @vdd[pwl] = [ 0 $vs 1.5u $vs 1.5001u $vs2 10u $vs2 ]
alter @ven[pwl] = [ 0 0 1u 0 1.0001u $vs 10u $vs ]
tran 0.1n 1.8u
let n = length(time) - 1
meas tran vna find v(xdut.vn) at=1.499u
meas tran iba find i(vsb) at=1.499u
let dvn = v(xdut.vn)[n] - vna
let dib = i(vsb)[n] - iba
let devn = (v(xdut.vn) - vna)/dvn
let devi = (i(vsb) - iba)/dib
meas tran dnmax max devn from=1.502u to=1.8u
meas tran dnmin min devn from=1.502u to=1.8u
meas tran dimax max devi from=1.502u to=1.8u
meas tran dimin min devi from=1.502u to=1.8u
let dvnuv = dvn*1e6
let p1 = (dnmax-1)*100
let p2 = (1-dnmin)*100
let p3 = (dimax-1)*100
let p4 = (1-dimin)*100
let sens = (dib/iba)*100/0.02
* the first peak is the supply's capacitive coupling (same sign as the final change);
* a ringing loop would then swing below its final value: undershoot_pct stays ~0 here
echo "sstep_vn_delta_uv = $&dvnuv"
echo "sstep_vn_peak_over_final_pct = $&p1"
echo "sstep_vn_undershoot_pct = $&p2"
echo "sstep_ib_peak_over_final_pct = $&p3"
echo "sstep_ib_undershoot_pct = $&p4"
echo "supply_sens_ib_pct_per_v = $&sens"

* ---------------- (4) the pair's reference current against temperature ----------------
* at the corner's process and supply, enabled, from the operating point at -40, 27 and 85 C
* (`option temp` re-evaluates the kit's models as .temp does); its slope is the tank loss's
* (design review R29)
alter @vdd[pwl] = [ 0 $vs 10u $vs ]
alter @ven[pwl] = [ 0 $vs 10u $vs ]
* the three figures live in the const plot, so that each op's own plot leaves them
setplot const
let inm40 = 0
let in27 = 0
let in85 = 0
option temp = -40
op
let inm40 = i(vsn)*1e6
option temp = 27
op
let in27 = i(vsn)*1e6
option temp = 85
op
let in85 = i(vsn)*1e6
echo "ibn_m40_ua = $&inm40"
echo "ibn_27_ua = $&in27"
echo "ibn_85_ua = $&in85"

.endc
.end
