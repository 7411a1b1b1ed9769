* sqn_lna -- Susqen LNA: two single-ended inductively degenerated NMOS cascodes, no tail
* (reference thesis, Christensen, "Low Power RF Filtering for CMOS Transceivers", ch. 2:
* input match and noise of the inductively degenerated cascode LNA; ch. 6: the front end). One side per input; the parent carries, per side,
*   in -> MIM DC block C_B (2.1 pF) -> gate coil Lg (sqn_coil 11.8n) -> g ; s -> Ls (sqn_coil 0.9n)
*   -> vss ;
*   d -> tank node (tp / tn, DC at vdd through the tank coils).
*
* Ports
*   g_p g_n   gates of the input devices (bias through R_b from vb)
*   s_p s_n   sources of the input devices (to Ls in the parent)
*   d_p d_n   cascode drains (tank nodes)
*   vb        100 uA (tt) from sqn_bias into the replica diode below: 1/30 of one side
*   vcas      cascode gate voltage from sqn_bias (~1.2-1.3 V, high impedance), decoupled here
*   en        NOT connected inside: in power-down sqn_bias pulls vb and vcas to vss, which
*             turns both stacks and the replica off (no DC path is left), so the block needs
*             no switch of its own. Kept so the fixed interface and the parent stand as written.
*   vdd       NOT connected inside (no device on the supply: drains go to the tank); kept for
*             the fixed interface (a later guard ring / gate clamp would use it).
*   vss       ground; p-substrate (body) of every NMOS.
*
* Bias: the replica mr1 (input device, 1/30) + mr2 (cascode, 1/30 on vcas) is a diode whose
* gate sits at vb: it takes the 100 uA at the same Vds as the main input devices (their drain
* node x sits under the same vcas), so each side runs 30 x 100 uA = 3 mA (reference thesis
* ch. 2; design review: a plain Vds = Vgs mirror would err by +15..30 % at L = 0.15).
*
* Match (per side, 1.9 GHz): Re Zin = wT_eff*Ls + R_Lg + R_Ls = 37 + 17.6 + 1.3 ~ 56 ohm
* (block bench at tt: 55.4 ohm), wT_eff ~ 41e9 rad/s as that measured Re Zin gives it (m1,
* w = 600; gm/Cgs of the device alone, 46 mS / 0.8 pF, would give 57e9: the overlap and Cgd
* seen at the gate lower it); C_B in the parent resonates the rest of Lg + Ls. The external gate-source
* capacitance of the thesis (sec. 2.4) is not needed: with this kit the 3 mA device, sized
* for gm, already lands at wT_eff*Ls ~ 37 ohm, and added Cgs only lowered Gm and raised NF.
* Why Re Zin is centred above 50 ohm: in the macro the tank reaches the gate through m1's
* Cgd, and below the tank's resonance (across the band with the codes trimmed for 2.0 GHz)
* its inductive side takes 4 to 9 ohm a side off Re Zin; the gate coil's loss falls to
* about 11 ohm at ff_cold (res low, -40 C). At 48 ohm (Lg 12n, Ls 0.7n) the 2.0 GHz trim's
* S11 missed -10 dB at ff_cold (Re Zin 37 ohm a side) and ss_cold (the lowest input
* resonance, 1.85 GHz). Ls 0.9n adds 6 to 7 ohm a side; Lg fell by the same 0.2 nH, so
* Lg + Ls, C_B and the gate's RC stay. An AC sweep at the trimmed codes put the flat optimum
* there: Lg 11.6 to 12n with Ls 0.85 to 1.0n gave -10.8 to -11.7 dB at the worst corner.
* Cost: Gm -8 % (0.5 to 0.7 dB of gain), NF up to +0.1 dB (ss_hot).
* Why Lg + Ls = 12.7n (top of the plan's range): the gate RC (R_b*(C_B + Cgs) <= 15 ns)
* wants C_B small, i.e. more L; a larger R_b then lowers its noise more than the 1.6 ohm of
* extra coil loss adds.
* Gm from the available voltage v_s/2 to the differential drain current ~ wT_eff/(100*w0).
*
* Junction rule (every MOS): nf fingers of width wf = w/nf, source/drain strips 0.29 um
* long, shared between fingers:  ad = as = 0.29*w*(nf+1)/(2*nf),  pd = ps = (nf+1)*(wf+0.29).
* Resistor rule: res_high_po w = 0.35 measures R ~ 995 ohm/um * l + 960 ohm (ends), 27 C tt.
* MIM rule: cap_mim_m3_1 measures ~2.03 fF/um2 (20 x 20 um = 812 fF), 1.9 GHz, tt.
* Gate resistance: wf = 3.33 um, 180 fingers, contacted at both ends: R_g ~ 48 ohm/sq *
* 3.33/0.15 / (12*180) ~ 0.5 ohm, 1 % of 50 ohm (thesis sec. 2.8.2); the kit model carries no R_g.

.subckt sqn_lna g_p g_n s_p s_n d_p d_n vb vcas en vdd vss
* input device: w = 600 (wf 3.33 x 180): gm ~ 46 mS at 3 mA (gm/Id ~ 15, where gm flattens
* with W) and Cgs ~ 0.8 pF; with overlap and Cgd, wT_eff*Ls ~ 37 ohm at Ls = 0.9 nH with no added
* gate-source capacitance. The large Cgs_tot lets C_B shrink to 2.1 pF: less charge for the
* 100 uA bias at wake-up (gate 1 % in ~80 ns, against ~100 ns at w = 540 with C_B = 2.9 pF)
* and a larger R_b, at the same NF (w = 450 needed a 130 fF gate-source MIM, worse NF)
.param w1=600 nf1=180 wf1={w1/nf1}
* cascode: w = 210 (wf 7 x 30): NF moves < 0.02 dB from w = 200 to 360, so it is kept small:
* drain load on the tank ~136 fF // 2.1 kohm a side at 1.9 GHz (differential drive; the
* drain junction is lossy through the kit's body resistors), ~90 fF more at w = 360;
* node x keeps ~0.44 V (vdsat of m1 0.07 V); the pole at x stays far above 2 GHz
.param w2=210 nf2=30 wf2={w2/nf2}
* replica = 1/30 of one side with the same finger widths: 6 of 180 and 1 of 30 fingers
.param w1r={w1/30} nf1r={nf1/30} w2r={w2/30} nf2r={nf2/30}

* p side
xm1p xp g_p s_p vss sky130_fd_pr__nfet_01v8 w={w1} l=0.15 nf={nf1}
+ ad={0.29*w1*(nf1+1)/(2*nf1)} as={0.29*w1*(nf1+1)/(2*nf1)}
+ pd={(nf1+1)*(wf1+0.29)} ps={(nf1+1)*(wf1+0.29)}
xm2p d_p vcas xp vss sky130_fd_pr__nfet_01v8 w={w2} l=0.15 nf={nf2}
+ ad={0.29*w2*(nf2+1)/(2*nf2)} as={0.29*w2*(nf2+1)/(2*nf2)}
+ pd={(nf2+1)*(wf2+0.29)} ps={(nf2+1)*(wf2+0.29)}
* R_b ~ 5.1 kohm: R_b*(C_B + Cgs_tot) ~ 5.1k * (2.1p + 0.8p) ~ 15 ns (wake-up budget);
* as large as that allows, since its noise at the gate adds |Zs,gate|^2/(50*R_b) ~ 0.06 to F
xrbp vb g_p vss sky130_fd_pr__res_high_po w=0.35 l=4.2

* n side (separate instances: independent mismatch)
xm1n xn g_n s_n vss sky130_fd_pr__nfet_01v8 w={w1} l=0.15 nf={nf1}
+ ad={0.29*w1*(nf1+1)/(2*nf1)} as={0.29*w1*(nf1+1)/(2*nf1)}
+ pd={(nf1+1)*(wf1+0.29)} ps={(nf1+1)*(wf1+0.29)}
xm2n d_n vcas xn vss sky130_fd_pr__nfet_01v8 w={w2} l=0.15 nf={nf2}
+ ad={0.29*w2*(nf2+1)/(2*nf2)} as={0.29*w2*(nf2+1)/(2*nf2)}
+ pd={(nf2+1)*(wf2+0.29)} ps={(nf2+1)*(wf2+0.29)}
xrbn vb g_n vss sky130_fd_pr__res_high_po w=0.35 l=4.2

* replica diode, 1/30 of one side, at the same Vds: 100 uA -> 3 mA a side
xmr1 xr vb vss vss sky130_fd_pr__nfet_01v8 w={w1r} l=0.15 nf={nf1r}
+ ad={0.29*w1r*(nf1r+1)/(2*nf1r)} as={0.29*w1r*(nf1r+1)/(2*nf1r)}
+ pd={(nf1r+1)*(wf1+0.29)} ps={(nf1r+1)*(wf1+0.29)}
xmr2 vb vcas xr vss sky130_fd_pr__nfet_01v8 w={w2r} l=0.15 nf={nf2r}
+ ad={0.29*w2r*(nf2r+1)/(2*nf2r)} as={0.29*w2r*(nf2r+1)/(2*nf2r)}
+ pd={(nf2r+1)*(wf2+0.29)} ps={(nf2r+1)*(wf2+0.29)}
* no MIM on vb: the replica's and the bias's noise reach both gates alike (common mode) and
* cancel in the differential drain current (.noise: share < 1e-30), while 1 pF there would
* add 0.7 pC to the ~4 pC that the 100 uA must bring to the gates at wake-up (slew ~45 ns)
* vcas decoupling: 2 pF (~40 ohm at 1.8 GHz) grounds the cascode gates for the common mode
* (differentially the two gates cancel: 10 pF here changed neither Gm nor NF); small so the
* bias's high-impedance vcas settles fast (10 kohm x 2 pF = 20 ns in the bench)
xcvc vcas vss sky130_fd_pr__cap_mim_m3_1 w=31 l=31
.ends sqn_lna
