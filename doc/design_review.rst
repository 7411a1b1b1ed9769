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

Shown by: ``signoff sim signoff/susqen.toml function --corner tt`` gave selectivity_db 11.22 dB,
the worse band and side (2.0 GHz band, low side). The AC rejection at the same codes is
11.31 dB, and the spectrum and AC figures differ by at most 0.16 dB. These figures are from the
schematic. The rows ``function_typical`` and ``function`` judge this bench, the second at every
corner.
