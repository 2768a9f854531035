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
flip-flop and 50 fF. ngspice 45, gear integration, reltol=1e-4, one thread; the whole-circuit
transients run with device bypass (a device whose terminal voltages have not moved is not evaluated
again), except the pm bench (design notes note 53).

## Rows

Source: `.ci/run` on a clean clone at commit 37f487d on 2026-12-24 (its `signoff run signoff/kudtick.toml`, device bypass on, except in pm and step), except where a cell says otherwise. That run ended SIGNOFF FAIL on one stale pending row (kudtick:spec:drift, removed since; see Time); every figure it printed equals the .ci/run at b740682, but for the ringing row, which had no figure at tt there. Figures in brackets are printed at corners where the row does not apply.

| Row (figure) | Limit | tt | slow | fast | Met |
|---|---|---|---|---|---|
| f_err (osc.err_pct) | within +-0.7 % | -0.11 % | -0.15 % | -0.08 % | yes, on the schematic core (the row asks for the extracted core: -1.60 % at tt, **extracted**, scratch osc run) |
| function_tt (osc.f_mhz) | 7.88-8.12 MHz at tt | 7.992 MHz |  |  | yes |
| function (osc.err_pct) | within +-2 % | -0.11 % | -0.15 % | -0.08 % | yes |
| mismatch (osc.err_pct, 30 fixed seeds at tt) | mean +-3 sigma within +-1.5 % | -1.482 to +1.011 % (mean -0.236 %, sigma 0.415 %) |  |  | yes, 0.018 % inside; the review's aim of +-1.0 % is not met (FC-4) |
| current (osc.idd_ua) | <= 80 uA at tt | 51.8 uA |  |  | yes |
| supply (supply.dvdd_pct) | within +-0.4 % | +0.176 % | +0.227 % | +0.177 % | yes |
| startup (startup.settle_pct) | within +-1 % at slow |  | +0.0074 % |  | yes |
| pm (pm.pm_deg, 12 switch and comparator states) | >= 55 deg | 60.5-64.5 | 64.2-68.3 | 57.2-60.9 | yes |
| ringing (step.ring_pct; down and up steps at tt, one step toward 1.8 V at slow and fast) | <= 10 % | 25.286 %, 17.905 % | 20.755 % | 40.565 % | no (signoff/pending; four attempts, design notes) |
| bias_start (bias.start_us: 1 us ramp, EN edge, 1 ms ramp, dip) | <= 2 us | 0.38, 0.33, 0.00 | 1.33, 0.60, 0.00, 0.59 | 0.13, 0.19, 0.00 | yes |
| start_pulse (start.min_pulse_ns: from the EN edge, from the supply ramp, design row) | >= 25 ns | 62.46, 62.47 ns | 80.03, 80.02 ns | 47.42, 47.42 ns | yes |
| standby_ramp (start.idd_ramp_na, design row) | <= 100 nA | 5.84 nA | 0.57 nA | 808.5 nA | no at fast (signoff/pending) |
| standby_stop (start.idd_stop_na, design row) | <= 100 nA | 19.96 nA | 15.27 nA | 822.7 nA | no at fast (signoff/pending) |
| osc_window (osc.drift_pct, design row) | within +-0.02 % | +0.0001 % | +0.0007 % | +0.0037 % | yes |
| supply_window (supply.drift_pct, design row) | within +-0.02 % | +0.0095, -0.0043 % | +0.0007, +0.0027 % | +0.0007, +0.0037 % | yes (1.62 V then 1.98 V) |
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
- The 1 ms supply ramp on the whole circuit (about 1000 CPU-minutes); a 3 us plateau at 1.0 V
  stands in (below), and the bias bench runs the 1 ms ramp on the bias alone.
- Standby current at fast is 808-823 nA (leakage of the minimum-length logic at 85 C), over the
  design's 100 nA (signoff/pending).

## Design-review runs

Whole circuit, **schematic**, one corner each, run on 2026-12-24 (`make review`, outside make test):

| Run | Corner | Figure |
|---|---|---|
| recover: vt forced to 0 and to vdd - 0.3 V, va to vdd, both latch outputs high, brown-out to 1.0 V, 3 us plateau at 1.0 V (`make review-recover`) | slow | back within 1 % in at most 7.19 us (va; the others 1.03-3.06 us), shortest period 133.6 ns (limits 10 us, 25 ns) |
| enphase: EN lowered in five places of the clock period (`make review-enphase`) | fast | narrowest CLK pulse 47.41 ns (limit 25 ns), CLK parked low after every fall |
| forced: source A +2 % current, OTA pair +-10 mV (`make review-forced`) | tt | err_pct moved +0.022 point by the source (met, limit 0.05); +0.296 and -0.396 point by the offset (missed) |
| startup under ten fixed mismatch seeds (`make startup-seeds`, circuit as at 9ac45bd) | slow | settle_pct -0.072 to +0.013 % (limit +-1 %) |
