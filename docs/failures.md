# Design failures met, with cause and fix

Each entry: what failed, where it was seen (run), the cause, the fix. Figures are from the
schematic unless said otherwise.

## Benches and measurements

1. **NF read wrong with the source resistors at an instance temperature.** A two-resistor
   `.noise` deck (100 ohm source against 100 ohm load, expected NF 3.086 dB at 27 C) read a
   source noise that was neither 290 K nor the circuit's: ngspice adds a resistor's `temp=`
   to the circuit temperature instead of replacing it. Fix: the fixture's 50 ohm source
   resistors are noiseless (`noisy=0`) and `benches/lib/nf.sp` adds the source's noise at
   290 K by calculation, 4kT0*100*|A|^2; `tests/test_decks.py` checks 3.086 dB and 0.999 dB
   on two resistive stand-ins.
2. **Switched capacitors of the trim's stand-in did not switch in AC.** ngspice's `sw`
   switch conducts in `op` but reads open in the small-signal AC that follows. Fix: the
   stand-in's switches are behavioural conductances (B sources), which AC linearises at
   their operating point.
3. **Trim state lost between sweeps.** A vector first made after an analysis lives in that
   analysis' plot and dies when the plot is destroyed. Fix: every include (`trim.sp`,
   `band.sp`, `nf.sp`, ...) makes its state vectors in the `const` plot before its first
   sweep.

## LNA (sqn_lna)

4. **First cut after the thesis's external gate-source capacitor missed the match.** w = 450 um
   with a 450 fF gate-source MIM, Ls 0.6 nH, Lg 11 nH gave Re Zin = 38 ohm a side, Gm 35 mS,
   S11 -9.3 dB at 2.0 GHz, NF 2.7 dB (block bench `benches/blocks/tb_lna.sp`, tt). Cause: the
   extra capacitance cut wT*Ls to ~21 ohm. Fix: no MIM; the capacitance comes from a larger
   input device (w = 600 um), Ls 0.7 nH.
5. **Lg = 11 nH needed C_B of 4 to 10 pF**, so R_b*(C_B + Cgs) <= 15 ns forced R_b down to 1.5
   to 3 kohm, adding up to 0.15 to the noise factor. Fix: Lg 12 nH, Ls 0.7 nH, C_B 2.1 pF,
   R_b 5.1 kohm.
6. **Gate wake-up took 105 ns to 1 %** though R_b*C was 14.9 ns: the 100 uA from vb slews the
   4 pC that the gates and C_B need. Fix: no MIM on vb, smaller C_B: 77 ns. The remaining
   slew is left to the wake-up row, which judges gain within 1 dB, not the gate within 1 %.
