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

DATASHEET_TABLE

## Curves

![The ramps, vr, vt and CLK at tt](plots/osc_tt.png)

The two bank ramps va and vb take turns; vr is the timing resistor's voltage and vt the
integrator's threshold. Schematic, tt, `make sim` (tools/wave.py on the osc deck as signoff
assembled it), 5.0-5.5 us after the start.

## Not run or not built

- Extracted figures: the core (two comparators and the integrator) is not drawn.
- Model figures (model, trim, self-test, drift rows): the Verilog-A model is not built.
- The self-test logic and its flow.
- Period jitter: no .noise estimate has been run.
- Crossings other than ff/85 C/1.62 V on the blocks, and the whole circuit at any crossing.
- Recovery from forced states, brown-out and slow ramps on the whole circuit (the bias block alone
  was run on a 1 ms ramp and a dip to 1.0 V).
