* tb_core -- block bench of sqn_core (banks + pair + DAC) at one corner, given on the command
* line: `make blocks CORNER=ss_cold` (signoff sim signoff/crossings.toml tb_core --corner ...).
* Instance A: the core on its tank (2 x 2.2 nH sqn_coil to vdd) with stand-ins for the
*   neighbours on each tank node (bench only): LNA drain 150 fF || 5 kohm, buffer gate
*   100 fF with -0.15 mS (a G element), 50 uA ideal into vbn (sqn_bias), code pins from DC
*   sources through 1 kohm. Differential impedance from a 1 A AC current tp <- tn.
* Instance B: the core alone, tank nodes held at vdd by sources carrying +-0.5 V AC:
*   differential admittance of the core (pair gm = -2 * change of its conductance).
* Instance C: the largest bank unit (bit 2, 4 unit cells) alone, switched on: its Q.
* Instance E: one fine unit (sqn_finebank) alone, switched on: its Q.
* Instance D: the bank's schematic on its own pair of coils, sharing the tune pins: the
*   transient of its switch-node bias (an inner node that the extracted core does not name;
*   the schematic lacks the node's ~6 fF of bottom plate, about 2 % of its capacitance).
* Transient (instance D): bank switch-node bias settling after power-up and code changes.
* Prints `name = value` lines (the meas lines in between are ngspice's own echo):
*   f0_mhz_wordN, q_unloaded_wordN  q = 0, tune word N = 4*tune + ftune (0..31): phase-zero
*                                  frequency of Zdiff, f0 / 3 dB width
*   step_max_mhz                   the widest step between neighbouring words
*   q_bank_unit_bit2_2ghz          Im(Y)/Re(Y) of the bit-2 unit, on, at 2 GHz
*   q_fine_unit_2ghz               the same for one fine unit
*   tune_word_1g9                  the word nearest 1.9 GHz, used for the q sweep
*   g_core_ms_qN                   Re(Ydiff) of the core alone at 1.9 GHz
*   gm_dev_ms_qN                   gm per pair device = -2 (g_core(q) - g_core(0))
*   q_loaded_qN, g_net_ms_qN       on the tank: f0 / 3 dB width; Re(1/Zdiff) at f0
*   q_code_first_osc               first q with g_net < 0 (AC cannot see the instability
*                                  itself; q_loaded above it is meaningless)
*   i_tail_ma_qN                   coil current = tail current (op; no latch in the core)
*   settle_ns_*                    bit-2 switch node to within 1 % of vdd of its final level
.include spice/sqn_coil.spice
.include spice/sqn_capbank.spice
.include spice/sqn_finebank.spice
.include spice/sqn_negres.spice
.include spice/sqn_core.spice
.param vsup={vdd}
* code-pin high level for the control script
.csparam vs = {vdd}
.options savecurrents=0

* supplies: vdd (core logic, loads' AC ground) and vdt (coils: its current = tail current)
vdd vdd 0 dc {vsup} pwl(0 0 1n {vsup})
vdt vddt 0 dc {vsup} pwl(0 0 1n {vsup})
vddb vddb 0 dc {vsup}

* code pins: DC source (altered) + a PWL step used only by the transient; through 1 kohm
vt0 t0a 0 dc 0
vt1 t1a 0 dc 0
vt2 t2a 0 dc 0
vtp t0a t0s dc 0 pwl(0 0 60n 0 60.1n {vsup} 260n {vsup} 260.1n 0)
vtq t1a t1s dc 0 pwl(0 0 60n 0 60.1n {vsup} 260n {vsup} 260.1n 0)
vtr t2a t2s dc 0 pwl(0 0 60n 0 60.1n {vsup} 260n {vsup} 260.1n 0)
rt0 t0s tune0 1k
rt1 t1s tune1 1k
rt2 t2s tune2 1k
vf0 f0s 0 dc 0
vf1 f1s 0 dc 0
rf0 f0s ftune0 1k
rf1 f1s ftune1 1k
vq0 q0s 0 dc 0
vq1 q1s 0 dc 0
vq2 q2s 0 dc 0
vq3 q3s 0 dc 0
rq0 q0s q0 1k
rq1 q1s q1 1k
rq2 q2s q2 1k
rq3 q3s q3 1k
ven ens 0 dc {vsup}
ren ens en 1k

* ---- instance A: core on its tank
xl1 tp vddt sqn_coil lval=2.2n
xl2 tn vddt sqn_coil lval=2.2n
rlna_p tp vdd 5k
rlna_n tn vdd 5k
clna_p tp vdd 150f
clna_n tn vdd 150f
cbuf_p tp vdd 100f
cbuf_n tn vdd 100f
gbuf_p tp vdd tp vdd -0.15m
gbuf_n tn vdd tn vdd -0.15m
ibn vdd vbn dc 50u
xcore tp tn tune2 tune1 tune0 ftune1 ftune0 q3 q2 q1 q0 vbn en vdd 0 sqn_core
iac tn tp dc 0 ac 1

* ---- instance B: core alone, tank nodes driven differentially
vpb tpb 0 dc {vsup} ac 0.5
vnb tnb 0 dc {vsup} ac 0.5 180
ibnb vddb vbnb dc 50u
xcoreb tpb tnb tune2 tune1 tune0 ftune1 ftune0 q3 q2 q1 q0 vbnb en vddb 0 sqn_core

* ---- instance C: largest bank unit (bit 2 = 4 unit cells), on; gate/nb at the levels its
*      in-block driver gives (ideal here: they carry no differential signal)
vpc tpc 0 dc {vsup} ac 0.5
vnc tnc 0 dc {vsup} ac 0.5 180
vgc gc 0 dc {vsup}
vnbc nbc 0 dc 0
xuc0 tpc tnc nbc gc 0 sqn_capunit
xuc1 tpc tnc nbc gc 0 sqn_capunit
xuc2 tpc tnc nbc gc 0 sqn_capunit
xuc3 tpc tnc nbc gc 0 sqn_capunit

* ---- instance E: one fine unit, on
vpe tpe 0 dc {vsup} ac 0.5
vne tne 0 dc {vsup} ac 0.5 180
xue tpe tne nbc gc 0 sqn_fineunit


* ---- instance D: the bank's schematic on its coils (switch-node settling)
xl1d tpd vddt sqn_coil lval=2.2n
xl2d tnd vddt sqn_coil lval=2.2n
xbankd tpd tnd tune2 tune1 tune0 vdd 0 sqn_capbank
.control
set num_threads=1
set noaskquit
option numdgt=6

* ---------------- word sweep at q = 0
let fbest = 0
let cbest = 0
let fprev = 0
let stmax = 0
let tc = 0
while tc < 32
  let f0b = tc - 2*floor(tc/2)
  let f1b = floor(tc/2) - 2*floor(tc/4)
  let b0 = floor(tc/4) - 2*floor(tc/8)
  let b1 = floor(tc/8) - 2*floor(tc/16)
  let b2 = floor(tc/16)
  alter vf0 dc = $&f0b*$&vs
  alter vf1 dc = $&f1b*$&vs
  alter vt0 dc = $&b0*$&vs
  alter vt1 dc = $&b1*$&vs
  alter vt2 dc = $&b2*$&vs
  ac lin 1301 1.4e9 2.7e9
  let zd = v(tp)-v(tn)
  let zm = mag(zd)
  let zph = phase(zd)
  meas ac zpk max zm
  meas ac f0 when zph=0 fall=1
  let z3 = zpk/sqrt(2)
  meas ac flo when zm=z3 rise=1
  meas ac fhi when zm=z3 fall=last
  let q0u = f0/(fhi-flo)
  let f0m = f0/1e6
  echo "f0_mhz_word$&tc = $&f0m"
  echo "q_unloaded_word$&tc = $&q0u"
  if tc = 0
    let yc = (i(vnc)-i(vpc))/2
    let qc = imag(yc)/real(yc)
    meas ac q_unit4 find qc at=2e9
    echo "q_bank_unit_bit2_2ghz = $&q_unit4"
    let ye = (i(vne)-i(vpe))/2
    let qe = imag(ye)/real(ye)
    meas ac q_fine find qe at=2e9
    echo "q_fine_unit_2ghz = $&q_fine"
  end
  if tc > 0
    if fprev - f0m > stmax
      let stmax = fprev - f0m
    end
  end
  let fprev = f0m
  if abs(f0-1.9e9) < abs(fbest-1.9e9)
    let fbest = f0
    let cbest = tc
  end
  destroy all
  let tc = tc + 1
end
let fbm = fbest/1e6
echo "step_max_mhz = $&stmax"
echo "tune_word_1g9 = $&cbest"
echo "f0_mhz_word_1g9 = $&fbm"

* ---------------- q sweep at the 1.9 GHz word
let f0b = cbest - 2*floor(cbest/2)
let f1b = floor(cbest/2) - 2*floor(cbest/4)
let b0 = floor(cbest/4) - 2*floor(cbest/8)
let b1 = floor(cbest/8) - 2*floor(cbest/16)
let b2 = floor(cbest/16)
alter vf0 dc = $&f0b*$&vs
alter vf1 dc = $&f1b*$&vs
alter vt0 dc = $&b0*$&vs
alter vt1 dc = $&b1*$&vs
alter vt2 dc = $&b2*$&vs
let g0core = 0
let qosc = -1
let qc = 0
while qc < 16
  let c0 = qc - 2*floor(qc/2)
  let c1 = floor(qc/2) - 2*floor(qc/4)
  let c2 = floor(qc/4) - 2*floor(qc/8)
  let c3 = floor(qc/8)
  alter vq0 dc = $&c0*$&vs
  alter vq1 dc = $&c1*$&vs
  alter vq2 dc = $&c2*$&vs
  alter vq3 dc = $&c3*$&vs
  op
  let itail = -i(vdt)*1e3
  echo "i_tail_ma_q$&qc = $&itail"
  if qc = 15
    let vbnv = v(vbn)
    let vs3 = v(xcore.xneg.s3)
    echo "vbn_v_q15 = $&vbnv"
    echo "pair_source_v_q15 = $&vs3"
  end
  destroy all
  ac lin 551 1.6e9 2.15e9
  let zd = v(tp)-v(tn)
  let zm = mag(zd)
  let zph = phase(zd)
  let yb = (i(vnb)-i(vpb))/2
  let gb = real(yb)
  let gnv = real(1/zd)
  meas ac gcore find gb at=1.9e9
  meas ac zpk max zm
  meas ac f0 when zph=0 fall=1
  meas ac gnet find gnv at=f0
  let z3 = zpk/sqrt(2)
  meas ac flo when zm=z3 rise=1
  meas ac fhi when zm=z3 fall=last
  let ql = f0/(fhi-flo)
  if qc = 0
    let g0core = gcore
  end
  let gm = -2*(gcore-g0core)*1e3
  let gcm = gcore*1e3
  let gnm = gnet*1e3
  echo "g_core_ms_q$&qc = $&gcm"
  echo "gm_dev_ms_q$&qc = $&gm"
  echo "q_loaded_q$&qc = $&ql"
  echo "g_net_ms_q$&qc = $&gnm"
  if gnet < 0
    if qosc < 0
      let qosc = qc
    end
  end
  destroy all
  let qc = qc + 1
end
echo "q_code_first_osc = $&qosc"

* ---------------- bank bias settling (transient, q = 0, tune code 7 then 0 then 7, ftune 0)
alter vf0 dc = 0
alter vf1 dc = 0
alter vq0 dc = 0
alter vq1 dc = 0
alter vq2 dc = 0
alter vq3 dc = 0
alter vt0 dc = $&vs
alter vt1 dc = $&vs
alter vt2 dc = $&vs
* power-up: supplies start at 0 (the op of a transient takes the dc value)
alter vdd dc = 0
alter vdt dc = 0
tran 0.2n 400n 0 0.2n
let va = v(xbankd.xu2_0.a)
* settled = within 1 % of the supply of its final level
let vlo = 0.01*vs
let vhi = 0.99*vs
meas tran tpu when va=$&vlo fall=last from=0 to=59n
meas tran toff when va=$&vhi rise=last from=60n to=259n
meas tran ton when va=$&vlo fall=last from=260n to=400n
let tpun = (tpu-1n)*1e9
let toffn = (toff-60n)*1e9
let tonn = (ton-260n)*1e9
echo "settle_ns_powerup_on = $&tpun"
echo "settle_ns_on_to_off = $&toffn"
echo "settle_ns_off_to_on = $&tonn"
meas tran vamax max va from=0 to=59n
echo "switch_node_kick_v_powerup = $&vamax"
.endc
.end
