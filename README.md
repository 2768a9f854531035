# Kudtick

Kudtick is an 8 MHz self-calibrating RC clock IP for a SKY130 processor die that boots and sleeps
without a crystal. Two MIM banks take turns ramping on a current I; a switched-capacitor error
integrator moves the comparators' threshold until the value a ramp holds when the latch turns
equals the voltage I*R across the timing resistor. Each half-period is then R*C, whatever the
comparators' delay and offset, so f = 1/(2RC). It is built at transistor level from the kit's
nfet_01v8, pfet_01v8, res_high_po and cap_mim_m3_1, one block a file under `circuit/`.

## Block diagram

     EN ──> [kudtick_bias] ── vbp vbn vbpc vbnc (switching blocks), vbps (timing sources),
              PTAT beta multiplier, static start-up, bias_ok ~1 us after the current settles
              (bias_en = EN or run)                                                 │
     [kudtick_timing]   M1 ─TG─> CA (va)   M1 ─TG─> R (vr)    sources on the bias   │
      R = 21.4 kOhm     M2 ─TG─> CB (vb)   M2 ─TG─> R         core's own diode      │
      tap vcm = 0.815 vr; banks 43+1/2/4/8/16 MIM units, TRIM[4:0]; NMOS resets      │
                 va        vb        vr, vcm                                        │
     [kudtick_core]  compA: va > vt     compB: vb > vt                              │
      (drawn: layout/core.py)  integrator: Cs samples va or vb against vr -> X,     │
                     Cint X -> o1, follower o1 -> vt; OTA chopped by ch, chb;       │
                     preset vt = vcm + offset while run is low                      │
                 ca        cb                                                       │
     [kudtick_clkgen] run = bias_ok and (EN or (run and phi)) <────────────────────┘
                      NAND latch (ca taken while phi, cb while phib, both only when armed)
                      phi -> starved delay line -> sa/sb, p1, ra/rb, ch/chb (break before make)
                      CLK = phi and run, released after 16 whole half-periods

## Results

Whole circuit on transistors at the specification's corners: tt (tt, 1.8 V, 27 C), slow (ss,
1.62 V, -20 C, R and C high), fast (ff, 1.98 V, 85 C, R and C low). Every figure is **schematic**
(the core as its SPICE subcircuits, with estimated wire loads between the blocks) unless marked
**extracted**; none is from a model. Source: `.ci/run` on a clean clone at commit 37f487d on 2026-12-24 (its `signoff run signoff/kudtick.toml`, device bypass on, except in pm and step), except where a cell says otherwise. That run ended SIGNOFF FAIL on one stale pending row (kudtick:spec:drift, removed since; see Time); every figure it printed equals the .ci/run at b740682, but for the ringing row, which had no figure at tt there. Figures in brackets are printed at corners where the row does not apply.

| Row (figure) | Limit | tt | slow | fast | Met |
|---|---|---|---|---|---|
| f_err (osc.err_pct) | within +-0.7 % | -0.11 % | -0.15 % | -0.08 % | yes, on the schematic core (the row asks for the extracted core: -1.60 % at tt, **extracted**, scratch osc run) |
| function_tt (osc.f_mhz) | 7.88-8.12 MHz at tt | 7.992 MHz |  |  | yes |
| function (osc.err_pct) | within +-2 % | -0.11 % | -0.15 % | -0.08 % | yes |
| mismatch (osc.err_pct, 30 fixed seeds at tt) | mean +-3 sigma within +-1.5 % | -1.482 to +1.011 % (mean -0.236 %, sigma 0.415 %) |  |  | yes, 0.018 % inside; the review's aim of +-1.0 % is not met (FC-4) |
| current (osc.idd_ua) | <= 80 uA at tt | 51.8 uA |  |  | yes |
| supply (supply.dvdd_pct) | within +-0.4 % | +0.176 % | +0.227 % | +0.177 % | yes |
| startup (startup.settle_pct) | within +-1 % at slow |  | +0.0074 % |  | yes |
| startup under mismatch (startup.settle_pct, ten fixed seeds at slow; a review run, not in make test) | within +-1 % |  | -0.072 to +0.013 % (final frequency 6.198-6.283 MHz) |  | yes (`make startup-seeds`, run on 2026-12-24 with the circuit as at 9ac45bd) |
| pm (pm.pm_deg, 12 switch and comparator states) | >= 55 deg | 60.5-64.5 | 64.2-68.3 | 57.2-60.9 | yes |
| ringing (step.ring_pct; down and up steps at tt, one step toward 1.8 V at slow and fast) | <= 10 % | 25.286 %, 17.905 % | 20.755 % | 40.565 % | no (signoff/pending; four attempts, design notes) |
| bias_start (bias.start_us: 1 us ramp, EN edge, 1 ms ramp, dip) | <= 2 us | 0.38, 0.33, 0.00 | 1.33, 0.60, 0.00, 0.59 | 0.13, 0.19, 0.00 | yes |
| start_pulse (start.min_pulse_ns: from the EN edge, from the supply ramp, design row) | >= 25 ns | 62.46, 62.47 ns | 80.03, 80.02 ns | 47.42, 47.42 ns | yes |
| standby_ramp (start.idd_ramp_na, design row) | <= 100 nA | 5.84 nA | 0.57 nA | 808.5 nA | no at fast (signoff/pending) |
| standby_stop (start.idd_stop_na, design row) | <= 100 nA | 19.96 nA | 15.27 nA | 822.7 nA | no at fast (signoff/pending) |
| osc_window (osc.drift_pct, design row) | within +-0.02 % | +0.0001 % | +0.0007 % | +0.0037 % | yes |
| supply_window (supply.drift_pct, design row) | within +-0.02 % | +0.0095, -0.0043 % | +0.0007, +0.0027 % | +0.0007, +0.0037 % | yes (1.62 V then 1.98 V) |
| model, trim_up, trim_down, trim_step, selftest, logic_*, flow_*, drift |  |  |  |  | not built yet (signoff/pending) |

Design-review runs of the whole circuit (`make review`; configurations in review/, outside make
test; each at the corner where it is hardest; all **schematic**; run on 2026-12-24 with the
circuit as it is at this commit):

| Row (figure) | Limit | Corner | Figure | Met |
|---|---|---|---|---|
| en_phase_pulse (enphase.min_pulse_ns: EN lowered 1 ns after a CLK rise, mid-high, 1 ns after a fall, mid-low, 1 ns before a rise) | >= 25 ns | fast | 47.411 ns; CLK parked low after every fall; back within 1 % 1.42-1.44 us after each EN rise (tools/recover.py by hand) | yes (`make review-enphase`) |
| forced_source (forced.dsrc_pct: source A +2 % current) | within +-0.05 point | tt | +0.022 (duty cycle -0.50 point) | yes (`make review-forced`) |
| forced_offset (forced.dota_pct: OTA pair +10 and -10 mV) | within +-0.05 point | tt | +0.296, -0.396 | no (signoff/pending, review-forced-offset) |
| sigma by block (forced_sigma, no row) |  | tt | OTA mirror 0.246 %, folding sinks 0.122 %, pair 0.089 %, comparators 0.019 / 0.009 %, sources 0.020 %; root sum 0.290 % of the mismatch row's 0.415 % | (`make review-forced-sigma`; design notes note 56) |
| recover_time, recover_period (recover: vt forced to 0 and to vdd - 0.3 V, va to vdd, both latch outputs high, a brown-out to 1.0 V, a 3 us plateau at 1.0 V on the way up) | <= 10 us, >= 25 ns | slow | 7.19 us worst (va forced to vdd; vt0 1.03, vthi 2.85, latch 2.86, brown-out 3.06, plateau 2.89 us); shortest period 133.6 ns, narrowest pulse 60.1 ns | yes (`make review-recover`, 93 minutes among the CI's runs); the 1 ms ramp itself is not run on the whole circuit (a 3 us plateau at 1.0 V stands in; the bias bench runs it on the bias) |


For the record, osc also prints vt_v (0.269 / 0.223 / 0.323 V), margin_ns (27.5 and 33.0 / 21.1
and 28.1 / 21.1 and 26.2 ns), va_start_mv (0.027 / 0.005 / 0.067 mV), duty_pct (50.05 / 50.02 /
50.17 %), r_kohm (21.41 / 23.67 / 19.00) and c_pf (2.919 / 3.376 / 2.503), at tt / slow / fast
(the same 37f487d run).

The core is drawn (85.2 x 68.9 um, docs/plots/core_layout.png) and `signoff run signoff/core.toml`
holds it to DRC (the kit's KLayout deck and Magic's full rules), LVS and one row of its own (the
comparators' trip point against vt, core_dc). The whole-circuit configuration does not simulate
the extracted core yet: with it the oscillator runs 1.60 % slow at tt (**extracted**, one scratch
osc run, design notes note 47), outside f_err and function_tt; see signoff/pending.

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
runs of 16 us, about 60 minutes on four cores). `make review` runs the other review decks
(recover, enphase, forced, forced_sigma; one run each, 30-65 minutes each alone), and each has its
own target (`make review-recover` and so on).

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
core-minutes (user plus system time of all it starts). Neither is met (pending ci-time; design
notes note 53):

- .ci/run on a clean clone at commit 37f487d with an empty HOME, 2026-12-24: make test 7632 s
  wall, 43566 s user and 127 s system (728 core-minutes); **failed**: signoff/kudtick.toml ended
  SIGNOFF FAIL on one item, "nothing fails under the pending row kudtick:spec:drift: remove the
  row" (the drift row is a stretch row, which signoff notes as not measured; the first run in
  which every other row had a figure). The row is removed since (a colon-less row drift-bench in its
  place); that change has not been through .ci/run. blocks OPEN, core PASS. A review run (make
  review-recover, one ngspice process) ran beside it for its first 93 minutes, and a step run at
  tt and a forced_sigma run for its first 30-40 minutes, so its wall time is not comparable with the run below. signoff/blocks.toml 1515 s and 944 s;
  signoff/kudtick.toml 7622 s for its spec check, ended by the step runs (12 us at tt, 10 us at
  slow, 8.5 us at fast, started about 80 minutes in).
- .ci/run on a clean clone at commit b740682 with an empty HOME, 2026-12-24: make test 5814 s
  wall, 40110 s user and 114 s system (670 core-minutes); passed (core PASS, blocks and kudtick
  OPEN). The configurations ran side by side: signoff/blocks.toml 801 s and 995 s, and
  signoff/kudtick.toml 5807 s for its spec check, which its three step runs end (reltol 1e-5
  without bypass: 1895, 1529 and 1682 s at tt, slow and fast; design notes note 54).
- .ci/run on a clean clone at commit 09df231 with an empty HOME, 2026-12-24: make test 5892 s
  wall, 37261 s user and 102 s system (623 core-minutes). signoff/blocks.toml took 447 s for its
  spec check and 350 s for its planted fault, signoff/core.toml about 20 s, and
  signoff/kudtick.toml 5080 s for its spec check. That run failed on one row (pm: its operating
  point lost the bias under device bypass); pm now runs without bypass. The .ci/run at 348eac2,
  where step also ran without bypass, was stopped unfinished: its block benches took 616 s and
  524 s (38 % slower than the run before) and its first osc runs about 8 % longer, which put make
  test near 120 minutes. After that step kept bypass for a while (no ringing figure in CI) and make
  test runs the three configurations side by side; since b740682 step runs at reltol 1e-5
  without bypass.
- One osc run at tt takes 467 s alone (608 s without device bypass) and 650-700 s among eight;
  the spec check makes 33 of them (three corners and 30 mismatch samples), and they come first,
  since signoff starts runs in the order of the rows. The step (12, 10 and 8.5 us at tt, slow and fast),
  startup (16 us, slow) and start runs come after them; the step runs end the spec check.
- blk_clkgen: 541 s at tt at a 1 ns largest step (770 s at 100 ps), with other runs beside it.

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
