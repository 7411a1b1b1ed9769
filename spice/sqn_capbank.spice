* sqn_capbank -- 3-bit switched MIM bank across the Susqen tank (tp/tn).
*
* Ports: tp tn   tank nodes (DC at vdd through the tank coils)
*        tune2 tune1 tune0   code pins, 1.8 V CMOS (driven through 1 kohm); a higher code
*                            switches in more capacitance and lowers the frequency
*        vdd vss
* No estimate capacitors: the block is drawn (layout/sqn_core.tcl) and the extraction gives
*        the MIM bottom plates' and the wires' capacitance; an ideal element would fail LVS.
*
* Structure (unit cells so that the layout script only places copies):
*  - fixed capacitance: 4 MIMs across the tank as anti-parallel halves (bottom plates 2 on tp,
*    2 on tn) so both tank nodes see the same bottom-plate load (design review R7).
*  - bit k = 2^k copies of sqn_capunit (MIM - NMOS switch - MIM, bottom plates at the switch),
*    separate instances: 1 + 2 + 4 = 7 unit cells, all identical, so the binary weights track.
*  - per bit: two in-block inverters from the pin: nb = not(tune) biases the switch S/D through
*    kit poly resistors (vss when on, vdd when off: reverse-biased junctions, Vgs = -1.8 V);
*    g = tune drives the switch gates and the ON-state pull-downs.
*
* Junction rule for every MOS here (nf fingers of width wf = W/nf, S/D strips 0.29 um long,
* nf+1 strips shared by drain and source):
*   ad = as = 0.29*W*(nf+1)/(2*nf)      pd = ps = (nf+1)*(wf+0.29)
*
* The ladder (design review R16) is placed from the extracted core's word-to-peak table at
* the four corners (`make ladder`), not from this schematic: the extraction adds ~200 fF of
* wiring and coupling on each tank node. The fine bank (sqn_finebank) adds a quarter of a
* unit a word, so the tune word T = 4*tune + ftune runs over 0..31. Unit MIM 12.15 x 12.15 um:
* 2 fF/um2*147.6 + 0.19 fF/um*48.6 = 0.30 pF (kit tt); fixed MIMs 4 x 8.7 um. Whole macro,
* extracted core (`ladder` bench): word 0 at 2238 (tt), 2145 (ss_cold), 2122 (ss_hot),
* 2360 MHz (ff_cold) at the 2.0 GHz trim's q; word 31 at 1641, 1557, 1539, 1753 MHz at the
* 1.8 GHz trim's q. Each band end lies >= 47 MHz inside the reach, and the widest step
* between words inside the band is 26 MHz (ss_hot), so a trimmed centre lands within 13 MHz.
* The 13.1 um unit of the 3-bit ladder left 83 and 121 MHz at the band ends once the fine
* bank was added: 14 % less capacitance a unit took the steps and the lower margin down.

* ---------------------------------------------------------------------------------------
* unit cell: MIM - switch - MIM.  a/b: switch S/D = MIM bottom plates (c1).
.subckt sqn_capunit tp tn nb g vss
xca tp a sky130_fd_pr__cap_mim_m3_1 w=12.15 l=12.15
xcb tn b sky130_fd_pr__cap_mim_m3_1 w=12.15 l=12.15
* switch: thesis (Christensen, ch. 4.2.3-4.2.4) trade-off of R_on against junction C.
*  R'on = 0.77 kohm*um at Vgs = 1.8 V, L = 0.15 (ngspice, tt)  ->  W = 81.9: Ron ~ 9.4 ohm,
*  Q_on = 2/(w*Ron*Cu) ~ 57 at 2 GHz with the MIMs' own plate resistance (tb_core at tt: 57;
*  the 13.1 um unit with 95.2 um gave 57 tt, 49 to 91 at the crossings; plan: >= 40; at
*  70 um with the 13 um unit it fell to 30 at ss_hot). The kit model has no junction series
*  resistance, so the off-state Q is high here and the width is bounded instead by the
*  off-state residual capacitance (Cj + overlap ~ 40 fF per node), which eats tuning ratio.
*  5.85 um fingers, nf = 14.
xsw a g b vss sky130_fd_pr__nfet_01v8 w=81.9 l=0.15 nf=14 ad=12.72 as=12.72 pd=92.1 ps=92.1
* ON-state pull-downs (R5): hold a/b at vss within ~1 ns after the tank steps to vdd at
*  power-up (the series MIM kicks ~1.6 V onto the ON switch's S/D). Minimum width: adds
*  ~1 fF junction per node when off.
xpa a g vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpb b g vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
* S/D bias resistors to nb: 50 kohm (res_high_po w=0.35, 50.9 um, drawn as 6 segments of the
*  unit's height). Off-state RC
*  50 k * (0.30 pF + 0.05 pF + the series path through the tank) ~ 18 ns (1 % in 90 to
*  136 ns over the crossings with the 13.1 um unit, tb_core; the first cut's smaller unit
*  took ~80 ns after a code turns off; codes are static pins); loss: 7 cells per side ->
*  0.14 mS per side (3 % of the coil's 4.8 mS), 10 with the fine bank's. Differential
*  signal cancels at nb.
xra a nb vss sky130_fd_pr__res_high_po w=0.35 l=50.9
xrb b nb vss sky130_fd_pr__res_high_po w=0.35 l=50.9
.ends sqn_capunit

* ---------------------------------------------------------------------------------------
* per-bit driver: two inverters from the pin. Pin current is CMOS gate leakage only.
*  inverter 1: n 1/0.15, p 4/0.15 drives nb: the bias resistors (8 x 50 k on bit 2) while
*   the switch nodes charge to vdd after a turn-off; p 4 keeps nb within ~0.2 V of vdd.
*  inverter 2: n 2/0.15, p 4/0.15 drives g: up to 4 switch gates (~0.5 pF): ~1 ns edges.
.subckt sqn_capdrv tune nb g vdd vss
xn1 nb tune vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xp1 nb tune vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=2 ad=0.87 as=0.87 pd=6.87 ps=6.87
xn2 g nb vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xp2 g nb vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=2 ad=0.87 as=0.87 pd=6.87 ps=6.87
.ends sqn_capdrv

* ---------------------------------------------------------------------------------------
.subckt sqn_capbank tp tn tune2 tune1 tune0 vdd vss
* fixed capacitance: anti-parallel halves, bottom plates (c1) alternate tn/tp (R7).
*  4 x 8.7 x 8.7 um = 4 x 0.158 pF = 0.63 pF differential (1.26 pF per side); sets the
*  top of the band (code 0 at 2.24 GHz at tt, whole macro, extracted core).
xcf0 tp tn sky130_fd_pr__cap_mim_m3_1 w=8.7 l=8.7
xcf1 tn tp sky130_fd_pr__cap_mim_m3_1 w=8.7 l=8.7
xcf2 tp tn sky130_fd_pr__cap_mim_m3_1 w=8.7 l=8.7
xcf3 tn tp sky130_fd_pr__cap_mim_m3_1 w=8.7 l=8.7
* drivers
xd0 tune0 nb0 g0 vdd vss sqn_capdrv
xd1 tune1 nb1 g1 vdd vss sqn_capdrv
xd2 tune2 nb2 g2 vdd vss sqn_capdrv
* bit 0: 1 unit
xu0_0 tp tn nb0 g0 vss sqn_capunit
* bit 1: 2 units
xu1_0 tp tn nb1 g1 vss sqn_capunit
xu1_1 tp tn nb1 g1 vss sqn_capunit
* bit 2: 4 units
xu2_0 tp tn nb2 g2 vss sqn_capunit
xu2_1 tp tn nb2 g2 vss sqn_capunit
xu2_2 tp tn nb2 g2 vss sqn_capunit
xu2_3 tp tn nb2 g2 vss sqn_capunit
.ends sqn_capbank
