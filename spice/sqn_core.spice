* sqn_core -- the drawn core of Susqen: the coarse and fine capacitor banks and the
* negative-resistance pair with its DAC (layout/sqn_core.tcl draws it; signoff extracts it,
* and every row of the macro is judged with the extracted core).
*
* Ports: tp tn tune2 tune1 tune0 ftune1 ftune0 q3 q2 q1 q0 vbn en vdd vss
*        (see sqn_capbank, sqn_finebank, sqn_negres)
*
* No estimate capacitors here: the MIM bottom plates and the tank wiring come from the
* extraction (an ideal element would fail LVS). The schematic alone (`signoff sim
* --schematic`) therefore lacks them: about 40 fF per tank node and 7 fF on each switch
* node of the bank, the first cut's estimates.
.subckt sqn_core tp tn tune2 tune1 tune0 ftune1 ftune0 q3 q2 q1 q0 vbn en vdd vss
xbank tp tn tune2 tune1 tune0 vdd vss sqn_capbank
xfine tp tn ftune1 ftune0 vdd vss sqn_finebank
xneg tp tn q3 q2 q1 q0 vbn en vdd vss sqn_negres
.ends sqn_core
