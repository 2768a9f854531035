* kudtick_bias: self-biased PTAT current reference for Kudtick (beta multiplier in weak inversion)
*
* Sets the unit current I0 = n*kT/q*ln(K)/Rb (K = 8, Rb = res_high_po) and hands it to every block as
* four gate voltages (the bias contract). The timing resistor R is res_high_po too, so the timing
* reference vr = 16*I0*R = 16*(R/Rb)*n*kT/q*ln(8) follows no resistor corner, only temperature (PTAT).
*
* Ports (in order):
*   vdd      supply, 1.62 .. 1.98 V
*   vss      ground
*   en       enable, CMOS level; low: every branch off (leakage only), outputs parked as below
*   vbp      gate of a pfet_01v8 W=4 L=2, source on vdd, |Vds| >= 0.25 V: carries I0
*            (about vdd-1.1 V at tt); made by its own diode fed from the core's vg, so the switching
*            blocks' kicks on it never reach the core or the timing sources; vdd while en is low
*   vbn      gate of an nfet_01v8 W=2 L=2, source on vss: carries I0 (about 0.64 V); vss while en low
*   vbpc     cascode gate for a pfet_01v8 W=4 L=1 under such a unit, keeps the unit's |Vds| >= 0.2 V
*            down to 1.62 V; vdd while en is low
*   vbnc     cascode gate for an nfet_01v8 W=2 L=1 on such a unit (unit Vds about 0.25 V); vss while en low
*   vbps     the timing sources' gate line: the core's own diode (P2), like vbp a W=4 L=2 unit carries
*            I0; only this block's devices and the 32 source units load it; vdd while en is low
*   bias_ok  CMOS output, high about 1 us after I0 first passes about 60 % of its nominal value (so the
*            start-up overshoot has died away); low at once when I0 falls below that, and while en is low
*
* Budget: I0 = 1 uA +-20 % at tt (PTAT: about 0.85 uA at -20 C, 1.1-1.2 uA at 85 C); vr in
* 0.25 .. 0.45 V at every corner; <= 5 uA from vdd at tt, start-up and bias_ok included; I0 up within
* 1 us after en, static start-up (1 ms supply ramp and a dip to 1.0 V included).
* Branch currents at tt (sim): core 2*I0, vbn I0, vbp I0, vbpc I0, vbnc 0.21 uA, bias_ok 0.43 uA, start-up
* 0.03 uA: 5.6 uA in all at tt (blk_bias; 7.9 uA at fast); the settling delay draws nothing once
* bias_ok is up. Power-down (en low, bias block alone, operating point): 0.05 nA at tt, 0.46 nA at
* ff/85 C, of which 0.26 nA is N2 off under vbps = vdd (37 nA at ff/85 C before I2P was lengthened).

.subckt kudtick_bias vdd vss en vbp vbn vbpc vbnc bias_ok vbps

* ---- enable inverter (enb high = off); minimum logic, switches only DC nodes
XIEP enb en vdd vdd sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XIEN enb en vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* ---- core: PMOS 1:1 mirror of contract units, so vbps is the unit's own gate voltage
* W=4 L=2 is the contract's unit; P2 is the diode that defines vbps, the timing sources' line
XP1 vg vbps vdd vdd sky130_fd_pr__pfet_01v8 W=4 L=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
XP2 vbps vbps vdd vdd sky130_fd_pr__pfet_01v8 W=4 L=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
* N1 : N2 = 1 : K, K = 8. W/L = 10 at 1 uA is about 0.2 of the specific current: weak inversion,
* so I0*Rb = n*kT/q*ln(8) (sim: I0*Rb = 70 mV at tt, n = 1.3). L = 1, not longer: the vg node
* carries 11 such gates (about 0.9 pF of oxide) and must charge within the 1 us start budget.
* N2 is 8 copies of N1, so K is a device count.
XN1 vg vg vss vss sky130_fd_pr__nfet_01v8 W=10 L=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
XN2 vbps vg vs vss sky130_fd_pr__nfet_01v8 W=10 L=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 m=8
* Rb: 150 um / 0.69 um of 325 Ohm/sq plus heads, about 71 kOhm, sets I0 = 70 mV / Rb = 0.97 uA and
* so vr = 16*I0*21.4 kOhm = 0.33 V at tt
XRB vs vss vss sky130_fd_pr__res_high_po W=0.69 L=150

* ---- vbn: one PMOS unit into the contract's NMOS unit W=2 L=2 as a diode
XP3 vbn vbps vdd vdd sky130_fd_pr__pfet_01v8 W=4 L=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
XN3 vbn vbn vss vss sky130_fd_pr__nfet_01v8 W=2 L=2 ad=0.58 as=0.58 pd=4.58 ps=4.58

* ---- vbp, the switching blocks' line, apart from vbps, the timing sources' line. A shared line
* carries the kicks of every switching block (starved delay stages, comparator and OTA tails: 5 mV
* after each edge, whole circuit at tt), which move a weak-inversion source by ~15 % within a
* half-period; the ramp integrates that while the sample sees one instant, so it does not cancel.
* A low pass between the line and the sources (300 kOhm twice into their 1.4 pF) stopped the kicks
* but made the source current settle with tau ~0.6 us after enable and after a supply step, which
* the frequency followed (design notes, FC-2). So the sources sit on the core's own diode (vbps),
* which no switching block touches and which settles with the core, and the other blocks get vbp
* from a copy of N1 (gate on vg) into a diode unit. The sources on a copy's diode instead (tried)
* followed the copy's channel-length modulation as well as the core's: +2.4 % of current for
* +100 mV of supply at tt, against +0.9 % on the core's diode (bias alone, DC, scratch deck).
* Cost: I0.
XN7 vbp vg vss vss sky130_fd_pr__nfet_01v8 W=10 L=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
XP7 vbp vbp vdd vdd sky130_fd_pr__pfet_01v8 W=4 L=2 ad=1.16 as=1.16 pd=8.58 ps=8.58

* ---- vbpc: a contract NMOS unit (N5 at vbn) sinks I0 through a PMOS diode pair of W/L = 0.42/3.6,
* which runs at about 34 times the current density of the W=4 L=1 cascode, so its Vsg is larger by
* the unit's |Vds| (sim, blk_bias: vbpc 0.40 V and unit |Vds| 0.29 V at tt, 0.23 V and 0.22 V at
* slow, 0.57 V and 0.36 V at fast, 0.23 V and 0.35 V at ff/85 C/1.62 V). A full I0 here, not less:
* vbpc drives the timing sources' cascode gates (0.5-1 pF), and this branch pulls them from vdd to
* their level within the start budget. Two L=1.8 in series: same L bin as each other, one layout cell.
XP5A p5 vbpc vdd vdd sky130_fd_pr__pfet_01v8 W=0.42 L=1.8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XP5B vbpc vbpc p5 vdd sky130_fd_pr__pfet_01v8 W=0.42 L=1.8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XN5 vbpc vbn vss vss sky130_fd_pr__nfet_01v8 W=2 L=2 ad=0.58 as=0.58 pd=4.58 ps=4.58

* ---- vbnc: P6 (a unit at L=8: about I0/5, sim 0.21 uA at tt) into a long NMOS diode pair
* (W/L = 0.42/32), about 30 times the density of the W=2 L=1 cascode at I0, so vbnc sits above the
* cascode's Vgs by the unit's Vds (sim, blk_bias: 0.27 V tt, 0.23 V slow, 0.32 V fast). vbnc loads
* only small cascodes, so a fifth of I0 is enough.
XP6 vbnc vbps vdd vdd sky130_fd_pr__pfet_01v8 W=4 L=8 ad=1.16 as=1.16 pd=8.58 ps=8.58
XN6A vbnc vbnc n6 vss sky130_fd_pr__nfet_01v8 W=0.42 L=16 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XN6B n6 vbnc vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=16 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* ---- start-up: static. sn is pulled up through MEN (on while en is high) and MW1/MW2 (gates on vbn)
* and pulled down by MNC, an N1-sized copy of the core current (capacity I0). At zero current vbn
* is at vss, so MW1/MW2 are fully on, sn rises, MS pulls vbps down and the mirror
* injects current into vg until MNC pulls sn back to vss. Running, vbn (0.6-0.68 V) leaves MW1/MW2
* at |Vgs| near |Vtp|: sim 2 nA (ss/-20 C), 33 nA (tt), 0.13 uA (ff/85 C), while MNC holds sn at
* a few mV and MS off. L=15 twice: weak enough when running, and ss has no model for W=0.42 L=20.
* MS at L=1 (sim, bench bias: I0 at 90 % 0.29 us after en at tt, 0.54 us at slow, 0.16 us at
* fast). MSO parks sn while en is low.
* MEN at L=0.25, not 0.15: off in power-down, it let 1.4 nA through the start-up chain at ff/85 C
* (0.03 nA at L=0.25); in series with two L=15 devices its own length costs nothing
XMEN w1 enb vdd vdd sky130_fd_pr__pfet_01v8 W=0.42 L=0.25 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMW1 w2 vbn w1 vdd sky130_fd_pr__pfet_01v8 W=0.42 L=15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMW2 sn vbn w2 vdd sky130_fd_pr__pfet_01v8 W=0.42 L=15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMNC sn vg vss vss sky130_fd_pr__nfet_01v8 W=10 L=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
XMS vbps sn vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMSO sn enb vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* ---- power-down clamps (en low): minimum switches, they only hold DC nodes at a rail
XPD1 vbps en vdd vdd sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XPD3 vbp en vdd vdd sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XPD2 vbpc en vdd vdd sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XND1 vbn enb vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XND2 vbnc enb vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XND3 vg enb vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* ---- bias_ok: current comparator. Pull-up: two units in series, about I0/2. Pull-down: an
* N1-sized copy from vg degenerated by Rd. At low current Rd drops nothing and the copy (about I0)
* wins: okn low. Its current falls as exp(-I*Rd/(n*kT/q)), so above a threshold set by the ratio
* Rd/Rb (same material, so no resistor corner) the pull-up wins: okn high. Rd = 170 um
* (1.13*Rb) puts the threshold near 0.6*I0 (sim at tt: okn 0.6 V at 0.59*I0, 1.47 V at 0.74*I0).
XPOKA pk vbps vdd vdd sky130_fd_pr__pfet_01v8 W=4 L=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
XPOKB okn vbps pk vdd sky130_fd_pr__pfet_01v8 W=4 L=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
XNOK okn vg sd vss sky130_fd_pr__nfet_01v8 W=10 L=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
XRD sd vss vss sky130_fd_pr__res_high_po W=0.69 L=170
XNOO okn enb vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* one minimum inverter restores the slow okn edge to a logic level (okb low = current up)
XI1P okb okn vdd vdd sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XI1N okb okn vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* ---- settling delay: bias_ok rises about 1 us after the current first passes 0.6*I0, and falls at
* once with it. The start-up overshoots (the unit current peaks at 10-15 times I0 about 0.2 us
* after en, then settles with tau ~0.2 us); a loop released into that starts its integrator from
* a threshold that the overshoot has pulled far off and bursts at up to 80 MHz (whole circuit at
* tt, design notes). Released ~1 us later, the current is within ~1 % and the preset threshold
* (0.815*vr) within a few mV of lock. The delay must not follow the overshooting bias, so it is a
* fixed current: two W=0.42 L=15 pfets in series with their gates on okb (on only once okb is
* low, so nothing flows in power-down), ~0.2-0.3 uA, into a 13 x 13 um MIM (~0.35 pF): about
* 0.35 pF * 0.9 V / 0.25 uA ~ 1.2 us to the inverter's threshold. okb high empties it at once.
XDP1 dp1 okb vdd vdd sky130_fd_pr__pfet_01v8 W=0.42 L=15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XDP2 okd okb dp1 vdd sky130_fd_pr__pfet_01v8 W=0.42 L=15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XDR okd okb vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XDC okd vss sky130_fd_pr__cap_mim_m3_1 W=13 L=13 m=1
* okd ramps slowly through the first inverter's threshold: L=1 devices limit its crowbar current
* (a few uA for ~0.1 us, once per enable); a minimum inverter then drives bias_ok
XI3P okdb okd vdd vdd sky130_fd_pr__pfet_01v8 W=0.42 L=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XI3N okdb okd vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* I2P is off in power-down (bias_ok low): W=1 L=0.25, 0.002 nA at ff/85 C (W=0.84 L=0.15: 37 nA,
* nearly all of this block's power-down current); it raises bias_ok once per enable, after the delay
* (blk_bias t_ok_ns 3-7 ns later than at W=0.84 L=0.15, of 0.6-1.6 us)
XI2P bias_ok okdb vdd vdd sky130_fd_pr__pfet_01v8 W=1 L=0.25 ad=0.29 as=0.29 pd=2.58 ps=2.58
XI2N bias_ok okdb vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

.ends kudtick_bias
