* kudtick_integ: switched-capacitor integrator that closes the Kudtick frequency loop.
* Each half-period the bank that just finished (va or vb, held after its ramp) is compared
* with vr by charge: the sampling capacitor Cs moves Cs*C/(C+Cs)*(v_bank - vr) onto the
* integrating capacitor Cint, the OTA output o1 steps by -(Cs/Cint)*C/(C+Cs)*(v_bank - vr)
* and vt (a source follower of o1, gain a_f ~ 0.83) by a_f times that:
* k = a_f*(Cs/Cint)*C/(C+Cs) = 0.83*0.255*0.966 ~ 0.20 per half-period for C = 2.9 pF
* when the sample is long enough to settle; an 8 ns sample gives ~0.16 (integ_dc).
* The loop stops moving when the held ramp equals vr, that is each half-period = R*C.
*
* Switching (parasitic-insensitive integrator, bottom plate of Cs on the inputs):
*   p1 high: left plate of Cs (lp) on vr, right plate (rp) on vcm, the OTA's reference input
*   sa high: lp on va, rp on X (the OTA's inverting input)
*   sb high: lp on vb, rp on X
* p1, sa, sb never overlap; in the gaps both plates float. The right plate must leave X
* between samples: X carries only capacitor plates and a gate, so its charge is conserved,
* and with rp held on X for good, returning lp to vr would take back every charge a sample
* moved (vt would then follow lp, not integrate it).
* Offset: the charge moved in a sample is Cs*(v_bank' - vr) - Cs*(V_X - vcm), so each
* sample carries the OTA's input offset V_X - vcm. The OTA is therefore chopped (DR-7): the
* input pair's gates swap between vcm and X, and the folding nodes (pair drains and sinks
* together) swap between the two cascode columns, so the offsets of the pair and of the
* folding sinks enter the A sample and the B sample with opposite signs. The loop zeroes the
* sum of the two samples in a period, so they leave the period and only skew the duty cycle.
* Only the cascodes and the PMOS mirror stay unchopped; the mirror is made large for that.
* The chopper clock ch is phi delayed past the sample (from the clock generator), so each
* swap comes just after a sample and settles before the next: swapping at the phi edge itself
* left the swap's transient in the sample and moved err_pct by -0.8 % (run osc at tt).
* integ_dc holds the chopper in one phase and prints that phase's lock error as lock_err_mv.
* OTA: folded cascode, PMOS input pair (vcm on one gate, X on the other) with its bulk on
* the tail, NMOS folding sinks and cascodes, PMOS low-voltage cascode mirror on top; o1 is
* its output and Cint's other plate. The OTA cannot bring o1 below ~0.5 V with gain, so an
* NMOS source follower o1 -> vt shifts it down by ~0.6 V; it sits after the integrator, whose
* feedback is X-Cint-o1 alone, so the comparators on vt do not load that loop. Its static
* shift is absorbed by the frequency loop; its gain enters k.
* vcm = 0.818*vr, a tap of the timing resistor (kudtick_timing): ratioed to vr at every instant.
* Preset: while run is low a transmission gate ties X to vt, closing the OTA and follower
* as a unity-gain buffer of vcm: vt = vcm + offset (about 0.821*vr, near its lock) and Cint holds
* o1 - X. When run rises the gate opens and the loop starts from there.
*
* Ports (in order):
*   vdd   1.62-1.98 V supply           vss   ground
*   vbp, vbn, vbpc, vbnc  bias gates from kudtick_bias (the bias contract; units carry I0 =
*         1 uA at tt, PTAT; at the rails while the bias is off, so the block then draws
*         nothing)
*   vr    timing-resistor voltage, 0.25-0.45 V, source resistance ~21 kOhm
*   vcm   the OTA's reference: a tap of the timing resistor at 0.818*vr, source resistance ~3.4 kOhm
*   va, vb  bank voltages (3 pF banks), sampled t_w after each phi edge
*   sa, sb  sample pulses (logic, active high), p1 (logic, high outside the sample pulses)
*   ch, chb  the chopper's clock and its complement (logic): phi delayed past the sample
*   run   logic, low = preset
*   vt    threshold to both comparators' vt gates, 0.15-0.45 V at lock over corners
*
* Budget: <= 8 uA at tt; OTA gain >= 70 dB for vt = 0.15-0.45 V; phase margin >= 55 deg in
* every switch state with two comparator gates on vt.
* Current: tail 3*I0 + the two cascode branches 0.5*I0 each + follower I0 = 5*I0.

.subckt kudtick_integ vdd vss vbp vbn vbpc vbnc vr vcm va vb sa sb p1 ch chb run vt

* ---- complements for the transmission gates: minimum inverters, they drive only a few
* switch gates (< 5 fF). Single finger: ad=as=0.29*W, pd=ps=2*(W+0.29).
Xi1n p1b p1 vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* p1's pfet is off in power-down (p1 parked high, p1b low, |Vds| = vdd): at W=0.84 L=0.15 it
* leaked 37 nA at ff/85 C/1.98 V, at L=0.25 under 0.1 nA (op, ran). W=1.26 keeps p1b's rise
* within 15-22 ps of the old one (52 / 67 / 95 ps at fast / tt / slow into Xl1p, Xr1p and 2 fF,
* ran); it adds ~2 fF on p1. ad=as=0.29*1.26, pd=ps=2*(1.26+0.29).
Xi1p p1b p1 vdd vdd sky130_fd_pr__pfet_01v8 W=1.26 L=0.25 nf=1 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
Xi2n sab sa vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xi2p sab sa vdd vdd sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xi3n sbb sb vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xi3p sbb sb vdd vdd sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xi4n runb run vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xi4p runb run vdd vdd sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* ---- left plate (lp) switches: W=1 L=0.15, the nfet alone ~1 kOhm at 0.3-0.5 V, so
* Cs (0.1 pF) follows its source in ~0.1 ns, far inside a 5 ns sample; the pfet halves
* balance the nfet's clock feedthrough. ad=as=0.29, pd=ps=2.58.
Xl1n lp p1 vr vss sky130_fd_pr__nfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xl1p lp p1b vr vdd sky130_fd_pr__pfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xl2n lp sa va vss sky130_fd_pr__nfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xl2p lp sab va vdd sky130_fd_pr__pfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xl3n lp sb vb vss sky130_fd_pr__nfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xl3p lp sbb vb vdd sky130_fd_pr__pfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* ---- right plate (rp) switches: W=0.5, Ron ~2 kOhm (Cs settles in < 1 ns); small, because
* their channel charge lands partly on X (an error of ~q/Cs referred to the bank). The
* vcm and X gates are the same size, so the charge the vcm gate leaves on rp when it opens
* and the charge the X gate takes and gives back roughly cancel (both sides sit near vcm).
* ad=as=0.145, pd=ps=1.58.
Xr1n rp p1 vcm vss sky130_fd_pr__nfet_01v8 W=0.5 L=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
Xr1p rp p1b vcm vdd sky130_fd_pr__pfet_01v8 W=0.5 L=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
Xr2n rp sa x vss sky130_fd_pr__nfet_01v8 W=0.5 L=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
Xr2p rp sab x vdd sky130_fd_pr__pfet_01v8 W=0.5 L=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
Xr3n rp sb x vss sky130_fd_pr__nfet_01v8 W=0.5 L=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
Xr3p rp sbb x vdd sky130_fd_pr__pfet_01v8 W=0.5 L=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58

* ---- Cs: 7 x 7 um MIM = 2 fF/um^2 * 7.15^2 ~ 0.102 pF (dw 0.15 um), top plate (the quieter
* metal4 side) on rp, bottom plate with its substrate parasitic on the driven lp. Small so
* the integrator's load (Cint in series with X's side) stays ~0.1-0.2 pF and X settles
* fast; even so an 8 ns sample moves only ~77 % of the charge (integ_dc at tt: k_meas
* 0.157 against k_design 0.204; a 38 ns sample gave 0.199, ran).
XCs rp lp sky130_fd_pr__cap_mim_m3_1 W=7 L=7 m=1
* ---- Cint: 14 x 14 um ~ 0.400 pF, so Cs/Cint = 0.255 and k ~ 0.20 with the follower
* (budget 0.15-0.3); top plate on X, from X to the OTA output o1.
XCi x o1 sky130_fd_pr__cap_mim_m3_1 W=14 L=14 m=1
* ---- X ballast: 10 x 10 um MIM (~0.21 pF) from X to vss. Without it the feedback factor
* with Cs off X is ~1, the load on o1 only ~30 fF, and the loop crossed over at 65 MHz
* with -14 deg (ran); with it, beta stays ~0.56-0.65 (estimated) in every switch state.
* X is a virtual
* ground, so this capacitor moves no signal charge.
XCx x vss sky130_fd_pr__cap_mim_m3_1 W=10 L=10 m=1
* ---- compensation: 10 x 10 um MIM (~0.2 pF) from o1 to vss, with Cint in series with X's
* side, holds the crossover at 4-6.6 MHz (pm, make test), below the mirror pole at da: with 35 fF the margin
* was 51 deg at fast, with 0.1 pF 54.9 deg, with 0.2 pF 59.8 deg (pm at fast, ran).
XCc o1 vss sky130_fd_pr__cap_mim_m3_1 W=10 L=10 m=1
* ---- preset: W=0.5 TG from X to vt while run is low (Ron ~2 kOhm, small beside the
* follower's 1/gm); ad=as=0.145, pd=ps=1.58.
Xpsn x runb vt vss sky130_fd_pr__nfet_01v8 W=0.5 L=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
Xpsp x run vt vdd sky130_fd_pr__pfet_01v8 W=0.5 L=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58

* ---- vcm: the OTA's reference is a tap of the timing resistor at 0.818*vr (kudtick_timing), so
* the preset threshold (vt = vcm + offset, ~0.821*vr) and the locked one (vt/vr 0.825 / 0.810 /
* 0.838 at tt / slow / fast, osc runs of 2026-12-25) move with the timing current at once: the loop is left to trim only the
* comparators' delay and offsets, a few mV, not to chase vr. With vcm made apart from R (one
* vbp unit into 270 kOhm and 1 pF) the threshold lagged the sources' slow settling and the
* frequency followed it (design notes, FC-2). The tap's source resistance is ~3.4 kOhm; the
* 22 x 22 um MIM (~1 pF) holds it against the charge rp brings back after each sample and the
* steering kicks that vr carries (3.4 ns).
XCcm vcm vss sky130_fd_pr__cap_mim_m3_1 W=22 L=22 m=1

* ---- OTA tail: 3*I0 from three vbp units, 1.5*I0 a side: gm ~ 1.5 uA/(n*Ut) ~ 40 uS sets
* the crossover gm*beta/C_load: 4-6.6 MHz with the 0.2 pF on o1 (pm, make test), so X settles
* within the half-period that follows each chopper swap.
* three drawn units: mult=3 as for the folding sinks below
Xtl tl vbp vdd vdd sky130_fd_pr__pfet_01v8 W=4 L=2 nf=1 m=3 mult=3 ad=1.16 as=1.16 pd=8.58 ps=8.58
* ---- input pair: W=20 L=0.5 (10 um^2 a side: the offset is chopped, but a small one keeps
* the duty-cycle skew and vt's step at each chop small), bulk on the tail to drop the body effect. W=6 L=1 with bulk on vdd left the tail
* 0.19 V at ss/-20 C/1.62 V (vcm = 0.25 V there); this keeps vcm_margin_mv > 100 there.
* Deep weak inversion: gm/I near its maximum. ad=as=0.29*20=5.8, pd=ps=2*(20+0.29)=40.58.
Xpa fa gpa tl tl sky130_fd_pr__pfet_01v8 W=20 L=0.5 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
Xpb fb gpb tl tl sky130_fd_pr__pfet_01v8 W=20 L=0.5 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
* ---- chopper, gate side: ch=1 puts vcm on Xpa and X on Xpb, ch=0 the other way round.
* nfets alone: both sides sit at 0.25-0.3 V, where a pfet would not conduct. W=1: ~1.5 kOhm
* into the ~60 fF pair gate settles in 0.1 ns; the gate and X are within the offset of each
* other when they meet, so little charge moves at the swap.
Xg1 gpa ch vcm vss sky130_fd_pr__nfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xg2 gpa chb x vss sky130_fd_pr__nfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xg3 gpb ch x vss sky130_fd_pr__nfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xg4 gpb chb vcm vss sky130_fd_pr__nfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
* ---- chopper, folding side: the folding node whose pair device has X on its gate always
* feeds the output column (csb -> o1), so the signal keeps its sign while the offsets of the
* pair and of the sinks flip. Chopping only the pair drains (sinks unchopped) left a 3-sigma
* err_pct of about 6 % over 16 mismatch samples (run osc at tt with mismatch); with the sinks
* inside the chopper the samples tried fell within 0.7 %. nfets W=2 at the folding nodes
* (~0.2 V): ~0.5 kOhm in series with the cascodes' sources, a few mV at 2 uA.
Xd1 fa ch csa vss sky130_fd_pr__nfet_01v8 W=2 L=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xd2 fa chb csb vss sky130_fd_pr__nfet_01v8 W=2 L=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xd3 fb ch csb vss sky130_fd_pr__nfet_01v8 W=2 L=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xd4 fb chb csa vss sky130_fd_pr__nfet_01v8 W=2 L=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
* ---- folding sinks: 2*I0 each (1.5*I0 from the pair + 0.5*I0 for the cascode branch),
* two vbn units; W=2 L=2 as the contract's unit. ad=as=0.58, pd=ps=4.58 per unit.
* m=2 copies are two drawn units: mult=2 gives their one mismatch draw the spread of two
* independent units (the kit's sigma goes as 1/sqrt(l*w*mult)), as the timing sources and the
* banks are modelled; m alone gave the pair one unit's spread, sqrt(2) too large.
Xsa fa vbn vss vss sky130_fd_pr__nfet_01v8 W=2 L=2 nf=1 m=2 mult=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xsb fb vbn vss vss sky130_fd_pr__nfet_01v8 W=2 L=2 nf=1 m=2 mult=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
* ---- NMOS cascodes: the contract's W=2 L=1 on vbnc; they carry 0.5*I0 (a quarter of the
* sink current), so their sources sit higher and give the sinks more |Vds|, not less.
Xca da vbnc csa vss sky130_fd_pr__nfet_01v8 W=2 L=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xcb o1 vbnc csb vss sky130_fd_pr__nfet_01v8 W=2 L=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
* ---- PMOS mirror: W=4 L=4 with gates on da (low-voltage cascode mirror) at 0.5*I0. It is
* the one part of the OTA left outside the chopper, so its area (16 um^2, sigma(Vt) ~1.5 mV,
* about 0.7 mV at the input through its gm against the pair's) keeps its offset small; L=4
* also gives output resistance (with L=1 and an L=0.25 pair the gain was 70.4 dB at slow, ran).
* Chopping it as well (its devices swapping columns) moved err_pct by +0.8 % at tt (ran): the
* swap's transient at da had not settled by the next sample. Its pole at da (about 180 fF
* against 15 uS, near 13 MHz) is why Cc below is large.
* Cascodes W=4 L=1 on vbpc as the contract gives; at half their unit's current they leave the
* mirror more than its 0.2 V.
* Mirror and cascodes ad=as=1.16, pd=ps=8.58.
Xta ta da vdd vdd sky130_fd_pr__pfet_01v8 W=4 L=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
Xtb tb da vdd vdd sky130_fd_pr__pfet_01v8 W=4 L=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
Xqa da vbpc ta vdd sky130_fd_pr__pfet_01v8 W=4 L=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
Xqb o1 vbpc tb vdd sky130_fd_pr__pfet_01v8 W=4 L=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
* ---- source follower o1 -> vt: W=4 L=0.5 at I0 in weak inversion for the smallest
* |Vgs| (o1 = vt + Vgs must stay inside the OTA's range for vt = 0.45 V at ss/-20 C/
* 1.62 V); one vbn unit as its sink. ad=as=1.16, pd=ps=8.58; unit ad=as=0.58, pd=ps=4.58.
Xsf vdd o1 vt vss sky130_fd_pr__nfet_01v8 W=4 L=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
Xsfs vt vbn vss vss sky130_fd_pr__nfet_01v8 W=2 L=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
* ---- vt hold: 5 x 5 um MIM (~52 fF) takes the comparators' kickback; with the follower's
* 1/gm_f ~ 40 kOhm it settles in ~2 ns.
XCv vt vss sky130_fd_pr__cap_mim_m3_1 W=5 L=5 m=1

.ends kudtick_integ
