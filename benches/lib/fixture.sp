* fixture.sp -- what every Susqen bench puts around the macro (included after the DUT's files).
* - Balanced source: one generator `vgen` (node gen, defined by the deck: its AC value or its
*   tones) split by two ideal controlled sources into +-v/2, each through 50 ohm. The
*   available voltage is v(gen)/2. The 50 ohm resistors are noiseless here: the noise
*   include adds the source's own noise at 290 K by calculation (definition of NF).
* - Code pins from DC sources through 1 kohm (the trim changes them with `alter`); `en` from
*   the deck's source `ven` (node ens) through 1 kohm; supply `vvdd` is the deck's.
* - 300 fF on each output: the mixer's input, the buffer's next stage.
* - tr_full = 0: the trim's last sweep is its three rejection points (trim.sp).
.csparam vhi = {vdd}
.csparam tr_full = 0
esp sp 0 gen 0 0.5
esn sn 0 gen 0 -0.5
rsp sp in_p 50 noisy=0
rsn sn in_n 50 noisy=0
vtune2 t2s 0 0
vtune1 t1s 0 0
vtune0 t0s 0 0
vftune1 f1s 0 0
vftune0 f0s 0 0
vq3 q3s 0 0
vq2 q2s 0 0
vq1 q1s 0 0
vq0 q0s 0 0
rtune2 t2s tune2 1k
rtune1 t1s tune1 1k
rtune0 t0s tune0 1k
rftune1 f1s ftune1 1k
rftune0 f0s ftune0 1k
rq3 q3s q3 1k
rq2 q2s q2 1k
rq1 q1s q1 1k
rq0 q0s q0 1k
ren ens en 1k
xdut in_p in_n out_p out_n en tune2 tune1 tune0 ftune1 ftune0 q3 q2 q1 q0 vdd 0 susqen
clp out_p 0 300f
cln out_n 0 300f
