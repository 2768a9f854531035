* recover: the whole oscillator back to its locked frequency from forced states and supply dips
* (DR-5, S-1); rows recover_time, recover_period (review/recover.toml). Run at the slow corner only
* (ss, 1.62 V, -20 C): the least headroom for the comparators and the OTA and the slowest bias start.
* Six sequential runs of one instance (alterparam and reset, as in the start and supply decks),
* each writing its own CLK waveform (recover_NAME.txt, NAME as below). EN rises at 100 ns; CLK is
* released (16 whole half-periods after run) at about 3.15 us at slow with its first periods
* already at the locked frequency (an earlier run of this deck that forced at 3.6 us: first CLK
* period 160.16 ns at 3.16 us, against 160.15 ns at the end of the vt0 run below), so runs 1-4
* force from 3.1 to 3.4 us, just before CLK's release.
*   1 vt0    the threshold vt (xdut.xcore.vt, the integrator's follower output) forced to 0 V: every
*            ramp trips its comparator at once, the half-periods shrink to what the clock
*            generator allows, and the integrator takes those samples;
*   2 vthi   vt forced to vdd - 0.3 V the same way: above the ramps' reach, no edge comes and the
*            banks ramp on;
*   3 va     bank A's ramp node (xdut.va) forced to vdd the same way: comparator A always high and
*            every A sample far above vr;
*   4 latch  both outputs of the phi latch (xdut.xclk.phil and xdut.xclk.phibl, the NAND pair in
*            kudtick_clkgen) forced high together the same way (S-1);
*   5 brown  a brown-out: the supply ramps 0 -> 1.62 V over 0.1-1.1 us (CLK locked by 4.2 us),
*            then 1.62 -> 1.0 V over 5-6 us, stays at 1.0 V to 8 us and is back at 1.62 V at 9 us;
*            EN is tied to the instance's supply through 1 kOhm (as in the start deck's run B);
*   6 plateau  the stand-in for a slow supply ramp: 0 -> 1.0 V over 0.1-1.1 us, 3 us at 1.0 V,
*            1.0 -> 1.62 V over 4.1-5.1 us, EN tied to the supply as in 5: the part of a slow ramp
*            where the OTA is dead while the bias may already run. The 1 ms ramp itself is not
*            simulated on the whole circuit: at about one CPU-minute a simulated microsecond it
*            would cost about 1000 CPU-minutes.
* Release (tools/recover.py --release): 3.401 us for 1-4 (the forcing fully off), 9 us for 5 and
* 5.1 us for 6 (the supply back at 1.62 V). Run lengths: 6.5 us (1), 9 us (2 and 4), 14.4 us (3),
* 14 us (5), 10.1 us (6): recovery plus the 1 us final window of whole periods that
* tools/recover.py averages; run 3 lasts 11 us after its release, so a recovery past 10 us leaves
* it inside its final window and fails.
* A run not recovered by its end fails there (unsettled final window, a recovery inside that
* window, or a final frequency away from the other runs'), it does not read as a pass.
* Measured (signoff sim review/recover.toml recover --corner slow, 2026-12-24, with run 3 at 9 us:
* 3133 s CPU, 52 min wall among other runs; per run 7.6, 10.5, 10.7, 12.4, 7.2 and 4.0 min wall,
* the last two cheap while CLK is stopped; run 3 at 14.4 us alone, in a scratch copy of this deck
* that also saved the integrator: 925 s wall, and at 5 us for o1 at 3.8 us; the deck as it stands,
* run 3 at 14.4 us among the six: make review-recover at 37f487d, 93 min wall among the CI's runs,
* the same figures as below to the last digit printed), from the release to within 1 % of the
* final frequency:
*   1 vt0    1.03 us (final 6.2444 MHz)
*   2 vthi   2.85 us: after the release the clock runs at the clock generator's shortest
*            half-period (139.6-141 ns periods) for about 1.3 us, then the loop pulls it back
*   3 va     7.19 us (final 6.2459 MHz). The A samples at vdd drive o1 (the OTA output) down to
*            0.37 V, below the follower's threshold: vt sits at 0 V (the follower off) and the
*            clock at the clock generator's shortest half-period (133.6-141 ns periods, 7.1 MHz)
*            while o1 climbs back at about 85 mV/us (0.48 V at 5 us, 0.82 V at 9 us, lock 0.89 V);
*            the frequency starts to fall only at 9.0 us and is within 1 % at 10.6 us. With the
*            run at 9 us, tools/recover.py failed it (settled at 7.107 MHz, 13.8 % from the other
*            runs), not a pass
*   4 latch  2.86 us, the same path as 2 (140.2-141 ns periods for about 1.3 us)
*   5 brown  3.06 us: run fell in the dip (dip_run_min_v 0 V), CLK's last rising edge 5.72 us, the
*            next at 12.06 us with its first period at lock
*   6 plateau  2.89 us: run stayed low on the 1.0 V plateau (plateau_run_max_v 0 V); CLK started at
*            7.99 us with its first period at lock
*   No whole CLK period under 133.5 ns and no pulse under 60 ns after any release (nor during the
*   forcing: 60.05 ns high at the least, tools/pulses.py over each whole file).
* tools/recover.py prints, per run, recover_NAME_us (release to the start of the first period
* from which every later period lies within +-1 % of the final frequency), min_period_NAME_ns and
* min_pulse_NAME_ns (whole periods and whole high and low pulses after the release), then the
* worst over the six: recover_us, min_period_ns, min_pulse_ns.
* The deck prints each forced node's value halfway through its forcing (force_*_v), to show the
* forcing moved it, and, for the supply runs, the instance's supply at 1.0 V (dip_vdd_v) and the
* run level there: its lowest in the brown-out (dip_run_min_v: was the loop held in reset?) and its
* highest on the plateau (plateau_run_max_v: did the loop start while the supply was at 1.0 V?).
* Forcing is a bench element, not part of the IP: a conductance of 10 mS (an ideal 100 Ohm switch)
* from the node to its forcing level, made on and off by a 1 ns edge (B sources on the
* hierarchical node names, which ngspice-45 resolves on the flattened netlist: a 0.6 us check run
* read vt 1.320 V and phibl 1.613 V against 0.514 V and 0 V unforced).
.include circuit/kudtick.spice
.param which = 1

* ---- timing of the forced runs: force from tf, release at tr (edges 1 ns)
.param tf = 3.1e-6
.param tr = 3.4e-6
* forcing conductance for each run (0 in the others)
.param g1 = {abs(which - 1) < 0.5 ? 0.01 : 0}
.param g2 = {abs(which - 2) < 0.5 ? 0.01 : 0}
.param g3 = {abs(which - 3) < 0.5 ? 0.01 : 0}
.param g4 = {abs(which - 4) < 0.5 ? 0.01 : 0}
* supply runs: 5 and 6 (EN tied to the supply), else a steady supply at the corner's vdd
.param supcase = {which > 4.5 ? 1 : 0}
.param v0 = {which > 4.5 ? 0 : vdd}
.param v1 = {which > 5.5 ? 1.0 : vdd}
.param v2 = {which > 4.5 ? 1.0 : vdd}
.param tb1 = {which > 5.5 ? 2e-6 : 5e-6}
.param tb2 = {which > 5.5 ? 3e-6 : 6e-6}
.param tb3 = {which > 5.5 ? 4.1e-6 : 8e-6}
.param tb4 = {which > 5.5 ? 5.1e-6 : 9e-6}

* the instance's supply through 1 Ohm: steady, or the brown-out (5) or the plateau (6)
vsx sx 0 pwl(0 {v0} 100n {v0} 1.1u {v1} {tb1} {v1} {tb2} {v2} {tb3} {v2} {tb4} {vdd})
rsx sx vddx 1
* EN: runs 1-4 from the processor's settled supply, raised at 100 ns with a 200 ps edge through
* 1 kOhm; runs 5 and 6 cut that path (1 TOhm) and tie EN to the instance's supply through 1 kOhm
ven en_src 0 pulse(0 {vdd} 100n 200p 200p 1 2)
ren en_src enx {supcase > 0.5 ? 1T : 1k}
rtie vddx enx {supcase > 0.5 ? 1k : 1T}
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

* ---- forcing (bench only): kf is 1 while a forcing switch is closed, with 1 ns edges
vkf kf 0 pwl(0 0 {tf} 0 {tf+1n} 1 {tr} 1 {tr+1n} 0)
* forcing levels: vdd - 0.3 V (run 2), vdd (runs 3 and 4), from ideal sources
vfhi fhi 0 {vdd-0.3}
vfvd fvd 0 {vdd}
* run 1: vt to 0 V; run 2: vt to vdd - 0.3 V; run 3: va to vdd; run 4: both latch outputs to vdd
bf1 xdut.xcore.vt 0 i = {g1}*v(kf)*v(xdut.xcore.vt)
bf2 xdut.xcore.vt fhi i = {g2}*v(kf)*(v(xdut.xcore.vt) - v(fhi))
bf3 xdut.va fvd i = {g3}*v(kf)*(v(xdut.va) - v(fvd))
bf4a xdut.xclk.phil fvd i = {g4}*v(kf)*(v(xdut.xclk.phil) - v(fvd))
bf4b xdut.xclk.phibl fvd i = {g4}*v(kf)*(v(xdut.xclk.phibl) - v(fvd))

.control
set num_threads=1
* ---- 1 vt0
save v(clkx) v(xdut.xcore.vt)
tran 1n 6.5u
meas tran f1 find v(xdut.xcore.vt) at=3.25u
echo "force_vt0_v = $&f1"
wrdata recover_vt0.txt v(clkx)
* ---- 2 vthi
alterparam which = 2
reset
save v(clkx) v(xdut.xcore.vt)
tran 1n 9u
meas tran f2 find v(xdut.xcore.vt) at=3.25u
echo "force_vthi_v = $&f2"
wrdata recover_vthi.txt v(clkx)
* ---- 3 va
alterparam which = 3
reset
save v(clkx) v(xdut.va)
tran 1n 14.4u
meas tran f3 find v(xdut.va) at=3.25u
echo "force_va_v = $&f3"
wrdata recover_va.txt v(clkx)
* ---- 4 latch
alterparam which = 4
reset
save v(clkx) v(xdut.xclk.phil) v(xdut.xclk.phibl)
tran 1n 9u
meas tran f4a find v(xdut.xclk.phil) at=3.25u
meas tran f4b find v(xdut.xclk.phibl) at=3.25u
echo "force_phil_v = $&f4a"
echo "force_phibl_v = $&f4b"
wrdata recover_latch.txt v(clkx)
* ---- 5 brown
alterparam which = 5
reset
save v(clkx) v(vddx) v(xdut.run)
tran 1n 14u
meas tran d5 find v(vddx) at=7u
meas tran r5 min v(xdut.run) from=6u to=9u
echo "dip_vdd_v = $&d5"
echo "dip_run_min_v = $&r5"
wrdata recover_brown.txt v(clkx)
* ---- 6 plateau
alterparam which = 6
reset
save v(clkx) v(vddx) v(xdut.run)
tran 1n 10.1u
meas tran d6 find v(vddx) at=3u
meas tran r6 max v(xdut.run) from=1.1u to=4.1u
echo "dip_vdd_v = $&d6"
echo "plateau_run_max_v = $&r6"
wrdata recover_plateau.txt v(clkx)
.endc
.end
