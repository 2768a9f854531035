# Kudtick

Kudtick is an 8 MHz self-calibrating RC clock IP for a SKY130 processor die that boots and sleeps
without a crystal. Two MIM banks take turns ramping on a current I; a switched-capacitor error
integrator moves the comparators' threshold until the value a ramp holds when the latch turns
equals the voltage I*R across the timing resistor. Each half-period is then R*C, whatever the
comparators' delay and offset, so f = 1/(2RC). It is built at transistor level from the kit's
nfet_01v8, pfet_01v8, res_high_po and cap_mim_m3_1, one block a file under `circuit/`.

## Block diagram

     EN ──> [kudtick_bias] ── vbp vbn vbpc vbnc (switching blocks), vbps (timing sources),
              PTAT beta multiplier, static start-up, bias_ok ~1.3 us after EN (tt)
              (bias_en = EN or run)                                                 │
     [kudtick_timing]   M1 ─TG─> CA (va)   M1 ─TG─> R (vr)    sources on the bias   │
      R = 21.4 kOhm     M2 ─TG─> CB (vb)   M2 ─TG─> R         core's own diode      │
      tap vcm = 0.818 vr; banks 43+1/2/4/8/16 MIM units, TRIM[4:0]; NMOS resets      │
                 va        vb        vr, vcm                                        │
     [kudtick_core]  compA: va > vt     compB: vb > vt                              │
      (drawn: layout/core.py)  integrator: Cs samples va or vb against vr -> X,     │
                     Cint X -> o1, follower o1 -> vt; OTA chopped by ch, chb;       │
                     preset vt = vcm + offset while run is low                      │
                 ca        cb                                                       │
     [kudtick_clkgen] run = bias_ok and (EN or (run and phi)) <────────────────────┘
                      NAND latch (ca taken while phi, cb while phib, both only when armed)
                      phi -> two ramp chains ----> sa/sb, p1, ra/rb, ch/chb (break before make)
                      CLK = phi and run, released at a phi fall ~0.4 us after run (timer)

## Results

Whole circuit on transistors at the specification's corners: tt (tt, 1.8 V, 27 C), slow (ss,
1.62 V, -20 C, R and C high), fast (ff, 1.98 V, 85 C, R and C low). Every figure is **schematic**
(the core as its SPICE subcircuits, with estimated wire loads between the blocks) unless marked
**extracted**; none is from a model. Source: `.ci/run` on a clean clone at commit ffd6763 on
2026-12-25 (its `signoff run signoff/kudtick.toml` and `signoff/blocks.toml`, device bypass on,
except in pm and step), except where a cell says otherwise; the .ci/run at 933feb9, whose osc at
fast opened its window at 2.1 us, gave the same figures but there (f_err -0.113 %, osc_window
-0.0049 %). That run passed: kudtick and blocks
SIGNOFF OPEN (everything that failed is on signoff/pending), core SIGNOFF PASS. Figures in
brackets are printed at corners where the row does not apply.

| Row (figure) | Limit | tt | slow | fast | Met |
|---|---|---|---|---|---|
| f_err (osc.err_pct) | within +-0.7 % | +0.094 % | -0.297 % | -0.120 % | no: met on the schematic core; fails with the drawn core, which the row asks for, at tt, slow and fast, and at trim codes 0 and 31 (signoff/pending layout-core-in-loop); the lock is centred at tt by one knob in the clock generator (signoff/pending lock-centre) |
| function_tt (osc.f_mhz) | 7.88-8.12 MHz at tt | 8.010 MHz |  |  | no: met on the schematic core; fails at tt with the drawn core |
| function (osc.err_pct) | within +-2 % | +0.094 % | -0.297 % | -0.120 % | yes, on the schematic core at the typical code; fails with the drawn core at trim code 0 |
| mismatch (osc.err_pct, 30 fixed seeds at tt) | mean +-3 sigma within +-1.5 % | -1.473 to +1.166 % (mean -0.154 %, sigma 0.440 %) |  |  | yes, 0.027 % inside; the review's aim of +-1.0 % is not met (FC-4) |
| current (osc.idd_ua) | <= 80 uA at tt | 52.6 uA |  |  | yes |
| supply (supply.dvdd_pct) | within +-0.4 % | +0.149 % | +0.337 % | +0.015 % | yes; 0.063 % inside at slow (+0.186 % before the sequencer's change, design notes note 71) |
| startup (startup.settle_pct) | within +-1 % at slow |  | -0.000 % (-2.6e-13 %: the period 10 us after EN equals the final 16 periods' mean to the run's precision; final 6.2375 MHz) |  | yes |
| startup under mismatch (startup.settle_pct, ten fixed seeds at slow; a review run, not in make test) | within +-1 % |  | -0.010 to +0.019 % (final frequency 6.198-6.280 MHz) |  | yes (`make startup-seeds`, run on 2026-12-25 with the circuit at ffd6763) |
| pm (pm.pm_deg, 12 switch and comparator states) | >= 55 deg | 60.1-64.1 | 65.5-69.5 | 55.1-58.9 | no: met on the schematic core only, 0.12 deg inside at fast (57.2 at b3f4630; the bias block's lines changed since, design notes note 69; cause not broken down); fails with the drawn core at tt, slow and fast |
| ringing (step.ring_pct; down and up steps at tt, one step toward 1.8 V at slow and fast) | <= 10 % | 36.906 %, 28.423 % | 29.765 % | 48.519 % | no (signoff/pending; four attempts, design notes; re-read with the new sequencer and bias, worse than the 22.3 / 15.5 / 18.6 / 34.2 % before) |
| bias_start (bias.start_us: 1 us ramp, EN edge, 1 ms ramp, dip) | <= 2 us | 0.00, 0.12, 0.00, 0.00 | 0.00, 0.17, 0.00, 0.00 | 0.00, 0.09, 0.00, 0.00 | yes |
| start_pulse (start.min_pulse_ns: from the EN edge, from the supply ramp, design row) | >= 25 ns | 62.33, 62.32 ns | 80.15, 80.11 ns | 47.19, 47.35 ns | yes |
| standby_ramp (start.idd_ramp_na, design row) | <= 100 nA | 1.07 nA | 0.73 nA | 17.7 nA | yes |
| standby_stop (start.idd_stop_na, design row) | <= 100 nA | 15.3 nA | 14.9 nA | 31.8 nA | yes |
| osc_window (osc.drift_pct, last 8 periods against the first 8, design row) | within +-0.02 % | -0.0115 % | +0.0093 % | -0.0030 % | yes |
| supply_window (supply.drift_pct, design row) | within +-0.02 % | -0.0001, -0.0057 % | +0.0093, -0.0073 % | +0.0066, -0.0049 % | yes (1.62 V then 1.98 V) |
| model, trim_up, trim_down, trim_step, selftest, logic_*, flow_*, drift |  |  |  |  | not built yet (signoff/pending) |

Block rows that changed with the clock generator (signoff/blocks.toml, same run): sample_skew
(|t_s(A) - t_s(B)|, <= 0.5 ns) 0.020 / 0.035 / 0.017 ns, met; sample_delay 7.72 / 14.24 / 5.21 ns
and timing_rule 24.1 / 44.7 / 15.7 ns at tt / slow / fast, met at tt and fast, missed at slow
(pending); clk_min_pulse 39.1 / 62.2 / 26.4 ns, met; clkgen_current 6.63 uA at tt (3 uA asked,
pending); bias_current 5.53 uA at tt (5 uA asked, pending); comp_delay 9.66 / 12.10 / 8.82 ns
(8 ns asked, pending).

Design-review runs of the whole circuit (`make review`; configurations in review/, outside make
test; each at the corner where it is hardest; all **schematic**). enphase, recover and the startup
seeds ran again on 2026-12-25 with the circuit at ffd6763 (the two ramp chains and the faster bias;
`make review-enphase`, `make review-recover` and `make startup-seeds` beside each other, about 17
minutes); the crossings on 2026-12-25 with the circuit at 933feb9 and osc's 1.98 V window at 3.6 us
(as at ffd6763); forced and forced_sigma ran on 2026-12-24 with the circuit as at 37f487d, before
the release timer and the ramp chains, and have not been run again:

| Row (figure) | Limit | Corner | Figure | Met |
|---|---|---|---|---|
| en_phase_pulse (enphase.min_pulse_ns: EN lowered 1 ns after a CLK rise, mid-high, 1 ns after a fall, mid-low, 1 ns before a rise) | >= 25 ns | fast | 47.109 ns over 144 pulses; CLK parked low after every fall (at most 5.3 uV) | yes (`make review-enphase`) |
| forced_source (forced.dsrc_pct: source A +2 % current) | within +-0.05 point | tt | +0.022 (duty cycle -0.50 point) | yes (`make review-forced`) |
| forced_offset (forced.dota_pct: OTA pair +10 and -10 mV) | within +-0.05 point | tt | +0.296, -0.396 | no (signoff/pending, review-forced-offset) |
| sigma by block (forced_sigma, no row) |  | tt | OTA mirror 0.246 %, folding sinks 0.122 %, pair 0.089 %, comparators 0.019 / 0.009 %, sources 0.020 %; root sum 0.290 % of the mismatch row's 0.415 % | (`make review-forced-sigma`; design notes note 56) |
| osc at the crossings (review/crossings.toml, `make review-crossings`: osc.err_pct, osc.drift_pct and osc.margin_ns at ff, 1.98 V, -20 C with R and C high; ss, 1.62 V, -20 C with R and C high and low; sf, 1.62 V, 85 C) | every run prints; osc_window within +-0.02 %; margin >= 10 ns at ss cold R and C low | four of its own | err_pct -0.064 / -0.297 / +0.181 / -0.039 %; drift_pct +0.0026 / +0.0093 / -0.0085 / +0.0015 %; margin_ns at ss cold R and C low 20.24 and 20.62 ns (circuit at 933feb9 with the 1.98 V window at 3.6 us, 2026-12-25) | yes |
| recover_time, recover_period (recover: vt forced to 0 and to vdd - 0.3 V, va to vdd, both latch outputs high, a brown-out to 1.0 V, a 3 us plateau at 1.0 V on the way up) | <= 10 us, >= 25 ns | slow | 3.99 us worst (va forced to vdd; vt0 1.38, vthi 2.09, latch 1.90, brown-out 2.61, plateau 1.81 us); shortest period 118.9 ns, narrowest pulse 58.7 ns | yes (`make review-recover`); the 1 ms ramp itself is not run on the whole circuit (a 3 us plateau at 1.0 V stands in; the bias bench runs it on the bias) |


For the record, osc also prints vt_v (0.272 / 0.223 / 0.334 V), vr_v (0.3295 / 0.2742 / 0.3982 V),
margin_ns (39.5 and 39.8 / 39.4 and 39.7 / 32.1 and 32.3 ns), va_start_mv (0.039 / 0.009 / 0.119
mV), duty_pct (49.97 / 49.95 / 49.99 %), r_kohm (21.40 / 23.67 / 19.00), c_pf (2.919 / 3.376 /
2.503) and tstop_us (4.59 / 7.13 / 5.35), at tt / slow / fast (the same ffd6763 run).

The core is drawn (85.2 x 69.2 um, docs/plots/core_layout.png) and `signoff run signoff/core.toml`
holds it to DRC (the kit's KLayout deck and Magic's full rules), LVS and one row of its own (the
comparators' trip point against vt, core_dc). The sign-off does not simulate the drawn core in
the loop: signoff/kudtick.toml gives kudtick_core no layout key, and the pm bench runs the
integrator's schematic. With the drawn core in the loop the circuit fails f_err at tt, slow and
fast (and at trim codes 0 and 31), function_tt at tt, function at trim code 0, and pm at tt,
slow and fast. The lock runs slow on the stray charge of the core's wiring (design notes note
47); the phase margin's loss is not broken down. The project's one run of it, osc at tt with the
circuit as at b2e0dd6, read err_pct -1.905 % with its window not settled (drift_pct +0.040 %;
**extracted**, a scratch osc run by hand on 2026-12-25, 149.6 s, design notes note 66). See
signoff/pending, layout-core-in-loop.

Rows that are not met, and parts of the specification not built yet, are listed in
`signoff/pending` (CI prints it). The datasheet is `docs/datasheet.md`; the review table
`docs/design-review.md`; each design failure, its cause and fix, `docs/design-notes.md`.

## Set-up and the two commands

On a machine with ngspice, Magic, netgen, KLayout (with its Python module), Python 3, the sky130A
kit under `$PDK_ROOT` (default /opt/pdk) and `signoff` on the PATH:

    make sim     # the main job: the whole oscillator at typical, its frequency, error against
                 # 1/(2RC) and supply current, and a plot of the ramps, vt and CLK in build/sim/
    make test    # what CI runs: the project's own tests, then signoff run on every
                 # configuration in signoff/, then signoff/pending

Each target installs the Python packages it uses (pytest; matplotlib and numpy for the plot).
`.ci/run` installs the rest (make, patch, time) and calls `make test`. `make gds` draws the core
alone (make test runs it before signoff). `make startup-seeds` is a design-review run outside
make test: the startup deck at slow with ten fixed mismatch seeds (review/startup_seeds.toml, 11
runs of 13.5 us: 704 s on 2026-12-25 with two review runs beside it). `make review` runs the other
review decks (recover, enphase, forced, forced_sigma, crossings; one run each but crossings, 11 to
65 minutes each: recover 1105 s and enphase 677 s on 2026-12-25), and each has its own target
(`make review-recover` and so on).

## Sign-off

`signoff` is a tool this project needs: it is not part of the repository. `signoff run
signoff/NAME.toml` runs the benches at every corner, holds each figure to its rows and ends with
one line. Only a last line of **SIGNOFF PASS** is signed off; SIGNOFF OPEN means that everything
that failed is on the pending list, which is not a sign-off. Configurations (make test runs every
signoff/*.toml):

- `signoff/kudtick.toml`: the specification's rows (signoff/kudtick.limits.toml, an equal copy of
  the locked file) on the whole circuit, benches osc, supply, startup, pm, step, bias, and the
  design's own start rows (start_pulse, standby_ramp, standby_stop) and settled-window rows
  (osc_window, supply_window).
- `signoff/blocks.toml`: each leaf block on its own bench against the architecture's block
  budgets, and a planted fault in the clock generator (tests/faults/reset_overlaps_sample.patch).
- `signoff/core.toml`: the drawn core: DRC, LVS, extraction, core_dc on the extracted netlist, and
  a planted layout fault (tests/faults/pair_finger_on_wrong_gate.patch).

## Time

The aim is .ci/run within 30 minutes on this machine (8 cores) and make test within 150
core-minutes (user plus system time of all it starts), with room in those 150 for the benches not
built yet (estimates: model 12, trim 3, selftest 2, logic 1, flow 5, drift 18: 41 core-minutes).

- .ci/run on a clean clone at commit 933feb9 with an empty HOME, 2026-12-25, nothing else running
  on the machine: make test 1082 s wall, 7696 s user and 40 s system (**128.9 core-minutes**);
  CI wall time 1082 s (18.0 minutes). Passed: kudtick and blocks SIGNOFF OPEN, core SIGNOFF PASS.
  The 30 minutes and the 150 core-minutes are met; the budget that leaves 41 core-minutes for the
  benches not built yet (109) is missed by 20 (pending ci-time). On a 2-core machine the same work
  is about 65 minutes of wall time at full use (128.9 / 2, an estimate: not run on such a
  machine), inside its 120; the longest single run (step at tt, 15.7 minutes here) is not the
  limit there.
- .ci/run on a clean clone at commit ffd6763 (osc's 1.98 V window at 3.6 us, the docs), 2026-12-25,
  nothing else running: make test 1117 s wall, 7957 s user and 41 s system (133.3 core-minutes),
  CI wall time 1117 s; passed with the same verdicts. The fast corner's osc run is 1.5 us longer;
  24 core-minutes over the 109.
- .ci/run on a clean clone at commit 292eb04 (docs and review figures since ffd6763), 2026-12-25,
  nothing else running: make test 1260 s wall, 8954 s user and 45 s system (**150.0
  core-minutes**, 149.99), CI wall time 1260 s; passed with the same verdicts and every figure equal
  to ffd6763's. The same work took 133.3 and 150.0 core-minutes in two runs an hour apart (osc 57.2
  against 62.1, step 41.5 against 46.6 minutes of run time): this machine's user time varies by
  about 12 % from run to run, so the 150 is met with no margin, and a budget needs that much room.
- By bench, the run at 933feb9 (each run's time from its deck's start to its log's last write, summed;
  the runs overlapped, eight or more at a time, so these add to 165 minutes against the 129
  core-minutes that time measured). Budget: what each bench may take so that the whole fits 150
  with the benches not built yet.

  | Bench | Runs | Minutes | Longest run | Budget (core-minutes) |
  |---|---|---|---|---|
  | osc (3 corners, 30 mismatch samples) | 33 | 54.8 | 3.5 | 40 |
  | step (reltol 1e-5, no bypass; 13 / 10 / 8.5 us) | 3 | 40.7 | 15.7 (tt) | 25 |
  | supply (two transients a run) | 3 | 18.3 | 6.7 | 12 |
  | startup (slow, 13.5 us) | 1 | 7.5 | 7.5 | 6 |
  | start (two transients a run) | 3 | 5.5 | 2.6 | 5 |
  | blk_clkgen and its planted fault | 6 | 17.4 | 3.5 | 8 |
  | blk_integ, blk_comp, blk_timing, blk_bank, blk_bias, blk_rampcap | 18 | 18.5 | 2.8 | 10 |
  | bias, pm, core_dc | 9 | 2.7 | 0.6 | 3 |
  | model, trim, selftest, logic, flow, drift (not built yet, estimates) |  |  |  | 41 |

- The runs before (for comparison): .ci/run at b3f4630 on 2026-12-25, make test 1285 s wall and
  151.6 core-minutes (osc 72.9, step 41.8, supply 19.3 minutes of run time); at 37f487d on
  2026-12-24, 7632 s and 728 core-minutes; at b740682, 5814 s and 670 core-minutes.
- osc at tt, side by side on this machine with nothing else running (2026-12-25, the run.sp that
  `signoff sim signoff/kudtick.toml osc --corner tt --samples 0` wrote at each commit, both
  started together, same options): at 79af2a4 189.6 s (188.8 s user, 6.7 us); at 933feb9 74.2 s
  (73.8 s user, 4.59 us, 19,417 accepted and 7,556 rejected time points, 344 accepted points a
  phi half-period against 416 at 60260ff): **2.55 times** faster, against the 3 times asked (the
  same two decks at b2e0dd6 and 79af2a4 read 146.5 and 258.4 s on an earlier day). What made it:
  the two ramp chains of the clock generator (fewer edge groups a half-period), the bias that
  settles before run so that the window opens at 2.3 us at tt, and the osc window and stop time
  of before. What is left (design notes note 72): of the five edge groups a half-period, four
  are the analog events of the sample, the reset, the chopper swap and the comparator, and the
  clock generator's 228 transistors are 55 % of those the simulator evaluates at each point.

.ci/run prints make test's wall, user and system time and its own wall time at the end.

## Layout of the repository

    circuit/   one block a file (SPICE subcircuits); kudtick.spice is the top, kudtick_core.spice
               the drawn core (two comparators and the integrator)
    layout/    core.py draws the core (build/gds/kudtick_core.gds, never committed); plot.py its PNG
    benches/   ngspice decks: osc, supply, startup, pm, step, bias, start (whole circuit);
               recover, enphase, forced, forced_sigma (whole circuit, review runs);
               core_dc (the core); benches/blocks/ one bench a block
    tools/     ring.py (the ringing figure), pulses.py (the start bench's pulses), recover.py
               (the recover bench's time back within 1 %), wave.py (the make sim plot)
    review/    design-review configurations outside make test (make startup-seeds, make review)
    tests/     tests of the measurement code; tests/faults/ planted faults (patches)
    signoff/   configurations, the locked limits copy, pending
    docs/      datasheet.md, design-review.md, design-notes.md, plots/
