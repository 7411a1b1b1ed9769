* sqn_lna -- two inductively degenerated nmos cascodes, one a side, replica-biased (doc/design.md)
.subckt sqn_lna g_p g_n s_p s_n d_p d_n vb vcas en vdd vss
* en and vdd are not used inside: the bias pulls vb and vcas to vss in power-down

* input device sized for gm at 3 mA; its large Cgs lets C_B stay at 2.1 pF
.param w1=600 nf1=180 wf1={w1/nf1}
* cascode kept small: NF moves < 0.02 dB from w = 200 to 360, its drain loads the tank
.param w2=210 nf2=30 wf2={w2/nf2}
* replica 1/30 of a side, same fingers; its input part drawn as two halves, one a side
.param w1r={w1/60} nf1r={nf1/60} w2r={w2/30} nf2r={nf2/30}

* p side
xm1p xp g_p s_p vss sky130_fd_pr__nfet_01v8 w={w1} l=0.15 nf={nf1}
+ ad={0.29*w1*(nf1+1)/(2*nf1)} as={0.29*w1*(nf1+1)/(2*nf1)}
+ pd={(nf1+1)*(wf1+0.29)} ps={(nf1+1)*(wf1+0.29)}
xm2p d_p vcas xp vss sky130_fd_pr__nfet_01v8 w={w2} l=0.15 nf={nf2}
+ ad={0.29*w2*(nf2+1)/(2*nf2)} as={0.29*w2*(nf2+1)/(2*nf2)}
+ pd={(nf2+1)*(wf2+0.29)} ps={(nf2+1)*(wf2+0.29)}
* R_b as large as the 15 ns gate RC allows, for its noise
xrbp vb g_p vss sky130_fd_pr__res_high_po w=0.35 l=4.2

* n side (own instances for own mismatch)
xm1n xn g_n s_n vss sky130_fd_pr__nfet_01v8 w={w1} l=0.15 nf={nf1}
+ ad={0.29*w1*(nf1+1)/(2*nf1)} as={0.29*w1*(nf1+1)/(2*nf1)}
+ pd={(nf1+1)*(wf1+0.29)} ps={(nf1+1)*(wf1+0.29)}
xm2n d_n vcas xn vss sky130_fd_pr__nfet_01v8 w={w2} l=0.15 nf={nf2}
+ ad={0.29*w2*(nf2+1)/(2*nf2)} as={0.29*w2*(nf2+1)/(2*nf2)}
+ pd={(nf2+1)*(wf2+0.29)} ps={(nf2+1)*(wf2+0.29)}
xrbn vb g_n vss sky130_fd_pr__res_high_po w=0.35 l=4.2

* replica diode at the main devices' Vds: 100 uA sets 3 mA a side
* cascode part stays one finger on the axis: two half-width fingers moved each side +1 %
xmr1 xr vb vss vss sky130_fd_pr__nfet_01v8 w={w1r} l=0.15 nf={nf1r}
+ ad={0.29*w1r*(nf1r+1)/(2*nf1r)} as={0.29*w1r*(nf1r+1)/(2*nf1r)}
+ pd={(nf1r+1)*(wf1+0.29)} ps={(nf1r+1)*(wf1+0.29)}
xmr3 xr vb vss vss sky130_fd_pr__nfet_01v8 w={w1r} l=0.15 nf={nf1r}
+ ad={0.29*w1r*(nf1r+1)/(2*nf1r)} as={0.29*w1r*(nf1r+1)/(2*nf1r)}
+ pd={(nf1r+1)*(wf1+0.29)} ps={(nf1r+1)*(wf1+0.29)}
xmr2 vb vcas xr vss sky130_fd_pr__nfet_01v8 w={w2r} l=0.15 nf={nf2r}
+ ad={0.29*w2r*(nf2r+1)/(2*nf2r)} as={0.29*w2r*(nf2r+1)/(2*nf2r)}
+ pd={(nf2r+1)*(wf2+0.29)} ps={(nf2r+1)*(wf2+0.29)}
* no capacitor on vb: its noise is common mode, and charge there slows the wake-up
* small vcas capacitor, so the bias settles it fast; one a side, strapped to that side's gates,
* since wiring to one shared MIM put 11 ohm in series with them and pulled the tank's peak down
xcvcp vcas vss sky130_fd_pr__cap_mim_m3_1 w=20 l=24
xcvcn vcas vss sky130_fd_pr__cap_mim_m3_1 w=20 l=24
.ends sqn_lna
