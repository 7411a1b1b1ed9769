* tb_iip3_blocks -- each block's IIP3, referred to its own input, and their cascade, against the
* whole macro's, at one corner (`make iip3-blocks`, that is `signoff sim signoff/crossings.toml
* tb_iip3_blocks --corner tt`: the core extracted, the LNA, buffer and bias as schematics).
*
* Per band (1.8 and 2.0 GHz) the trim (benches/lib/trim.sp) sets the codes on the whole macro;
* then one transient holds four circuits side by side, all from the same supply and code pins,
* each with two tones at the target -+ 5 MHz (benches/lib/iip3_blocks_1.sp):
*  - macro: the whole macro from the fixture's 100 ohm source, -45 dBm a tone (as the iip3
*    bench): its own IIP3 at the same codes in the same run.
*  - LNA: sqn_input + sqn_lna on their own sqn_bias, from the same source at the same level,
*    each drain through a 0 V ammeter into a linear stand-in of the trimmed tank (per side, from
*    vdd: ideal 2.2 nH || C || R). R and C are set once from AC at the target so that the
*    stand-in plus the LNA's own output admittance equals the trimmed tank's impedance (the
*    core's, below), and the drains swing as the macro's tank does. Output: the differential
*    drain current (i_p - i_n)/2.
*  - core: a second whole macro at the trimmed codes with its input at rest (50 ohm a side to
*    ground), driven by a floating current source across its tank (tp, tn), per tone the LNA's
*    short-circuit current at -45 dBm (g1 * va), so that its tank swings as the macro's does.
*    The LNA (quiet) and the buffer with 300 fF stay on the tank as its loads. Output: the tank
*    voltage.
*  - buffer: sqn_buffer on its own sqn_bias, its gates at vdd plus ideal tones of the macro's
*    tank amplitude, 300 fF and the 20 fF wire estimate on each output. Output: v(out).
* Inputs: va, the available voltage v_s/2 of one tone (differential, peak); ic, the core's tone
* current (peak); vbuf, the buffer's tone (differential, peak). Small-signal gains at the
* target from AC at the trimmed codes: g1 = |tank voltage / va| of the macro over |Z_core|
* (the LNA's short-circuit transconductance, S), g2 = |Z_core| (ohm), g3 = buffer gain.
* The post (measure/sqnmeas.py iip3_blocks) takes each output's tones and third-order
* products over 50 to 250 ns (whole periods of 5 MHz) and gives each block's IIP3 in its own
* input's unit, the worse product: A_IP3 = A_in * sqrt(tone / product). Referred to the
* macro's input (available voltage): LNA as is, core / g1, buffer / (g1 g2); in dBm of
* available power, P = A^2 / (2 * 100 ohm). The cascade: 1/A^2 = 1/A_lna^2 + g1^2/I_core^2 +
* (g1 g2)^2/V_buf^2, i.e. 1/IIP3 = 1/IIP3_lna + G1/IIP3_core + G1*G2/IIP3_buf with powers as
* squared input amplitudes and power gains G1 = g1^2, G2 = g2^2 (in-phase addition of the
* products, the usual bound). Figures per band: iip3_{lna,core,buf,cascade,macro}_dbm_BAND
* (referred), iip3_core_ma_BAND and iip3_buf_v_BAND (own input, peak), the gains, the
* stand-in's values and how well its drain swing matched the macro's tank (match_db_BAND).
* At tt (`make iip3-blocks` on commit 9eb53d7: extracted core, the other blocks schematic),
* referred to the macro's input, dBm (1.8 / 2.0 GHz; codes 4/6 and 2/5):
*   LNA +1.3 / 0.0   core -31.2 / -31.3   buffer -10.4 / -12.4
*   cascade -31.2 / -31.3   macro, same run -31.2 / -31.3 (the iip3 bench: -31.2 / -31.3)
*   own inputs: core 0.54 / 0.48 mA, buffer 4.95 / 4.30 V; g1 43.8 / 39.6 mS,
*   g2 835 / 1015 ohm; stand-in within 0.003 dB of the macro's tank.
* The core limits: the cross-coupled pair, whose gates sit on the tank, works into the
* Q-enhanced impedance. The same core at q = 0 driven to the same tank swing gives products
* about 55 dB lower (exploratory run), so the bank, the LNA's drains and the buffer's gates
* do not count. The LNA's products rise 12 dB for 6 dB more drive (exploratory run at
* -39 dBm): its figure is not a numerical floor.
.param tone_emf=5.030m pin_dbm=-45
* KLU: as the iip3 bench (no .noise here)
.options klu
.include spice/sqn_coil.spice
.include spice/sqn_core.spice
.include spice/susqen.spice
.include benches/lib/fixture.sp
vvdd vdd 0 {vdd}
ven ens 0 {vdd}
* --- macro: the fixture's generator, two tones in series (tones set per band)
vgen gen gb1 dc 0 ac 1 sin(0 0 1.8e9 0 0)
vgb1 gb1 0 dc 0 sin(0 0 1.8e9 0 0)

* --- LNA alone: the same balanced source, the parent's input network, its own bias
vgenl genl gl1 dc 0 ac 0 sin(0 0 1.8e9 0 0)
vgl1 gl1 0 dc 0 sin(0 0 1.8e9 0 0)
espl spl 0 genl 0 0.5
esnl snl 0 genl 0 -0.5
rspl spl inl_p 50
rsnl snl inl_n 50
xinl inl_p inl_n gl_p gl_n sl_p sl_n 0 sqn_input
xlnal gl_p gl_n sl_p sl_n dl_p dl_n vbl vcasl en vdd 0 sqn_lna
xbiasl en vbl vcasl vbnl vbufl vdd 0 sqn_bias
vmlp dl_p tl_p 0
vmln dl_n tl_n 0
* tank stand-in, per side from vdd (R and C altered per band from AC; these start near tt)
lslp vdd tl_p 2.2n
lsln vdd tl_n 2.2n
cslp tl_p vdd 2.75p
csln tl_n vdd 2.75p
rslp tl_p vdd 700
rsln tl_n vdd 700
* AC probe of the stand-in's impedance with the LNA in place (AC only)
iinjl tl_n tl_p dc 0 ac 0

* --- core: a second macro at the same code pins, input at rest, current into its tank
rcip cin_p 0 50
rcin cin_n 0 50
xc cin_p cin_n co_p co_n en tune2 tune1 tune0 ftune1 ftune0 q3 q2 q1 q0 vdd 0 susqen
clcp co_p 0 300f
clcn co_n 0 300f
ic1 xc.tn xc.tp dc 0 ac 1 sin(0 0 1.8e9 0 0)
ic2 xc.tn xc.tp dc 0 sin(0 0 1.8e9 0 0)

* --- buffer alone: gates at vdd plus the tones, its own bias, 300 fF + 20 fF wire a side
xbufb bin_p bin_n bo_p bo_n vbufb en vdd 0 sqn_buffer
xbiasb en vbb vcasb vbnb vbufb vdd 0 sqn_bias
vbp1 bin_p bp 0 ac 0.5 sin(0 0 1.8e9 0 0)
vbp2 bp vdd 0 sin(0 0 1.8e9 0 0)
vbn1 bin_n bn 0 ac -0.5 sin(0 0 1.8e9 0 0)
vbn2 bn vdd 0 sin(0 0 1.8e9 0 0)
clbp bo_p 0 320f
clbn bo_n 0 320f

.csparam tone_emf = {tone_emf}
.csparam pin_dbm = {pin_dbm}
.control
let ftarget = 1.8e9
set bandwave = iip3b_1g8.txt
set bandmeta = meta_iip3b_1g8.txt
.endc
.include benches/lib/trim.sp
.include benches/lib/iip3_blocks_1.sp
.control
let ftarget = 2.0e9
set bandwave = iip3b_2g0.txt
set bandmeta = meta_iip3b_2g0.txt
.endc
.include benches/lib/trim.sp
.include benches/lib/iip3_blocks_1.sp
.end
