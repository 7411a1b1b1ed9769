# Susqen design notes

These notes give the derivations behind the sizes in the block netlists under `spice/`, with
the figures that confirmed them. The datasheet gives what the macro does; this document says
why each block is built the way it is. The reference for the technique is Christensen, *Low
Power RF Filtering for CMOS Transceivers* (the LNA in ch. 2, Q enhancement in ch. 5, the front
end in ch. 6). Figures name the run that made them and whether it simulated schematics or
extracted layouts.

## Device rules

Every MOS carries its junction areas, because the kit's models default them to zero. With
nf fingers of width wf = w/nf and source and drain strips 0.29 um long, shared between
fingers:

    ad = as = 0.29 w (nf + 1) / (2 nf)        pd = ps = (nf + 1)(wf + 0.29)

The drawn blocks are simulated from their extraction, which carries the drawn junctions
instead.

| part | measured value (tt, 27 C) |
|---|---|
| `res_high_po`, w = 0.35 | R = 995 ohm/um x l + 960 ohm (ends) |
| `cap_mim_m3_1` | 2.03 fF/um2 (20 x 20 um = 812 fF at 1.9 GHz) |
| `res_generic_m5` | 27.75 mohm per square |

## Input network and LNA (`sqn_input`, `sqn_lna`)

Each input drives its own inductively degenerated NMOS cascode. The parent's `sqn_input` holds,
per side, the DC block C_B (a 32 x 32 um MIM, 2.1 pF, bottom plate on the pin side), the gate
coil Lg = 11.65 nH and the source coil Ls = 1.05 nH. The drains are the tank nodes, held at
vdd by the tank coils. There is no tail, so the two sides share nothing but their bias.

### Match

The real part of the input impedance per side at 1.9 GHz is

    Re Zin = wT_eff Ls + R_Lg + R_Ls

which read 37 + 17.6 + 1.3 = 56 ohm on the schematic with Ls = 0.9 nH (the block testbench
at tt read 55.4 ohm), wT_eff = 41e9 rad/s being what that measured Re Zin gives. The device
alone has gm/Cgs = 46 mS / 0.8 pF = 57e9 rad/s; its overlap and Cgd lower the effective
figure. C_B resonates the rest of Lg + Ls with Cgs near 1.9 GHz. No external gate-source
capacitance (thesis, sec. 2.4) is used: the 3 mA device, sized for gm, already lands at
wT_eff Ls = 37 ohm, and extra Cgs only lowered Gm and raised the noise figure (a w = 450
device needed a 130 fF MIM there and gave a worse NF).

The drawn LNA's gate wiring adds about 24 fF to vss, 29 fF to the source and 25 fF to the
node between the devices, which lowered Re Zin by 3.5 ohm a side at every corner (the block's
own row, extracted: 51.8 ohm at tt with Ls = 0.9 nH). With every block extracted, the 2.0 GHz
trim's S11 then missed -10 dB at tt, ss_hot and ss_cold (worst -9.34 dB at ss_cold). Ls went
to 1.05 nH and Lg to 11.65 nH, the same sum, which brings the drawn block back to 55.5 ohm at
tt (51.4 at ff_cold, 60.6 at ss_hot) and S11 to -10.37 dB at worst (ss_cold). The block's own row
now measures it behind the parent's `sqn_input`, with the gate and source estimates: 56.0 ohm
at tt, 51.1 at ff_cold and 61.5 at ss_hot.

Re Zin is centred above 50 ohm on purpose. In the macro the tank reaches the gate through the
input device's Cgd, and below the tank's resonance (across the band with the codes trimmed
for 2.0 GHz) its inductive side takes 4 to 9 ohm a side off Re Zin. The gate coil's loss
also falls to about 11 ohm at ff_cold. With Lg = 12 nH and Ls = 0.7 nH (48 ohm, schematic)
the 2.0 GHz trim's S11 missed -10 dB at ff_cold (Re Zin 37 ohm a side) and at ss_cold (the
lowest input resonance, 1.85 GHz). Each 0.1 nH of Ls adds 2.5 to 3.5 ohm a side, and Lg falls by
the same amount, so Lg + Ls, C_B and the gate's RC stay. On the schematic an AC sweep at the
trimmed codes found the optimum flat over Lg = 11.6 to 12 nH with Ls = 0.85 to 1.0 nH, at a
cost of 8 % of Gm (0.5 to 0.7 dB of gain) and up to 0.1 dB of NF (ss_hot) against 0.7 nH.

Lg + Ls = 12.7 nH is the top of the plan's range. The gate's bias RC, R_b (C_B + Cgs) of
15 ns or less, wants C_B small and so more inductance, and the larger R_b that this allows
lowers its noise more than the coil's extra 1.6 ohm adds. The transconductance from the
available voltage v_s/2 to the differential drain current is about wT_eff / (100 w0).

### Devices

| device | size | reason |
|---|---|---|
| input `xm1p`, `xm1n` | w = 600, l = 0.15, 180 fingers of 3.33 um | gm = 46 mS at 3 mA (gm/Id = 15, where gm flattens with w), Cgs = 0.8 pF |
| cascode `xm2p`, `xm2n` | w = 210, 30 fingers of 7 um | NF moves under 0.02 dB from w = 200 to 360, so it is kept small |
| gate bias `xrbp`, `xrbn` | `res_high_po` w = 0.35, l = 4.2 (5.1 kohm) | R_b (C_B + Cgs) = 5.1 k x 2.9 pF = 15 ns |
| replica `xmr1`, `xmr3`, `xmr2` | 1/30 of one side, same fingers: the input part as two halves of 3 fingers, the cascode part one finger | 100 uA into vb sets 3 mA a side |
| `xcvcp`, `xcvcn` | MIM 20 x 24 um a side (2 pF in all) | grounds the cascode gates; one a side, strapped to that side's gates |

The large Cgs of the 600 um device lets C_B shrink to 2.1 pF. That is less charge for the
100 uA bias to bring at wake-up (the gate reaches 1 % in about 80 ns, against 100 ns with
w = 540 and C_B = 2.9 pF) and allows a larger R_b at the same NF. R_b's noise reaches the
gate as |Zs,gate|^2 / (50 R_b), about 0.06 added to F.

The cascode's drain loads the tank with about 136 fF in parallel with 2.1 kohm a side at
1.9 GHz (differential drive; the drain junction is lossy through the kit's body resistors);
w = 360 would add 90 fF. Node x between the devices sits at about 0.44 V (vdsat of the input
device 0.07 V), and its pole is far above 2 GHz.

### Bias

The replica is an input device and a cascode at 1/30 of one side, stacked as a diode whose
gate is vb, so it takes the bias block's 100 uA at the same drain voltage as the main input
devices (its drain node sits under the same vcas). Each side then runs 30 x 100 uA = 3 mA. A
plain Vds = Vgs mirror would err by 15 to 30 % at l = 0.15. R_b feeds each gate from vb.
vb has no capacitor: the replica's and the bias block's noise reach both gates alike (common
mode) and cancel in the differential drain current (a `.noise` run gave a share under
1e-30), while 1 pF there would add 0.7 pC to the 4 pC that the 100 uA must bring to the
gates at wake-up. The vcas capacitor is small for the same reason: the bias block's vcas
source (about 2 kohm) charges it with a time constant of about 5 ns, and 10 pF there moved
neither Gm nor NF, because differentially the two cascode gates cancel.

In power-down the bias block pulls vb and vcas to vss, which turns both stacks and the
replica off, so the LNA needs no switch of its own. Its `en` and `vdd` pins connect to
nothing inside.

### Gate resistance

Each input finger is 3.33 um wide and contacted at both ends, so the gate resistance is
48 ohm/sq x (3.33 / 0.15) / (12 x 180) = 0.5 ohm, 1 % of 50 ohm (thesis, sec. 2.8.2). The
kit's model carries no gate resistance, so this holds only because the layout contacts both
ends.

## Bias (`sqn_bias`)

The bias is a constant-gm self-biased mirror (a beta multiplier) on a kit poly resistor, with
power-down, a start-up kick, a charge boost for the LNA's heavy gate network and a late
release of the pair's reference.

| output | current or voltage at tt, 27 C (drawn) | load |
|---|---|---|
| `vb` | 100 uA sourced | the LNA's replica diode (1/30 of a side) |
| `vcas` | 1.25 V, about 2 kohm | the LNA's cascode gates and their 2 pF |
| `vbn` | 62.9 uA sourced, x0.47 at -40 C and x1.90 at 85 C | the pair DAC's reference diode in `sqn_negres` |
| `vbuf` | 100 uA sourced | the buffer's sink diode |

### Loop

The PMOS mirror mp1/mp2 is 1:1. The NMOS mn2 (one unit, a diode) and mn1 (four units) with
rs in mn1's source give, for K = 4,

    gm(mn2) = 2 (1 - 1/sqrt(K)) / rs = 1 / rs

and I_loop = 25 uA at tt with rs = 3.7 kohm (`res_high_po` w = 0.69, l = 7.6, heads
included). I_loop goes as 1 / (un Cox rs^2), so it rises with temperature as a constant-gm
bias does. The loop's series switches sw1 and sw2 sit at the NMOS sources, where they get
full gate drive at 1.7 V; equal switches carrying equal currents drop equal voltages, so
their resistance cancels in the loop.

The PMOS are `pfet_01v8_lvt`. The standard pfet needs about 1.2 V of Vsg at 25 uA, which on
top of the NMOS diode (0.8 V) and a cascode does not fit under 1.7 V. The mirror unit is
w = 8, l = 1, 2 fingers (25 uA at about 0.8 V of Vsg), and every output is a multiple of it on
vp: vb 4 units, vbn 1.25 (plus its steep part), vbuf 4, vcas 2. The length l = 1 keeps vp's
capacitance small, so the loop settles in about 25 ns.

Cascodes (the unit's width, l = 0.5) on mp1, mp2, vb, vbn and vbuf hold the currents within
about 1 % over 1.7 to 1.9 V; without them the loop and the outputs moved 2.7 %. mp1's cascode
sits inside its diode (mp1's gate at the cascode's drain), so every mirror device sees the
same source-drain voltage (about 0.4 V). The cascode gate vpc = vdd - 1.13 V comes from half
a copy of the loop current (mncp) into a narrow lvt diode (mpcd, w = 2, l = 2).

vcas is 50 uA into two stacked lvt NMOS diodes (w = 20, l = 0.5, about 0.6 V each): 1.25 V
from about 2 kohm. It has no cascode, because 1.25 V leaves no room at 1.7 V and its current
only sets a diode voltage.

### The pair's reference and its slope

vbn is a flat part from the loop (one and a quarter mirror units, 31 uA at tt, about +0.3 %/K)
plus a steep part that gives the pair's gm per code the temperature slope of the tank's loss,
so a Q code trimmed at 27 C holds from -40 to 85 C. The steep part is a high-Vt PMOS (xpeo,
w = 140 um, l = 1, 8 fingers) whose gate sits on an lvt PMOS diode (xpdl, w = 3.6 um) held
near its zero-temperature-coefficient point. xpeo then sits just below its threshold, which
falls about 1.7 mV/K, so its current rises steeply with temperature.

The diode's current no longer comes from the loop. Fed from the loop, the steep part went as
about the fourth power of the loop current and so about the eighth power of the bias resistor:
with the kit's poly resistor at its low corner the reference tripled, at its high corner it
halved, and at ff with high resistors and 85 C the 1.8 GHz trim ran out of Q codes (design
review R41). The diode is now fed from a resistor-free core, so only the flat part follows the
resistor (as 1/rs^2, +30 % and -18 %), and at 27 C the reference stays within +19 % and -12 %
of its value with nominal resistors at every MOS corner (table below).

The core is a self-biased loop without a resistor. oa and ob (4 x oa) share a gate and run in
weak inversion, so ob's source sits about n UT ln 4 (50 mV at 27 C) above ground. That voltage
lies across or, an NMOS in triode whose gate is on the diode od carrying the same current, and
the loop settles where or's conductance carries it: a current that goes as un Cox UT^2 and
holds no resistor (22.7 uA at tt on the schematic, x0.97 at -40 C and x1.05 at 85 C). Its
current is copied 1:1 by a std-Vt PMOS into the NMOS diode nef and 4:9 by xnec into xpdl. A
long lvt copy (xqfl, w = 0.42, l = 16) adds a few percent to the feed that grows at ff and
shrinks at ss, against the lvt diode's own corner.

Four things set the sizes, each from a run of the whole macro or of tb_bias on the drawn bias:

- Matching. The steep part goes as about the fifth power of its feed (xpdl sits 0.35 V above
  its threshold and xpeo below its own), so a 1 % error in the feed moves the reference about
  2.5 % at 27 C, and any offset in the core adds straight to the 50 mV across or. With the
  first core (4 uA, oa w = 10, ob w = 40, its mirror w = 4, l = 1 in weak inversion) one
  millivolt at the core's PMOS diode moved the reference 13 % and the kit's mismatch spread it
  over 0.58 to 3.1 of nominal at tt (standard deviation 56 %) and 0.36 to 2.4 at ss_hot. The
  core now runs at about 22 uA with oa and ob four times wider, its PMOS mirror and the feed
  copy w = 16, l = 2 (strong inversion, 32 um2 each), od long (w = 2, l = 4) and the feed
  mirror at l = 2. A strongly inverted od keeps or's overdrive well above its drain voltage,
  so the core's loop gain stays near one half and an error in od's current is not multiplied.
  The linear sum of the devices' contributions at tt is 12 % (oa 7 %, the PMOS diode 6 %,
  ob 5 %, xpdl 4 %). The same 40 mismatch samples of the drawn bias (signoff's seeds, a scratch
  copy of `signoff/bias.toml`) give 0.68 to 1.64 of nominal at tt (standard deviation 18 %),
  0.71 to 1.46 at ss_hot and 0.72 to 1.51 at ff_hot_rchigh. Over the supply bench's 20 samples
  the trimmed q then spans 8 to 11 at ff_hot_rchigh (1.8 GHz), every sample meets rejection
  and its next code is stable.
- Speed. The core's slow mode (about 25 ns) sets the reference's settling after en. Its
  larger current keeps the large devices fast: the reference, coming up from below, settles to
  1 % in 66 to 237 ns at the five corners, and the wake-up takes at most 174.7 ns (ss_hot,
  the wake-up bench). With the same devices at 4 uA it took 445 ns.
- The core's slope. At the inversion level of 22 uA the core's current rises with temperature
  a little less than the loop's (x0.97 and x1.05 against x0.82 and x1.15). At 29 uA (or
  w = 7) it went flat and the steep part fell short at 85 C (hold_rej 8.9 dB at ss_hot); below
  15 uA the core settled too slowly. The flat share, one and a quarter units, is set so that
  the codes trimmed at 27 C hold at both ss_cold and ss_hot, the corners where the steep
  part's curvature shows most (one unit misses ss_cold, one and a half ss_hot).
- The MOS corner. The lvt diode's threshold moves about +-80 mV with the MOS corner, a
  standard-Vt PMOS's about +-14 mV and a high-Vt PMOS's about +-27 mV in the same direction,
  so an hvt xpeo and the lvt share of the feed keep the reference from ss to ff within
  x1.7 (x4 with a std-Vt xpeo and a std-only feed), and ff with high passives at 85 C and
  1.7 V trims at q = 12 or below under mismatch.

The reference at 27 C over the resistor's corners (tb_bias on the drawn bias's extraction,
`signoff sim` on a scratch copy of `signoff/crossings.toml` with the corners added; tt and ff at
1.8 V, ss at 1.7 V, res and cap moved together):

| MOS corner | res low | res nominal | res high |
|---|---|---|---|
| tt | 71.9 uA (+14 %) | 62.9 uA | 57.5 uA (-9 %) |
| ss | 89.9 uA (+11 %) | 80.7 uA | 75.1 uA (-7 %) |
| ff | 52.5 uA (+19 %) | 44.0 uA | 38.7 uA (-12 %) |

Fed from the loop (the same bench on e50026c), the same table read tt 69.0, 36.6 and 24.8 uA,
ss 115.8, 59.0 and 35.6 uA, and ff 44.0, 27.5 and 20.9 uA. From -40 to 85 C at tt with nominal
resistors the reference goes x0.47 and x1.90 about its 27 C value.

The core's oa and ob are short, and their drain-induced barrier lowering makes the reference
move about 40 % over 1.7 to 1.9 V at ff, 85 C (design review R54), which the trim, made at the
part's own supply, takes up. pg is decoupled to vdd by 0.2 pF (xcpg), which holds xpeo's
gate-source voltage through supply ripple; without it the whole macro's transients took 14
Newton iterations a step instead of 3. The core's dead state is a DC solution, so it has its
own kick: mnq copies four times its current against a pull-up of about 6 uA (mpq, l = 2; 4 to
8 uA over the corners), and while the core is dead, mk4 pulls its PMOS gate vq down through
the en-gated mk2. The kick must end before the core reaches its settled current: vq's fast fall
pushes the mirror's drains below ground through their gate-drain capacitance, so the core's
current is seen late, and a core that goes past its settled current comes back at its slow mode
(about 25 ns) with the steep part, as the fifth power of the feed, over its settled value. mnq
(w = 8, l = 0.5) trips at about 1.5 uA of core current and mk4 (l = 0.7) is slow enough that the
reference passes its settled current by at most 0.7 % (ff_cold; 27 to 49 % with the earlier
kick) and fast enough for the wake-up at ss_hot.

### Power-down, kick, boost and release

With en low, sw1 and sw2 open the loop, vp and vpc are pulled to vdd (every mirror PMOS and
its cascode at Vsg = 0, which leaks less at ff, 85 C than one device), pg to vdd, and vn, vb,
vbuf, vcas and vbn to vss. The boost gates sit at vdd and the kick has en in series, so no
current path is left. The pfets whose output sits low in power-down use l = 0.3, because a
w = 1, l = 0.15 pfet leaks about 50 nA at ff, 85 C.

The start-up kick: mns copies half of mn2's current against a 2 uA pull-up (mpk) that only en
turns on. While the loop is dead, its sense node ks is high and mk1 and mk3 (through mk2,
gated by en) pull vp and vpc down; once the loop runs, mns pulls ks to about 15 mV and the
kick is off (under 1 nA). The kick devices are w = 0.42, l = 0.5 (about 100 uA peak); stronger
kicks overshoot vn and lengthen the tail.

The boost: for about 50 ns after en (the delay node xb) the gates of mbb and mbc, short-length
copies that roughly double the charge current, join vp, so vb (7.6 pF of LNA gate network)
and vcas (2.5 pF) charge in time. Switching at the gates, not the sources, keeps the boost's
end from kicking vp. Each boost source has a cascode on vpc, so in power-down the stack leaks
ten times less than one short lvt device (0.33 uA at ff, 85 C without it).

vbn's pull-down xpdn (w = 4, under 75 mV of vbn while the steep part comes up) lets go about
84 ns after en at tt (the slow-falling node xd), after the loop and the boost have settled;
the core then still rises to its settled current from below, so the pair DAC's diode is
charged from below and vbn passes its settled value by under 1 mV (the wake-up bench's
`vbn_overshoot_mv`, and its kicks into the tank all through the wake-up, row wake_kick).
Each delay is a long nfet (w = 0.5, l = 20, about 5 uA) discharging a MIM (xd 9.3 x 9.3 um,
xb 8.7 x 8.7 um); a small pfet recharges it at once, so power-down acts within a nanosecond. w = 0.42 would fall in a bin whose ss model has
Pclm < 0, where ngspice stops.

The delays and the pair's reference per corner (tb_bias on the drawn bias's extraction; ns
after the en edge, settling to 1 %, at the column's own temperature: `make crossings` on
445f51d for the crossings' columns and `signoff sim signoff/crossings.toml tb_bias` on 445f51d
for tt, ss_hot and ff_cold; reference current in uA at -40, 27 and 85 C, from a scratch copy of
`signoff/crossings.toml` with each column's process, resistors and supply on 3140d68, whose DC
operating point 445f51d keeps: 62.93 uA at tt on both):

| | tt | ss_cold | ss_hot | ff_cold | ff_hot_rchigh | ff_hot_lv | ss_rclow | ss_cold_rclow | ff_rchigh | ff_hot_nom |
|---|---|---|---|---|---|---|---|---|---|---|
| boost end | 68 | 77 | 108 | 40 | 82 | 68 | 89 | 65 | 47 | 70 |
| vbn release | 84 | 100 | 133 | 49 | 106 | 88 | 111 | 84 | 58 | 89 |
| vb to 1 % | 86 | 125 | 115 | 56 | 106 | 75 | 91 | 85 | 89 | 82 |
| vbn to 1 % | 177 | 220 | 237 | 66 | 194 | 185 | 232 | 208 | 86 | 165 |
| ibn at -40 C | 29.6 | 30.8 | 30.8 | 33.2 | 19.9 | 30.1 | 42.0 | 42.0 | 22.8 | 25.0 |
| ibn at 27 C | 62.9 | 75.1 | 75.1 | 60.7 | 32.8 | 46.4 | 89.9 | 89.9 | 46.7 | 44.0 |
| ibn at 85 C | 119.6 | 139.7 | 139.7 | 111.5 | 63.6 | 79.8 | 155.8 | 155.8 | 94.6 | 84.2 |

The drawn bias's wiring capacitance lengthens every delay by 10 to 30 % against the
schematic's; the long nfets are slow hot and at ss (vbn release 133 ns at ss_hot). The
reference settles last and from below: the resistor-free core lands at or under its settled
current and comes up at its slow mode, so vbn reaches 1 % at 66 to 237 ns (the latest at ss_hot) and
passes its settled value by at most 0.67 mV (tb_bias's `vbn_overshoot_mv`, at ff_cold; its
current 0.7 % over). The wake-up row, gain within 1 dB, is judged at every corner and at the
crossings; it is met by 174.7 ns at ss_hot.

## Output buffer (`sqn_buffer`)

Each tank node drives an NMOS source follower into 300 fF (the mixer's input), with a switched
current sink (thesis, sec. 6.5.5). There is no capacitive divider, so the whole tank swing
reaches the output.

| device | size | reason |
|---|---|---|
| follower `xmfp`, `xmfn` | w = 40, l = 0.15, 8 fingers | gm + gmb = 13 mS puts the output pole at 6 GHz (3 f0) with 300 fF plus its own Cgs; 2 mA at gm/Id = 8 |
| sink `xmsp`, `xmsn` | w = 80, l = 0.5, 40 fingers of 2 um | 20:1 mirror of the diode; l = 0.5 for output resistance and matching |
| diode `xmd` | w = 4, l = 0.5, 2 fingers | the same finger as the sinks, so the ratio is set by units |
| switch `xmep`, `xmen` | w = 40, l = 0.15, 8 fingers | 25 mV at 2 mA; holds the sink off in power-down |

At tt the sinks run 1.58 mA a side (tb_buffer: 3.26 mA from vdd with the 100 uA
reference), under the 2 mA that the ratio alone gives; the gain hardly depends on it (a sink
at half its fingers moves it by 0.1 dB at ss_hot). The follower's gate sits at vdd, so the
output rests at about vdd - Vgs (with body effect), 0.83 V at tt, leaving the sink about
0.8 V of headroom. The diode's overdrive stays near 0.35 V, so
the sink keeps more than 0.2 V of saturation margin. The two sides' currents set the buffers'
common gain, which is why the sinks are long. With a capacitive load the follower's input
conductance is negative (about -0.15 mS a side); it is counted in the tank's budget.

## Layout of the drawn blocks

Each block is drawn by a short script under `layout/` with the kit's Magic device generators,
one cell per distinct device placed as copies. Every size is read from the block's schematic
(`layout/sizes.tcl`), so a size changed there is drawn by the next build and still matches in
LVS. Shorted dummies (gate, source and drain on vss) are dropped by LVS and have no schematic
line.

| block | area | floor plan and matching |
|---|---|---|
| `sqn_lna` | 48.4 x 63.5 um | the n side drawn at x >= 0 and the p side as its mirror image; each input device in six identical rows of 30 fingers, neighbouring rows sharing the gate bar between them, so every finger is contacted at both ends and both ends of every strap are fed; the cascode's 30 fingers above the rows; each side's replica half in a column beside its input device between dummies, the cascode replica on the axis between two dummies; each side's vcas MIM under its own rows, its top plate strapped to both ends of that side's cascode gates |
| `sqn_bias` | 75.8 x 121.5 um | nine rows on their own tap bars; the vp mirror bank (26 units, l = 1) and the vpc cascodes (23 units, l = 0.5) each in a common-centroid row with a dummy at each end, the order made from the finger counts (half of each device's fingers spread evenly over the left half, the right half its mirror); the 4:1 NMOS pair as D A A B A A D; the resistor-free core's 4:1 pair (40 fingers, B B A B B B B A ... between dummies), the feed's 4:9 NMOS mirror and the core's PMOS mirror (16 fingers of 4 um, l = 2) each in a matched row of their own (rows 7 to 9); the rest placed compactly |
| `sqn_buffer` | 74.5 x 20.6 um | the p side the mirror image of the n side; each follower over its own sink; the sinks' row holds the diode on the axis between them, with one dummy finger at each end, all on one vbuf bar; each switch under its sink, moved toward the axis so that the output strap does not cover it |

The wiring resistance that matters was estimated by hand from the layouts with the kit's
sheet and cut resistances and compared with Magic's resistance extraction at tt (per side,
the current shared over the device's fingers):

| path | by hand | Magic | held in the parent |
|---|---|---|---|
| LNA gate feed (port to the fingers) | 1.05 ohm, plus 0.5 ohm of finger poly | 1.56 ohm, plus 1.5 ohm of finger poly lumped at mid-finger | 1.55 ohm a side (`xrgp`, `xrgn`, generic poly) |
| LNA source strap | 0.50 ohm | 0.62 ohm | 0.5 ohm a side (`rlsp`, `rlsn`, metal1) |
| LNA drain strap | 0.87 ohm | 1.12 ohm | no: in series with the cascode's output, about 0.15 % of the drain capacitance's reactance |
| LNA cascode gates to their vcas MIM | 1.7 ohm of wiring, plus the fingers' poly | 22.7 ohm, 21 ohm of it the 7 um fingers' poly lumped at mid-finger | no: inside the block (see below) |
| buffer output strap | 4.8 ohm (follower), 2.6 ohm (sink) | 5.4, 2.9 ohm | no: in series with 300 fF, and with the follower's 1/gm |
| buffer vdd feed | 4.5 ohm | 7.3 ohm | no |
| buffer gate feed | 90 ohm, most of it finger poly | 132 ohm | no |
| bias outputs vb, vbuf (100 uA) | 11 ohm | 19 ohm | no: in series with cascoded current outputs |
| bias vdd to the mirror bank | 7 ohm | 8.7 ohm | no: common to every mirror device |

Magic lumps each finger's poly at mid-finger, a quarter of the finger's resistance, where a
gate contacted at both ends has a twelfth, so its gate figures read high. `doc/wiring.md`
gives what each block's resistance extraction does to the whole macro's figures. The LNA's
is the largest: its cascode gates are not quite an AC ground for the differential signal, and
its extraction moves the tank's peak down by a few MHz. A first drawing with one vcas MIM
shared by both sides put 32 ohm between the MIM and each side's cascode gates (11 ohm of it
wiring) and moved the peak by 5.6 and 8.7 MHz at 1.8 and 2.0 GHz; one MIM a side, strapped to
both ends of its gates, brought the wiring to 1.7 ohm and the shift to 4.5 and 7.0 MHz (`doc/wiring.md`). The
rest is the fingers' own poly as Magic lumps it and the LNA's other wiring; the trim takes
the shift up where it runs.

## Parent's estimates (`susqen`)

The parent holds what no drawn block's extraction contains yet: C_B and its wires, the wires
between blocks, and the coils. Each is marked est. in `spice/susqen.spice`.

| estimate | value | what it stands for |
|---|---|---|
| C_B bottom plate | 45 fF a side | 2 % of 2.1 pF plus perimeter |
| pin to C_B wire | 30 fF a side | |
| tank wires | 30 fF a tank node | LNA drain to core, core to buffer gate (thick metal, about 150 um) |
| output wires | 20 fF a side | buffer output to the macro's pins |
| core straps | 0.513 ohm a side, `res_generic_m5` w = 4, l = 73 | the core's tank straps and joins (below) |

The core's straps estimate: its metal5 tank straps (4 um wide, fed from their bottom end at
the ports, each unit drawing current where it sits), the MIMs' and units' joins and the bank
switches' contacts. The core alone at tt and 1.9 GHz with the pair off gave, by hand from the
layout, 0.24 / 0.18 ohm (tp / tn) at tune word 0 and 0.45 / 0.41 ohm at word 28; Magic's
resistance extraction of the core, run once outside CI, gave 0.34 / 0.27 and 0.54 / 0.49 ohm.
One value is used on both sides, with the two sides' sum at least the drawn core's at every
word the bands use (words 4 to 28, the most 1.02 ohm at word 28). It is the kit's metal5
resistor, so it follows the metal corners and temperature like the straps.
