# Susqen

Susqen is a hard macro on SKY130: a differential bandpass front end for a multi-band
receiver, tunable from 1.8 to 2.0 GHz. Its main figure is selectivity: at least 10 dB of
rejection 200 MHz either side of the centre, with gain to spare. An on-chip tank has a Q of
only 5 to 13, so a cross-coupled NMOS pair on a binary current DAC cancels part of the tank's
loss (the Q-enhanced LC technique; Christensen, *Low Power RF Filtering for CMOS
Transceivers*, ch. 5 and 6) and lifts the loaded Q to about 16 to 25. The tuning code and the
Q code are pins, trimmed by a bench sweep at each corner and band. One 1.8 V supply (1.7 to
1.9 V), -40 to 85 C, a power-down pin with a defined wake-up.

This is the first cut: every analog block as hand-written transistors, designed at the typical
corner, the trim, and a bench for every row of the specification. CI already runs every row at
the four corners and the supply row over mismatch, on the schematic; the crossings, the drawn
core, the model and the datasheet come next (`signoff/pending` lists what is open).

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
| `spice/sqn_core.spice` | bank + pair + the tank nodes' estimated loads: the core to be drawn |
| `spice/sqn_bias.spice` | constant-gm self-biased mirror, power-down switches, start-up kick |
| `spice/sqn_buffer.spice` | NMOS source followers with switched sinks |
| `spice/sqn_coil.spice` | lumped coil: ideal L with the kit's res_generic_m5, Q = 8 at 1.9 GHz |
| `spice/susqen.spice` | the macro: blocks, six coils, DC blocks, estimated wire loads |
| `benches/*.sp` | one plain ngspice deck per bench of the specification's rows |
| `benches/lib/trim.sp` | the trim, included by every bench that needs codes |
| `measure/sqnmeas.py` | the transient measurements (envelope, wake-up, decay, spectrum, IIP3) |

## Results

### Against the plan's budgets, at typical

Figures from the schematic: the tt corner (1.8 V, 27 C; the pd row at 85 C) of the CI run
named below, each after the bench's own trim.

| quantity | plan at tt | bench at tt | note |
|---|---|---|---|
| trimmed codes (tune, q) | | 1.8 GHz: 5, 6; 2.0 GHz: 2, 5 | `band_*` |
| gain at centre | 30 to 36 dB | 30.15 dB (1.8 GHz), 30.74 dB (2.0 GHz) | `band_*` |
| rejection at -200 / +200 MHz | >= 10 dB (trim lands 10 to 11.5) | 12.68 / 11.87 dB, 11.31 / 12.64 dB | `band_*` |
| NF | 2.5 dB | 2.74 dB, 2.87 dB | over the plan: the 12 nH gate coils alone give 1.44 dB (`docs/failures.md`, 20) |
| next Q code's decay | must not oscillate | 81.3 dB, 81.1 dB per 40 ns | `band_*` |
| wake-up | <= 150 ns | 88.3 ns (1.8 GHz), 88.5 ns (2.0 GHz) | `wakeup` |
| start-up by enable, \|tran - AC\| | <= 1 dB | 0.044 dB | `wakeup` |
| start-up by a supply ramp, \|tran - AC\| | <= 1 dB | 0.048 dB | `startup` |
| power-down current, 85 C | <= 1 uA (at 1.9 V) | 0.12 uA (1.8 V) | `pd` |
| supply current | 12 mA | 9.81 mA, 9.72 mA | under the plan: buffer 3.7 mA (plan 4), pair ~0.6 mA at q = 5 to 6, bias 0.36 mA |
| supply ripple | >= 40 dB | >= 65.4 dB over 20 mismatch samples | `supply` |
| selectivity, from power-down, three -60 dBm tones | >= 10 dB | 11.27 dB (2.0 GHz band, low side); AC at the same codes 11.31 dB | `function` |
| IIP3 (stretch) | about -35 dBm | -31.6 dBm | `iip3`, misses the -15 dBm stretch row |

### Every row at every corner

From the schematic: `.ci/run` on a clean clone of commit 9133bb2 (`signoff run
signoff/susqen.toml`: tt, ss_cold, ss_hot, ff_cold; the supply row over 20 mismatch samples at
each; the pd row at 85 C), copied from `build/signoff/susqen/spec/table.md`. Verdict SIGNOFF
OPEN: the model's row waits for the model; the two stretch rows missed are in `signoff/pending`.
The last row is the project's own (`signoff/susqen.toml`). CI took 937 s on 8 cores.

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| whole macro in transient at the trimmed codes: wanted tone over blockers at 200 MHz offsets, worse band and side (typical alone) | at least 10 | 11.271 | dB | tt | 11.271 | 11.271 | met on the schematic |
| whole macro in transient at the trimmed codes: wanted tone over blockers at 200 MHz offsets, worse band and side | at least 10 | 10.442 | dB | ss_hot | 10.442 | 11.607 | met on the schematic |
| gain at the centre, centre set to 1.8 GHz | at least 10 | 26.915 | dB | ss_hot | 26.915 | 33.092 | met on the schematic |
| gain at the centre, centre set to 2.0 GHz | at least 10 | 30.247 | dB | ss_hot | 30.247 | 33.287 | met on the schematic |
| distance of the response's peak from 1.8 GHz | at most 40 | 31.27 | MHz | ff_cold | 11.857 | 31.27 | met on the schematic |
| distance of the response's peak from 2.0 GHz | at most 40 | 36.706 | MHz | ss_hot | 1.339 | 36.706 | met on the schematic |
| rejection at 1.6 GHz, centre set to 1.8 GHz | at least 10 | 11.042 | dB | ss_hot | 11.042 | 14.544 | met on the schematic |
| rejection at 2.0 GHz, centre set to 1.8 GHz | at least 10 | 10.414 | dB | ss_hot | 10.414 | 11.867 | met on the schematic |
| rejection at 1.8 GHz, centre set to 2.0 GHz | at least 10 | 10.793 | dB | ss_cold | 10.793 | 13.366 | met on the schematic |
| rejection at 2.2 GHz, centre set to 2.0 GHz | at least 10 | 11.847 | dB | ss_hot | 11.847 | 15.073 | met on the schematic |
| noise figure at 1.8 GHz, from .noise, 100 ohm source at 290 K | at most 6 | 4.143 | dB | ss_hot | 1.5222 | 4.143 | met on the schematic |
| noise figure at 2.0 GHz, from .noise, 100 ohm source at 290 K | at most 6 | 4.3326 | dB | ss_hot | 1.5952 | 4.3326 | met on the schematic |
| Q code one above the trim, centre 1.8 GHz: decay of a kicked ringing, scaled to 40 ns (fails with no code above the trim) | at least 1 | 40.916 | dB | ff_cold | 40.916 | 108.7 | met on the schematic |
| Q code one above the trim, centre 2.0 GHz: decay of a kicked ringing, scaled to 40 ns (fails with no code above the trim) | at least 1 | 33.901 | dB | ss_hot | 33.901 | 81.141 | met on the schematic |
| in-band gain less the gain from a 20 mV supply ripple at the centre to the differential output, worse band; every mismatch sample at every corner | at least 30 | 60.734 | dB | ss_cold sample 11 | 60.734 | 92.297 | met on the schematic |
| from the powered-down state, enable edge to gain within 1 dB of its final value (final: 700 to 800 ns after the edge), worse band | at most 200 | 129 | ns | ss_hot | 57 | 129 | met on the schematic |
| peak differential output 100 to 150 ns after the input tone stops: no self-oscillation, worse band | at most 1 | 1.9433e-06 | mV | ss_hot | 8.5e-08 | 1.9433e-06 | met on the schematic |
| self-biased bias started by enable from its held-dead state: \|transient gain - AC gain at the same codes\|, worse band | at most 1 | 0.34832 | dB | ss_cold | 0.044322 | 0.34832 | met on the schematic |
| self-biased bias started by a supply ramp from 0 V with enable tied high: \|transient gain - AC gain at the same codes\|, 2.0 GHz band | at most 1 | 0.42585 | dB | ss_cold | 0.048413 | 0.42585 | met on the schematic |
| supply current powered down, at 85 C, worse of all code pins low and high | at most 2 | 0.97978 | uA | ff_cold temp=85 | 0.016534 | 0.97978 | met on the schematic |
| supply current at the trimmed codes, centre 1.8 GHz, typical | at most 15 | 9.8139 | mA | tt | 9.8139 | 9.8139 | met on the schematic |
| supply current at the trimmed codes, centre 2.0 GHz, typical | at most 15 | 9.7179 | mA | tt | 9.7179 | 9.7179 | met on the schematic |
| model's gain at the centre against the transistors' at the same corner and codes, worse band | at most 1 |  | dB |  |  |  | not measured |
| worst S11 over 1.8 to 2.0 GHz, codes trimmed for 1.8 GHz | at most -10 | -12.079 | dB | ff_cold | -17.02 | -12.079 | met on the schematic (stretch) |
| worst S11 over 1.8 to 2.0 GHz, codes trimmed for 2.0 GHz | at most -10 | -9.7972 | dB | ff_cold | -11.896 | -9.7972 | missed on the schematic (stretch) |
| input third-order intercept, two tones 10 MHz apart about the centre, worse band | at least -15 | -31.607 | dBm | tt | -31.607 | -31.607 | missed on the schematic (stretch) |
| AC rejection less the selectivity from the spectrum 300 to 400 ns after the enable edge, at the same codes, largest over bands and sides | at most 0.2 | 0.10524 | dB | ss_cold | 0.013725 | 0.10524 | met on the schematic |

## Using it

Two commands on a fresh machine, from the project's root:

- `make sim`: the main job, the 2.0 GHz band bench at typical (`signoff sim
  signoff/susqen.toml band_2g0 --corner tt`): it trims the codes and prints gain, peak error,
  rejection at both offsets, S11, NF, supply current and the next Q code's decay.
- `make test`: what `.ci/run` calls: the measurement tests (pytest), then `signoff run
  signoff/susqen.toml` on the whole configuration, then the list of what is still open.

This project needs these tools on the machine: `ngspice`, the SKY130 kit under `$PDK_ROOT`,
Python 3 with numpy and pytest (`.ci/run` installs them in `build/venv`), and `signoff`, the
machine's sign-off command. `signoff` judges every row of the specification at every corner
and the planted fault; the last line it prints is its verdict. Only SIGNOFF PASS is signed
off; SIGNOFF OPEN means that everything that failed is listed in `signoff/pending`, which CI
prints.

Block benches for design work are in `benches/blocks/` (`make blocks`, typical corner).

## Documents

- `docs/review.md`: the review table, findings R1 to R15 of the plan's design review, each
  with the test, bench figure or run that shows it handled, or the stage that will.
- `doc/design_review.rst`: cases of a second reading of the plan.
- `docs/failures.md`: each design failure met on the way, its cause and fix.
