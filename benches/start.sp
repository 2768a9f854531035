* start: the whole oscillator from power-up and enable, and its standby current; rows start_pulse, standby_ramp, standby_stop
* Two instances, each on its own supply (1 Ohm) that ramps 0 -> vdd in 1 us from 0.1 us:
*   A: EN low through the ramp (idd_ramp_na: its supply current over 1.5-2 us, standby after a supply
*      ramp with EN low), EN up at 2 us, down at 6 us (idd_stop_na: over 8-8.5 us, 2 us after EN falls);
*   B: EN tied to its own supply, so the clock starts from the supply ramp alone.
* tools/pulses.py then prints, for A from the EN edge and for B over the whole run, the narrowest whole
* CLK high and low pulse (min_pulse_ns); CLK must leave its low state only once the loop runs in
* order, so no pulse is shorter than a half-period in use. A clock that never ran fails the run.
.include circuit/kudtick.spice

vsa sa 0 pwl(0 0 100n 0 1.1u {vdd})
rsa sa vdda 1
vsb sb 0 pwl(0 0 100n 0 1.1u {vdd})
rsb sb vddb 1
* A's enable from the processor's settled supply, through 1 kOhm with 200 ps edges
ven en_src 0 pwl(0 0 2u 0 2.0002u {vdd} 6u {vdd} 6.0002u 0)
ren en_src ena 1k
* trim code 12 (01100) through 1 kOhm, for each instance from its own supply
rta0 ta0 0 1k
rta1 ta1 0 1k
rta2 ta2 vdda 1k
rta3 ta3 vdda 1k
rta4 ta4 0 1k
rtb0 tb0 0 1k
rtb1 tb1 0 1k
rtb2 tb2 vddb 1k
rtb3 tb3 vddb 1k
rtb4 tb4 0 1k
* B's enable tied to its supply through 1 kOhm
renb vddb enb 1k

xa vdda 0 ena ta0 ta1 ta2 ta3 ta4 clka kudtick
xb vddb 0 enb tb0 tb1 tb2 tb3 tb4 clkb kudtick

* CLK loads: a kit flip-flop that toggles (D from Q through a kit inverter) plus 50 fF of wire each
xffa clka ffda 0 0 vdda vdda ffqa sky130_fd_sc_hd__dfxtp_1
xfia ffqa 0 0 vdda vdda ffda sky130_fd_sc_hd__inv_1
cwa clka 0 50f
xffb clkb ffdb 0 0 vddb vddb ffqb sky130_fd_sc_hd__dfxtp_1
xfib ffqb 0 0 vddb vddb ffdb sky130_fd_sc_hd__inv_1
cwb clkb 0 50f

.control
set num_threads=1
save v(clka) v(clkb) i(vsa)
tran 1n 8.5u
* standby currents include the A instance's own flip-flop load, which is static here
meas tran ioff avg i(vsa) from=1.5u to=2u
meas tran istop avg i(vsa) from=8u to=8.5u
let ioffn = -ioff*1e9
let istopn = -istop*1e9
echo "idd_ramp_na = $&ioffn"
echo "idd_stop_na = $&istopn"
wrdata start_clka.txt v(clka)
wrdata start_clkb.txt v(clkb)
.endc
.end
