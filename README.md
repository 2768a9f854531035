# Kudtick

Kudtick is an 8 MHz self-calibrating RC clock IP for a SKY130 processor die that boots and sleeps
without a crystal. Two MIM banks take turns ramping on a current I; a switched-capacitor error
integrator moves the comparators' threshold until the value a ramp holds when the latch turns
equals the voltage I*R across the timing resistor. Each half-period is then R*C, whatever the
comparators' delay and offset, so f = 1/(2RC). It is built at transistor level from the kit's
nfet_01v8, pfet_01v8, res_high_po and cap_mim_m3_1, one block a file under `circuit/`.

## Block diagram

     EN ──> [kudtick_bias] ── vbp vbn vbpc vbnc, bias_ok ──────────────────────────┐
              (PTAT beta multiplier, static start-up, bias_en = EN or run)         │
                                                                                   │
     [kudtick_timing]   M1 ─TG─> CA (va)   M1 ─TG─> R (vr)    gate filter on       │
      R = 21.4 kOhm     M2 ─TG─> CB (vb)   M2 ─TG─> R         vbp, vbpc            │
      banks 43+1/2/4/8/16 MIM units, TRIM[4:0]; NMOS resets RA, RB                 │
                 va        vb        vr                                            │
     [kudtick_core]  compA: va > vt     compB: vb > vt                             │
      (to be drawn)  integrator: Cs samples va or vb against vr -> X,              │
                     Cint X -> o1, follower o1 -> vt; OTA chopped by ch            │
                 ca        cb                                                      │
     [kudtick_clkgen] run = bias_ok and (EN or (run and phi)) <───────────────────┘
                      NAND latch (ca taken while phi, cb while phib, both only when armed)
                      phi -> starved delay line -> sa/sb, p1, ra/rb, ch (phi delayed past the
                      sample, the OTA's chopper clock); clk = phi and run -> CLK

## Results

Whole circuit on transistors, schematic with estimated wire loads (no block is drawn yet), at the
specification's corners: tt (tt, 1.8 V, 27 C), slow (ss, 1.62 V, -20 C, R and C high), fast (ff,
1.98 V, 85 C, R and C low). Every figure below comes from `signoff run signoff/kudtick.toml`
(figures named BENCH.NAME), by `make test` on this machine on 2026-12-23 at commit 5222808 (later commits change docs, pending and comments only); none is from a model or an extracted layout.

| Row (figure) | Limit | tt | slow | fast | Met |
|---|---|---|---|---|---|
| f_err (osc.err_pct) | within +-0.7 % | -0.14 % | +0.12 % | -0.21 % | yes, schematic (the row asks for the extracted core, not drawn yet) |
| function_tt (osc.f_mhz) | 7.88-8.12 MHz at tt | 7.993 MHz | (6.267) | (10.493) | yes |
| function (osc.err_pct) | within +-2 % | -0.14 % | +0.12 % | -0.21 % | yes |
| mismatch (osc.err_pct, 30 fixed seeds at tt) | mean +-3 sigma within +-1.5 % | mean -0.23 %, sigma 0.40 %: -1.42 to +0.95 % | | | yes |
| current (osc.idd_ua) | <= 80 uA at tt | 51.5 uA | (37.9) | (76.6) | yes |
| supply (supply.dvdd_pct) | within +-0.4 % | +0.17 % | +0.04 % | +0.12 % | yes |
| startup (startup.settle_pct) | within +-1 % at slow | | -0.006 % | | yes |
| pm (pm.pm_deg, 12 switch and comparator states) | >= 55 deg | 61.7-65.6 | 63.0-67.2 | 59.7-63.6 | yes |
| ringing (step.ring_pct, down and up steps) | <= 10 % | 30.6, 20.3 % | 19.2, 19.8 % | no figure: the floor before the 2nd step is over 1 % of its E1 | no (signoff/pending) |
| bias_start (bias.start_us: 1 us ramp, EN edge, 1 ms ramp, dip) | <= 2 us | 0.35, 0.29, 0, 0 | 1.25, 0.54, 0, 0 | 0.10, 0.17, 0, 0 | yes |
| model, trim_up, trim_down, trim_step, selftest, logic_*, flow_*, drift | | | | | not built yet (signoff/pending) |

Figures in brackets are printed at corners where the row does not apply. For the record, osc
also prints vt_v (0.269 / 0.224 / 0.323 V), margin_ns (29.4 and 33.9 / 22.8 and 29.1 / 22.6 and
26.4 ns), va_start_mv (0.030 / 0.005 / 0.073 mV), duty_pct (49.7 / 49.2 / 49.7 %), r_kohm
(21.40 / 23.66 / 19.00) and c_pf (2.919 / 3.376 / 2.503), at tt / slow / fast.

Rows that are not met, and parts of the specification not built yet, are listed in
`signoff/pending` (CI prints it). The datasheet is `docs/datasheet.md`.

## Set-up and the two commands

On a machine with ngspice, Python 3, the sky130A kit under `$PDK_ROOT` (default /opt/pdk) and
`signoff` on the PATH:

    make sim     # the main job: the whole oscillator at typical, its frequency, error against
                 # 1/(2RC) and supply current, and a plot of the ramps, vt and CLK in build/sim/
    make test    # what CI runs: the project's own tests, then signoff run on every
                 # configuration in signoff/, then signoff/pending

Each target installs the Python packages it uses (pytest; matplotlib and numpy for the plot).
`.ci/run` installs the rest and calls `make test`.

## Sign-off

`signoff` is a tool this project needs: it is not part of the repository. `signoff run
signoff/NAME.toml` runs the benches at every corner, holds each figure to the specification's
locked rows (signoff/kudtick.limits.toml, an equal copy of the locked file) and ends with one line.
Only a last line of **SIGNOFF PASS** is signed off; SIGNOFF OPEN means that everything that failed
is on the pending list, which is not a sign-off. Configurations:

- `signoff/kudtick.toml`: the specification's rows on the whole circuit (benches osc, supply,
  startup, pm, step, bias) and the planted faults.
- `signoff/blocks.toml`: each leaf block on its own bench against the architecture's block budgets.

## Time

Recorded by `make test` on this machine (8 cores) on 2026-12-23, before the last clean-clone run
of .ci/run: signoff on signoff/blocks.toml took 207 s for its spec check (15 block rows at three
corners); signoff on signoff/kudtick.toml about 60 minutes wall, of which the osc bench (3
corners and 30 mismatch samples, about 4 minutes a run alone, 8 when eight run together) took
about 35 minutes, supply (two 9 us runs a corner) about 10, step (26 us a corner) about 20, and
the planted fault three more osc runs. The last clean-clone run of .ci/run (empty HOME, same
machine, 2026-12-23) took 3436 s wall: blocks 172 s for its spec check, kudtick 2997 s for its
spec check and 265 s for the fault. make test used 355 core-minutes, above the 200 core-minutes
of benches the architecture aims at; the step bench's long settling windows and the 33 osc runs
are the largest items.

## Layout of the repository

    circuit/   one block a file (SPICE subcircuits); kudtick.spice is the top, kudtick_core.spice
               the core that will be drawn
    benches/   ngspice decks: osc, supply, startup, pm, step, bias (specification rows);
               benches/blocks/ one bench a block
    tools/     ring.py (the step bench's ringing figure), wave.py (the make sim plot)
    tests/     tests of the measurement code; tests/faults/ planted faults (patches)
    signoff/   configurations, the locked limits copy, pending
    docs/      datasheet.md, design-review.md, design-notes.md, plots/
