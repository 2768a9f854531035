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

Source: `signoff run signoff/kudtick.toml` on a fresh clone at commit bb1f8b8 on 2026-12-23 (the circuit and the whole-circuit decks are the same at this commit; only the time-outs have grown since), except where a cell says otherwise. Figures in brackets are printed at corners where the row does not apply.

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


## Curves

![The ramps, vr, vt and CLK at tt](plots/osc_tt.png)

The two bank ramps va and vb take turns; vr is the timing resistor's voltage and vt the
integrator's threshold. **Schematic**, tt, 5.0-5.5 us after the start, drawn by tools/wave.py from
the osc run at tt of that same run (`python3 tools/wave.py --runs build/signoff/kudtick/spec/osc --out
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
