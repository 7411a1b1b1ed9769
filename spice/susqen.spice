* susqen -- the Susqen macro: a differential bandpass front end, tunable 1.8 to 2.0 GHz,
* Q-enhanced LC (reference thesis, Christensen, Low Power RF Filtering for CMOS Transceivers,
* ch. 5 and ch. 6). Blocks: sqn_lna (inductively degenerated cascodes), sqn_core (the tank's
* switched MIM bank + the cross-coupled pair on its binary current DAC), sqn_buffer (source
* followers into the mixer), sqn_bias (self-biased mirror, power-down, start-up kick), and the
* six lumped coils (sqn_coil, Q = 8 at 1.9 GHz), which stay outside the drawn core.
* Pins: in_p in_n (100 ohm differential source, DC-blocked here), out_p out_n (300 fF each),
* en (high runs), tune2..0 and ftune1..0 (the tune word 4*tune + ftune: a higher word, a lower
* frequency), q3..0 (pair gm ~ code), vdd, vss.
* Wire and bottom-plate loads below are ESTIMATES for the schematic (marked "est."); a block
* that gets drawn drops its own, and extraction replaces them.
.subckt susqen in_p in_n out_p out_n en tune2 tune1 tune0 ftune1 ftune0 q3 q2 q1 q0 vdd vss
* --- input network (sqn_input, below): DC block C_B, gate coil Lg, source coil Ls
xin in_p in_n g_p g_n s_p s_n vss sqn_input
* --- tank coils, 2 x 2.2 nH from vdd (the tank's DC feed)
xltp vdd tp sqn_coil lval=2.2n
xltn vdd tn sqn_coil lval=2.2n
* --- wire estimates on the tank nodes and the outputs (sqn_wires, below)
xwire tp tn out_p out_n vss sqn_wires
* --- blocks
xlna g_p g_n s_p s_n tp tn vb vcas en vdd vss sqn_lna
* --- the drawn core behind its straps' resistance (sqn_straps, below: est.)
xstrap tp tn tpk tnk sqn_straps
xcore tpk tnk tune2 tune1 tune0 ftune1 ftune0 q3 q2 q1 q0 vbn en vdd vss sqn_core
xbuf tp tn out_p out_n vbuf en vdd vss sqn_buffer
xbias en vb vcas vbn vbuf vdd vss sqn_bias
.ends susqen

* sqn_input -- the LNA's input network, per side: pin -> C_B -> Lg -> gate; source -> Ls -> vss.
* Its own subcircuit so that the model's LNA run (model/) uses exactly these parts.
.subckt sqn_input in_p in_n g_p g_n s_p s_n vss
* DC block C_B (2.1 pF: with Lg + Ls = 12.7 nH and the LNA's Cgs it resonates the input near
* 1.9 GHz, and R_b*(C_B + Cgs) stays at 15 ns), bottom plate on the source side, where 50 ohm
* makes its parasitic harmless; then the gate coil Lg and the source coil Ls (sqn_lna header).
* Lg 11.8 nH, Ls 0.9 nH (not 12 and 0.7): the same sum, so C_B and the gate's RC stay, with
* Re Zin about 6 ohm a side higher, which the tank's pull below its resonance and the cold
* corners' lower coil loss take back (sqn_lna header; S11 -11.7 dB at worst, ff_cold)
xcbp ip in_p sky130_fd_pr__cap_mim_m3_1 w=32 l=32
xcbn in in_n sky130_fd_pr__cap_mim_m3_1 w=32 l=32
xlgp ip g_p sqn_coil lval=11.8n
xlgn in g_n sqn_coil lval=11.8n
xlsp s_p vss sqn_coil lval=0.9n
xlsn s_n vss sqn_coil lval=0.9n
* est.: C_B bottom plate (2 % of 2.1 pF + perimeter) and the pad-to-C_B wire, per side
cbpp in_p vss 45f
cbpn in_n vss 45f
cwip in_p vss 30f
cwin in_n vss 30f
.ends sqn_input

* sqn_straps -- wire estimate (est.) of the drawn core's series resistance in the tank: its
* metal5 straps (4 um wide, fed from their bottom end at the ports, each unit drawing its
* current where it sits), the MIMs' and units' joins and the bank switches' contacts, which
* signoff's extraction (C only) leaves out (design review R33). The core alone at tt and 1.9 GHz
* with the pair off: by hand from the layout 0.24 / 0.18 ohm (tp / tn) at tune word 0 and
* 0.45 / 0.41 ohm at word 28; Magic's resistance extraction of the core, run once outside CI,
* 0.34 / 0.27 and 0.54 / 0.49 ohm. One value on both sides, the two sides' sum at least the
* drawn core's at every word the bands use (words 4 to 28, the most 1.02 ohm at word 28):
* 0.513 ohm, the kit's metal5 resistor 4 x 73 um, so that it follows the metal corners and
* temperature like the straps.
* Between the tank node (coil, LNA, buffer) and the core's pins, where the straps lie.
.subckt sqn_straps tp tn tpk tnk
rstp tp tpk sky130_fd_pr__res_generic_m5 w=4 l=73
rstn tn tnk sky130_fd_pr__res_generic_m5 w=4 l=73
.ends sqn_straps

* sqn_wires -- wire-load ESTIMATES of the parent, on the tank nodes and the outputs (the model's
* tank and buffer runs use them as the macro does).
.subckt sqn_wires tp tn out_p out_n vss
* est.: LNA drain to core, core to buffer gate: 30 fF per tank node (thick metal, ~150 um)
cwtp tp vss 30f
cwtn tn vss 30f
* est.: buffer output wires to the macro's pins, per side
cwop out_p vss 20f
cwon out_n vss 20f
.ends sqn_wires
