* step: the whole oscillator through two 100 mV supply steps (10 ns edges); row ringing
* The supply starts at the corner's vdd, steps 100 mV toward 1.8 V at 12 us and back at 19 us, so
* both directions are run at every corner (at tt: 1.8 -> 1.7 -> 1.8 V). The first step waits 12 us
* so that the bias and the timing sources' gate filter have settled (their last 0.03 % of current
* takes until about 9 us at tt) and the 2 us noise window before it holds scatter, not settling;
* each step gets 7 us (the bias re-settles after a supply step with a tail of about 1 us, so the
* noise window of the second step starts 5 us after the first), the last 1 us of which gives the
* final value. The deck writes CLK;
* tools/ring.py prints ring_pct = 100*E2/E1 for each step, with E1 the first excursion of the
* per-period frequency from its final value and E2 the excursion past it, and refuses a run whose
* noise floor (3 sigma over the 2 us before the step) is above 1 % of E1.
.include circuit/kudtick.spice
.param dv = {vdd < 1.79 ? 0.1 : -0.1}
* tolerances: the configuration's reltol=1e-4 with gear; ring.py refuses the run if the
* per-period scatter is above 1 % of the first excursion

vsup sup 0 pwl(0 {vdd} 12u {vdd} 12.01u {vdd+dv} 19u {vdd+dv} 19.01u {vdd})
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

vff vff 0 {vdd}
xff clk ffq 0 0 vff vff ffq_n sky130_fd_sc_hd__dfxtp_1
cwclk clk 0 50f

.control
set num_threads=1
save v(clk)
tran 1n 26u
wrdata step_clk.txt v(clk)
.endc
.end
