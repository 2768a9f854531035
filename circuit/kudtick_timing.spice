* kudtick_timing: timing resistor R, the two 16*I0 sources, their steering, and the two trimmed
* MIM banks CA and CB with their reset switches.
*
* phi=1: source M1 ramps CA (va), source M2 feeds R (vr). phi=0: M1 feeds R, M2 ramps CB (vb).
* vr = 16*I0*R (0.25 .. 0.45 V over corners); each bank ramps at s = 16*I0/C, reaching vr after R*C.
*
* Ports (in order):
*   vdd, vss   supply 1.62 .. 1.98 V, ground
*   vbps, vbpc the sources' private unit gate line and the cascode gate (kudtick_bias); the sources
*              sit on them directly, no filter (kudtick_bias, vbps)
*   phi, phib  phase and its complement, CMOS (from the clock generator)
*   ra, rb     bank resets, CMOS, high = bank shorted to vss (8-12 ns pulses after each sample)
*   trim0..4   bank trim, CMOS, high = that group of units on (binary 1/2/4/8/16 units)
*   vcm        tap of R at 0.818*vr: the integrator's reference (gates only; ~3.4 kOhm source)
*   vr         timing reference node, 0.25 .. 0.45 V, loaded by the sampling switch side (about 0.25 pF)
*   va, vb     bank ramps, 0 .. about vr + overshoot, each loaded by a comparator gate and a Cs switch
*
* Budget: R*C(12) = 62.5 ns at tt; 16*I0 per source (about 16 uA at tt), nothing else static;
* reset 7*Ron*C <= 8 ns; reset release leaves < 0.1 mV; a source's drain stays <= vdd - 0.5 V in the
* break of its switch-over; a bank never touches vr.

.subckt kudtick_timing vdd vss vbps vbpc phi phib ra rb trim0 trim1 trim2 trim3 trim4 vr vcm va vb

* ---- R: 21.4 kOhm so that R*C(12) = 62.5 ns with C(12) = 55 units of 53 fF = 2.92 pF.
* res_high_po 325 Ohm/sq, W=1.41 (not 0.69: mismatch falls as 1/sqrt(W*L)); same material as the
* bias block's Rb, so vr follows no resistor corner. Drawn as two pieces in series with a tap,
* vcm, the integrator's reference: the threshold then moves with the timing current at once
* (integrator header). The tap sits at 0.818*vr, so that the preset (vt = tap plus the OTA's
* offset, about 0.821*vr) sits within 0.5 % of the lock at tt, where the mismatch samples run
* (vt/vr at lock 0.825 / 0.810 / 0.838 at tt / slow / fast, osc runs of 2026-12-25, design notes
* note 71). Each piece is body (L+0.25) um / 1.41 um squares plus ~0.22 kOhm of
* heads (one piece of L=91.7 read 21.40 kOhm at tt in blk_timing):
*   bottom (vcm to vss): L=74.81, (75.06/1.41)*325 + 220 = 17.52 kOhm
*   top (vr to vcm):     L=15.71, (15.96/1.41)*325 + 220 =  3.90 kOhm   -> R 21.42 kOhm, tap 0.818
XRT vr vcm vss sky130_fd_pr__res_high_po W=1.41 L=15.71
XRB vcm vss vss sky130_fd_pr__res_high_po W=1.41 L=74.81

* ---- sources: 16 contract units each (W=4 L=2 at vbps) with 16 contract cascodes (W=4 L=1 at
* vbpc), drawn as 16 separate units. Simulated as m=16 copies with the model's mult set to 16: the
* kit's Vt mismatch is sigma/sqrt(w*l*mult), so the one draw has the spread of the sum of 16
* independent units (m alone would give the array one unit's spread, sqrt(16) too large; 16 separate
* instances give the same spread and ran twice as slow, whole circuit at tt).
XM1 s1 vbps vdd vdd sky130_fd_pr__pfet_01v8 W=4 L=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 m=16 mult=16
XM1C d1 vbpc s1 vdd sky130_fd_pr__pfet_01v8 W=4 L=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 m=16 mult=16
XM2 s2 vbps vdd vdd sky130_fd_pr__pfet_01v8 W=4 L=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 m=16 mult=16
XM2C d2 vbpc s2 vdd sky130_fd_pr__pfet_01v8 W=4 L=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 m=16 mult=16

* ---- switch drives. Early pair (pe = phi, pbe = phib, one gate after the input) for the switches
* that break from R or make to R at the edge; late pair (two more gates) for the bank switches.
* Rising phi: M1 leaves R (early) before it joins CA (late): break-before-make, the bank at 0 V
* never meets vr; M2 joins R (early) before it leaves CB (late): make-before-break.
* Falling phi is the mirror image. The break lasts two minimum inverters, so the floating drain
* node barely moves (sim, blk_timing: drain peak 0.40 / 0.36 / 0.47 V at tt / slow / fast, 0.44 V at
* ff/85 C/1.62 V; at least 0.68 V below vdd - 0.5 V).
* Minimum inverters: each drives two minimum switch gates (under 5 fF). The pfets that are off in
* power-down (phi=1, phib=0: pbe, x1 and pbl low) are W=1 L=0.18: at W=0.84 L=0.15 each leaked
* 37 nA at ff/85 C, at W=1 L=0.18 1.4 nA, with 93 % of the drive at tt (99 % at ff). L=0.25 would
* cut it to 0.002 nA, but these edges set the steering break (DR-8): at W=1 (62 % drive) or W=1.68
* (more gate on phi, pe and x2) the fast drain peak rose 15-20 mV against 3 mV here.
XIEP1 pe phib vdd vdd sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XIEN1 pe phib vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* off in power-down (pbe low): W=1 L=0.18, 1.4 nA at ff/85 C (W=0.84 L=0.15: 37 nA)
XIEP2 pbe phi vdd vdd sky130_fd_pr__pfet_01v8 W=1 L=0.18 ad=0.29 as=0.29 pd=2.58 ps=2.58
XIEN2 pbe phi vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* off in power-down (x1 low): W=1 L=0.18, 1.4 nA at ff/85 C (W=0.84 L=0.15: 37 nA)
XILP1 x1 pe vdd vdd sky130_fd_pr__pfet_01v8 W=1 L=0.18 ad=0.29 as=0.29 pd=2.58 ps=2.58
XILN1 x1 pe vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XILP2 pl x1 vdd vdd sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XILN2 pl x1 vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XILP3 x2 pbe vdd vdd sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XILN3 x2 pbe vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* off in power-down (pbl low): W=1 L=0.18, 1.4 nA at ff/85 C (W=0.84 L=0.15: 37 nA)
XILP4 pbl x2 vdd vdd sky130_fd_pr__pfet_01v8 W=1 L=0.18 ad=0.29 as=0.29 pd=2.58 ps=2.58
XILN4 pbl x2 vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* ---- steering transmission gates: minimum size. They pass 16 uA into a current-driven node, so
* their Ron (a few kOhm) only adds tens of mV at the drain; small gates keep the charge they inject
* at each edge small. The NMOS does the conducting at 0..0.5 V; the PMOS, driven by the opposite
* edge, cancels part of the NMOS's injection.
* M1 -> vr while phi=0
XT1RN d1 pbe vr vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XT1RP d1 pe vr vdd sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* M1 -> CA while phi=1
XT1AN d1 pl va vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XT1AP d1 pbl va vdd sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* M2 -> vr while phi=1
XT2RN d2 pe vr vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XT2RP d2 pbe vr vdd sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* M2 -> CB while phi=0
XT2BN d2 pbl vb vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XT2BP d2 pl vb vdd sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* ---- resets. W=4 L=0.15 for 7*Ron*C <= 8 ns (sim, blk_timing, code 12: ra at 50 % to the bank
* below a thousandth of its start 4.8 ns at tt, 6.0 ns at slow, 4.2 ns at fast; code 31 is 1.34
* times the C and was not simulated: about 8 ns at slow). Local drive: ra -> gra (two inverters, the second with a weak
* pull-down, L=0.5, so the switch turns off slowly and its channel charge drains to vss) -> grab
* (one more inverter) drives a half-size dummy (W=2, both ends on the bank) that takes back the
* charge the switch's gate overlap and channel still push into the bank (sim, blk_timing: bank
* at 0.029 mV at tt, 0.006 mV at slow, 0.070 mV at fast 15 ns after release; budget 0.1 mV).
* off in power-down (ran low): L=0.25, 0.002 nA at ff/85 C (W=0.84 L=0.15: 37 nA); W=1.68 keeps the
* W=0.84 L=0.15 drive (103 % at tt), so the release edge and the residue stay as they were
XRAP1 ran ra vdd vdd sky130_fd_pr__pfet_01v8 W=1.68 L=0.25 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
XRAN1 ran ra vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XRAP2 gra ran vdd vdd sky130_fd_pr__pfet_01v8 W=2 L=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XRAN2 gra ran vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* off in power-down (grab low): W=0.42 L=0.25, 0.04 nA at ff/85 C (W=0.84 L=0.15: 37 nA). Kept small:
* its gate loads the slow gra, whose fall sets the residue (a wider one here raised it by up to
* 0.024 mV at fast); the dummy only turns on some 0.1 ns later
XRAP3 grab gra vdd vdd sky130_fd_pr__pfet_01v8 W=0.42 L=0.25 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XRAN3 grab gra vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XSA va gra vss vss sky130_fd_pr__nfet_01v8 W=4 L=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XSAD va grab va vss sky130_fd_pr__nfet_01v8 W=2 L=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
* off in power-down (rbn low): L=0.25, 0.002 nA at ff/85 C (W=0.84 L=0.15: 37 nA); W=1.68 keeps the
* W=0.84 L=0.15 drive (103 % at tt), so the release edge and the residue stay as they were
XRBP1 rbn rb vdd vdd sky130_fd_pr__pfet_01v8 W=1.68 L=0.25 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
XRBN1 rbn rb vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XRBP2 grb rbn vdd vdd sky130_fd_pr__pfet_01v8 W=2 L=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XRBN2 grb rbn vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* off in power-down (grbb low): W=0.42 L=0.25, 0.04 nA at ff/85 C (W=0.84 L=0.15: 37 nA). Kept small:
* its gate loads the slow grb, whose fall sets the residue (a wider one here raised it by up to
* 0.024 mV at fast); the dummy only turns on some 0.1 ns later
XRBP3 grbb grb vdd vdd sky130_fd_pr__pfet_01v8 W=0.42 L=0.25 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XRBN3 grbb grb vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XSB vb grb vss vss sky130_fd_pr__nfet_01v8 W=4 L=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XSBD vb grbb vb vss sky130_fd_pr__nfet_01v8 W=2 L=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* ---- banks: each of 43 fixed units plus binary groups of 1/2/4/8/16, all the same W=5 L=5 MIM
* cell (53 fF; C(12) = 55 units = 2.92 pF). Top plate (first pin) on the ramp node; the bottom
* plate of a trim group goes to vss through its switch. m copies of one cell per group, with the
* model's mult set to the same count: the kit's MIM mismatch is sigma/sqrt(w*l*mult), so the group's
* one draw has the spread of m independent units' sum (m alone would give each group one unit's
* spread, sqrt(m) too large).
* Trim switch widths follow the group so that Ron*C_group stays near 0.2 ns (estimate, tt): an on
* group settles within the sample delay; off, the switch's drain junction in series with the
* group is the group's residual, inside C. Sim, bank_codes (tt, slow and fast alike to 0.1 %):
* C(0)/C(12) = 0.786, C(1)/C(12) = 0.803, C(31)/C(12) = 1.339 (ideal 0.782, 0.800, 1.345): the
* ramp node's own parasitics (switch junctions, 6 fF load) add about 0.4 % to every code.
XCA_FIX va vss sky130_fd_pr__cap_mim_m3_1 W=5 L=5 m=43 mult=43
XCA_B0 va ca0 sky130_fd_pr__cap_mim_m3_1 W=5 L=5 m=1 mult=1
XCA_B1 va ca1 sky130_fd_pr__cap_mim_m3_1 W=5 L=5 m=2 mult=2
XCA_B2 va ca2 sky130_fd_pr__cap_mim_m3_1 W=5 L=5 m=4 mult=4
XCA_B3 va ca3 sky130_fd_pr__cap_mim_m3_1 W=5 L=5 m=8 mult=8
XCA_B4 va ca4 sky130_fd_pr__cap_mim_m3_1 W=5 L=5 m=16 mult=16
XKA0 ca0 trim0 vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XKA1 ca1 trim1 vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XKA2 ca2 trim2 vss vss sky130_fd_pr__nfet_01v8 W=0.5 L=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XKA3 ca3 trim3 vss vss sky130_fd_pr__nfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XKA4 ca4 trim4 vss vss sky130_fd_pr__nfet_01v8 W=2 L=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XCB_FIX vb vss sky130_fd_pr__cap_mim_m3_1 W=5 L=5 m=43 mult=43
XCB_B0 vb cb0 sky130_fd_pr__cap_mim_m3_1 W=5 L=5 m=1 mult=1
XCB_B1 vb cb1 sky130_fd_pr__cap_mim_m3_1 W=5 L=5 m=2 mult=2
XCB_B2 vb cb2 sky130_fd_pr__cap_mim_m3_1 W=5 L=5 m=4 mult=4
XCB_B3 vb cb3 sky130_fd_pr__cap_mim_m3_1 W=5 L=5 m=8 mult=8
XCB_B4 vb cb4 sky130_fd_pr__cap_mim_m3_1 W=5 L=5 m=16 mult=16
XKB0 cb0 trim0 vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XKB1 cb1 trim1 vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XKB2 cb2 trim2 vss vss sky130_fd_pr__nfet_01v8 W=0.5 L=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XKB3 cb3 trim3 vss vss sky130_fd_pr__nfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XKB4 cb4 trim4 vss vss sky130_fd_pr__nfet_01v8 W=2 L=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

.ends kudtick_timing
