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
**extracted**; none is from a model. Source: `signoff run signoff/kudtick.toml` on a fresh clone at commit bb1f8b8 on 2026-12-23 (the circuit and the whole-circuit decks are the same at this commit; only the time-outs have grown since), except where a cell says otherwise. Figures in brackets are printed at corners
where the row does not apply.

| Row (figure) | Limit | tt | slow | fast | Met |
|---|---|---|---|---|---|
| f_err (osc.err_pct) | within +-0.7 % | -0.13 % | -0.17 % | -0.11 % | yes, on the schematic core (the row asks for the extracted core: -1.60 % at tt, **extracted**, scratch osc run) |
| function_tt (osc.f_mhz) | 7.88-8.12 MHz at tt | 7.991 MHz |  |  | yes |
| function (osc.err_pct) | within +-2 % | -0.13 % | -0.17 % | -0.11 % | yes |
| mismatch (osc.err_pct, 30 fixed seeds at tt) | mean +-3 sigma within +-1.5 % | -1.4996 to +0.985 % |  |  | yes, with no margin (FC-4) |
| current (osc.idd_ua) | <= 80 uA at tt | 51.9 uA |  |  | yes |
| supply (supply.dvdd_pct) | within +-0.4 % | +0.187 % | +0.224 % | +0.179 % | yes (from the supply runs of .ci/run at d305fe4; the bb1f8b8 run's ran past 30 minutes) |
| startup (startup.settle_pct) | within +-1 % at slow |  | -0.0014 % |  | yes |
| pm (pm.pm_deg, 12 switch and comparator states) | >= 55 deg | 60.5-64.5 | 64.2-68.3 | 57.2-60.9 | yes |
| ringing (step.ring_pct, down and up steps) | <= 10 % | (about 20 %, scratch run, design notes) | no figure: the second step's noise floor, 3 sigma 0.023 %, is over 1 % of its E1 (2.30 %) | | no (signoff/pending); tt and fast ran past the 30 minutes then allowed |
| bias_start (bias.start_us: 1 us ramp, EN edge, 1 ms ramp, dip) | <= 2 us | 0.38, 0.33, 0.00 | 1.33, 0.60, 0.00, 0.59 | 0.13, 0.19, 0.00 | yes |
| start_pulse (start.min_pulse_ns, design row) | >= 25 ns | (62.5 ns, an earlier start run, design notes note 32) | | | not judged in that run: start ran past 30 minutes |
| standby_ramp (start.idd_ramp_na, design row) | <= 100 nA | 5.6 nA | 0.48 nA | 817 nA | no at fast (signoff/pending); 2.05 us copies of the start deck |
| standby_stop (start.idd_stop_na, design row) | <= 100 nA | (19.7 nA, an earlier start run, note 31) | | | not judged in that run; at fast listed in signoff/pending |
| osc_window (osc.drift_pct, design row) | within +-0.02 % | +0.0006 % | +0.0099 % | +0.0049 % | yes |
| supply_window (supply.drift_pct, design row) | within +-0.02 % | +0.0071, -0.0071 % | +0.0099, -0.0019 % | +0.0010, +0.0049 % | yes (the same supply runs; 1.62 V then 1.98 V) |
| model, trim_up, trim_down, trim_step, selftest, logic_*, flow_*, drift |  |  |  |  | not built yet (signoff/pending) |


For the record, osc also prints vt_v (0.269 / 0.224 / 0.324 V), margin_ns (27.5 and 33.1 / 21.1
and 28.2 / 21.1 and 26.3 ns), va_start_mv (0.027 / 0.003 / 0.067 mV), duty_pct (50.1 / 50.0 /
50.2 %), r_kohm (21.41 / 23.67 / 19.00) and c_pf (2.919 / 3.376 / 2.503), at tt / slow / fast.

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
alone (make test runs it before signoff).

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

Measured on this machine (8 cores) on 2026-12-23; the aim is .ci/run within 30 minutes and make
test within 150 core-minutes (user plus system time of all it starts). Neither is met (pending
ci-time):

- .ci/run on a clean clone at commit d305fe4 with an empty HOME: signoff/blocks.toml took 662 s
  for its spec check and 714 s for its planted fault, signoff/core.toml about 30 s (DRC 8 s, LVS
  2 s, core_dc 8 s). Its whole-circuit part (signoff/kudtick.toml) was still running when this section was written.
- signoff/kudtick.toml on a fresh clone at bb1f8b8: 6579 s for its spec check, with eight runs at
  once (and up to eight scratch runs beside them for its first 40 minutes); supply, start and step
  ran past the 30 minutes then allowed. One osc run takes about 3.5 minutes alone and 10-12
  minutes among eight; the spec check makes 33 of them (three corners and 30 mismatch samples),
  two supply transients a corner, one 16 us startup run, three 14 us step runs and three start
  runs of two instances each.
- blk_clkgen: 6.1-6.5 minutes at tt for its earlier 4.3 us timeline at a 100-200 ps largest step
  (A/B runs beside other load, design notes note 48); the present 5.3 us timeline was not timed
  alone.

.ci/run prints make test's wall, user and system time and its own wall time at the end.

## Layout of the repository

    circuit/   one block a file (SPICE subcircuits); kudtick.spice is the top, kudtick_core.spice
               the drawn core (two comparators and the integrator)
    layout/    core.py draws the core (build/gds/kudtick_core.gds, never committed); plot.py its PNG
    benches/   ngspice decks: osc, supply, startup, pm, step, bias, start (whole circuit);
               core_dc (the core); benches/blocks/ one bench a block
    tools/     ring.py (the ringing figure), pulses.py (the start bench's pulses), wave.py (the
               make sim plot)
    tests/     tests of the measurement code; tests/faults/ planted faults (patches)
    signoff/   configurations, the locked limits copy, pending
    docs/      datasheet.md, design-review.md, design-notes.md, plots/
