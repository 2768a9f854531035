# Kudtick datasheet (first cut)

8 MHz self-calibrating RC clock for SKY130 (sky130A kit), transistor level. Every figure here is
marked **schematic** (the whole circuit on transistors with estimated wire loads), **extracted**
(a drawn layout re-simulated) or **model** (the Verilog-A model). This first cut has schematic
figures only: no block is drawn and the model is not built yet.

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

All figures **schematic**, from `make test` (signoff run on signoff/kudtick.toml) on 2026-12-23 at commit 5222808.
Figures in brackets are printed at corners where the row does not apply.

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

## Curves

![The ramps, vr, vt and CLK at tt](plots/osc_tt.png)

The two bank ramps va and vb take turns; vr is the timing resistor's voltage and vt the
integrator's threshold. Schematic, tt, 5.0-5.5 us after the start: tools/wave.py on the osc deck
of the make test run of 2026-12-23 (`python3 tools/wave.py --runs build/signoff/kudtick/spec/osc
--out docs/plots/osc_tt.png`); `make sim` draws the same plot in build/sim/.

## Not run or not built

- Extracted figures: the core (two comparators and the integrator) is not drawn.
- Model figures (model, trim, self-test, drift rows): the Verilog-A model is not built.
- The self-test logic and its flow.
- Period jitter: no .noise estimate has been run.
- Crossings other than ff/85 C/1.62 V on the blocks, and the whole circuit at any crossing.
- Recovery from forced states, brown-out and slow ramps on the whole circuit (the bias block alone
  was run on a 1 ms ramp and a dip to 1.0 V).
