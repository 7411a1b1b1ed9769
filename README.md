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
codes from -40 to 85 C, and it comes from a resistor-free core, so it does not follow the poly
resistor's corner. A Python model (`model/`) takes its parameters from block runs at each
corner and agrees with the whole macro on gain at the centre.

Only `SIGNOFF PASS` from `signoff`, the machine's sign-off command, is signed off;
`SIGNOFF OPEN` means that everything that failed is listed in `signoff/pending`, which CI
prints.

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
| `sqn_bias` | 10,042 um2 | `signoff/bias.toml` | the pair's reference at tt, 27 C, 59 to 80 uA | 69.8 uA |
| `sqn_buffer` | 1,532 um2 | `signoff/buffer.toml` | gain into 300 fF at 1.9 GHz, at least -2.3 dB | -1.90 dB |

![sqn_core](doc/sqn_core.png)

![sqn_lna](doc/sqn_lna.png) ![sqn_bias](doc/sqn_bias.png)

![sqn_buffer](doc/sqn_buffer.png)

## Results

Every figure comes from signoff runs of the whole macro with every block extracted from its
layout (C only, the parallel fingers merged, couplings under 0.05 fF to ground), the wiring
resistance that the extraction leaves out held in the parent as marked estimates, and the
lumped coils. The row table of the last complete clean-clone CI (329384e, four corners, the
pair's reference fed from the loop) and what runs have cost are in `doc/ci_history.md` and
`doc/datasheet.md`; the datasheet has not been remade on the resistor-free reference.

The band benches of the clean-clone CI of fd24906 (the resistor-free reference, five corners),
each trim at the corner's own temperature: tune word/Q code, gain, worse rejection at the two
200 MHz offsets, noise figure, and the next Q code's decay per 40 ns.

| corner | 1.8 GHz | 2.0 GHz |
|---|---|---|
| tt | 19/5: 26.45 dB, 10.67 dB, NF 3.12 dB, 100.6 dB | 9/5: 29.71 dB, 11.79 dB, NF 3.28 dB, 57.3 dB |
| ss_cold | 14/5: 25.95 dB, 11.03 dB, NF 2.65 dB, 95.9 dB | 5/5: 29.42 dB, 12.70 dB, NF 2.83 dB, 52.6 dB |
| ss_hot | 13/7: 27.61 dB, 12.88 dB, NF 4.89 dB, 48.6 dB | 4/6: 30.79 dB, 14.73 dB, NF 5.08 dB, 13.8 dB |
| ff_cold | 27/3: 29.15 dB, 11.38 dB, NF 1.65 dB, 101.6 dB | 14/3: 30.79 dB, 11.50 dB, NF 1.74 dB, 89.1 dB |
| ff_hot_rchigh | 13/11: 25.48 dB, 11.13 dB, NF 4.70 dB, 94.7 dB | 4/9: 26.38 dB, 11.00 dB, NF 4.88 dB, 84.8 dB |

The supply current at the tt trims is 9.73 mA (1.8 GHz). The main function's selectivity in a
transient from power-down is 10.65 dB at tt and at least 10.65 dB at every corner. Two misses
were seen in that run and are listed in `signoff/pending`: the project's row
function_wake_short at ss_cold (0.42 dB against 0.2 dB; the resistor-free core settles slowly
after enable) and the stretch row S11 at 2.0 GHz at ss_cold (-9.98 dB).

At the seven crossings of the ranges (`make crossings` on fd24906, band benches only) every
band row holds: the trimmed Q code is at most 11, the worst rejection 10.43 dB (2.0 GHz, ff
with nominal passives at 85 C), the band ends at least 55 MHz inside the reach.

| crossing | 1.8 GHz | 2.0 GHz |
|---|---|---|
| ss_cold_rclow (ss, 1.7 V, -40 C, R and C low) | 27/2, 11.03 dB | 14/2, 11.28 dB |
| ss_rclow (ss, 1.7 V, 85 C, R and C low) | 26/4, 12.57 dB | 13/3, 11.15 dB |
| ff_hot_lv (ff, 1.7 V, 85 C, R and C low) | 26/6, 11.91 dB | 13/5, 11.49 dB |
| ff_rchigh (ff, 1.9 V, -40 C, R and C high) | 14/8, 11.00 dB | 5/7, 10.82 dB |
| ff_hot_rchigh (ff, 1.7 V, 85 C, R and C high) | 13/11, 11.13 dB | 4/9, 11.00 dB |
| ff_hot_nom (ff, 1.8 V, 85 C, nominal R and C) | 19/8, 12.10 dB | 8/6, 10.43 dB |
| ss_cold (ss, 1.7 V, -40 C, R and C high) | 14/5, 11.03 dB | 5/5, 12.70 dB |

The pair's reference at 27 C stays within +17 % and -11 % of its nominal-resistor value over
the resistor's corners at tt, ss and ff (`doc/design.md`, the pair's reference).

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
  hold at the seven crossings of the ranges; writes `doc/crossings.md` (about an hour on 8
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
- `doc/ci_history.md`: what earlier clean-clone CI runs cost and how their figures moved.
