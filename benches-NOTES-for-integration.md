# Bench notes for integration into docs/design-notes.md

The block benches (blk_bias, blk_timing, blk_comp, blk_integ, bank_codes as blk_bank) and pm now
take their bias from kudtick_bias itself, enabled by an edge through 1 kOhm, with the other
blocks' unit gates and the core's wires on the bias lines; vr and vcm come from a real
kudtick_timing whose phi is held low (source M1 feeds R, both banks in reset). No bench-side
current source stands in for the bias any more: the stand-in (a PTAT current into a diode) had no
resistor corner and missed the real I0 by 10-15 % at slow and fast (real I0 0.73 uA at slow and
1.30 uA at fast, blk_bias).

## Bench failures met

1. **A measure that found nothing passed.** Symptom: ngspice prints "meas ... failed!", the
   figures after it come out empty or are dropped, and the run still exits 0. Cause: ngspice does
   not stop on a failed measure; it only leaves the vector undefined. Fix: every deck sets each
   measured vector to -1e30 before its measures and quits with an error if one is still there
   afterwards (pm: per state, on ugf and the phase at crossover). Run: a diagnostic copy of blk_comp
   at tt whose probe node had moved into a wrapper stopped with "measure vtail3 found nothing".
2. **blk_integ: the banks far from vr at the sample.** Symptom: bank_minus_vr_mv -131 and -94 mV
   where the bench sets +10 and -10 mV; k_meas and lock_err_mv read from those. Cause: the banks
   are precharged to vr +- 10 mV through 1 MOhm (2.9 us), which held while vr came from a
   bench-side source settled at t = 0; with the real bias vr rises only after the enable edge, and
   2.9 us later the banks had not caught up. Fix: a bench switch on the precharge path, 10 kOhm
   (29 ns) until 2.5 us, 1 MOhm after, so the bank is still alone during the 8 ns sample. Now
   +10.00 and -10.00 mV at tt, slow and fast. Run: blk_integ at tt.
3. **bank_codes: c12_pf 0.5 % high with the sequence moved earlier.** Symptom: 2.981 pF with A
   ramping from 1.22 us against 2.965 pF with A ramping from 2.22 us; the ratios agreed to 2e-4.
   Cause: 16*I0 was read before the ramp (M1 into R), while the bias was still settling. Fix: read
   it over the code-12 ramp itself, from M2 into R (the sources are equal without mismatch):
   2.966 pF. The four blocks ramp together, so the ratios need no settled bias. The earlier start
   took the run from 240 s to 45 s at tt. Run: blk_bank at tt.
4. **pm: the operating point seemed to miss the settled bias at fast.** Symptom: vbp at the AC
   runs' operating point 1.9 mV above the end of the bias transient (2.9 mV after a 6 us
   transient). Cause: not the bias: vdd differed by as much, because in the transient run was
   high, vt sat near 0 V, level with the comparators' grounded inputs, and their outputs drew
   about 57 uA through the bench's 50 Ohm supply; vdd - vbp agreed to 1 uV. Fix: run held low
   during the transient (preset, comparators parked, as on the chip while the bias starts) and
   high for the AC runs; the check (blk_comp, blk_integ and pm stop if the operating point is
   more than 5 mV from the transient's bias, since a self-biased block could sit in its
   zero-current state there) now compares vdd - vbp. Now within 0.2 mV in every deck at every corner. Run: pm
   at fast.

## Block budgets as the benches now see them (circuits unchanged)

- bias_current: blk_bias idd_ua 5.60 uA at tt against 5 uA (4.19 uA at slow, 7.89 uA at fast).
  The vbps branch added an I0: the branches the block header lists (core 2*I0, vbn, vbps and vbpc
  I0 each, 0.21 + 0.43 + 0.03 uA) sum to about 5.6 uA at I0 = 0.965 uA, not the "4.6 uA in all"
  the header gives, which is the sum without vbps.
- comp_delay: blk_comp td_max_ns 10.63 ns at tt, 12.59 ns at slow, 9.83 ns at fast against 8 ns.
  Not the bench: the same deck with the old stand-in on vbp gave 10.55 ns at tt and 11.71 ns at
  slow, and the comparator as it was before the run park (Xk1, Xk2), with the stand-in, 10.23 ns
  at tt (11.4 ns at slow, noted before). So the park switches' junctions on n1 and n2 add about
  0.3 ns, and the real bias 0.1 ns at tt and 0.9 ns at slow, where its I0 is 0.73 uA against the
  stand-in's 0.84 uA.
