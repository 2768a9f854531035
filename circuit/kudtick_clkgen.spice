* kudtick_clkgen: clock generator of the Kudtick RC clock.
* Holds the run state, the NAND latch that turns phi, and a bias-tracking
* delay line that times the sample (sa/sb), reset (ra/rb) and p1 pulses
* after each phi edge and arms the latch for the next edge.
*
* Ports (logic levels are 0 / vdd, vdd 1.62-1.98 V):
*   vdd vss    supply
*   vbp vbn    bias gates (bias contract: a W=4 L=2 pfet / W=2 L=2 nfet unit carries I0)
*   en         enable in;  bias_ok  bias settled in
*   ca cb      comparator A / B out (bank above vt)
*   phi phib   phase: phi=1 ramps bank A, phi=0 bank B
*   clk        buffered (phi AND run AND rel), drives one dfxtp_1 CLK + 50 fF; rel rises at the
*              first phi fall after the release timer (0.39 us after run rose at tt, FC-1),
*              so CLK's first pulse is a whole high half-period and no start-up edge reaches it
*   ra rb      reset of bank A / B (high = reset), also high while run=0
*   sa sb      sample pulse for bank A / B;  p1 = NOT S, non-overlapping
*   run        bias_ok AND (en OR (run AND phi));  bias_en = en OR run
*   ch chb     the integrator's chopper clock: phi delayed past the sample (tap d3), and its complement,
*              break-before-make on both edges (both low for a few hundred ps)
* While run=0: phi=1, phib=0, ra=rb=1, sa=sb=0, p1=1, clk=0, rel=0.
* While bias_en=0 (power-down, vbp=vdd, vbn=vss): every starved ramp node is parked at the
* level it holds with run=0 by a switch on bias_en, so no node floats and enable makes no glitch.
* Budget: after each phi edge t_w 5-12 ns, t_s 5-8 ns, gap >= 0.5 ns,
* t_r 8-12 ns, guard >= 1 ns, the sum <= 35 ns at slow; p1/S non-overlap
* >= 0.5 ns; clk edges < 0.5 ns; supply current <= 3 uA at tt, 8 MHz.
* Devices: nfet_01v8, pfet_01v8, cap_mim_m3_1 only; single-finger junctions
* ad=as=0.29*W, pd=ps=2*(W+0.29) (m copies each carry their own).
* Standby (EN low, bias off): a pfet held off with vdd across it leaks 3.7 nA at W=0.42 L=0.15,
* 37 nA at W=0.84 and 97 nA at W=2 (ff, 1.98 V, 85 C), and under 0.2 nA at L=0.25. The pfets
* that are off in the parked state are L=0.25: the port drivers of sa, sb, phi, phib, ch, chb
* (W=1.4 L=0.25, as strong as W=0.84 L=0.15 within about 10 %, both of each pair alike), clk
* (W=3 L=0.25), run and bias_en, and the static run-latch, phi-latch and request gates. The
* gates in the timed paths (delay-line inverters, decode, p1) keep L=0.15: L=0.25 there put
* 1 ns on t_w at tt (12.1 against 11.1 ns, blk_clkgen). Block alone, operating point with EN
* low at ff, 1.98 V, 85 C: 30 nA (364 nA with every pfet at L=0.15).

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

* Requests to the phi latch. rn (low = phi to 0) = NAND4(ca, phil, d5b, runi):
* ca is taken only while phi=1, run=1 and armed (d5b=1: the delay line has
* settled after the rising phi edge). Series stack of four min nfets: rn only
* has to fall within a few ns.
Xrq_rp0 rn ca vdd vdd sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xrq_rp1 rn phil vdd vdd sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xrq_rp2 rn d5b vdd vdd sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xrq_rp3 rn runi vdd vdd sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xrq_rn0 rn ca rq_r_0 vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xrq_rn1 rq_r_0 phil rq_r_1 vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xrq_rn2 rq_r_1 d5b rq_r_2 vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xrq_rn3 rq_r_2 runi vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* sn (low = phi to 1) = NOT((cb AND phibl AND d5) OR r2): cb is taken only
* while phi=0, run=1 and armed (d5=1); r2 (run low) holds phi at 1.
Xrq_sn1 sn cb rq_s1 vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xrq_sn2 rq_s1 phibl rq_s2 vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xrq_sn3 rq_s2 d5 vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xrq_sn4 sn r2 vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xrq_sp1 rq_s3 r2 vdd vdd sky130_fd_pr__pfet_01v8 W=0.42 L=0.25 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xrq_sp2 sn cb rq_s3 vdd sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xrq_sp3 sn phibl rq_s3 vdd sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xrq_sp4 sn d5 rq_s3 vdd sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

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

* Delay line. Each SI stage is a current-starved inverter: starve devices are
* bias units (pfet W=4 L=2 on vbp, nfet W=2 L=2 on vbn, k units in m) so the
* ramp slope is k*I0/C and tracks the bias; min-size switches in between. The
* restore inverter (nfet 0.42/0.5, pfet 0.84/0.5) is long enough to cut the
* crowbar current while the ramp crosses it (its gate adds ~1.5 fF, estimate).
* Timing intervals that have a range (t_w, t_s, t_r) are a pair of SI stages
* with an inverter between them, so for either phi edge one ramp falls and the
* other rises: the sum is ~C*vdd/(k*I0) whatever the restore threshold, the
* same for the sa and sb pulses. All chain outputs below have the polarity of
* pa (NOT phi); the restore of each pair's second half gives the complement.
* Stage A (pair): pa -> e, t_w less stage B. MIM W=1 L=1 on each ramp (~2.6 fF
* plus ~2 fF of switch, junction and restore gate), k=1.
Xdl_a1ps dl_a1_p vbp vdd vdd sky130_fd_pr__pfet_01v8 W=4 L=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 m=1
Xdl_a1pw ta1 pa dl_a1_p vdd sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xdl_a1nw ta1 pa dl_a1_n vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xdl_a1ns dl_a1_n vbn vss vss sky130_fd_pr__nfet_01v8 W=2 L=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=1
Xdl_a1c ta1 vss sky130_fd_pr__cap_mim_m3_1 W=1 L=1
Xdl_a1rp ua1 ta1 vdd vdd sky130_fd_pr__pfet_01v8 W=0.84 L=0.5 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xdl_a1rn ua1 ta1 vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xdl_a1ip ua1b ua1 vdd vdd sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xdl_a1in ua1b ua1 vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xdl_a2ps dl_a2_p vbp vdd vdd sky130_fd_pr__pfet_01v8 W=4 L=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 m=1
Xdl_a2pw ta2 ua1b dl_a2_p vdd sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xdl_a2nw ta2 ua1b dl_a2_n vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xdl_a2ns dl_a2_n vbn vss vss sky130_fd_pr__nfet_01v8 W=2 L=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=1
Xdl_a2c ta2 vss sky130_fd_pr__cap_mim_m3_1 W=1 L=1
Xdl_a2rp eb ta2 vdd vdd sky130_fd_pr__pfet_01v8 W=0.84 L=0.5 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xdl_a2rn eb ta2 vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xdl_a2ip e eb vdd vdd sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xdl_a2in e eb vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* Stage B: e -> d1, k=1 on parasitics alone: p1 falls at e, S rises at d1, so
* this sets the p1-to-S non-overlap (>= 0.5 ns; 0.58 ns at tt in blk_clkgen).
Xdl_bps dl_b_p vbp vdd vdd sky130_fd_pr__pfet_01v8 W=4 L=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 m=1
Xdl_bpw tb e dl_b_p vdd sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xdl_bnw tb e dl_b_n vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xdl_bns dl_b_n vbn vss vss sky130_fd_pr__nfet_01v8 W=2 L=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=1
Xdl_brp d1 tb vdd vdd sky130_fd_pr__pfet_01v8 W=0.84 L=0.5 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xdl_brn d1 tb vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xdl_bip d1b d1 vdd vdd sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xdl_bin d1b d1 vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* Stage C (pair): d1 -> d2, the sample width t_s (5-8 ns). MIM W=1 L=1 per ramp, k=1.
Xdl_c1ps dl_c1_p vbp vdd vdd sky130_fd_pr__pfet_01v8 W=4 L=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 m=1
Xdl_c1pw tc1 d1 dl_c1_p vdd sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xdl_c1nw tc1 d1 dl_c1_n vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xdl_c1ns dl_c1_n vbn vss vss sky130_fd_pr__nfet_01v8 W=2 L=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=1
Xdl_c1c tc1 vss sky130_fd_pr__cap_mim_m3_1 W=1 L=1
Xdl_c1rp uc1 tc1 vdd vdd sky130_fd_pr__pfet_01v8 W=0.84 L=0.5 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xdl_c1rn uc1 tc1 vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xdl_c1ip uc1b uc1 vdd vdd sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xdl_c1in uc1b uc1 vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xdl_c2ps dl_c2_p vbp vdd vdd sky130_fd_pr__pfet_01v8 W=4 L=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 m=1
Xdl_c2pw tc2 uc1b dl_c2_p vdd sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xdl_c2nw tc2 uc1b dl_c2_n vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xdl_c2ns dl_c2_n vbn vss vss sky130_fd_pr__nfet_01v8 W=2 L=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=1
Xdl_c2c tc2 vss sky130_fd_pr__cap_mim_m3_1 W=1 L=1
Xdl_c2rp d2b tc2 vdd vdd sky130_fd_pr__pfet_01v8 W=0.84 L=0.5 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xdl_c2rn d2b tc2 vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xdl_c2ip d2 d2b vdd vdd sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xdl_c2in d2 d2b vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* Stage D: d2 -> d3, k=1 on parasitics: the S-to-R gap and the S-to-p1
* non-overlap (>= 0.5 ns; gap 0.78 ns at tt in blk_clkgen).
Xdl_dps dl_d_p vbp vdd vdd sky130_fd_pr__pfet_01v8 W=4 L=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 m=1
Xdl_dpw td d2 dl_d_p vdd sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xdl_dnw td d2 dl_d_n vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xdl_dns dl_d_n vbn vss vss sky130_fd_pr__nfet_01v8 W=2 L=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=1
Xdl_drp d3 td vdd vdd sky130_fd_pr__pfet_01v8 W=0.84 L=0.5 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xdl_drn d3 td vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xdl_dip d3b d3 vdd vdd sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xdl_din d3b d3 vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* Stage E (pair): d3 -> d4, the reset width t_r (8-12 ns). MIM W=1 L=2 per ramp, k=1.
Xdl_e1ps dl_e1_p vbp vdd vdd sky130_fd_pr__pfet_01v8 W=4 L=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 m=1
Xdl_e1pw te1 d3 dl_e1_p vdd sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xdl_e1nw te1 d3 dl_e1_n vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xdl_e1ns dl_e1_n vbn vss vss sky130_fd_pr__nfet_01v8 W=2 L=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=1
Xdl_e1c te1 vss sky130_fd_pr__cap_mim_m3_1 W=1 L=2
Xdl_e1rp ue1 te1 vdd vdd sky130_fd_pr__pfet_01v8 W=0.84 L=0.5 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xdl_e1rn ue1 te1 vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xdl_e1ip ue1b ue1 vdd vdd sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xdl_e1in ue1b ue1 vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xdl_e2ps dl_e2_p vbp vdd vdd sky130_fd_pr__pfet_01v8 W=4 L=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 m=1
Xdl_e2pw te2 ue1b dl_e2_p vdd sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xdl_e2nw te2 ue1b dl_e2_n vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xdl_e2ns dl_e2_n vbn vss vss sky130_fd_pr__nfet_01v8 W=2 L=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=1
Xdl_e2c te2 vss sky130_fd_pr__cap_mim_m3_1 W=1 L=2
Xdl_e2rp d4b te2 vdd vdd sky130_fd_pr__pfet_01v8 W=0.84 L=0.5 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xdl_e2rn d4b te2 vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xdl_e2ip d4 d4b vdd vdd sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xdl_e2in d4 d4b vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* Stage F: d4 -> d5, the guard (>= 1 ns at fast), k=1 with MIM W=1.5 L=2 (parasitics
* alone gave 0.84 ns at fast; W=1 L=1 gave 2.0 ns and W=1 L=2 more, but a shortest CLK
* pulse of 24.1 and 24.9 ns at fast when both comparators stick high and the armed
* minimum sets the half-period, under the 25 ns that CLK must hold): armed = (d5 has followed phi), used through d5/d5b
* in the request gates.
Xdl_fps dl_f_p vbp vdd vdd sky130_fd_pr__pfet_01v8 W=4 L=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 m=1
Xdl_fpw tf d4 dl_f_p vdd sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xdl_fnw tf d4 dl_f_n vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xdl_fns dl_f_n vbn vss vss sky130_fd_pr__nfet_01v8 W=2 L=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=1
Xdl_fc tf vss sky130_fd_pr__cap_mim_m3_1 W=1.5 L=2
Xdl_frp d5 tf vdd vdd sky130_fd_pr__pfet_01v8 W=0.84 L=0.5 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xdl_frn d5 tf vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xdl_fip d5b d5 vdd vdd sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xdl_fin d5b d5 vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* Power-down parks (FC-5): with the bias off (vbp = vdd, vbn = vss) both sides of each
* ramp node are off. A minimum switch on bias_en holds each one at its run=0 level (pa=0:
* ta1, tb, tc1, td, te1, tf high; ta2, tc2, te2 low), so the restore inverters see a rail
* and the enable starts from the state the line holds anyway. Minimum size: they only hold a
* node against leakage, and add ~0.2 fF of junction to the ramp they park.
Xpk_a1 ta1 bias_en vdd vdd sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xpk_a2 ta2 ben vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xpk_b tb bias_en vdd vdd sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xpk_c1 tc1 bias_en vdd vdd sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xpk_c2 tc2 ben vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xpk_d td bias_en vdd vdd sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xpk_e1 te1 bias_en vdd vdd sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xpk_e2 te2 ben vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xpk_f tf bias_en vdd vdd sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* sa = run AND (NOT phi) AND d1 AND (NOT d2); sb = run AND phi AND (NOT d1) AND d2.
* NAND4 + inverter, output pfet W=1.4 L=0.25 (off while parked; see Standby) / nfet 0.42 for
* the switch gates of Cs.
Xsa_gp0 san runi vdd vdd sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xsa_gp1 san pa vdd vdd sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xsa_gp2 san d1 vdd vdd sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xsa_gp3 san d2b vdd vdd sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xsa_gn0 san runi sa_g_0 vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xsa_gn1 sa_g_0 pa sa_g_1 vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xsa_gn2 sa_g_1 d1 sa_g_2 vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xsa_gn3 sa_g_2 d2b vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xsa_op sa san vdd vdd sky130_fd_pr__pfet_01v8 W=1.4 L=0.25 ad=0.406 as=0.406 pd=3.38 ps=3.38
Xsa_on sa san vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xsb_gp0 sbn runi vdd vdd sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xsb_gp1 sbn pb vdd vdd sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xsb_gp2 sbn d1b vdd vdd sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xsb_gp3 sbn d2 vdd vdd sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xsb_gn0 sbn runi sb_g_0 vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xsb_gn1 sb_g_0 pb sb_g_1 vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xsb_gn2 sb_g_1 d1b sb_g_2 vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xsb_gn3 sb_g_2 d2 vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xsb_op sb sbn vdd vdd sky130_fd_pr__pfet_01v8 W=1.4 L=0.25 ad=0.406 as=0.406 pd=3.38 ps=3.38
Xsb_on sb sbn vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* p1 = NOT(run AND (e XOR d3)): low from stage A's end to stage D's end, so
* it falls one stage B before S rises and rises one stage D after S falls.
* XOR as AOI22 on both polarities, then NAND2 and two inverters (drive).
Xp1_x1 p1_a e vdd vdd sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xp1_x2 p1_a d3 vdd vdd sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xp1_x3 px eb p1_a vdd sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xp1_x4 px d3b p1_a vdd sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xp1_x5 px e p1_b vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xp1_x6 p1_b d3 vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xp1_x7 px eb p1_c vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xp1_x8 p1_c d3b vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xp1_gp0 p1m runi vdd vdd sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xp1_gp1 p1m px vdd vdd sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xp1_gn0 p1m runi p1_g_0 vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xp1_gn1 p1_g_0 px vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xp1_ip p1n p1m vdd vdd sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xp1_in p1n p1m vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xp1_op p1 p1n vdd vdd sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xp1_on p1 p1n vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* ra = (NOT run) OR ((NOT phi) AND d3 AND (NOT d4)); rb = (NOT run) OR (phi AND
* (NOT d3) AND d4). NAND3 then NAND2 with run; NAND2 pfets 0.84 for drive.
Xra_gp0 ran pa vdd vdd sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xra_gp1 ran d3 vdd vdd sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xra_gp2 ran d4b vdd vdd sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xra_gn0 ran pa ra_g_0 vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xra_gn1 ra_g_0 d3 ra_g_1 vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xra_gn2 ra_g_1 d4b vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xra_op0 ra runi vdd vdd sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xra_op1 ra ran vdd vdd sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xra_on0 ra runi ra_o_0 vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xra_on1 ra_o_0 ran vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xrb_gp0 rbn pb vdd vdd sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xrb_gp1 rbn d3b vdd vdd sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xrb_gp2 rbn d4 vdd vdd sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xrb_gn0 rbn pb rb_g_0 vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xrb_gn1 rb_g_0 d3b rb_g_1 vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xrb_gn2 rb_g_1 d4 vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xrb_op0 rb runi vdd vdd sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xrb_op1 rb rbn vdd vdd sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xrb_on0 rb runi rb_o_0 vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xrb_on1 rb_o_0 rbn vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* Chopper clock for the integrator's OTA: phi delayed past the sample (tap d3, one stage D after
* the sample ends), so each chop swap comes right after a sample and its transient has the rest
* of the half-period to settle before the next one; the A sample still sees one chopper phase
* and the B sample the other. Break-before-make (FC-4): ch = NOT d3 and chb = d3, each through
* a NOR2 whose second input is the other output itself, so neither predriver can rise until
* the other clock, at the chopper's gates, has fallen below the NOR's threshold; the gap is
* that fall plus one NOR and two inverters. NOR2 minimum devices (they drive one inverter),
* but the pfet on the other clock is L=0.5: it lowers that input's threshold and slows the
* make, so the gap stays near 0.2 ns at fast (0.13 ns at tt with L=0.15);
* the outputs 1.4/0.42 (pfet L=0.25, see Standby) for the chopper's eight switch gates and 150 um of wire (~20 fF).
Xch_ap0 ch_a1 d3 vdd vdd sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xch_ap1 chpa chb ch_a1 vdd sky130_fd_pr__pfet_01v8 W=0.42 L=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xch_an0 chpa d3 vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xch_an1 chpa chb vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xch_a2p chna chpa vdd vdd sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xch_a2n chna chpa vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xch_a3p ch chna vdd vdd sky130_fd_pr__pfet_01v8 W=1.4 L=0.25 ad=0.406 as=0.406 pd=3.38 ps=3.38
Xch_a3n ch chna vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xch_bp0 ch_b1 d3b vdd vdd sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xch_bp1 chpb ch ch_b1 vdd sky130_fd_pr__pfet_01v8 W=0.42 L=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xch_bn0 chpb d3b vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xch_bn1 chpb ch vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xch_b2p chnb chpb vdd vdd sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xch_b2n chnb chpb vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xch_b3p chb chnb vdd vdd sky130_fd_pr__pfet_01v8 W=1.4 L=0.25 ad=0.406 as=0.406 pd=3.38 ps=3.38
Xch_b3n chb chnb vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

.ends kudtick_clkgen
