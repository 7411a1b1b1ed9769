Susqen design review
====================

One table for every finding on Susqen: the plan's review (R1 to R15, before any circuit
existed), a second reading of the plan (C1), the review of the first cut (R16 to R24) and
the model's stage with the stretch rows (R25 to R30), and the review of the drawn core and
the model (R31 to R41: the sign-off's cost, the wiring resistance, and the later stages'
faults), and the drawing of the LNA, bias and buffer (R42 on). Each row gives the failing case, its severity, the fix (or the reason for none) and the test or run
that covers it. "Run" names a ``signoff sim`` or ``signoff run`` of ``signoff/susqen.toml``
unless another configuration is named.

Severity: **high**, a row would fail, or pass while the circuit fails; **medium**, a figure
is measured wrongly or a margin is left to chance; **low**, the work or its record suffers,
not the circuit.

.. list-table::
   :header-rows: 1
   :widths: 5 8 30 30 27

   * - id
     - severity
     - failing case
     - fix
     - covered by
   * - R1
     - high
     - A start-up kick that injects while the loop is dead fires all through power-down
       (tens of uA, power-down current far over 2 uA); a one-shot kick on the ``en`` edge
       fires at vdd near 0 on a supply ramp and the loop stays dead.
     - ``sqn_bias``: kick = ``en`` AND loop-current-low, sensed from a copy of the loop
       current, ``en`` in series; power-down opens the loop with series switches and pulls
       vb, vcas, vbn, vbuf to their off rail.
     - ``pd`` bench (row pd_current, every bias node printed); ``startup`` bench (row
       startup_supply); ``tb_bias`` (the kick's gate in power-down, ``kick_gate_pd_mv``).
   * - R2
     - high
     - The start-up rows, held at gain >= 10 dB, pass on a partial start: with the pair's
       tail dead the plain tank still gives 12 to 17 dB.
     - Both start-up rows judge \|transient gain - AC gain at the same codes\|
       (``start_err_db``), which a dead pair misses by about 8 dB.
     - ``wakeup`` and ``startup`` benches; ``tests/test_measure.py`` (wake and gain on
       synthetic envelopes).
   * - R3
     - high
     - Wake-up's final window sat right after the limit point: a slow tail whose true 1 dB
       point is 255 ns read 198 ns.
     - Start from the powered-down steady state; tone from the edge to 800 ns after it; final
       = mean over 700 to 800 ns after the edge.
     - ``wakeup`` bench; ``tests/test_measure.py::test_wake_*`` (known 1 dB times).
   * - R4
     - high
     - Bias settling budgeted to 5 %, but the loaded Q multiplies a gm error by about 1.7:
       1 dB of gain allows 1 to 2 % on vbn; a vbn overshoot could cross into oscillation
       while waking.
     - Bias to 1 % in 120 ns; LNA gate R_b(C_B + Cgs) <= 15 ns; vbn charged from below and
       released last.
     - ``tb_bias`` (settle and release times, vbn overshoot); ``wakeup`` bench (wake_ns,
       ring_mv) at every corner and at the crossings (``doc/crossings.md``).
   * - R5
     - high
     - From all nodes at 0 V the tank's step to vdd couples through the series MIMs onto the
       ON switches' S/D and turns them off for 120 to 260 ns.
     - Wake-up and function start from the powered-down steady state; an ON-state pull-down
       per bank unit.
     - ``tb_core`` (``settle_ns_powerup_on``); ``wakeup``, ``function`` benches.
   * - R6
     - high
     - One pair on a binary tail: gm grows as the square root of the code, code 2
       oscillates at ff_cold.
     - ``sqn_negres``: 15 unit pairs in binary sections 1:2:4:8, each on its own tail units;
       gm linear from code 0.
     - ``tb_core`` (gm per code); rows stable_1g8, stable_2g0 at every corner.
   * - R7
     - high
     - A fixed MIM across the tank puts its whole bottom plate on one node and turns supply
       ripple (common mode on the tank) into signal; the schematic cannot show it.
     - Fixed MIMs as anti-parallel halves, bank units with bottom plates at the switch; the
       drawn core's two tank nodes balanced to 10 fF after extraction.
     - Row supply_ripple over 20 mismatch samples at each corner; ``signoff/core.toml``, row
       tank_balance (extracted core, tune codes 0 and 7).
   * - R8
     - medium
     - The next-code stability figure was a ratio of numerical noise once the ring decayed;
       a ring that never started passed; a trim at q = 15 wrapped to code 0.
     - Burst sized for about 10 mV; decay fitted where the envelope is >= 100 times the
       floor, scaled to 40 ns; -99 with no ring or at q = 15.
     - ``tests/test_measure.py::test_decay_*``;
       ``tests/test_decks.py::test_stable_code_decays_at_closed_form``.
   * - R9
     - medium
     - The function bench passed or failed by phase and compression (IM3 on the measured
       bins, -40 dBm tones).
     - Tones at -60 dBm; steps of T/100; the AC rejection at the same codes printed beside.
     - ``function`` bench; ``tests/test_measure.py::test_selectivity_*``;
       ``tests/test_decks.py::test_function_bench_on_linear_standin_equals_ac``.
   * - R10
     - medium
     - A decayed ``ring_mv`` and a small ``pd_ua`` read as unit slips and fail a working
       circuit.
     - Both in their benches' ``as_printed``; a planted oscillating code shows both catch a
       real oscillation.
     - ``signoff/susqen.toml``; ``tests/test_decks.py::test_planted_oscillating_code_is_caught``.
   * - R11
     - high
     - With ``sqn_core`` an included parent, no row would ever simulate the extracted core.
     - ``sqn_core`` is the listed cell with its ``layout`` key; ``sqn_capbank`` and
       ``sqn_negres`` left the list.
     - ``signoff/susqen.toml``; each run's ``cells.spice`` holds the extracted core. The
       status column of signoff's table (and the README's) reads "on the schematic" on every
       row, because the LNA, bias and buffer stay schematics and a row is named by its
       least-drawn block.
   * - R12
     - medium
     - The NF split (coils 0.5 dB) and the gain contradicted each other.
     - NF re-budgeted (coils 1.3 dB); Lg 12 nH, Ls 0.7 nH (later 11.8 and 0.9 nH for S11,
       R27); no gain cut before the tank.
     - Rows nf_1g8, nf_2g0, gain_1g8, gain_2g0; ``tb_lna``.
   * - R13
     - high
     - The buffer's negative input conductance with 300 fF moves gain by 0.9 to 3 dB: a model
       without it fails model_gain.
     - The model sums block-measured admittances, the buffer's with its 300 fF.
     - Row model_gain (the model bench at every corner; worst 0.03 dB); ``tb_buffer`` prints
       the input admittance; ``tests/test_model.py`` (the buffer's admittance in the tank's
       sum).
   * - R14
     - low
     - CI with a re-parse per trim step: 35 to 60 minutes.
     - Codes by ``alter`` of DC sources, upward q search, three-point sweeps, ``.save`` of the
       measured nodes.
     - ``benches/lib/trim.sp``; CI wall time in the README.
   * - R15
     - low
     - Stage 2 too large for one session.
     - The core already in unit cells with its placement order written.
     - ``spice/sqn_capbank.spice``, ``spice/sqn_negres.spice``, ``layout/sqn_core.tcl``.
   * - C1
     - high
     - The main function was measured only from the enabled operating point: a pair that
       settles low after a real enable lowers the loaded Q, and no row would show it.
     - ``function`` starts from power-down (operating point with ``en`` low, edge at 50 ns,
       spectrum 300 to 400 ns after it, blockers present throughout); the project's row
       function_wake_short (AC rejection less the spectrum's, at most 0.2 dB).
     - ``function`` bench at every corner (row function_wake_short).
   * - R16
     - high
     - The peak rows were a lottery of where the ladder lands: at ss_hot 2.0 GHz fell in an
       84 MHz top step (36.7 MHz off); at ff_cold 1.8 GHz needed code 7, the bottom of the
       reach (31.3 MHz off); the drawn core's capacitance would shift every code.
     - The ladder placed from the extracted core's code-to-peak table at the four corners
       (``benches/ladder.sp``); each band end inside the reach by >= 10 MHz at every corner,
       a project row.
     - ``ladder`` bench (``make ladder``); rows reach_1g8, reach_2g0, peak_1g8, peak_2g0.
   * - R17
     - low
     - The review lived in two files, neither the table with severity and covering run.
     - This one table; one documents folder, ``doc/``.
     - This file.
   * - R18
     - medium
     - The bias's boost window and vbn release are RC delays tuned at tt; their spread over
       the crossings was unknown.
     - The wake-up run at the crossings; each delay's time per corner in the bias's header.
     - ``make crossings`` (``doc/crossings.md``); ``tb_bias`` (``release_others_ns``,
       ``release_vbn_ns``).
   * - R19
     - low
     - Block benches kept identical by copy (``tb_bias`` for ss and ff): a change could leave
       a copy behind.
     - One bench a block; the corner is given on the command line (``make blocks
       CORNER=...``, through ``signoff/crossings.toml``).
     - ``benches/blocks/``; ``make blocks``.
   * - R20
     - high
     - Ideal capacitors inside leaf blocks (the bank's bottom-plate estimates, the core's
       wiring estimates) fail LVS once the core is drawn, and would double the extraction's.
     - Removed from ``sqn_capbank`` and ``sqn_core``; the extraction gives them.
     - signoff's lvs check of ``sqn_core`` (``signoff/core.toml``).
   * - R21
     - high
     - The trim stops at the first Q code meeting 10 dB in AC, but the main function is judged
       on a transient spectrum that reads up to 0.2 dB lower: a trim landing at 10.03 dB gave
       9.98 dB of selectivity at ss_hot.
     - The trim asks for 10 dB plus a 0.2 dB guard (the plan's agreement bound between the
       spectrum and AC).
     - ``tests/test_decks.py::test_trim_on_standin`` (1.94 GHz: q = 5 at 10.05 dB must give
       q = 6); row function at every corner.
   * - R22
     - medium
     - Once the pair was drawn and extracted, the planted circuit fault (the pair wired
       straight in its schematic) no longer reached any simulation: the fault check could not
       catch it.
     - The circuit fault moved to a block that stays schematic (the bias's vbn mirror drawn as
       one unit, halving the pair's gm per code; since the steep part, its gate on vdd, which
       leaves vbn the flat part alone); the drawn core got its own layout fault.
     - ``signoff/susqen.toml`` fault vbn_steep_gate_on_vdd (row rej_lo_1g8);
       ``signoff/core.toml`` fault fixed_mim_sideways (lvs).
   * - R23
     - medium
     - The extraction puts a metal4-to-metal3 capacitance (about 4.5 % of the MIM) in parallel
       with every MIM, which the MIM's own model may already hold: the extracted band could sit
       about 2 % under the silicon's.
     - Not changed: the rows are judged on signoff's extraction and the ladder is placed on it;
       the reach margins (67 MHz and more) hold a 2 % shift, the peak rows may not. Open until
       another extraction or a measurement settles it.
     - ``doc/failures.md``, 23; the datasheet states its size (about 16.5 fF, 4.5 % of each
       unit MIM, about 2 % of the band) and that every row counts it.
   * - R24
     - low
     - Found at the crossings (``doc/crossings.md``), no row missed: the constant-gm bias
       doubles its current at ss with low resistors and 85 C, so the supply current reaches
       14.3 mA there (the row holds it at typical: 9.8 mA); the LNA's vb current settles to
       1 % in 142 ns at ss_cold (plan: 120 ns), yet the wake-up row reads 105.5 ns there; a
       bank switch node takes 135 ns to settle after its code turns off at the cold corners
       (codes are static pins).
     - None needed for a row; written down for the model stage (the bias current's spread
       moves the pair's gm per code and the supply current).
     - ``make crossings``; ``doc/crossings.md``.
   * - R25
     - medium
     - The model's first S11 took the LNA's input impedance with its drains held, and read
       -17 dB where the whole macro reads -10.4 dB (2.0 GHz, tt): the tank's swing, 30 dB above
       the input, comes back to the gates through the gate-drain capacitances.
     - The LNA's block runs record the input's voltage and current per volt of source and per
       volt of tank swing; the model closes the loop through Y_tank.
     - ``tests/test_model.py`` (S11 with the feedback, closed form); the model bench's
       model_2g0_s11_db against band_2g0's s11_db; ``doc/failures.md``, 30.
   * - R26
     - low
     - The model's circuit fault must move a figure of the model and be caught by a row; the
       LNA's replica at 1/60 (6 mA a side) and at 1/15 (1.5 mA) were caught by none: the macro
       holds a factor of two on the LNA's current.
     - The fault kept moves the LNA's current by a factor of four (the bias's vb mirror drawn
       as one unit): the model's Gm, gain and NF move, and nf_1g8 misses at ss_hot (7.6 dB).
     - ``signoff/susqen.toml`` fault vb_mirror_one_unit (row nf_1g8); ``doc/failures.md``, 31.
   * - R27
     - low
     - Stretch row s11_2g0 missed at ff_cold (-9.55 dB) and ss_cold (-9.97 dB): below its
       resonance the tank takes 4 to 9 ohm a side off the LNA's Re Zin, and at ff_cold the gate
       coil's loss is lowest.
     - Re Zin centred above 50 ohm: Lg 11.8 nH, Ls 0.9 nH (Lg + Ls, C_B and the gate RC
       unchanged); worst -11.68 dB (ff_cold), every binding row still met.
     - Rows s11_1g8, s11_2g0 (stretch); ``doc/failures.md``, 32; the datasheet's coils line
       is read from ``spice/susqen.spice`` by its generator (it had kept 12 and 0.7 nH).
   * - R28
     - medium
     - The model's supply coupling comes from block runs without mismatch: it gives the
       coupling through the drawn core's asymmetry (77 to 95 dB of rejection), not the
       specification's row, which is judged over mismatch samples (worst 58 dB).
     - Stated in the model's header and in the datasheet; the supply row stays on the
       transistors with its mismatch samples.
     - Row supply_ripple (transistors, 20 samples a corner); model_*_psr_db (model bench).
   * - R29
     - medium
     - A Q code trimmed hot oscillates cold: at ss the 1.8 GHz band trims to q 11 at 85 C, and
       tune code 3's lowest oscillating code at -40 C is 11; at tt, q 8 at 85 C against 8 at
       -40 C; at ff, q 5 at 85 C against 6 at -40 C. Every row holds after a trim at its own
       corner, but a part trimmed once and then cooled would oscillate.
     - Fixed by the pair's reference current with the tank loss's temperature slope (the bias's
       steep part, ``spice/sqn_bias.spice``): a part trimmed once at 27 C keeps its codes from
       -40 to 85 C. The slope was chosen on the model first (``model/slope.py``,
       ``doc/slope_constant_gm.md``, failure notes 49 and 50); the datasheet gives the trimmed
       codes against temperature and the safety table.
     - The project's rows hold_rej, hold_peak, hold_stable at every corner (``benches/hold.sp``:
       trimmed at 27 C, judged at the corner's temperature); ``make tables``
       (``doc/model_tables.md``), ``make slope`` (``doc/slope.md``); ``tb_bias`` (the reference
       current at -40, 27 and 85 C); ``tests/test_option_temp.py``.
   * - R30
     - low
     - Stretch row iip3 missed: -31.1 dBm at tt against -15 dBm. The block IIP3 bench names the
       pair (its gates on the tank): core -31.3 dBm referred to the input, LNA 0 dBm, buffer
       -12.4 dBm. Three attempts: less LNA Gm into the tank (-31.5 dBm), the pair at twice the
       current per unit (-33.1 dBm), a capacitive divider at the pair's gates, kCD = 0.25, on
       the core's schematic (-22.6 dBm).
     - None kept: -15 dBm needs kCD near 0.1 with ten times the pair's current, against the
       supply current and NF rows, and then a divider into the buffer. The row stays pending
       with its best figure and the three records.
     - Row iip3 (stretch); ``make iip3-blocks``; ``doc/failures.md``, 33 to 35.
   * - R31
     - high
     - "Tunable from 1.8 to 2.0 GHz" holds at the band ends only: the 3-bit ladder's steps
       inside the band are 95 to 131 MHz, so a centre between two codes lands up to half a
       step off (the band bench's trim pointed at 1.95 GHz: 43.8 MHz off at tt, 50.8 MHz at
       ss_cold with 8.96 dB of rejection on the low side).
     - A 2-bit fine bank (``sqn_finebank``: two binary units, each a quarter of the coarse
       unit's step) drawn in the bank's column, the tune word 4·tune + ftune (0 to 31), and the
       trim over the 32 words. The ladder was placed again from the extracted core's
       word-to-peak table (unit MIM 12.15 um): inside the band the words step at most 26 MHz
       (ss_hot), and each band end lies at least 47 MHz inside the reach.
     - Rows ``channel_peak`` (at most 20 MHz) and ``channel_rej`` (at least 10 dB) at every
       corner, from the ``channels`` bench (the trim pointed at 1.85, 1.90 and 1.95 GHz); the
       reach rows at words 0 and 31; the balance row at words 0 and 31 (``signoff/core.toml``);
       ``tests/test_decks.py`` (the trim and the channels bench on the stand-in);
       ``doc/failures.md``, 42 to 45.
   * - R32
     - high
     - CI cost about 430 CPU-minutes (function 22 to 25 minutes a corner, wake-up 28 to 30,
       start-up 28, the supply row 57 in all) and two wake-up runs passed their 30-minute
       time-out; on a 2-core machine CI would pass its 120-minute limit.
     - The drawn core's parallel fingers merged for simulation (``layout/merge_fingers.py``:
       316 fingers as 98 devices, the same netlist otherwise; signoff matches it and holds its
       capacitance); the function and start-up benches under ngspice's own step control where
       no row reads (before the function's window, through the start-up's ramp); the wake-up
       stepped at T/25 with its tone where the trapezoidal rule maps it onto the centre.
       Figures unchanged at tt, old against new deck (``doc/failures.md``, 36).
     - ``.ci/run`` prints every run's time (``scripts/run_times.py``,
       ``tests/test_run_times.py``) and the CPU time of all it ran; the README's results name
       the CI run and its CPU-minutes; ``tests/test_merge.py``.
   * - R33
     - medium
     - The extraction is C only: the core's tank straps and joins carry no resistance in any
       row, though an ohm in series in the tank is worth a quarter of the coil's loss.
     - Estimated by hand from the layout and by Magic's resistance extraction once outside CI:
       0.29 to 0.53 ohm a side, the core's unloaded Q down 8 % (code 0) to 13 % (code 7), over
       the 3 % bar: the parent holds ``sqn_straps`` (the kit's metal5 resistor a side, marked
       as an estimate) between the tank node and the core, the model's core block too; the
       trim takes it up (one Q code more at tt). With the fine bank the column grew by three
       units: Magic's extraction of the redrawn core gives 0.30 (word 0) to 0.52 ohm (word 31)
       a side at tt, 0.51 at word 28, the highest word the bands use, so the estimate went from
       0.506 to 0.513 ohm. The pair's own gate and drain paths are covered by R40.
     - Every row; ``tests/test_model.py`` (the model's core block behind the straps, nodal
       closed form); ``doc/failures.md``, 40.
   * - R34
     - high
     - Automatic Q tuning against a replica tank would put an oscillator in the receive band:
       a replica at the edge of oscillation drives about 1.2 mA through its coils, and a
       coupling of 0.001 to a tank coil puts about 0.5 mV on the tank, as large as a -88 dBm
       wanted signal.
     - Open (a later stage): the calibration uses the main tank itself while the receiver is
       idle; no replica is built.
     - Not yet built.
   * - R35
     - high
     - A later Q calibration's detector would misread the oscillation code: the pair limits
       its own amplitude, growth from a small kick takes about 400 ns at ff_cold, a candidate
       after an oscillating one still rings, and "no code oscillates" has no result.
     - Open (a later stage): quench before each candidate, decide on growth, wait sized at
       ff_cold, q_osc = 16 when none oscillates.
     - Not yet built.
   * - R36
     - high
     - A trim or calibration holds only at its own temperature: the lowest oscillating code
       moves 3 to 4 codes over -40 to 85 C (R29).
     - Fixed for the trim (R29): the pair's bias carries the tank loss's slope, so a code
       found at 27 C holds at -40 and 85 C; a calibration (a later stage) calibrates at one end
       and is judged at the other.
     - The hold bench (``benches/hold.sp``, rows hold_rej, hold_peak, hold_stable at every
       corner); the calibration's own rows are not yet built.
   * - R37
     - medium
     - A 2 us calibration transient with cosimulated logic would take about 37 minutes of one
       core, over the CI budget of R32.
     - Open (a later stage): a calibration of about 0.6 us, one corner in CI.
     - Not yet built.
   * - R38
     - high
     - Drawing the bias would disarm both circuit faults, which patch its schematic: the
       extraction would be simulated instead.
     - Fixed: the bias's layout script reads every size from its schematic
       (``layout/sizes.tcl``), so each circuit fault is a size in the schematic that the
       fault's build (``make extracted``) redraws and re-extracts; LVS still matches and the
       simulated extraction carries the slip. The vbn fault is now the steep part's pfet drawn
       with one finger instead of four; the vb fault is the vb mirror drawn as one unit.
     - The faults in ``signoff/susqen.toml`` (stable_1g8: no Q code above the 1.8 GHz trim at
       ss_hot; nf_1g8: 8.92 dB at ss_hot) and ``signoff/bias.toml`` (pair_reference at tt);
       per-corner figures in the closing record of the drawn blocks (failure notes 53 to
       57); ``tests/test_sizes.py``.
   * - R39
     - medium
     - Cosimulated logic draws no supply current: its leakage and a clock left running would
       reach neither the power-down nor the supply-current row.
     - Open (a later stage): the clock gated inside, the logic behind a header switch, its
       routed netlist as the kit's cells in those benches.
     - Not yet built.
   * - R40
     - low
     - The core's resistance extraction (straps, joins, and the pair's gate and drain paths,
       pair on) against the C-only core with the straps' estimate, at the CI trim's codes: at
       tt every figure within +0.2/-0.0 dB (gain 28.84 and 30.13 dB against 28.78 and 29.93;
       NF +0.03 dB). At ss_hot and ff_cold the two differ by 0.8 to 1.9 dB because Magic
       writes room-temperature sheet values at every corner, while the kit's metal resistor of
       the estimate follows the corners and temperature.
     - Wiring resistance stays an estimate as kit metal resistors; it is compared with Magic's
       resistance extraction at tt only, at fixed codes (AC and ``.noise``), never through the
       trim, which does not finish on 22,847 resistors in 20 minutes.
     - This row's figures, on the core before the fine bank. With the fine bank the estimate
       was compared again at tt with the pair off only, at words 0 to 31 (R33). With every
       block drawn, ``make wiring`` (``scripts/wiring.py``, ``tests/test_wiring.py``) compares
       each drawn block's resistance extraction in turn, and all four, at the tt trim's codes
       with the pair on (``doc/wiring.md``, on 329384e): the core's column reads gain +0.15
       and +0.32 dB, rejection +0.13 to +0.33 dB, NF +0.03 dB, peak -0.1 and -0.7 MHz, the
       estimate again on the safe side.
   * - R41
     - medium
     - The bias's steep part (the pair's reference with the tank loss's slope) goes as about
       the fourth power of the loop current it is fed (a PMOS held at its threshold by an lvt
       diode near its zero-temperature-coefficient point), and the loop current goes as the
       inverse square of the bias resistor: the slope moves with the resistor's corner. With
       the resistor at its process's corner (the kit's corners) every hold row is met; at ss
       with low resistors the reference is 144 uA at 27 C against 43 uA (tb_bias) and rises
       only x1.72 to 85 C, and the 1.8 GHz band trimmed at 27 C gives 9.71 dB at 85 C; at ff
       with high resistors it rises x1.57 where x2.5 is needed, and the codes hold only
       because the loop stays well below oscillation (decay 30.7 dB per 40 ns). At ss with low
       resistors the 1.8 GHz trim draws 15.11 mA (14.27 mA before the slope), over the 15 mA
       that the specification sets at tt.
     - Fixed: the steep part's diode is fed from a resistor-free core (a weak-inversion pair
       whose UT ln 4 lies across a triode NMOS; its current goes as un Cox UT^2), so only the
       flat share follows the resistor. At 27 C the reference stays within +22 % and -13 % of
       its nominal-resistor value at tt, ss and ff (+89 %, +96 % and +60 % before). The
       crossing where the pair's reach is least, ff with res and cap high at 85 C and 1.7 V,
       is the lock's fifth corner, ff_hot_rchigh, where every row is met (1.8 GHz trim
       13/10, 10.97 dB). The flat share still follows the resistor (R56).
     - tb_bias at tt, ss and ff with res low, nominal and high on the drawn bias
       (``doc/design.md``, the pair's reference); the clean-clone CI of 8d9506c with
       ff_hot_rchigh; ``make crossings`` on 8d9506c (``doc/crossings.md``); before the fix, ``make crossings`` on 5065431 (``doc/crossings.md``: the hold rows and ``tb_bias``'s
       reference current at -40, 27 and 85 C at each crossing); failure notes 50;
       ``signoff/pending`` rows crossings-hold-ss_rclow and crossings-supply_current-ss_rclow
       (both closed; the hold at the hot crossings is R56).
   * - R42
     - medium
     - Drawing the LNA lowers its input resistance: the gate wiring adds about 78 fF (to vss,
       the source and the cascode node), and Re Zin a side fell from 55.4 to 51.8 ohm at tt
       (3.4 to 4.0 ohm at ss_hot and ff_cold). With every block extracted the 2.0 GHz trim's
       S11 missed -10 dB at tt, ss_hot and ss_cold (worst -9.34 dB).
     - Fixed: Ls 1.05 nH and Lg 11.65 nH (the same sum): 55.5 ohm at tt, S11 -10.37 dB at
       worst; the LNA's own row (42 to 66 ohm a side, extracted) guards the match.
     - ``signoff/lna.toml`` (row lna_rezin); rows s11_1g8, s11_2g0 (stretch); failure notes
       53.
   * - R43
     - medium
     - The C-only extraction leaves out the LNA's gate and source resistance, which add to
       the input's noise: with the LNA from Magic's resistance extraction (its first drawing)
       the whole macro's NF at the tt trim's codes rose 0.43 and 0.51 dB, where the core's
       straps had added 0.03 dB (R40).
     - Fixed: ``sqn_input`` holds, a side, 1.55 ohm of generic poly in the gate (the feed
       1.05 ohm and the fingers' poly 0.5 ohm, both ends contacted) and 0.5 ohm of metal1 in
       the source, marked est.: NF +0.16 dB. The rest of the difference is Magic lumping
       each finger's poly at mid-finger (a quarter of its resistance, against a twelfth for
       a gate contacted at both ends), Magic's higher feed figure (1.56 against 1.05 ohm) and
       the cascode gates' resistance inside the block (R44): +0.24 and +0.32 dB in
       ``doc/wiring.md``. The buffer's paths move no figure by more than 0.06 dB or 0.5 MHz
       and are not held; the bias's lines carry their current into cascoded outputs (R44
       for what its extraction moves).
     - ``make wiring`` (``doc/wiring.md``); the design notes' wiring table
       (``doc/design.md``).
   * - R44
     - medium
     - The drawn blocks' resistance extractions move two figures that no wiring estimate in
       the parent can hold: the LNA's shifts the peak down by 5.6 and 8.7 MHz at the tt
       trim's codes and takes 0.5 dB off the 2.0 GHz band's low-side rejection, and the
       bias's raises the pair's reference by 4 % at tt (44.0 against 42.2 uA on the bias
       alone, before R45), which at fixed codes adds 0.1 to 0.2 dB of gain and rejection. The
       LNA's part is its cascode gates: with the resistors of its vcas network shorted the
       shift falls to 1.6 and 2.5 MHz, so the poly and wiring between the cascode gates and
       the one shared vcas MIM leave the gates short of an AC ground for the differential
       signal. The bias's part was not located.
     - Partly fixed: one vcas MIM a side under that side's rows, strapped to both ends of its
       cascode gates, brought the wiring between them from 11 to 1.7 ohm a side and the
       LNA's shift to 4.5 and 7.0 MHz (0.48 dB off the 2.0 GHz low side), most of the rest
       being the 7 um cascode fingers' poly as Magic lumps it (21 ohm a side, about 6 ohm for
       a gate contacted at both ends). Open: shorter cascode fingers (for example 60 of
       3.5 um) would cut it further; every row is judged after the trim, which takes up a few
       MHz and a few percent of the pair's current at the corner where it runs.
     - ``make wiring`` (``doc/wiring.md``, the LNA and bias columns); the LNA's resistance
       extraction with each net's resistors shorted in turn (vcas, the drains, the gates, the
       node x, vss), run once at tt; ``signoff sim build/wiring/bias.toml ref`` against
       ``signoff/bias.toml`` at tt.
   * - R45
     - medium
     - With every block drawn the hold row missed at ss_cold (9.82 dB): the 1.8 GHz codes
       trimmed at 27 C at ss fell 0.7 dB at -40 C and rose 0.7 dB at 85 C, a slope a little
       too steep for ss.
     - Fixed (the third recorded attempt on the hold rows): the steep part's diode xpdl 2.2
       to 2.4 um; ss_cold 10.46 dB; the pair's reference at tt 36.6 uA, and the tt trims one
       Q code higher.
     - Row hold_rej at every corner; ``signoff/bias.toml`` (row pair_reference, 31 to 42
       uA); failure notes 54.
   * - R46
     - low
     - A layout script that failed half-way left the old GDS in place, and ``make`` took it
       (Magic exits 0 after a Tcl error); the block benches read schematic device names,
       which the extraction replaces.
     - Fixed: ``layout/block.tcl`` quits with status 1 on a drawing error and every layout
       rule removes its target first; tb_lna and tb_bias read nets that the extraction keeps.
     - Failure notes 56 and 57; ``make crossings`` (every block bench on the extraction).
   * - R53
     - medium
     - Freed from the resistor, the pair's reference keeps the MOS corner of the lvt diode that
       sets the steep part's gate (its threshold moves about +-80 mV against +-14 mV for a
       standard-Vt PMOS). With a standard-Vt steep device and a feed from the core alone the
       reference at 27 C and nominal resistors was 112 uA at ss against 41 uA at ff, the ss
       trims took four or five coarse Q codes, and the steep part's curvature at ss (x0.41 at
       -40 C, x1.84 at 85 C) lost up to 1.4 dB of the codes trimmed at 27 C at both ends.
     - Fixed: the steep device is high-Vt (its threshold moves with the corner in the lvt
       diode's direction) and a long lvt copy adds a few percent to the feed that grows at ff;
       the reference at 27 C is 72.7, 63.2 and 48.4 uA at ss, tt and ff, and every hold row is
       met at the five corners. The hold rows at ss keep less margin than before (the codes
       trimmed at 27 C lose 0.4 to 0.7 dB at ss_cold and ss_hot).
     - tb_bias over the resistor's corners (``doc/design.md``, the pair's reference); the hold
       bench at the five corners in the clean-clone CI.
   * - R54
     - medium
     - The resistor-free core's weak-inversion pair is short (l = 0.25), and the drain-induced
       barrier lowering of ob, whose drain follows vdd, moves the pair's reference 55 % over
       1.7 to 1.9 V at tt (8 % before). A part trimmed at one supply and run at another moves
       its loaded Q. A cascode on ob's drain (gate on vr) takes the dependence to 3 %, but also
       takes away most of the core's rise with temperature, which comes from the same effect.
     - Open: the trim is made at the part's own supply, and the hold rows are judged there; a
       cascoded core with its rise with temperature set by its inversion level is the next step.
     - tb_bias's operating point at 1.7, 1.8 and 1.9 V on the drawn bias's extraction (scratch
       runs), with and without the cascode.
   * - R55
     - medium
     - The resistor-free core has a dead state that is a DC solution, and a slow mode: its loop
       gain is below one but near it, so with oa and ob at l = 0.5 the reference took 390 ns to
       settle to 1 % after en at ss_cold on the drawn bias, and the wake-up took 296 ns at
       ss_cold (the specification's row allows 200 ns); the spectrum 300 to 400 ns after en
       fell 0.42 dB short of the AC rejection there.
     - Fixed: the core's own kick (mnq against a 2 uA pull-up, mk4 on its PMOS gate vq); oa
       and ob at l = 0.25 (a quarter of the gate area at the same inversion level), short
       triode and diode devices, and the 1:11 gain in an NMOS mirror: the wake-up takes at most
       173 ns (ss_hot).
     - The wakeup and function benches in the clean-clone CI of fd24906 (the misses) and of
       the design as it stands.
   * - R56
     - medium
     - The codes trimmed at 27 C miss rejection at 85 C at three crossings outside CI, each with
       the bias resistor nominal or low (ff_hot_lv and ss_rclow 9.18 dB, ff_hot_nom 9.72 dB):
       the pair's reference keeps a flat share from the loop that follows the resistor, so with
       low resistors its rise with temperature is short. Taking the flat share from the
       resistor-free core mends those three and moves the miss to ss_cold and ff_hot_rchigh,
       because the steep part's curvature differs between ss and ff.
     - Open: a steep part whose curvature does not follow the MOS corner; until then the
       datasheet tells the user to trim at the die's temperature where resistors stand low.
     - ``make crossings`` on 8d9506c (``doc/crossings.md``); the hold bench at the five corners
       and five crossings with the core-fed flat share (failure notes, 64).
   * - R57
     - high
     - Dies trimmed alone: the pair's reference spread about 45 %, so some found no code, one
       oscillated a code above its trim.
     - Resistor-free core at 22 uA, larger strongly inverted devices.
     - ``trim_rej_mismatch``, ``trim_next_mismatch``.
   * - R58
     - high
     - Waking, the core's kick overshot and the pair's reference came up 27 to 49 % over
       its settled current.
     - Core kick ends under the settled current; vbn held until release.
     - ``wake_kick``; ``tb_bias`` (``vbn_overshoot_mv``).
