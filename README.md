# Kudtick

Kudtick is an 8 MHz self-calibrating RC clock IP for a SKY130 processor die that boots and sleeps
without a crystal. Two MIM banks take turns ramping on a current I; a switched-capacitor error
integrator moves the comparators' threshold until the value a ramp holds when the latch turns
equals the voltage I*R across the timing resistor. Each half-period is then R*C, whatever the
comparators' delay and offset, so f = 1/(2RC). It is built at transistor level from the kit's
nfet_01v8, pfet_01v8, res_high_po and cap_mim_m3_1, one block a file under `circuit/`.

## Block diagram

     EN ──> [kudtick_bias] ── vbp vbn vbpc vbnc (switching blocks), vbps (timing sources),
              PTAT beta multiplier, static start-up, bias_ok ~0.6 us after EN (tt)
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
                      phi -> two ramp chains ----> sa/sb, p1, ra/rb, ch/chb (break before make)
                      CLK = phi and run, released at a phi fall ~0.4 us after run (timer)

## Results

Whole circuit on transistors at the specification's corners: tt (tt, 1.8 V, 27 C), slow (ss,
1.62 V, -20 C, R and C high), fast (ff, 1.98 V, 85 C, R and C low). Every figure is **schematic**
(the core as its SPICE subcircuits, with estimated wire loads between the blocks) unless marked
**extracted**; none is from a model. Source: `.ci/run` on a clean clone at commit b3f4630 on
2026-12-25 (its `signoff run signoff/kudtick.toml` and `signoff/blocks.toml`, device bypass on,
except in pm and step), except where a cell says otherwise. That run passed: kudtick and blocks
SIGNOFF OPEN (everything that failed is on signoff/pending), core SIGNOFF PASS. Figures in
brackets are printed at corners where the row does not apply.

| Row (figure) | Limit | tt | slow | fast | Met |
|---|---|---|---|---|---|
| f_err (osc.err_pct) | within +-0.7 % | -0.128 % | -0.148 % | -0.079 % | yes, on the schematic core (the row asks for the extracted core: -1.905 % at tt, **extracted**, scratch osc run, design notes note 66) |
| function_tt (osc.f_mhz) | 7.88-8.12 MHz at tt | 7.991 MHz |  |  | yes |
| function (osc.err_pct) | within +-2 % | -0.128 % | -0.148 % | -0.079 % | yes |
| mismatch (osc.err_pct, 30 fixed seeds at tt) | mean +-3 sigma within +-1.5 % | -1.468 to +0.963 % (mean -0.253 %, sigma 0.405 %) |  |  | yes, 0.032 % inside; the review's aim of +-1.0 % is not met (FC-4) |
| current (osc.idd_ua) | <= 80 uA at tt | 51.9 uA |  |  | yes |
| supply (supply.dvdd_pct) | within +-0.4 % | +0.198 % | +0.186 % | +0.200 % | yes |
| startup (startup.settle_pct) | within +-1 % at slow |  | -0.010 % |  | yes |
| startup under mismatch (startup.settle_pct, ten fixed seeds at slow; a review run, not in make test) | within +-1 % |  | -0.021 to +0.031 % (final frequency 6.189-6.284 MHz) |  | yes (`make startup-seeds`, run on 2026-12-25 with the circuit at 0bd4f6a) |
| pm (pm.pm_deg, 12 switch and comparator states) | >= 55 deg | 60.5-64.5 | 64.2-68.3 | 57.2-61.1 | yes |
| ringing (step.ring_pct; down and up steps at tt, one step toward 1.8 V at slow and fast) | <= 10 % | 22.337 %, 15.456 % | 18.560 % | 34.203 % | no (signoff/pending; four attempts, design notes) |
| bias_start (bias.start_us: 1 us ramp, EN edge, 1 ms ramp, dip) | <= 2 us | 0.00, 0.12, 0.00 | 0.00, 0.17, 0.00 | 0.00, 0.09, 0.00 | yes |
| start_pulse (start.min_pulse_ns: from the EN edge, from the supply ramp, design row) | >= 25 ns | 62.14, 62.14 ns | 79.79, 79.79 ns | 46.68, 46.71 ns | yes |
| standby_ramp (start.idd_ramp_na, design row) | <= 100 nA | 1.11 nA | 0.53 nA | 40.1 nA | yes |
| standby_stop (start.idd_stop_na, design row) | <= 100 nA | 15.2 nA | 15.2 nA | 54.3 nA | yes |
| osc_window (osc.drift_pct, last 8 periods against the first 8, design row) | within +-0.02 % | -0.0086 % | -0.0090 % | +0.0028 % | yes |
| supply_window (supply.drift_pct, design row) | within +-0.02 % | -0.0092, -0.0105 % | -0.0090, -0.0190 % | -0.0031, -0.0008 % | yes (1.62 V then 1.98 V); 0.001 % inside at slow, 1.98 V |
| model, trim_up, trim_down, trim_step, selftest, logic_*, flow_*, drift |  |  |  |  | not built yet (signoff/pending) |

Block rows that changed with the clock generator (signoff/blocks.toml, same run): sample_skew
(|t_s(A) - t_s(B)|, <= 0.5 ns) 0.024 / 0.113 / 0.231 ns, met; sample_delay 11.16 / 18.82 / 8.07 ns
and timing_rule 40.8 / 70.0 / 29.8 ns at tt / slow / fast, missed at slow (and timing_rule at tt);
clk_min_pulse 35.9 / 63.0 / 25.8 ns; clkgen_current 6.0 uA at tt (3 uA asked, pending).

Design-review runs of the whole circuit (`make review`; configurations in review/, outside make
test; each at the corner where it is hardest; all **schematic**). enphase and recover ran again on
2026-12-25 with the circuit at 0bd4f6a (`make review-enphase`, 677 s, and `make review-recover`,
1105 s, beside each other and `make startup-seeds`); forced and forced_sigma ran on 2026-12-24
with the circuit as at 37f487d, before the release timer, and have not been run again; the
crossings ran on 2026-12-25 with the circuit as at b2e0dd6 (the integrator's mult, the only later
circuit change, touches only mismatch runs):

| Row (figure) | Limit | Corner | Figure | Met |
|---|---|---|---|---|
| en_phase_pulse (enphase.min_pulse_ns: EN lowered 1 ns after a CLK rise, mid-high, 1 ns after a fall, mid-low, 1 ns before a rise) | >= 25 ns | fast | 47.411 ns; CLK parked low after every fall; back within 1 % 1.42-1.44 us after each EN rise (tools/recover.py by hand) | yes (`make review-enphase`) |
| forced_source (forced.dsrc_pct: source A +2 % current) | within +-0.05 point | tt | +0.022 (duty cycle -0.50 point) | yes (`make review-forced`) |
| forced_offset (forced.dota_pct: OTA pair +10 and -10 mV) | within +-0.05 point | tt | +0.296, -0.396 | no (signoff/pending, review-forced-offset) |
| sigma by block (forced_sigma, no row) |  | tt | OTA mirror 0.246 %, folding sinks 0.122 %, pair 0.089 %, comparators 0.019 / 0.009 %, sources 0.020 %; root sum 0.290 % of the mismatch row's 0.415 % | (`make review-forced-sigma`; design notes note 56) |
| osc at the crossings (review/crossings.toml, `make review-crossings`: osc.err_pct, osc.drift_pct and osc.margin_ns at ff, 1.98 V, -20 C with R and C high; ss, 1.62 V, -20 C with R and C high and low; sf, 1.62 V, 85 C) | every run prints; osc_window within +-0.02 %; margin >= 10 ns at ss cold R and C low | four of its own | err_pct +0.261 / -0.148 / +0.216 / -0.182 %; drift_pct -0.218 / -0.009 / +0.101 / -0.008 %; margin_ns at ss cold R and C low 10.17 and 14.36 ns | every run prints its figures; the window is not settled at two crossings (signoff/pending, review-crossings-window; design notes note 66); margin met by 0.17 ns |
| recover_time, recover_period (recover: vt forced to 0 and to vdd - 0.3 V, va to vdd, both latch outputs high, a brown-out to 1.0 V, a 3 us plateau at 1.0 V on the way up) | <= 10 us, >= 25 ns | slow | 7.19 us worst (va forced to vdd; vt0 1.03, vthi 2.85, latch 2.86, brown-out 3.06, plateau 2.89 us); shortest period 133.6 ns, narrowest pulse 60.1 ns | yes (`make review-recover`, 93 minutes among the CI's runs); the 1 ms ramp itself is not run on the whole circuit (a 3 us plateau at 1.0 V stands in; the bias bench runs it on the bias) |


For the record, osc also prints vt_v (0.273 / 0.227 / 0.329 V), margin_ns (27.4 and 33.1 / 21.1
and 28.3 / 21.1 and 26.2 ns), va_start_mv (0.027 / 0.004 / 0.069 mV), duty_pct (50.14 / 50.11 /
50.24 %), r_kohm (21.41 / 23.67 / 19.00), c_pf (2.919 / 3.376 / 2.503) and tstop_us (4.79 / 5.84 /
3.95), at tt / slow / fast (the same b3f4630 run).

The core is drawn (85.2 x 69.2 um, docs/plots/core_layout.png) and `signoff run signoff/core.toml`
holds it to DRC (the kit's KLayout deck and Magic's full rules), LVS and one row of its own (the
comparators' trip point against vt, core_dc). The whole-circuit configuration does not simulate
the extracted core yet: with it the oscillator runs 1.905 % slow at tt with its window not
settled (drift_pct +0.040 %; **extracted**, one scratch osc run by hand on 2026-12-25, 149.6 s,
design notes note 66), outside f_err and function_tt; see signoff/pending.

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

- .ci/run on a clean clone at commit b3f4630 with an empty HOME, 2026-12-25, nothing else running
  on the machine: make test 1285 s wall, 9058 s user and 39 s system (**151.6 core-minutes**);
  CI wall time 1285 s (21.4 minutes). Passed: kudtick and blocks SIGNOFF OPEN, core SIGNOFF PASS.
  The 30-minute aim is met; the 150 core-minutes are 1.6 over, and 43 over the 109 that leave
  room for the benches not built yet (pending ci-time). On a 2-core machine the same work is about 76
  minutes of wall time at full use (151.6 / 2, an estimate: not run on such a machine), inside
  its 120; the longest single run (step at tt, 16.5 minutes here) is not the limit there.
- .ci/run on a clean clone at commit ac06e1b (docs and pending text since b3f4630), 2026-12-25,
  nothing else running: make test 1305 s wall, 9239 s user and 41 s system (154.7 core-minutes);
  passed with the same figures.
- By bench, the run at b3f4630 (each run's time from its deck's start to its log's last write, summed; the
  runs overlapped, more than eight at a time while blocks ran beside kudtick, so these add to
  182 minutes against the 152 core-minutes that time measured):

  | Bench | Runs | Minutes | Longest run |
  |---|---|---|---|
  | osc (3 corners, 30 mismatch samples) | 33 | 72.9 | 3.7 |
  | step (reltol 1e-5, no bypass; 13 / 10 / 8.5 us) | 3 | 41.8 | 16.5 (tt) |
  | supply (two transients a run) | 3 | 19.3 | 6.9 |
  | startup (slow, 13.5 us) | 1 | 7.9 | 7.9 |
  | start (two transients a run) | 3 | 7.6 | 3.6 |
  | blk_clkgen and its planted fault | 6 | 15.5 | 3.2 |
  | blk_integ, blk_comp, blk_timing, blk_bank, blk_bias, blk_rampcap | 18 | 14.2 | 2.2 |
  | bias, pm, core_dc | 9 | 2.6 | 0.5 |

- The runs before (for comparison): .ci/run at 37f487d on 2026-12-24, make test 7632 s wall and
  728 core-minutes (a review run beside it for its first 93 minutes); at b740682, 5814 s and 670
  core-minutes with nothing beside it.
- osc at tt, side by side on this machine with nothing else running (2026-12-25, `signoff sim
  signoff/kudtick.toml osc --corner tt --samples 0`, same options): at 79af2a4 258.4 s (258.2 s
  user, 6.7 us, 37,617 time points); at b2e0dd6 146.5 s (146.3 s user, 4.79 us, 25,932 points):
  1.76 times faster, against the 3 times asked. What made it: the osc window (16 periods from
  2.5 us, tt) and the stop time that follows R*C (1.45 times fewer simulated us) and the release
  timer in place of the counter (88 fewer devices); what did not: a sequencer with fewer edge
  groups a period (design notes notes 60-66).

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
