* sqn_bias -- Susqen bias: constant-gm self-biased mirror (beta multiplier) on a kit poly
* resistor, with power-down, a start-up kick, a charge boost for the heavy loads and a
* late-released vbn. First cut, sized at tt 1.8 V 27 C.
*
* Ports: en   1.8 V CMOS enable (high = run), buffered by the in-block inverters
*        vb   100 uA sourced into the LNA replica diode (1/30 of one LNA side)
*        vcas ~1.25 V cascode-gate voltage for the LNA (the LNA decouples it)
*        vbn  42 uA (tt 27 C) sourced into the pair DAC's reference diode in sqn_negres,
*             rising about 1.1 %/K (x0.50 at -40 C, x2.04 at 85 C): the tank loss's slope
*        vbuf 100 uA sourced into the buffer sink's reference diode in sqn_buffer
*        vdd vss
*
* Loop: mp1/mp2 1:1 PMOS mirror; mn2 (1x, diode) and mn1 (4x) with rs in mn1's source.
*   K = 4: gm(mn2) = 2*(1 - 1/sqrt(K))/rs = 1/rs; I_loop = 25 uA at tt, rs ~3.7 kohm
*   (res_high_po w=0.69 l=7.6, head included). I_loop ~ 1/(un*Cox*rs^2): it rises with
*   temperature as a constant-gm bias does.
* PMOS on pfet_01v8_lvt: the standard pfet needs ~1.2 V Vsg at 25 uA, which on top of the
*   NMOS diode (~0.8 V) and a cascode does not fit under 1.7 V. Mirror unit w=8 l=1 nf=2
*   (25 uA at ~0.8 V Vsg); outputs are unit multiples on vp: vb 4, vbn 1 (plus its steep
*   part), vbuf 4, vcas 2.
*   l=1 keeps the vp node small (loop settles in ~25 ns); the cascodes (w as the main
*   device, l=0.5) on mp1, mp2, vb, vbn, vbuf hold the currents to about +-1 % over
*   1.7 to 1.9 V (without them the loop's mp2 and the outputs gave +-2.7 %). mp1's
*   cascode sits inside the diode (gate of mp1 at the cascode drain) so every mirror
*   device sees the same Vsd (~0.4 V).
* vpc = vdd - ~1.13 V: half copy of the loop current (mncp) into a narrow lvt diode (mpcd).
* vcas: 50 uA into two stacked lvt diodes w=20 l=0.5 (~0.6 V each): 1.25 V, ~2 kohm, so
*   the LNA's 2.5 pF settles with tau ~5 ns.
* Power-down (en low): sw1/sw2 in series with both loop branches open the loop; vp is
*   pulled to vdd (every mirror PMOS off), so is vpc; vn and vb, vbuf, vcas, vbn to vss; the boost
*   gates gb sit at vdd; the kick has en in series (mk2) and its sense node ks is held low.
* Start-up kick (design review R1): mns copies the loop current (1/2 of mn2) against a
*   ~2 uA pull-up mpk that only en turns on; while the loop is dead ks is high and mk1/mk3
*   (through mk2, gated by en) pull vp and vpc down; once the loop runs mns pulls ks to
*   ~15 mV and the kick is off (< 1 nA). No kick current can flow in power-down.
* Boost: for ~50 ns after en (delay node xb) the gates of mbb and mbc (short-L copies,
*   roughly doubling the charge current) join vp, so vb (7.6 pF of LNA gate network) and
*   vcas (2.5 pF) are charged in time; the window was tuned at tt.
*   Switching at the gates, not the sources, keeps the boost's end from kicking vp.
* vbn (design review R4): its pull-down lets go ~67 ns after en (tt) (slow-falling node xd,
*   long NMOS into a MIM), after the loop and the boost have settled, so the pair DAC's
*   diode is charged from below by its settled current (42 uA at tt) and rises without
*   overshoot.
* The two RC delays per corner (tb_bias through signoff/crossings.toml, schematic, ns after
*   the en edge; boost end = bst falls, vbn release = pdn falls; settling of the LNA's vb
*   current and the pair's vbn current to 1 %), and the pair's reference current (uA) at
*   -40, 27 and 85 C at the corner's process and supply:
*                 tt  ss_cold ss_hot ff_cold ff_hot_lv ss_rclow ff_rchigh
*     boost end   56    62     90     31       55        73       39
*     vbn release 67    77    108     38       69        86       47
*     vb to 1 %   91   140     93     63       76        92      114
*     vbn to 1 %  83   106    126     54       91       100       79
*     ibn -40 C   21    19     19     26       25        48       16
*     ibn  27 C   42    43     43     51       47       144       22
*     ibn  85 C   86    84     84    115      103       242       34
*   The steep part follows about the fourth power of the loop current, so the resistor
*   corner moves it: with res low at ss it triples, with res high at ff it halves (failure
*   notes, 50; design review R41).
*   The long nfets slow down hot and in ss (ss_hot: 108 ns); the wake-up row (gain within
*   1 dB in 200 ns) is judged at every corner and at the crossings (doc/crossings.md).
* Delays: a long nfet (w=0.5 l=20, ~5 uA) discharges a MIM (xd 9.3x9.3 um, xb 8.7x8.7 um);
*   (w=0.42 l=20 falls in a bin whose ss model has Pclm < 0: ngspice stops);
*   a small pfet recharges it at once, so power-down acts within a nanosecond.
*
* Junction rule for every MOS: nf fingers of width W/nf, source/drain strips 0.29 um long:
*   ad = as = 0.29*W*(nf+1)/(2*nf),  pd = ps = (nf+1)*(0.29 + W/nf).
.subckt sqn_bias en vb vcas vbn vbuf vdd vss

* ---- enable logic: en -> enb -> eni (minimum inverters) ---------------------------------
* pfets whose output sits low in power-down use l=0.3: at ff 85 C a w=1 l=0.15 pfet leaks ~50 nA
xi1p enb en vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xi1n enb en vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
xi2p eni enb vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.3 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xi2n eni enb vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
* vbn release: xd falls slowly after en, pdn = buffered xd drives vbn's pull-down
xi3p xd eni vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xi3n xd eni vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=20 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
xcd xd vss sky130_fd_pr__cap_mim_m3_1 w=9.3 l=9.3
xi4p xdb xd vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.3 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xi4n xdb xd vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
xi5p pdn xdb vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xi5n pdn xdb vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
* boost window: xb falls a little sooner; bst = AND(eni, xb) is high from en until xb falls
xi6p xb eni vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xi6n xb eni vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=20 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
xcb xb vss sky130_fd_pr__cap_mim_m3_1 w=8.7 l=8.7
xi7pa bstb eni vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xi7pb bstb xb vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xi7na bstb eni i7 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xi7nb i7 xb vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xi8p bst bstb vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.3 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xi8n bst bstb vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58

* ---- core loop -----------------------------------------------------------------------
xmp1 p1 vp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=1 nf=2 ad=1.74 as=1.74 pd=12.87 ps=12.87
xmp1c vp vpc p1 vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=0.5 nf=2 ad=1.74 as=1.74 pd=12.87 ps=12.87
xmp2 p2 vp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=1 nf=2 ad=1.74 as=1.74 pd=12.87 ps=12.87
xmp2c vn vpc p2 vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=0.5 nf=2 ad=1.74 as=1.74 pd=12.87 ps=12.87
* mn1 = 4 x mn2 (K = 4); l=1 for matching and output resistance
xmn1 vp vn ns vss sky130_fd_pr__nfet_01v8 w=16 l=1 nf=4 ad=2.9 as=2.9 pd=21.45 ps=21.45
xmn2 vn vn s2 vss sky130_fd_pr__nfet_01v8 w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xrs ns s1 vss sky130_fd_pr__res_high_po w=0.69 l=7.6
* series loop switches at the NMOS sources: full gate drive at 1.7 V, and equal switches
* carrying equal currents drop equal voltages, so their resistance cancels in the loop
xsw1 s1 eni vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xsw2 s2 eni vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
* cascode gate: half copy of the loop current into an lvt diode w=2 l=2 (vpc ~ vdd - 1.13 V)
xmncp vpc vn vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmpcd vpc vpc vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* ---- start-up kick: en AND loop-current-low ------------------------------------------
* mns: half copy of mn2's current; mpk: ~2 uA pull-up, on only with en (gate enb)
xmns ks vn vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmpk ks enb vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=8 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpdk ks enb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* kick devices: w=0.42 l=0.5 (~100 uA peak): stronger kicks overshoot vn and lengthen the tail
xmk1 vp ks k1 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmk3 vpc ks k1 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* en in series with the kick
xmk2 k1 eni vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* ---- outputs (main l=1 on vp, cascode l=0.5 on vpc) ------------------------------------
xmpb pb vp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=32 l=1 nf=8 ad=5.22 as=5.22 pd=38.61 ps=38.61
xmpbc vb vpc pb vdd sky130_fd_pr__pfet_01v8_lvt w=32 l=0.5 nf=8 ad=5.22 as=5.22 pd=38.61 ps=38.61
* vbn, flat part: one mirror unit (24 uA at tt, the loop's own slope, about +0.3 %/K)
xmpn pn vp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=1 nf=2 ad=1.74 as=1.74 pd=12.87 ps=12.87
xmpnc vbn vpc pn vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=0.5 nf=2 ad=1.74 as=1.74 pd=12.87 ps=12.87
xmpf pf vp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=32 l=1 nf=8 ad=5.22 as=5.22 pd=38.61 ps=38.61
xmpfc vbuf vpc pf vdd sky130_fd_pr__pfet_01v8_lvt w=32 l=0.5 nf=8 ad=5.22 as=5.22 pd=38.61 ps=38.61
* vbn, steep part (the pair's gm per code in step with the tank's loss, design review R29):
*  a copy of the loop current (xnec, 25 uA) holds the lvt PMOS diode xpdl near its
*  zero-temperature-coefficient point (Vsg 1.07 V at tt 27 C, within 17 mV over -40 to 85 C);
*  the standard-Vt PMOS xpeo at the same gate sits at its threshold (Vth 1.14, 1.03 and
*  0.94 V at -40, 27 and 85 C), so its current rises about 2 %/K (18 uA at tt 27 C, x0.08 at
*  -40 C, x3.3 at 85 C). Both flavours move together at ss and ff: the 27 C part is 23 and
*  20 uA there. xpdl's width sets the slope (where xpeo sits against its threshold), xpeo's
*  width the part's share (failure notes, 49 and 50). No cascode on xpeo or xnec: the steep
*  part moves +-8 % over 1.7 to 1.9 V at tt (vbn +-4 %), which the trim, made at the part's
*  own supply, takes up.
xnec pg vn vss vss sky130_fd_pr__nfet_01v8 w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xpdl pg pg vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2.2 l=1 nf=1 ad=0.638 as=0.638 pd=4.98 ps=4.98
xpeo vbn pg vdd vdd sky130_fd_pr__pfet_01v8 w=70 l=1 nf=4 ad=12.6875 as=12.6875 pd=88.95 ps=88.95
* pg decoupled to vdd (0.2 pF): holds xpeo's Vsg through supply ripple and filters its gate;
*  without it the whole macro's transients took 14 Newton iterations a step instead of 3
xcpg pg vdd sky130_fd_pr__cap_mim_m3_1 w=10 l=10
* vcas: no cascode (1.25 V leaves no room at 1.7 V; its current only sets a diode voltage)
xmpc vcas vp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=1 nf=4 ad=2.9 as=2.9 pd=21.45 ps=21.45
xdc1 vcas vcas c1 vss sky130_fd_pr__nfet_01v8_lvt w=20 l=0.5 nf=4 ad=3.625 as=3.625 pd=26.45 ps=26.45
xdc2 c1 c1 vss vss sky130_fd_pr__nfet_01v8_lvt w=20 l=0.5 nf=4 ad=3.625 as=3.625 pd=26.45 ps=26.45
* boost sources, l=0.5 (accuracy does not matter, their gate load on vp does); gates gb
* join vp through xsbg during the window and sit at vdd otherwise
xsbg vp bst gb vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpbg gb bst vdd vdd sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
* each boost source has a cascode on vpc: in power-down both sit at Vsg = 0, and the
* stack leaks ~10x less than one short lvt device (0.33 uA at ff 85 C without it)
xmbb bb1 gb vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=0.5 nf=2 ad=1.74 as=1.74 pd=12.87 ps=12.87
xmbbc vb vpc bb1 vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=0.5 nf=2 ad=1.74 as=1.74 pd=12.87 ps=12.87
xmbc bc1 gb vdd vdd sky130_fd_pr__pfet_01v8_lvt w=6 l=0.5 nf=2 ad=1.305 as=1.305 pd=9.87 ps=9.87
xmbcc vcas vpc bc1 vdd sky130_fd_pr__pfet_01v8_lvt w=6 l=0.5 nf=2 ad=1.305 as=1.305 pd=9.87 ps=9.87

* ---- power-down pulls (minimum switches: they only hold nodes at a rail) ------------------
xpuv vp eni vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
* vpc to vdd too: main and cascode both at Vsg = 0, the stack leaks less (ff, 85 C)
xpuc vpc eni vdd vdd sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
* pg to vdd: the steep part's gate, so xpeo and xpdl sit at Vsg = 0
xpug pg eni vdd vdd sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
xpdv vn enb vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpdb vb enb vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpdf vbuf enb vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpdc vcas enb vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpdn vbn pdn vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
.ends sqn_bias
