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
                     Cint X -> o1, follower o1 -> vt; input pair chopped by phi    │
                 ca        cb                                                      │
     [kudtick_clkgen] run = bias_ok and (EN or (run and phi)) <───────────────────┘
                      NAND latch (ca taken while phi, cb while phib, both only when armed)
                      phi -> starved delay line -> sa/sb, p1, ra/rb ; clk = phi and run -> CLK

## Results

Whole circuit on transistors, schematic with estimated wire loads (no block is drawn yet), at the
specification's corners: tt (tt, 1.8 V, 27 C), slow (ss, 1.62 V, -20 C, R and C high), fast (ff,
1.98 V, 85 C, R and C low). Every figure below comes from `signoff run signoff/kudtick.toml`
(figures named BENCH.NAME), run RESULTS_RUN; none is from a model or an extracted layout.

RESULTS_TABLE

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

CI_TIME

## Layout of the repository

    circuit/   one block a file (SPICE subcircuits); kudtick.spice is the top, kudtick_core.spice
               the core that will be drawn
    benches/   ngspice decks: osc, supply, startup, pm, step, bias (specification rows);
               benches/blocks/ one bench a block
    tools/     ring.py (the step bench's ringing figure), wave.py (the make sim plot)
    tests/     tests of the measurement code; tests/faults/ planted faults (patches)
    signoff/   configurations, the locked limits copy, pending
    docs/      datasheet.md, design-review.md, design-notes.md, plots/
