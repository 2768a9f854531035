* kudtick_clkgen: clock generator of the Kudtick RC clock.
* Holds the run state, the NAND latch that turns phi, and a sequencer of two bias-tracking
* ramp chains that times the sample (sa/sb), reset (ra/rb), p1 and chopper edges after each
* phi edge and arms the latch for the next edge once a runt floor has run out.
*
* Ports (logic levels are 0 / vdd, vdd 1.62-1.98 V):
*   vdd vss    supply
*   vbp vbn    bias gates (bias contract: a W=4 L=2 pfet / W=2 L=2 nfet unit carries I0)
*   en         enable in;  bias_ok  bias settled in
*   ca cb      comparator A / B out (bank above vt)
*   phi phib   phase: phi=1 ramps bank A, phi=0 bank B
*   clk        buffered (phi AND run AND rel), drives one dfxtp_1 CLK + 50 fF; rel rises at the
*              first phi fall after the release timer (FC-1), so CLK's first pulse is a whole
*              high half-period and no start-up edge reaches it
*   ra rb      reset of bank A / B (high = reset), also high while run=0
*   sa sb      sample pulse for bank A / B;  p1 = NOT S, non-overlapping
*   run        bias_ok AND (en OR (run AND phi));  bias_en = en OR run
*   ch chb     the integrator's chopper clock, swapped right after each sample, and its
*              complement, break-before-make on both edges (both low for a few hundred ps)
* While run=0: phi=1, phib=0, ra=rb=1, sa=sb=0, p1=1, clk=0, rel=0.
* While bias_en=0 (power-down, vbp=vdd, vbn=vss): both chains are precharged, so every ramp
* node sits at vdd through an on pfet, no node floats and enable makes no glitch.
* Budget: after each phi edge t_w 5-12 ns, t_s 5-8 ns, gap >= 0.5 ns, t_r 8-12 ns,
* guard >= 1 ns, the sum <= 35 ns at slow; p1/S non-overlap >= 0.5 ns; clk edges < 0.5 ns;
* armed minimum half-period >= 25 ns at fast; supply current <= 3 uA at tt, 8 MHz.
* Devices: nfet_01v8, pfet_01v8, cap_mim_m3_1 only; single-finger junctions
* ad=as=0.29*W, pd=ps=2*(W+0.29) (m copies each carry their own).
* Standby (EN low, bias off): a pfet held off with vdd across it leaks 3.7 nA at W=0.42 L=0.15,
* 37 nA at W=0.84 and 97 nA at W=2 (ff, 1.98 V, 85 C), and under 0.2 nA at L=0.25. The pfets
* that are off in the parked state are L=0.25: the port drivers of sa, sb, phi, phib, ch, chb
* (W=1.4 L=0.25, as strong as W=0.84 L=0.15 within about 10 %, both of each pair alike), clk
* (W=3 L=0.25), run and bias_en, the static run-latch, phi-latch and request gates, and the
* chain-start gates; the ramp detectors' pfets are long (L=1). The precharge pfets are on while
* parked and keep L=0.15.

.subckt kudtick_clkgen vdd vss vbp vbn en bias_ok ca cb phi phib clk ra rb sa sb p1 run bias_en ch chb

* Run latch: runb = NOT(bias_ok AND (en OR (run AND phi))), an AOI on the
* internal run (runi) and buffered phi (pb). Min devices: it switches once per
* enable, so speed and drive do not matter, only that it is static.
Xrl_n1 runb bias_ok rl_a vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xrl_n2 rl_a en vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xrl_n3 rl_a runi rl_b vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xrl_n4 rl_b pb vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xrl_p1 runb bias_ok vdd vdd sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xrl_p2 rl_c en vdd vdd sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xrl_p3 runb runi rl_c vdd sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xrl_p4 runb pb rl_c vdd sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xrl_i1p runi runb vdd vdd sky130_fd_pr__pfet_01v8 W=0.42 L=0.25 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xrl_i1n runi runb vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xrl_i2p r2 runi vdd vdd sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xrl_i2n r2 runi vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* run output: r2 is runb one gate after runi has switched, so the feedback
* term (runi AND phi) has settled before r2 forces phi high (no race when run
* falls with phi low). Port driver 0.84/0.42 (pfet L=0.25: off while parked) for a few gate loads.
Xrop run r2 vdd vdd sky130_fd_pr__pfet_01v8 W=0.84 L=0.25 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xron run r2 vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* bias_en = en OR run: NOR2 + inverter, min devices (static).
Xbe_p1 be_a en vdd vdd sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xbe_p2 ben runi be_a vdd sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xbe_n1 ben en vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xbe_n2 ben runi vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xbe_ip bias_en ben vdd vdd sky130_fd_pr__pfet_01v8 W=0.84 L=0.25 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xbe_in bias_en ben vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* Requests to the phi latch. rn (low = phi to 0) = NAND4(ca, donep, flp, runi): ca is taken
* only once chain P has run to its guard (donep) and its floor timer has run out (flp), which
* happens only while phi=1 (chain P is precharged, donep = flp = 0, while phi=0), and with
* run=1. While run=0 with the bias on, chain P sits at its end (donep = flp = 1), so the first
* half-period after run rises is armed. Series stack of four min nfets: rn only has to fall
* within a few ns.
Xrq_rp0 rn ca vdd vdd sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xrq_rp1 rn donep vdd vdd sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xrq_rp2 rn flp vdd vdd sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xrq_rp3 rn runi vdd vdd sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xrq_rn0 rn ca rq_r_0 vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xrq_rn1 rq_r_0 donep rq_r_1 vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xrq_rn2 rq_r_1 flp rq_r_2 vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xrq_rn3 rq_r_2 runi vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* sn (low = phi to 1) = NOT((cb AND donen AND fln) OR r2): cb is taken only once chain N has
* run to its guard and its floor timer has run out (only while phi=0, run=1); r2 (run low)
* holds phi at 1.
Xrq_sn1 sn cb rq_s1 vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xrq_sn2 rq_s1 donen rq_s2 vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xrq_sn3 rq_s2 fln vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xrq_sn4 sn r2 vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xrq_sp1 rq_s3 r2 vdd vdd sky130_fd_pr__pfet_01v8 W=0.42 L=0.25 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xrq_sp2 sn cb rq_s3 vdd sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xrq_sp3 sn donen rq_s3 vdd sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xrq_sp4 sn fln rq_s3 vdd sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* NAND latch: phil = NAND(sn, phibl), phibl = NAND(rn, phil). Min devices;
* each node sees three gate loads.
Xlt_ap0 phil sn vdd vdd sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xlt_ap1 phil phibl vdd vdd sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xlt_an0 phil sn lt_a_0 vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xlt_an1 lt_a_0 phibl vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xlt_bp0 phibl rn vdd vdd sky130_fd_pr__pfet_01v8 W=0.42 L=0.25 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xlt_bp1 phibl phil vdd vdd sky130_fd_pr__pfet_01v8 W=0.42 L=0.25 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xlt_bn0 phibl rn lt_b_0 vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xlt_bn1 lt_b_0 phil vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* Buffers: pa = NOT phi feeds the delay line and the A-side gates, pb = phi
* (from phibl) the B-side gates; the phi/phib ports are one more inverter each,
* 1.4/0.42 (pfet L=0.25, see Standby) for the timing block's switch gates.
Xbf_ap pa phil vdd vdd sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xbf_an pa phil vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xbf_bp pb phibl vdd vdd sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xbf_bn pb phibl vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xbf_phip phi pa vdd vdd sky130_fd_pr__pfet_01v8 W=1.4 L=0.25 ad=0.406 as=0.406 pd=3.38 ps=3.38
Xbf_phin phi pa vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xbf_phibp phib pb vdd vdd sky130_fd_pr__pfet_01v8 W=1.4 L=0.25 ad=0.406 as=0.406 pd=3.38 ps=3.38
Xbf_phibn phib pb vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* clk = buffered (phi AND run AND rel). NAND3 predriver, then nfet W=1 / pfet W=3 L=0.25 into
* one dfxtp_1 CLK pin (~2 fF) plus 50 fF wire, sized by hand estimate for
* 10-90 % edges under 0.5 ns (edge time not yet measured; the pfet at L=0.25, about as strong
* as the W=2 L=0.15 it replaces, which leaked 97 nA at ff, 1.98 V, 85 C with clk parked low).
* The NAND3's series nfets are W=1.26, so ckn falls about as fast as it rises into that larger
* gate: with W=0.42 CLK rose about 1.5 ns late against its fall and its high pulse at the armed
* minimum came out 24.85 ns at fast against a 26.3 ns phi half-period (blk_clkgen). rel changes only while
* phi is low (pb = 0 holds ckn high), so it cannot cut or start a pulse.
Xckp0 ckn pb vdd vdd sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xckp1 ckn runi vdd vdd sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xckp2 ckn rel vdd vdd sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xckn0 ckn pb ck_0 vss sky130_fd_pr__nfet_01v8 W=1.26 L=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
Xckn1 ck_0 runi ck_1 vss sky130_fd_pr__nfet_01v8 W=1.26 L=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
Xckn2 ck_1 rel vss vss sky130_fd_pr__nfet_01v8 W=1.26 L=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
Xck_op clk ckn vdd vdd sky130_fd_pr__pfet_01v8 W=3 L=0.25 ad=0.87 as=0.87 pd=6.58 ps=6.58
Xck_on clk ckn vss vss sky130_fd_pr__nfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* Release timer (FC-1): CLK stays low until a fixed time after run rose, whatever the comparators
* did at start, and then opens at a phi fall, so its first pulse is a whole high half-period.
* run rises only once bias_ok is up, about 1 us after the bias first passes 60 % of I0, when its
* start-up overshoot has died away; the timer then waits a few half-periods more for the loop to
* run in order from its preset: CLK opens 0.39 / 0.50 / 0.22 us after run at tt / slow / fast
* (blk_clkgen release_ns, .ci/run of 2026-12-25).
* rt is precharged to vdd while run is low and discharged from run's rise by a long sink on vbn
* (W=0.42 L=4: about I0/10) into a 4 x 4 um MIM unit (about 33 fF) and the detector's gate. One
* slow crossing per enable, so the detector's crowbar costs nothing that matters. The counter
* that did this before (16 phi half-periods on five flops) was 100 devices that every time step
* of every simulation had to carry.
Xrt_p rt runi vdd vdd sky130_fd_pr__pfet_01v8 W=0.42 L=0.25 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xrt_s rt runi rty vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xrt_u rty vbn vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XCrt rt vss sky130_fd_pr__cap_mim_m3_1 W=4 L=4 m=1
* detector: rtn rises once rt has fallen below the inverter's threshold
Xrt_ip rtn rt vdd vdd sky130_fd_pr__pfet_01v8 W=0.42 L=0.25 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xrt_in rtn rt vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* rel: a NAND latch set by (rtn AND pa), so only while phi is low, and cleared while run is low
* (runi = 0); setn is high whenever run is low (rt precharged, rtn = 0), so set and clear never
* meet. rel changes only while phi is low, so it cannot cut or start a CLK pulse.
Xrs_p1 setn rtn vdd vdd sky130_fd_pr__pfet_01v8 W=0.42 L=0.25 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xrs_p2 setn pa vdd vdd sky130_fd_pr__pfet_01v8 W=0.42 L=0.25 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xrs_n1 setn rtn rs_a vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xrs_n2 rs_a pa vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xrq_p1 rel setn vdd vdd sky130_fd_pr__pfet_01v8 W=0.42 L=0.25 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xrq_p2 rel relb vdd vdd sky130_fd_pr__pfet_01v8 W=0.42 L=0.25 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xrq_n1 rel setn rq_a vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xrq_n2 rq_a relb vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xrb_p1 relb runi vdd vdd sky130_fd_pr__pfet_01v8 W=0.42 L=0.25 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xrb_p2 relb rel vdd vdd sky130_fd_pr__pfet_01v8 W=0.42 L=0.25 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xrb_n1 relb runi rb_a vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xrb_n2 rb_a rel vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* Sequencer: two single-direction chains. Chain N runs while phi=0 and times sa and ra, chain P
* runs while phi=1 and times sb and rb. Each stage is a ramp node precharged to vdd by a pfet
* while its chain is idle and discharged by a switch and a vbn sink (a W=2 L=2 unit or a scaled
* copy, so the slope tracks I0/C) once the previous stage's output has risen; a detector
* inverter gives the stage output. All nodes of a chain precharge at once on the phi edge that
* ends its phase, so that edge group is the phi edge's own; each interval is one falling ramp
* and the two chains are alike, so A's and B's widths are equal by construction.
* Stages: W (t_w) -> O (p1-to-S non-overlap) -> S (t_s) -> G (S-to-R gap, the chopper swap)
* -> R (t_r) -> D (guard, output done); F (the runt floor) runs beside them from the same start.
* Detectors: pfet 0.42/1 against nfet 0.42/0.15: a threshold near Vtn, so the ramp falls most of
* the way (the swing grows with vdd and offsets part of the bias spread), and the weak pfet bounds
* the crowbar current while the ramp crosses. The outputs that the decode needs low-going (s, g,
* r) get a minimum inverter.

* Chain starts: stn = pa AND runi (chain N runs while phi=0 and run=1); stp = NOT(stn OR ben):
* chain P runs while phi=1, and also while run=0 with the bias on, so it waits at its end (done,
* floor out) and the first half-period after run rises is armed with no sb or rb pulse; with the
* bias off (ben=1) it is precharged with chain N, so every ramp node sits at vdd through an on
* pfet and nothing floats. Off while parked: stn's pfet and stp's ben pfet (L=0.25).
Xst_gp0 stb pa vdd vdd sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xst_gp1 stb runi vdd vdd sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xst_gn0 stb pa st_g_0 vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xst_gn1 st_g_0 runi vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xst_ip stn stb vdd vdd sky130_fd_pr__pfet_01v8 W=0.84 L=0.25 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xst_in stn stb vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xst_p0 st_a ben vdd vdd sky130_fd_pr__pfet_01v8 W=0.84 L=0.25 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xst_p1 stp stn st_a vdd sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xst_n0 stp ben vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xst_n1 stp stn vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* Chain N (runs while phi=0: sa, ra), started by stn.
* W: t_w less stage O. MIM W=1 L=1.88 beside ~3 fF of detector gate and junctions, one unit sink:
* t_w 7.72 / 14.24 / 5.21 ns at tt / slow / fast (blk_clkgen, .ci/run at 933feb9).
Xnw_pc tnw stn vdd vdd sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xnw_sw tnw stn nw_m vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xnw_sk nw_m vbn vss vss sky130_fd_pr__nfet_01v8 W=2 L=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xnw_c tnw vss sky130_fd_pr__cap_mim_m3_1 W=1 L=1.88 m=1
Xnw_dp n_w tnw vdd vdd sky130_fd_pr__pfet_01v8 W=0.42 L=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xnw_dn n_w tnw vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* O: p1-to-S non-overlap, on parasitics. Shared sink W=3 L=0.5: about a unit's current on a third
* of its gate area (see the sinks); non-overlap 0.98 / 0.62 ns at tt / fast.
Xno_pc tno stn vdd vdd sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xno_sw tno n_w ko_m vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xno_dp n_o tno vdd vdd sky130_fd_pr__pfet_01v8 W=0.42 L=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xno_dn n_o tno vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* S: the sample width t_s. MIM W=1 L=1, shared sink W=1.4 L=1 (about 0.7 unit on half a unit's
* gate area, see the sinks): 5.8 ns at tt.
Xns_pc tns stn vdd vdd sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xns_sw tns n_o ks_m vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xns_c tns vss sky130_fd_pr__cap_mim_m3_1 W=1 L=1 m=1
Xns_dp n_s tns vdd vdd sky130_fd_pr__pfet_01v8 W=0.42 L=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xns_dn n_s tns vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xns_ip n_sb n_s vdd vdd sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xns_in n_sb n_s vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* G: S-to-R gap and S-to-p1 non-overlap, on parasitics; shared sink W=3 L=2 (1.5 units): gap 0.64
* ns at fast. The chopper swaps here.
Xng_pc tng stn vdd vdd sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xng_sw tng n_s kg_m vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xng_dp n_g tng vdd vdd sky130_fd_pr__pfet_01v8 W=0.42 L=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xng_dn n_g tng vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xng_ip n_gb n_g vdd vdd sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xng_in n_gb n_g vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* R: the reset width t_r. MIM W=1 L=2.3, one unit shared sink: 7.7 / 5.1 ns at tt / fast.
Xnr_pc tnr stn vdd vdd sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xnr_sw tnr n_g kr_m vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xnr_c tnr vss sky130_fd_pr__cap_mim_m3_1 W=1 L=2.3 m=1
Xnr_dp n_r tnr vdd vdd sky130_fd_pr__pfet_01v8 W=0.42 L=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xnr_dn n_r tnr vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xnr_ip n_rb n_r vdd vdd sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xnr_in n_rb n_r vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* D: the guard (>= 1 ns at fast); its output done arms the request. MIM W=1 L=1, shared sink W=3
* L=2 (1.5 units).
Xnd_pc tnd stn vdd vdd sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xnd_sw tnd n_r kd_m vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xnd_c tnd vss sky130_fd_pr__cap_mim_m3_1 W=1 L=1 m=1
Xnd_dp donen tnd vdd vdd sky130_fd_pr__pfet_01v8 W=0.42 L=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xnd_dn donen tnd vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* F: the runt floor, from the chain's start beside W. Sink W=1 L=3 (about I0/3) into MIM W=1 L=3,
* detector L=1 on both devices (little crowbar on the slow ramp). Shortest CLK pulse 39.1 / 62.2 /
* 26.4 ns at tt / slow / fast (clk_min_pulse, blk_clkgen, .ci/run at 933feb9). W=0.42 L=2 spread the floor 1.48 from fast to ss,
* 1.62 V, -20 C with R and C low, W=1 L=5 1.09 (the narrow device's threshold moves with process and
* temperature). This sink is also the loop's centring knob (one knob set at tt): the charge its gate
* takes from vbn at each phi edge moves the lock (design notes note 71): W=1 L=6 +0.40 %, W=0.5 L=3
* +0.12 %, W=1 L=3 +0.03 % (osc at tt); its MIM follows so that the floor's time stays.
Xnf_pc tnf stn vdd vdd sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xnf_sw tnf stn nf_m vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xnf_sk nf_m vbn vss vss sky130_fd_pr__nfet_01v8 W=1 L=3 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xnf_c tnf vss sky130_fd_pr__cap_mim_m3_1 W=1 L=3 m=1
Xnf_dp fln tnf vdd vdd sky130_fd_pr__pfet_01v8 W=0.42 L=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xnf_dn fln tnf vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* Chain P (runs while phi=1: sb, rb), started by stp.
* W: as in chain N.
Xpw_pc tpw stp vdd vdd sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xpw_sw tpw stp pw_m vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xpw_sk pw_m vbn vss vss sky130_fd_pr__nfet_01v8 W=2 L=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xpw_c tpw vss sky130_fd_pr__cap_mim_m3_1 W=1 L=1.88 m=1
Xpw_dp p_w tpw vdd vdd sky130_fd_pr__pfet_01v8 W=0.42 L=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xpw_dn p_w tpw vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* O: as in chain N.
Xpo_pc tpo stp vdd vdd sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xpo_sw tpo p_w ko_m vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xpo_dp p_o tpo vdd vdd sky130_fd_pr__pfet_01v8 W=0.42 L=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xpo_dn p_o tpo vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* S: as in chain N.
Xps_pc tps stp vdd vdd sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xps_sw tps p_o ks_m vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xps_c tps vss sky130_fd_pr__cap_mim_m3_1 W=1 L=1 m=1
Xps_dp p_s tps vdd vdd sky130_fd_pr__pfet_01v8 W=0.42 L=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xps_dn p_s tps vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xps_ip p_sb p_s vdd vdd sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xps_in p_sb p_s vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* G: as in chain N.
Xpg_pc tpg stp vdd vdd sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xpg_sw tpg p_s kg_m vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xpg_dp p_g tpg vdd vdd sky130_fd_pr__pfet_01v8 W=0.42 L=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xpg_dn p_g tpg vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xpg_ip p_gb p_g vdd vdd sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xpg_in p_gb p_g vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* R: as in chain N.
Xpr_pc tpr stp vdd vdd sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xpr_sw tpr p_g kr_m vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xpr_c tpr vss sky130_fd_pr__cap_mim_m3_1 W=1 L=2.3 m=1
Xpr_dp p_r tpr vdd vdd sky130_fd_pr__pfet_01v8 W=0.42 L=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xpr_dn p_r tpr vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xpr_ip p_rb p_r vdd vdd sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xpr_in p_rb p_r vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* D: as in chain N.
Xpd_pc tpd stp vdd vdd sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xpd_sw tpd p_r kd_m vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xpd_c tpd vss sky130_fd_pr__cap_mim_m3_1 W=1 L=1 m=1
Xpd_dp donep tpd vdd vdd sky130_fd_pr__pfet_01v8 W=0.42 L=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xpd_dn donep tpd vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* F: as in chain N.
Xpf_pc tpf stp vdd vdd sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xpf_sw tpf stp pf_m vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xpf_sk pf_m vbn vss vss sky130_fd_pr__nfet_01v8 W=1 L=3 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xpf_c tpf vss sky130_fd_pr__cap_mim_m3_1 W=1 L=3 m=1
Xpf_dp flp tpf vdd vdd sky130_fd_pr__pfet_01v8 W=0.42 L=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xpf_dn flp tpf vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* Sinks shared by the two chains for the stages after W: at any time only one chain's switch
* of each stage is on (the idle chain is precharged, its switches held off by its outputs), so
* A and B use the same device for S and R (equal widths) and the count falls by five.
* Each sink kicks vbn, which the core's OTA and comparators share: its gate charge changes when
* its drain leaves the triode region at the stage's start and again when the ramp ends. In the
* whole circuit (osc at tt) the kicks of unit sinks on every stage moved the lock by +1.6 points
* (-1.11 % with every chain sink on a buffered copy of vbn, +0.51 % on vbn), +0.50 of it from O
* and +0.30 from S; O's and S's sinks are therefore smaller in gate area (-0.15 % with a narrow
* floor sink); the floor's sink then sets the centre, +0.09 % at tt (see F; design notes).
Xko_sk ko_m vbn vss vss sky130_fd_pr__nfet_01v8 W=3 L=0.5 ad=0.87 as=0.87 pd=6.58 ps=6.58
Xks_sk ks_m vbn vss vss sky130_fd_pr__nfet_01v8 W=1.4 L=1 ad=0.406 as=0.406 pd=3.38 ps=3.38
Xkg_sk kg_m vbn vss vss sky130_fd_pr__nfet_01v8 W=3 L=2 ad=0.87 as=0.87 pd=6.58 ps=6.58
Xkr_sk kr_m vbn vss vss sky130_fd_pr__nfet_01v8 W=2 L=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xkd_sk kd_m vbn vss vss sky130_fd_pr__nfet_01v8 W=3 L=2 ad=0.87 as=0.87 pd=6.58 ps=6.58

* sa = run AND on AND NOT sn (from O to S of chain N); sb likewise on chain P. NAND3 + inverter,
* output pfet W=1.4 L=0.25 (off while parked; see Standby) / nfet 0.42 for the switch gates of
* Cs. run is in both (chain P also runs while run=0, see the chain starts), so they are alike.
Xsa_gp0 san runi vdd vdd sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xsa_gp1 san n_o vdd vdd sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xsa_gp2 san n_sb vdd vdd sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xsa_gn0 san runi sa_g_0 vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xsa_gn1 sa_g_0 n_o sa_g_1 vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xsa_gn2 sa_g_1 n_sb vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xsa_op sa san vdd vdd sky130_fd_pr__pfet_01v8 W=1.4 L=0.25 ad=0.406 as=0.406 pd=3.38 ps=3.38
Xsa_on sa san vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xsb_gp0 sbn runi vdd vdd sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xsb_gp1 sbn p_o vdd vdd sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xsb_gp2 sbn p_sb vdd vdd sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xsb_gn0 sbn runi sb_g_0 vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xsb_gn1 sb_g_0 p_o sb_g_1 vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xsb_gn2 sb_g_1 p_sb vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xsb_op sb sbn vdd vdd sky130_fd_pr__pfet_01v8 W=1.4 L=0.25 ad=0.406 as=0.406 pd=3.38 ps=3.38
Xsb_on sb sbn vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* ra = (NOT run) OR (n_g AND NOT n_r): from G to R of chain N; rb likewise on chain P.
* NAND2 then NAND2 with run; output pfets 0.84 for drive.
Xra_gp0 ran n_g vdd vdd sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xra_gp1 ran n_rb vdd vdd sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xra_gn0 ran n_g ra_g_0 vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xra_gn1 ra_g_0 n_rb vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xra_op0 ra runi vdd vdd sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xra_op1 ra ran vdd vdd sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xra_on0 ra runi ra_o_0 vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xra_on1 ra_o_0 ran vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xrb_gp0 rbn p_g vdd vdd sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xrb_gp1 rbn p_rb vdd vdd sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xrb_gn0 rbn p_g rb_g_0 vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xrb_gn1 rb_g_0 p_rb vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xrb_op0 rb runi vdd vdd sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xrb_op1 rb rbn vdd vdd sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xrb_on0 rb runi rb_o_0 vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xrb_on1 rb_o_0 rbn vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* p1 = NOT(run AND ((n_w AND NOT n_g) OR (p_w AND NOT p_g))): low from W to G of either chain,
* so it falls one stage O before S rises and rises one stage G after S falls. AOI22, inverter
* (pfet L=0.25: off while parked), then NAND2 with run (pfets 0.84 for drive).
Xp1_x1 p1_a n_w vdd vdd sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xp1_x2 p1_a n_gb vdd vdd sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xp1_x3 px p_w p1_a vdd sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xp1_x4 px p_gb p1_a vdd sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xp1_x5 px n_w p1_b vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xp1_x6 p1_b n_gb vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xp1_x7 px p_w p1_c vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xp1_x8 p1_c p_gb vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xp1_ip pxb px vdd vdd sky130_fd_pr__pfet_01v8 W=0.42 L=0.25 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xp1_in pxb px vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xp1_op0 p1 runi vdd vdd sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xp1_op1 p1 pxb vdd vdd sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xp1_on0 p1 runi p1_o_0 vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xp1_on1 p1_o_0 pxb vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* Chopper clock for the integrator's OTA: swapped right after each sample, at the G stage of the
* chain that just sampled (n_g after sa, p_g after sb), so its transient has the rest of the
* half-period to settle; the A sample sees one chopper phase and the B sample the other. The
* break-before-make pair (FC-4) is itself the latch that holds the phase between the two G
* pulses: ch = NOR(n_g, chb) and chb = NOR(p_g, ch), each through two inverters, so neither
* predriver can rise until the other clock, at the chopper's gates, has fallen below the NOR's
* threshold. While run=0 p_g=1 (bias on) or ben=1 (bias off, a third NOR input, so the latch is
* never left at its balance point in power-down): ch=1, chb=0. NOR minimum devices, the pfet on
* the other clock L=0.5 (it lowers that input's threshold and slows the make); the outputs
* 1.4/0.42 (pfet L=0.25, see Standby) for the chopper's eight switch gates and 150 um of wire.
Xch_ap0 ch_a1 n_g vdd vdd sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xch_ap1 chpa chb ch_a1 vdd sky130_fd_pr__pfet_01v8 W=0.42 L=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xch_an0 chpa n_g vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xch_an1 chpa chb vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xch_a2p chna chpa vdd vdd sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xch_a2n chna chpa vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xch_a3p ch chna vdd vdd sky130_fd_pr__pfet_01v8 W=1.4 L=0.25 ad=0.406 as=0.406 pd=3.38 ps=3.38
Xch_a3n ch chna vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xch_bp2 ch_b2 ben vdd vdd sky130_fd_pr__pfet_01v8 W=0.42 L=0.25 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xch_bp0 ch_b1 p_g ch_b2 vdd sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xch_bn2 chpb ben vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xch_bp1 chpb ch ch_b1 vdd sky130_fd_pr__pfet_01v8 W=0.42 L=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xch_bn0 chpb p_g vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xch_bn1 chpb ch vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xch_b2p chnb chpb vdd vdd sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xch_b2n chnb chpb vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xch_b3p chb chnb vdd vdd sky130_fd_pr__pfet_01v8 W=1.4 L=0.25 ad=0.406 as=0.406 pd=3.38 ps=3.38
Xch_b3n chb chnb vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

.ends kudtick_clkgen
