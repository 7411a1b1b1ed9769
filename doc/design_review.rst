Susqen: second reading of the plan
==================================

Cases found by reading the plan (Susqen architecture, "Benches and figures") against the
specification, after the first review round (R1 to R15, kept in ``docs/review.md``). Each case
that held for the plan is entered here with what was done about it.

C1. Main function measured only from the enabled operating point
----------------------------------------------------------------

The specification defines the main function "from power-down", but the plan's ``function``
bench started from the enabled operating point. A pair bias that settles a little low after a
real enable lowers the loaded Q: gain falls by less than the 1 dB that ``start_err_db`` allows
and ``wake_ns`` still passes (it compares the output with its own final value), while the
wanted-to-blocker improvement can fall under 10 dB. No bench applied blockers after a wake-up,
so no row would have shown it.

Held for the plan: yes.

Fixed: ``benches/function.sp`` now starts from power-down. The transient's operating point is
solved with ``en`` low and the trimmed codes set (the powered-down steady state), ``en`` rises
50 ns later, and the 100 ns spectrum is taken 300 to 400 ns after the edge (the case asks for
no earlier than 200 ns). The wanted tone and both blockers run from t = 0, so the blockers are
present through the whole wake-up. The bench also prints the AC rejection at the same codes and
the largest difference between the two (``sel_vs_ac_1g8_db``, ``sel_vs_ac_2g0_db``).

The project keeps the case as a row of its own configuration, ``function_wake_short``: the
AC rejection less the spectrum's selectivity at the same codes, the largest over bands and
sides, at most 0.2 dB (the plan's agreement between the two). A pair that settles with a lower
gm after enable opens that gap; a pair that never wakes fails ``function`` itself.

Shown by: ``signoff sim signoff/susqen.toml function`` (schematic, all four corners) gave
selectivity_db 11.27 dB at tt and 10.44 dB at worst (ss_hot, 1.8 GHz band, high side), and
function_wake_short at most 0.105 dB (ss_cold, 2.0 GHz band, low side). At steps of T/50 the
same bench had read 0.35 dB short at ss_cold: the figure did not move between 250 ns and 1 us
after the edge, nor with tones 10 dB lower, and the cause was the trapezoidal rule's frequency
warping, so the bench now steps at T/100 (``docs/failures.md``, 21). The wake-up itself leaves
no measurable shortfall here.
