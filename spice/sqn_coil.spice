* sqn_coil -- lumped on-chip coil: an ideal inductance in series with its winding loss.
* Used only in the parent `susqen` (tank 2 x 2.2 nH, gate 2 x Lg, source 2 x Ls), outside
* the drawn core. The loss is the kit's thick-metal resistor res_generic_m5, so it follows
* the kit's metal corners (-20 % / +16 %) and its temperature law (tc1 = 3.5e-3,
* tc2 = -7.5e-7 about 30 C), as a real top-metal winding would.
* Sizing: Q = 8 at 1.9 GHz, 27 C, typical:  R = 2*pi*1.9 GHz * lval / 8.
* The strip is 10 um wide; its length is that R over the measured 27.75 mohm per 10 um x
* 10 um square at 27 C, typical (ngspice run of res_generic_m5 w=10 l=100 gave 0.2775 ohm).
.subckt sqn_coil a b lval=2.2n
.param rq = {2*3.14159265*1.9e9*lval/8}
.param lstrip = {rq/0.02775*10}
rw a m sky130_fd_pr__res_generic_m5 w=10 l={lstrip}
lw m b {lval}
.ends sqn_coil
