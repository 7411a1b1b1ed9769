# Design failures met, with cause and fix

Each entry: what failed, where it was seen (run), the cause, the fix. Figures are from the
schematic unless said otherwise.

## Benches and measurements

1. **NF read wrong with the source resistors at an instance temperature.** A two-resistor
   `.noise` deck (100 ohm source against 100 ohm load, expected NF 3.086 dB at 27 C) read a
   source noise that was neither 290 K nor the circuit's: ngspice adds a resistor's `temp=`
   to the circuit temperature instead of replacing it. Fix: the fixture's 50 ohm source
   resistors are noiseless (`noisy=0`) and `benches/lib/nf.sp` adds the source's noise at
   290 K by calculation, 4kT0*100*|A|^2; `tests/test_decks.py` checks 3.086 dB and 0.999 dB
   on two resistive stand-ins.
2. **Switched capacitors of the trim's stand-in did not switch in AC.** ngspice's `sw`
   switch conducts in `op` but reads open in the small-signal AC that follows. Fix: the
   stand-in's switches are behavioural conductances (B sources), which AC linearises at
   their operating point.
3. **Trim state lost between sweeps.** A vector first made after an analysis lives in that
   analysis' plot and dies when the plot is destroyed. Fix: every include (`trim.sp`,
   `band.sp`, `nf.sp`, ...) makes its state vectors in the `const` plot before its first
   sweep.

## LNA (sqn_lna)

4. **First cut after the thesis's external gate-source capacitor missed the match.** w = 450 um
   with a 450 fF gate-source MIM, Ls 0.6 nH, Lg 11 nH gave Re Zin = 38 ohm a side, Gm 35 mS,
   S11 -9.3 dB at 2.0 GHz, NF 2.7 dB (block bench `benches/blocks/tb_lna.sp`, tt). Cause: the
   extra capacitance cut wT*Ls to ~21 ohm. Fix: no MIM; the capacitance comes from a larger
   input device (w = 600 um), Ls 0.7 nH.
5. **Lg = 11 nH needed C_B of 4 to 10 pF**, so R_b*(C_B + Cgs) <= 15 ns forced R_b down to 1.5
   to 3 kohm, adding up to 0.15 to the noise factor. Fix: Lg 12 nH, Ls 0.7 nH, C_B 2.1 pF,
   R_b 5.1 kohm.
6. **Gate wake-up took 105 ns to 1 %** though R_b*C was 14.9 ns: the 100 uA from vb slews the
   4 pC that the gates and C_B need. Fix: no MIM on vb, smaller C_B: 77 ns. The remaining
   slew is left to the wake-up row, which judges gain within 1 dB, not the gate within 1 %.

## Capacitor bank and pair (sqn_capbank, sqn_negres)

7. **First band too low, 1.88 to 1.55 GHz** (block bench `benches/blocks/tb_core.sp`, tt). Cause:
   the fixed MIMs (4 x 12.5 um squares) were sized before the pair's, the switches' and the
   neighbours' capacitance was known. Fix: the per-code step was right, so only the fixed
   MIMs shrank (10.6 um) and the unit to 10.8 um: codes 0..7 now span 2139 to 1698 MHz.
8. **A bank driver's output sagged to 1.3 V after a code turned off.** Cause: its 2 um PMOS
   sources current through 8 x 50 kohm into switch nodes still at 0 V. Fix: 4 um PMOS.
9. **A tail switch dropped 0.2 V** (2 um wide; its source sits high, so Vgs ~ 1 V), leaving
   the mirror's drain 0.17 V under the reference diode's. Fix: 4 um; the drop is 0.13 V.
10. **Block bench pitfalls, not the design**: a `save` ahead of the transient cut down the
    earlier AC runs' vectors; a PWL code step drove a pin to 3.6 V by a reversed sign.

## Bias (sqn_bias)

11. **A standard-PMOS loop did not fit 1.7 V**: pfet_01v8 needs ~1.2 V Vsg at 25 uA on top
    of ~0.8 V of NMOS diode. Fix: pfet_01v8_lvt in the loop and the mirrors.
12. **Loop switch starved at 1.7 V**: a switch at mp2's drain sat at ~0.8 V source and lost
    its drive to body effect; the output current fell 7.8 %. Fix: matched switches in the
    NMOS sources, whose resistances cancel in the loop.
13. **vcas came out at 1.68 V** from two standard NMOS diodes (high Vth plus body effect).
    Fix: two lvt diodes 20/0.5 um: 1.26 V.
14. **vb and vcas took ~105 ns** to charge 7.6 pF and 2.5 pF at 100 and 50 uA. Fix: a boost
    of short-L copies for ~50 ns after en, switched at their gates (a source-switched boost
    kicked vp by 4 % when it ended).
15. **Long-L mirrors slowed the loop**: l = 2 gave a 45 ns loop tail and 123 to 159 ns
    settling. Fix: l = 1 with cascodes (+-1 % over 1.7 to 1.9 V).
16. **An over-strong kick left a long tail** (vn overshoot). Fix: kick devices 0.42/0.5 um.
17. **ngspice stopped at ss**: an nfet w = 0.42 l = 20 falls in an ss model bin whose Pclm is
    negative, a fatal model error. Fix: w = 0.5.
18. **Power-down leakage 579 nA at ff, 85 C, 1.9 V** from unstacked lvt boost devices and
    short pfets. Fix: boosts cascoded on vpc, vpc pulled to vdd in power-down, l = 0.3 for
    the pfets whose outputs sit low in power-down: 128 nA (block bench).

## Whole macro

19. **Transient benches far over the CI budget.** The first wakeup and function decks held en
    low for 1 us at steps of T/50 (100,000 steps a band before the edge; the function bench
    took about 10 minutes a band at tt). Cause: each step of the whole macro costs about
    2.8 Newton iterations of 1.1 ms. Fix: the transient's operating point is solved with en
    low, which is the powered-down steady state, and en rises 50 ns later. Comparison at tt
    (schematic, `signoff sim signoff/susqen.toml wakeup --corner tt`, 1.8 GHz band): with 1 us
    of en low, wake-up 88.33 ns and start_err 0.044 dB; with the operating point and 50 ns,
    88.33 ns and 0.044 dB (the first run predates the tail switches' widening, failure 9).
20. **NF at typical above the plan's 2.5 dB**: 2.74 dB (1.8 GHz) and 2.87 dB (2.0 GHz),
    `band_*` benches at tt. Cause: the gate coil is 12 nH (the match wanted it, failure 5),
    18 ohm at Q = 8, so the two gate coils alone give 1.44 dB, not the 1.3 dB budgeted; the
    input device adds ~0.26 of noise factor, the cascode 0.07, R_b 0.06 (LNA block bench).
    Not fixed: the limit (6 dB) holds with 1.7 dB to spare at ss_hot.
21. **The function bench read up to 0.35 dB less selectivity than AC at the same codes**
    (ss_cold, 2.0 GHz band, low side: 10.44 dB against 10.79 dB; `signoff run`, schematic).
    Not wake-up: the figure was the same over every 100 ns window from 250 ns to 1 us after
    the edge (probe run of the bench with a 1.05 us transient). Not compression: at -70 dBm
    tones the shortfall was 0.33 dB, against 0.35 dB at -60 dBm. Cause: the trapezoidal rule
    lowers a simulated resonance by ~(w*h)^2/12 of its frequency, 0.13 % (2.6 MHz) at steps of
    T/50, which on the tank's flank shifts the tones' gains; on the linear ideal stand-in the
    spectrum fell 0.21 dB short of AC at T/50, 0.05 dB at T/100 and 0.013 dB at T/200. Fix: the
    function bench steps at T/100 of its highest tone; `tests/test_decks.py` holds the bench
    on the linear stand-in to AC within 0.08 dB. The wake-up and start-up benches kept T/50
    (their rows allow 1 dB); the same warping was part of their start_err at ss_cold (0.35 and
    0.40 dB, where the 2.0 GHz trim lands its peak 29 MHz under the target). The wake-up bench
    has since put its tone where the warping maps it onto the centre (38); the start-up bench
    keeps T/50 and that error.

## The drawn core (layout/sqn_core.tcl, part_capbank.tcl, part_negres.tcl)

22. **The first cut's ladder fell out of reach once the core was extracted.** With the first
    cut's MIMs (unit 10.8 um, fixed 10.6 um), the whole macro's code 0 peaked at 1924 MHz at
    ss_hot and code 7 at 1771 MHz at ff_cold (`make ladder`, extracted core, trimmed q): the
    2.0 GHz band was 76 MHz out of reach at ss_hot. Cause: the extraction gives more than the
    first cut's estimates (40 fF a tank node, 6.6 fF a bottom plate): 208 fF of wiring and
    coupling on each tank node, of which 38 fF to vss and 70 fF across the tank, and 11.65 fF
    from each unit MIM's top plate to its bottom plate besides the MIM itself (entry 23).
    Fix: the ladder placed from the extracted core's code-to-peak table at the four corners:
    1/f^2 is linear in the code within 4.5 MHz at every corner, two layouts (10.8/10.6 um and
    13.4/8.9 um) gave each corner's fixed and per-code terms, and the sides were chosen for the
    smallest worst peak error that stays under 30 MHz when every corner's table moves by
    +-0.4 %, with both band ends inside the reach: unit 12.6 um, fixed 9.2 um (doc/crossings.md
    and the README give the table).
23. **The extraction puts a metal4-to-metal3 capacitance in parallel with every MIM** (84 aF/um2
    over the plate: 11.65 fF on a 12.6 um unit, about 4.5 % of the MIM). The kit's MIM model
    already holds the whole plate-to-plate capacitance, and the MIM's top plate lies between
    the metal4 and the metal3, so this looks like a count of the same capacitance twice; it
    was not shown (no other extraction was run). It is left in: the rows are judged on what
    signoff extracts, and the ladder is placed on it. If it is a double count, the silicon's
    band sits about 2 % higher than the extracted figures (about 40 MHz at 2 GHz), inside the
    reach margins (59 MHz and more at every corner) but not inside the peak rows' 40 MHz.
24. **A GDS written after Magic's DRC lost the resistor implant (RPM, 86/20)**, so the bias
    resistors extracted as res_generic_po and LVS failed. Cause: Magic's DRC loads its own CIF
    style. Fix: the scripts select `cif ostyle gdsii` and write the GDS before any DRC.
25. **The kit's MOS generator draws at the origin of the cell being edited**, not at the box,
    and at L = 0.15 with nf > 1 it contacts the gates alternately top and bottom without joining
    them. Fix: every device is drawn once into its own cell and placed (getcell); the part
    scripts join the fingers with poly bars.
26. **Magic refused via4 inside a part cell under the parent's metal5 strap, and over a MIM's
    own contact.** Fix: each part draws its own strap segment, and the via4 fields sit on a
    metal4 extension of each top plate just past the MIM's edge.
27. **LVS failed a device whose vss reached the net only through the substrate.** Fix: every
    tap bar is tied to the part's ring in metal, and the top joins the two rings on metal1.
28. **The planted pair fault stopped being caught once the pair was drawn.** The first cut's
    fault wired the pair's cross-coupling straight in spice/sqn_negres.spice; with sqn_core
    listed and extracted, the rows simulate the layout, so the patched schematic changed no
    figure (`signoff run signoff/susqen.toml --only faults`: rej_hi_2g0 still met). Fix: the
    circuit fault moved to a block that stays schematic (the bias's vbn mirror drawn as one
    unit: the pair's gm per code halves, rej_lo_1g8 misses at ss_hot, 8.56 dB), and the drawn
    core has its own layout fault (a fixed MIM pair flipped sideways, caught by LVS).
29. **The main function missed by 0.02 dB at ss_hot after a trim that landed at 10.03 dB.**
    (`signoff run signoff/susqen.toml`, extracted core with the 12.6/9.2 um ladder: function
    9.98 dB at ss_hot.) Cause: the trim stops at the first Q code meeting 10 dB in AC, and the
    function bench's spectrum reads up to 0.2 dB under the AC rejection at the same codes (the
    plan's agreement bound; trapezoidal warping and the pair's large-signal gm). Fix: the trim
    asks for 10 dB plus a 0.2 dB guard (benches/lib/trim.sp, tr_guard); the stand-in test at
    1.94 GHz, where q = 5 lands at 10.05 dB, holds the trim to q = 6.

## The model (model/)

30. **The model's S11 read -17 dB where the transistors read -10.4 dB** (2.0 GHz band, tt,
    `signoff sim signoff/susqen.toml model` against `band_2g0`). Cause: the LNA's input
    impedance was taken with its drains held at AC ground, and the tank's swing, 30 dB above
    the input, comes back to the gates through the cascode's and the input device's
    gate-drain capacitances. Fix: the LNA's block runs record the input's voltage and current
    per volt of source EMF and per volt of tank swing, and the model closes the loop with
    v_d = Gm (v_s/2) / Y_tank: -10.43 dB against the transistors' -10.42 dB (tt) and -9.56
    against -9.55 dB (ff_cold).
31. **Two candidates for the model's circuit fault were caught by no row.** The LNA's replica
    drawn as 1/60 of the input devices (6 mA a side instead of 3): supply current 14.6 mA at
    tt, under 15 (`band_2g0`, tt, on a patched copy). The replica drawn as 1/15 (1.5 mA a
    side): NF 5.43 and 5.29 dB at ss_hot, under 6. Not a design failure: the macro holds a
    factor of two on the LNA's current with every row met. The fault kept is a factor of
    four (the bias's vb mirror drawn as one unit: NF 7.64 and 7.71 dB at ss_hot), which the
    row nf_1g8 catches.

## Stretch rows

32. **S11 with the codes trimmed for 2.0 GHz missed -10 dB at ff_cold (-9.55 dB) and ss_cold
    (-9.97 dB)** (`signoff sim signoff/susqen.toml band_2g0`, extracted core, schematic LNA,
    commit e25ecd5; tt -10.42, ss_hot -12.02 dB; the 1.8 GHz band -14.36 dB at worst). Cause:
    the worst point was the band's top edge, next to the tank's peak. The tank reaches the gate
    through the input device's Cgd, and below its resonance (with this trim, the whole band)
    takes 4 to 9 ohm a side off Re Zin: at 1.9 GHz, differential, 98.5 ohm in the LNA's block
    bench (drains grounded) against 86.0 in the macro at tt; 89.4 and 73.5 at ff_cold; 100.3
    and 82.7 at ss_cold; 110.3 and 102.0 at ss_hot. At ff_cold the gate coil's loss is also
    lowest (res low, -40 C): Re Zin was 74 ohm at 2.0 GHz, where -10 dB allows 52 ohm of
    reactance, and it had 55. At ss_cold the input resonance is the lowest (1.85 GHz, against
    1.87 at tt and ss_hot and 1.91 at ff_cold): 90 + 63j at 2.0 GHz.
    Attempt 1 (met): Ls 0.9 nH and Lg 11.8 nH instead of 0.7 and 12, so Lg + Ls, C_B and the
    gate's RC stay and Re Zin rises 6 to 7 ohm a side (block bench at 1.9 GHz: 110.7 ohm at
    tt, 103.2 at ff_cold). An AC sweep at the trimmed codes chose it (Lg 11.6 to 12 nH with
    Ls 0.85 to 1.0 nH: -10.8 to -11.7 dB at the worst corner; a smaller C_B instead, 29 um,
    gave -9.3 dB at ff_cold, where Re Zin and not the resonance limits). Band benches at
    e8af669 (extracted core, schematic LNA): s11_2g0 -11.88 (tt), -11.83 (ss_cold), -13.10
    (ss_hot), -11.68 dB (ff_cold), now limited by the bottom edge at ff_cold and the top edge
    elsewhere; s11_1g8 -17.74, -17.05, -16.29, -17.35 dB. Same codes at every corner, every
    binding row of both benches met; gain 0.5 to 0.7 dB lower, NF up to 0.1 dB higher (4.38 dB
    at ss_hot); function at ss_cold 10.39 dB (was 10.46); wake-up at ss_hot 132 ns (was 132).
    The earlier entries 5 and 20 give the match as it was before this change.

The stretch row iip3. The block bench (`make iip3-blocks`, tt, extracted core) names the
limit: referred to the input, LNA +1.3 / 0.0 dBm, core -31.2 / -31.3 dBm, buffer -10.4 /
-12.4 dBm (1.8 / 2.0 GHz), cascade -31.2 / -31.3 dBm against the macro's -31.2 / -31.3 dBm in
the same run. The pair, its gates on the tank (kCD = 1), works into the Q-enhanced impedance;
the trim fixes the loaded Q by rejection, so only the LNA's Gm into the tank or the pair's own
linearity can move it. -15 dBm needs 18 to 20 dB on the core. NF bounds the first: at ss_hot
2.0 GHz the tank side (core, tank coils, buffer) is 0.33 of the noise factor (F = 2.70,
.noise shares), so NF <= 6 dB allows at most about 7 dB less Gm. The row's bench drives -45
dBm a tone, where the Q-enhanced tank is already compressed about 1.4 dB: at 6 dB less drive
the core's IIP3 read 2.0 dB lower (an exploratory run), so the small-signal figure is near
-33 dBm, the review's expected -35 dBm.

33. **Less LNA transconductance into the tank (iip3, attempt 1).** Each cascode split 15 + 15
    fingers, half to the tank and half to vdd; the input side and its match untouched: 6 dB
    less Gm into the tank. iip3 at tt (extracted core): -26.9 dBm at 2.0 GHz (+4.4 dB, q 5),
    -31.5 dBm at 1.8 GHz (q 8 instead of 6): worse band -31.5 dBm. Causes: half the cascode
    drain capacitance left the tank, the ladder rose about 1 % and the 1.8 GHz trim bought its
    rejection with two more Q codes; less LNA loading raised the tank's Q at the same code, so
    6 dB of Gm gave 4.4 dB. With the NF bound this lever ends near -25 dBm. Not kept.
34. **The pair at twice the current per unit (iip3, attempt 2).** sqn_bias's vbn mirror 4
    units instead of 2 (200 uA a tail unit; the tails keep their headroom: 2.82 mA at q 15 at
    tt, 1.92 mA at ss_cold, twice the present). iip3 at tt: -29.8 dBm at 1.8 GHz (q 4 instead
    of 6), -33.1 dBm at 2.0 GHz (q 4 instead of 5): worse band -33.1 dBm. Cause: the larger
    overdrive gains about 1.5 dB in moderate inversion, and the doubled Q step lands the
    2.0 GHz trim on a higher loaded Q than it needs. Not kept.
35. **The pair's gates through a capacitive divider, kCD = 0.25, gm rescaled (iip3, attempt
    3; inside the drawn core: schematic only, not drawn).** Per side 0.6 pF (MIM 17.3 um) from
    the tank to the gates, 1.4 pF (26.5 um) to vss, gates held at vdd through 50 kohm; unit
    pair 16 um and tail unit 400 uA (4x); measured kCD 0.249, gm 0.47 mS a code a device (0.59
    before); the fixed MIMs 6.8 um (8.7) to keep the ladder. iip3 at tt, schematic core:
    -22.6 dBm at 1.8 GHz, -21.5 dBm at 2.0 GHz, against -33.3 / -31.2 dBm for the present
    core's schematic: +10.7 / +9.7 dB of the 12 dB that 1/kCD gives. Before the fixed MIMs
    were trimmed the divider's 0.24 pF had moved the ladder down and the 2.0 GHz trim needed
    q 9: -24.4 dBm. Cause of the miss: -15 dBm needs kCD near 0.1 with gm x10 (the pair at 5
    to 7 mA at the trimmed code at tt: the supply at or over its 15 mA row; the pair's noise
    x10, about 5.8 dB NF at ss_hot by the thesis's tank-noise expression, not run) and a
    capacitive divider into the buffer, which would limit next. Not kept. Not tried: source
    degeneration of the pair (a core change), which would buy more IIP3 per unit of current
    than kCD.

## The sign-off's cost (design review R32, R33)

36. **CI cost about 430 CPU-minutes and two wake-up runs passed their 30-minute time-out**
    (clean-clone CI of fb2fe53, 8 cores: function 22 to 25 minutes a corner, wake-up 28 to 30,
    start-up 28, the supply row's 80 runs 57 in all). Causes, from ngspice's `rusage` on a
    10 ns transient of the whole macro at tt: 71 % of a step was device evaluation, and 418 of
    the macro's 493 devices were the drawn core's, because Magic's extraction writes every
    gate stripe of a multi-finger transistor as a device of its own; and the long transients
    held an RF step where no row reads (the start-up bench's 2 us ramp at T/50 with no RF until
    its last 200 ns; the function bench's first 300 ns at T/100). Fixes: (a) the core's
    parallel fingers merged for simulation (`layout/merge_fingers.py`, 316 fingers as 98
    devices with m and mult; AC at the trimmed codes within 0.0002 dB of the fingers', the
    10 ns transient 3.5 times faster); (b) two phases in one run (`stop when`, `resume`, the
    step bound switched by `nostepsizelimit`): ngspice's own step control before the
    function's window and through the start-up's ramp; (c) the wake-up stepped at T/25 with its
    tone at the frequency that the trapezoidal rule maps onto the centre (38). Old and new
    deck at tt, one after the other on this machine class under the same load (`signoff sim
    signoff/susqen.toml BENCH --corner tt`, the core extracted, before R33's estimate; run
    time from the run folder, seconds):

    | bench | old | new | figures, old / new |
    |---|---|---|---|
    | function | 1238 | 190 | selectivity 11.0705 / 11.0705 dB; sel_short 0.050992 / 0.051006 dB |
    | wakeup (T/50, merged core) | 1458 | 535 | wake 89.5 / 89.5 ns; start_err 0.0934 / 0.0935 dB; ring 5.364e-7 / 5.362e-7 mV |
    | wakeup (T/25, tone pre-warped) | | 224 (alone) | wake 89.5 / 89.47 ns; start_err 0.0934 / 0.0244 dB (38); ring 5.364e-7 / 5.379e-7 mV |
    | startup | 1372 | 80 | start_err 0.081635 / 0.081669 dB |
    | supply (one sample) | 34 | 12 | psr 77.043 / 77.043 dB |
    | band_1g8 | 75 | 33 | every figure within its last digit (s11 -17.740 / -17.737 dB) |
    | iip3 | 475 | 181 | -31.087 / -31.087 dBm |
    | model (command) | 244 | 97 | gain_err 0.015137 / 0.015136 dB |
    | pd | 9 | 8 | 0.12479 / 0.12479 uA |

    On the linear stand-in (`tests/test_decks.py`) the function bench's four selectivities
    moved by at most 0.0001 dB.
37. **The first merge moved the 2.0 GHz peak by 6 MHz and the gain by up to 0.5 dB.** Cause:
    it wrote the first finger's junction areas for every finger of a device, and the end
    fingers carry twice an inner finger's drain or source area. Fix: ad, as, pd and ps summed
    over the fingers, each finger taken in the merged device's orientation, and divided by m;
    `tests/test_merge.py` holds both orientations to the sum, and the merged device to its
    fingers in ngspice (current, capacitance, and a mismatch spread of the fingers' mean).
38. **The wake-up's start_err carried the trapezoidal rule's warping** (0.13 % of frequency at
    T/50: 0.17 dB on the linear stand-in, 0.35 dB at ss_cold in the run of failure 21), and at
    T/25 would have carried about 0.7 dB. Fix: with the step held at h the rule maps a tone at
    f exactly onto the linear circuit's response at tan(pi f h)/(pi h) (the bilinear
    transform), so the bench puts its tone at atan(pi f0 h)/(pi h) for the centre f0, and the
    post takes the envelope over that tone's periods with a least-squares fit per period
    (a resampling by straight lines read a tone stepped at T/25 0.046 dB low). On the stand-in
    start_err fell from 0.17 dB to 5e-5 dB; at tt on the macro from 0.093 to 0.024 dB. The
    rows' figure moves by that error, not by a change of the circuit.
39. **The wake-up's tone did not stop** (0.065 mV of it 100 ns after t_off on the stand-in,
    first try of 38). Cause: `$&` substitution into `alter` carries five digits, so the
    stopping source's delay and frequency were off by 0.14 ps and 1 kHz. Fix: the sources
    take their values as a vector (`alter @vgen[sin] = wk_sin`), which keeps every digit; the
    step is rounded to 0.1 fs so the `tran` line reads it whole. Also tried: error-controlled
    steps after the tone stops (the ring window): 7 uV of numerical ringing on the stand-in,
    where the tank decays to pV, and more CPU, not less; that window keeps the held step.
40. **The extraction held no wiring resistance** (design review R33). By hand from the layout
    (kit's sheet and via resistances) 0.31 / 0.24 ohm (tp / tn) at tune code 0 and 0.49 /
    0.44 at code 7; Magic's resistance extraction of the core, once outside CI, 0.33 / 0.26
    and 0.53 / 0.48 ohm; on the core's own tank at tt its unloaded Q fell from 9.55 to 8.78
    (code 0) and from 6.54 to 5.70 (code 7), 8 to 13 %, over the 3 % bar. Fix: the parent
    holds the estimate `sqn_straps`, 0.51 ohm of the kit's metal5 resistor on each side
    between the tank node and the core's pins (the sum of both sides at least the drawn
    core's at every code the band uses), and the model's core block holds it too; the trim
    takes one Q code more at tt (1.8 GHz 4/7, 2.0 GHz 2/6). Not covered: the resistance
    extraction was simulated with the pair off only; the pair's gates and drains sit 57 to
    495 ohm (poly gates and contacts) from the ports there, which no row simulates.
41. **The safety table's spot check disagreed after R33's estimate** (`make safety`, ff_cold,
    extracted core with the straps: `doc/safety_check.md`). At the model's lowest
    oscillating code (tune 6 / q 6 for 1.8 GHz, tune 3 / q 5 for 2.0 GHz) the transistors'
    kicked ring decays by 2.1 and 2.8 dB per 40 ns instead of growing (before the straps: -0.84
    and -0.63 dB, growing); the code below decays by 32 and 46 dB. Cause: the model's loop gain
    at those codes is 1.012 and 1.007 (`model/susqen_model.py`, the block runs of `make
    tables` at -40 C), 1 % over the threshold, and the ring is read at the burst's amplitude,
    where the pair's own limiting takes about 2 % of its gm (design review R35). Not changed:
    the table errs one code on the safe side there (a part kept under the model's code does not
    oscillate on the transistors); `make safety` exits non-zero and its record stands. On the
    fine bank's ladder (`make safety` on e8f0076) the 1.8 GHz case (word 27, q 6) still decays,
    at 1.47 dB per 40 ns, and the 2.0 GHz case (word 15, q 6) grows, at -0.42 dB per 40 ns, as
    the model says.

## The fine bank (design review R31)

42. **The fine bank's steps across a coarse boundary were up to a third wider than its own
    steps.** Seen on the first drawing (fine MIM 6.45 um and switch 24 um beside the 13.1 um
    coarse unit; `make ladder`, extracted core, four corners). In 1/f², the step from word
    4c+3 to 4c+4 was 1.13 (ss) to 1.34 (ff) times a fine step, so a fine unit held 0.232 to
    0.242 of the coarse unit's step instead of 0.25. At ss_cold the step that spans 2.0 GHz
    was 32.5 MHz, over the 32 MHz budget. Cause: the fine unit is drawn at the coarse unit's
    pitch and columns, so its switch nodes carry the coarse unit's comb, bias resistor and
    pull-down wiring, which is a larger share of a quarter-size MIM. The MIM's cap corner
    (±11.5 %) also moves the MIM against that fixed wiring, which spreads the ratio over the
    corners. Fix: the fine MIM is 5 % over a quarter of the coarse MIM's capacitance (sides
    6.15 and 12.15 um). With the fine switch of 44, the boundary steps are now 0.91 (ss) to
    1.14 (ff) times a fine step.
43. **The fine bank left the reach lopsided** (the same run). With the three fine units
    off, the top of the reach fell by about 40 MHz at tt, and word 31 reached three quarters
    of a coarse step below the old code 7. The band ends lay 83 MHz (2.0 GHz, ss_hot) and
    121 MHz (1.8 GHz, ff_cold) inside the reach, and the steps near 2.0 GHz were 24 to
    32.5 MHz. Fix: the ladder was placed again from the same table. The coarse unit's MIM
    went from 13.1 to 12.15 um and its switch from 95.2 to 81.9 um, which is 14 % less
    capacitance a unit at the same Ron·C. The fine unit followed. The band ends now lie
    121 and 47 MHz inside the reach, and the widest step inside the band is 26.0 MHz
    (ss_hot, at the 2.0 GHz trim's q).
44. **The fine unit's Q fell under the coarse unit's** (`tb_core` at tt: 55.5 against 57.2
    at 2 GHz). Cause: its switch was a quarter of the coarse switch (20.7 um) while its MIM
    is 5 % over a quarter (42), so its Ron·C was 4 % higher. Fix: the fine switch is
    22.2 um, scaled with the MIM's capacitance and 3 % over. Its Q is now 59.6.
45. **The trim over 32 words cost twice the 3-bit trim.** The supply bench with one
    sample at tt took 31 s, against 12 s before the fine bank. Cause: each `ac` command
    first solves the macro's operating point, which takes 0.23 s at tt against 1 ms for each
    frequency point. The first trim measured 14 peaks in each pass (the 8 coarse words and
    the 6 about the nearest of them). Fix: the peaks fall monotonically as the word rises,
    so the trim walks toward the target while the peak comes nearer. Step 1 starts at word
    16 in coarse steps and then steps word by word about the nearest coarse word, and step 3
    starts from the word found. It picks the same words (the stand-in at eight targets,
    among them the walk's ends, and the band and channel benches at the four corners, 20
    trims) in 17.5 s.
46. **CI passed its budget with the fine bank** (clean-clone CI of 637d7d5 on 8 cores:
    153 CPU-minutes against 120, the wake-up runs 11.7 to 12.3 minutes against 10; SIGNOFF
    PASS otherwise). Causes: this machine ran the 3-bit design's wake-up at tt in 6.5 minutes
    beside one other run, where the CI of bcc3d40 took 4.8 to 5.9 minutes; the redrawn core's
    netlist (1245 capacitors against 903, 115 transistors against 98) made each transient step
    about 26 % dearer; and eight runs at a time on eight cores ran a transient 32 % slower
    than one alone, against 7 % for four (a 60 ns transient of the macro run 1, 4 and 8 at a
    time: 9.6, 10.3 and 12.7 s). Fix: `layout/merge_fingers.py` writes each coupling under
    0.05 fF between two signal nets as a capacitor from each net to ground (589 of the 1245,
    6.7 fF; about a fifth of a transient step), the trim measures a walked-to word with one
    sweep over a step beyond the last peak, and `make test` runs four at a time at most. At
    tt, against the CI of 637d7d5, every figure moved by at most 0.02 dB (function 11.180 to
    11.164 dB, gain at 2.0 GHz 29.964 to 29.953 dB) and 0.2 MHz (peak at 2.0 GHz 0.76 to
    0.94 MHz), and every trim took the same codes. That CI (d6f1be4) still took 119 minutes
    of runs, the wake-up 10.5 minutes at ff_cold. Second fix: the function bench's step held at
    T/40 of its highest tone instead of T/100, each source pre-warped for it as the wake-up's
    tone is, and the post reading each tone by a least-squares fit at its source frequency; the
    wake-up's step held at T/16 instead of T/25 (its per-cycle fit reads a sampled tone exactly
    at any step). Against the CI of d6f1be4: the function's selectivity 11.164 to 11.180 dB at
    tt and 10.573 to 10.594 dB at ff_cold, its shortfall against AC 0.050 to 0.034 and 0.042 to
    0.021 dB (the warping that T/100 left, removed; 0.0002 dB on the linear stand-in, against
    0.05); the wake-up time within 0.3 ns at the four corners (89.97 to 90.13 ns at tt), its
    start error within 0.0001 dB, its ring within 10 % (0.5 to 2 uV against 1 mV). The
    function ran 241 to 280 s instead of 413 to 437 s, the wake-up 393 to 409 s instead of
    592 to 628 s.
47. **The power-down current at ff_cold, 85 C rose from 0.99 to 1.32 uA** (the `pd` row in the
    CI of 7134e54; the limit is 2 uA, the plan's budget 1 uA). Cause: each bank bit's driver
    (`sqn_capdrv`, two inverters with 4 um PMOS at L = 0.15) leaks 223 nA at ff, 1.9 V, 85 C
    whatever its input (the driver alone, schematic), and the fine bank added two of them; the
    coarse bank's three draw 670 nA. Not mended: the row holds with 0.68 uA to spare. A driver
    of longer channels for the fine bits, whose loads are a quarter of the coarse bits', would
    take most of it back, at the price of a second driver cell in the layout.
48. **`tb_core` hung at ff_rchigh** (`make crossings` on 3c20b43; ff, 1.9 V, -40 C, res and
    cap high). In its Q sweep on the core's own tank (the 1.9 GHz word) the operating point
    for the tail current at q = 11 did not converge: dynamic gmin stepping failed, and true gmin
    stepping had not ended when signoff stopped the run at 20 minutes. Codes 0 to 10 solved, and
    the 3-bit core's bench finished at this corner. Not mended: `doc/crossings.md` lists the
    bench's last three figures there as missing (gm at q = 15, the first oscillating code, the
    bank's settling). The whole macro's band, channel and wake-up benches meet every row at
    ff_rchigh in the same run.
49. **A PTAT and a constant part cannot give the pair's bias its slope** (the model, before any
    transistor: `model/slope.py` on the block runs of `make tables` on c2b88e1, with the
    constant-gm bias, table in `doc/slope_constant_gm.md`; the pair's gm per code
    against its reference current and temperature, ngspice on `sqn_negres` with an ideal
    reference at tt, ss and ff, in plain ngspice: note 52). A part trimmed at 27 C needs its gm per code x0.53 to x0.64
    at -40 C and x1.34 to x1.46 at 85 C, about linear in temperature (zero near -130 C). The
    pair's units run in moderate inversion (gm/Id ~ 11), so their gm rises as the current to
    about the 0.6th power and falls ~0.3 %/K at a held current: the reference must go as
    x0.40 to x0.46 at -40 C and x1.9 to x2.6 at 85 C, nearly exp(1.15 %/K). A PTAT current
    (x0.78 and x1.19), the loop's own current (x0.82 and x1.14) and any sum of them fall far
    short; a linear law with a zero (a PTAT less a constant) that meets -40 C reaches only x1.55
    at 85 C; power laws T^3.0 to T^3.45 hold the codes within one code but leave 0.2 to 0.4
    codes of hold margin at ss. Chosen: the loop's flat unit plus a steep part from a standard-
    Vt PMOS held at its threshold by an lvt diode (its threshold falls ~1.6 mV/K while the
    diode's Vsg holds), whose sum is convex in temperature as the need is.
50. **First cut of the steep part: hold_rej 9.49 dB at ss_cold** (attempt 1 of the hold rows,
    `signoff sim signoff/susqen.toml hold --corner ss_cold,ss_hot,ff_cold`, schematic bias,
    extracted core; xpdl w = 2). The codes trimmed at 27 C at ss (1.8 GHz word 14 q 8, 2.0 GHz
    word 5 q 7) gave 9.74 and 9.49 dB at -40 C (10.28 and 10.52 dB at 27 C); ss_hot 10.09 dB,
    ff_cold 12.05 dB. Cause: at ss the steep part carries a larger share at 27 C (33 of 53 uA,
    against 27 of 51 at tt), so the current fell to x0.39 at -40 C where ss needs x0.46 (the
    model's residual +0.6 codes at ss, -40 C). Fix: the diode xpdl widened to 2.2 um, which
    moves xpeo a little further below its threshold: the steep part's share falls and its
    slope rises; attempt 2 meets every hold row (ss_cold 10.10 dB, ss_hot 11.26 dB, ff_cold
    11.91 dB; the same run). Left: the steep part goes as about the fourth power of the loop current,
    which the bias resistor's corner moves: at 27 C the reference is 144 uA at ss with res low
    and 22 uA at ff with res high (tb_bias, crossings), against 43 and 51 uA with res at its
    process's corner, and its slope with them (x0.33 to x1.72 and x0.74 to x1.57 over -40 to
    85 C). The hold is judged where the kit's corners put resistors with their process; at the
    crossings of passives against transistors the codes need the die's temperature again, and at ss
    with low resistors the 1.8 GHz trim draws 15.11 mA at 85 C (make crossings on 5065431).
51. **The safety table's spot check errs a code on the safe side at both bands with the
    sloped bias** (`make safety` on 918220f, ff_cold, `doc/safety_check.md`). At the model's
    lowest oscillating code (word 27 / q 10 for 1.8 GHz, word 15 / q 8 for 2.0 GHz) the
    transistors' kicked ring still decays, by 0.03 and 3.81 dB per 40 ns; the code below
    decays by 7.8 and 26.2 dB. The model's loop gain there is 1.079 and 1.003 (the block runs
    of `make tables` on 81b4f77 at ff, -40 C). Cause: at -40 C the sloped bias gives the pair
    half its 27 C current, so each unit's tail limits the pair at a smaller swing, and the
    ring is read at the burst's amplitude (R35; note 41). Not changed: a part kept under the
    model's code does not oscillate on the transistors; `make safety` exits non-zero and its
    record stands.
52. **Scratch runs outside signoff read the bias 6 % high.** The sizing runs behind notes 49
    and 50 (the pair's gm against its reference, the bias's current against temperature) were
    plain `ngspice -b` runs without signoff's start-up file, which sets `ngbehavior=hsa` for the
    kit: the steep part came out 20 uA at tt, 27 C, against 18 uA under signoff (vbn 45 against
    42 uA), while its ratios over temperature (x0.39 at -40 C at ss for the first cut) and the
    Newton-iteration count that the pg capacitor mends (14.7 against 3.0 a step) are the same
    under both. The figures in `spice/sqn_bias.spice`, the datasheet and notes 49 and 50 are now
    from runs with signoff's start-up file (tb_bias through signoff, or `SPICE_USERINIT_DIR`
    pointing at the same lines); the chosen sizes were judged only through signoff (the hold
    runs, CI), so no row moved. Also mended: tb_bias loads vbn with the pair DAC's own
    reference diode (two nfets w = 2.5 l = 1) instead of one w = 4 l = 0.5; its figures moved
    by at most 3 % (vbn at 85 C, ss_rclow: 249 to 242 uA).
53. **The drawn LNA read 3.5 ohm less input resistance, and the 2.0 GHz trim's S11 missed
    -10 dB** (the stretch row s11_2g0; every block extracted, `signoff sim
    signoff/susqen.toml band_1g8 band_2g0` at the four corners). The LNA's own row
    (`benches/blocks/lna_zin.sp`, extracted) read 51.8 ohm a side at tt against 55.35 ohm on
    the schematic, and 3.4 to 4.0 ohm less at ss_hot and ff_cold; S11 at the 2.0 GHz trim was
    -9.95, -9.72 and -9.34 dB at tt, ss_hot and ss_cold. Cause: the drawn gate wiring adds
    about 24 fF to vss, 29 fF to the source and 25 fF to the node between the devices, which
    lowers wT_eff (a first drawing, with twelve gate bars and wide metal2, read 4.6 ohm less;
    shared gate bars between rows and 0.4 um bars brought it to 3.5). Fix: Ls 0.9 to 1.05 nH
    and Lg 11.8 to 11.65 nH (the same sum, so C_B and the gate's RC stay): 55.5 ohm at tt,
    S11 at worst -10.37 dB (ss_cold). Cost: 0.3 to 0.4 dB of gain at the 2.0 GHz trim.
54. **The hold row missed at ss_cold with every block drawn** (attempt 3 of the hold rows).
    With the drawn LNA, bias and buffer the 1.8 GHz codes trimmed at 27 C at ss (word 13, q
    9) gave 10.51 dB at 27 C but 9.82 dB at -40 C, and 11.18 dB at 85 C: the reference's slope
    was a little too steep for ss. Fix: the steep part's diode xpdl widened from 2.2 to 2.4 um
    (the same direction as note 50): ss_cold 10.46 dB, tt 10.44, ss_hot 11.17, ff_cold 12.66
    (`signoff sim signoff/susqen.toml hold` at the four corners). The pair's reference at tt,
    27 C falls from 42.2 to 36.6 uA (the bias's own row, drawn), and the tt trims take one Q
    code more (1.8 GHz q 8, 2.0 GHz q 7).
55. **Drawing the three blocks: rule and match failures on the way.** LNA: Magic refused
    contact rows painted over the generator's contacts in a subcell ("can't abut or partially
    overlap"; the device is now drawn into the row cell), met3.6 and via3.1 on small via
    stacks (0.28 um boxes and a metal3 patch), capm.11 (the source bus moved 1.2 um from the
    MIM); two half-width cascode replica fingers moved each side's current by +1 %, so the
    cascode part of the replica stays one finger on the axis. Bias: a row centred on a 2.5 nm
    offset lost a via3 cut and left a MIM's bottom plate open in LVS (row origins snapped to
    10 nm), nwell.2a in 50 places (the row well reaches the row's top), m3.6 on the tap bars'
    via stacks, LU.3 for xpeo's 17.5 um fingers (an n-tap column beside any pfet finger over
    12 um), capm.11 (the MIMs lifted 0.9 um), and m2.2 in the fault's build only (strap vias
    skip 1.2 um around the vdd spine). Buffer: a met1.2 notch at the diode's drain-to-gate
    bridge, met3.6 at the follower's gate via stack (0.8 um via arrays, which also cut its
    resistance from 11.7 to 2.8 ohm), and a vss label on the ring's left side that gave the n
    switch's return 10 ohm against 5 on the p side (the label moved to the axis).
56. **A broken layout script left a stale GDS that `make` accepted.** Magic exits 0 after a Tcl
    error in its script, so a part script that failed half-way kept the old
    `build/layout/sqn_BLOCK.gds`, which `test -s` passed. Fix: `layout/block.tcl` catches the
    drawing's error and quits with status 1, and every layout rule removes its target before
    Magic runs.
57. **The block benches read schematic device names.** tb_lna took the input devices' gm, Cgg
    and vdsat and each device's noise by instance name, tb_bias the kick's drain current;
    with the drawn blocks extracted, the devices are Magic's (X0, X1, ...) and the vectors do
    not exist. Fix: tb_lna gives the block's own devices as one noise share (the rest of the
    output noise after the source, the coils and the vcas resistor) and the node x's voltage;
    tb_bias reads the kick's gate node ks, a net, which the extraction keeps.
58. **The drawn LNA's resistance extraction pulled the tank's peak down** (`make wiring`: 5.6
    and 8.7 MHz at the tt trim's codes, 0.5 dB off the 2.0 GHz band's low-side rejection).
    With each net's resistors shorted in turn in that extraction, the vcas net's took the
    shift to 1.6 and 2.5 MHz. Cause: one vcas MIM below the rows, shared by both sides, put
    32 ohm between its top plate and each side's 30 cascode gates (11 ohm of wiring, 21 ohm
    the fingers' poly as Magic lumps it), so the cascode gates are not an AC ground for the
    differential signal. Fix: one MIM a side (20 x 24 um each, the same 2 pF in all) under
    that side's rows, strapped to both ends of its gates: 22.7 ohm, the wiring 1.7 ohm, and
    the shift 4.5 and 7.0 MHz (0.48 dB); the block shrank from 3412 to 3073 um2. A band of
    vcas metal across the whole cascode row first added 3.3 fF to each drain (1.2 MHz), so
    the bands stay at the row's ends. Left open (design review R44): shorter cascode fingers.

59. **The resistor-free core settled in 390 ns on the drawn bias.** The clean-clone CI of
    fd24906 missed the wake-up at ss_cold (296 ns against 200 ns) and the project's row on the
    spectrum after a wake-up (0.42 dB against 0.2 dB). The schematic had settled in 230 ns.
    Cause: the core's slow mode (its loop gain is below one but near it), set by the gate area
    of its weak-inversion pair (oa w = 20, ob w = 80, l = 0.5) and lengthened by the drawn
    wiring; the extraction's single-finger devices also put the core's current 20 % lower at
    ss_cold than the schematic's many-finger ones. Fix: oa w = 10, ob w = 40 at l = 0.25, the
    same inversion level with a quarter of the gate area: the wake-up takes 122 ns at ss_cold.
    Sizes of this block are now set on its extraction, not its schematic.
60. **The core's dead state was a DC solution.** The operating point at 85 C at ff and at tt
    landed on it (reference 22 uA, the flat unit alone), although the transient started.
    Cause: the bias's kick senses the loop, not the core. Fix: the core's own kick, which
    holds in DC (mnq against a 2 uA pull-up, mk4 on vq).
61. **A lone pin's metal3 track missed the least area.** The new row put one net's only pin in
    a channel, whose 0.6 um track (0.20 um2) broke m3.6 in both decks. Fix: a lone pin's track
    is drawn 0.76 um long (`layout/part_bias.tcl`).
62. **The codes trimmed at 27 C missed rejection hot at ss and at ff_hot_rchigh** (the hold
    rows, whole macro, drawn bias). With the core at l = 0.5 the codes held (worst 9.85 dB at
    ss_hot on fd24906); with the faster core at l = 0.5 and w = 10 and 40 they lost 2.5 dB at
    ss_hot (7.7 dB) and 1.1 dB at ff_hot_rchigh. Cause: at that inversion level the core's
    current falls slightly with temperature, the lvt diode's gate voltage falls 0.7 mV/K, and
    the steep part rises x1.4 where about x1.9 is needed. With l = 0.25 the core rises as the
    loop does, but the steep part then dominated at ss, where its curvature cost 1.2 to 3 dB
    at one end or the other (x0.35 to x0.45 at -40 C). Fix: an hvt steep device, a small lvt
    share in its feed and one and a half flat units (design review R53): worst hold rejection
    10.31 dB (ss_cold), 10.46 dB and above hot.
63. **The steep part's planted fault no longer failed its row.** With the steep part at an
    eighth, the 1.8 GHz trim at ff_hot_rchigh takes q = 14 and at ss_hot q = 12, so a code
    above the trim is left and stable_1g8 passes at every corner. Cause: the pair's larger
    reference leaves more codes than the loop-fed design did. Fix: the fault is judged on the
    hold row, which it fails because the reference loses most of its rise with temperature.
64. **The hold at the hot crossings with low or nominal resistors** (make crossings on
    8d9506c: ff_hot_lv 9.18 dB, ss_rclow 9.18 dB, ff_hot_nom 9.72 dB). Cause: the pair's
    reference keeps one and a half units from the loop as its flat share, which follows the
    resistor (1/rs^2), so with low resistors the flat share grows and the reference's rise
    to 85 C falls short. Attempt: the flat share taken from the resistor-free core instead (an
    lvt copy of the steep part's diode, w = 2.2 um, beside it): the three crossings then hold
    (10.71, 10.73 and 10.09 dB), but the codes trimmed at 27 C lose 0.6 dB at ss_cold (9.68 dB)
    and at ff_hot_rchigh (9.76 dB), where the design as it stands meets them (hold bench on the
    drawn bias at the five corners and five crossings, scratch runs). A std-Vt pfet at an hvt
    diode's voltage as an ss-heavy flat share was tried on the schematic only: it flattened the
    ff corner further. Left open (design review R56).
65. **tb_core's unloaded Q of word 31 is not measured at ff_hot_rchigh.** With capacitors high
    at 85 C the peak of word 31 lies low enough that the -3 dB point falls below the block
    bench's sweep. Not mended: the bench's other figures stand, and the whole macro's rows are
    judged there; listed in `signoff/pending`.
66. **The safety table's spot check errs a code on the safe side at 1.8 GHz** (make safety on
    cff1289, the design of 8d9506c): at ff_cold, word 27, the model names q = 7 as the lowest
    oscillating code, and the transistors' ring there still decays, by 0.30 dB per 40 ns; at
    2.0 GHz, word 14, both put it at q = 6. As in notes 41 and 51, the model's error lies on
    the safe side (it names a code early), so the table stays as the model gives it; `make
    safety` exits non-zero on any disagreement, and its record says so. On the larger resistor-free
    core (make safety on e79d9c7) the same holds at 1.8 GHz: the model names q = 8, and the
    ring there still decays, by 0.06 dB per 40 ns.

67. **Dies that trim to no code, or whose next code oscillates.** Each mismatch sample is a die
    trimmed alone, and the pair's reference spread from 0.58 to 3.1 of nominal at tt and 0.36
    to 2.4 at ss_hot (40 samples of the drawn bias): a die at half the
    reference needs twice the trimmed code, one at three times it has a code step wider than
    the window between rejection and oscillation. On the supply bench's 20 samples of 2f2b0ed,
    tt sample 9 trimmed to q = 4 at 2.0 GHz and its q = 5 decayed at -5.31 dB per 40 ns. Cause:
    the resistor-free core set its current from 50 mV with small devices at 4 uA, and the
    steep part goes as about the fifth power of that current, so one millivolt at the core's
    PMOS diode moved the reference 13 %. Fix: the core at about 22 uA with oa and ob four times
    wider, its mirror and the feed copy long and in strong inversion, od long so the core's
    loop gain stays near one half, the feed mirror at l = 2, and the flat share one and a
    quarter units (design review R57). The spread on the drawn bias is now 0.68 to 1.64 at tt
    (standard deviation 18 %), every supply-bench sample trims and its next code decays.
    Attempts on the way, each a scratch run: ob at 16 x oa (the higher loop gain multiplied
    od's error, 36 % left); the core's devices scaled at 4 uA (settling 445 ns); the core at
    29 uA (its current went flat with temperature and the codes trimmed at 27 C missed at
    85 C, hold_rej 8.87 dB at ss_hot); a one and a half unit flat share at 22 uA (ss_hot
    9.20 dB) and a one unit share (ss_cold 9.95 dB).

68. **The pair's reference came up from above while the macro woke.** vbn is meant to be
    charged from below and released last (design review R4), but the resistor-free core's own
    kick ended late: mk4 pulled vq down fast, the mirror's gate-drain capacitance pushed va,
    vr, ox and vf up to 0.4 V below ground, and mnq saw the core's current only after the
    core had gone up to 40 % past its settled value; it came back at its slow mode (about
    25 ns), and the steep part, as about the fifth power of its feed, put the reference 27 %
    over its settled current at tt, 49 % at ff_cold and 22 % at ff_hot_nom (the bias alone,
    drawn and extracted, on 5a84d63). The wake-up bench's kicks (row wake_kick) still
    decayed there; on the bias of 2f2b0ed, whose steep part drove vbn past its hold before the
    release, they grew 11.7 dB within 5 ns at tt, 35 ns after the edge (vbn 496 mV over).
    Fix (445f51d): mnq four times the core's copy, mpq l = 2 so the kick starts within 10 ns,
    mk4 l = 0.7 so the reference passes its settled current by at most 0.7 % (ff_cold), and
    xpdn w = 4 to hold vbn under 75 mV until its release. The core now comes up from below at its slow mode, so the
    wake-up is later at ss (174.7 ns at ss_hot, 150.9 before). Attempts, each on the drawn
    bias at six corners: mnq wider alone (ff_cold 5 to 12 % over), mk4 l = 2 or 4 (no
    overshoot, but vbn settled to 1 % at 310 to 480 ns), mk4 l = 0.5, 0.6 and 1 with the
    faster pull-up (ff_cold 2.2 % and 1.7 % over; 262 ns to 1 % at ss_hot).
