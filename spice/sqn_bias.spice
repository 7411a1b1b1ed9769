* sqn_bias -- constant-gm bias with power-down, start-up kick, boost and late vbn release (doc/design.md)
.subckt sqn_bias en vb vcas vbn vbuf vdd vss

* enable buffering
* pfets whose output sits low in power-down use l=0.3: w=1 l=0.15 leaks ~50 nA at ff 85 C
xi1p enb en vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xi1n enb en vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
xi2p eni enb vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.3 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xi2n eni enb vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* vbn release delay: a long nfet into a MIM, recharged at once by a small pfet
* w=0.5, because w=0.42 l=20 falls in a bin whose ss model has Pclm < 0, where ngspice stops
xi3p xd eni vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xi3n xd eni vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=20 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
xcd xd vss sky130_fd_pr__cap_mim_m3_1 w=9.3 l=9.3
xi4p xdb xd vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.3 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xi4n xdb xd vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
xi5p pdn xdb vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xi5n pdn xdb vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58

* boost window
xi6p xb eni vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xi6n xb eni vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=20 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
xcb xb vss sky130_fd_pr__cap_mim_m3_1 w=8.7 l=8.7
xi7pa bstb eni vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xi7pb bstb xb vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xi7na bstb eni i7 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xi7nb i7 xb vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xi8p bst bstb vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.3 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xi8n bst bstb vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58

* loop: 1:1 lvt mirror, K = 4 nmos pair on rs
xmp1 p1 vp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=1 nf=2 ad=1.74 as=1.74 pd=12.87 ps=12.87
xmp1c vp vpc p1 vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=0.5 nf=2 ad=1.74 as=1.74 pd=12.87 ps=12.87
xmp2 p2 vp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=1 nf=2 ad=1.74 as=1.74 pd=12.87 ps=12.87
xmp2c vn vpc p2 vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=0.5 nf=2 ad=1.74 as=1.74 pd=12.87 ps=12.87
xmn1 vp vn ns vss sky130_fd_pr__nfet_01v8 w=16 l=1 nf=4 ad=2.9 as=2.9 pd=21.45 ps=21.45
xmn2 vn vn s2 vss sky130_fd_pr__nfet_01v8 w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xrs ns s1 vss sky130_fd_pr__res_high_po w=0.69 l=7.6
* loop switches at the nmos sources: equal currents, so their drops cancel
xsw1 s1 eni vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xsw2 s2 eni vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
* cascode gate vpc from half the loop current
xmncp vpc vn vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmpcd vpc vpc vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* start-up kick, on only while en is high and the loop is dead
xmns ks vn vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmpk ks enb vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=8 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpdk ks enb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* weak kick devices: stronger ones overshoot vn and lengthen the tail
xmk1 vp ks k1 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmk3 vpc ks k1 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* the core's own kick: mnq copies its current against a pull-up of about 6 uA; while the core
* is dead, kq stays high and mk4 pulls vq down (its dead state is a dc solution otherwise)
* the kick must end before the core reaches its settled current: past it, the core comes back
* from above at its slow mode (about 25 ns) and the steep part, as the fifth power of the feed,
* put up to 49 % over the settled reference into the pair while waking (ff_cold)
* mnq w = 8, l = 0.5: four times the core's copy (w = 2, l = 1 was half), so kq falls at about
* 1.5 uA of core current; mpq l = 2 (6 uA at tt, 4 to 8 uA over the corners; l = 8 gave 1.4):
* kq rises within 10 ns, so the kick starts early and the slower mk4 still wakes within the row;
* with en high mpq's current flows on through mnq (about 4 uA more supply current than l = 8)
* mk4 l = 0.7: slow enough that the reference passes its settled current by at most 0.7 % (at
* ff_cold; l = 0.5 went 2 % over there), fast enough for the wake-up at ss_hot (l = 1 put the
* reference's 1 % settling at 262 ns)
xmnq kq vf vss vss sky130_fd_pr__nfet_01v8 w=8 l=0.5 nf=2 ad=1.74 as=1.74 pd=12.87 ps=12.87
xmpq kq enb vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=2 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpdq kq enb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmk4 vq kq k1 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.7 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmk2 k1 eni vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* outputs on vp, cascodes on vpc
xmpb pb vp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=32 l=1 nf=8 ad=5.22 as=5.22 pd=38.61 ps=38.61
xmpbc vb vpc pb vdd sky130_fd_pr__pfet_01v8_lvt w=32 l=0.5 nf=8 ad=5.22 as=5.22 pd=38.61 ps=38.61
* vbn flat part, one and a quarter units (the share that follows the resistor), as two 5 um
* fingers: one unit misses the hold at ss_cold, one and a half at ss_hot
xmpn pn vp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=10 l=1 nf=2 ad=2.175 as=2.175 pd=15.87 ps=15.87
xmpnc vbn vpc pn vdd sky130_fd_pr__pfet_01v8_lvt w=10 l=0.5 nf=2 ad=2.175 as=2.175 pd=15.87 ps=15.87
xmpf pf vp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=32 l=1 nf=8 ad=5.22 as=5.22 pd=38.61 ps=38.61
xmpfc vbuf vpc pf vdd sky130_fd_pr__pfet_01v8_lvt w=32 l=0.5 nf=8 ad=5.22 as=5.22 pd=38.61 ps=38.61

* vbn steep part: hvt pfet held near its threshold by an lvt diode near its zero-tc point
* the diode is fed from the resistor-free core below: fed from the loop it went as about the
* eighth power of rs, three times over the resistor's corners
* hvt, not std-Vt: its threshold moves with the MOS corner in the lvt diode's direction, so the
* steep part's spread from ss to ff is smaller
* no cascode: the trim, made at the part's own supply, takes up its supply dependence
xpdl pg pg vdd vdd sky130_fd_pr__pfet_01v8_lvt w=3.6 l=1 nf=2 ad=0.783 as=0.783 pd=6.27 ps=6.27
xpeo vbn pg vdd vdd sky130_fd_pr__pfet_01v8_hvt w=140 l=1 nf=8 ad=22.8375 as=22.8375 pd=160.11 ps=160.11
* pg held to vdd by 0.2 pF: without it the whole macro's transients took 14 Newton iterations a step instead of 3
xcpg pg vdd sky130_fd_pr__cap_mim_m3_1 w=10 l=10
* feed: the core's current 1:1 into nef, then 4:9 into xpdl
* the steep part goes as about the fifth power of its feed, so the feed mirrors are long and
* wide: a 1 % error in the feed moves the reference about 2.5 %
xnec pg vf vss vss sky130_fd_pr__nfet_01v8 w=18 l=2 nf=9 ad=2.9 as=2.9 pd=22.9 ps=22.9
xnef vf vf vss vss sky130_fd_pr__nfet_01v8 w=8 l=2 nf=4 ad=1.45 as=1.45 pd=11.45 ps=11.45
xqf vf vq vdd vdd sky130_fd_pr__pfet_01v8 w=16 l=2 nf=4 ad=2.9 as=2.9 pd=21.45 ps=21.45
* a long lvt copy adds a few percent that grow at ff and shrink at ss, against the diode's corner
xqfl vf vq vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=16 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* resistor-free core: oa and ob (4 x oa) at one gate in weak inversion put UT ln 4 on the
* triode device or, whose gate sits on the diode od; the current goes as un Cox UT^2
* oa, ob short (l = 0.25): the core's slow mode settles in tens of ns, and its current rises
* with temperature (x0.97 at -40 C, x1.05 at 85 C), so xpdl stays near zero tc
* oa and ob wide, the mirror long: their offsets add straight to the 50 mV across or
* or sets the core's current, about 22 uA: the mirror then sits in strong inversion and the
* large devices still settle in time; at 29 uA the current went flat with temperature
* od long and narrow: or's overdrive stands well above its drain voltage, so the core's loop
* gain stays near one half and an error in od's current is not multiplied
* std-Vt mirror: lvt ones leak several times more at ff, 85 C in power-down
xq2 vq vq vdd vdd sky130_fd_pr__pfet_01v8 w=16 l=2 nf=4 ad=2.9 as=2.9 pd=21.45 ps=21.45
xq1 va vq vdd vdd sky130_fd_pr__pfet_01v8 w=16 l=2 nf=4 ad=2.9 as=2.9 pd=21.45 ps=21.45
xq3 vr vq vdd vdd sky130_fd_pr__pfet_01v8 w=16 l=2 nf=4 ad=2.9 as=2.9 pd=21.45 ps=21.45
xoa va va vss vss sky130_fd_pr__nfet_01v8 w=40 l=0.25 nf=8 ad=6.525 as=6.525 pd=47.61 ps=47.61
xob vq va ox vss sky130_fd_pr__nfet_01v8 w=160 l=0.25 nf=32 ad=23.925 as=23.925 pd=174.57 ps=174.57
xor ox vr vss vss sky130_fd_pr__nfet_01v8 w=6.2 l=2 nf=1 ad=1.798 as=1.798 pd=12.98 ps=12.98
xod vr vr vss vss sky130_fd_pr__nfet_01v8 w=2 l=4 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* vcas: two stacked lvt diodes, no cascode (no headroom at 1.7 V)
xmpc vcas vp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=1 nf=4 ad=2.9 as=2.9 pd=21.45 ps=21.45
xdc1 vcas vcas c1 vss sky130_fd_pr__nfet_01v8_lvt w=20 l=0.5 nf=4 ad=3.625 as=3.625 pd=26.45 ps=26.45
xdc2 c1 c1 vss vss sky130_fd_pr__nfet_01v8_lvt w=20 l=0.5 nf=4 ad=3.625 as=3.625 pd=26.45 ps=26.45

* boost: short copies whose gates join vp during the window, cascoded so they leak less in power-down
xsbg vp bst gb vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpbg gb bst vdd vdd sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
xmbb bb1 gb vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=0.5 nf=2 ad=1.74 as=1.74 pd=12.87 ps=12.87
xmbbc vb vpc bb1 vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=0.5 nf=2 ad=1.74 as=1.74 pd=12.87 ps=12.87
xmbc bc1 gb vdd vdd sky130_fd_pr__pfet_01v8_lvt w=6 l=0.5 nf=2 ad=1.305 as=1.305 pd=9.87 ps=9.87
xmbcc vcas vpc bc1 vdd sky130_fd_pr__pfet_01v8_lvt w=6 l=0.5 nf=2 ad=1.305 as=1.305 pd=9.87 ps=9.87

* power-down pulls
xpuv vp eni vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpuc vpc eni vdd vdd sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
xpug pg eni vdd vdd sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
xpuq vq eni vdd vdd sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
xpdv vn enb vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpdb vb enb vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpdf vbuf enb vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpdc vcas enb vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpda va enb vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpdr vr enb vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpde vf enb vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
* xpdn w = 4: holds vbn under 75 mV until its release while the steep part comes up (w = 1 let
* it rise to 294 mV at ss_hot)
xpdn vbn pdn vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
.ends sqn_bias
