* sqn_core -- the drawn core of Susqen: capacitor bank + negative-resistance pair and DAC,
* with the tank-node loads that only the layout will show, here as ESTIMATES.
*
* Ports: tp tn tune2 tune1 tune0 q3 q2 q1 q0 vbn en vdd vss  (see sqn_capbank, sqn_negres)
*
* ESTIMATES (ideal capacitors; removed when the core is drawn and extracted):
*  - MIM bottom plate (metal 3) to vss, the kit's MIM model having none: 2 % of the MIM's C
*    plus 0.041 fF/um of perimeter (metal-3 fringe to substrate, the kit's Magic tech file),
*    on the node the bottom plate is on:
*      unit MIM 10.8 x 10.8 um (0.24 pF):  4.8 fF + 43.2 um * 0.041 fF/um = 6.6 fF
*      fixed MIM 10.6 x 10.6 um (0.23 pF): 4.7 fF + 42.4 um * 0.041 fF/um = 6.4 fF
*    The switched units' bottom plates are on the switch nodes inside sqn_capbank, so their
*    estimate is handed down as the parameter cbp_u; the fixed MIMs' bottom plates are on
*    tp (2) and tn (2): 12.8 fF on each, equal by construction (R7).
*  - wiring: 20 fF per tank node.
.subckt sqn_core tp tn tune2 tune1 tune0 q3 q2 q1 q0 vbn en vdd vss
xbank tp tn tune2 tune1 tune0 vdd vss sqn_capbank cbp_u=6.6f
xneg tp tn q3 q2 q1 q0 vbn en vdd vss sqn_negres
* estimate: fixed-MIM bottom plates, 2 x 6.4 fF per node
cbpf_p tp vss 12.8f
cbpf_n tn vss 12.8f
* estimate: wiring, 20 fF per tank node
cw_p tp vss 20f
cw_n tn vss 20f
.ends sqn_core
