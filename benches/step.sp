* step: the whole oscillator through 100 mV supply steps (10 ns edges); row ringing
* The supply starts at the corner's vdd and steps 100 mV toward 1.8 V; at tt it steps 1.8 -> 1.7 V
* and back, so both directions are run there (the architecture's bench table: toward 1.8 V, both
* ways at tt). Step times by corner (per-period frequency of scratch runs, design notes note 54):
*   tt    steps at 5 and 9 us, end 13 us: 4 us after each step. With the first step at 4 us the
*         release timer (CLK from 1.4 us, where the release counter started it at 2.1 us) put the
*         loop's lock still settling into the noise window: per-period frequency +0.14 % at 2.0 us,
*         +0.03 % at 2.5 us, within 0.008 % from 2.9 us (this bench at tt, .ci/run at fccd001),
*         and ring.py refused the step (3 sigma 0.086 %). With 3 us (steps at 4 and 7 us)
*         the second step's noise window (5-7 us) still held the first step's settling and
*         ring.py refused it (3 sigma 0.0278 % against 1 % of E1 = 0.0181 %, .ci/run at b740682);
*         the first step's floor from 2 us was 0.0046 % in that run
*   fast  one step at 4.5 us, end 8.5 us: settled within 0.001 % from about 2.7 us; with the step
*         at 4 us and 2.5 us after it, the noise window held 0.017 % of settling (floor 0.0095 %
*         against 0.0145 %) and the figure read 0.7 point higher than with 4 us after the step
*         (design notes, note 54). With the step at 4.5 us the .ci/run at 37f487d read 40.565 %
*         against 24.065 % at 4 us: the edge's place in a ramp sets E1 (note 54)
*   slow  one step at 6 us, end 10 us: the bias settles later at 1.62 V, -20 C; within 0.01 %
*         of its final value about 2.5 us after a step
* Each step has a 2 us noise window before it; the last 1 us before the next step or the end
* gives the final value.
* The deck writes CLK and its step times (step_times.txt); tools/ring.py prints
* ring_pct = 100*E2/E1 for each step, with E1 the first excursion of the per-period frequency from
* its final value and E2 the excursion past it, and refuses a run whose noise floor (3 sigma over
* the 2 us before the step) is above 1 % of E1.
.include circuit/kudtick.spice
.param dv = {vdd < 1.79 ? 0.1 : -0.1}
.param tt_corner = {vdd < 1.7 ? 0 : (vdd > 1.9 ? 0 : 1)}
.param t1 = {vdd < 1.7 ? 6u : (vdd > 1.9 ? 4.5u : 5u)}
* the second step only at tt; elsewhere it lies after the end of the run
.param t2 = {tt_corner > 0.5 ? 9u : 100u}
.param tend = {tt_corner > 0.5 ? 13u : t1 + 4u}
.csparam tt_corner = {tt_corner}
.csparam t1 = {t1}
.csparam t2 = {t2}
.csparam tend = {tend}

vsup sup 0 pwl(0 {vdd} {t1} {vdd} {t1+10n} {vdd+dv} {t2} {vdd+dv} {t2+10n} {vdd})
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
* tolerances for this bench (the configuration sets reltol=1e-4 and bypass=1): reltol 1e-5 without
* device bypass, the tolerance the review asks of this bench. The per-period scatter before a
* step is then 3 sigma = 0.003-0.004 % at slow against 0.011-0.023 % at reltol 1e-4 or 5e-5,
* where ring.py refused a step at slow and at fast (design notes note 54)
option reltol=1e-5
option bypass=0
save v(clk)
tran 1n $&tend
wrdata step_clk.txt v(clk)
if tt_corner > 0.5
  echo "steps $&t1 $&t2 end $&tend" > step_times.txt
else
  echo "steps $&t1 end $&tend" > step_times.txt
end
.endc
.end
