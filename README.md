# Susqen

Susqen is a hard macro on SKY130: a differential bandpass front end for a multi-band
receiver, tunable from 1.8 to 2.0 GHz. Its main figure is selectivity: at least 10 dB of
rejection 200 MHz either side of the centre, with gain to spare. An on-chip tank has a Q of
only 5 to 13, so a cross-coupled NMOS pair on a binary current DAC cancels part of the tank's
loss (the Q-enhanced LC technique; Christensen, *Low Power RF Filtering for CMOS
Transceivers*, ch. 5 and 6) and lifts the loaded Q to about 16 to 25. The tuning word (a 3-bit
coarse bank and a 2-bit fine bank, 32 words) and the Q code are pins, trimmed by a bench sweep
at each corner and centre, so that any centre in the band is met, not only its two ends. One
1.8 V supply (1.7 to 1.9 V), -40 to 85 C, a power-down pin with a defined wake-up.

Every analog block is hand-written transistors, and every block is drawn by a short Magic
script: the core (the two capacitor banks and the pair with its DAC, `sqn_core`), the LNA
(`sqn_lna`), the bias (`sqn_bias`) and the output buffer (`sqn_buffer`). Each passes the kit's
DRC and an LVS match in its own configuration with one row on the block alone, and every row
of the specification is judged with all four extracted (their parallel fingers merged into one
device each for simulation; the wiring resistance that the C-only extraction leaves out, where
it matters, held in the parent as marked estimates). The coils stay lumped, and the parent's
own wiring (C_B, the wires between blocks) is a marked estimate. CI runs every row at
the four corners and the supply row over mismatch; the crossings of the ranges were run once
outside CI (`doc/crossings.md`). A Python model of gain, tuning, Q, noise and supply coupling
(`model/`) takes its parameters from block runs at each corner and agrees with the whole
macro within 0.2 dB on gain at the centre; it gives the tuning table, the Q code against
temperature and the safety table. The pair's reference current rises with temperature as the
tank's loss does, so a part trimmed once, at 27 C, keeps its codes from -40 to 85 C (the
project's hold rows). The datasheet is `doc/datasheet.md`, the blocks' derivations are in
`doc/design.md`, and `signoff/pending` lists what is open.

## Block diagram

Every block in a box is drawn and extracted; the coils, C_B and the wires between the blocks
are the parent's (lumped, marked est.).

```
            C_B     Lg              tp / tn                                  300 fF each
 in_p ──────┤├────⌇⌇⌇──┐   ┌──────────┐   ┌──── sqn_core ─────────┐   ┌──────────┐
                       ├───┤ sqn_lna  ├───┤ sqn_capbank  3-bit MIM │───┤sqn_buffer├── out_p
                       │   │  drawn   │   │ sqn_finebank 2-bit MIM │   │  drawn   │
 in_n ──────┤├────⌇⌇⌇──┘   │ 2 x casc.│   │ sqn_negres   15 unit  │   │ 2 x NMOS ├── out_n
 (100 ohm differential)    └────┬─────┘   │ pairs, 4-bit DAC drawn│   │ follower │
                           Ls ⌇⌇⌇ to vss  └───────────────────────┘   └──────────┘
                                 2 x 2.2 nH tank coils from vdd to tp / tn
              ▲ vb, vcas                 ▲ vbn   ▲ tune2..0, ftune1..0, q3..0 ▲ vbuf
              └──── sqn_bias, drawn (constant-gm; vbn with the tank loss's slope; kick) ◄── en
```

Pins of `susqen`: `in_p in_n out_p out_n en tune2 tune1 tune0 ftune1 ftune0 q3 q2 q1 q0 vdd
vss`. The tune word is 4·tune + ftune (0 to 31): each word adds a quarter of a coarse unit,
and a higher word lowers the frequency. The pair's gm rises in proportion to the q code.

| file | block |
|---|---|
| `spice/sqn_lna.spice` | two inductively degenerated NMOS cascodes, 3 mA a side, replica-biased |
| `spice/sqn_capbank.spice` | fixed MIMs as anti-parallel halves, 3 binary MIM-switch-MIM units |
| `spice/sqn_finebank.spice` | 2 binary fine units, each a quarter of the coarse unit's step |
| `spice/sqn_negres.spice` | cross-coupled pair in binary sections 1:2:4:8 on their own tail units |
| `spice/sqn_core.spice` | banks + pair: the drawn core (its loads come from the extraction) |
| `spice/sqn_bias.spice` | constant-gm self-biased mirror, power-down switches, start-up kick; the pair's reference vbn as a flat unit plus a steep part (a standard-Vt PMOS held at its threshold by an lvt diode) with the tank loss's temperature slope |
| `spice/sqn_buffer.spice` | NMOS source followers with switched sinks |
| `spice/sqn_coil.spice` | lumped coil: ideal L with the kit's res_generic_m5, Q = 8 at 1.9 GHz |
| `spice/susqen.spice` | the macro: blocks, six coils, DC blocks, estimated wire loads, the core's strap resistance (`sqn_straps`) and the LNA's gate and source resistance (in `sqn_input`), both estimated |
| `benches/*.sp` | one plain ngspice deck per bench of the specification's rows |
| `benches/lib/trim.sp` | the trim, included by every bench that needs codes |
| `benches/channels.sp` | the trim pointed at 1.85, 1.90 and 1.95 GHz (the project's rows `channel_peak`, `channel_rej`) |
| `benches/hold.sp` | trimmed once at 27 C, judged at the corner's temperature at the same codes (the project's rows `hold_rej`, `hold_peak`, `hold_stable`) |
| `measure/sqnmeas.py` | the transient measurements (envelope, wake-up, decay, spectrum, IIP3) |
| `layout/sqn_core.tcl` | the drawn core: places the two parts, bridges the tank straps, labels the ports |
| `layout/part_capbank.tcl` | both banks' layout: fixed MIM rows as anti-parallel halves, seven coarse and three fine units in one column (bits 4 2 1 2 0 3 2 1 2 4, bits 3 and 4 the fine ones), five drivers |
| `layout/part_negres.tcl` | the pair's layout: common-centroid pair and tail rows with dummies, the code gates |
| `layout/part_lna.tcl` | the LNA's layout: the two sides mirrored about the axis, six rows of input fingers contacted at both ends, each side's replica half beside its input device with dummies |
| `layout/part_bias.tcl` | the bias's layout: the PMOS mirror bank and its cascodes in common-centroid rows with dummies, the 4:1 NMOS pair interdigitated |
| `layout/part_buffer.tcl` | the buffer's layout: followers, sinks and switches mirrored, the sinks' diode on the axis between them |
| `layout/block.tcl`, `layout/sizes.tcl` | draw one of those blocks (`make layout`), its sizes read from its schematic |
| `layout/merge_fingers.py` | each drawn block's extraction with each transistor's parallel fingers written as one device and its couplings under 0.05 fF written to ground (`make extracted`), which every bench simulates |
| `benches/ladder.sp` | the whole macro's word-to-peak table (`make ladder`), from which the ladder is placed |
| `benches/blocks/tb_*.sp` | one bench a block, at the corner given on the command line (`make blocks CORNER=...`) |
| `benches/blocks/tb_iip3_blocks.sp` | each block's IIP3 referred to the input and their cascade, beside the whole macro's (`make iip3-blocks`) |
| `benches/core/balance.sp` | the drawn core's tank-node capacitances to ground (`signoff/core.toml`) |
| `benches/blocks/lna_zin.sp`, `bias_ref.sp`, `buffer_gain.sp` | the drawn LNA's, bias's and buffer's own rows (`signoff/lna.toml`, `bias.toml`, `buffer.toml`) |
| `benches/wiring.sp`, `scripts/wiring.py` | the whole macro at fixed codes with Magic's resistance extraction against the signed-off netlists (`make wiring`, `doc/wiring.md`) |
| `signoff/crossings.toml` | the crossing corners and the block benches, for `make crossings` and `make blocks` |
| `model/susqen_model.py` | the model: the front end's equations (LNA Norton source, tank admittance, buffer), its trim, loop gain, NF, supply coupling, S11 |
| `model/blockruns.py` | the model's block runs: each block alone in ngspice at the corner, through signoff's netlists |
| `model/bench.py` | the model's command bench `model`: block runs, the model's trim, the whole macro at the model's codes, `gain_err_db` |
| `model/tables.py` | the tuning table, the Q code against temperature and the safety table (`make tables`) |
| `model/slope.py` | the gm per Q code that a part trimmed at 27 C needs against temperature, and the bias's residual (`make slope`) |
| `benches/safety.sp`, `scripts/safety.py` | the safety table spot-checked by transients of the whole macro at ff_cold (`make safety`) |
| `scripts/datasheet.py`, `doc/datasheet.in.md` | the datasheet and its plots (`make datasheet`) |
| `scripts/run_times.py` | every simulation run's time from signoff's run folders, their sum and the longest (printed by `.ci/run`) |

The drawn blocks (`make layout`; `make layout-png` for the pictures), each with its own
configuration and row (the figures from the CI run below):

| block | area | configuration | its own row | worst figure |
|---|---|---|---|---|
| `sqn_core` | 26,157 um2 | `signoff/core.toml` | tank nodes' capacitances to ground differ by at most 10 fF | 0.58 fF |
| `sqn_lna` | 3,073 um2 | `signoff/lna.toml` | input resistance a side at 1.9 GHz behind the parent's input network, 42 to 66 ohm | 61.5 ohm (ss_hot; 60.5 in the CI of 329384e, before the row's bench took the parent's wiring estimates) |
| `sqn_bias` | 6,097 um2 | `signoff/bias.toml` | the pair's reference at tt, 31 to 42 uA | 36.6 uA |
| `sqn_buffer` | 1,532 um2 | `signoff/buffer.toml` | gain into 300 fF at 1.9 GHz, at least -2.3 dB | -1.82 dB (ss_hot) |

![sqn_core](doc/sqn_core.png)

![sqn_lna](doc/sqn_lna.png) ![sqn_bias](doc/sqn_bias.png)

![sqn_buffer](doc/sqn_buffer.png)

## Results

Every figure below comes from signoff runs with every block **extracted** from its layout (the
LNA, core, bias and buffer, C only; each simulated with its transistors' parallel fingers
written as one device, which moves no figure, and its couplings under 0.05 fF written as
capacitors to ground, which moves none by more than 0.02 dB or 0.2 MHz at tt:
`layout/merge_fingers.py`, `doc/failures.md`, 36 and 46), and with the wiring resistance that
the extraction leaves out held in the parent as marked estimates where it matters: the core's
straps, `sqn_straps` (0.513 ohm a side; design review R33), and the LNA's gate and source
(1.55 and 0.5 ohm a side; R43). The coils are the lumped `sqn_coil`. Magic's resistance
extraction of each drawn block against these estimates, at tt, is in `doc/wiring.md`.

### The ladder and the channels

The tune word T = 4·tune + ftune (0 to 31) steps the tank's capacitance in nearly equal steps: the coarse
bank's three binary bits of 1, 2 and 4 units, and the fine bank's two bits of a quarter and a
half unit. The ladder is placed on the extracted core's word-to-peak table at the four corners
(`make ladder`): coarse unit MIM 12.15 um with an 81.9 um switch, fine unit MIM 6.15 um (5 %
over a quarter of the coarse MIM, for the fine unit's larger share of switch-node wiring) with
a 22.2 um switch, four fixed MIMs of 8.7 um. With every block drawn the band moved by about
one fine step (the 2.0 GHz trim at tt from word 9 to 8 before the LNA's S11 was re-centred),
and the ladder was not placed again: at the trimmed q word 0 peaks at 2110 MHz at ss_hot and
word 31 at 1747 MHz at ff_cold, so the band ends lie 110 and 53 MHz inside the reach (rows
reach_2g0, reach_1g8; 121 and 47 MHz with the core alone drawn), and the widest step between
neighbouring words inside the band, at the 2.0 GHz trim's q, is 22 MHz at tt, 26 MHz at
ss_cold and ss_hot and 19 MHz at ff_cold (`make ladder` on the tree of d4027ae; 23, 25, 26 and
20 MHz on 1c5e48f). A centre anywhere in the band is therefore met within 13 MHz, where the
3-bit ladder left up to 66 MHz (design review R31; `doc/failures.md`, 42 to 45, give the ladder's placing). The largest coarse unit's Q at 2 GHz
is 57 and a fine unit's 60 (`tb_core` at tt).

The trim finds the word by walking toward the target while the peak comes nearer (the peaks
fall monotonically with the word): the coarse words from word 16, then the words about the
nearest of them, and at its third step from the word found. The `channels` bench points it at
1.85, 1.90 and 1.95 GHz. Words/q, the peak's distance from the centre and the worse rejection
at the two 200 MHz offsets, from the clean-clone CI run of 329384e (each trim at the corner's
own temperature):

| corner | 1.8 GHz | 1.85 GHz | 1.90 GHz | 1.95 GHz | 2.0 GHz |
|---|---|---|---|---|---|
| tt | 19/8: 1.0 MHz, 11.11 dB | 16/8: 1.0 MHz, 11.50 dB | 13/7: 7.4 MHz, 10.56 dB | 11/7: 2.9 MHz, 10.56 dB | 9/7: 10.8 MHz, 10.41 dB |
| ss_cold | 14/10: 3.3 MHz, 10.58 dB | 11/9: 4.8 MHz, 10.35 dB | 9/9: 2.9 MHz, 10.26 dB | 7/9: 8.6 MHz, 10.32 dB | 5/9: 9.8 MHz, 10.60 dB |
| ss_hot | 13/10: 5.4 MHz, 11.15 dB | 10/9: 6.0 MHz, 10.71 dB | 8/9: 0.7 MHz, 11.30 dB | 6/9: 5.4 MHz, 12.23 dB | 4/8: 2.1 MHz, 10.76 dB |
| ff_cold | 27/3: 2.0 MHz, 10.86 dB | 23/3: 4.6 MHz, 10.80 dB | 20/3: 0.3 MHz, 10.73 dB | 17/3: 0.2 MHz, 10.70 dB | 14/3: 5.2 MHz, 10.81 dB |
The project's rows channel_peak (at most 20 MHz) and channel_rej (at least 10 dB) hold these at
every corner.

### Every row at every corner

`.ci/run` on a clean clone of commit 329384e (`signoff run signoff/susqen.toml` with every
block extracted: tt, ss_cold, ss_hot, ff_cold; the supply row over 20 mismatch samples at
each; the pd row at 85 C; the model's row from its command bench; with an empty HOME; what CI
cost is below), copied from `build/signoff/susqen/spec/table.md` and given its margin at
the worst corner (worst less limit for a least, limit less worst for a most). Verdict SIGNOFF
PASS; the stretch row iip3 is missed and printed (`signoff/pending`). The last eight rows are
the project's own (`signoff/susqen.toml`). Each drawn block's own configuration ended SIGNOFF
PASS in the same run (DRC clean in the kit's KLayout deck and Magic's full rules, LVS match,
its own row met; the core's planted layout fault and the bias's planted size fault caught;
table under "The drawn blocks" above). The datasheet (`doc/datasheet.md`) gives every row at
each corner.

| Row | Limit | Worst | Unit | Where | Least | Greatest | Margin | Status |
|---|---|---|---|---|---|---|---|---|
| whole macro in transient at the trimmed codes: wanted tone over blockers at 200 MHz offsets, worse band and side (typical alone) | at least 10 | 10.388 | dB | tt | 10.388 | 10.388 | 0.388 | met |
| whole macro in transient at the trimmed codes: wanted tone over blockers at 200 MHz offsets, worse band and side | at least 10 | 10.388 | dB | tt | 10.388 | 10.785 | 0.388 | met |
| gain at the centre, centre set to 1.8 GHz | at least 10 | 25.558 | dB | ss_cold | 25.558 | 28.573 | 15.6 | met |
| gain at the centre, centre set to 2.0 GHz | at least 10 | 26.497 | dB | ss_hot | 26.497 | 30.039 | 16.5 | met |
| distance of the response's peak from 1.8 GHz | at most 40 | 5.4445 | MHz | ss_hot | 0.97916 | 5.4445 | 34.6 | met |
| distance of the response's peak from 2.0 GHz | at most 40 | 10.835 | MHz | tt | 2.1034 | 10.835 | 29.2 | met |
| rejection at 1.6 GHz, centre set to 1.8 GHz | at least 10 | 10.581 | dB | ss_cold | 10.581 | 11.149 | 0.581 | met |
| rejection at 2.0 GHz, centre set to 1.8 GHz | at least 10 | 10.892 | dB | ff_cold | 10.892 | 12.135 | 0.892 | met |
| rejection at 1.8 GHz, centre set to 2.0 GHz | at least 10 | 10.414 | dB | tt | 10.414 | 10.809 | 0.414 | met |
| rejection at 2.2 GHz, centre set to 2.0 GHz | at least 10 | 11.265 | dB | ff_cold | 11.265 | 12.974 | 1.27 | met |
| noise figure at 1.8 GHz, from .noise, 100 ohm source at 290 K | at most 6 | 4.8573 | dB | ss_hot | 1.6506 | 4.8573 | 1.14 | met |
| noise figure at 2.0 GHz, from .noise, 100 ohm source at 290 K | at most 6 | 5.0301 | dB | ss_hot | 1.7346 | 5.0301 | 0.97 | met |
| Q code one above the trim, centre 1.8 GHz: decay of a kicked ringing, scaled to 40 ns (fails with no code above the trim) | at least 1 | 89.681 | dB | ss_hot | 89.681 | 118.02 | 88.7 | met |
| Q code one above the trim, centre 2.0 GHz: decay of a kicked ringing, scaled to 40 ns (fails with no code above the trim) | at least 1 | 82.71 | dB | ss_hot | 82.71 | 103.62 | 81.7 | met |
| in-band gain less the gain from a 20 mV supply ripple at the centre to the differential output, worse band; every mismatch sample at every corner | at least 30 | 55.489 | dB | ss_cold sample 11 | 55.489 | 83.391 | 25.5 | met |
| from the powered-down state, enable edge to gain within 1 dB of its final value (final: 700 to 800 ns after the edge), worse band | at most 200 | 146.84 | ns | ss_hot | 73.928 | 146.84 | 53.2 | met |
| peak differential output 100 to 150 ns after the input tone stops: no self-oscillation, worse band | at most 1 | 1.9053e-06 | mV | ss_hot | 9.48e-08 | 1.9053e-06 | 1 | met |
| self-biased bias started by enable from its held-dead state: \|transient gain - AC gain at the same codes\|, worse band | at most 1 | 0.023477 | dB | ss_cold | 0.01328 | 0.023477 | 0.977 | met |
| self-biased bias started by a supply ramp from 0 V with enable tied high: \|transient gain - AC gain at the same codes\|, 2.0 GHz band | at most 1 | 0.14557 | dB | tt | 0.0039725 | 0.14557 | 0.854 | met |
| supply current powered down, at 85 C, worse of all code pins low and high | at most 2 | 1.3155 | uA | ff_cold temp=85 | 0.02101 | 1.3155 | 0.685 | met |
| supply current at the trimmed codes, centre 1.8 GHz, typical | at most 15 | 9.5473 | mA | tt | 9.5473 | 9.5473 | 5.45 | met |
| supply current at the trimmed codes, centre 2.0 GHz, typical | at most 15 | 9.4743 | mA | tt | 9.4743 | 9.4743 | 5.53 | met |
| model's gain at the centre against the transistors' at the same corner and codes, worse band | at most 1 | 0.088931 | dB | ss_hot | 0.0046179 | 0.088931 | 0.911 | met |
| worst S11 over 1.8 to 2.0 GHz, codes trimmed for 1.8 GHz | at most -10 | -14.422 | dB | ss_cold | -20.571 | -14.422 | 4.42 | met (stretch) |
| worst S11 over 1.8 to 2.0 GHz, codes trimmed for 2.0 GHz | at most -10 | -10.824 | dB | ss_cold | -12.397 | -10.824 | 0.824 | met (stretch) |
| input third-order intercept, two tones 10 MHz apart about the centre, worse band | at least -15 | -31.101 | dBm | tt | -31.101 | -31.101 | -16.1 | missed (stretch) |
| AC rejection less the selectivity from the spectrum 300 to 400 ns after the enable edge, at the same codes, largest over bands and sides | at most 0.2 | 0.031716 | dB | ss_cold | 0.016719 | 0.031716 | 0.168 | met |
| 1.8 GHz less the peak of tune word 31 (the bottom of the reach), at the trimmed q | at least 10 | 53.651 | MHz | ff_cold | 53.651 | 266.75 | 43.7 | met |
| the peak of tune word 0 (the top of the reach) less 2.0 GHz, at the trimmed q | at least 10 | 109.59 | MHz | ss_hot | 109.59 | 343.65 | 99.6 | met |
| distance of the response's peak from the centre, trim pointed at 1.85, 1.90 and 1.95 GHz, worst of the three | at most 20 | 8.5895 | MHz | ss_cold | 4.6231 | 8.5895 | 11.4 | met |
| rejection at both 200 MHz offsets, trim pointed at 1.85, 1.90 and 1.95 GHz, worst side of the three | at least 10 | 10.264 | dB | ss_cold | 10.264 | 10.713 | 0.264 | met |
| codes trimmed at 27 C, at the corner's temperature: rejection at both 200 MHz offsets, worse band and side | at least 10 | 10.414 | dB | tt | 10.414 | 12.65 | 0.414 | met |
| codes trimmed at 27 C, at the corner's temperature: distance of the peak from the centre, worse band | at most 40 | 15.969 | MHz | ss_cold | 5.4445 | 15.969 | 24 | met |
| codes trimmed at 27 C, at the corner's temperature: the next Q code's ring decays, dB per 40 ns, worse band | at least 1 | 43.087 | dB | ss_hot | 43.087 | 60.974 | 42.1 | met |

Against the CI of 6c5a3b8 (the table this one replaces, with the LNA, bias and buffer as
schematics), the drawn blocks moved every row a little and three by design. The LNA's source
coil went from 0.9 to 1.05 nH to restore its input resistance (R42), and its gate and source
resistance is now held (R43): the worst gains fell to 25.56 dB (1.8 GHz, ss_cold) and 26.50 dB
(2.0 GHz, ss_hot), and the noise figure at ss_hot rose from 4.37 and 4.48 to 4.86 and 5.03 dB.
The bias's steep part was made a little less steep for ss (R45): the pair's reference at tt,
27 C is 36.6 uA, the tt trims take one Q code more (1.8 GHz 19/8, 2.0 GHz 9/7), and the worst
hold rejection is 10.41 dB (tt), where it was 10.10 dB (ss_cold). The drawn bias's capacitance
slows its release, and the wake-up takes 146.8 ns at ss_hot (126.6 ns before). The model now
agrees within 0.09 dB (2.0 GHz, ss_hot), where it did within 0.02 dB; the row allows 1 dB.

### What CI costs

`.ci/run` prints each simulation run's time (from signoff's run folders,
`scripts/run_times.py`), the longest, their sum and the CPU time of all it ran. The CI run
above (329384e, 8 cores, the sign-off four runs at a time, every block drawn): 19.8 minutes of
wall time, **68.7 CPU-minutes** in all (67.3 user, 1.4 system; the runs' own sum 64.9), the
longest run 4.2 minutes (wakeup, ss_cold). The three drawn blocks' own configurations cost
about a minute in all (their DRC, LVS, extraction, rows and the bias's fault), and Magic
draws the four blocks in about a minute more. A second clean-clone run, of f07e199 (documents and
`signoff/pending` changed; the same row table to the last digit), took 64.2 CPU-minutes (63.1
user, 1.2 system; the runs' sum 60.9), the longest run 4.1 minutes (wakeup, ss_cold), 18.3
minutes of wall time. The clean-clone CI of cafcd53 (the same design
but for the LNA's vcas capacitor, one shared MIM) took 68.0 CPU-minutes, the longest run 4.8
minutes, 19.1 minutes of wall time. Before the blocks were drawn, the CI of 6c5a3b8 took 107.0
CPU-minutes (the longest run 7.5 minutes) and that of 2e026c4, on a quieter machine, 72.5. The
fine bank first took it over the budget: the CI of 637d7d5 (eight runs at a time) took 153
CPU-minutes with wake-up runs of 12.3 minutes, and the CI of d6f1be4 119 CPU-minutes with one of
10.5 minutes (`doc/failures.md`, 45 and 46, give the causes and the fixes). The sloped bias
first made each whole-macro transient step about four times dearer (14 Newton iterations a
step instead of 3) until its steep part's gate got its 0.2 pF to vdd.

| bench | runs | per run (CI of 6c5a3b8) | per run now (CI of 329384e) | minutes of runs now |
|---|---|---|---|---|
| function | 4 | 3.5 to 4.3 min | 2.4 to 3.7 min | 11.5 |
| wakeup (two bands) | 4 | 6.9 to 7.5 min | 4.0 to 4.2 min | 16.4 |
| startup | 4 | 2.3 to 2.5 min | 1.2 to 1.6 min | 5.8 |
| supply (20 samples a corner) | 80 | 0.13 to 0.44 min | 0.07 to 0.34 min | 10.4 |
| model | 4 | 1.1 to 2.5 min | 0.6 to 1.2 min | 3.0 |
| band_1g8, band_2g0 | 8 | 0.71 to 0.95 min | 0.45 to 0.70 min | 4.3 |
| channels | 4 | 0.22 to 0.67 min | 0.13 to 0.26 min | 0.7 |
| hold (two bands) | 4 | 1.16 to 1.30 min | 0.60 to 0.85 min | 3.0 |
| iip3 | 1 | 4.8 min | 3.0 min | 3.0 |
| pd | 4 | 0.05 to 0.07 min | 0.53 to 1.00 min | 3.1 |
| faults (band_1g8, two faults) | 8 | 0.11 to 0.86 min | 0.10 to 0.47 min | 3.1 |
| core, LNA, bias, buffer alone (rows, faults) | 12 | 0.04 to 0.07 min | 0.01 to 0.08 min | 0.6 |

The whole-macro runs are faster than in the CI of 6c5a3b8 on the same machine class, by about
as much as the quieter CI of 2e026c4 (72.5 CPU-minutes) already was, so most of the difference
is the machine's load, not the design. The pd bench is the exception: its 85 C transient takes
ten times longer with the drawn blocks (0.5 to 1.0 minutes a run).

Where it goes: the whole macro's transients hold their step (the wake-up at T/16 of the
centre with its tone pre-warped, the function at T/40 of its highest tone with its three
sources pre-warped, the band benches' decay at T/50), and each trim costs an `ac` and its
operating point a word it measures. Each bench's `minutes` in `signoff/susqen.toml` is at least
three times its longest run here.

At the crossings of the ranges (slow and cold, fast and hot at 1.7 V, passives against
transistors; `make crossings` on 39f1368, every block extracted) every row of the band,
channel and wake-up benches holds: the worst rejection 10.26 dB (channels, ss_cold), the worst
peak distance 9.8 MHz (2.0 GHz, ss_cold), the band ends 66 and 129 MHz inside the reach, the
wake-up 136 ns (ss_cold), and the supply current at the 1.8 GHz trim 14.34 mA at ss with low
resistors (15.11 mA on 5065431, before the steep part was made less steep). Two hold rows are
missed there, because the steep part of the pair's reference follows the bias resistor's
corner (design review R41; both in `signoff/pending`): at ss with low resistors the 1.8 GHz
codes trimmed at 27 C give 9.92 dB at 85 C, and at ff with high resistors the 1.8 GHz trim at
27 C takes the highest Q code, so no code above it is left. The core's block bench now
finishes at ff_rchigh. The table and the block benches' figures are in `doc/crossings.md`.

### The model against the transistors

`model/susqen_model.py` is the front end as its equations (the thesis's ch. 2, 5 and 6): the
LNA as a Norton source (its Gm from the available source voltage, its output admittance, its
input's voltage and current per volt of source and of tank swing, its output noise), the tank
as the sum of the block-measured differential admittances (coil, LNA, the drawn core at each
of the 32 words with the pair off and with the pair at each of its 16 codes at word 16, the
buffer with its 300 fF), the buffer's gain, each block's noise
current, and each block's common-mode and supply transfers. Its parameters come from block
runs that its command bench `model` makes at the same corner through the netlists that
signoff hands over (`model/blockruns.py`; the core extracted). The model runs the
specification's trim itself; the bench then runs the whole macro's AC at the model's codes
and prints `gain_err_db` (row model_gain, at most 1 dB).

From the CI run above (commit 329384e, every block extracted with the parent's estimates, which the
model's block runs hold too; the transistors' figures from the band benches at their own
trim, which picked the model's codes at every corner but one: at tt the model's 2.0 GHz trim
takes word 8 where the transistors' takes 9, and its gain error is taken at the model's
codes):

| band, corner | model's codes (transistors' trim) | gain, model / transistors (dB) | error (dB) | NF, model / transistors (dB) | S11, model / transistors (dB) | loaded Q (model) | loop gain at q + 1 (model) | lowest oscillating q (model) | supply rejection, no mismatch (model, dB) |
|---|---|---|---|---|---|---|---|---|---|
| 1.8 GHz, tt | 19/8 (19/8) | 27.03 / 27.01 | 0.017 | 3.10 / 3.11 | -16.34 / -16.34 | 15.0 | 0.68 | 14 | 73 |
| 2.0 GHz, tt | 8/7 (9/7) | 28.57 / 28.24 | 0.013 | 3.24 / 3.25 | -11.18 / -11.11 | 18.3 | 0.73 | 11 | 75 |
| 1.8 GHz, ss_cold | 14/10 (14/10) | 25.56 / 25.56 | 0.003 | 2.61 / 2.61 | -14.42 / -14.42 | 14.5 | 0.59 | none | 76 |
| 2.0 GHz, ss_cold | 5/9 (5/9) | 27.22 / 27.25 | 0.037 | 2.78 / 2.79 | -10.85 / -10.82 | 18.2 | 0.66 | none | 68 |
| 1.8 GHz, ss_hot | 13/10 (13/10) | 25.72 / 25.73 | 0.004 | 4.85 / 4.86 | -14.94 / -14.93 | 15.6 | 0.80 | 14 | 70 |
| 2.0 GHz, ss_hot | 4/8 (4/8) | 26.41 / 26.50 | 0.089 | 5.02 / 5.03 | -12.04 / -12.02 | 17.2 | 0.81 | 12 | 66 |
| 1.8 GHz, ff_cold | 27/3 (27/3) | 28.58 / 28.57 | 0.005 | 1.65 / 1.65 | -20.58 / -20.57 | 14.4 | 0.43 | 10 | 78 |
| 2.0 GHz, ff_cold | 14/3 (14/3) | 30.04 / 30.04 | 0.003 | 1.73 / 1.73 | -12.41 / -12.40 | 16.6 | 0.51 | 8 | 74 |

The model's supply rejection comes from block runs without mismatch (the drawn core's own
asymmetry only); the specification's supply row is judged on the transistors over mismatch
samples (worst 54.4 dB) and the model does not stand in for it (`doc/design_review.rst`, R28).
The model's longer records (`make tables`, `make safety`) are in `doc/model_tables.md` and
`doc/safety_check.md`. With the sloped bias (`make tables` on 81b4f77) the codes trimmed at
each temperature stay within one code of their 27 C values from -40 to 85 C at tt, ss and ff,
and the lowest oscillating code stays at least two codes above them (R29); the continuous
residual per process and band is in `doc/slope.md` (at most +0.45 and -1.02 codes; with the
constant-gm bias before it, +3.60 and -3.53: `doc/slope_constant_gm.md`). The transistors' spot
check (`make safety` on 918220f) finds the model's oscillation code one early at both bands at
ff_cold (the rings still decay, 0.03 and 3.8 dB per 40 ns, at it), an error on the safe side
(`doc/failures.md`, 41 and 51).

### Against the plan's budgets, at typical

| quantity | plan at tt | bench at tt (run above) | note |
|---|---|---|---|
| trimmed codes (word, q) | | 1.8 GHz: 19, 8; 2.0 GHz: 9, 7 | `band_*` |
| gain at centre | 30 to 36 dB | 27.01 dB (1.8 GHz), 28.24 dB (2.0 GHz) | `band_*`; the S11 re-centrings took 0.5 to 0.7 dB with the schematic LNA (`doc/failures.md`, 32) and 0.3 to 0.4 dB more with the drawn one (53) |
| rejection at -200 / +200 MHz | >= 10 dB (trim lands 10 to 11.5) | 11.11 / 11.33 dB, 10.41 / 12.56 dB | the trim asks for 10.2 dB (`doc/failures.md`, 29) |
| peak error, any centre in the band | <= 35 MHz | at most 13 MHz (half the widest step); 10.8 MHz at worst over 1.8, 1.85, 1.9, 1.95, 2.0 GHz | `band_*`, `channels` |
| NF | 2.5 dB | 3.11 dB, 3.25 dB | the gate coils alone gave 1.44 dB at 12 nH (`doc/failures.md`, 20); the LNA's gate and source resistance adds 0.16 dB (R43) |
| next Q code's decay | must not oscillate | 104.8 dB, 92.1 dB per 40 ns | `band_*` |
| supply current | 12 mA | 9.55 mA, 9.47 mA | |
| power-down current, 85 C | <= 1 uA | 0.16 uA (tt), 1.32 uA (ff_cold) | `pd`; over the plan's budget at ff_cold, the fine bank's two drivers (`doc/failures.md`, 47); the limit is 2 uA |
| supply ripple | >= 40 dB | >= 55.5 dB over 80 mismatch samples | `supply` |
| selectivity from power-down | >= 10 dB | 10.39 dB | `function` |
| IIP3 (stretch) | about -35 dBm | -31.1 dBm | misses the -15 dBm stretch row; the pair limits (`tb_iip3_blocks`; three attempts in `doc/failures.md`, 33 to 35) |

## Using it

Two commands on a fresh machine, from the project's root:

- `make sim`: the main job, the 2.0 GHz band bench at typical (`signoff sim
  signoff/susqen.toml band_2g0 --corner tt`, after `make extracted`): it trims the codes and
  prints gain, peak error, rejection at both offsets, S11, NF, supply current, the band end's
  margin inside the reach and the next Q code's decay.
- `make test`: what `.ci/run` calls: the measurement tests (pytest), the drawn blocks' GDS
  (`make layout`) and their extractions with the fingers merged (`make extracted`: `signoff
  extract`, then `layout/merge_fingers.py`, which also writes couplings under 0.05 fF as
  capacitors to ground), `signoff run` on `signoff/core.toml`, `lna.toml`, `bias.toml` and
  `buffer.toml` (each block alone: DRC, LVS, extraction, its own row; the core's layout fault,
  the bias's fault on its own row), then `signoff run signoff/susqen.toml` (every row of the
  specification on the whole macro, the circuit faults; four runs at a time at most, `JOBS`
  in the Makefile), then the list of what is still open. `.ci/run` then prints every
  simulation run's time, the longest, their sum and the CPU time of all it ran.

Longer runs, outside CI, with their results recorded in the repository:

- `make crossings`: every block's bench, both band benches, the channels, the wake-up and the
  hold at the crossings of the ranges; writes `doc/crossings.md` (about half an hour on 8
  cores).
- `make ladder`: the whole macro's word-to-peak table at the four corners, from which the
  ladder is placed (the MIM sides and the switch widths are variables at the top of
  `layout/part_capbank.tcl` and lines of `spice/sqn_capbank.spice` and
  `spice/sqn_finebank.spice`).
- `make blocks CORNER=ss_cold`: each block's bench at any corner of `signoff/crossings.toml`.
- `make iip3-blocks CORNER=tt`: each block's IIP3 referred to the input, the cascade and the
  whole macro's, in one transient (about 13 minutes).
- `make layout-png`: the pictures of the drawn blocks, `doc/sqn_*.png`.
- `make wiring`: the whole macro at the tt trim's codes with Magic's resistance extraction of
  each drawn block in turn, and of all four, against the signed-off netlists; writes
  `doc/wiring.md` (about half an hour, most of it the core's 22,847 resistors).
- `make tables`: the model's block runs at tt, ss and ff from -40 to 85 C (about 10 minutes on
  8 cores), then `doc/model_tables.md`: the tuning table, the trimmed codes against
  temperature and the safety table.
- `make slope` (after `make tables`): the continuous Q code that a part trimmed at 27 C needs
  at each temperature, and its residual from the 27 C code; writes `doc/slope.md`.
- `make safety`: the safety table's oscillation codes at ff_cold checked by transients of the
  whole macro; writes `doc/safety_check.md`.
- `make datasheet`: `doc/datasheet.md` and its plots `doc/ds_*.png`, from the last sign-off
  run in `build/signoff/susqen` and the two records above (its own venv with matplotlib).

This project needs these tools on the machine: `ngspice`, Magic (the kit's device generators
draw every block), the SKY130 kit under `$PDK_ROOT`, Python 3 with numpy and pytest (`.ci/run`
installs them in `build/venv`), KLayout for the picture, and `signoff`, the machine's sign-off
command. `signoff` judges every row of the specification at every corner, each drawn block's
DRC, LVS and extraction, and the planted faults; the last line it prints is its verdict. Only
SIGNOFF PASS is signed off; SIGNOFF OPEN means that everything that failed is listed in
`signoff/pending`, which CI prints.

The macro has no logic block of its own: the codes are pins, and the enable and code gates
are transistors inside the blocks, so no digital flow (RTL, synthesis, place and route)
applies to it.

## Documents

- `doc/design_review.rst`: the review table: every finding (R1 to R15 of the plan's review,
  C1 of its second reading, R16 on from the review of the first cut and the later stages), with its
  severity, its fix and the test or run that covers it.
- `doc/design.md`: the design notes: each block's derivations and the figures that confirmed
  them, the drawn blocks' floor plans and matching, the wiring resistance by hand and from
  Magic, and the parent's estimates.
- `doc/wiring.md`: the whole macro with Magic's resistance extraction of each drawn block
  against the signed-off netlists, at tt (generated by `scripts/wiring.py`, `make wiring`).
- `doc/failures.md`: each design failure met on the way, its cause and fix.
- `doc/crossings.md`: the crossings run, generated by `scripts/crossings_doc.py`.
- `doc/datasheet.md`: the datasheet (generated by `scripts/datasheet.py` from
  `doc/datasheet.in.md`).
- `doc/model_tables.md`: the model's tuning table, codes against temperature and safety table
  (generated by `model/tables.py`); `doc/safety_check.md`, its spot check on the transistors
  (generated by `scripts/safety.py`).
- `doc/slope.md`: the gm per Q code a part trimmed at 27 C needs against temperature with the
  bias as built, and `doc/slope_constant_gm.md`, the same with the constant-gm bias before the
  slope (both generated by `model/slope.py`).
