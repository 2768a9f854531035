# Kudtick design notes

One entry for each design failure met: symptom, cause, fix, and the run that showed it. Runs are
`signoff sim signoff/blocks.toml BENCH --corner C` (block benches) or
`signoff sim signoff/kudtick.toml BENCH --corner C` (whole-circuit benches) unless named otherwise.
Attempts at a missed limit are listed under "Limits still missed" at the end, three per limit.

## Bias (kudtick_bias)

1. **Model refused at ss.** Symptom: "Fatal: Pclm not positive" for a pfet W=0.42 L=20 at ss. Cause:
   the kit's model bin does not hold that geometry at ss. Fix: long devices are series stacks of
   L <= 15 um. Run: operating point at ss, scratch deck.
2. **Slow start-up at slow.** Symptom: 1.68 us after EN and 1.38 us after a 1 us supply ramp. Cause:
   the vbpc branch ran at I0/4 through a long diode and could not pull 0.55 pF of cascode gates down
   from vdd; the start-up pull-up (five L=15 devices in series) was weak. Fix: vbpc branch at full
   I0 with a 0.42/3.6 diode pair; the pull-up gated from vbn, strong at zero current and 2-130 nA
   once running. Now 0.54 us and 1.26 us. Run: bias at slow.
3. **bias_ok high at 26 % of I0.** Cause: a W=2 L=2 pfet meant as I0/2 carried about 0.7*I0
   (narrow-width effect), and a W=1 L=2 device 0.49*I0 instead of I0/4. Fix: two contract units in
   series for I0/2, W=4 L=8 for the vbnc branch. Run: bias-resistor sweep at tt, scratch deck.
4. **bias_ok comparator stuck mid-rail at fast.** Symptom: its node at 1.0 V, supply current 57 uA
   through the inverter. Cause: too little gain in a weakened comparator. Fix: back to series units
   with a full-size sink. Run: operating point at ff, scratch deck.
5. **Bench: `{vdd}` inside .control.** Symptom: "RHS 0.95*vdd invalid". Cause: parameters are not
   substituted inside .control. Fix: read the supply level from a source node. Run: bias at tt.

## Timing (kudtick_timing)

6. **vr dipped 38 mV at the phi edge in the block bench.** Cause: the bench held CB in reset when phi
   rose, which the loop never does. Fix: the bench ramps CB first, as the loop does. Run: timing
   block bench at tt.
7. **Source current rippled 10 % within a half-period (whole circuit).** Symptom: err_pct -1.05 % at
   tt once the OTA was chopped, vr drooping 14 mV within each half-period. Cause: vbp moved 5 mV after
   every phi edge from the kicks of the clock generator's starved stages, the chopped OTA tail and the
   comparator tails, all on the shared vbp line; the ramp integrates the current over a half-period
   while the sample compares it with I*R at one instant, so a ripple within the period does not
   cancel. Fix: the sources' gates (vbp and vbpc) are fed through a 0.3 MOhm nfet low pass into
   their own gate capacitance (about 0.4 us). err_pct -1.05 % -> -0.20 %. Run: osc at tt
   (--samples 0), with a scratch copy of the deck saving vbp, vbpc and vr.

## Comparator and integrator (kudtick_comp, kudtick_integ)

8. **Integrator that could not integrate (plan).** The first plan held the right plate of Cs on the
   virtual ground X for good and switched only its left plate between vr and the bank. Cause: X then
   carries only capacitor plates and a gate, so its charge is conserved and vt follows the left plate
   instead of integrating it: returning the left plate to vr takes back every charge a sample moved.
   Found by analysis before simulation. Fix: the standard parasitic-insensitive integrator (right
   plate on vcm during p1, on X during sa/sb); its offset then enters each sample, so the input pair
   is chopped with phi (DR-7).
9. **Comparator too slow at slow.** Symptom: t_d 7.6 ns (tail 2*I0, pair W=1.5 L=0.25, mirror
   L=0.5); a 3*I0 tail then left 18 mV of common-mode room. Cause: the pair's |Vgs| with body effect
   and too much capacitance on the first-stage node. Fix: pair W=3.3 L=0.15 with its bulk on the
   tail, tail I0, minimum mirror and second stage: 5.1 ns and 119 mV of room. Run: blk_comp at slow.
10. **Follower inside the Cint loop.** Symptom: X still 5-7 mV off at the end of an 8 ns sample.
    Cause: with Cint from X to vt the loop needed a large compensation capacitor. Fix: Cint to the
    OTA output o1, the follower after it. Run: blk_integ at tt.
11. **Integrator oscillated with Cs off X.** Symptom: crossover 65 MHz at -14 deg, vt +-20 mV. Cause:
    feedback factor near 1 and a tiny load. Fix: 0.2 pF from X to vss and 35 fF on o1: 60-72 deg.
    Run: pm at tt.
12. **pm bench: erratic |T|.** Cause: 1 GH / 1 GF loop elements made the AC matrix ill-conditioned.
    Fix: Blackman's impedance method with a 10 GOhm DC path and a 1 mF null on both folding nodes
    (nulling o1 alone also grounds Cint's far plate). Run: pm at tt.
13. **Input pair out of room at slow.** Symptom: vcm margin -57 mV (W=6 L=1, bulk on vdd), then 73 mV
    with 300 kOhm. Cause: body effect; vcm too high at the high-resistor corner. Fix: W=20 L=0.5 with
    bulk on the tail, vcm from 270 kOhm: 101 mV. Run: blk_integ at slow.
14. **OTA gain 70.4 dB at slow.** Cause: low output resistance (pair L=0.25, mirror L=1). Fix: pair
    L=0.5, mirror L=2: 79 dB. Run: blk_integ at slow.
15. **Unequal vt steps for +-10 mV samples.** Cause: charge returning from the right plate kicked a
    0.2 pF vcm node. Fix: 1 pF on vcm, samples 1.5 us apart in the bench. Run: blk_integ at tt.

## Clock generator (kudtick_clkgen)

16. **sa and sb pulses 2x apart.** Symptom: ts 5.2 vs 12.3 ns, tr 13 vs 25 ns. Cause: one starved stage
    per interval, whose rising and falling delays differ. Fix: each interval is a pair of stages with
    an inverter between them. Run: blk_clkgen at tt (7.01 / 7.04 ns).
17. **Guard 0.84 ns at fast.** Cause: last stage on parasitics only. Fix: a W=1 L=1 MIM on it: 2.15 ns.
    Run: blk_clkgen at fast.
18. **Bench: figures 0 with no error.** Cause: `<` inside a .control `let` is read as a redirection,
    so the no-crossing check never ran. Fix: `lt` / `gt`, and the check exits 1. Run: blk_clkgen at tt.
19. **Bench: "Timestep too small"** with a B-source and a sharp comparator stand-in. Fix: EN through
    kit gates and an RC, a smooth stand-in behind an RC and kit inverters. Run: blk_clkgen at tt.

## Whole circuit

20. **osc: every measure found nothing.** Cause: `meas ... val=vh` with a vector name, which
    interactive meas cannot evaluate. Fix: `$&vh` substitution (and `$&t1` for td/from/to). Run: osc
    at tt.
21. **Ringing on logic edges and vr.** Symptom: overshoot to 1.95 V and ringing after each edge in the
    osc waveforms. Cause: trapezoidal integration at 1 ns steps. Fix: method=gear in [spice] for every
    run. Run: scratch copy of the osc deck at tt, trap against gear.

22. **vbpt took 4 us to come down at fast.** Symptom: no clock edge by 4 us at fast; vr at 0 for
    2 us after enable. Cause: the first gate filter used two nfets with their gates on vdd as the
    resistor; passing 0.9-1.9 V they had almost no overdrive at ff/85 C, so the filter's time
    constant grew to microseconds while vbpt was above vbp. Fix: 300 kOhm of res_high_po. The
    nfet version had also read +1.3 % at tt (the sources were still settling in the measurement
    window); with the resistor err_pct is -0.13 % (tt), -0.21 % (slow), -0.34 % (fast). Run: osc
    at the three corners from a scratch copy of the deck with reltol=1e-4.
23. **err_pct moved with the time step.** Symptom: at tt, -0.20 % (trap, 1 ns), +1.55 % (gear,
    1 ns), +1.71 % (trap, 0.2 ns), +1.35 % (gear, 0.2 ns), +1.30 % and +1.32 % (trap and gear at
    reltol=1e-4, 1 ns), all with the nfet filter of note 22. Cause: the default reltol=1e-3 does
    not hold the charge that a sample moves to the accuracy the loop needs. Fix: gear at
    reltol=1e-4 for every run ([spice] options), where trap and gear agree within 0.03 %. Run:
    scratch copies of the osc deck at tt.
24. **supply: no figure.** Cause: a vector made in the first transient's plot is not visible after
    `reset` and the second transient. Fix: carry f(1.62 V) as a variable. Run: supply at tt.
25. **step: noise floor 0.9 % against E1 2.2 %.** Cause: the 2 us before the first step (at 4 us)
    held the bias's settling, not scatter: vbp settles its last 0.1 % only by about 5 us (a slow
    tail of the beta multiplier; vt still moves 6 mV from 4 to 7 us), and the frequency followed
    it by 0.5 %. Fix: steps at 8 us and 12 us, 4 us apart, so that the noise window and the final
    window lie in settled stretches. The slow tail itself is still there (see Limits). Run: step
    at tt.
26. **Mismatch: 3-sigma err_pct about 6 %.** Symptom: osc at tt over 16 mismatch samples gave
    -3.7 % to +3.4 % (run `signoff sim signoff/kudtick.toml osc --corner tt`, stopped after 16 of
    30 samples). Cause: only the OTA's input pair was chopped; the folding sinks (W=2 L=2 at 2 uA)
    and the mirror (W=2 L=2) kept their offsets, a few mV at the input, which each sample carries.
    Fix, in three steps (scratch copies of the sample decks, seeds 3, 8, 12, 14, 15):
    (a) chopper moved to the folding nodes, so the sinks are chopped too, and the mirror made
    W=4 L=4: the samples fell to -0.8 .. -1.2 %, but the nominal moved to -0.91 % and seed 14
    drove vt to 0 V (-19.7 %); (b) the chopper clocked by phi delayed past the sample (new clock
    generator outputs ch, chb): nominal +0.17 %, but seed 14 still at -19.7 % and seed 8 +1.5 %
    with a 66 % duty cycle; (c) the comparator's mirror and second stage at L=0.5 instead of
    minimum devices, whose mismatch skewed the duty cycle far enough to rail the loop: nominal
    +0.12 %, seeds 3, 8, 14 at +0.52, +0.40, +0.80 % with duty cycles of 49-53 %.
27. **Phase margin 51 deg at fast after the mirror grew.** Cause: the W=4 L=4 mirror of note 26
    put the pole at da (about 180 fF against 15 uS) near 13 MHz, beside the 8-10 MHz crossover.
    Tried: mirror back to W=2 L=2 with its devices chopped too (swapping columns with ch): margin
    56.2 deg, mismatch samples within 0.3 % of each other, but the nominal moved to +0.95 % (+0.80 %
    with minimum chopper switches): the swap's transient at da was not settled by the next sample.
    Fix: the W=4 L=4 mirror unchopped, and the compensation capacitor on o1 from 35 fF to 0.2 pF:
    59.8 deg at fast (0.1 pF gave 54.9 deg). Runs: pm deck at fast and osc at tt, scratch copies.

## Settling and start (second cut)

28. **The locked frequency followed a slow tail outside the loop (FC-2).** Symptom: at tt the
    frequency over 3.5-4.5 us read +0.22 % against its final value and settled within 0.02 % only
    at about 6 us; after a supply step it undershot for about 3 us. Mechanism, measured (one 14 us
    run at tt of the first cut, saving vbp, the sources' filtered gates vbpt and vbpct, vbpc, vbn,
    vr, vt, vcm and the resistor's current; scratch copy of the osc deck): the timing current
    settled with tau = 0.58 us (-3.3 % at 3 us, -0.59 % at 4 us), vbpt lagging vbp (+0.44 mV
    against +0.16 mV at 4 us) through the 300 kOhm filters; vt lagged the current (-2.5 mV at
    4 us) and the frequency followed the difference. The bias core alone, with chip-like loads on
    its lines, settles within 0.1 % by 1.9 us at tt after a start-up overshoot to 15 times I0
    (scratch deck, bias block alone at tt, slow, fast: 1.9, 2.2, 1.7 us). Two causes, both fixed:
    (a) the threshold did not move with vr: vt = vcm + Vcint - Vgs, with vcm made by its own unit
    into 270 kOhm and 1 pF, so a change of the timing current changed the time to reach vt at
    once and the integrator had to chase it. Fix: vcm is a tap of the timing resistor itself
    (0.815*vr), so the threshold is ratioed to vr at every instant and the integrator trims only
    the comparators' delay and offsets. (b) the sources' gate filter (two 300 kOhm stages into
    1.4 pF). Fix: a private gate line vbps for the sources, made by its own diode in the bias
    block from the core's vg, which no switching block loads; no filter. Run (second cut, same
    scratch deck at tt, 10 us): the timing current within 0.1 % by 1.5 us; the frequency within
    0.03 % by 3 us, then limited by the loop's own settling (tau 0.35 us) from a vt that the
    start-up had pulled 26 mV low (next note).
29. **The loop started from a threshold pulled low by the start-up (FC-1, FC-3).** Symptom: at tt
    the first CLK periods after EN were 52, 14.4, 17.8, 22, 28 ns (a burst near 70 MHz) and vt
    started near 0 V. Cause: run rose at 0.27 us, while the bias was still in its start-up
    overshoot (unit current up to 15 times I0) and the OTA that presets vt was not yet biased, so
    the loop began integrating from vt ~ 0 at a fraction of its lock. Fix: bias_ok rises about
    1 us after the current first passes 0.6*I0 (a fixed-current delay on a 0.35 pF MIM, not one
    that follows the overshooting bias), so run waits for a settled current and the preset
    (vt = vcm + offset, 0.815*vr) starts the loop within a few mV of lock. Bias block alone:
    bias_ok at 1.01 / 1.69 / 0.69 us after EN at tt / slow / fast.

## Clock generator, second cut (kudtick_clkgen)

30. **Chopper clocks overlapped on one edge (FC-4).** Symptom: chb rose about 100 ps before ch fell
    once per period. Cause: ch and chb came from tap d3 through three and two inverters, so one was
    always one inverter later: a gap on one edge, an overlap on the other. Fix: each clock's
    predriver is a NOR2 of the tap and the other clock's own output, then two inverters; the pfet
    on the fed-back input is L=0.5 so the gap holds at fast. Run: blk_clkgen chop_gap_ns (both
    below 0.3 V) 0.26 / 0.51 / 0.15 ns at tt / slow / fast (row chop_break).
31. **Ramp nodes floated in power-down (FC-5).** Cause: the starve devices are the only path to
    either rail of the nine ramp nodes; vbp = vdd and vbn = vss turn both off. Fix: one minimum
    switch per ramp node on bias_en, parking each at its run = 0 level. The comparator's n1 and n2
    are parked on run (kudtick_comp). Run: blk_clkgen idd_off_na 5.7 nA at tt, 403 nA at fast
    (leakage of about 330 devices at 85 C, the same before the first enable); whole circuit, start
    bench at tt: 5.6 nA after a supply ramp with EN low, 19.7 nA 2 us after EN falls.
32. **A count of 8 half-periods did not mask the start-up burst (FC-1).** Symptom: with 8, the
    first CLK pulses after release were 12.8 ns at tt and 6.8-13.2 ns at fast in the block bench
    (its comparator stand-in trips 6 ns into each ramp for 100 ns after run). Cause: just after
    bias_ok the bias overshot and the delay line ran several times fast. Fix: CLK released at the
    first phi fall after 16 whole half-periods (four ripple flops and a release flop, static CMOS,
    cleared while run is low, stopped once released), and bias_ok now waits about 1 us for the bias
    to settle (note 29). Run: blk_clkgen clk_min_pulse_ns 36.5 / 62.9 / 26.4 ns; whole circuit,
    start bench at tt: min_pulse_ns 62.5 ns from EN and from a supply ramp with EN tied high.
33. **Armed minimum half-period under 25 ns at fast.** Cause: guard stage F gave 2.0 ns at fast.
    Fix: its MIM from 1 x 1 to 1.5 x 2 um (tmin 27.2 ns at fast); price: about 3.5 ns more timing
    sum at tt and 12 ns at slow.
34. **Delay stages 1.6-2.1 times their tt delay at slow (not fixed).** t_w 19.0 ns and the timing
    sum 70.1 ns at slow. Cause, from scratch decks of one stage pair on kudtick_bias: (1) when a
    stage's switch turns on, its ramp shares charge with the starve device's drain node and jumps
    0.53 V at tt but only 0.38 V at slow; (2) the L=0.5 restoring inverter has a dead band at ss,
    -20 C, 1.62 V, so a pair spans 125 % of vdd there against 111 % at tt; (3) the real I0 is
    0.736 uA at slow and the small MIM reads +31 % at its cap-high corner. Tried (rise/fall delay
    tt / slow / fast): as drawn 6.8 / 12.2 / 4.7 ns; feedback around the restore, no gain; restore
    at L=0.15, 2.0 / 5.2 / 1.2 ns (the jump then dominates); starve devices on the ramp side, 55 ns
    (their gate charge dumps into the ramp). None adopted. With MIM ramps tracking C*vdd/I0 the
    slow/fast ratio is about 1.8 at best, so t_s 5-8 ns and t_r 8-12 ns cannot both hold at every
    corner; a ramp loaded by an nfet gate capacitor might track at about 1.15 (hand estimate, not
    simulated). At slow the line now sets the half-period in the block bench (77 ns).
35. **Supply current 5.7 uA at tt against 3 uA (not fixed).** Breakdown (scratch deck, a supply per
    group, tt): decode gates with the phase port loads 1.14 uA, starve ramp charge 1.01, CLK
    driver into the flop and 50 fF 0.88, chopper clocks 0.83 (0.59 of it their 40 fF load),
    restoring inverters' crowbar 0.69, the line's inverters 0.42, phi buffers 0.36, run logic and
    latch 0.27, counter and parks about 0.
36. **Bench: phases first read during the bias overshoot.** t_w read 3.3 ns at fast. Fix: phases
    and current from 150 ns after the release, at least 450 ns after run.

## Block benches on the bias block (FC-7)

37. **The block benches biased themselves with an ideal PTAT current.** It had no resistor corner
    and missed the real I0 by 10-15 % at slow and fast (real 0.73 uA at slow, 1.30 uA at fast).
    Fix: every block bench and pm take their bias from kudtick_bias, enabled by an edge through
    1 kOhm, with the other blocks' gates and the core's wires on its lines; vr and vcm come from a
    real kudtick_timing. Run: each bench at the three corners (blocks configuration).
38. **Bench: a measure that found nothing passed.** ngspice leaves the vector undefined and exits
    0. Fix: every block deck presets each measured vector to -1e30 and quits with an error if one
    is left. Run: a copy of blk_comp whose probe node had moved stopped with "found nothing".
39. **blk_integ: banks far from vr at the sample** (-131 and -94 mV where the bench sets +-10 mV).
    Cause: precharge through 1 MOhm (2.9 us) from a vr that now rises only after the bias starts.
    Fix: 10 kOhm until 2.5 us, then 1 MOhm. Now +-10.00 mV at every corner.
40. **bank_codes: c12_pf 0.5 % high when the sequence started earlier.** Cause: 16*I0 read while
    the bias still settled. Fix: read it over the code-12 ramp itself. 2.966 pF at tt.
41. **pm: the operating point seemed off the settled bias at fast.** Cause: vdd, not the bias: in
    the transient run was high with vt near the comparators' grounded inputs, and their outputs
    drew 57 uA through the bench's 50 Ohm. Fix: run low in the transient (preset, comparators
    parked, as on the chip while the bias starts); the check compares vdd - vbp.

## Core layout (layout/core.py)

42. **Gate contacts on alternate sides.** The kit's generator puts the gate contacts of a
    multi-finger device below L = 0.26 um on alternate sides, so no drain strip could leave it.
    Fix: all contacts on one side (finger pitch 0.63 um instead of 0.48).
43. **Merged vias.** Two vias of one net on one track closer than a via pitch merged into one
    oblong via (KLayout via.1a_b, Magic via.2). Fix: one via per cluster, a metal bar across.
44. **OTA pair fingers half as wide** (LVS: W=10 against 20). Fixed in the device table.
45. **The two comparators loaded unequally** when wired through shared channels (n2 11.9 / 16.1 fF,
    trip points 1.0-1.7 mV apart). Fix: one comparator cell placed twice, A mirrored: 0.3-0.5 mV.
46. **vt beside the ramps** (vt-va 4.0 fF over 35 um). Fix: nets kept apart on neighbouring
    tracks and on metal3; vt-va and vt-vb now 0.9 / 0.7 fF, mostly the pairs' own gate bars.
47. **The drawn core runs the oscillator 1.6-1.9 % slow (not fixed).** Runs: the whole circuit at
    tt with the extracted core (`signoff extract signoff/core.toml`, the netlist copied over
    circuit/kudtick_core.spice in a scratch copy, then `signoff sim signoff/kudtick.toml osc
    --corner tt --samples 0`); the schematic core gives err_pct -0.14 % there. Breakdown, by
    removing groups of the extracted capacitors and rerunning (layout of commit bb1f8b8):

    | extracted core | err_pct |
    |---|---|
    | as extracted (436 capacitors) | -1.899 % |
    | devices only (no capacitor) | -0.184 % |
    | without the capacitors on va and vb | -1.327 % |
    | without those on x, rp, lp and the OTA's gates (not va, vb) | -0.660 % |
    | without rp's seven to the clocks (p1 0.25, sa 0.07, sb 0.06, runb 0.05, p1b 0.02 fF, ...) | -1.044 % |
    | without those on x (30) | -1.773 % |
    | without those on the OTA's gates (29) | -1.828 % |
    | without those on lp (14) | -1.826 % |

    So the ramps' core wiring (va 14.5, vb 16.5 fF: about 0.5 % of a 3 pF bank) costs 0.57 %,
    and less than 0.5 fF from the clocks to the sampling capacitor's right plate costs 0.86 %.
    Mechanism: rp floats between p1 falling and sa (or sb) rising, so the part of p1's edge below
    the switch's threshold (about 0.8 V) lands on rp and is moved to X in the sample; the sample
    switches' own edges give back the like with the other sign. The schematic balances these by
    equal switch sizes; the drawn p1-rp coupling (0.25 fF) is over three times sa-rp's, and at
    Cs = 0.1 pF and vr = 0.33 V one femtocoulomb is 3 % of the frequency. Attempts:
    (1) as drawn: -1.90 %. (2) rp's metal2 tracks kept apart from every clock track (the layout
    script's APART list): p1-rp 0.18 fF, err_pct -1.60 %; adopted (DRC and LVS clean, core_dc
    met at tt). (3) with (2), Cs and Cint doubled (10 x 10 and 20 x 20 um, the same ratio): -1.50 %,
    and the osc window no longer settled (drift 0.058 %): not adopted. The loop with the drawn core
    misses f_err (+-0.7 %) and function_tt (7.88 MHz: 7.873 MHz with (2)), so kudtick.toml still
    simulates the schematic core (pending). Next: the ramps' wiring shortened (the lp switch of
    bank B sits at the far side from vb's comparator) and the three rp switches drawn as one
    matched array, so that p1-rp equals sa-rp and sb-rp.

48. **blk_clkgen timed out.** Symptom: at every corner ngspice had not finished after signoff's 30
    minutes (make test on a fresh clone, 2026-12-23). Cause: `tran 20p 4300n` leaves the largest
    internal step at its default, the print step, so the 4.3 us timeline took at least 215,000
    steps; the timeline had grown by 1 us when bias_ok began to wait for the bias to settle. Fix:
    largest step 100 ps. A/B at tt (scratch copies of the run's deck): 100 ps took 6.5 min, 200 ps
    6.1 min; against each other tw_ns 11.188 / 11.170, tsum_ns 41.089 / 41.045, tmin_ns
    36.822 / 36.756, clk_min_pulse_ns 36.274 / 36.193, idd_ua 5.635 / 5.638; KLU moved the
    power-down current (idd_off_na 5.69 to 7.27) and is not used here. The 20 ps reference (the
    deck as it was, 24.5 CPU minutes): tw_ns 11.188, tsum_ns 41.098, nonoverlap_ns 0.663, tmin_ns
    36.799, clk_min_pulse_ns 36.256, clk_high_ns 60.588, idd_ua 5.666, idd_off_na 5.689,
    reset_in_sample_v 0.60 mV; 100 ps gave 11.188, 41.089, 0.660, 36.822, 36.274, 60.574, 5.635,
    5.688, 0.58 mV: every row's figure within a tenth of its margin. The reference also showed a
    bench slip: f_mhz (not a row) read 10.98 against 8.23 MHz, since the meas that counts four clk
    rises from tss counted the rise at tss itself at 20 ps and not at 100 ps (the supply current
    was over three periods there, then four). Fix: the count starts 1 ns after tss.
49. **core_dc: no figure.** ngspice: too few parameters for kudtick_bias: the bias block had gained
    its vbps port and the core's bench had not. Fixed (vbps left unloaded), and vcm set to the
    design's 0.815 tap of vr. core_dc at tt: trip_mv 10.99 mV (limit 20).

## Sign-off runs

50. **Whole-circuit decks ran out of time.** Symptom: `signoff run signoff/kudtick.toml` on a fresh
    clone at bb1f8b8 (2026-12-23, 6579 s for its spec check) gave no figure for supply (all three
    corners), start (tt, slow) and step (tt, fast): "ngspice had not finished after 30 minutes".
    Cause: eight runs at once on this machine take about three times as long each as one alone
    (osc at tt: 608 s alone, measured again on 2026-12-24, where this note first said 3.5 minutes,
    which no run supports; 850-1100 s among eight; during that run's first 40 minutes
    up to eight scratch runs of the design shared the machine too), and supply (two 6.7-9 us
    transients), start (two instances, 8.5 us), step (14 us) and startup (16 us, slow) need more
    than 30 minutes then. A copy of the supply deck at tt, run alone beside that load, finished
    with dvdd_pct +0.188 %, drift_pct +0.009 and -0.004 %. Fix: patience = 2 and room of 45-60
    minutes for those benches; no window or tolerance changed. The CI time stays over its aim
    (README, Time; pending ci-time).
51. **Standby current at fast (not fixed).** A 2.05 us copy of the start deck at each corner (EN low
    through the supply ramp): 5.6 nA at tt, 0.48 nA at slow, 817 nA at fast (ff, 1.98 V, 85 C),
    against the design's 100 nA. Every node is parked (note 31); what is left is the leakage of
    the whole circuit at 85 C (the clock generator alone 403 nA). Next: a header switch on vdd
    for the power-down.
    Breakdown (operating point of the whole circuit at ff, 1.98 V, 85 C with EN low, scratch deck
    with the circuit as at b740682, 2026-12-24; `show m : id`): 816 nA from the supply, of which
    97 nA is the off PMOS (W=2) of the CLK buffer and 17 x 37.3 nA = 633 nA the off device of 17
    minimum inverters (W=0.42 L=0.15) in the clock generator, the timing block's switch drivers,
    the comparators, the integrator and bias_ok; the L=0.5 stages leak 7.4 nA each. Minimum
    devices leak about 90 nA per um of width there (NMOS; PMOS about 48). So the standby current
    is the off width of the short-channel logic, not any one branch. A header switch leaks in
    proportion to its own width, which must carry the logic's edge currents, and would leave the
    gated nodes drifting rather than parked (FC-5); stacked or longer-channel off devices in the
    parked state of each gate are the other way. Not changed yet.

52. **blk_clkgen at slow: no figure.** Symptom: "measurements found no crossing" (tc5, the fourth clk
    rise of the steady window) at slow in the fresh-clone run of 2026-12-23 (blocks run of .ci/run
    at commit 86ae5b1), so every clock-generator row lacked its slow value and the planted fault's
    row failed without the fault too. Cause: bias_ok comes at about 1.6 us at slow, CLK is
    released about 3.0 us and the steady window starts at 3.29 us, after the forced ca = cb = 1
    stretch that the timeline started at 3.25 us. A first shift of 500 ns was not enough: at slow
    the four steady periods end at 3.85 us and the forced half-periods are 64-77 ns, so the
    second forced fall came after a 300 ns stretch (`signoff sim signoff/blocks.toml blk_clkgen`,
    scratch copy). Fix: the forced stretch from 4.05 to 4.5 us, the arm at 4.6 us, every later
    time after them (tran to 5.3 us, 23 % longer than before).

53. **make test far over its time.** Symptom: .ci/run at commit 79a9a78 did not finish within the
    CI's 7200 s; make test at bb1f8b8 needed over 100 minutes for the whole-circuit part alone on
    8 cores. Cause, by runs (`signoff sim ... osc --corner tt`, then copies of its run.sp in
    scratch folders, ngspice `rusage all`): one osc run at tt takes 608 s alone (6.7 us,
    37,570 accepted and about 53,000 tried time points, 4.5 Newton iterations each, 75 % of the
    time in device evaluation); eight at once take 1.4-1.8 times as long each. The 33 osc runs
    alone are about 330 core-minutes. Tried, each A/B against that osc run (err_pct -0.1321 %,
    drift_pct +0.0006 %):
    - reltol 1e-3: 2.2 times faster, err_pct -0.889 %, drift_pct +0.243 %: the loop's
      equilibrium moves with the charge error; rejected (and with a 2 ns print step -3.54 %).
    - bypass=1 (a device whose terminal voltages have not moved is not evaluated again): 467 s,
      err_pct -0.1095 %, drift_pct -0.0016 %; supply at tt (1042 against 1571 s, both among
      about ten runs): dvdd_pct +0.1759 against +0.1867 %, drift_pct +0.0095 and -0.0043
      against +0.0071 and -0.0071 %. Adopted in signoff/kudtick.toml. err_pct moved by 0.023 %:
      over 0.02 %, under a tenth of f_err's margin (0.057 %); the mismatch row, which had no
      margin, is judged again in the next full run.
    - Bypass in the whole configuration, first full run (.ci/run at 09df231): pm gave no value
      at any corner, since its operating point (after the bias transient) settled with the bias
      core off, 841.6 mV from the transient's vdd - vbp; and the step bench gave no ringing
      figure at any corner, its per-period scatter before the first step 3 sigma = 0.019-0.037 %,
      over 1 % of E1 (without bypass at tt, the same day: 24.55 % and 17.69 %). Fix for pm:
      `option bypass=0` in its .control; pm at tt then gave 60.48-64.46 deg, as before. The step
      bench had the same line for a while, but the .ci/run at that commit (348eac2) ran its
      block benches 38 % slower than the run before and its whole-circuit runs about 8 % slower,
      which put make test near 120 minutes; step keeps bypass, and so gives no ringing figure in
      CI (pending kudtick:spec:ringing) until its deck is shortened. The configurations also run
      side by side now (Makefile). In the .ci/run at ec7ab01 the block benches then took 1069 s
      and 814 s (447 and 350 s alone before the whole-circuit runs at 09df231), and 43 minutes in,
      the whole-circuit run had started 18 osc runs against about 29 at that point of the 09df231
      run: side by side saves little, since the whole-circuit runs keep all eight cores busy for
      their first 55 minutes. That run had not ended when this note was written.
      Every mismatch sample moved by +0.017 to +0.028 % with bypass (mean -0.236 against
      -0.257 %, sigma 0.415 against 0.414 %, mean - 3 sigma -1.482 against -1.4996 %).
    - bypass with trtol=14: 446 s, err_pct -0.1207 %, but the supply window at 1.98 V read
      drift_pct -0.0345 % (row +-0.02 %); rejected. The trapezoidal rule with bypass: 19 % fewer
      iterations, err_pct -0.1376 %, supply drift_pct -0.0200 % (missed); rejected.
    - abstol 1e-10, vntol 1e-5, gear order 3, reltol 2e-4 (each with bypass): iteration counts
      within 13 % of bypass alone, err_pct -0.104 to -0.115 %; not adopted. A 2 ns or 4 ns
      largest step: no fewer iterations (the edges set the step, not the 1 ns print step).
    - The start bench held two instances in one circuit, so each time step served both and the
      edges of both set it: 2336 s at tt among about ten runs. As two runs of one instance in
      turn (alterparam and reset, as supply does): 710 s; start_pulse 62.418 against 62.477 ns,
      standby_ramp 5.84 against 5.59 nA, standby_stop 19.97 against 19.61 nA (that A/B run had
      trtol=14 as well).
    - blk_clkgen at a 1 ns largest step against 100 ps (tt, two runs side by side): 541 against
      770 s; sample_delay 11.137 / 11.199 ns, timing_rule 40.715 / 41.124 ns (missed either
      way), nonoverlap 0.659 / 0.659, no_runt 60.576 / 60.568, clkgen_current 5.668 / 5.635 uA,
      chop_break 0.264 / 0.264, clk_min_pulse 35.725 / 35.926 ns, off current 5.686 / 5.688 nA,
      reset_after_sample 0.564 / 0.576 mV: each within a tenth of its margin. Adopted. At the
      other corners (the .ci/run of 2026-12-24 against that of 2026-12-23, both on a clean
      clone): clk_min_pulse at fast 25.833 against 25.971 ns, a move of 0.14 ns, more than a
      tenth of its 0.97 ns margin there; sample_delay at slow 18.79 against 19.11 ns and
      timing_rule at slow 69.88 against 70.90 ns (both missed either way); at slow no_runt
      63.10 against 63.61 ns and clk_min_pulse 62.79 against 63.60 ns (margins 13 and 38 ns);
      nonoverlap at fast 0.600 against 0.593 ns; chop_break and reset_after_sample within
      0.001 ns and 0.02 mV.
    - Bench order: the long single runs (step 14 us, startup 16 us, start) run after the 33 osc
      runs and so alone at the end. Putting their benches first in signoff/kudtick.toml changed
      nothing: signoff starts the runs in the order of the rows that use them, the locked rows
      first (seen in the .ci/run of 2026-12-24). Shorter step and startup runs are what would
      shorten that tail.
    Not reachable with this circuit: the 150 core-minutes of the aim. The 30 mismatch runs alone
    take about 230 core-minutes at 467 s each, and a shorter osc window is not open: the loop
    dithers with a cycle of about seven periods (per-period frequency 7.964-8.000 MHz at tt), so
    16-period halves are the shortest that agree within the window row's 0.02 %. The way down
    is a cheaper run of the circuit itself: fewer devices in the clock generator (326 of the
    circuit's 540), and a bias that settles in less than the 1 us that bias_ok waits now.

54. **The step bench gave no ringing figure at slow and fast.** Symptom: under the configuration's
    reltol 1e-4 with device bypass, ring.py refused every run (note 53); without bypass
    (`signoff sim ... step`, each corner, 2026-12-24) it gave 24.55 % and 17.69 % at tt, but
    refused the second step at slow (3 sigma 0.0233 % against 1 % of E1 = 0.0230 %) and the first
    at fast (0.0161 % against 0.0133 %). Cause: the simulator's scatter, as the review of the plan
    said (DR-13 asks for reltol 1e-5 in this bench): scratch copies of the slow run gave floors of
    0.0141 and 0.0233 % at reltol 1e-4, 0.0168 and 0.0113 % at 5e-5 (not monotone: 5e-5 is no
    safe middle), and 0.0035 and 0.0027 % at 1e-5, with the figures of the first step 20.95,
    20.79 and 21.03 % (the same within 0.25 point). The per-period frequency at 1e-5 is smooth
    enough to read the settling: at slow locked within 0.005 % from about 4 us, and each step
    settled within 0.01 % about 2.5 us after it. Cost: the slow run of 14 us took about 35
    minutes at 1e-5 among seven to ten runs, against 21 minutes at 1e-4 without bypass and 18 minutes
    with it (the configuration's .ci/run of 2026-12-24), and the step runs come last in
    signoff's order. Fix: reltol 1e-5 without bypass in this bench; one step per corner toward
    1.8 V at slow and fast and both directions at tt, as the architecture's bench table asks; step
    times by corner (the deck writes them to step_times.txt, which ring.py reads with --times):
    tt at 4 and 7 us (end 10 us), fast at 4 us (end 6.5 us), slow at 6 us (end 10 us). The step
    away from 1.8 V is then not run at slow and fast; at 1e-5 in the scratch runs it read 38.83 %
    at slow (1.72 back to 1.62 V) and 22.19 % at fast (1.88 back to 1.98 V; a 14 us
    scratch run with steps at 6 and 10 us, 65 minutes, whose step toward 1.8 V read 23.40 %). Runs of the deck at 1e-5 (`signoff sim ... step --corner C`, four to
    five runs at once): slow 20.755 % (floor 0.0050 %, 24 minutes for 10 us); tt with steps at
    4.5 and 8.5 us, end 12.5 us: 24.948 % and 17.873 % (floors 0.0019 %), 42 minutes. Applied
    to that tt run, 3 us windows (the final value from 2 to 3 us after a step) read 24.900 % and
    17.812 %, a move of 0.06 point, so tt got 3 us windows for CI time.
    Fast with this deck's timeline (one step at 4 us, end 6.5 us; 25 minutes): 24.065 %, floor
    0.0095 % against 1 % of E1 = 0.0145 %. That floor is mostly settling, not scatter: the
    per-period frequency falls 0.017 % from 2.0 to 2.7 us and is flat within 0.001 % after it, so
    the deck's comment that fast is settled by about 2 us is wrong (it is from 2.7 us); and the
    2.5 us after the step read 0.7 point higher than the 4 us of the 14 us run (23.40 %): its final
    window still moves 0.004 %. Neither changes the verdict (the row is missed by more than
    twice); a first step at 4.5 us and a 4 us window at fast are the fix when CI time allows.
    The .ci/run at b740682 (make test 5814 s, 670 core-minutes): slow 20.755 %, fast 24.065 %,
    and no figure at tt: the second step's noise window (5-7 us) still holds the first step's
    settling, 3 sigma 0.0278 % against 1 % of E1 = 0.0181 %. The check of the 3 us windows above
    looked at the final windows only, not at the next step's noise window. Next: 4 us windows at
    tt (steps at 4 and 8 us, end 12 us).
    Fix (d645284): tt steps at 4 and 8 us, end 12 us; fast one step at 4.5 us, end 8.5 us (4 us
    after the step, as slow). `signoff sim signoff/kudtick.toml step --corner tt` at d645284
    (2026-12-24, 59 minutes wall among about eleven runs): 25.286 % and 17.905 %, floors 0.0046
    and 0.0030 %, so both steps give a figure at tt.
    The .ci/run at 37f487d (2026-12-24): tt 25.286 % and 17.905 %, slow 20.755 %, fast 40.565 %
    (floors 0.0046, 0.0030, 0.0050, 0.0019 %): a figure at every corner. At fast the figure moved
    from 24.065 % (step at 4 us) to 40.565 % (step at 4.5 us), with E1 -1.451 against -1.269 %:
    the excursion past the final value stayed about 0.35-0.5 %, while the first excursion depends
    on where the 10 ns edge falls inside a ramp. So one step a corner samples one phase; the figure
    is missed either way (the row asks at most 10 %).

## Forced mismatch and the sigma breakdown (DR-7, FC-4)

55. **A 10 mV offset on the OTA's input pair moves the lock by 0.3-0.4 % (not fixed).** The review
    (DR-7) asks that a forced 2 % mismatch between the two timing sources and a forced 10 mV offset
    on the OTA's input pair each move err_pct by less than 0.05 %, the duty cycle taking them (FC-4:
    under 0.1 % for the offset). Run: benches/forced.sp (`make review-forced`, that is `signoff sim
    review/forced.toml forced --corner tt --samples 0`, 2026-12-24, four osc-length transients in
    turn after `reset`, each measured as the osc bench measures; 40 minutes). The forcings are
    `alter`s of kit instance parameters from .control: source A's threshold (XM1, one instance of
    m=16, so all its units) by +1.536 mV, which a 1 us check run showed to raise its current 2.00 %
    against source B; and delvto of one pair device (Xpa) by +-10 mV (the same check run showed
    +10 mV as a 9.93 mV step of x - vcm with the integrator preset as a buffer; -10 mV was not
    checked apart). A wider W for the source was tried first: +2 % of W gave only +1.23 % of
    current (most likely the model's narrow-width threshold term; not looked into), and an altered
    W makes ngspice print "no model available", which voids the run. `reset` drops an `alter` (read
    back and rerun in the check).

    | case | err_pct | duty_pct | drift_pct |
    |---|---|---|---|
    | nominal | -0.1118 % | 50.053 % | +0.0001 % |
    | source A +2 % current | -0.0898 % | 49.551 % | -0.0013 % |
    | pair +10 mV (delvto of Xpa) | +0.1843 % | 50.004 % | +0.0052 % |
    | pair -10 mV | -0.5073 % | 50.199 % | -0.0014 % |

    forced_source: dsrc_pct +0.022 points (met), with the duty cycle 0.50 point lower: the two
    sources work as meant. forced_offset: dota_pct +0.296 and -0.396 points (missed, both signs,
    against 0.05 and FC-4's 0.1), and the duty cycle hardly moves (-0.05, +0.15 point): the offset
    goes into the period, not into the duty cycle. Linear part 0.0346 point per mV, even part -0.050
    point at 10 mV. An unchopped 10 mV would move the lock by about 10 mV / vr = 3 % (hand estimate,
    vr 0.33 V), so the chopper takes out about eight parts in nine, where DR-7 expected all but a
    second-order rest. Cause not found. Next: the +-10 mV cases again saving x, o1, vt, ch and chb
    over a few periods, to see which sample or swap does not cancel.

56. **Sigma of the lock by block: the OTA's unchopped mirror and the folding sinks lead (FC-4).**
    Run: benches/forced_sigma.sp (`make review-forced-sigma`, 2026-12-24, seven transients in turn,
    63 minutes): one device of each matched group moved by its one-sigma Vt mismatch, one group at
    a time. The sigmas come from the kit's models as the sign-off runs include them
    (libs.tech/combined/continuous/models_fet.spice): delvto carries sw_mm_vth0 * AGAUSS(0,1) /
    sqrt(l*w*mult), with 5.856 mV*um (pfet_01v8) and 3.356 mV*um (nfet_01v8, times its geometry
    factor, 1.128 at W=2 L=2) from models_global.spice; mult is the instance's own (16 for the
    sources; 1 for the m=2 sinks, which then draw one value for both units). A group's sigma is
    |d err_pct| times sqrt(2), both devices drawing.

    | group (device moved) | one sigma | d err_pct | d duty_pct | group sigma |
    |---|---|---|---|---|
    | OTA PMOS mirror (Xta, W=4 L=4, unchopped) | 1.464 mV | +0.174 | +0.019 | 0.246 % |
    | OTA folding sinks (Xsa, W=2 L=2, m=2) | 1.893 mV | +0.086 | +0.037 | 0.122 % |
    | OTA input pair (Xpa, W=20 L=0.5) | 1.852 mV | +0.063 | -0.012 | 0.089 % |
    | comparator A pair (Xp1, W=3.3 L=0.15) | 8.323 mV | -0.013 | +0.613 | 0.019 % |
    | comparator B pair (Xp1) | 8.323 mV | +0.006 | -0.568 | 0.009 % |
    | timing sources (XM1, m=16; 0.67 % of current) | 0.518 mV | +0.014 | -0.170 | 0.020 % |
    | root sum of squares | | | | 0.290 % |

    Against the mismatch row's sigma, 0.415 % over its 30 seeds at tt, the six groups give 0.290 %,
    about half of its variance (0.290^2 / 0.415^2 = 0.49). The comparators' and the sources'
    mismatch go into the duty cycle as designed (0.6 point of duty per sigma of a comparator pair,
    0.17 point per sigma of a source), and their err_pct moves, 0.006-0.014 point, are at the level
    of the simulator's own scatter (device bypass alone moved err_pct by 0.023 %, note 53), so they
    are bounds, not measurements. The pair's one-sigma move (+0.063) agrees with the forced deck's
    linear part (0.0346 point per mV times 1.852 mV = 0.064). The mirror is the largest term: it is
    outside the chopper. The folding sinks are inside the chopper and still move err_pct 0.086 point
    per sigma, more than the pair's 0.063 (note 55). Not forced: the follower, the OTA's cascodes
    and tail, the comparators' mirrors and second stages, the switches, the resistor and the MIM
    capacitors; what the six leave of the row's variance is theirs, or nonlinear. The timing
    sources are simulated as one instance of m=16, which shares one mismatch draw among the 16
    drawn units and so overstates their mismatch (FC-4 asks for separate units; not changed yet).
    Next, by size: the mirror (larger area, or chopped with a settled swap, note 27), then whatever
    makes the chopper leave a ninth of the pair's and sinks' offsets (note 55).

## Recovery and EN phases (DR-5, S-1, S-3)

57. **va forced to vdd: the loop comes back in 7.2 us of the 10 allowed (thin, not changed).** Run:
    benches/recover.sp (`make review-recover` at 37f487d, 2026-12-24, slow, six runs in turn, 93
    minutes among the CI's runs); a first whole run gave the va case 9 us and tools/recover.py
    failed it (still at 7.107 MHz, the clock generator's shortest half-period, 5.6 us after the
    release), and a scratch run of that case alone to 14.4 us, saving the integrator's nodes,
    showed why: the samples taken with va at vdd push the OTA output o1 to 0.37 V, below the
    follower's threshold, so vt sits at 0 V and the clock runs at its shortest half-period (13.8 %
    fast); o1 climbs back at about 85 mV/us (0.48 V at 5 us, 0.82 V at 9 us, 0.89 V at lock) and
    the frequency does not move until about 9 us. The deck now runs that case to 14.4 us. A
    missing-edge watchdog would not see this state, since edges keep coming. Also found by the
    first run: tools/recover.py read the va case as recovered in 0.61 us, since a loop stuck at
    another frequency has a steady final window; it now also requires each run's final frequency
    within a tenth of the band of the median of all runs (tests/test_recover.py, stuck case).
    Whole deck at slow: back within 1 % in 1.03 (vt at 0), 2.85 (vt at vdd - 0.3 V), 7.19 (va),
    2.86 (both latch outputs high), 3.06 (brown-out to 1.0 V) and 2.89 us (plateau); shortest
    period 133.6 ns. In the brown-out and on the plateau run stayed low (bias_ok fell), so the loop
    restarted from its preset rather than sampling with a dead OTA. Next, if margin is wanted: a
    faster slew of o1 out of that state (the OTA's output current), or a clamp of o1 above the
    follower's threshold.
58. **EN in each clock phase at fast.** Run: benches/enphase.sp (`signoff sim review/enphase.toml
    enphase --corner fast`, 2026-12-24, 31 minutes), EN placed from CLK by bench-side XSPICE flops.
    The trigger path adds 1.12 ns of its own (first run: the "1 ns before a rise" fall landed 0.12
    ns after the rise); the deck subtracts it (tlag) and prints where each fall landed. Narrowest
    whole pulse 47.411 ns over all five falls and restarts; CLK parked low after each fall. A 100 ns
    EN low did not keep bias_ok high (bias_en = EN or run falls with run), so each restart took the
    whole bias start and the 16-half-period release, 1.42-1.44 us. Not run at tt or slow.

59. **A stale pending row failed the .ci/run at 37f487d.** Symptom: SIGNOFF FAIL on
    signoff/kudtick.toml with one item, "nothing fails under the pending row kudtick:spec:drift:
    remove the row", after 7622 s; every other failure was on the pending list. The drift row is a
    stretch row, which signoff notes as not measured and does not fail, so a pending row under it
    covers nothing. The same row stood in the runs at b740682 and 09df231 without this item; this
    was the first run in which every other row had a figure (ringing had none at tt before), which
    is the one difference seen. Fix: the row removed; "drift not built yet" stands under a
    colon-less key of the project's own (drift-bench). Not yet run through .ci/run.

## Run time and the sequencer (SC-2, SC-3, SC-7, SR-3, SR-4, SR-5)

60. **Where an osc run's time goes.** Runs: copies of the osc run.sp that `signoff sim` wrote, run
    to 1.6 us with `rusage all` and the raw time points of phi, sa, sb, p1, ra, rb, ch and CLK
    written out (scratch, tt, 2026-12-25). The committed circuit as at 79af2a4: 4546 accepted and
    1506 rejected time points to 1.6 us, 5.6 Newton iterations an accepted point, 67 % of the
    time in device evaluation. From 1.1 us on, 397 points a half-period: 25 of them in the quiet
    stretch before the comparator trips, at the 1 ns largest step, and the rest in clusters of 30-
    60 points, one for each group of edges (the phi edge, each delay-line stage's restore, the
    decode, the comparator), at steps of 10-40 ps for 1-2 ns each. Options tried on that 1.6 us
    run, each alone: abstol 1e-10 and 1e-9, vntol 1e-5, itl4 20, rshunt 1e12 move the count of
    points by under 1 %; bypass off costs 35 % more time; the trapezoidal rule takes 24 % fewer
    points but rang (note 53). So the points come from the edges, and an osc run is cheaper only
    with fewer edge groups, fewer devices to evaluate at each point, or fewer simulated
    microseconds. Memory: each run holds 430-545 MB, most of it the kit's model library
    ("Library pages 520 MB" in rusage); runs side by side slow each other more than their count
    of cores suggests.

61. **Second-cut sequencer: one current-ramp chain for both halves (not adopted).** Built: every phi
    edge, either way, fires an edge pulse (phi against a copy through a 200 kOhm res_high_po and
    an nfet gate) that precharges six timers at once; each timer is a node discharged by a vbn
    unit to a regenerative detector: T1 (t_w), G1 (gap), T2 (t_s), G2 (gap), T3 (t_r) in a chain
    and a floor timer TF (the armed minimum) beside it; the phase of phi only steers the pulses to
    A or B. Its pfets were L=0.25 (standby) and its counter was kept.
    - Attempt 1 (timers' sinks on vbn): blk_clkgen at tt t_w 9.06 / 8.71 ns, t_s 6.15 / 6.14 ns
      (A and B within 0.01 ns), gap 1.63 ns, t_r 8.38 ns, armed minimum 37.8 ns; at slow t_w
      14.1 ns (over 12); at fast armed minimum 28.2 ns. In the whole circuit (osc at tt, two
      runs side by side): 285 s against 220 s for the committed sequencer, err_pct +0.544 %,
      drift_pct +0.071 % (osc_window missed), vt moving 3.6 mV from period to period. 417 points
      a half-period: the edge-pulse cluster alone 75, the T1/G1 and T2/G2/p1/chopper clusters 70
      and 100. Six timers cost as many points as the delay line's nine stages.
    - Attempt 2 (the timers on a private sink line, one vbp unit into a W=2 L=2 nfet diode, so
      that their switching drains no longer kick vbn, which holds the OTA's folding sinks and vt's
      follower sink): vt steady within 0.3 mV, but err_pct -1.081 % and drift_pct +0.080 %. The
      lock moved 1.6 points with the timers' kicks alone: the sample's net charge follows what the
      sequencer does to the bias lines around it. Cause not found; not adopted. What the
      sequencer needs first is a bias line that no switching block touches near the sample.
    - Kept: the first cut's delay line (its paired stages already give A and B equal widths:
      sample_skew 0.024 / 0.113 / 0.231 ns at tt / slow / fast, blk_clkgen, 2026-12-25) with the
      changes of notes 62 and 63. Not reached: fewer edge groups a period, t_w and the timing sum
      at slow (unchanged, pending), intervals that track R*C.

62. **The release counter was a third of the sequencer's devices.** Five static flops and their
    gating, about 100 of the clock generator's 326 devices, evaluated at every time point of every
    run although they switch only during the first microsecond. Fix: a release timer, a node
    precharged while run is low and discharged from run's rise by a W=0.42 L=4 sink on vbn into a
    4 x 4 um MIM unit, and a NAND latch that sets rel only while phi is low (18 devices; 238 in
    the block). Release 390 ns after run at tt, 501 at slow, 219 at fast, against 16 half-periods
    before; the masked start-up half-periods (down to 5.8 ns in the bench's burst) all fall
    inside it; clk_min_pulse 35.9 / 63.0 / 25.8 ns at tt / slow / fast (blk_clkgen). Whole
    circuit at slow (scratch osc, two runs side by side): 197 s against 222 s, err_pct -0.155
    against -0.151 %; CLK starts at 2.20 against 3.16 us. The review runs that start and stop the
    clock, run again with the timer (2026-12-25, circuit at 0bd4f6a): enphase at fast, narrowest
    pulse 46.657 ns over 174 pulses, CLK parked low after every fall; recover at slow, back within
    1 % in at most 7.35 us, shortest period 133.8 ns; startup at slow under ten seeds, settle_pct
    -0.021 to +0.031 %.

63. **Standby: the clock generator's parked leakage.** An operating point of the block alone with EN
    low and the bias off at ff, 1.98 V, 85 C (scratch deck, `print @m...[id]` of every device):
    364 nA, of which 319 nA in seven off pfets (the W=0.84 L=0.15 port drivers of sa, sb, phib,
    chb, run and bias_en, 37 nA each, and the CLK pfet W=2 L=0.15, 97 nA) and 3.7 nA in each of
    15 off W=0.42 L=0.15 pfets. This corrects note 51: its 37.3 nA devices are these W=0.84
    pfets, seen through the on nfet in series with each, not W=0.42 inverters.
    - First try: every pfet of the block at L=0.25. t_w at tt went from 11.1 to 12.1 ns (over
      its 12 ns; the decode's rising edges are slower) and at slow the whole-circuit osc window
      did not settle (drift_pct +0.056 %, margin 2.5 ns smaller). Rejected.
    - Fix: L=0.25 only on the pfets that are off in the parked state: the port drivers at W=1.4
      (both of each pair alike, so phi and phib, ch and chb, sa and sb keep equal edges), the
      CLK pfet at W=3, run and bias_en, and the static latch and request gates; the timed paths
      keep L=0.15. Block: 30 nA. With the larger CLK pfet the NAND3 before it got W=1.26 nfets:
      with W=0.42 CLK rose about 1.5 ns late and its pulse at the armed minimum was 24.85 ns at
      fast against a 26.3 ns half-period (clk_min_pulse 25.79 ns with W=1.26). Whole circuit,
      start bench at fast: standby_ramp 40.1 nA and standby_stop 54.3 nA (808.5 and 822.7 nA
      before).

64. **Shorter osc, supply and startup windows.** The per-period frequency read from CLK written on
    the 1 ns print grid (osc_wave.txt) shows a cycle of about seven periods, 7.965-8.000 MHz at
    tt; read from the raw time points it is not there: the last 30 periods of an osc run at tt
    scatter by 0.009 % (1 sigma, 7.9894-7.9919 MHz). The seven-period "dither" of note 53 was
    the grid's interpolation across an edge, so 16-period windows are open. The lock error
    then decays with the loop's time constant (about 0.36 us at tt), from where CLK starts.
    The 16-period frequency from each start (us), against the run's last 32 periods (raw
    crossings of scratch osc decks run to the old length; tt with the sequencer as committed with
    these notes but for the CLK predriver, slow with the release timer alone, fast with the
    rejected all-L=0.25 variant of note 63):
    - tt, CLK from 1.40 us: 1.65 +0.058 %, 1.90 +0.028 %, 2.15 +0.014 %, 2.40 +0.005 %,
      2.65 +0.003 %; window from 2.5 us.
    - slow, CLK from 2.20 us: 2.20 +0.030 %, 2.52 +0.019 %, 2.84 +0.005 %, 3.16 +0.003 %;
      window from 2.9 us.
    - fast, CLK from 0.89 us: 1.27 +0.076 %, 1.46 +0.036 %, 1.65 +0.017 %, 1.84 +0.008 %,
      2.03 +0.003 %, 2.22 +0.001 %; window from 2.2 us.
    osc and supply now take 16 whole periods from that start (f_first and f_last 8 each), and
    their stop time 17 periods of 2RC after it, plus 8 %. A/B at tt (same circuit, one run of
    each deck): err_pct -0.1290 % (16 periods from 2.5 us) against -0.1346 % (32 from 2.5 us),
    a move of 0.0056 point; drift_pct -0.0075 against -0.0066 %. Runs: tt 4.79 us (6.95 before),
    slow 5.84 (9.20), fast 3.95 (5.89). startup keeps its 10 us and takes its final frequency over
    16 periods (13.5 us run, 16 before): A/B at tt in one 16 us run, settle_pct +0.0070 % with
    the final frequency over 16 periods against +0.0060 % over 32 (final 7.9905 MHz), a move of
    0.001 point. start ends A at 7.5 us and B at 4.5 us (8.5 and 5.5): its figures are the
    narrowest pulse and the standby currents, which the shorter runs cover (start at fast:
    start_pulse 46.77 ns against 47.42 ns before, over more than 40 whole pulses a run).

65. **The bias's start-up tail sets where the window can open (tried, not adopted).** The lock
    error at CLK's start (+0.11 % at tt) is what is left of the bias's start-up: vr overshoots to
    about 3 times its final value 0.3 us after EN and settles with a tail of about 200 ns (vr
    0.351 V at 1.0 us, 0.332 V at 1.5 us, tt). The slow pole is the core's diode P2 (one unit,
    13 uS) holding the 32 timing-source gates (1.2 pF) inside the beta multiplier's loop (loop gain
    about 0.4); with the sources off vbps the tail is 80 ns (scratch copies of the bias bench).
    Tried: P2 as two units at 2 I0 (N2 16 copies and Rb halved, so K and I0 stay): vr within
    0.2 % 1.03 us after EN at tt against 1.57 us (1.26 against 1.85 at slow, 0.88 against 1.36
    at fast), lock error at CLK's start +0.047 % against +0.110 % at tt (whole-circuit osc, raw
    crossings), for one more I0 (bias 6.54 uA at tt against 5.60, over the block's 5 uA row
    already). Weakening the start-up instead (MS at L=4 or 8, P3, P6 and bias_ok's pull-up off
    vbps) made vr settle later (1.2-1.6 us): the overshoot is what pulls vbp, vbn and vbpc off
    their rails quickly. Not adopted: it would open the tt window about 0.25 us earlier (5 % of
    the run) for 1 uA; a start-up that pulls each line hard and stops near its level is the next
    step, with bias_ok taken from the current itself rather than a fixed 1 us.

66. **The window at the crossings, and the extracted core at tt.** review/crossings.toml (make
    review-crossings; osc at four corners of its own, circuit as at b2e0dd6, 2026-12-25): every
    run reaches its 16 periods and prints err_pct: +0.261 % (ff, 1.98 V, -20 C, R and C high),
    -0.148 % (ss, 1.62 V, -20 C, high), +0.216 % (ss, 1.62 V, -20 C, low), -0.182 % (sf, 1.62 V,
    85 C). osc_window is missed at two of them: drift_pct -0.218 % and +0.101 %. Raw crossings of
    those two runs, run longer: the lock error at CLK's start is +1.39 % and -0.88 %, and it is
    within 0.005 % only from about 3.7 and 3.8 us. Cause: the preset puts vt at 0.815 vr, and the
    lock's ratio vt/vr is 0.850 and 0.742 there (0.826 at tt): the comparators' delay is a larger
    or smaller share of the half-period, which a tap of vr does not follow. With the 32-period
    window from 2.5 us the same two missed by -0.058 and +0.050 %. margin_ns at ss, 1.62 V, -20 C
    with R and C low: 10.17 and 14.36 ns (at least 10 asked). Not fixed: a preset that follows
    the comparators' delay, or a faster loop for the first periods, would let every run start
    its window earlier.
    The extracted core in the loop (osc at tt with the core's kudtick_core replaced by hand by
    the extraction that signoff/core.toml's core_dc run uses, the rest as at b2e0dd6 but for the
    CLK predriver's W=0.42 nfets, scratch, beside four other runs):
    149.6 s for 4.79 us (the schematic core: 146.5 s beside one other run), 24,617 time points,
    err_pct -1.905 %, drift_pct +0.040 % (the window not settled), margin_ns 28.1 and 34.6 ns,
    va_start_mv 0.040. So the extracted core costs little time, but its lock settles more slowly
    and sits 1.8 points lower than the schematic's (-0.129 %).

67. **The mismatch row slipped 0.018 % outside its limit.** Symptom: the .ci/run at fccd001 read
    mismatch -1.518 % (mean -0.257 %, sigma 0.420 % over 30 samples at tt) against -1.5 %; the
    .ci/run at 37f487d had read -1.482 %. Cause: the nominal lock moved -0.021 point when the
    release counter left the clock generator (osc at tt with the old window: -0.1326 % against
    -0.1118 %, scratch runs), about the size of the run-to-run moves that tolerances make (note
    53: bypass moved it 0.023 point); the row had no margin to take it. Found on the way: the
    integrator's folding sinks (Xsa, Xsb, m=2) and tail (m=3) were copies with m alone, so each
    pair of drawn units drew one unit's mismatch, sqrt(2) too large (the kit's sigma goes as
    1/sqrt(l*w*mult)); FC-4 asks for arrays as their units, and the timing sources and banks
    already carry mult. Fix: mult=2 and mult=3 on them (core LVS still passes). Run (`signoff sim
    signoff/kudtick.toml osc --corner tt --samples 30`, 2026-12-25): mean -0.253 %, sigma 0.405 %,
    -1.468 to +0.963 %: met by 0.032 %. Still thin; the review's +-1.0 % aim (review-mismatch-aim)
    needs the OTA's mirror inside the chopper.

68. **At reltol 1e-5 the loop settles later than at 1e-4 with bypass.** Symptom: the .ci/run at
    fccd001 gave no ringing figure at tt: ring.py refused the first step (noise floor 3 sigma
    0.086 % against 1 % of E1 = 0.016 %). The step bench's per-period frequency at tt (reltol 1e-5,
    no bypass): +0.45 % at 1.5 us, +0.14 % at 2.0 us, +0.03 % at 2.5 us, within 0.008 % from 2.9
    us; the osc bench at 1e-4 with bypass reads +0.058 % at 1.65 us and +0.005 % at 2.4 us. The
    noise window (2 us before the step) now held that tail, where the release counter had kept CLK
    silent until 2.1 us. Fix: the tt steps at 5 and 9 us, the run to 13 us (12 before). The two
    tolerances disagree on the start-up's last 0.1 %: the osc window's start at 2.5 us rests on
    the osc bench's own tolerance and its drift figure, which the same run measures.

69. **The bias settles in half the time; bias_ok counts from the current (kudtick_bias).**
    Runs: scratch copies of blk_bias's bench (vr of the real timing block, 6 us, en at 0.1 us)
    printing when vr enters and stays within 0.05 % and 0.02 % of its 5-6 us mean and when
    bias_ok rises; `signoff sim signoff/blocks.toml blk_bias`, `signoff sim signoff/kudtick.toml
    bias` and `osc --samples 0` at tt; scratch osc copies with the raw phi crossings written out
    (2026-12-25). Times are after en; before / after at tt, slow, fast:
    - vr within 0.05 %: 1.84 / 2.14 / 1.60 us before, 0.95 / 1.09 / 0.83 us now; within 0.02 %:
      2.02 / 2.34 / 1.76 before, 1.03 / 1.16 / 0.90 now (the aim was 0.45 / 0.7 / 0.35 us:
      not reached).
    - bias_ok: 0.93 / 1.63 / 0.61 us before, with vr still +5.3 / +0.56 / +16.6 % off; now
      0.60 / 0.89 / 0.42 us with vr +2.3 / +0.51 / +6.7 % off: earlier and closer, but not yet
      after the settling (below).
    - blk_bias: idd_ua 5.60 / 4.20 / 7.89 before, 5.53 / 4.10 / 7.81 now (bias_current still
      missed at tt); i0_ua 0.987 / 0.712 / 1.381 before, 0.989 / 0.680 / 1.443 now (the vbp
      line, see below); vr_est_v 0.3304 / 0.2773 / 0.3957 before, 0.3298 / 0.2745 / 0.3986 now;
      hp_v 0.287 / 0.222 / 0.359 before, 0.285 / 0.221 / 0.357 now; hn_v 0.265 / 0.229 / 0.318
      before, 0.265 / 0.217 / 0.327 now.
    - bias, start_us for (a) 1 us ramp, (b) en edge, (c) 1 ms ramp, (d) dip: tt 0.38 / 0.33 /
      0 / 0 before, 0 / 0.12 / 0 / 0 now; slow 1.33 / 0.60 / 0 / 0.59 before, 0 / 0.17 / 0 / 0
      now; fast 0.13 / 0.20 / 0 / 0 before, 0 / 0.09 / 0 / 0 now.
    - Power-down, bias block alone (operating point, en low): 0.46 nA before, 0.14 nA now at
      ff, 1.98 V, 85 C. vr's supply sensitivity unchanged: +0.92 % for +100 mV at tt (DC,
      1.7 and 1.9 V). A +-0.1 V supply step in 10 ns leaves bias_ok high at every corner, with
      its comparator node 0.09-0.10 V under vdd at worst (0.10-0.13 V before).
    - Whole circuit, osc at tt: err_pct -0.0224 % (-0.128 % before), drift_pct -0.0078 %
      (-0.0086 % before, scratch copy), run rises at 0.79 us (EN at 0.1 us; 1.03 us before); the
      per-period frequency from raw phi crossings, against the last 20 periods' mean (their
      scatter 0.011-0.013 %, 1 sigma, so one period cannot show 0.01 %): the 4-period mean within
      0.05 % from the period ending 2.19 us (2.65 us before) and within 0.02 % and 0.01 % from
      2.31 us (2.90 and 4.78 us before). With bias_ok after the settling (MSP at L=4, run at
      1.26 us) the same figures were 2.13 / 2.13 / 3.88 us: the loop released 0.5 us earlier
      into a vr 2 % high still locks sooner. The osc bench still opens its window at 2.5 us.
    - blk_clkgen (the other rows that take their bias from this block): at slow sample_delay
      19.34 ns and timing_rule 72.1 ns (18.82 and 70.0 before, both missed before too; vbp's
      units carry 4.5 % less there), clk_min_pulse 25.06 ns at fast (25.8 before; at least 25).
    What was done, each step kept only if it moved the tt figure:
    - P2 as two units at 2*I0 (note 65's change): tau of the tail 0.2 -> 0.1 us; 0.05 % at 1.17 us.
    - P6 and the bias_ok devices off vbps, onto vbp (vbps loses 48 of its 330 um2 of gate):
      1.06 us. Moving P3 too made vbn, which gates the start-up's pull-up, late: 1.68 us.
    - XSKC, a 5 x 5 um MIM from en to sn: sn rose only 0.1 us after en (the pull-up is two L=15
      devices); now at once. 0.03-0.09 us off every figure.
    - MSP and MSC, pull-downs on vbp and vbpc while sn is high: the sources' cascodes (vbpc,
      0.75 pF) came down only once vbn had, through N5, and vr stayed at 0 until then (0.45 us at
      tt); now vr rises with vbps. 0.05 % at 0.95 us. MSC to vbps instead of vss: 1.09 us. MSP at
      L=2, not 4: with vbp's diode at I0/2 and no sources on vbps (blk_clkgen's bench, short sn
      pulse) vbp came down in 1.4 us at slow and bias_ok at 2.5 us, past that bench's timeline
      (its slow figures were lost); L=2: 1.87 us to run there, 1.79 before.
    - Not kept: MS at L=2 or 4 (1.16 and 1.35 us: the overshoot is what moves the lines); a kick
      into vg from a pfet or a MIM while sn is high, and a second P1 switched in while sn is high
      (overshoot down to 1.2-1.5 times, but 1.08-2.1 us: MNC sees vg rise and stops MS early,
      and vbps creeps down on I0); N1, N2 and their copies at W=5 L=0.5 (0.92 us, but +1.13 %
      of vr for +100 mV against +0.91 %, and twice the offset, on a quarter of the area).
      The tail left is the core's own: vbps (1.5 pF on 26 uS of diode) inside a loop of gain
      about 0.4. 0.45 us would take a diode of about 3 I0 or a kick that lands within 1 % of
      vbps (estimate, not built).
    - bias_ok: the comparator now draws about 0.1 uA (a W=2 L=8 pull-up on vbp against a half
      N1 copy over a 500 um Rd; okn at 0.9 V at 0.57*I0, DC sweep at tt); the delay counts from
      it with DP2 on vbp into a 15 x 15 um MIM. With MSP at L=4 it rose at 1.10 / 1.48 / 0.82 us,
      0.14 / 0.36 / 0.00 us after the 0.05 % point; MSP at L=2 pulls vbp lower in the overshoot
      and DP2 fills most of the MIM then (0.60 / 0.89 / 0.42 us). A 20 x 20 um MIM (1.27 /
      1.69 / 0.91 us) moved blk_clkgen's run to 2.69 us at slow again; DP2 behind an L=15 pfet
      (a cap on the overshoot's current) gave a nearly fixed delay: 1.11 / 2.04 / 0.73 us with
      an 11.5 um MIM. Open: a delay that ignores the overshoot and follows the tail. Tried: I3's pull-down
      through a unit on vbn (okdb fell slowly; I2's crowbar, 28 uA for 10 ns through the
      bench's 100 Ohm, dipped vr 0.06 % at fast), and a pfet from okdb back to okd (it charged
      the MIM at 10-16 uA: -0.07 %). I3 at L=4 and I2 at L=1: vr moves 0.01-0.02 % at the rise.
      In the dip of the bias bench bias_ok now falls while vdd ramps down through 1.44 V (slow)
      and 1.75 V (fast) at 1 V/us (before: at 1.0 V) and rises again 1.2 us sooner at slow.
    - Current: vbnc from the vbn branch (P3 into vbnc, R6 = 306 um at W=0.35 down to vbn's
      diode; vbnc - vbn = I0*R6, PTAT), no separate 0.21 uA branch; N6 carries the start-up's
      current past R6 (without it vbn came up late: 1.20 us). vbp's diode as two units at I0/2
      from a W=5.1 half copy. N2S, a W=2 L=0.5 switch on en, keeps the 16 N2 copies off vbps in
      power-down (they leaked 0.52 nA at ff/85 C).
    - The lock moves with the lines' impedance, not only their level (osc at tt, scratch
      copies, err_pct): every line as before but P2, the loads and the start-up -0.028 %; vbn
      from two units at I0/2 (vbn +1.7 mV) -0.207 %, the same at W=2.05 (vbn within 0.1 mV)
      -0.221 %; vbpc at I0/2 -0.060 % (its tail held vr: with vbp at I0/2 too, 0.05 % at 1.38 us
      at slow); vbp at I0/2 +0.040 %; vbnc through R6 -0.098 %; P2 as one unit, the lines as
      before, -0.024 %.
      Kept: vbn at a full I0 on one unit. The vbp pair sits 4.5 % low at slow and 4.5 % high at
      fast in i0_ua (the series pair and the single unit part with the corner); its cost is the
      price of the 0.5 uA.

70. **Lean sequencer: two one-way ramp chains (adopted).** Built (circuit/kudtick_clkgen.spice):
    chain N runs while phi=0 (sa, ra), chain P while phi=1 (sb, rb). Each stage is a ramp node
    precharged to vdd by a pfet while its chain is idle and discharged by a switch and a vbn sink
    once the previous stage's output has risen; a detector (pfet 0.42/1, nfet 0.42/0.15) gives the
    output. Stages W (t_w), O (p1-to-S), S (t_s), G (gap; the chopper swaps here), R (t_r), D (guard,
    output done) and beside them F, the runt floor (SR-4), from the same start; the request is taken
    when done and the floor are both out. A chain precharges all at once on the phi edge that ends
    its phase, so that edge group is the phi edge's own. Chain P also runs while run=0 with the bias
    on, so the first half-period is armed with no sb or rb pulse (first phi fall 5.95 ns after run
    on the bench's burst, sa, sb, ra, rb below 1 mV before it; scratch run at tt); with the bias off
    both chains are precharged and every ramp node sits at vdd through an on pfet (no park
    switches). The chains share the sinks of O to D (one chain's switch of a stage is on at a time),
    so S and R of A and B run on the same devices. The chopper's break-before-make NOR pair is itself
    the latch between the two G outputs (ch = NOR(n_g, chb), chb = NOR(p_g, ben, ch); without ben the
    operating point once sat at the pair's balance point, 24.8 uA at power-down).
    - blk_clkgen (2026-12-25), tt / slow / fast: t_w 7.43 / 13.58 / 5.16 ns, ts_skew 0.048 / 0.043 /
      0.031 ns, gap 1.06 / 1.87 / 0.64 ns, t_r 7.74 / 13.95 / 5.06 ns, guard (reset fall to done)
      1.74 / 3.57 / 1.00 ns, tsum 23.7 / 44.0 / 15.7 ns, nonoverlap 0.98 / 1.81 / 0.62 ns, chop_gap
      0.29 / 0.56 / 0.18 ns, armed minimum 35.4 / 50.1 / 27.9 ns, clk_min_pulse 33.7 / 50.1 / 26.3 ns,
      idd 6.55 / 5.53 / 8.83 uA, idd_off 3.85 / 0.99 / 15.5 nA, release 349 / 528 / 206 ns,
      reset_in_sample 0.5 / 0.3 / 1.1 mV. Before: t_w 11.2 / 18.8 / 8.1 ns, tsum 40.8 / 70.0 / 29.8 ns,
      idd 6.0 uA at tt. At ss, 1.62 V, -20 C with R and C low (scratch copy of the slow run): t_w
      7.9 ns, tsum 24.5 ns, armed minimum 29.9 ns.
    - The floor's sink: W=0.42 L=2 spread the armed minimum 1.48 from fast to that crossing (27.5
      against 40.7 ns, over the 36 ns that leaves 10 ns under its 46 ns half-period); W=1 L=5
      spread 1.09 (26.0 / 28.3 ns): the narrow device's threshold moves with process and
      temperature. Adopted W=1 L=6.
    - Time points, tt: block bench 381 a phi half-period before, 318 after (the
      bench's bias block and comparator stand-in keep their own); whole circuit (osc, scratch copies with the raw points written) 416 before and 344
      after, 36797 against 30509 transient points, 103.3 against 78.3 s of ngspice. Clusters a
      half-period after: the phi edge (about 54 points), W/O end (55), S end with G, the reset's
      start and the chopper swap (about 90, most of it the bank's reset and the OTA's response),
      R end with D (45), the comparator trip (28); the floor's own edge costs about 3.
    - The chain's kicks on vbn move the loop's lock. First cut with unit sinks (W=2 L=2) on every
      stage: osc at tt err_pct +0.510 % (against -0.128 % before), drift -0.004 %. With every
      chain sink gated from a buffered copy of vbn (scratch): -1.114 %; with one group at a time on
      the copy: O +0.50 points, S +0.30, W and F +0.60, G -0.09, the rest about +0.3. Cause: a
      sink's gate charge changes when its drain leaves the triode region at the stage's start and
      comes back when its ramp ends, and vbn also holds the OTA's folding sinks and the
      comparators. Longer intervals moved it too (t_w 7.7 to about 11 ns: -0.16 point; t_r to about
      11 ns: -0.22; t_s to 7.8 ns: -0.01). Smaller sinks on every stage (W and L x 0.5 / 0.6 / 0.7):
      -0.32 / -0.28 / -0.12 %, but every interval about 30 % longer and the margin 9-21 ns less.
      Sinks of O and D at a tenth of the area (W=0.42-1.8, L=0.15-0.5) carried a fifth of the
      current and tracked badly: t_w 26.6 ns at slow. Adopted: O on W=3 L=0.5 (a third of a unit's
      gate area at about its current) and S on W=1.4 L=1 with its MIM from 1 x 1.7 to 1 x 1 um:
      -0.151 % with the narrow floor sink, +0.135 % with the W=1 L=6 one (its larger gate kicks at
      the phi edge). Whole circuit as committed (signoff sim osc, --samples 0), tt / slow / fast:
      err_pct +0.135 / -0.318 / +0.147 % (-0.128 / -0.148 / -0.079 before), drift_pct -0.012 /
      -0.013 / -0.004 %, margin_ns 39.9 / 40.1 / 32.2 (27.4 at tt before), idd 52.4 / 38.9 / 74.8 uA.
      The lock hangs on what the sequencer does to vbn, as in note 61; a bias line for the sequencer
      that no sampling block shares, with the centring knob set again, is the clean fix.
    - Not reached: t_w at slow (13.6 ns against 12) and the timing rule at slow (44.0 ns against
      35): the chain's intervals spread 2.6-2.7 from fast to slow against the delay line's 2.3, and
      t_w's 5-12 ns window needs under 2.4. A detector with a threshold near vdd - |Vtp| (pfet
      0.84/0.5 against nfet 0.42/0.5) spread 2.68, the one adopted 2.55 (first cuts). clkgen_current
      6.55 uA at tt against 3. Charge through each pfet from vdd (scratch profile of the block
      bench, tt; the sum is 7.2 uA, some of it circulating): port drivers 2.5 uA (CLK 0.83, ch and
      chb 0.69, p1 0.22), the ramp nodes' precharge 1.7 uA (each node is recharged from 0 to vdd once
      a period, the detector's gate included), the detectors 0.9 uA, decode and latches 2.1 uA. Devices 239 against 238:
      the gain is in edge groups, not devices. The planted fault (tests/faults/reset_overlaps_sample
      .patch) is re-cut: ra decoded from stage O instead of G.

71. **The sequencer and the faster bias together: bias_ok after the settled current, the preset,
    the lock's centre and the windows.** Runs: `signoff sim signoff/kudtick.toml osc --samples 0`
    and `supply --samples 0` at each corner, and blk_clkgen, with the raw phi, vr and vt points
    written out by scratch copies of the decks (2026-12-25); per-period frequency from interpolated
    crossings, 4-period means against the run's last 20 periods.
    - bias_ok at the helper's 15 x 15 um delay (note 69) rose with vr still +2.3 / +6.7 % off at
      tt / fast, and the whole circuit then started its loop from the bias's overshoot: +10.4 % at
      tt and -16 % at fast at the first phi edge, within 0.01 % only from about 3.0 and 2.5 us;
      err_pct +0.40 / -0.17 / +0.30 %, drift_pct -0.015 / +0.007 / +0.022 % (fast over its row).
      With 20 x 20 um (bias_ok 1.27 / 1.69 / 0.91 us after en, vr within 0.005 %, note 69) the
      first phi edge comes at 1.39 / 1.97 / 0.97 us with the error at +0.13 / -0.74 / +0.73 %: the
      preset's own. Adopted 20 x 20 um; blk_clkgen's timeline moved 0.75 us later for it (run
      rises at 2.37 us there at slow; the forced half-periods at 4.10-4.55 us, arm at 4.65 us).
    - The preset: the lock's vt/vr is 0.825 / 0.810 / 0.838 at tt / slow / fast (time-weighted over
      the last 1.5 us); the preset sits about 0.003 above the tap. The tap moved from 0.815 to
      0.818 (XRT L=15.71, XRB L=74.81, R unchanged at 21.42 kOhm), centred on tt, where the 30
      mismatch samples run: tt starts within 0.3 %, slow 0.8 % low and fast 0.8 % high.
    - The lock's centre. With the sequencer and the new bias the lock read +0.40 % at tt. With
      every sink of the clock generator on a private copy of vbn behind 100 kOhm and 1 pF (scratch)
      the lock fell to about -1.0 % at tt and -0.63 % at slow, still settling (drift +0.21 and
      +0.09 %): what the sequencer's sinks do to vbn at each edge moves the lock by about +1.4
      points, and the circuit without it would sit outside f_err at tt. Not found: where that
      charge reaches the sample (vbn also holds the OTA's folding sinks and the comparators'
      loads). Kept as the centring knob for now, named in the clock generator's netlist: the floor
      timer's sinks W=1 L=3 (gate 3 um2, W=1 L=6 before) with its MIM W=1 L=3 (floor time kept);
      tried at tt: floor sink W=0.5 L=3 +0.121 %, stage O's sink at half width +0.316 %, W=1 L=3
      +0.032 % (MIM L=2: clk_min_pulse 21.2 ns at fast; L=2.6: 24.7 ns; L=3: 26.4 ns). Figures
      as committed: err_pct +0.094 / -0.296 / -0.113 % at tt / slow / fast. The supply row moved
      with it: dvdd_pct +0.138 / +0.338 / -0.059 % (+0.198 / +0.186 / +0.200 before): the kicks'
      share changes with vdd. A sequencer bias line that no sampling block shares, and the
      missing -1 % found, are the clean fix (pending lock-centre).
    - Windows (16 periods from the first CLK rise after): osc 2.3 us at 1.8 V (2.5 before), 4.2 us
      at 1.62 V (2.9), 3.6 us at 1.98 V (2.2; 2.1 us in the .ci/run at 933feb9, see below); supply per corner and supply, at 1.62 / 1.98 V:
      2.5 / 2.7 us at tt, 4.2 / 3.0 us at slow, 2.2 / 2.1 us at fast (one start for both before).
      From the raw crossings, within 0.01 % from about 2.3 us (tt), 3.6-4.2 us (slow, a slow
      creep of -0.015 % to 4.5 us), 1.9 us (fast); supply at tt 1.98 V from 2.8 us, at ss 1.98 V
      from 3.0 us. osc drift_pct -0.0115 / +0.0136 (window from 4.0 us) / -0.0049 %; slow's
      window then moved to 4.2 us for margin. The review's crossings (make review-crossings at
      933feb9): drift_pct -0.153 % at ff, 1.98 V, -20 C with R and C high, whose lock sits at vt/vr
      0.850, 3.5 % above the preset (+2.76 % at the first phi edge, within 0.01 % from 3.6 us in a
      longer scratch copy); osc's 1.98 V window moved to 3.6 us (the fast corner's run 3.85 to
      5.2 us), and the four crossings then read drift_pct +0.0026 / +0.0093 / -0.0085 / +0.0015 %,
      err_pct -0.064 / -0.297 / +0.181 / -0.039 %, margin 20.24 ns at ss, 1.62 V, -20 C with R
      and C low (10.17 ns before).
    - The review runs that start and stop the clock, again with the circuit at ffd6763
      (2026-12-25): recover at slow, back within 1 % in at most 3.99 us (va forced to vdd; 7.35 us
      before), shortest period 118.9 ns; enphase at fast, narrowest CLK pulse 47.109 ns over 144
      pulses, CLK parked low after every fall; startup at slow under ten seeds, settle_pct -0.010
      to +0.019 %.

72. **Where the osc run's time goes now, and what is left of the 3 times.** Runs: the osc run.sp
    that `signoff sim` wrote at tt at 79af2a4 and at 933feb9, started together with nothing else
    running (2026-12-25): 189.6 s against 74.2 s, 2.55 times; a copy of the new one with the raw
    phi points written out and `rusage all`: 19,417 accepted and 7,556 rejected time points for
    4.59 us, 71.8 s of analysis of which 47.1 s device evaluation. Before run (0-1.25 us) the
    bias's start-up costs about 1,400 points; from run on, 5,500 a microsecond, 344 a phi
    half-period: the phi edge (53 points in its first ns), the W/O end with p1 falling and the
    sample opening (53), the sample's end with the gap, the reset's start and the chopper's swap
    (87), the reset's end with done (50), the floor (about 3), the comparator's trip (28), and
    about 40 at the 1 ns largest step in between. Four of the five groups are analog events of the
    core and the banks, which fewer logic edges no longer shorten; the clock generator's 228
    transistors are 55 % of the 411 that the simulator evaluates at each point (the step bench
    runs without device bypass, so there they all count: 40.7 minutes against 41.8 before).
    Tried, not adopted: a 2 ns largest step (tran's fourth argument): 18,301 accepted points but
    7,899 rejected, 80.1 s alone (slower), err_pct +0.087 against +0.092 %. Device bypass in the
    step bench at reltol 1e-5 (copies of the .ci/run's step decks at 933feb9, two beside each
    other): ring_pct 31.126 % at slow (29.765 % without) and 46.246 % at fast (48.519 %), floors
    0.0229 and 0.0092 %: the figure moves 1.4-2.3 points, so the bench keeps bypass off. Next: fewer
    transistors in the clock generator's decode and latches (the run latch, bias_en, the rel latch
    and the request gates are static for whole runs), and a loop that starts nearer its lock at
    slow, where the window opens at 4.2 us.

## Limits still missed

### ringing (step.ring_pct <= 10 %)

- Attempt 1 (this first cut, make test on 2026-12-23): 30.6 % and 20.3 % at tt (down and up
  steps), 19.2 % and 19.8 % at slow; at fast the first step reads 26.8 % (ring.py's function
  applied by hand to that run's CLK file) and the second is refused: its pre-step window holds a
  real period-to-period scatter of about 50 ppm (3 sigma 0.016 %) against an E1 of 1.19 %, so the
  step bench needs tighter tolerances at fast (reltol 1e-5) to give a figure there. What the per-period frequency shows
  at slow: the period that holds the 10 ns supply edge is 3.7 % short (the edge lands inside a
  ramp), the next ones undershoot the final value by 0.7 % and recover over about 3 us. The slow
  recovery is the bias current re-settling (the same tail as note 25), seen through a frequency
  that moves about 0.3 % for 1 % of source current. Next: take the sources' gate filter off the
  beta multiplier's own diode (its 1.4 pF loads the bias loop), and find the fixed charges that
  make the frequency depend on the current (the ramp-node and sampling switches' charge against
  C*vr).
- Attempt 2 (second cut: threshold ratioed to vr by the resistor's tap, sources on a private
  diode line without the gate filter, bias_ok after the bias settles; step bench at tt with steps
  at 6 and 10 us): 0.48 % (down step) and 70.5 % (up step). The per-period frequency after the up
  step: +1.76 % (the period holding the edge), then -1.24, -0.78, -0.39 % decaying with the loop's
  tau (~0.25 us). A 6.5 us run with one down step at 4 us, saving the bias lines, vt, vcm, o1, X and
  the timing current (scratch copy of the step deck at tt) showed the cause: the timing current
  dips 6.7 % and comes back to -2.5 % over ~0.4 us (the private diode line lags vdd by ~5 mV at the
  edge, and its feeder copy's channel-length modulation adds 1.5 % per 100 mV to the core's 0.9 %);
  while the current moves, the ramp integrates an average that the sampled vr does not see, the
  integrator takes wrong steps, and the loop then works them off. The slow, opposite excursion is
  what the figure counts.
- Attempt 3 (sources on the bias core's own diode, the switching blocks on a copy; the same
  scratch run): after the down step the periods read -1.75 % (edge), -0.17, +0.35, +0.22, +0.15 %:
  ring about 20 %. The current dips 4.7 % and settles to -0.9 % (the core's own supply
  sensitivity) over ~0.3 us. Analysis: the wrong integration is about the lag of the sources' gate
  behind vdd times its recovery time, which is C_vss/gm of that line: decoupling it to vdd does not
  change the product. What is left: a bias core with cascoded mirrors (its 0.9 % per 100 mV is the
  channel-length modulation of P1 and N2, whose drains follow vdd), which at 1.62 V and ss, -20 C
  has no room for an NMOS cascode under the core diode (vbps at 0.44 V there). The row stays
  pending with attempt 3's figure as its best; the whole-corner figure comes from the make test run.
- Attempt 4 (diagnosis by runs, no circuit change): which path carries the excursion past the
  final value. Scratch copies of the step deck at tt, run to 8 us without device bypass, one down
  step at 6 us, saving vr, vt, vcm, o1 and the timing current; each variant changes one thing with
  an ideal element (in the scratch copy only). Per-period E1 / E2 / ratio, from the periods'
  frequency against the mean of 7.5-8 us:
  - as built: -1.76 / 0.41 % / 23 %. Per period, vr and the timing current dip 4.6 % and recover
    to -0.95 % over about 0.4 us; vt follows vcm (0.815 vr) at once, so the period after the edge
    is only -0.10 %, but two periods later vt stands 1.3 % under its final ratio to vr (0.8016
    against 0.8125) and the loop works that off with a decay of about 0.6 a period: that is E2.
  - the follower's sink an ideal 0.99 uA: -0.90 / 0.45 % / 50 %. The follower's Vgs moving with
    its bias is half of E1 and none of E2.
  - the follower's drain on a steady 1.8 V: -1.88 / 0.32 % / 17 %.
  - the core's vbp and vbn held (vsg and vgs frozen from 5.95 us): +1.35 / 0.035 % / 2.6 %, but
    the frequency then settles 0.66 % lower at 1.7 V (0.04 % with the bias free): the core's bias
    following the timing current is what keeps the locked frequency off the supply, and its
    transient is what carries E2.
  - vbp held for the two comparators alone: -0.70 / 0.65 % / 93 %; vbp and vbn held for the
    integrator alone: -0.97 / 0.49 % / 51 %. Neither path alone carries E2; both together do.
  So the excursion comes from the core's bias lines moving during the supply edge's recovery
  (the comparators' delay and the integrator's currents, together), not from the follower or its
  drain. A cure has to keep the core's bias ratioed to the timing current at DC while it does not
  dip on the edge: supply rejection in the bias core itself (the cascoded mirrors of attempt 3's
  analysis), or a slower integrator, which would lengthen every whole-circuit run. Not built.
- Figures with the step bench as it stands (.ci/run at 37f487d): 25.286 / 17.905 % at tt,
  20.755 % at slow, 40.565 % at fast; best of all runs 17.873 % (tt, up step). Unmet after four
  attempts; stays pending until the whole specification is built.
- Re-read with the two ramp chains and the faster bias (.ci/run at 933feb9, 2026-12-25, not a new
  attempt): 36.906 % and 28.423 % at tt, 29.765 % at slow, 48.519 % at fast, worse than the
  22.3 / 15.5 / 18.6 / 34.2 % before. The lock now leans on the sequencer's kicks on vbn, whose
  share moves with vdd (the supply row went from +0.186 to +0.337 % at slow; note 71): a supply
  step moves that share at once, on top of the bias lines' dip.

### Block budgets (signoff/blocks.toml)

- comp_delay: 11.4 ns at slow against 8 ns after the L=0.5 change of note 26 (attempt 1); with the
  bias from kudtick_bias 10.6 / 12.6 / 9.8 ns at tt / slow / fast; the park switches of note 31 add
  about 0.3 ns.
- sample_delay and timing_rule: attempt 1 as handed over (16.0 and 54.6 ns at slow); attempt 2 is
  note 34 (three stage variants, none adopted): 19.0 and 70.1 ns at slow, 41.7 ns sum at tt.
  Attempt 3 is note 61 (a chain of current-ramp timers for both halves, built and not adopted:
  t_w 14.1 ns at slow, the lock moved by the timers' kicks). Attempt 4 is note 70 (two one-way
  ramp chains, adopted): t_w 7.4 / 13.6 / 5.2 ns and sum 23.7 / 44.0 / 15.7 ns at tt / slow /
  fast (11.2 / 18.8 / 8.1 and 40.8 / 70.0 / 29.8 ns with the delay line); timing_rule now met at tt.
- clkgen_current: 5.4 uA at tt against 3 uA (attempt 1); 5.7 uA, broken down in note 35; 6.0 uA
  with the release timer and the wider parked-off drivers (notes 62, 63); 6.55 uA with the ramp
  chains of note 70, broken down there.
- bias_current: 5.6 uA at tt against 5 uA since the switching blocks got their own bias line
  (note 28, attempt 1).
- bias_current, attempt 2 (note 69): 5.53 uA at tt with P2 at 2*I0, vbnc from the vbn branch and
  vbp's diode at I0/2. A vbn or vbpc at I0/2 would reach 5.0 uA but moved the lock (-0.08 and
  -0.03 point) or held vr's tail; not kept.
- ramp_parasitic: 0.57 / 0.51 / 0.68 % at tt / slow / fast against 0.45 % (blk_rampcap, first
  run; not yet broken down).
