* Stand-in cells for the model's block runs (tests/test_model.py): ideal parts with closed-form
* admittances, in place of the cells that signoff would hand over. Ports as the real cells.
* sqn_bias: outputs held by resistors (no current is needed by the stand-ins)
.subckt sqn_bias en vb vcas vbn vbuf vdd vss
rb vb vss 10k
rc vcas vss 10k
rn vbn vss 10k
rf vbuf vss 10k
.ends sqn_bias
* sqn_lna: a transconductance of 20 mS from each gate to its drain (closed form not used)
.subckt sqn_lna g_p g_n s_p s_n d_p d_n vb vcas en vdd vss
gp d_p vss g_p vss 20m
gn d_n vss g_n vss 20m
rgp g_p vss 1k
rgn g_n vss 1k
.ends sqn_lna
* sqn_core: 1 pF across the tank; 1 kohm from tp only to vss (asymmetric on purpose); 2 kohm
* from vdd to tp; the pair as a conductance of -0.1 mS per Q code unit across the tank
* (q0 pin high adds 1 unit, q1 2 units, ...), a current source that AC linearises; the bank
* as capacitors across the tank, 50 fF a word (tune2 0.8 pF, tune1 0.4 pF, tune0 0.2 pF,
* ftune1 0.1 pF, ftune0 50 fF), each through a conductance of 100 S when its pin is high
.subckt sqn_core tp tn tune2 tune1 tune0 ftune1 ftune0 q3 q2 q1 q0 vbn en vdd vss
cx tp tn 1p
r1 tp vss 1k
r2 vdd tp 2k
bq tp tn i = -1e-4*(v(q0) + 2*v(q1) + 4*v(q2) + 8*v(q3))/1.8*v(tp,tn)
bt2 tp a2 i = (1e-12 + 100*v(tune2)/1.8)*v(tp,a2)
bt1 tp a1 i = (1e-12 + 100*v(tune1)/1.8)*v(tp,a1)
bt0 tp a0 i = (1e-12 + 100*v(tune0)/1.8)*v(tp,a0)
bf1 tp b1 i = (1e-12 + 100*v(ftune1)/1.8)*v(tp,b1)
bf0 tp b0 i = (1e-12 + 100*v(ftune0)/1.8)*v(tp,b0)
ct2 a2 tn 0.8p
ct1 a1 tn 0.4p
ct0 a0 tn 0.2p
cf1 b1 tn 0.1p
cf0 b0 tn 50f
.ends sqn_core
* sqn_buffer: out = 0.5 * in on each side, 100 fF from each input to vss
.subckt sqn_buffer in_p in_n out_p out_n vbuf en vdd vss
ep out_p vss in_p vss 0.5
en out_n vss in_n vss 0.5
cip in_p vss 100f
cin in_n vss 100f
.ends sqn_buffer
