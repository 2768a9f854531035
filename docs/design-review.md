# Kudtick design review table

One line for each finding of the plan's review (DR-1 to DR-15), of its second review (S-1 to S-4),
of the review of the first cut (FC-1 to FC-8) and of the reviews of the drawn core and of the
second-cut plan (SC-1, SC-2, SC-3, SC-7, SR-3, SR-4, SR-5; the others of those reviews come with the
extracted core in the loop): where its test lives, its last figure and the
run that made it, or plainly "not built yet". Every whole-circuit figure is schematic: the core is
drawn and passes DRC and LVS, but the whole-circuit benches and pm do not simulate it yet, and with
it in the loop f_err, function_tt and pm fail (SC-1; signoff/pending, layout-core-in-loop).

Runs named below:
- "kudtick run": the `signoff run signoff/kudtick.toml` of .ci/run on a clean clone at commit
  37f487d, 2026-12-24 (device bypass on but in pm and step; that run failed on one stale pending
  row, kudtick:spec:drift, removed since; its figures equal those of the run at 09df231 that the
  table cited before, and its pm figures those of the run at bb1f8b8).
- "blocks run": the `signoff run signoff/blocks.toml` of the .ci/run at commit 09df231,
  2026-12-24 (every block bench, blk_clkgen at a 1 ns largest step).
- "CI run 12-25": the `signoff run signoff/kudtick.toml` and `signoff run signoff/blocks.toml` of
  .ci/run on a clean clone at commit b3f4630, 2026-12-25 (the clock generator with its release
  timer, osc and supply over 16 periods); the lines that cite it were brought up to date with it,
  the others still cite the runs above.
- "CI run 933feb9": the `signoff run signoff/kudtick.toml` and `signoff run signoff/blocks.toml` of
  .ci/run on a clean clone at commit 933feb9, 2026-12-25 (the clock generator's two ramp chains,
  the bias that settles before run, osc and supply windows per corner); the lines that cite it
  were brought up to date with it, the others still cite the runs above.
- "crossings run 933feb9": `make review-crossings` with the circuit as at 933feb9, 2026-12-25.
- "crossings run": `make review-crossings` (review/crossings.toml, four osc runs at corners of its
  own), circuit as at b2e0dd6, 2026-12-25.
- "scratch osc": `signoff sim signoff/kudtick.toml osc --corner tt --samples 0` in a scratch copy
  whose circuit/kudtick_core.spice was the extracted core (design notes, note 47).

| Finding | Test or run | Last figure, and the run that made it | State |
|---|---|---|---|
| DR-1 headroom at 1.62 V | blk_bias vr_est_v, blk_comp cm_room_mv, blk_integ vcm_margin_mv (rows vr_window, comp_room, integ_room); osc prints vt_v | vr 0.330 / 0.277 / 0.396 V; comparator room 484 / 145 / 855 mV; OTA room 367 / 132 / 607 mV at tt / slow / fast (blocks run); vt_v 0.269 / 0.224 / 0.324 V (kudtick run) | met at the three corners; the review's other crossings not run here |
| DR-2 stray charge | osc prints va_start_mv and err_pct at every corner; blk_timing va_start_mv (row reset_residue) | va_start_mv 0.027 / 0.005 / 0.067 mV, err_pct -0.11 / -0.15 / -0.08 % (kudtick run); blk_timing 0.030 / 0.008 / 0.069 mV (blocks run) | met; the planted fault "bottom-plate switch opened last" is not built |
| DR-3 threshold range and integrator gain | blk_integ gain_db at vt 0.15 / 0.30 / 0.45 V (row integ_gain); osc vt_v | 78.1-80.2 dB (tt), 78.5-79.7 (slow), 76.2-79.8 (fast) (blocks run) | met |
| DR-4 sequencing at the shortest half-period | osc margin_ns (both banks); blk_clkgen rows sample_delay, timing_rule, nonoverlap | margin_ns 39.5 and 39.8 (tt), 39.4 and 39.7 (slow), 32.1 and 32.3 ns (fast); blk_clkgen t_w 7.72 / 14.24 / 5.21 ns, timing sum 24.1 / 44.7 / 15.7 ns, non-overlap 1.05 / 1.95 / 0.63 ns at tt / slow / fast (CI run 933feb9) | the clock generator misses its own t_w and timing-sum budgets at slow (pending), meets them at tt and fast; the count of periods with both latch outputs high is not built |
| DR-5 dead-lock and release | recover bench (review/recover.toml, `make review-recover`, at slow): vt forced to 0 and to vdd - 0.3 V, va forced to vdd, both phi-latch outputs forced high (each 0.3 us once locked, through a bench-side 100 Ohm switch), a brown-out 1.62 -> 1.0 -> 1.62 V and a 3 us plateau at 1.0 V on the way up, EN tied to the supply; rows recover_time <= 10 us, recover_period >= 25 ns | back within 1 %: vt0 1.38, vthi 2.09, va 3.99, latch 1.90, brown-out 2.61, plateau 1.81 us; shortest period 118.9 ns, narrowest pulse 58.7 ns (`make review-recover` with the circuit at ffd6763, 2026-12-25); before the two ramp chains and the faster bias: va 7.35 us, shortest period 133.8 ns (circuit at 0bd4f6a) | met at slow. The va case had 2.6 us of margin at 0bd4f6a: o1 is pushed below the follower's threshold and climbs back at about 85 mV/us while the clock runs at the clock generator's shortest half-period (design notes note 57). The 1 ms ramp is not run on the whole circuit (about 1000 CPU-minutes); the plateau stands in, and the bias bench runs the 1 ms ramp on the bias alone. The EN-pulse case: see S-3 |
| DR-6 ramp-node parasitic | blk_rampcap cp_pct (row ramp_parasitic) | 0.57 / 0.51 / 0.68 % at tt / slow / fast (blocks run), over the 0.45 % budget; with the drawn core its wiring adds about 0.57 % more (scratch osc, note 47) | missed (pending blocks:spec:ramp_parasitic) |
| DR-7 mismatch of the timing current and OTA offset | osc with 30 samples (row mismatch); forced deck (review/forced.toml, `make review-forced`: source A +2 % current by its threshold, OTA pair delvto +-10 mV; rows forced_source and forced_offset, +-0.05 point at tt) | 30 seeds at tt: mean -0.253 %, sigma 0.405 %, mean - 3 sigma -1.468 %, mean + 3 sigma +0.963 % (CI run 12-25); forced: source +0.022 point with the duty cycle 0.50 point lower, offset +0.296 and -0.396 point with the duty cycle -0.05 and +0.15 (make review-forced, 2026-12-24) | mismatch row met, 0.032 % inside; the sources cancel as planned; the OTA offset does not (pending review-forced-offset; design notes note 55) |
| DR-8 steering break and compliance | blk_timing drain_margin_v (row drain_compliance) | drain peak 0.393 / 0.353 / 0.461 V, margin 0.91 / 0.77 / 1.02 V (blocks run) | met; the planted fault (extra buffer on the reset) is not built |
| DR-9 phase margin in every state | pm bench, twelve states | 60.1-64.1 (tt), 65.5-69.5 (slow), 55.1-58.9 deg (fast) (CI run 933feb9) | met, by 0.12 deg at fast (57.2 before the bias block changed; cause not broken down) |
| DR-10 reference R and C | osc reads R from the timing resistor's own voltage and current, C from the banks' own capacitors; prints r_kohm, c_pf | r_kohm 21.41 / 23.67 / 19.00, c_pf 2.919 / 3.376 / 2.503 (kudtick run) | the off switches' gate overlap (under 1 fF each) is not counted, said in the bench |
| DR-11 trim rows and unit size | blk_bank (rows bank_reach_up, bank_reach_down) | C(0)/C(12) 0.785, C(1)/C(12) 0.803, C(31)/C(12) 1.340 at tt; 0.785 / 1.342 slow, 0.786 / 1.339 fast (blocks run) | met on the block; the trim rows need the model (pending) |
| DR-12 CI time | README, section Time | see FC-8 and SC-2 | recorded; wall time met, the 150 core-minutes met with no margin (128.9-150.0 over three runs of the same work), the room for the benches not built yet missed by 20-41 |
| DR-13 ringing figure | tools/ring.py with tests/test_ring.py; step bench at reltol 1e-5 without device bypass, every step 4 us before the next or the end | 36.906 % and 28.423 % at tt, 29.765 % at slow, 48.519 % at fast, noise floors 0.0028-0.0250 % (CI run 933feb9); 22.337 / 15.456 / 18.560 / 34.203 % before the new sequencer and bias (CI run 12-25) | a figure at every corner; missed, four attempts recorded, re-read with the new blocks and worse (pending kudtick:spec:ringing) |
| DR-14 bias start-up figure | bias bench: 1 us ramp, EN edge, 1 ms ramp with EN tied high, dip to 1.0 V, clipped at 0 | 0, 0.12, 0, 0 us (tt); 0, 0.17, 0, 0 (slow); 0, 0.09, 0, 0 (fast) (CI run 933feb9) | met |
| DR-15 self-test logic hang and wrap | Icarus cases | not built yet (pending kudtick:spec:logic_bench) | not built yet |
| S-1 latch racing with vt low and both banks high | blk_clkgen tmin_ns with ca = cb = 1 held; recover bench cases vt forced to 0 and both latch outputs forced high (see DR-5) | tmin 36.8 ns at tt (blk_clkgen run after note 48); whole circuit at slow: back within 1 % in 1.38 us (vt at 0) and 1.90 us (latch), no period under 118.9 ns (`make review-recover`, circuit at ffd6763, 2026-12-25); blk_clkgen tmin 40.1 ns at tt (CI run 933feb9) | fixed in the clock generator and run on the whole circuit at slow |
| S-2 bias start-up on a slow supply ramp | bias bench cases 1 ms ramp and dip | see DR-14 | met |
| S-3 runt clock when EN falls while CLK is high | blk_clkgen clk_high_ns (row no_runt); enphase bench (review/enphase.toml, `make review-enphase`, row en_phase_pulse >= 25 ns at fast): EN lowered 1 ns after a CLK rise, mid-high, 1 ns after a CLK fall, mid-low and 1 ns before a rise, each placed from CLK by bench-side XSPICE flops, CLK checked parked low until EN returns | blk_clkgen 60.8 / 63.3 / 60.6 ns at tt / slow / fast (CI run 12-25); enphase at fast (2026-12-25, circuit at ffd6763): narrowest whole CLK pulse 47.109 ns over 144 pulses, CLK at most 5.3 uV while parked; (2026-12-25, circuit at 0bd4f6a): 46.657 ns over the five falls and restarts (174 pulses), CLK at most 4.7 uV while parked; on 2026-12-24 (circuit as at 37f487d): 47.411 ns over 104 pulses, every fall landed where placed (1.118, 23.88, 1.12, 23.72 ns after its edge, 1.009 ns before the rise), CLK parked low each time; time back within 1 % after each EN rise 1.420-1.443 us (tools/recover.py run by hand on that run's files) (`signoff sim review/enphase.toml enphase --corner fast`, 2026-12-24, the committed deck but for comments and indentation) | fixed and run at fast; not run at tt or slow. A 100 ns EN low did not keep bias_ok high (bias_en = EN or run falls with run), so DR-5's case of an EN pulse with bias_ok high did not arise |
| S-4 ringing figure hid ringing under 3 sigma | ring_pct = 100*E2/E1 with nothing subtracted; a run whose 3 sigma floor exceeds 1 % of E1 fails | see DR-13 | fixed in the measurement |
| FC-1 burst at boot | start bench (row start_pulse, 25 ns): the narrowest whole CLK pulse from EN, and from a supply ramp with EN tied high; CLK released at a phi fall by a timer about 0.4 us after run (0.21 / 0.39 / 0.56 us at fast / tt / slow in blk_clkgen, CI run 933feb9; design notes note 62), run itself once the bias has settled (note 69); blk_clkgen row clk_min_pulse with a start-up burst of 5.8 ns half-periods | 62.33 / 80.15 / 47.19 ns from the EN edge and 62.32 / 80.11 / 47.35 ns from a supply ramp with EN tied high, at tt / slow / fast; clk_min_pulse 39.1 / 62.2 / 26.4 ns (CI run 933feb9) | fixed; recover and enphase run again with the two ramp chains and the faster bias (see DR-5, S-3) |
| FC-2 slow tail moves the locked frequency | mechanism by runs in design notes, note 28 (vt lagging a settling current); osc and supply print drift_pct, their last 8 periods against their first 8 of a 16-period window (rows osc_window, supply_window, +-0.02 %); bias_ok waits for the settled current (note 69); the window's start per corner and supply from raw crossings (notes 64, 71) | osc drift -0.0115 / +0.0093 / -0.0049 % at tt / slow / fast; supply -0.0001 and -0.0057 % (tt), +0.0093 and -0.0073 % (slow), +0.0066 and -0.0049 % (fast), at 1.62 and 1.98 V (CI run 933feb9); the crossings +0.0026 / +0.0015 / +0.0093 / -0.0085 % (crossings run 933feb9) | met at the three corners and the four crossings |
| FC-3 late lock at slow under mismatch; miscounted periods | osc counts 16 whole periods edge by edge and fails a run with fewer; vt preset to the tap 0.818 vr (plus the OTA's offset) before run; `make startup-seeds` (review/startup_seeds.toml: the startup deck at slow, nominal and ten fixed mismatch seeds) | all 33 osc runs found their 17 crossings (CI run 933feb9); startup at slow, ten seeds: settle_pct -0.010 to +0.019 % against +-1 %, final frequency 6.198-6.280 MHz (`make startup-seeds` on 2026-12-25, circuit at ffd6763) | met; the preset sits within 0.5 % of the lock at tt, 1.4 % at slow and fast and 3.5 % at ff, 1.98 V, -20 C with R and C high, where the window opens later (note 71) |
| FC-4 mismatch has no margin | chopper clocks break before make (row chop_break); mismatch row; sigma breakdown by one-sigma forcings (`make review-forced-sigma`) and the forced offset deck (`make review-forced`) | chop_break 0.295 / 0.555 / 0.177 ns at tt / slow / fast; mean - 3 sigma -1.468 % against the +-1.0 % aim and the locked +-1.5 % (CI run 12-25; the integrator's folding sinks and tail carry mult since, design notes note 67); sigma by block: OTA mirror 0.246 %, folding sinks 0.122 %, input pair 0.089 %, comparators 0.019 and 0.009 %, sources 0.020 %, root sum 0.290 % of the row's 0.415 %; 10 mV offset moves err_pct 0.30-0.40 point against the 0.1 asked (2026-12-24 review runs; design notes notes 55, 56) | the break is fixed and the breakdown built; the aim and the offset figure are missed (pending review-mismatch-aim, review-forced-offset); the timing sources carry mult=16 and the integrator's m=2 and m=3 arrays mult (one draw with the spread of their units) |
| FC-5 power-down leaves nodes floating | start bench: supply current with EN low after a supply ramp, and 2 us after EN falls (rows standby_ramp, standby_stop, 100 nA); blk_clkgen idd_off_na | EN low after the supply ramp: 1.07 / 0.73 / 17.7 nA, 2 us after EN falls: 15.3 / 14.9 / 31.8 nA, at tt / slow / fast; blk_clkgen 3.35 nA at tt (CI run 933feb9) | met at the three corners: the parked-off pfets at L=0.25 (design notes note 63); the ramp chains sit precharged through an on pfet while parked (note 70) |
| FC-6 the load flip-flop's D floats | every whole-circuit deck drives D from Q through a kit inverter | no "singular matrix" in any log of the kudtick run | fixed |
| FC-7 block benches on an ideal bias | every block bench and pm take their bias from kudtick_bias | I0 0.987 / 0.712 / 1.381 uA at tt / slow / fast (blocks run) | fixed |
| FC-8 CI time | README, section Time | make test 1082 s wall and 128.9 core-minutes on a clean clone at 933feb9 (CI run 933feb9; 133.3 at ffd6763 and 150.0 at 292eb04 for the same work, 151.6 at b3f4630) | wall time met; the 150 core-minutes met, by nothing in the last run; 20-41 over the 109 that leave room for the benches not built (pending ci-time) |
| SC-1 drawn core runs slow | not in the sign-off | err_pct -1.905 % at tt (scratch osc, b2e0dd6, note 66) | missed: f_err at tt, slow, fast; function_tt at tt; pm at tt, slow, fast (pending layout-core-in-loop); mismatch on it not run |
| SC-2 CI near its limit | .ci/run on a clean clone, make test's time (README, Time); osc at tt at 79af2a4 and at 933feb9 side by side with nothing else running | make test 1082 s wall, 128.9 core-minutes (CI run 933feb9; 1117 s and 133.3 at ffd6763, 1260 s and 150.0 at 292eb04 for the same work; 1285 s and 151.6 at b3f4630, 7632 s and 728 at 37f487d); osc at tt 189.6 s against 74.2 s, 2.55 times faster (2026-12-25) | the 30 minutes met; the 150 core-minutes met, with no margin in the last run (150.0); the 3 times asked for osc not reached, and 20-41 core-minutes over the room for the benches not built yet (pending ci-time; design notes note 72) |
| SC-3 osc ends before its window | osc's stop time from R*C read at an operating point before the transient (tstop_us printed); crossings run | every run prints: err_pct -0.064 % (ff, 1.98 V, -20 C, R and C high), -0.297 % (ss, 1.62 V, -20 C, high), +0.181 % (ss, -20 C, low), -0.039 % (sf, 1.62 V, 85 C), drift_pct within 0.0093 % at all four (crossings run 933feb9); tstop_us 4.59 / 7.13 / 3.85 at tt / slow / fast (CI run 933feb9; fast 5.2 us since the 1.98 V window moved to 3.6 us for the first crossing) | fixed: no crossing ends without figures and every window is settled; the extracted core's 30 samples not run |
| SC-7 sequencer misses its intervals at slow and leaks | blk_clkgen rows sample_delay, timing_rule; osc margin_ns at ss, 1.62 V, -20 C with R and C low (crossings run); start bench rows standby_ramp, standby_stop at fast | t_w 14.24 ns and sum 44.7 ns at slow, 7.72 and 24.1 ns at tt (CI run 933feb9); at ss, 1.62 V, -20 C, R and C low: t_w 8.13 ns, sum 25.0 ns (scratch copy of the slow block run), margin 20.24 and 20.62 ns (crossings run 933feb9); standby 17.7 and 31.8 nA at fast (CI run 933feb9) | standby and the margin met; the sum met at tt, fast and the crossing; t_w and the sum at slow still missed (pending; attempt 4 in the design notes, note 70) |
| SR-3 unequal A and B samples | blk_clkgen ts_skew_ns, row sample_skew (<= 0.5 ns) at every corner | 0.020 / 0.035 / 0.017 ns at tt / slow / fast (CI run 933feb9) | met: each sample is one ramp of two alike chains, on shared sinks (note 70); the forced-offset deck has not been run again (pending review-forced-offset) |
| SR-4 interval sum against the armed minimum | blk_clkgen rows timing_rule at slow and clk_min_pulse at fast; osc margin_ns at the crossing ss, 1.62 V, -20 C, R and C low | the runt floor is its own timer (note 70): armed minimum 27.7 ns and shortest CLK pulse 26.4 ns at fast, 35.8 ns at ss, 1.62 V, -20 C, R and C low (46 ns half-period); sum 44.7 / 24.1 / 15.7 ns at slow / tt / fast (CI run 933feb9), 25.0 ns at that crossing (scratch block run); margin 20.24 ns there (crossings run 933feb9) | the floor and the sum at the crossing met; the sum at slow missed (the starved intervals spread 2.6-2.9 from fast to slow; they do not track R*C) |
| SR-5 cost plan | README, Time: make test's core-minutes by bench and the budget with the benches not built yet | osc 54.8, step 40.7, supply 18.3, startup 7.5, start 5.5, blocks 35.9, bias, pm and core 2.7 minutes of run time (CI run 933feb9); 128.9 core-minutes against the 109 that leave 41 for model, trim, selftest, logic, flow and drift | recorded, 20 over budget (pending ci-time); not measured with the extracted core in the loop (one scratch osc at tt before these changes: 149.6 s, design notes note 66) |
