* sqn_finebank -- 2-bit fine bank across the Susqen tank, a quarter of the coarse unit a step
*
* The tune word T = 4*tune + ftune steps the tank's capacitance uniformly: each fine unit is the
* coarse unit cell (sqn_capunit) at a quarter of its capacitance, so four fine steps make one
* coarse step. Bit 0 is one fine unit, bit 1 two, separate instances so that the weights track.
* The drivers are the bank's own cell (sqn_capdrv, spice/sqn_capbank.spice).

* fine unit: MIM - switch - MIM, bottom plates at the switch (a, b)
.subckt sqn_fineunit tp tn nb g vss
* 6.15 um: 2 fF/um2*37.8 + 0.19 fF/um*24.6 = 80 fF, 5 % over a quarter of the coarse MIM's
* 305 fF, because the switch nodes' wiring is the coarse unit's and takes a larger share of the
* fine unit's step (at 6.45 um over the 13.1 um coarse MIM the extracted steps across a coarse
* boundary were 13 to 34 % wider than the fine steps)
xca tp a sky130_fd_pr__cap_mim_m3_1 w=6.15 l=6.15
xcb tn b sky130_fd_pr__cap_mim_m3_1 w=6.15 l=6.15
* the coarse switch (81.9 um) scaled with the MIM's capacitance and 3 % over, so Ron*C and the
* on-state Q are at least the coarse unit's (at a quarter, 20.7 um, Q fell to 55.5 against 57.2
* at 2 GHz, tb_core at tt); 6 fingers of 3.7 um, drawn as two halves of 3 so that a and b get
* equal junctions
xsw a g b vss sky130_fd_pr__nfet_01v8 w=22.2 l=0.15 nf=6 ad=3.76 as=3.76 pd=27.93 ps=27.93
* on-state pull-downs, as in the coarse unit (R5)
xpa a g vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpb b g vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
* the coarse unit's 50 kohm resistor: a quarter of its node capacitance, so the bias settles four
* times faster, and the same loss a cell (3 fine cells add 0.06 mS a side)
xra a nb vss sky130_fd_pr__res_high_po w=0.35 l=50.9
xrb b nb vss sky130_fd_pr__res_high_po w=0.35 l=50.9
.ends sqn_fineunit

.subckt sqn_finebank tp tn ftune1 ftune0 vdd vss
xd0 ftune0 nb0 g0 vdd vss sqn_capdrv
xd1 ftune1 nb1 g1 vdd vss sqn_capdrv

* bit 0: 1 fine unit
xf0_0 tp tn nb0 g0 vss sqn_fineunit

* bit 1: 2 fine units
xf1_0 tp tn nb1 g1 vss sqn_fineunit
xf1_1 tp tn nb1 g1 vss sqn_fineunit
.ends sqn_finebank
