# Susqen

Susqen is a hard macro on SKY130: a differential bandpass front end for a multi-band
receiver, tunable from 1.8 to 2.0 GHz. Its main figure is selectivity: at least 10 dB of
rejection 200 MHz either side of the centre, with gain to spare. An on-chip tank has a Q of
only 5 to 13, so a cross-coupled NMOS pair on a binary current DAC cancels part of the tank's
loss (the Q-enhanced LC technique; Christensen, *Low Power RF Filtering for CMOS
Transceivers*, ch. 5 and 6) and lifts the loaded Q to about 16 to 25. The tuning code and the
Q code are pins, trimmed by a bench sweep at each corner and band. One 1.8 V supply (1.7 to
1.9 V), -40 to 85 C, a power-down pin with a defined wake-up.

Every analog block is hand-written transistors; the core (the capacitor bank and the pair with
its DAC, `sqn_core`) is drawn by a short Magic script, passes the kit's DRC and an LVS match,
and every row of the specification is judged with that core extracted (its parallel fingers
merged into one device each for simulation, and its straps' resistance, which the extraction
leaves out, held in the parent as a marked estimate). CI runs every row at
the four corners and the supply row over mismatch; the crossings of the ranges were run once
outside CI (`doc/crossings.md`). A Python model of gain, tuning, Q, noise and supply coupling
(`model/`) takes its parameters from block runs at each corner and agrees with the whole
macro within 0.03 dB on gain at the centre; it gives the tuning table, the Q code against
temperature and the safety table. The datasheet is `doc/datasheet.md`; `signoff/pending`
lists what is open.

## Block diagram

```
            C_B     Lg              tp / tn                                  300 fF each
 in_p ──────┤├────⌇⌇⌇──┐   ┌──────────┐   ┌──── sqn_core ─────────┐   ┌──────────┐
                       ├───┤ sqn_lna  ├───┤ sqn_capbank  3-bit MIM │───┤sqn_buffer├── out_p
 in_n ──────┤├────⌇⌇⌇──┘   │ 2 x casc.│   │ sqn_negres   15 unit  │   │ 2 x NMOS ├── out_n
 (100 ohm differential)    └────┬─────┘   │   pairs, 4-bit DAC    │   │ follower │
                           Ls ⌇⌇⌇ to vss  └───────────────────────┘   └──────────┘
                                 2 x 2.2 nH tank coils from vdd to tp / tn
              ▲ vb, vcas                 ▲ vbn       ▲ tune2..0, q3..0        ▲ vbuf
              └──────────────── sqn_bias (constant-gm, power-down, kick) ◄── en
```

Pins of `susqen`: `in_p in_n out_p out_n en tune2 tune1 tune0 q3 q2 q1 q0 vdd vss`. A higher
tune code lowers the frequency; the pair's gm rises in proportion to the q code.

| file | block |
|---|---|
| `spice/sqn_lna.spice` | two inductively degenerated NMOS cascodes, 3 mA a side, replica-biased |
| `spice/sqn_capbank.spice` | fixed MIMs as anti-parallel halves, 3 binary MIM-switch-MIM units |
| `spice/sqn_negres.spice` | cross-coupled pair in binary sections 1:2:4:8 on their own tail units |
| `spice/sqn_core.spice` | bank + pair: the drawn core (its loads come from the extraction) |
| `spice/sqn_bias.spice` | constant-gm self-biased mirror, power-down switches, start-up kick |
| `spice/sqn_buffer.spice` | NMOS source followers with switched sinks |
| `spice/sqn_coil.spice` | lumped coil: ideal L with the kit's res_generic_m5, Q = 8 at 1.9 GHz |
| `spice/susqen.spice` | the macro: blocks, six coils, DC blocks, estimated wire loads, the core's strap resistance (`sqn_straps`, estimated) |
| `benches/*.sp` | one plain ngspice deck per bench of the specification's rows |
| `benches/lib/trim.sp` | the trim, included by every bench that needs codes |
| `measure/sqnmeas.py` | the transient measurements (envelope, wake-up, decay, spectrum, IIP3) |
| `layout/sqn_core.tcl` | the drawn core: places the two parts, bridges the tank straps, labels the ports |
| `layout/part_capbank.tcl` | the bank's layout: fixed MIM rows as anti-parallel halves, seven units in the column 2 1 2 0 2 1 2 |
| `layout/part_negres.tcl` | the pair's layout: common-centroid pair and tail rows with dummies, the code gates |
| `layout/merge_fingers.py` | the core's extraction with each transistor's parallel fingers written as one device (`make extracted`), which every bench simulates |
| `benches/ladder.sp` | the whole macro's code-to-peak table (`make ladder`), from which the ladder is placed |
| `benches/blocks/tb_*.sp` | one bench a block, at the corner given on the command line (`make blocks CORNER=...`) |
| `benches/blocks/tb_iip3_blocks.sp` | each block's IIP3 referred to the input and their cascade, beside the whole macro's (`make iip3-blocks`) |
| `benches/core/balance.sp` | the drawn core's tank-node capacitances to ground (`signoff/core.toml`) |
| `signoff/crossings.toml` | the crossing corners and the block benches, for `make crossings` and `make blocks` |
| `model/susqen_model.py` | the model: the front end's equations (LNA Norton source, tank admittance, buffer), its trim, loop gain, NF, supply coupling, S11 |
| `model/blockruns.py` | the model's block runs: each block alone in ngspice at the corner, through signoff's netlists |
| `model/bench.py` | the model's command bench `model`: block runs, the model's trim, the whole macro at the model's codes, `gain_err_db` |
| `model/tables.py` | the tuning table, the Q code against temperature and the safety table (`make tables`) |
| `benches/safety.sp`, `scripts/safety.py` | the safety table spot-checked by transients of the whole macro at ff_cold (`make safety`) |
| `scripts/datasheet.py`, `doc/datasheet.in.md` | the datasheet and its plots (`make datasheet`) |
| `scripts/run_times.py` | every simulation run's time from signoff's run folders, their sum and the longest (printed by `.ci/run`) |

The drawn core (`make layout`, then `make layout-png` for the picture; 21,784 um2):

![sqn_core](doc/sqn_core.png)

## Results

Every figure below comes from signoff runs with the drawn core **extracted** from its layout
(`layout/sqn_core.tcl`, C only) and the LNA, bias and buffer as **schematics** (signoff's
status column says "on the schematic" for that reason); the coils are the lumped `sqn_coil`.

### The ladder, placed on the extracted core

The first cut's ladder (unit MIM 10.8 um, fixed MIMs 10.6 um, 70 um bank switch) was placed on
the schematic's estimates; drawn and extracted, its code 0 peaked at 1924 MHz at ss_hot, 76 MHz
under 2.0 GHz (`make ladder`; `doc/failures.md`, 22). The ladder was placed again from the
extracted core's code-to-peak table at the four corners: unit MIM 13.1 um, four fixed MIMs of
8.7 um, bank switch 95.2 um (the largest unit's Q at 2 GHz: 57 at tt, 49 to 91 at the
crossings, `tb_core`). Codes (tune/q) and peak errors after the trim:

| band, corner | first cut (schematic, CI of 545e56c) | now (extracted core, run below) |
|---|---|---|
| 1.8 GHz, tt | 5/6, 11.9 MHz | 4/6, 18.8 MHz |
| 1.8 GHz, ss_cold | 3/6, 28.9 MHz | 3/5, 12.1 MHz |
| 1.8 GHz, ss_hot | 3/10, 12.9 MHz | 3/11, 7.0 MHz |
| 1.8 GHz, ff_cold | 7/3, 31.3 MHz (out of reach) | 6/2, 8.4 MHz |
| 2.0 GHz, tt | 2/5, 1.3 MHz | 2/5, 2.5 MHz |
| 2.0 GHz, ss_cold | 1/6, 29.2 MHz | 1/5, 16.2 MHz |
| 2.0 GHz, ss_hot | 0/10, 36.7 MHz | 1/9, 1.1 MHz |
| 2.0 GHz, ff_cold | 4/2, 4.9 MHz | 3/2, 15.4 MHz |

Band ends inside the reach (project rows reach_1g8, reach_2g0): at least 67.5 MHz (1.8 GHz,
ff_cold) and 129.7 MHz (2.0 GHz, ss_hot). The widest step between neighbouring codes whose span
overlaps 1.8 to 2.0 GHz (`ladder` bench, at the 2.0 GHz trim's q, run before the input match
was re-centred): 112 MHz at tt, 111 MHz at
ss_cold, 131 MHz at ss_hot (code 0 to 1, 2130 to 1999 MHz, which touches the band only at its
top edge; 110 MHz inside it), 84 MHz at ff_cold. A centre elsewhere in the band is met within
half the step around it: up to 42 MHz at ff_cold and 55 to 66 MHz at the other corners. The
bound for any 3-bit ladder that keeps both band ends 10 MHz inside the reach at every corner is
about 43 MHz (half of an 86 MHz top step at ss_hot); this ladder is wider: it gives up that
bound between the corners for centres that land within 19 MHz at the four corners, where the
rows are judged (`doc/failures.md`, 22, gives the search).

### Every row at every corner

`.ci/run` on a clean clone of commit 7f67427 (`signoff run signoff/susqen.toml` with the
extracted core: tt, ss_cold, ss_hot, ff_cold; the supply row over 20 mismatch samples at
each; the pd row at 85 C; the model's row from its command bench; CI took 1478 s on 8 cores,
with an empty HOME), copied from `build/signoff/susqen/spec/table.md` and given its margin at
the worst corner (worst less limit for a least, limit less worst for a most). Verdict SIGNOFF
PASS; the stretch row iip3 is missed and printed (`signoff/pending`). The last three rows are
the project's own (`signoff/susqen.toml`). `signoff run signoff/core.toml`: SIGNOFF PASS (DRC
clean in the kit's KLayout deck and Magic's full rules, LVS match, the tank nodes'
capacitances to ground 0.58 fF apart at worst, the planted layout fault caught). The
datasheet (`doc/datasheet.md`) gives every row at each corner.

| Row | Limit | Worst | Unit | Where | Least | Greatest | Margin | Status |
|---|---|---|---|---|---|---|---|---|
| whole macro in transient at the trimmed codes: wanted tone over blockers at 200 MHz offsets, worse band and side (typical alone) | at least 10 | 11.07 | dB | tt | 11.07 | 11.07 | 1.07 | met on the schematic |
| whole macro in transient at the trimmed codes: wanted tone over blockers at 200 MHz offsets, worse band and side | at least 10 | 10.394 | dB | ss_cold | 10.394 | 12.056 | 0.394 | met on the schematic |
| gain at the centre, centre set to 1.8 GHz | at least 10 | 26.743 | dB | ss_cold | 26.743 | 30.974 | 16.7 | met on the schematic |
| gain at the centre, centre set to 2.0 GHz | at least 10 | 28.417 | dB | ss_hot | 28.417 | 32.433 | 18.4 | met on the schematic |
| distance of the response's peak from 1.8 GHz | at most 40 | 18.784 | MHz | tt | 6.9598 | 18.784 | 21.2 | met on the schematic |
| distance of the response's peak from 2.0 GHz | at most 40 | 16.214 | MHz | ss_cold | 1.1048 | 16.214 | 23.8 | met on the schematic |
| rejection at 1.6 GHz, centre set to 1.8 GHz | at least 10 | 11.04 | dB | ss_cold | 11.04 | 12.482 | 1.04 | met on the schematic |
| rejection at 2.0 GHz, centre set to 1.8 GHz | at least 10 | 10.358 | dB | ss_cold | 10.358 | 12.467 | 0.358 | met on the schematic |
| rejection at 1.8 GHz, centre set to 2.0 GHz | at least 10 | 11.141 | dB | tt | 11.141 | 12.471 | 1.14 | met on the schematic |
| rejection at 2.2 GHz, centre set to 2.0 GHz | at least 10 | 12.017 | dB | ff_cold | 12.017 | 12.667 | 2.02 | met on the schematic |
| noise figure at 1.8 GHz, from .noise, 100 ohm source at 290 K | at most 6 | 4.2576 | dB | ss_hot | 1.5309 | 4.2576 | 1.74 | met on the schematic |
| noise figure at 2.0 GHz, from .noise, 100 ohm source at 290 K | at most 6 | 4.3835 | dB | ss_hot | 1.5959 | 4.3835 | 1.62 | met on the schematic |
| Q code one above the trim, centre 1.8 GHz: decay of a kicked ringing, scaled to 40 ns (fails with no code above the trim) | at least 1 | 78.029 | dB | ff_cold | 78.029 | 110.88 | 77 | met on the schematic |
| Q code one above the trim, centre 2.0 GHz: decay of a kicked ringing, scaled to 40 ns (fails with no code above the trim) | at least 1 | 64.242 | dB | ff_cold | 64.242 | 86.275 | 63.2 | met on the schematic |
| in-band gain less the gain from a 20 mV supply ripple at the centre to the differential output, worse band; every mismatch sample at every corner | at least 30 | 57.843 | dB | ss_hot sample 13 | 57.843 | 89.466 | 27.8 | met on the schematic |
| from the powered-down state, enable edge to gain within 1 dB of its final value (final: 700 to 800 ns after the edge), worse band | at most 200 | 132 | ns | ss_hot | 57.5 | 132 | 68 | met on the schematic |
| peak differential output 100 to 150 ns after the input tone stops: no self-oscillation, worse band | at most 1 | 1.884e-06 | mV | ss_hot | 7.79e-08 | 1.884e-06 | 1 | met on the schematic |
| self-biased bias started by enable from its held-dead state: \|transient gain - AC gain at the same codes\|, worse band | at most 1 | 0.098993 | dB | ff_cold | 0.082808 | 0.098993 | 0.901 | met on the schematic |
| self-biased bias started by a supply ramp from 0 V with enable tied high: \|transient gain - AC gain at the same codes\|, 2.0 GHz band | at most 1 | 0.12002 | dB | ff_cold | 0.064806 | 0.12002 | 0.88 | met on the schematic |
| supply current powered down, at 85 C, worse of all code pins low and high | at most 2 | 0.99166 | uA | ff_cold temp=85 | 0.016791 | 0.99166 | 1.01 | met on the schematic |
| supply current at the trimmed codes, centre 1.8 GHz, typical | at most 15 | 9.726 | mA | tt | 9.726 | 9.726 | 5.27 | met on the schematic |
| supply current at the trimmed codes, centre 2.0 GHz, typical | at most 15 | 9.63 | mA | tt | 9.63 | 9.63 | 5.37 | met on the schematic |
| model's gain at the centre against the transistors' at the same corner and codes, worse band | at most 1 | 0.026796 | dB | ss_hot | 0.0030406 | 0.026796 | 0.973 | met on the schematic |
| worst S11 over 1.8 to 2.0 GHz, codes trimmed for 1.8 GHz | at most -10 | -16.286 | dB | ss_hot | -17.74 | -16.286 | 6.29 | met on the schematic (stretch) |
| worst S11 over 1.8 to 2.0 GHz, codes trimmed for 2.0 GHz | at most -10 | -11.675 | dB | ff_cold | -13.095 | -11.675 | 1.68 | met on the schematic (stretch) |
| input third-order intercept, two tones 10 MHz apart about the centre, worse band | at least -15 | -31.087 | dBm | tt | -31.087 | -31.087 | -16.1 | missed on the schematic (stretch) |
| AC rejection less the selectivity from the spectrum 300 to 400 ns after the enable edge, at the same codes, largest over bands and sides | at most 0.2 | 0.050992 | dB | tt | 0.019755 | 0.050992 | 0.149 | met on the schematic |
| 1.8 GHz less the peak of tune code 7 (the bottom of the reach), at the trimmed q | at least 10 | 67.536 | MHz | ff_cold | 67.536 | 271.62 | 57.5 | met on the schematic |
| the peak of tune code 0 (the top of the reach) less 2.0 GHz, at the trimmed q | at least 10 | 129.72 | MHz | ss_hot | 129.72 | 361.35 | 120 | met on the schematic |

At the crossings of the ranges (slow and cold, fast and hot at 1.7 V, passives against
transistors) every binding row of the band and wake-up benches holds too; the table and the
block benches' figures are in `doc/crossings.md`.

### The model against the transistors

`model/susqen_model.py` is the front end as its equations (the thesis's ch. 2, 5 and 6): the
LNA as a Norton source (its Gm from the available source voltage, its output admittance, its
input's voltage and current per volt of source and of tank swing, its output noise), the tank
as the sum of the block-measured differential admittances (coil, LNA, the drawn core at each
of the 128 code pairs, the buffer with its 300 fF), the buffer's gain, each block's noise
current, and each block's common-mode and supply transfers. Its parameters come from block
runs that its command bench `model` makes at the same corner through the netlists that
signoff hands over (`model/blockruns.py`; the core extracted). The model runs the
specification's trim itself; the bench then runs the whole macro's AC at the model's codes
and prints `gain_err_db` (row model_gain, at most 1 dB).

From the CI run above (commit 7f67427, extracted core; the transistors' figures from the
band benches at their own trim, which picked the same codes at every corner):

| band, corner | model's codes (transistors' trim) | gain, model / transistors (dB) | error (dB) | NF, model / transistors (dB) | S11, model / transistors (dB) | loaded Q (model) | loop gain at q + 1 (model) | lowest oscillating q (model) | supply rejection, no mismatch (model, dB) |
|---|---|---|---|---|---|---|---|---|---|
| 1.8 GHz, tt | 4/6 (4/6) | 28.98 / 28.98 | 0.008 | 2.79 / 2.80 | -17.74 / -17.74 | 17.2 | 0.72 | 10 | 79 |
| 2.0 GHz, tt | 2/5 (2/5) | 29.93 / 29.92 | 0.015 | 2.89 / 2.90 | -11.89 / -11.88 | 18.0 | 0.72 | 9 | 77 |
| 1.8 GHz, ss_cold | 3/5 (3/5) | 26.75 / 26.74 | 0.006 | 2.28 / 2.28 | -17.05 / -17.05 | 14.3 | 0.57 | 11 | 94 |
| 2.0 GHz, ss_cold | 1/5 (1/5) | 29.21 / 29.20 | 0.006 | 2.41 / 2.41 | -11.84 / -11.83 | 19.9 | 0.70 | 9 | 93 |
| 1.8 GHz, ss_hot | 3/11 (3/11) | 27.17 / 27.14 | 0.026 | 4.25 / 4.26 | -16.28 / -16.29 | 15.5 | 0.76 | none | 93 |
| 2.0 GHz, ss_hot | 1/9 (1/9) | 28.44 / 28.42 | 0.027 | 4.38 / 4.38 | -13.10 / -13.09 | 18.1 | 0.78 | 13 | 92 |
| 1.8 GHz, ff_cold | 6/2 (6/2) | 30.98 / 30.97 | 0.003 | 1.53 / 1.53 | -17.34 / -17.35 | 17.3 | 0.57 | 6 | 92 |
| 2.0 GHz, ff_cold | 3/2 (3/2) | 32.43 / 32.43 | 0.001 | 1.59 / 1.60 | -11.67 / -11.67 | 20.3 | 0.67 | 5 | 89 |

The model's supply rejection comes from block runs without mismatch (the drawn core's own
asymmetry only); the specification's supply row is judged on the transistors over mismatch
samples (worst 58 dB) and the model does not stand in for it (`doc/design_review.rst`, R28).
The model's longer records (`make tables`, `make safety`) are in `doc/model_tables.md` and
`doc/safety_check.md`; one finding from them: a Q code trimmed at 85 C can oscillate at
-40 C, so the Q code must follow the die's temperature (R29; the datasheet's tables).

### Against the plan's budgets, at typical

| quantity | plan at tt | bench at tt (run above) | note |
|---|---|---|---|
| trimmed codes (tune, q) | | 1.8 GHz: 4, 6; 2.0 GHz: 2, 5 | `band_*` |
| gain at centre | 30 to 36 dB | 28.98 dB (1.8 GHz), 29.92 dB (2.0 GHz) | `band_*`; 0.5 to 0.7 dB went to the S11 re-centring (`doc/failures.md`, 32) |
| rejection at -200 / +200 MHz | >= 10 dB (trim lands 10 to 11.5) | 12.48 / 11.03 dB, 11.14 / 12.53 dB | the trim asks for 10.2 dB (`doc/failures.md`, 29) |
| NF | 2.5 dB | 2.80 dB, 2.90 dB | the gate coils alone gave 1.44 dB at 12 nH (`doc/failures.md`, 20) |
| next Q code's decay | must not oscillate | 83.1 dB, 83.2 dB per 40 ns | `band_*` |
| supply current | 12 mA | 9.73 mA, 9.63 mA | |
| power-down current, 85 C | <= 1 uA | 0.12 uA (tt), 0.99 uA (ff_cold) | `pd` |
| supply ripple | >= 40 dB | >= 57.8 dB over 80 mismatch samples | `supply` |
| selectivity from power-down | >= 10 dB | 11.07 dB | `function` |
| IIP3 (stretch) | about -35 dBm | -31.1 dBm | misses the -15 dBm stretch row; the pair limits (`tb_iip3_blocks`; three attempts in `doc/failures.md`, 33 to 35) |

## Using it

Two commands on a fresh machine, from the project's root:

- `make sim`: the main job, the 2.0 GHz band bench at typical (`signoff sim
  signoff/susqen.toml band_2g0 --corner tt`, after `make extracted`): it trims the codes and
  prints gain, peak error, rejection at both offsets, S11, NF, supply current, the band end's
  margin inside the reach and the next Q code's decay.
- `make test`: what `.ci/run` calls: the measurement tests (pytest), the drawn core's GDS
  (`make layout`) and its extraction with the fingers merged (`make extracted`: `signoff
  extract`, then `layout/merge_fingers.py`), `signoff run signoff/core.toml` (the core alone:
  DRC, LVS, extraction, the tank-balance row, the layout fault), `signoff run
  signoff/susqen.toml` (every row of the specification on the whole macro, the circuit
  faults), then the list of what is still open. `.ci/run` then prints every simulation run's
  time, the longest, their sum and the CPU time of all it ran.

Longer runs, outside CI, with their results recorded in the repository:

- `make crossings`: every block's bench, both band benches and the wake-up at the crossings
  of the ranges; writes `doc/crossings.md` (about half an hour on 8 cores).
- `make ladder`: the whole macro's code-to-peak table at the four corners, from which the
  ladder is placed (the MIM sides and the switch width are variables at the top of
  `layout/part_capbank.tcl` and lines of `spice/sqn_capbank.spice`).
- `make blocks CORNER=ss_cold`: each block's bench at any corner of `signoff/crossings.toml`.
- `make iip3-blocks CORNER=tt`: each block's IIP3 referred to the input, the cascade and the
  whole macro's, in one transient (about 13 minutes).
- `make layout-png`: the picture of the drawn core, `doc/sqn_core.png`.
- `make tables`: the model's block runs at tt, ss and ff from -40 to 85 C (about 10 minutes on
  8 cores), then `doc/model_tables.md`: the tuning table, the trimmed codes against
  temperature and the safety table.
- `make safety`: the safety table's oscillation codes at ff_cold checked by transients of the
  whole macro; writes `doc/safety_check.md`.
- `make datasheet`: `doc/datasheet.md` and its plots `doc/ds_*.png`, from the last sign-off
  run in `build/signoff/susqen` and the two records above (its own venv with matplotlib).

This project needs these tools on the machine: `ngspice`, Magic (the kit's device generators
draw the core), the SKY130 kit under `$PDK_ROOT`, Python 3 with numpy and pytest (`.ci/run`
installs them in `build/venv`), KLayout for the picture, and `signoff`, the machine's sign-off
command. `signoff` judges every row of the specification at every corner, the drawn core's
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
- `doc/failures.md`: each design failure met on the way, its cause and fix.
- `doc/crossings.md`: the crossings run, generated by `scripts/crossings_doc.py`.
- `doc/datasheet.md`: the datasheet (generated by `scripts/datasheet.py` from
  `doc/datasheet.in.md`).
- `doc/model_tables.md`: the model's tuning table, codes against temperature and safety table
  (generated by `model/tables.py`); `doc/safety_check.md`, its spot check on the transistors
  (generated by `scripts/safety.py`).
