* sqn_negres -- cross-coupled NMOS negative resistance on a 4-bit binary current DAC.
*
* Ports: tp tn          tank nodes (DC at vdd through the tank coils)
*        q3 q2 q1 q0    Q code pins, 1.8 V CMOS (through 1 kohm); gm rises in proportion
*        vbn            50 uA (tt) sourced by sqn_bias into the reference diode here
*        en             high = run. Used: each tail switch is gated by (q_k AND en), so in
*                       power-down the 15 tail units are open in series with their mirror
*                       devices (leakage path cut twice, besides vbn at vss).
*        vdd vss
*
* Topology (reference thesis, Christensen, ch. 5, switched tuning of a binary transistor
* array; design review R6): the pair is split in binary sections of 1, 2, 4, 8 unit pairs;
* section k has its own common-source node s_k and 2^k tail units (switch + mirror device)
* switched by bit k. Every unit carries the same current at the same Vds, so gm is linear in
* the code from code 0 (code 0: no current, gm 0).
*   per unit pair: tail 100 uA, 50 uA a device, gm 0.59 mS a device (tb_core: tt; 0.51 at
*   ss 1.7 V 85 C and 0.77 at ff 1.9 V -40 C with the reference held at 50 uA). Set a
*   little above the plan's ~0.5 mS so that code 15 gives >= 7.5 mS at ss 85 C even
*   without the bias current's rise with temperature.
*   code 15: 1.5 mA tails + 50 uA reference = 1.55 mA (budget <= 2 mA)
*
* Junction rule for every MOS here (nf fingers of width wf = W/nf, S/D strips 0.29 um long,
* nf+1 strips shared by drain and source):
*   ad = as = 0.29*W*(nf+1)/(2*nf)      pd = ps = (nf+1)*(wf+0.29)
*
* Intended placement (one row each, mirrored about the row's centre; _ = dummy, tied off):
*   pair row : _ 3 2 3 1 3 2 3 0 3 2 3 1 3 2 3 _        (15 unit pairs, digits = bit)
*   tail row : _ R 3 2 3 1 3 2 3 0 3 2 3 1 3 2 3 R _    (R = reference half-diode)
* Every section and the reference have their centroid at the row centre. All tail-row
* devices are built of the same 2.5 um x 1 um finger.

* ---------------------------------------------------------------------------------------
* unit pair: W = 4 (2 fingers of 2 um), L = 0.15: at 50 uA a device gm/Id ~ 11 (moderate
*  inversion) with the source at ~0.9 V (body effect included): gm ~ 0.59 mS; per side
*  ~5 fF Cgs + junctions; L minimum for the least tank capacitance per mS.
.subckt sqn_pairunit tp tn s vss
xm1 tp tn s vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=2 ad=0.87 as=0.87 pd=6.87 ps=6.87
xm2 tn tp s vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=2 ad=0.87 as=0.87 pd=6.87 ps=6.87
.ends sqn_pairunit

* unit tail: switch + mirror device.
*  mirror: W = 10 (4 fingers of 2.5 um), L = 1: 100 uA at Vov ~ 0.25 V; L = 1 keeps the
*   error from Vds (~0.9 V here against ~0.7 V in the diode) near 1 %.
*  switch: W = 4, L = 0.15 (its source sits at ~0.75 V, so Vgs is only ~1 V): ~0.1 V drop
*   at 100 uA, keeping the mirror's Vds (~0.8 V) near the diode's (0.87 V). Off in
*   power-down and at bit = 0.
.subckt sqn_tailunit s gsw vbn vss
xsw s gsw x vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=2 ad=0.87 as=0.87 pd=6.87 ps=6.87
xmt x vbn vss vss sky130_fd_pr__nfet_01v8 w=10 l=1 nf=4 ad=1.8125 as=1.8125 pd=13.95 ps=13.95
.ends sqn_tailunit

* per-bit gate: gsw = q AND en (NAND2 + inverter, minimum devices; static pins).
.subckt sqn_qgate q en gsw vdd vss
xna1 nq q m vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xna2 m en vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpa1 nq q vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpa2 nq en vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xni gsw nq vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpi gsw nq vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
.ends sqn_qgate

* ---------------------------------------------------------------------------------------
.subckt sqn_negres tp tn q3 q2 q1 q0 vbn en vdd vss
* reference diode: two halves (W = 2.5, one finger each) at the tail row's ends; together
*  half a tail unit's width: 50 uA in, 100 uA out of every tail unit.
xref0 vbn vbn vss vss sky130_fd_pr__nfet_01v8 w=2.5 l=1 nf=1 ad=0.725 as=0.725 pd=5.58 ps=5.58
xref1 vbn vbn vss vss sky130_fd_pr__nfet_01v8 w=2.5 l=1 nf=1 ad=0.725 as=0.725 pd=5.58 ps=5.58
* tail-row dummies (real devices, all terminals at vss)
xdt0 vss vss vss vss sky130_fd_pr__nfet_01v8 w=2.5 l=1 nf=1 ad=0.725 as=0.725 pd=5.58 ps=5.58
xdt1 vss vss vss vss sky130_fd_pr__nfet_01v8 w=2.5 l=1 nf=1 ad=0.725 as=0.725 pd=5.58 ps=5.58
* pair-row dummies (real unit pairs, tied off: not on the tank)
xdp0 vss vss vss vss sqn_pairunit
xdp1 vss vss vss vss sqn_pairunit
* code gates
xg0 q0 en gs0 vdd vss sqn_qgate
xg1 q1 en gs1 vdd vss sqn_qgate
xg2 q2 en gs2 vdd vss sqn_qgate
xg3 q3 en gs3 vdd vss sqn_qgate
* section 0: 1 unit
xp0_0 tp tn s0 vss sqn_pairunit
xt0_0 s0 gs0 vbn vss sqn_tailunit
* section 1: 2 units
xp1_0 tp tn s1 vss sqn_pairunit
xp1_1 tp tn s1 vss sqn_pairunit
xt1_0 s1 gs1 vbn vss sqn_tailunit
xt1_1 s1 gs1 vbn vss sqn_tailunit
* section 2: 4 units
xp2_0 tp tn s2 vss sqn_pairunit
xp2_1 tp tn s2 vss sqn_pairunit
xp2_2 tp tn s2 vss sqn_pairunit
xp2_3 tp tn s2 vss sqn_pairunit
xt2_0 s2 gs2 vbn vss sqn_tailunit
xt2_1 s2 gs2 vbn vss sqn_tailunit
xt2_2 s2 gs2 vbn vss sqn_tailunit
xt2_3 s2 gs2 vbn vss sqn_tailunit
* section 3: 8 units
xp3_0 tp tn s3 vss sqn_pairunit
xp3_1 tp tn s3 vss sqn_pairunit
xp3_2 tp tn s3 vss sqn_pairunit
xp3_3 tp tn s3 vss sqn_pairunit
xp3_4 tp tn s3 vss sqn_pairunit
xp3_5 tp tn s3 vss sqn_pairunit
xp3_6 tp tn s3 vss sqn_pairunit
xp3_7 tp tn s3 vss sqn_pairunit
xt3_0 s3 gs3 vbn vss sqn_tailunit
xt3_1 s3 gs3 vbn vss sqn_tailunit
xt3_2 s3 gs3 vbn vss sqn_tailunit
xt3_3 s3 gs3 vbn vss sqn_tailunit
xt3_4 s3 gs3 vbn vss sqn_tailunit
xt3_5 s3 gs3 vbn vss sqn_tailunit
xt3_6 s3 gs3 vbn vss sqn_tailunit
xt3_7 s3 gs3 vbn vss sqn_tailunit
.ends sqn_negres
