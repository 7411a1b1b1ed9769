# Susqen: CI cost and earlier runs

The record of what earlier clean-clone CI runs cost and how their figures moved, kept out of
the README, which gives the last run only. Each figure names the commit whose clean clone ran.

## The five-corner CI

The clean-clone CI of fd24906 (the pair's reference first fed from the resistor-free core, the
fifth corner ff_hot_rchigh added) took 737 s of wall time and 43.8 CPU-minutes (the runs' sum
41.6 over 174 runs, the longest 2.0 minutes, wakeup at ff_hot_rchigh) and ended SIGNOFF FAIL:
the wake-up at ss_cold (296 ns), the spectrum after the wake-up at ss_cold (0.42 dB) and the
hold at ss_hot (9.85 dB) were missed (failure notes 59 and 62). The clean-clone CI of 8d9506c
took 972 s and 56.4 CPU-minutes (the runs' sum 53.4, the longest 2.7 minutes, iip3 at tt) and
ended SIGNOFF PASS on all five configurations; the README gives its figures. The clean-clone CI of
ba35d78 (the same design; documents, records and pending changed) gave the same row table to the
last digit in 1121 s and 66.3 CPU-minutes (the runs' sum 62.9, the longest 3.2 minutes, wakeup at
ss_hot), on a machine running other work beside it. The clean-clone CI of cf3e06b (a comment in
the bias netlist and documents changed) gave the same table again in 1112 s and 66.0 CPU-minutes
(the runs' sum 62.7, the longest 3.5 minutes, wakeup at ff_cold).

The clean-clone CI of e79d9c7 (the pair's reference with the larger resistor-free core, and the
supply bench's two mismatch rows) took 1429 s and 82.7 CPU-minutes (the runs' sum 78.0 over 174
runs, the longest 3.4 minutes, wakeup at ff_cold) and ended SIGNOFF PASS on all five
configurations; the README gives its figures. Its five wake-up transients took 195 to 205 s
each, where no run of 8d9506c took over 2.7 minutes; why the runs' sum rose by 25 CPU-minutes
was not traced. The clean-clone CI of 2bc385c (the design of 3140d68, the same row table)
took 122.9 CPU-minutes, every bench 1.3 to 2.2 times slower than on e79d9c7, on the same kind
of machine; that of 5a84d63 (comments changed) took 1858 s and 108.1 CPU-minutes (105.2 user,
2.9 system; the runs' sum 103.8, the longest 5.9 minutes) and ended SIGNOFF PASS on all five
configurations.

The clean-clone CI of 193a513 (the wake-up bench with its kicks to 200 ns, the core's kick
mended) took 1968 s and 114.9 CPU-minutes (111.8 user, 3.0 system; the runs' sum 110.8 over
174 runs, the longest 5.9 minutes, wakeup at tt) and ended SIGNOFF PASS on all five
configurations; the README gives its figures. Its five wake-up runs, each now with two more
transients of 200 ns for the kicks, took 330 to 352 s each.

## The CI of 329384e and before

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

## The drawn blocks against the schematics (CI of 329384e against that of 6c5a3b8)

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
