# Kudtick datasheet

8 MHz self-calibrating RC clock for SKY130 (sky130A kit), transistor level. Every figure here is
marked **schematic** (the whole circuit on transistors with estimated wire loads), **extracted**
(a drawn layout re-simulated) or **model** (the Verilog-A model). The core (both comparators and the
integrator) is drawn; the sign-off's whole-circuit rows still run its schematic (see "Not run or
not built"). The model is not built yet.

## Pins

| Pin | Direction | Level | Function |
|---|---|---|---|
| vdd | supply | 1.62-1.98 V | supply of every block |
| vss | supply | 0 V | ground, substrate |
| en | in | logic, vdd domain | enable: high runs the clock; low stops it after the high half-period in progress and powers the bias down |
| trim0..trim4 | in | logic | bank trim code, binary (trim0 = 1 unit of 53 fF); the typical code is 12 (trim2 = trim3 = 1) |
| clk | out | logic | the clock, low while stopped; drives one sky130_fd_sc_hd__dfxtp_1 clock pin plus 50 fF of wire |

## Conditions

Corners of the specification: tt (tt, 1.8 V, 27 C), slow (ss, 1.62 V, -20 C, res_high_po and MIM
high), fast (ff, 1.98 V, 85 C, res and MIM low). Benches feed vdd through 1 Ohm, raise EN at 100 ns
with a 200 ps edge through 1 kOhm, set the trim code through 1 kOhm, and load CLK with a kit
flip-flop and 50 fF. ngspice 45, gear integration, reltol=1e-4, one thread.

## Rows

Source: RUN_NAME. Figures in brackets are printed at corners where the row does not apply.

RESULTS_TABLE

## Curves

![The ramps, vr, vt and CLK at tt](plots/osc_tt.png)

The two bank ramps va and vb take turns; vr is the timing resistor's voltage and vt the
integrator's threshold. **Schematic**, tt, 5.0-5.5 us after the start, drawn by tools/wave.py from
the osc run at tt of PLOT_RUN (`python3 tools/wave.py --runs build/signoff/kudtick/spec/osc --out
docs/plots/osc_tt.png`); `make sim` draws the same plot from its own run in build/sim/.

![The drawn core](plots/core_layout.png)

The drawn core, 85.2 x 68.9 um (layout/core.py; layout/plot.py draws the PNG from the GDS).

## Not run or not built

- Extracted whole-circuit figures: with the extracted core the oscillator ran 1.60 % slow at tt
  (**extracted**, one scratch osc run, design notes note 47): outside f_err and function_tt, so the
  sign-off still simulates the schematic core.
- Model figures (model, trim, self-test, drift rows): the Verilog-A model is not built.
- The self-test logic and its flow.
- Period jitter: no .noise estimate has been run.
- Recovery from forced states and brown-out on the whole circuit, EN lowered in each clock phase,
  the forced 2 % / 10 mV mismatch deck, start-up at slow on ten seeds (signoff/pending).
- Standby current at fast is 817 nA (leakage at 85 C), over the design's 100 nA (signoff/pending).
