# Susqen's review table

One line per finding of the plan's design review (Susqen design review of the plan,
findings R1 to R15), naming what shows it handled now, or the stage that will. "Run" names
a `signoff sim` or `signoff run` of `signoff/susqen.toml`; figures are from the schematic.
A second reading of the plan found more cases; they are in `doc/design_review.rst`.

| id | finding, short | handled by | shown by |
|---|---|---|---|
| R1 | kick firing in power-down; one-shot kick dead on a supply ramp | `sqn_bias`: kick = en AND loop-current-low, sensed from a copy of the loop current, en in series; power-down opens the loop and pulls vb, vcas, vbn, vbuf to vss | `pd` bench: `pd_ua` and every bias node printed (row pd_current); `startup` bench (row startup_supply) |
| R2 | start-up rows passed with the pair dead | both start-up rows judge \|transient gain - AC gain at the same codes\| (`start_err_db`) | `wakeup` and `startup` benches, `measure/sqnmeas.py`; `tests/test_measure.py` (wake and gain on synthetic envelopes) |
| R3 | wake-up's final window next to the limit point | final = mean over t_en + 700 to 800 ns; start from the powered-down steady state | `wakeup` bench; `tests/test_measure.py::test_wake_*` (rising and overshooting envelopes, known 1 dB times) |
| R4 | bias settling budget; vbn overshoot while waking | `sqn_bias`: outputs to 1 % in <= 120 ns at tt (block bench), vbn's pull-down released last (~67 ns at tt), vbn charged from below by a settled current | `benches/blocks/tb_bias.sp`; `wakeup` bench (wake_ns, ring_mv) |
| R5 | bank switches knocked off when starting from all-zero nodes | wake-up and function start from the powered-down steady state (the transient's operating point with en low); each bank unit has an ON-state pull-down (ON settling 2.4 ns at tt) | `benches/blocks/tb_core.sp`; `wakeup`, `function` benches |
| R6 | one pair on a binary tail: gm ~ sqrt(code), code 2 oscillates at ff_cold | `sqn_negres`: 15 unit pairs in binary sections 1:2:4:8, each section on its own tail units: gm linear from code 0 | `benches/blocks/tb_core.sp` (0.59 mS a code at tt); `band_*` rows stable_* at every corner |
| R7 | one-sided MIM bottom plate turns supply ripple into signal | fixed MIMs as anti-parallel halves, switched units with bottom plates at the switch; bottom-plate estimates in `sqn_core` | `supply` bench, 20 mismatch samples a corner (row supply_ripple); the core's extracted-capacitance row comes with the drawn core (stage 2, pending `core-config`) |
| R8 | next-code figure a ratio of numerical noise | `measure/sqnmeas.py::decay_db`: burst sized for ~10 mV, fit where the envelope is >= 100x the pre-burst floor, scaled to 40 ns; -99 when no ring or q = 15 | `tests/test_measure.py::test_decay_*` (known rates, growth negative, no ring -99); `tests/test_decks.py::test_stable_code_decays_at_closed_form` |
| R9 | function bench passing or failing by phase and compression | tones at -60 dBm, steps <= T/100 (T/50 left 0.2 dB of trapezoidal warping, `docs/failures.md` 21), the AC rejection at the same codes printed beside selectivity (`sel_vs_ac_*_db`) and the project's row function_wake_short | `function` bench; `tests/test_measure.py::test_selectivity_*`; `tests/test_decks.py::test_function_bench_on_linear_standin_equals_ac` |
| R10 | decayed ring_mv and small pd_ua read as unit slips | both in `as_printed`; a planted oscillating code shows both figures catch a real oscillation | `signoff/susqen.toml`; `tests/test_decks.py::test_planted_oscillating_code_is_caught` |
| R11 | extraction never simulated with sqn_core as an included parent | stage 2: `sqn_core` becomes the listed cell with its layout key | pending `core-layout`, `core-config` |
| R12 | NF split and gain contradicted | LNA Lg 12 nH, Ls 0.7 nH, Gm ~ 42 mS; gain cut nowhere | `band_*` rows nf_*, gain_* |
| R13 | buffer's negative input conductance breaks the model's gain | stage 3: the model sums block-measured admittances, the buffer's with 300 fF | pending `model`; `benches/blocks/tb_buffer.sp` prints the buffer's input admittance |
| R14 | CI time of trims with re-parses | codes by `alter` of DC sources, upward q search, three-point rejection sweeps in the search, `.save` of the measured nodes only | `benches/lib/trim.sp`; CI wall time in the README |
| R15 | stage 2 too large for one session | the core is already in unit cells (`sqn_capunit`, `sqn_pairunit`, `sqn_tailunit`) with its placement order written in `sqn_negres` | `spice/sqn_capbank.spice`, `spice/sqn_negres.spice` |
