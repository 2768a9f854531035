* kudtick_comp: two-stage PMOS-input comparator of the Kudtick RC clock.
* out goes high when in > vt. One copy watches each timing bank (in = va or vb, the ramp),
* the other input is the integrator's threshold vt. The loop cancels this block's offset and
* delay (the lock holds the sampled ramp at vr), so the pair is short and small: what counts
* is a light load on the ramp and on vt, and a short, steady delay.
*
* Ports (in order):
*   vdd  1.62-1.98 V supply
*   vss  ground
*   run  logic, low while the loop is held (power-down and preset): n1 parked at vss and n2
*        at vdd, so out is low and no node floats while the bias is off
*   vbp  bias gate from kudtick_bias: a pfet_01v8 W=4 L=2 with source on vdd carries I0
*        (1 uA at tt, 0.85 uA at -20 C, 1.2 uA at 85 C, +-20 % process); at vdd while the
*        bias is off, so the block then draws nothing
*   in   ramp input, 0 to ~1.5 V at ~5.3 mV/ns, may sit at 0 or far above vt
*   vt   threshold, 0.15-0.45 V over corners
*   out  rail-to-rail logic level, loads: one NAND input (~3 fF) plus 5 fF of wire
*
* Budget: <= 6 uA at tt; t_d (in crossing vt to out at vdd/2) <= 8 ns at slow for the
* 5.3 mV/ns ramp; gate capacitance on in <= 4 fF; >= 100 mV common-mode room for vt up to
* 0.45 V at ss, -20 C, 1.62 V.
* Current: I0 while in < vt (tail), I0 while in > vt (second stage; the tail then has no
* path), both only while crossing; the inverter draws only while it switches.

.subckt kudtick_comp vdd vss vbp run in vt out

* Tail: one vbp unit (W=4 L=2, the contract's unit), I0. The tail current sets the pair's
* |Vgs| and so the common-mode room at vt = 0.45 V; at ss, -20 C, 1.62 V (ran) 2*I0 left
* 89 mV, I0 leaves ~120 mV. Speed then comes from a light node n1 (below).
* Single finger: ad=as=0.29*4, pd=ps=2*(4+0.29).
Xtail tail vbp vdd vdd sky130_fd_pr__pfet_01v8 W=4 L=2 nf=1 m=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* Input pair: W*L = 3.3*0.15 = 0.495 um^2 (budget 0.3-0.5 um^2): at most 0.495 um^2 *
* 8.3 fF/um^2 ~ 4.1 fF in strong inversion; near weak inversion, as here, comp_delay
* measures 2.1-3.4 fF on in over the corners (<= 4 fF). Minimum L and the widest W in the
* area budget for the lowest |Vgs|, and the bulk on the tail (its own n-well) to drop the
* body effect: with W=1.5 L=0.25 and bulk on vdd the tail had only 0.19 V left at
* vt = 0.45 V, ss, -20 C, 1.62 V. comp_delay prints the room left as cm_room_mv.
* Single finger: ad=as=0.29*W, pd=ps=2*(W+0.29).
Xp1 d1 in tail tail sky130_fd_pr__pfet_01v8 W=3.3 L=0.15 nf=1 ad=0.957 as=0.957 pd=7.18 ps=7.18
Xp2 n1 vt tail tail sky130_fd_pr__pfet_01v8 W=3.3 L=0.15 nf=1 ad=0.957 as=0.957 pd=7.18 ps=7.18

* Mirror load and second stage at L=0.5 (W=0.84, and 1.68 for the second stage). The loop
* cancels a comparator's offset, but not a large one: with minimum devices here (W=0.42
* L=0.15, sigma(Vt) ~23 mV) a mismatch draw skewed the duty cycle to 35 % and drove vt to 0 V
* (err_pct -20 %, run osc at tt with mismatch, seed 14); at L=0.5 the same draw gave 0.8 % and
* a 49 % duty. After the crossing n1 moves as gm*s*t^2/(2*C_n1), so t_d ~ sqrt(C_n1/gm): L=0.5
* gave 8.8 ns at slow in blk_comp before the tail was settled at I0 (L=0.15 gave 5.1 ns).
Xm1 d1 d1 vss vss sky130_fd_pr__nfet_01v8 W=0.84 L=0.5 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xm2 n1 d1 vss vss sky130_fd_pr__nfet_01v8 W=0.84 L=0.5 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* Second stage: common source against one vbp unit (I0), W/L = 4, 2.4 times the mirror's: it
* out-sinks the load early in the pair's swing, so n2 falls early and hard. L=0.35 for a light
* n1 and n2: the output inverter's pfet at L=0.25 (below) trips lower on n2, and with this stage
* at W=1.68 L=0.5 (W/L twice the mirror's) that cost 0.4-0.85 ns of t_d (blk_comp: 10.93 / 13.30
* / 10.36 ns at tt / slow / fast); W=1.4 L=0.35 gave 9.62 / 11.72 / 9.03 ns (ran). Its mismatch
* reaches the input divided by the first stage's gain. ad=as=0.29*1.4, pd=ps=2*(1.4+0.29).
* Load: ad=as=0.29*4, pd=ps=2*(4+0.29).
Xn2 n2 n1 vss vss sky130_fd_pr__nfet_01v8 W=1.4 L=0.35 nf=1 ad=0.406 as=0.406 pd=3.38 ps=3.38
Xpl n2 vbp vdd vdd sky130_fd_pr__pfet_01v8 W=4 L=2 nf=1 m=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* Park while run is low. With the bias off the tail, the mirror and the pull-up Xpl carry no
* current, so n1 and n2 would float and the output inverter could sit mid-rail. n1 goes to vss
* (Xn2 off, no crowbar against the n2 park) and n2 to vdd (out low, as the latch expects while
* run is low). Minimum switches: they hold DC nodes; the n1 park sinks at most the tail's I0
* while the bias is up and run still low. runb from a minimum inverter inside the block.
Xrbn runb run vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xrbp runb run vdd vdd sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xk1 n1 runb vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xk2 n2 run vdd vdd sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* Output inverter: small, ample for the 8 fF load; it also restores a sharp logic edge from
* the slow current-source pull-up on n2. The pfet is off in power-down (n2 parked at vdd, out
* low, |Vds| = vdd): at W=0.84 L=0.15 it leaked 37 nA at ff/85 C/1.98 V, at W=0.42 L=0.25
* under 0.1 nA (op, ran). A wider pfet at L=0.25 only loads n2 more (W=1.68: +0.3 ns).
* ad=as=0.29*0.42, pd=ps=2*(0.42+0.29).
Xin out n2 vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xip out n2 vdd vdd sky130_fd_pr__pfet_01v8 W=0.42 L=0.25 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

.ends kudtick_comp
