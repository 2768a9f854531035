# Kudtick design review table

One line for each finding of the plan's review (DR-1 to DR-15) and of its second review (S-1 to
S-4): where its test lives, its last figure and the run that made it, or plainly "not built yet".
All figures are schematic (no block is drawn yet). "blocks" means `signoff sim signoff/blocks.toml`,
"kudtick" `signoff sim signoff/kudtick.toml`; the full runs are `make test` on 2026-12-23 at commit 5222808 (signoff run on both configurations), named "make test" in a line.

| Finding | Test or run | Last figure, and the run that made it | State |
|---|---|---|---|
| DR-1 headroom at 1.62 V | blocks: blk_bias vr_est_v, blk_comp cm_room_mv, blk_integ vcm_margin_mv (rows vr_window, comp_room, integ_room); osc prints vt_v | vr 0.330 / 0.277 / 0.396 V; comparator room 484 / 135 / 867 mV; OTA room 366 / 101 / 651 mV at tt / slow / fast (make test); at ff/85 C/1.62 V the block helpers' runs of earlier versions gave vr 0.385 V, comparator room 501 mV, OTA room 293 mV | met at the three corners; the crossing was run on earlier versions of the comparator and integrator only; the other crossings not run |
| DR-2 stray charge | osc prints va_start_mv and err_pct at every corner; blk_timing va_start_mv (row reset_residue) | va_start_mv 0.030 (tt), 0.005 (slow), 0.073 mV (fast) in osc; err_pct -0.14 / +0.12 / -0.21 % (make test); blk_timing va_start_mv 0.030 / 0.008 / 0.067 mV (make test) | the planted fault "P1 bottom-plate switch opened last" is not built; an ordering of the Cs switches (right plate opens first) was simulated at tt and moved err_pct by -0.11 %, not adopted (design notes) |
| DR-3 threshold range and integrator gain | osc prints vt_v; blk_integ gain_db at vt 0.15 / 0.30 / 0.45 V (row integ_gain) | gain 77.8-79.9 dB (tt), 79.1-80.3 (slow), 75.8-78.6 (fast) (make test); vt_v at lock 0.269 / 0.224 / 0.323 V (make test) | met at the three corners |
| DR-4 sequencing at the shortest half-period | osc prints margin_ns (both banks); blk_clkgen rows sample_delay, timing_rule, nonoverlap; the latch takes a request only when armed | margin_ns 29.4 and 33.9 (tt), 22.8 and 29.1 (slow), 22.6 and 26.4 (fast), banks A and B (make test); the clock generator misses its own t_w and timing-rule budgets at slow (pending) | the crossing ss/-20 C/1.62 V with low R and C and the mismatch run of margin_ns are not run; the count of periods with both latch outputs high is not built |
| DR-5 dead-lock and release | the whole-circuit recovery deck | not built yet (pending review-recovery); the clock generator arms the latch only after the finished bank's reset, so the sample and reset always happen | not built yet |
| DR-6 ramp-node parasitic | ramp-node capacitance deck; blk_timing err_pct (t_cross against R*C on the block) | the deck is not built yet (pending review-rampcap); the block's own ramp is +0.39 % (tt), +0.25 % (slow), +0.42 % (fast) longer than R*C (make test) | not built yet |
| DR-7 mismatch of the timing current and OTA offset | osc with 30 samples (row mismatch); forced-mismatch deck | 30 seeds at tt: mean -0.23 %, sigma 0.40 %, mean - 3 sigma -1.42 %, mean + 3 sigma +0.95 %, worst sample -1.09 % (make test); duty_pct 49.7 % at nominal; the forced 2 % / 10 mV deck is not built yet (pending review-forced-mismatch) | sources equal and swapped every half-period; the OTA's input pair chopped with phi |
| DR-8 steering break and compliance | blk_timing drain_peak_v (row drain_compliance) | drain peak 0.398 / 0.403 / 0.411 V, margin to vdd - 0.5 V 0.90 / 0.72 / 1.07 V (make test) | osc and supply do not print the drain peak yet; the planted fault (extra buffer on the reset) is not built |
| DR-9 phase margin in every state | pm bench, twelve states (p1, sa, sb, open, comparator in below and above vt, vt at 0.15 and 0.45 V, both chopper phases) | 61.7-65.6 deg (tt), 63.0-67.2 (slow), 59.7-63.6 (fast) (make test) | met |
| DR-10 reference R and C | osc reads R as the timing resistor's voltage over its own body current, and C from the banks' own capacitors and the off trim switches' junctions; prints r_kohm, c_pf | r_kohm 21.40 / 23.66 / 19.00, c_pf 2.919 / 3.376 / 2.503 at tt / slow / fast (make test) | the off switches' gate overlap (under 1 fF each) is not counted, said in the bench |
| DR-11 trim rows and unit size | benches/blocks/bank_codes.sp (plain ngspice); trim rows | C(0)/C(12) = 0.786, C(1)/C(12) = 0.803, C(31)/C(12) = 1.339 at tt, slow and fast (plain ngspice run of bank_codes.sp) | not a signoff bench yet; the trim rows need the model (pending) |
| DR-12 CI time | README, section Time | .ci/run on a clean clone 3436 s wall on 8 cores; make test 64 minutes, 355 core-minutes (2026-12-23); bench by bench in the README | recorded |
| DR-13 ringing figure | tools/ring.py with tests/test_ring.py; step bench | ring_pct 30.6 and 20.3 % (tt), 19.2 and 19.8 % (slow), no figure at fast (floor over 1 % of E1 before the second step) (make test); the measurement's own tests pass (14 tests) | the row is missed and pending |
| DR-14 bias start-up figure | bias bench: 1 us ramp from 95 % of vdd and EN edge, clipped at 0; also a 1 ms ramp with EN tied to vdd and a dip to 1.0 V (S-2) | 0.35 / 0.29 us (tt), 1.25 / 0.54 us (slow), 0.10 / 0.17 us (fast); 1 ms ramp and dip 0 at every corner (make test) | met |
| DR-15 self-test logic hang and wrap | Icarus cases | not built yet (pending kudtick:spec:logic_bench) | not built yet |
| S-1 latch racing with vt low and both banks high | the clock generator accepts ca or cb only when armed (after the other bank's reset); blk_clkgen tmin_ns with ca = cb = 1 held | tmin 31.4 ns (tt), 49.4 (slow), 26.5 (fast): the latch waits for the sample and reset each half-period (make test) | fixed in the design; the whole-circuit forced-state run (vt at each rail, both banks high) is not built yet (pending review-recovery) |
| S-2 bias start-up on a slow supply ramp | bias bench case (c): 1 ms ramp with EN tied to vdd; case (d): dip to 1.0 V and back; the start-up is static, no capacitive kick | start_us 0 (up before 95 % of vdd) at every corner (make test) | fixed |
| S-3 runt clock when EN falls while CLK is high | run is held while phi is high and bias_en = EN or run; blk_clkgen clk_high_ns with EN falling about 1 ns after CLK rises (row no_runt) | 60.6 / 60.8 / 60.5 ns, a whole half-period of the bench (make test) | fixed in the design; a whole-circuit run lowering EN in each clock phase is not built yet (pending review-en-phases) |
| S-4 ringing figure hid ringing under 3 sigma | ring_pct = 100*E2/E1 with nothing subtracted; a run whose 3 sigma floor exceeds 1 % of E1 fails; the step bench runs at the configuration's gear, reltol 1e-4, and the floor check says whether that is tight enough | see DR-13 | fixed in the measurement; the row itself is missed |
