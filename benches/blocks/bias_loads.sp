* bias_loads -- what sqn_bias drives, as tb_bias and bias_ref load it (each output's current
* sensed in its diode's drain by vsb, vsn, vsf)

* vb: the LNA's replica diode, its two gates through R_b and its gate capacitance
* 2 kohm poly: res_high_po w=1 l=5.7 (head ~0.3 k + 0.3 k/um); 3.3 pF MIM 40.6 x 40.6 um
vsb vb db 0
xlb db vb 0 0 sky130_fd_pr__nfet_01v8 w=10 l=0.15 nf=2 ad=2.175 as=2.175 pd=15.87 ps=15.87
xrb1 vb g1 0 sky130_fd_pr__res_high_po w=1 l=5.7
xcb1 g1 0 sky130_fd_pr__cap_mim_m3_1 w=40.6 l=40.6
xrb2 vb g2 0 sky130_fd_pr__res_high_po w=1 l=5.7
xcb2 g2 0 sky130_fd_pr__cap_mim_m3_1 w=40.6 l=40.6
xcb3 vb 0 sky130_fd_pr__cap_mim_m3_1 w=22.4 l=22.4

* vbn: the pair DAC's reference diode (two nfets w=2.5 l=1) and its tail gates
vsn vbn dn 0
xln0 dn vbn 0 0 sky130_fd_pr__nfet_01v8 w=2.5 l=1 nf=1 ad=0.725 as=0.725 pd=5.58 ps=5.58
xln1 dn vbn 0 0 sky130_fd_pr__nfet_01v8 w=2.5 l=1 nf=1 ad=0.725 as=0.725 pd=5.58 ps=5.58
xcn vbn 0 sky130_fd_pr__cap_mim_m3_1 w=14.1 l=14.1

* vbuf: the buffer sinks' diode; vcas: the LNA's decoupling
vsf vbuf df 0
xlf df vbuf 0 0 sky130_fd_pr__nfet_01v8 w=5 l=0.5 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
xcf vbuf 0 sky130_fd_pr__cap_mim_m3_1 w=15.8 l=15.8
xcc1 vcas 0 sky130_fd_pr__cap_mim_m3_1 w=31.6 l=31.6
xcc2 vcas 0 sky130_fd_pr__cap_mim_m3_1 w=15.8 l=15.8
