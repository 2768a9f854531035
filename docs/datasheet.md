# Kudtick datasheet

8 MHz self-calibrating RC clock for SKY130 (sky130A kit), transistor level. Every figure here is
marked **schematic** (the whole circuit on transistors with estimated wire loads), **extracted**
(a drawn layout re-simulated) or **model** (the Verilog-A model). The core (both comparators and the
integrator) is drawn; the sign-off's whole-circuit rows and pm still run its schematic, and with
the drawn core in the loop f_err, function_tt and pm fail (see "Not run or not built"). The model
is not built yet.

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

Source: `.ci/run` on a clean clone at commit ffd6763 on 2026-12-25 (its `signoff run
signoff/kudtick.toml`, device bypass on, except in pm and step), except where a cell says
otherwise; every figure **schematic** unless marked.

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


## Curves

![The ramps, vr, vt and CLK at tt](plots/osc_tt.png)

The two bank ramps va and vb take turns; vr is the timing resistor's voltage and vt the
integrator's threshold. **Schematic**, tt, 4.0-4.5 us after the start, drawn by tools/wave.py from
the osc run at tt of that same run (`python3 tools/wave.py --runs build/signoff/kudtick/spec/osc --out
docs/plots/osc_tt.png`); `make sim` draws the same plot from its own run in build/sim/.

![The drawn core](plots/core_layout.png)

The drawn core, 85.2 x 69.2 um (layout/core.py; layout/plot.py draws the PNG from the GDS, drawn
again on 2026-12-25 from the layout at b3f4630).

## Not run or not built

- Extracted whole-circuit figures: the sign-off simulates the core's schematic (the pm bench the
  integrator's). With the drawn core in the loop the circuit fails f_err at tt, slow and fast (and
  at trim codes 0 and 31), function_tt at tt, function at trim code 0, and pm at tt, slow and
  fast. The project's one run of it, osc at tt with the circuit as at b2e0dd6, read err_pct -1.905 %
  with its window not settled (**extracted**, a scratch osc run on 2026-12-25, design notes note
  66).
- Model figures (model, trim, self-test, drift rows): the Verilog-A model is not built.
- The self-test logic and its flow.
- Period jitter: no .noise estimate has been run.
- The 1 ms supply ramp on the whole circuit (about 1000 CPU-minutes); a 3 us plateau at 1.0 V
  stands in (below), and the bias bench runs the 1 ms ramp on the bias alone.
- The forced review runs below ran with the circuit as at 37f487d, before the clock generator's
  release timer and ramp chains; they have not been run again.

## Design-review runs

Whole circuit, **schematic**, one corner each (`make review`, outside make test): recover, enphase and
the startup seeds on 2026-12-25 with the circuit at ffd6763, the crossings on 2026-12-25 with the
circuit at 933feb9 (osc's 1.98 V window at 3.6 us), forced on 2026-12-24 with the circuit as at
37f487d:

| Run | Corner | Figure |
|---|---|---|
| recover: vt forced to 0 and to vdd - 0.3 V, va to vdd, both latch outputs high, brown-out to 1.0 V, 3 us plateau at 1.0 V (`make review-recover`, 2026-12-25) | slow | back within 1 % in at most 3.99 us (va; the others 1.38-2.61 us), shortest period 118.9 ns, narrowest pulse 58.7 ns (limits 10 us, 25 ns) |
| enphase: EN lowered in five places of the clock period (`make review-enphase`, 2026-12-25) | fast | narrowest CLK pulse 47.11 ns over 144 pulses (limit 25 ns), CLK parked low after every fall |
| forced: source A +2 % current, OTA pair +-10 mV (`make review-forced`) | tt | err_pct moved +0.022 point by the source (met, limit 0.05); +0.296 and -0.396 point by the offset (missed) |
| crossings: osc at ff 1.98 V -20 C R/C high; ss 1.62 V -20 C R/C high and low; sf 1.62 V 85 C (`make review-crossings`, 2026-12-25, circuit at 933feb9 with the 1.98 V window at 3.6 us) | four of its own | err_pct -0.064 / -0.297 / +0.181 / -0.039 %; every window settled (drift_pct within 0.0093 %); margin 20.24 ns at ss cold R/C low |
| startup under ten fixed mismatch seeds (`make startup-seeds`, 2026-12-25) | slow | settle_pct -0.010 to +0.019 % (limit +-1 %), final frequency 6.198-6.280 MHz |
