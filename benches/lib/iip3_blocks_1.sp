* iip3_blocks_1.sp -- one band of tb_iip3_blocks, after trim.sp (see
* benches/blocks/tb_iip3_blocks.sp for the four circuits and the figures).
.control
setplot const
let ib_f1 = ftarget - 5e6
let ib_f2 = ftarget + 5e6
let ib_w = 2*pi*ftarget
let ib_tmax = 1/ib_f2/50
let ib_va = tone_emf/2
let ib_t = 0
let ib_zc = 0
let ib_zl = 0
let ib_g3 = 0
let ib_tl = 0
let ib_dy = 0
let ib_rs = 0
let ib_cs = 0
let ib_g1 = 0
let ib_g2 = 0
let ib_ic = 0
let ib_vb = 0
let ib_half = 0
let ib_match = 0
* --- 1. AC at the target: the macro's tank per available volt, the core's and the LNA stand-in's
*        impedances (1 A across each tank), the buffer's gain
alter vgenl acmag = 0
alter iinjl acmag = 1
ac lin 1 $&ftarget $&ftarget
let ib_t = (v(xdut.tp) - v(xdut.tn))/(v(gen)/2)
let ib_zc = v(xc.tp) - v(xc.tn)
let ib_zl = v(tl_p) - v(tl_n)
let ib_g3 = abs((v(bo_p) - v(bo_n))/(v(bin_p) - v(bin_n)))
destroy
* --- 2. the stand-in set to the core's tank less the LNA's own output admittance: the
*        differential admittance moves by 1/zc - 1/zl, each side's by twice that
let ib_rs = @rslp[resistance]
let ib_cs = @cslp[capacitance]
let ib_dy = 2*(1/ib_zc - 1/ib_zl)
let ib_rs = 1/(1/ib_rs + real(ib_dy))
let ib_cs = ib_cs + imag(ib_dy)/ib_w
alter rslp = $&ib_rs
alter rsln = $&ib_rs
alter cslp = $&ib_cs
alter csln = $&ib_cs
* --- 3. check: the LNA's drain swing per available volt against the macro's tank
alter iinjl acmag = 0
alter vgenl acmag = 1
ac lin 1 $&ftarget $&ftarget
let ib_tl = (v(tl_p) - v(tl_n))/(v(genl)/2)
let ib_match = db(abs(ib_tl)/abs(ib_t))
destroy
alter vgenl acmag = 0
* --- 4. tone levels: each block gets what it sees in the macro at -45 dBm a tone
let ib_g2 = abs(ib_zc)
let ib_g1 = abs(ib_t)/ib_g2
let ib_ic = ib_g1*ib_va
let ib_vb = abs(ib_t)*ib_va
let ib_half = ib_vb/2
alter @vgen[sin] = [ 0 $&tone_emf $&ib_f1 0 0 ]
alter @vgb1[sin] = [ 0 $&tone_emf $&ib_f2 0 0 ]
alter @vgenl[sin] = [ 0 $&tone_emf $&ib_f1 0 0 ]
alter @vgl1[sin] = [ 0 $&tone_emf $&ib_f2 0 0 ]
alter @ic1[sin] = [ 0 $&ib_ic $&ib_f1 0 0 ]
alter @ic2[sin] = [ 0 $&ib_ic $&ib_f2 0 0 ]
alter @vbp1[sin] = [ 0 $&ib_half $&ib_f1 0 0 ]
alter @vbp2[sin] = [ 0 $&ib_half $&ib_f2 0 0 ]
let ib_half = -ib_half
alter @vbn1[sin] = [ 0 $&ib_half $&ib_f1 0 0 ]
alter @vbn2[sin] = [ 0 $&ib_half $&ib_f2 0 0 ]
* --- 5. the transient, as the iip3 bench's (steps of T/50 of the upper tone, 250 ns)
* the save list stays in force for the next band's trim and AC: it keeps what they read
save v(out_p) v(out_n) i(vmlp) i(vmln) v(xc.tp) v(xc.tn) v(bo_p) v(bo_n) v(gen) v(genl) v(xdut.tp) v(xdut.tn) v(tl_p) v(tl_n) v(bin_p) v(bin_n)
tran $&ib_tmax 250n 0 $&ib_tmax
set wr_singlescale
set wr_vecnames
option numdgt=12
wrdata $bandwave v(out_p) v(out_n) i(vmlp) i(vmln) v(xc.tp) v(xc.tn) v(bo_p) v(bo_n)
echo "ftarget $&ftarget" > $bandmeta
echo "t_meas0 50e-9" >> $bandmeta
echo "t_meas1 250e-9" >> $bandmeta
echo "pin_dbm $&pin_dbm" >> $bandmeta
echo "va $&ib_va" >> $bandmeta
echo "ic $&ib_ic" >> $bandmeta
echo "vbuf $&ib_vb" >> $bandmeta
echo "g1 $&ib_g1" >> $bandmeta
echo "g2 $&ib_g2" >> $bandmeta
echo "g3 $&ib_g3" >> $bandmeta
echo "standin_r $&ib_rs" >> $bandmeta
echo "standin_c $&ib_cs" >> $bandmeta
echo "match_db $&ib_match" >> $bandmeta
destroy
* every tone off again before the next band's trim
alter @vgen[sin] = [ 0 0 $&ib_f1 0 0 ]
alter @vgb1[sin] = [ 0 0 $&ib_f2 0 0 ]
alter @vgenl[sin] = [ 0 0 $&ib_f1 0 0 ]
alter @vgl1[sin] = [ 0 0 $&ib_f2 0 0 ]
alter @ic1[sin] = [ 0 0 $&ib_f1 0 0 ]
alter @ic2[sin] = [ 0 0 $&ib_f2 0 0 ]
alter @vbp1[sin] = [ 0 0 $&ib_f1 0 0 ]
alter @vbp2[sin] = [ 0 0 $&ib_f2 0 0 ]
alter @vbn1[sin] = [ 0 0 $&ib_f1 0 0 ]
alter @vbn2[sin] = [ 0 0 $&ib_f2 0 0 ]
.endc
