# Kudtick design review table

One line for each finding of the plan's review (DR-1 to DR-15), of its second review (S-1 to S-4)
and of the review of the first cut (FC-1 to FC-8): where its test lives, its last figure and the
run that made it, or plainly "not built yet". Every whole-circuit figure is schematic: the core is
drawn and passes DRC and LVS, but the whole-circuit benches do not simulate it yet (signoff/pending,
layout-core-in-loop).

Runs named below:
- "kudtick run": the `signoff run signoff/kudtick.toml` of .ci/run on a clean clone at commit
  37f487d, 2026-12-24 (device bypass on but in pm and step; that run failed on one stale pending
  row, kudtick:spec:drift, removed since; its figures equal those of the run at 09df231 that the
  table cited before, and its pm figures those of the run at bb1f8b8).
- "blocks run": the `signoff run signoff/blocks.toml` of the .ci/run at commit 09df231,
  2026-12-24 (every block bench, blk_clkgen at a 1 ns largest step).
- "scratch osc": `signoff sim signoff/kudtick.toml osc --corner tt --samples 0` in a scratch copy
  whose circuit/kudtick_core.spice was the extracted core (design notes, note 47).

| Finding | Test or run | Last figure, and the run that made it | State |
|---|---|---|---|
| DR-1 headroom at 1.62 V | blk_bias vr_est_v, blk_comp cm_room_mv, blk_integ vcm_margin_mv (rows vr_window, comp_room, integ_room); osc prints vt_v | vr 0.330 / 0.277 / 0.396 V; comparator room 484 / 145 / 855 mV; OTA room 367 / 132 / 607 mV at tt / slow / fast (blocks run); vt_v 0.269 / 0.224 / 0.324 V (kudtick run) | met at the three corners; the review's other crossings not run here |
| DR-2 stray charge | osc prints va_start_mv and err_pct at every corner; blk_timing va_start_mv (row reset_residue) | va_start_mv 0.027 / 0.005 / 0.067 mV, err_pct -0.11 / -0.15 / -0.08 % (kudtick run); blk_timing 0.030 / 0.008 / 0.069 mV (blocks run) | met; the planted fault "bottom-plate switch opened last" is not built |
| DR-3 threshold range and integrator gain | blk_integ gain_db at vt 0.15 / 0.30 / 0.45 V (row integ_gain); osc vt_v | 78.1-80.2 dB (tt), 78.5-79.7 (slow), 76.2-79.8 (fast) (blocks run) | met |
| DR-4 sequencing at the shortest half-period | osc margin_ns (both banks); blk_clkgen rows sample_delay, timing_rule, nonoverlap | margin_ns 27.5 and 33.0 (tt), 21.1 and 28.1 (slow), 21.1 and 26.2 ns (fast) (kudtick run); blk_clkgen t_w 11.1 ns, timing sum 40.7 ns, non-overlap 0.66 ns at tt (blocks run) | the clock generator misses its own t_w and timing-sum budgets at slow (pending); the count of periods with both latch outputs high is not built |
| DR-5 dead-lock and release | recover bench (review/recover.toml, `make review-recover`, at slow): vt forced to 0 and to vdd - 0.3 V, va forced to vdd, both phi-latch outputs forced high (each 0.3 us once locked, through a bench-side 100 Ohm switch), a brown-out 1.62 -> 1.0 -> 1.62 V and a 3 us plateau at 1.0 V on the way up, EN tied to the supply; rows recover_time <= 10 us, recover_period >= 25 ns | back within 1 %: vt0 1.03, vthi 2.85, va 7.19, latch 2.86, brown-out 3.06, plateau 2.89 us; shortest period 133.6 ns, narrowest pulse 60.1 ns; run held low through the dip and the plateau (`make review-recover` at 37f487d, 2026-12-24) | met at slow. The va case has 2.8 us of margin: o1 is pushed below the follower's threshold and climbs back at about 85 mV/us while the clock runs at the clock generator's shortest half-period (design notes note 57). The 1 ms ramp is not run on the whole circuit (about 1000 CPU-minutes); the plateau stands in, and the bias bench runs the 1 ms ramp on the bias alone. The EN-pulse case: see S-3 |
| DR-6 ramp-node parasitic | blk_rampcap cp_pct (row ramp_parasitic) | 0.57 / 0.51 / 0.68 % at tt / slow / fast (blocks run), over the 0.45 % budget; with the drawn core its wiring adds about 0.57 % more (scratch osc, note 47) | missed (pending blocks:spec:ramp_parasitic) |
| DR-7 mismatch of the timing current and OTA offset | osc with 30 samples (row mismatch); forced deck (review/forced.toml, `make review-forced`: source A +2 % current by its threshold, OTA pair delvto +-10 mV; rows forced_source and forced_offset, +-0.05 point at tt) | 30 seeds at tt: mean -0.236 %, sigma 0.415 %, mean - 3 sigma -1.482 %, mean + 3 sigma +1.011 %, worst sample -1.185 % (kudtick run); forced: source +0.022 point with the duty cycle 0.50 point lower, offset +0.296 and -0.396 point with the duty cycle -0.05 and +0.15 (make review-forced, 2026-12-24) | mismatch row met, 0.018 % inside; the sources cancel as planned; the OTA offset does not (pending review-forced-offset; design notes note 55) |
| DR-8 steering break and compliance | blk_timing drain_margin_v (row drain_compliance) | drain peak 0.393 / 0.353 / 0.461 V, margin 0.91 / 0.77 / 1.02 V (blocks run) | met; the planted fault (extra buffer on the reset) is not built |
| DR-9 phase margin in every state | pm bench, twelve states | 60.5-64.5 (tt), 64.2-68.3 (slow), 57.2-60.9 deg (fast) (kudtick run) | met |
| DR-10 reference R and C | osc reads R from the timing resistor's own voltage and current, C from the banks' own capacitors; prints r_kohm, c_pf | r_kohm 21.41 / 23.67 / 19.00, c_pf 2.919 / 3.376 / 2.503 (kudtick run) | the off switches' gate overlap (under 1 fF each) is not counted, said in the bench |
| DR-11 trim rows and unit size | blk_bank (rows bank_reach_up, bank_reach_down) | C(0)/C(12) 0.785, C(1)/C(12) 0.803, C(31)/C(12) 1.340 at tt; 0.785 / 1.342 slow, 0.786 / 1.339 fast (blocks run) | met on the block; the trim rows need the model (pending) |
| DR-12 CI time | README, section Time | see FC-8 | recorded, over its aim |
| DR-13 ringing figure | tools/ring.py with tests/test_ring.py; step bench at reltol 1e-5 without device bypass, every step 4 us before the next or the end | 25.286 % and 17.905 % at tt, 20.755 % at slow, 40.565 % at fast, noise floors 0.0019-0.0050 % (kudtick run) | a figure at every corner; missed, four attempts recorded (pending kudtick:spec:ringing) |
| DR-14 bias start-up figure | bias bench: 1 us ramp, EN edge, 1 ms ramp with EN tied high, dip to 1.0 V, clipped at 0 | 0.38, 0.33, 0, 0 us (tt); 1.33, 0.60, 0, 0.59 (slow); 0.13, 0.19, 0, 0 (fast) (kudtick run) | met |
| DR-15 self-test logic hang and wrap | Icarus cases | not built yet (pending kudtick:spec:logic_bench) | not built yet |
| S-1 latch racing with vt low and both banks high | blk_clkgen tmin_ns with ca = cb = 1 held; recover bench cases vt forced to 0 and both latch outputs forced high (see DR-5) | tmin 36.8 ns at tt (blk_clkgen run after note 48); whole circuit at slow: back within 1 % in 1.03 us (vt at 0) and 2.86 us (latch), no period under 133.6 ns (`make review-recover`, 2026-12-24) | fixed in the clock generator and run on the whole circuit at slow |
| S-2 bias start-up on a slow supply ramp | bias bench cases 1 ms ramp and dip | see DR-14 | met |
| S-3 runt clock when EN falls while CLK is high | blk_clkgen clk_high_ns (row no_runt); enphase bench (review/enphase.toml, `make review-enphase`, row en_phase_pulse >= 25 ns at fast): EN lowered 1 ns after a CLK rise, mid-high, 1 ns after a CLK fall, mid-low and 1 ns before a rise, each placed from CLK by bench-side XSPICE flops, CLK checked parked low until EN returns | blk_clkgen 60.6 / 63.1 / 60.5 ns at tt / slow / fast (blocks run); enphase at fast: narrowest whole CLK pulse 47.411 ns over the five falls and restarts (104 pulses), every fall landed where placed (1.118, 23.88, 1.12, 23.72 ns after its edge, 1.009 ns before the rise), CLK parked low each time; time back within 1 % after each EN rise 1.420-1.443 us (tools/recover.py run by hand on that run's files) (`signoff sim review/enphase.toml enphase --corner fast`, 2026-12-24, the committed deck but for comments and indentation) | fixed and run at fast; not run at tt or slow. A 100 ns EN low did not keep bias_ok high (bias_en = EN or run falls with run), so DR-5's case of an EN pulse with bias_ok high did not arise |
| S-4 ringing figure hid ringing under 3 sigma | ring_pct = 100*E2/E1 with nothing subtracted; a run whose 3 sigma floor exceeds 1 % of E1 fails | see DR-13 | fixed in the measurement |
| FC-1 burst at boot | start bench (row start_pulse, 25 ns): the narrowest whole CLK pulse from EN, and from a supply ramp with EN tied high; CLK released after 16 whole half-periods | 62.46 / 80.03 / 47.42 ns from the EN edge and 62.47 / 80.02 / 47.42 ns from a supply ramp with EN tied high, at tt / slow / fast (kudtick run) | fixed |
| FC-2 slow tail moves the locked frequency | mechanism by runs in design notes, note 28 (vt lagging a settling current); osc and supply print drift_pct, their last 16 periods against their first 16 (rows osc_window, supply_window, +-0.02 %) | osc drift +0.0001 / +0.0007 / +0.0037 % at tt / slow / fast; supply +0.0095 and -0.0043 % (tt), +0.0007 and +0.0027 % (slow), +0.0007 and +0.0037 % (fast), at 1.62 and 1.98 V (kudtick run) | met at the three corners |
| FC-3 late lock at slow under mismatch; miscounted periods | osc counts 32 whole periods edge by edge and fails a run with fewer; vt preset to 0.815 vr before run; `make startup-seeds` (review/startup_seeds.toml: the startup deck at slow, nominal and ten fixed mismatch seeds) | all 33 osc runs found their 33 crossings (kudtick run); startup at slow, ten seeds: settle_pct -0.072 to +0.013 % against +-1 %, final frequency 6.198-6.283 MHz (signoff sim of review/startup_seeds.toml on 2026-12-24, circuit as at 9ac45bd) | met |
| FC-4 mismatch has no margin | chopper clocks break before make (row chop_break); mismatch row; sigma breakdown by one-sigma forcings (`make review-forced-sigma`) and the forced offset deck (`make review-forced`) | chop_break 0.264 / 0.508 / 0.155 ns at tt / slow / fast (blocks run); mean - 3 sigma -1.482 % against the +-1.0 % aim and the locked +-1.5 % (kudtick run); sigma by block: OTA mirror 0.246 %, folding sinks 0.122 %, input pair 0.089 %, comparators 0.019 and 0.009 %, sources 0.020 %, root sum 0.290 % of the row's 0.415 %; 10 mV offset moves err_pct 0.30-0.40 point against the 0.1 asked (2026-12-24 review runs; design notes notes 55, 56) | the break is fixed and the breakdown built; the aim and the offset figure are missed (pending review-mismatch-aim, review-forced-offset); the timing sources are still one m=16 instance (one draw for 16 units) |
| FC-5 power-down leaves nodes floating | start bench: supply current with EN low after a supply ramp, and 2 us after EN falls (rows standby_ramp, standby_stop, 100 nA); blk_clkgen idd_off_na | EN low after the supply ramp: 5.84 / 0.57 / 808.5 nA, 2 us after EN falls: 19.96 / 15.27 / 822.7 nA, at tt / slow / fast (kudtick run); blk_clkgen 5.7 nA at tt (blocks run) | nodes parked; the 100 nA row is missed at fast by leakage (pending) |
| FC-6 the load flip-flop's D floats | every whole-circuit deck drives D from Q through a kit inverter | no "singular matrix" in any log of the kudtick run | fixed |
| FC-7 block benches on an ideal bias | every block bench and pm take their bias from kudtick_bias | I0 0.987 / 0.712 / 1.381 uA at tt / slow / fast (blocks run) | fixed |
| FC-8 CI time | README, section Time | make test 5892 s wall and 623 core-minutes on a clean clone at 09df231 (README, section Time; design notes note 53) | missed (pending ci-time) |
