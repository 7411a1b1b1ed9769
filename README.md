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
resistor-free core, so the reference moves at most 22 % over the poly resistor's corners. A Python model (`model/`) takes its parameters from block runs at each
corner and agrees with the whole macro on gain at the centre.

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
| `sqn_bias` | 8,271 um2 | `signoff/bias.toml` | the pair's reference at tt, 27 C, 54 to 72 uA | 63.2 uA |
| `sqn_buffer` | 1,532 um2 | `signoff/buffer.toml` | gain into 300 fF at 1.9 GHz, at least -2.3 dB | -1.90 dB |

![sqn_core](doc/sqn_core.png)

![sqn_lna](doc/sqn_lna.png) ![sqn_bias](doc/sqn_bias.png)

![sqn_buffer](doc/sqn_buffer.png)

## Results

Every figure below comes from the clean-clone CI of commit 8d9506c (`.ci/run` with an empty
HOME, 8 cores; SIGNOFF PASS on all five configurations): the whole macro with every block
extracted from its layout (C only, the parallel fingers merged, couplings under 0.05 fF to
ground), the wiring resistance that the extraction leaves out held in the parent as marked
estimates, and the lumped coils, at the five corners, the supply row over 20 mismatch samples
at each. The stretch row iip3 is missed and printed (`signoff/pending`).

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| whole macro in transient at the trimmed codes: wanted tone over blockers at 200 MHz offsets, worse band and side (typical alone) | at least 10 | 10.852 | dB | tt | 10.852 | 10.852 | met |
| whole macro in transient at the trimmed codes: wanted tone over blockers at 200 MHz offsets, worse band and side | at least 10 | 10.187 | dB | ss_cold | 10.187 | 10.852 | met |
| gain at the centre, centre set to 1.8 GHz | at least 10 | 25.024 | dB | ss_hot | 25.024 | 28.224 | met |
| gain at the centre, centre set to 2.0 GHz | at least 10 | 25.651 | dB | ff_hot_rchigh | 25.651 | 29.577 | met |
| distance of the response's peak from 1.8 GHz | at most 40 | 2.8996 | MHz | ss_hot | 1.3513 | 2.8996 | met |
| distance of the response's peak from 2.0 GHz | at most 40 | 9.5085 | MHz | tt | 1.1479 | 9.5085 | met |
| rejection at 1.6 GHz, centre set to 1.8 GHz | at least 10 | 10.571 | dB | ff_cold | 10.571 | 12.144 | met |
| rejection at 2.0 GHz, centre set to 1.8 GHz | at least 10 | 10.545 | dB | ff_cold | 10.545 | 12.339 | met |
| rejection at 1.8 GHz, centre set to 2.0 GHz | at least 10 | 10.205 | dB | ss_cold | 10.205 | 11.57 | met |
| rejection at 2.2 GHz, centre set to 2.0 GHz | at least 10 | 10.803 | dB | ff_cold | 10.803 | 13.103 | met |
| noise figure at 1.8 GHz, from .noise, 100 ohm source at 290 K | at most 6 | 4.8674 | dB | ss_hot | 1.6538 | 4.8674 | met |
| noise figure at 2.0 GHz, from .noise, 100 ohm source at 290 K | at most 6 | 5.0502 | dB | ss_hot | 1.7373 | 5.0502 | met |
| Q code one above the trim, centre 1.8 GHz: decay of a kicked ringing, scaled to 40 ns (fails with no code above the trim) | at least 1 | 78.827 | dB | tt | 78.827 | 111.86 | met |
| Q code one above the trim, centre 2.0 GHz: decay of a kicked ringing, scaled to 40 ns (fails with no code above the trim) | at least 1 | 56.277 | dB | ss_hot | 56.277 | 100.66 | met |
| in-band gain less the gain from a 20 mV supply ripple at the centre to the differential output, worse band; every mismatch sample at every corner | at least 30 | 55.749 | dB | ss_cold sample 6 | 55.749 | 77.35 | met |
| from the powered-down state, enable edge to gain within 1 dB of its final value (final: 700 to 800 ns after the edge), worse band | at most 200 | 172.67 | ns | ss_hot | 59.751 | 172.67 | met |
| peak differential output 100 to 150 ns after the input tone stops: no self-oscillation, worse band | at most 1 | 2.4381e-06 | mV | ff_hot_rchigh | 9.44e-08 | 2.4381e-06 | met |
| self-biased bias started by enable from its held-dead state: \|transient gain - AC gain at the same codes\|, worse band | at most 1 | 0.022303 | dB | tt | 0.010674 | 0.022303 | met |
| self-biased bias started by a supply ramp from 0 V with enable tied high: \|transient gain - AC gain at the same codes\|, 2.0 GHz band | at most 1 | 0.12414 | dB | tt | 0.0081268 | 0.12414 | met |
| supply current powered down, at 85 C, worse of all code pins low and high | at most 2 | 1.3193 | uA | ff_cold temp=85 | 0.021214 | 1.3193 | met |
| supply current at the trimmed codes, centre 1.8 GHz, typical | at most 15 | 9.7802 | mA | tt | 9.7802 | 9.7802 | met |
| supply current at the trimmed codes, centre 2.0 GHz, typical | at most 15 | 9.6554 | mA | tt | 9.6554 | 9.6554 | met |
| model's gain at the centre against the transistors' at the same corner and codes, worse band | at most 1 | 0.082233 | dB | ss_hot | 0.0036153 | 0.082233 | met |
| worst S11 over 1.8 to 2.0 GHz, codes trimmed for 1.8 GHz | at most -10 | -14.255 | dB | ff_hot_rchigh | -20.827 | -14.255 | met (stretch) |
| worst S11 over 1.8 to 2.0 GHz, codes trimmed for 2.0 GHz | at most -10 | -10.359 | dB | ff_hot_rchigh | -12.765 | -10.359 | met (stretch) |
| input third-order intercept, two tones 10 MHz apart about the centre, worse band | at least -15 | -30.57 | dBm | tt | -30.57 | -30.57 | missed (stretch) |
| AC rejection less the selectivity from the spectrum 300 to 400 ns after the enable edge, at the same codes, largest over bands and sides | at most 0.2 | 0.026614 | dB | tt | 0.004021 | 0.026614 | met |
| 1.8 GHz less the peak of tune word 31 (the bottom of the reach), at the trimmed q | at least 10 | 52.998 | MHz | ff_cold | 52.998 | 267.23 | met |
| the peak of tune word 0 (the top of the reach) less 2.0 GHz, at the trimmed q | at least 10 | 110.65 | MHz | ss_hot | 110.65 | 344.78 | met |
| distance of the response's peak from the centre, trim pointed at 1.85, 1.90 and 1.95 GHz, worst of the three | at most 20 | 10.977 | MHz | ff_hot_rchigh | 5.3206 | 10.977 | met |
| rejection at both 200 MHz offsets, trim pointed at 1.85, 1.90 and 1.95 GHz, worst side of the three | at least 10 | 10.31 | dB | ff_hot_rchigh | 10.31 | 11.319 | met |
| codes trimmed at 27 C, at the corner's temperature: rejection at both 200 MHz offsets, worse band and side | at least 10 | 10.311 | dB | ss_cold | 10.311 | 12.902 | met |
| codes trimmed at 27 C, at the corner's temperature: distance of the peak from the centre, worse band | at most 40 | 22.361 | MHz | ff_hot_rchigh | 2.8996 | 22.361 | met |
| codes trimmed at 27 C, at the corner's temperature: the next Q code's ring decays, dB per 40 ns, worse band | at least 1 | 48.557 | dB | ff_cold | 48.557 | 67.832 | met |

The trimmed codes (tune word/Q code) and the worse rejection at the two 200 MHz offsets, each
trim at the corner's own temperature, and the hold rows (codes trimmed at 27 C, judged at the
corner's temperature):

| corner | 1.8 GHz | 2.0 GHz | channels (1.85, 1.90, 1.95 GHz), worst | hold, worse band |
|---|---|---|---|---|
| tt | 19/6, 12.14 dB | 9/5, 10.88 dB | q 5, 10.34 dB, 8.6 MHz | 10.88 dB |
| ss_cold | 14/7, 10.63 dB | 5/6, 10.20 dB | q 7, 11.32 dB, 7.7 MHz | 10.31 dB |
| ss_hot | 13/7, 10.60 dB | 4/6, 11.57 dB | q 6 to 7, 10.53 dB, 5.7 MHz | 10.60 dB |
| ff_cold | 27/2, 10.54 dB | 14/2, 10.41 dB | q 2, 10.34 dB, 5.3 MHz | 12.90 dB |
| ff_hot_rchigh | 13/10, 10.97 dB | 4/8, 10.37 dB | q 9, 10.31 dB, 11.0 MHz | 10.57 dB |

The trimmed Q code is at most 10 at every corner and at the seven crossings below, so codes
above the trim are left for temperature and stability. The pair's reference at 27 C
(tb_bias on the drawn bias) is 63.2 uA at tt, 65.9 uA at ss with high resistors, 68.6 uA at
ff with low resistors and 35.9 uA at ff_hot_rchigh's process, resistors and supply; over
-40 to 85 C it goes x0.51 and x1.86 at tt.

The drawn blocks' own configurations ended SIGNOFF PASS in the same run (DRC clean in the
kit's KLayout deck and Magic's full rules, LVS match, their own rows met, the core's planted
layout fault caught by LVS, the bias's steep-part fault caught on its own row and on the hold
row, the vb mirror fault on the noise figure).

What CI cost: 972 s of wall time, the simulation runs' sum 53.4 CPU-minutes over 174 runs, the
longest run 2.7 minutes (iip3 at tt), 56.4 CPU-minutes in all (55.0 user, 1.4 system). The
record of earlier runs is `doc/ci_history.md`.

### At the crossings

`make crossings` on the same design (every block extracted, outside CI; `doc/crossings.md`)
runs the block benches and the band, channel, wake-up and hold benches at seven crossings of
the ranges. Every band, channel and wake-up row holds there: the worst rejection is 10.21 dB
(2.0 GHz, ss_cold), the wake-up at most 170 ns, the supply current at most 14.0 mA (ss with
low resistors at 85 C).

| crossing | 1.8 GHz | 2.0 GHz | channels' q | hold, worse band | wake-up |
|---|---|---|---|---|---|
| ss_cold (ss, 1.7 V, -40 C, R and C high) | 14/7, 10.63 dB | 5/6, 10.20 dB | 7 | 10.31 dB | 122 ns |
| ss_cold_rclow (ss, 1.7 V, -40 C, R and C low) | 27/2, 10.28 dB | 14/2, 10.25 dB | 2 to 3 | 12.00 dB | 96 ns |
| ss_rclow (ss, 1.7 V, 85 C, R and C low) | 26/4, 11.66 dB | 13/3, 10.42 dB | 4 | **9.18 dB** | 116 ns |
| ff_hot_lv (ff, 1.7 V, 85 C, R and C low) | 26/5, 11.12 dB | 13/4, 10.22 dB | 5 | **9.18 dB** | 137 ns |
| ff_hot_nom (ff, 1.8 V, 85 C, nominal R and C) | 19/7, 11.99 dB | 8/6, 12.82 dB | 6 to 7 | **9.72 dB** | 161 ns |
| ff_rchigh (ff, 1.9 V, -40 C, R and C high) | 14/7, 11.17 dB | 5/6, 10.83 dB | 6 to 7 | 12.74 dB | 81 ns |
| ff_hot_rchigh (ff, 1.7 V, 85 C, R and C high) | 13/10, 10.97 dB | 4/8, 10.37 dB | 9 | 10.57 dB | 170 ns |

The hold row is missed at the three hot crossings with low or nominal resistors: the pair's
reference keeps a flat share from the loop that follows the resistor (design review R56); there,
trim at the die's temperature. The stretch row S11 at 2.0 GHz is -9.53 dB at ff_hot_nom. Both
are listed in `signoff/pending`.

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
