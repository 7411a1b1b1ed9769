* tb_lna -- bench of sqn_lna with its parent's surroundings, at one corner given on the
*   command line: `make blocks CORNER=ss_cold` (signoff sim signoff/crossings.toml tb_lna ...)
* Source: one generator v_s, split by two ideal controlled sources into +v_s/2 and -v_s/2,
* each through 50 ohm (100 ohm differential, the project's standard source); the available
* voltage is v_s/2. The 50 ohm resistors are noiseless here and their noise at 290 K is added
* by calculation (as benches/lib/nf.sp does), whatever the corner's temperature: NF = total
* output noise over the source's part (the specification's definition).
* Per side, the parent's sqn_input: MIM DC block C_B -> gate coil Lg -> g ; s -> Ls -> vss.
* Bias block stand-ins: 100 uA ideal current into vb; vcas ideal source through 10 kohm.
* Drains: into 1.8 V DC sources (AC ground) through 0 V ammeters: short-circuit currents.
* Gm is the differential-mode drain current (i_dp - i_dn)/2 over v_s/2, so that the gain
* into a differential tank R_diff is Gm * R_diff.
.include spice/sqn_coil.spice
.include spice/sqn_lna.spice
.options sparse
.include spice/susqen.spice
.param vsup={vdd} vcasv=1.25

vsig vs 0 dc 0 ac 1
esp vsp 0 vs 0 0.5
esn vsn 0 vs 0 -0.5
rsp vsp ip0 50 noisy=0
vip ip0 in_p 0
rsn vsn in_n 50 noisy=0

* the parent's own input network (C_B, Lg, Ls and the LNA's wiring estimates)
xin in_p in_n g_p g_n s_p s_n 0 sqn_input

* bias stand-ins: dc values for op/ac/noise; the pulses (from 0 at t = 0) for the wake-up
ib 0 vb dc 100u pulse(0 100u 1n 100p 100p 1 2)
vcs vcs0 0 dc {vcasv} pulse(0 {vcasv} 1n 100p 100p 1 2)
* power-down pull of vb to vss (sqn_bias's switch): open (1 Tohm) except in the leakage run
rpd vb 0 1e12
* probe current into the cascode node x (p side): ac only, for the pole at x
ix 0 xlna.xp dc 0 ac 0
rcs vcs0 vcas 10k
* en: the interface's pin (not used inside the block), driven through 1 kohm
ven en0 0 dc {vsup}
ren en0 en 1k
vdd vdd 0 dc {vsup}
* drains: 0 V ammeters into 1.8 V (AC ground); ac on vdp/vdn only for the admittance run
vmp d_p dd_p 0
vmn d_n dd_n 0
vdp dd_p 0 dc {vsup} ac 0
vdn dd_n 0 dc {vsup} ac 0
* noiseless copies of the drain currents for .noise (1 V per A)
hp op 0 vmp 1
hn on 0 vmn 1

xlna g_p g_n s_p s_n d_p d_n vb vcas en vdd 0 sqn_lna

.control
set num_threads=1
set sqrnoise
* ---------------- operating point ----------------
op
let idp = i(vdp)
let idn = i(vdn)
let isup = -(i(vdp)+i(vdn)) + 100e-6
echo "vb_v = $&v(vb)"
echo "vcas_v = $&v(vcas)"
let vx = v(xlna.xp)
echo "vx_v = $&vx"
let ilna_ma = isup*1e3
echo "supply_ma = $&ilna_ma"
echo "(supply_ma: both drains plus the 100 uA replica current)"
let iside = -i(vdp)*1e3
echo "i_side_p_ma = $&iside"
let vds1 = v(xlna.xp) - v(s_p)
echo "vds_m1_v = $&vds1"
* ---------------- AC: Gm, S11 ----------------
ac lin 21 1.8e9 2.0e9
let idiff = (i(vmp) - i(vmn))/2
let gmeff = abs(idiff)/0.5
let zin = (v(in_p) - v(in_n))/i(vip)
let s11 = db(abs((zin - 100)/(zin + 100)))
meas ac gm_1g8_ms find gmeff at=1.8e9
meas ac gm_1g9_ms find gmeff at=1.9e9
meas ac gm_2g0_ms find gmeff at=2.0e9
meas ac s11_1g8_db find s11 at=1.8e9
meas ac s11_1g9_db find s11 at=1.9e9
meas ac s11_2g0_db find s11 at=2.0e9
meas ac s11_worst_db max s11 from=1.8e9 to=2.0e9
let rezin = real(zin)
let imzin = imag(zin)
meas ac rezin_1g9 find rezin at=1.9e9
meas ac imzin_1g9 find imzin at=1.9e9
let g1 = gm_1g8_ms*1e3
let g2 = gm_1g9_ms*1e3
let g3 = gm_2g0_ms*1e3
echo "gm_1g8_ms = $&g1"
echo "gm_1g9_ms = $&g2"
echo "gm_2g0_ms = $&g3"
echo "s11_1g8_db = $&s11_1g8_db"
echo "s11_1g9_db = $&s11_1g9_db"
echo "s11_2g0_db = $&s11_2g0_db"
echo "s11_worst_db = $&s11_worst_db"
echo "zin_diff_1g9_re_ohm = $&rezin_1g9"
echo "zin_diff_1g9_im_ohm = $&imzin_1g9"
* gain into the ~800 ohm loaded differential tank the budget assumes
let gt = db(gm_1g9_ms*800)
echo "gain_800ohm_1g9_db = $&gt"
* ---------------- noise ----------------
* the source's output noise at 290 K from the balanced transfer A = v(op,on)/v_s:
* 4kT0*50*|A|^2 from each side
setplot const
let srcn = vector(3)
ac lin 3 1.8e9 2.0e9 1
let srcn = 4*1.380649e-23*290*100*(abs(v(op) - v(on))/abs(v(vs)))^2
noise v(op,on) vsig lin 3 1.8e9 2.0e9 1
* the spectra's plot is the one before the integrated noise's (sqrnoise: V^2/Hz)
setplot previous
let src = srcn
let nf = 10*log10((onoise_spectrum + src)/src)
let nf1 = nf[0]
let nf2 = nf[1]
let nf3 = nf[2]
echo "nf_1g8_db = $&nf1"
echo "nf_1g9_db = $&nf2"
echo "nf_2g0_db = $&nf3"
* noise shares at 1.9 GHz, each as its part of the total output noise
let tot = onoise_spectrum[1] + src[1]
let sh_src = src[1]/tot
let sh_lg = (onoise_r.xin.xlgp.rw[1] + onoise_r.xin.xlgn.rw[1])/tot
let sh_ls = (onoise_r.xin.xlsp.rw[1] + onoise_r.xin.xlsn.rw[1])/tot
let sh_vcas = onoise_rcs[1]/tot
* the block's own devices and its wiring estimates as one share: the extraction renames them
let sh_lna = 1 - sh_src - sh_lg - sh_ls - sh_vcas
echo "noise_share_1g9_source = $&sh_src"
echo "noise_share_1g9_lg = $&sh_lg"
echo "noise_share_1g9_ls = $&sh_ls"
echo "noise_share_1g9_lna = $&sh_lna"
echo "noise_share_1g9_vcas_r = $&sh_vcas"
* ---------------- drain output admittance (per side, input at rest) ----------------
* drains driven differentially (+1/-1), as the tank drives them: vcas is then a virtual
* ground. Y of one side = its current over its own drive; R = 1/Re(Y), C = Im(Y)/w.
setplot const
alter vsig acmag=0
alter vdp acmag=1
alter vdn acmag=1
alter vdn acphase=180
ac lin 3 1.8e9 2.0e9 1
let yout = -i(vdp)
let rout = 1/real(yout)
let cout = imag(yout)/(2*pi*frequency)
let ro = rout/1e3
let co = cout*1e15
let ro1 = ro[0]
let ro2 = ro[1]
let ro3 = ro[2]
let co1 = co[0]
let co2 = co[1]
let co3 = co[2]
echo "rout_1g8_kohm = $&ro1"
echo "rout_1g9_kohm = $&ro2"
echo "rout_2g0_kohm = $&ro3"
echo "cout_1g8_ff = $&co1"
echo "cout_1g9_ff = $&co2"
echo "cout_2g0_ff = $&co3"
* ---------------- gate settling: small-signal vb -> g_p pole ----------------
alter vdp acmag=0
alter vdn acmag=0
alter ib acmag=1
ac dec 50 1e6 1e10
let hg = abs(v(g_p)/v(vb))
let hg0 = hg[0]
let hgn = hg/hg0
meas ac fgate when hgn=0.7071 fall=1
let taug = 1e9/(2*pi*fgate)
echo "gate_tau_ns = $&taug"
* ---------------- pole at the cascode node x (current into x -> drain current) ----------------
alter ib acmag=0
alter ix acmag=1
ac dec 50 1e7 1e11
let hx = abs(i(vmp))
let hx0 = hx[0]
let hxn = hx/hx0
meas ac fx when hxn=0.7071 fall=1
let fxg = fx/1e9
echo "pole_x_ghz = $&fxg"
* ---------------- wake-up of the gates: 100 uA and vcas stepped from 0 at 1 ns ----------------
alter ix acmag=0
tran 0.2n 400n
meas tran vgfin find v(g_p) at=400n
let vg99 = 0.99*vgfin
meas tran t99 when v(g_p)=vg99 cross=last
let tset = (t99 - 1e-9)*1e9
echo "gate_settle_1pct_ns = $&tset"
meas tran vgmax max v(g_p) from=1n to=400n
let ovs = (vgmax/vgfin - 1)*100
echo "gate_overshoot_pct = $&ovs"
* ---------------- power-down leakage: vb and vcas at vss, at the corner (drains at vsup) --------
alter rpd 1
alter ib dc=0
alter vcs dc=0
op
let ipd = -(i(vdp)+i(vdn))*1e9
echo "pd_leak_na = $&ipd"
.endc
.end
