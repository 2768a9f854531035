* step: the whole oscillator through two 100 mV supply steps (10 ns edges); row ringing
* The supply starts at the corner's vdd, steps 100 mV toward 1.8 V at 6 us and back at 10 us, so
* both directions are run at every corner (at tt: 1.8 -> 1.7 -> 1.8 V). The loop is locked and
* settled within 0.01 % by about 3.5 us at tt (bias_ok ~1 us after EN, vt preset near lock), so the
* 2 us noise window before the first step holds scatter, not settling; each step gets 4 us, the
* last 1 us of which gives the final value. The deck writes CLK; tools/ring.py prints
* ring_pct = 100*E2/E1 for each step, with E1 the first excursion of the per-period frequency from
* its final value and E2 the excursion past it, and refuses a run whose noise floor (3 sigma over
* the 2 us before the step) is above 1 % of E1.
.include circuit/kudtick.spice
.param dv = {vdd < 1.79 ? 0.1 : -0.1}
* tolerances: the configuration's reltol=1e-4 with gear; ring.py refuses the run if the
* per-period scatter is above 1 % of the first excursion

vsup sup 0 pwl(0 {vdd} 6u {vdd} 6.01u {vdd+dv} 10u {vdd+dv} 10.01u {vdd})
rsup sup vdda 1
* EN and the trim pins come from the processor's own supply, which does not step
ven en_src 0 pulse(0 {vdd} 100n 200p 200p 1 2)
ren en_src en 1k
vtrh trh 0 {vdd}
rt0 trim0 0 1k
rt1 trim1 0 1k
rt2 trim2 trh 1k
rt3 trim3 trh 1k
rt4 trim4 0 1k

xdut vdda 0 en trim0 trim1 trim2 trim3 trim4 clk kudtick

* CLK load: a kit flip-flop that toggles (D from Q through a kit inverter) plus 50 fF of wire
vff vff 0 {vdd}
xff clk ffd 0 0 vff vff ffq sky130_fd_sc_hd__dfxtp_1
xfi ffq 0 0 vff vff ffd sky130_fd_sc_hd__inv_1
cwclk clk 0 50f

.control
set num_threads=1
* the configuration's device bypass applies here too, and with it this bench gives no ringing
* figure: the per-period scatter before the first step is 3 sigma = 0.019-0.037 %, over 1 % of E1
* at every corner, so ring.py refuses every run (.ci/run of 2026-12-24). Without bypass at tt:
* 24.55 % and 17.69 % (signoff sim, same day). Bypass stays for CI time: without it the three
* step runs, which come last, add about ten minutes to make test (design notes, note 53)
save v(clk)
tran 1n 14u
wrdata step_clk.txt v(clk)
.endc
.end
