* start: the whole oscillator from power-up and enable, and its standby current; rows start_pulse, standby_ramp, standby_stop
* One instance on its own supply (1 Ohm) that ramps 0 -> vdd in 1 us from 0.1 us, run twice:
*   A (mode = 1): EN low through the ramp (idd_ramp_na: the supply current over 1.5-2 us, standby
*      after a supply ramp with EN low), EN up at 2 us, down at 5 us (idd_stop_na: over 7-7.5 us,
*      2 us after EN falls);
*   B (mode = 0): EN tied to the instance's supply, so the clock starts from the supply ramp alone;
*      4.5 us: CLK's first rise at 3.22 us at the slow corner and 8 rises by the end (2.31 us and
*      18 rises at tt, 1.71 us and 30 at fast; .ci/run at ac06e1b), about 1 us earlier than with
*      the release counter that 5.5 us was chosen for.
* The two runs are sequential (alterparam and reset, as in the supply deck), since two instances in
* one circuit share every time step of both: 2336 s at tt against 710 s for the two runs in turn
* (each among about ten runs, design notes note 53).
* tools/pulses.py then prints, for A from the EN edge and for B over the whole run, the narrowest whole
* CLK high and low pulse (min_pulse_ns); CLK must leave its low state only once the loop runs in
* order, so no pulse is shorter than a half-period in use. A clock that never ran fails the run.
.include circuit/kudtick.spice
.param mode = 1

vsx sx 0 pwl(0 0 100n 0 1.1u {vdd})
rsx sx vddx 1
* A's enable from the processor's settled supply, through 1 kOhm with 200 ps edges; in B this path
* is cut (1 TOhm) and EN is tied to the instance's own supply through 1 kOhm instead
ven en_src 0 pwl(0 0 2u 0 2.0002u {vdd} 5u {vdd} 5.0002u 0)
ren en_src enx {mode > 0.5 ? 1k : 1T}
rtie vddx enx {mode > 0.5 ? 1T : 1k}
* trim code 12 (01100) through 1 kOhm, from the instance's own supply
rt0 t0 0 1k
rt1 t1 0 1k
rt2 t2 vddx 1k
rt3 t3 vddx 1k
rt4 t4 0 1k

xdut vddx 0 enx t0 t1 t2 t3 t4 clkx kudtick

* CLK load: a kit flip-flop that toggles (D from Q through a kit inverter) plus 50 fF of wire
xff clkx ffd 0 0 vddx vddx ffq sky130_fd_sc_hd__dfxtp_1
xfi ffq 0 0 vddx vddx ffd sky130_fd_sc_hd__inv_1
cw clkx 0 50f

.control
set num_threads=1
save v(clkx) i(vsx)
tran 1n 7.5u
* standby currents include the instance's own flip-flop load, which is static here
meas tran ioff avg i(vsx) from=1.5u to=2u
meas tran istop avg i(vsx) from=7u to=7.5u
let ioffn = -ioff*1e9
let istopn = -istop*1e9
echo "idd_ramp_na = $&ioffn"
echo "idd_stop_na = $&istopn"
wrdata start_clka.txt v(clkx)
alterparam mode = 0
reset
save v(clkx)
tran 1n 4.5u
wrdata start_clkb.txt v(clkx)
.endc
.end
