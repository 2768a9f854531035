* kudtick: 8 MHz self-calibrating RC clock, the whole oscillator
* Ports: vdd vss (1.62-1.98 V, -20 to 85 C) | en in: enable, logic level
*        trim0..trim4 in: bank trim code, logic levels (typical code 12: trim2 = trim3 = 1)
*        clk out: the clock, to one flip-flop clock pin of the processor's tree
* Budget: <= 60 uA at tt by design (80 uA limit); f = 1/(2 R C) = 8 MHz at the typical code
* Included by the decks (the leaf blocks come from the signoff configuration's cell list).
.include kudtick_core.spice
.subckt kudtick vdd vss en trim0 trim1 trim2 trim3 trim4 clk
* bias: on while bias_en (en, or the last clock half-period finishing)
xbias vdd vss bias_en vbp vbn vbpc vbnc bias_ok vbps kudtick_bias
* timing: R, the two sources, their steering and the two banks
xtim vdd vss vbps vbpc phi phib ra rb trim0 trim1 trim2 trim3 trim4 vr vcm va vb kudtick_timing
* core: comparators and integrator (the drawn block)
xcore vdd vss vbp vbn vbpc vbnc vr vcm va vb sa sb p1 ch chb run ca cb kudtick_core
* clock generator: run logic, latch, phases, clock buffer
xclk vdd vss vbp vbn en bias_ok ca cb phi phib clk ra rb sa sb p1 run bias_en ch chb kudtick_clkgen
*
* Estimated wire loads, from a floorplan of bias | timing banks | core | clkgen in a row about
* 250 um long, at 0.08 fF/um for minimum metal2 over substrate (sky130A Magic tech file: metal2
* 17.5 aF/um2 area and 37.76 aF/um fringe per edge, 0.14 um wide).
* va, vb: banks abut the core, 50 um each (these count against the ramp-node budget)
cw_va va vss 4f
cw_vb vb vss 4f
* vr: timing resistor to the integrator's p1 switch, 100 um
cw_vr vr vss 8f
* vcm: the resistor's tap to the integrator, beside vr: 100 um
cw_vcm vcm vss 8f
* bias gates run the length of the row: 250 um each
cw_vbp vbp vss 20f
* vbps: bias to the timing sources, 100 um
cw_vbps vbps vss 8f
cw_vbn vbn vss 20f
cw_vbpc vbpc vss 20f
cw_vbnc vbnc vss 20f
* phases from the clock generator to the timing block and the core: 150 um each
cw_phi phi vss 12f
cw_phib phib vss 12f
cw_ra ra vss 12f
cw_rb rb vss 12f
cw_sa sa vss 12f
cw_sb sb vss 12f
cw_p1 p1 vss 12f
cw_run run vss 12f
cw_ch ch vss 12f
cw_chb chb vss 12f
* comparator decisions from the core to the latch: 100 um
cw_ca ca vss 8f
cw_cb cb vss 8f
.ends kudtick
