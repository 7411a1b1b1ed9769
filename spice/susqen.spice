* susqen -- differential 1.8 to 2.0 GHz Q-enhanced bandpass front end (doc/design.md)
.subckt susqen in_p in_n out_p out_n en tune2 tune1 tune0 ftune1 ftune0 q3 q2 q1 q0 vdd vss

* input network
xin in_p in_n g_p g_n s_p s_n vss sqn_input

* tank coils, the tank's DC feed
xltp vdd tp sqn_coil lval=2.2n
xltn vdd tn sqn_coil lval=2.2n

* est. wires between blocks
xwire tp tn out_p out_n vss sqn_wires

* blocks
xlna g_p g_n s_p s_n tp tn vb vcas en vdd vss sqn_lna
xstrap tp tn tpk tnk sqn_straps
xcore tpk tnk tune2 tune1 tune0 ftune1 ftune0 q3 q2 q1 q0 vbn en vdd vss sqn_core
xbuf tp tn out_p out_n vbuf en vdd vss sqn_buffer
xbias en vb vcas vbn vbuf vdd vss sqn_bias
.ends susqen

* per side: pin, C_B, Lg to the gate; source, Ls to vss (also used alone by the model)
.subckt sqn_input in_p in_n g_p g_n s_p s_n vss
* bottom plate on the pin side, where 50 ohm makes its parasitic harmless
xcbp ip in_p sky130_fd_pr__cap_mim_m3_1 w=32 l=32
xcbn in in_n sky130_fd_pr__cap_mim_m3_1 w=32 l=32
* Lg + Ls = 12.7n; Ls 1.05n puts Re Zin above 50 ohm for the trimmed codes' pull (doc/design.md)
xlgp ip gl_p sqn_coil lval=11.65n
xlgn in gl_n sqn_coil lval=11.65n
xlsp sl_p vss sqn_coil lval=1.05n
xlsn sl_n vss sqn_coil lval=1.05n
* est. the drawn LNA's gate resistance a side (feed 1.05 ohm and poly 0.5 ohm, both ends
* contacted) and source strap (0.5 ohm), which the C-only extraction leaves out
xrgp gl_p g_p sky130_fd_pr__res_generic_po w=31 l=1
xrgn gl_n g_n sky130_fd_pr__res_generic_po w=31 l=1
rlsp s_p sl_p sky130_fd_pr__res_generic_m1 w=2 l=8
rlsn s_n sl_n sky130_fd_pr__res_generic_m1 w=2 l=8
* est. C_B bottom plate and pin wire
cbpp in_p vss 45f
cbpn in_n vss 45f
cwip in_p vss 30f
cwin in_n vss 30f
.ends sqn_input

* est. series resistance of the core's tank straps and joins, which the C-only extraction
* leaves out; the kit's metal5 resistor, so it follows the metal corners and temperature
.subckt sqn_straps tp tn tpk tnk
rstp tp tpk sky130_fd_pr__res_generic_m5 w=4 l=73
rstn tn tnk sky130_fd_pr__res_generic_m5 w=4 l=73
.ends sqn_straps

* est. wire loads of the parent (also used by the model's tank and buffer runs)
.subckt sqn_wires tp tn out_p out_n vss
* lna drain to core to buffer gate, thick metal about 150 um
cwtp tp vss 30f
cwtn tn vss 30f
* buffer outputs to the pins
cwop out_p vss 20f
cwon out_n vss 20f
.ends sqn_wires
