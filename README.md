# Susqen

Susqen is a hard macro on SKY130: a differential bandpass front end for a multi-band
receiver, tunable from 1.8 to 2.0 GHz. Its main figure is selectivity: at least 10 dB of
rejection 200 MHz either side of the centre, with gain to spare. An on-chip tank has a Q of
only 5 to 13, so a cross-coupled NMOS pair on a binary current DAC cancels part of the tank's
loss (the Q-enhanced LC technique; Christensen, *Low Power RF Filtering for CMOS
Transceivers*, ch. 5 and 6) and lifts the loaded Q to about 16 to 25. The tuning word (a 3-bit
coarse bank and a 2-bit fine bank, 32 words) and the Q code are pins, trimmed by a bench sweep
at each corner and centre. One 1.8 V supply (1.7 to 1.9 V), -40 to 85 C, a power-down pin with
a defined wake-up.

Every analog block is hand-written transistors drawn by a short Magic script: the core (the two
capacitor banks and the pair with its DAC), the LNA, the bias and the output buffer. Each passes
the kit's DRC and an LVS match in its own configuration, and every row of the specification is
judged with all four extracted, at five corners: tt, ss_cold, ss_hot, ff_cold and ff_hot_rchigh
(ff, 1.7 V, 85 C, resistors and capacitors high, where the pair's reach is least). The coils
are lumped, and the parent's own wiring is a marked estimate. The pair's reference current
rises with temperature as the tank's loss does, so a part trimmed once, at 27 C, keeps its
codes from -40 to 85 C at every corner of the sign-off, and its steep part comes from a
resistor-free core, so the reference moves at most 19 % over the poly resistor's corners and
about 18 % from die to die. A Python model (`model/`) takes its parameters from block runs at
each corner and agrees with the whole macro on gain at the centre.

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
              └──── sqn_bias, drawn (constant-gm loop; vbn from a resistor-free core) ◄── en
```

Each tune word adds a quarter of a coarse unit of capacitance, so a higher word lowers the
centre; the pair's gm rises in proportion to the Q code.

| pin | function |
|---|---|
| `in_p`, `in_n` | RF input, 100 ohm differential, AC coupled |
| `out_p`, `out_n` | RF output, each side into 300 fF |
| `en` | enable; low powers the macro down |
| `tune2..0`, `ftune1..0` | tune word T = 4 tune + ftune, 0 to 31; a higher word lowers the centre |
| `q3..0` | Q code, 0 to 15; the pair's gm rises in proportion |
| `vdd`, `vss` | 1.7 to 1.9 V supply, ground |

## Files

| file | content |
|---|---|
| `spice/sqn_*.spice` | one hand-written subcircuit a block: `sqn_lna`, `sqn_capbank`, `sqn_finebank`, `sqn_negres`, `sqn_core`, `sqn_bias`, `sqn_buffer`, `sqn_coil` |
| `spice/susqen.spice` | the macro: blocks, six coils, DC blocks and the parent's marked wiring estimates |
| `benches/*.sp`, `benches/lib/` | one plain ngspice deck per bench; the trim (`benches/lib/trim.sp`) is included by every bench that needs codes |
| `benches/blocks/`, `benches/core/` | each block's own bench and row |
| `layout/` | the drawing scripts (`sqn_core.tcl`, `part_*.tcl` through `block.tcl`, sizes read from the schematics) and `merge_fingers.py` |
| `measure/sqnmeas.py` | the transient measurements (envelope, wake-up, decay, spectrum, IIP3) |
| `model/` | the model's equations, its block runs, its command bench and its long records |
| `scripts/` | the datasheet, crossings, wiring and safety records, and the run-time summary |
| `signoff/` | the configurations (`susqen.toml` with the locked `susqen.limits.toml`, one per drawn block, `crossings.toml`) and `pending` |
| `tests/` | the measurement and script tests, their cases and the planted faults |

The drawn blocks (`make layout`; `make layout-png` for the pictures), each with its own row
(figures from the CI run below):

| block | area | configuration | its own row | worst figure |
|---|---|---|---|---|
| `sqn_core` | 26,157 um2 | `signoff/core.toml` | tank nodes' capacitances to ground differ by at most 10 fF | 0.58 fF |
| `sqn_lna` | 3,073 um2 | `signoff/lna.toml` | input resistance a side at 1.9 GHz behind the parent's input network, 42 to 66 ohm | 61.5 ohm |
| `sqn_bias` | 9,206 um2 | `signoff/bias.toml` | the pair's reference at tt, 27 C, 54 to 72 uA | 62.9 uA |
| `sqn_buffer` | 1,532 um2 | `signoff/buffer.toml` | gain into 300 fF at 1.9 GHz, at least -2.3 dB | -1.90 dB |

![sqn_core](doc/sqn_core.png)

![sqn_lna](doc/sqn_lna.png) ![sqn_bias](doc/sqn_bias.png)

![sqn_buffer](doc/sqn_buffer.png)

## Results

Every figure below comes from the clean-clone CI of commit 193a513 (`.ci/run` with an empty
HOME, 8 cores; SIGNOFF PASS on all five configurations): the whole macro with every block
extracted from its layout (C only, the parallel fingers merged, couplings under 0.05 fF to
ground), the wiring resistance that the extraction leaves out held in the parent as marked
estimates, and the lumped coils, at the five corners, the supply row over 20 mismatch samples
at each, each sample trimmed alone. The stretch row iip3 is missed and printed
(`signoff/pending`).

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| whole macro in transient at the trimmed codes: wanted tone over blockers at 200 MHz offsets, worse band and side (typical alone) | at least 10 | 10.809 | dB | tt | 10.809 | 10.809 | met |
| whole macro in transient at the trimmed codes: wanted tone over blockers at 200 MHz offsets, worse band and side | at least 10 | 10.653 | dB | ff_hot_rchigh | 10.653 | 11.693 | met |
| gain at the centre, centre set to 1.8 GHz | at least 10 | 25.617 | dB | ff_hot_rchigh | 25.617 | 29.512 | met |
| gain at the centre, centre set to 2.0 GHz | at least 10 | 25.984 | dB | ff_hot_rchigh | 25.984 | 31.271 | met |
| distance of the response's peak from 1.8 GHz | at most 40 | 3.8955 | MHz | ss_hot | 1.3925 | 3.8955 | met |
| distance of the response's peak from 2.0 GHz | at most 40 | 9.49 | MHz | tt | 2.0064 | 9.49 | met |
| rejection at 1.6 GHz, centre set to 1.8 GHz | at least 10 | 11.175 | dB | ss_cold | 11.175 | 12.101 | met |
| rejection at 2.0 GHz, centre set to 1.8 GHz | at least 10 | 11.77 | dB | ff_cold | 11.77 | 12.294 | met |
| rejection at 1.8 GHz, centre set to 2.0 GHz | at least 10 | 10.666 | dB | ff_hot_rchigh | 10.666 | 12.643 | met |
| rejection at 2.2 GHz, centre set to 2.0 GHz | at least 10 | 11.578 | dB | ff_hot_rchigh | 11.578 | 14.272 | met |
| noise figure at 1.8 GHz, from .noise, 100 ohm source at 290 K | at most 6 | 4.8742 | dB | ss_hot | 1.6555 | 4.8742 | met |
| noise figure at 2.0 GHz, from .noise, 100 ohm source at 290 K | at most 6 | 5.0609 | dB | ss_hot | 1.7415 | 5.0609 | met |
| Q code one above the trim, centre 1.8 GHz: decay of a kicked ringing, scaled to 40 ns (fails with no code above the trim) | at least 1 | 72.863 | dB | ss_hot | 72.863 | 101.42 | met |
| Q code one above the trim, centre 2.0 GHz: decay of a kicked ringing, scaled to 40 ns (fails with no code above the trim) | at least 1 | 39.721 | dB | ss_hot | 39.721 | 87.832 | met |
| in-band gain less the gain from a 20 mV supply ripple at the centre to the differential output, worse band; every mismatch sample at every corner | at least 30 | 56.199 | dB | ss_cold sample 14 | 56.199 | 82.635 | met |
| from the powered-down state, enable edge to gain within 1 dB of its final value (final: 700 to 800 ns after the edge), worse band | at most 200 | 174.69 | ns | ss_hot | 76.46 | 174.69 | met |
| peak differential output 100 to 150 ns after the input tone stops: no self-oscillation, worse band | at most 1 | 2.4392e-06 | mV | ff_hot_rchigh | 9.48e-08 | 2.4392e-06 | met |
| self-biased bias started by enable from its held-dead state: \|transient gain - AC gain at the same codes\|, worse band | at most 1 | 0.029294 | dB | ff_cold | 0.013359 | 0.029294 | met |
| self-biased bias started by a supply ramp from 0 V with enable tied high: \|transient gain - AC gain at the same codes\|, 2.0 GHz band | at most 1 | 0.14256 | dB | tt | 0.0075531 | 0.14256 | met |
| supply current powered down, at 85 C, worse of all code pins low and high | at most 2 | 1.316 | uA | ff_cold temp=85 | 0.021262 | 1.316 | met |
| supply current at the trimmed codes, centre 1.8 GHz, typical | at most 15 | 9.8556 | mA | tt | 9.8556 | 9.8556 | met |
| supply current at the trimmed codes, centre 2.0 GHz, typical | at most 15 | 9.7314 | mA | tt | 9.7314 | 9.7314 | met |
| model's gain at the centre against the transistors' at the same corner and codes, worse band | at most 1 | 0.10681 | dB | ss_hot | 0.0062937 | 0.10681 | met |
| worst S11 over 1.8 to 2.0 GHz, codes trimmed for 1.8 GHz | at most -10 | -14.268 | dB | ff_hot_rchigh | -19.968 | -14.268 | met (stretch) |
| worst S11 over 1.8 to 2.0 GHz, codes trimmed for 2.0 GHz | at most -10 | -10.219 | dB | ff_hot_rchigh | -11.413 | -10.219 | met (stretch) |
| input third-order intercept, two tones 10 MHz apart about the centre, worse band | at least -15 | -30.527 | dBm | tt | -30.527 | -30.527 | missed (stretch) |
| AC rejection less the selectivity from the spectrum 300 to 400 ns after the enable edge, at the same codes, largest over bands and sides | at most 0.2 | 0.036073 | dB | ff_cold | 0.020058 | 0.036073 | met |
| no input, kicks 5 ns apart from 20 to 195 ns after the enable edge: each ring's largest half-cycle peak after its first, over the first, until the next kick, largest over kicks and bands | at most 0 | -0.62245 | dB | ss_hot | -0.78026 | -0.62245 | met |
| 1.8 GHz less the peak of tune word 31 (the bottom of the reach), at the trimmed q | at least 10 | 54.069 | MHz | ff_cold | 54.069 | 267.61 | met |
| the peak of tune word 0 (the top of the reach) less 2.0 GHz, at the trimmed q | at least 10 | 109.56 | MHz | ss_hot | 109.56 | 343.71 | met |
| distance of the response's peak from the centre, trim pointed at 1.85, 1.90 and 1.95 GHz, worst of the three | at most 20 | 10.683 | MHz | ff_hot_rchigh | 4.3279 | 10.683 | met |
| rejection at both 200 MHz offsets, trim pointed at 1.85, 1.90 and 1.95 GHz, worst side of the three | at least 10 | 10.309 | dB | tt | 10.309 | 11.709 | met |
| codes trimmed at 27 C, at the corner's temperature: rejection at both 200 MHz offsets, worse band and side | at least 10 | 10.838 | dB | tt | 10.838 | 13.094 | met |
| codes trimmed at 27 C, at the corner's temperature: distance of the peak from the centre, worse band | at most 40 | 26.16 | MHz | ff_hot_rchigh | 3.8955 | 26.16 | met |
| codes trimmed at 27 C, at the corner's temperature: the next Q code's ring decays, dB per 40 ns, worse band | at least 1 | 15.644 | dB | ff_hot_rchigh | 15.644 | 67.691 | met |
| each mismatch sample trimmed alone: rejection at both 200 MHz offsets at its trimmed codes, worse band and side | at least 10 | 10.303 | dB | tt sample 7 | 10.303 | 11.695 | met |
| each mismatch sample trimmed alone: the Q code one above its trim, decay of a ring per 40 ns from the tank's AC admittance, worse band (fails with no code above the trim) | at least 1 | 31.268 | dB | tt sample 16 | 31.268 | 82.593 | met |

The function rows' tones are -60 dBm each; with the blockers at -33 dBm each, the
selectivity is failing at 2.0 GHz at ss_cold, ff_cold and ff_hot_rchigh.

The trimmed codes (tune word/Q code) and the worse rejection at the two 200 MHz offsets, each
trim at the corner's own temperature, and the hold rows (codes trimmed at 27 C, judged at the
corner's temperature):

| corner | 1.8 GHz | 2.0 GHz | channels (1.85, 1.90, 1.95 GHz), worst | hold, worse band |
|---|---|---|---|---|
| tt | 19/6, 12.10 dB | 9/5, 10.84 dB | q 5, 10.31 dB, 8.6 MHz | 10.84 dB |
| ss_cold | 14/7, 11.17 dB | 5/6, 10.81 dB | q 6, 10.40 dB, 6.7 MHz | 10.88 dB |
| ss_hot | 13/7, 11.40 dB | 4/6, 12.64 dB | q 6 to 7, 10.58 dB, 4.6 MHz | 11.40 dB |
| ff_cold | 27/3, 11.71 dB | 14/3, 11.94 dB | q 3, 11.71 dB, 4.3 MHz | 13.09 dB |
| ff_hot_rchigh | 13/10, 11.27 dB | 4/8, 10.67 dB | q 9, 10.60 dB, 10.7 MHz | 11.14 dB |

Each die is trimmed alone. Over the supply bench's 20 mismatch samples at each corner, every
sample's trim found a code that meets 10 dB at both offsets (worst 10.30 dB) and the code above
it decays (worst 31.3 dB per 40 ns, from the tank's AC admittance). The trimmed Q code over
those samples spans 5 to 6 at tt, 6 to 8 at ss_cold, 7 to 8 at ss_hot, 2 to 3 at ff_cold and
9 to 11 at ff_hot_rchigh (1.8 GHz; the 2.0 GHz band up to two codes lower), so codes
above the trim are left for temperature and stability. The pair's reference at 27 C (tb_bias
on the drawn bias) is 62.9 uA at tt, 75.1 uA at ss with high resistors, 60.7 uA at ff with low
resistors and 32.8 uA at ff_hot_rchigh's process, resistors and supply; over -40 to 85 C it
goes x0.47 and x1.90 at tt. From die to die it spreads 0.68 to 1.64 of its nominal value at tt
(40 mismatch samples of the drawn bias of 3140d68, whose reference 193a513 keeps; one standard
deviation 18 %).

While the macro wakes, with no input and a small kick into the tank every 5 ns from 20 to
195 ns after the enable edge (row wake_kick), every ring decays until the next kick: its
largest half-cycle peak after the first stands at least 0.62 dB under the first (ss_hot). vbn,
the pair's reference, comes up from below and passes its settled value by at most 0.18 mV
(ff_cold; on the bias's own bench, tb_bias, 0.7 % of its current, where it was 27 to 49 %
before the core's kick was mended: failure note 68).

The drawn blocks' own configurations ended SIGNOFF PASS in the same run (DRC clean in the
kit's KLayout deck and Magic's full rules, LVS match, their own rows met, the core's planted
layout fault caught by LVS, the bias's steep-part fault caught on its own row and on the hold
row, the vb mirror fault on the noise figure).

What CI cost: 1968 s of wall time, the simulation runs' sum 110.8 CPU-minutes over 174 runs, the
longest run 5.9 minutes (wakeup at tt), 114.9 CPU-minutes in all (111.8 user, 3.0 system), near
the budget of 120.
The record of earlier runs is `doc/ci_history.md`.

### At the crossings

`make crossings` on 445f51d, the design as it stands (every block extracted, outside CI;
`doc/crossings.md`), runs the block benches and the band, channel, wake-up and hold benches
at seven crossings of the ranges. Every band, channel and wake-up row holds there: the worst
rejection is 10.25 dB (2.0 GHz, ss with low resistors at -40 C), the wake-up at most 151 ns,
no kick's ring grows while waking (worst -0.60 dB), the supply current at most 14.2 mA (ss
with low resistors at 85 C).

| crossing | 1.8 GHz | 2.0 GHz | channels' q | hold, worse band | wake-up |
|---|---|---|---|---|---|
| ss_cold (ss, 1.7 V, -40 C, R and C high) | 14/7, 11.17 dB | 5/6, 10.81 dB | 6 | 10.88 dB | 151 ns |
| ss_cold_rclow (ss, 1.7 V, -40 C, R and C low) | 27/2, 10.28 dB | 14/2, 10.25 dB | 2 to 3 | 12.01 dB | 113 ns |
| ss_rclow (ss, 1.7 V, 85 C, R and C low) | 26/4, 11.96 dB | 13/3, 10.66 dB | 4 | **9.34 dB** | 142 ns |
| ff_hot_lv (ff, 1.7 V, 85 C, R and C low) | 26/5, 10.93 dB | 13/5, 13.15 dB | 5 | **9.26 dB** | 127 ns |
| ff_hot_nom (ff, 1.8 V, 85 C, nominal R and C) | 18/7, 11.95 dB | 8/6, 12.48 dB | 6 to 7 | 10.97 dB | 121 ns |
| ff_rchigh (ff, 1.9 V, -40 C, R and C high) | 14/8, 11.37 dB | 5/7, 11.23 dB | 7 to 8 | 11.23 dB | 98 ns |
| ff_hot_rchigh (ff, 1.7 V, 85 C, R and C high) | 13/10, 11.27 dB | 4/8, 10.67 dB | 9 | 11.14 dB | 144 ns |

The hold row is missed at the two hot crossings with low resistors: the pair's reference keeps
a flat share from the loop that follows the resistor (design review R56); there, trim at the
die's temperature. The stretch row S11 at 2.0 GHz is missed at ff_hot_lv (-9.06 dB),
ff_hot_nom (-9.75 dB) and ff_rchigh (-9.97 dB), and is also failing at ff, 1.9 V, 85 C with
low passives. Both are listed in `signoff/pending`.

## Using it

Two commands on a fresh machine, from the project's root:

- `make sim`: the 2.0 GHz band bench at typical (`signoff sim signoff/susqen.toml band_2g0
  --corner tt`, after `make extracted`): it trims the codes and prints gain, peak error,
  rejection at both offsets, S11, NF, supply current, the band end's margin inside the reach
  and the next Q code's decay.
- `make test`: what `.ci/run` calls: the measurement tests (pytest), the drawn blocks' GDS
  and their merged extractions, `signoff run` on each drawn block's configuration and then on
  `signoff/susqen.toml` (every row at the five corners, the planted faults), then the list of
  what is open. `.ci/run` then prints every simulation run's time, their sum and the CPU time
  of all it ran.

Longer runs, outside CI, with their results recorded in `doc/`:

| target | what it runs | record |
|---|---|---|
| `make crossings` | block, band, channel, wake-up and hold benches at seven crossings (about a quarter of an hour on 8 cores) | `doc/crossings.md` |
| `make ladder` | the whole macro's word-to-peak table at the four corners, from which the ladder is placed | |
| `make blocks CORNER=...` | each block's bench at any corner of `signoff/crossings.toml` | |
| `make iip3-blocks CORNER=tt` | each block's IIP3 referred to the input, their cascade and the whole macro's | |
| `make wiring` | the whole macro with Magic's resistance extraction of each drawn block, at tt | `doc/wiring.md` |
| `make tables`, `make slope`, `make safety` | the model's tuning table, codes against temperature and safety table; the gm per code a part trimmed at 27 C needs; the safety table checked on the transistors | `doc/model_tables.md`, `doc/slope.md`, `doc/safety_check.md` |
| `make datasheet` | the datasheet and its plots from the last sign-off run | `doc/datasheet.md`, `doc/ds_*.png` |
| `make layout-png` | the pictures of the drawn blocks | `doc/sqn_*.png` |

The project needs `ngspice`, Magic, the SKY130 kit under `$PDK_ROOT`, Python 3 with numpy and
pytest (`.ci/run` installs them in `build/venv`), KLayout for the pictures, and `signoff`, the
machine's sign-off command, which judges every row at every corner, each drawn block's DRC,
LVS and extraction, and the planted faults. The last line it prints is its verdict: only
SIGNOFF PASS is signed off, and SIGNOFF OPEN means that everything that failed is listed in
`signoff/pending`, which CI prints. The macro has no logic of its own: the codes are pins, and
the enable and code gates are transistors inside the blocks.

## Documents

| document | content |
|---|---|
| `doc/datasheet.md` | the datasheet (generated by `scripts/datasheet.py` from `doc/datasheet.in.md`) |
| `doc/design.md` | each block's derivations, the drawn blocks' floor plans and matching, the wiring resistance, the parent's estimates |
| `doc/design_review.rst` | every finding of the reviews, its severity, its fix and the run that covers it |
| `doc/failures.md` | each design failure met on the way, its cause and fix |
| `doc/crossings.md` | the crossings run (generated by `scripts/crossings_doc.py`) |
| `doc/wiring.md` | the resistance extraction against the signed-off netlists (generated by `scripts/wiring.py`) |
| `doc/model_tables.md`, `doc/slope.md`, `doc/safety_check.md` | the model's long records (generated by `model/tables.py`, `model/slope.py`, `scripts/safety.py`); `doc/slope_constant_gm.md` is the slope with the constant-gm bias of an earlier stage |
| `doc/ci_history.md` | what earlier clean-clone CI runs cost and how their figures moved |
