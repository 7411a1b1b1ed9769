* standin_susqen.spice -- an ideal stand-in for the Susqen macro, with the macro's pins, for
* the measurement tests only (never in the product): every figure of it has a closed form.
* Per side: L = 2.2 nH to vdd, C = cfix + the switched units (tune2..0 switch 0.8, 0.4,
* 0.2 pF; ftune1..0 0.1, 0.05 pF), R = rside to vdd; across the tank a negative conductance gq = gunit * q code,
* which limits softly at vlim (tanh) so that a code past oscillation settles on a
* finite ring; LNA: 50 ohm input per side and a transconductance gm (times en, which the
* stand-in follows through cen against the bench's 1 kohm); buffer: out = 0.5 * tank.
* Gain from the available voltage = 0.5 * gm * |Z_side|, Z_side = 1/(1/(jwL) + jwC + 1/R - 2 gq).
* vbn (the pair's reference, which the wake-up bench records) follows half of en, buffered,
* through 1 kohm x 1 pF: it never overshoots.
.subckt susqen in_p in_n out_p out_n en tune2 tune1 tune0 ftune1 ftune0 q3 q2 q1 q0 vdd vss
+ gm=40m rside=210 cfix=2.53p gunit=0.25m vlim=0.05 cen=20p
rip in_p vss 50
rin in_n vss 50
cen en vss {cen}
blp vdd tp i = {gm}*v(en,vss)/1.8*v(in_p,in_n)/2
bln vdd tn i = -{gm}*v(en,vss)/1.8*v(in_p,in_n)/2
ltp tp vdd 2.2n
ltn tn vdd 2.2n
rtp tp vdd {rside}
rtn tn vdd {rside}
ctp tp vdd {cfix}
ctn tn vdd {cfix}
b2p tp c2p i = v(tp,c2p)*(1e3*v(tune2,vss)/1.8 + 1e-9)
b2n tn c2n i = v(tn,c2n)*(1e3*v(tune2,vss)/1.8 + 1e-9)
c2p c2p vdd 0.8p
c2n c2n vdd 0.8p
b1p tp c1p i = v(tp,c1p)*(1e3*v(tune1,vss)/1.8 + 1e-9)
b1n tn c1n i = v(tn,c1n)*(1e3*v(tune1,vss)/1.8 + 1e-9)
c1p c1p vdd 0.4p
c1n c1n vdd 0.4p
b0p tp c0p i = v(tp,c0p)*(1e3*v(tune0,vss)/1.8 + 1e-9)
b0n tn c0n i = v(tn,c0n)*(1e3*v(tune0,vss)/1.8 + 1e-9)
c0p c0p vdd 0.2p
c0n c0n vdd 0.2p
bf1p tp f1p i = v(tp,f1p)*(1e3*v(ftune1,vss)/1.8 + 1e-9)
bf1n tn f1n i = v(tn,f1n)*(1e3*v(ftune1,vss)/1.8 + 1e-9)
cf1p f1p vdd 0.1p
cf1n f1n vdd 0.1p
bf0p tp f0p i = v(tp,f0p)*(1e3*v(ftune0,vss)/1.8 + 1e-9)
bf0n tn f0n i = v(tn,f0n)*(1e3*v(ftune0,vss)/1.8 + 1e-9)
cf0p f0p vdd 0.05p
cf0n f0n vdd 0.05p
bq tp tn i = -{gunit}*(v(q0,vss) + 2*v(q1,vss) + 4*v(q2,vss) + 8*v(q3,vss))/1.8*{vlim}*tanh(v(tp,tn)/{vlim})
evbn vbx vss en vss 0.5
rvbn vbx vbn 1k
cvbn vbn vss 1p
eop out_p vss tp vdd 0.5
eon out_n vss tn vdd 0.5
.ends susqen
