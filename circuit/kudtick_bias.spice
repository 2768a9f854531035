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
*   bias_ok  CMOS output, high after a delay counted by a current from vbp, started when I0 passes
*            about 57 % of its value (blk_bias t_ok_ns: 1.27 / 1.69 / 0.91 us after en at tt / slow /
*            fast, .ci/run at 933feb9, with vr then within 0.005 % of its final value; vr within
*            0.05 % at 0.95 / 1.09 / 0.83 us); low at once when I0 falls below that, and while en is low
*
* Budget: I0 = 1 uA +-20 % at tt (PTAT: about 0.85 uA at -20 C, 1.1-1.2 uA at 85 C); vr in
* 0.25 .. 0.45 V at every corner; <= 5 uA from vdd at tt, start-up and bias_ok included; I0 up within
* 1 us after en, static start-up (1 ms supply ramp and a dip to 1.0 V included); vr within 0.05 %
* as early after en as the core's loop allows (design notes 69).
* Branch currents at tt (sim): core 3*I0 (P2 two units), vbn and vbnc together I0, vbp I0/2, vbpc I0,
* bias_ok comparator about 0.1 uA, start-up 0.03 uA: 5.53 uA in all at tt (blk_bias; over the 5 uA
* budget, as the 5.60 uA before); the delay draws nothing once its capacitor is full. Power-down (en low, bias block alone, operating point): 0.16 nA at
* ff/85 C (N2S keeps N2's 16 copies off vbps; 0.46 nA with 8 copies and no switch before).

.subckt kudtick_bias vdd vss en vbp vbn vbpc vbnc bias_ok vbps

* ---- enable inverter (enb high = off); minimum logic, switches only DC nodes
XIEP enb en vdd vdd sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XIEN enb en vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* ---- core: PMOS 1:1 mirror of contract units, so vbps is the unit's own gate voltage
* W=4 L=2 is the contract's unit; P2 is the diode that defines vbps, the timing sources' line.
* P2 is two units at 2*I0 (N2 16 copies, Rb at twice the width): vbps carries the 32 source units
* (about 1.5 pF) inside the core's loop, and twice the diode's gm halves the settling tail after
* enable (tau about 0.1 us against 0.2 us with one unit; design notes 65, 69). P1 stays one unit.
* Besides the sources only P1, P2, P3 and MS load vbps: the bias_ok devices sit on vbp.
XP1 vg vbps vdd vdd sky130_fd_pr__pfet_01v8 W=4 L=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
XP2 vbps vbps vdd vdd sky130_fd_pr__pfet_01v8 W=4 L=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 m=2
* N1 : N2 = 1 : K, K = 8. W/L = 10 at 1 uA is about 0.2 of the specific current: weak inversion,
* so I0*Rb = n*kT/q*ln(8) (sim: I0*Rb = 70 mV at tt, n = 1.3). L = 1, not longer: the vg node
* carries about 19 such gates (about 1.6 pF of oxide) and must charge within the start budget.
* N2 is 16 copies of N1 at 2*I0, so K is a device count. N2S (on while en is high, a few mV at 2*I0)
* keeps N2 off vbps in power-down: 16 copies under vbps = vdd leaked 0.52 nA at ff/85 C.
XN1 vg vg vss vss sky130_fd_pr__nfet_01v8 W=10 L=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
XN2 n2d vg vs vss sky130_fd_pr__nfet_01v8 W=10 L=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 m=16
XN2S vbps en n2d vss sky130_fd_pr__nfet_01v8 W=2 L=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
* Rb carries 2*I0: 153.5 um / 1.41 um of 325 Ohm/sq plus heads, about 35.6 kOhm, sets
* 2*I0 = 70 mV / Rb, I0 = 0.99 uA and so vr = 16*I0*21.4 kOhm = 0.330 V at tt (blk_bias)
XRB vs vss vss sky130_fd_pr__res_high_po W=1.41 L=153.5

* ---- vbn and vbnc from one branch: one PMOS unit (I0) feeds vbnc, then R6 down to vbn, the
* contract's NMOS unit W=2 L=2 as a diode. vbnc = vbn + I0*R6, and I0*R6 is PTAT like I0*Rb, the
* way the cascoded unit's Vds needs it (sim, blk_bias: vbnc 0.94 / 0.92 / 0.98 V and NMOS unit Vds
* under its cascode 0.27 / 0.22 / 0.33 V, tt / slow / fast; 0.94 / 0.93 / 0.97 V and 0.27 / 0.23 /
* 0.32 V from the separate 0.21 uA branch before). This saves that branch. vbn keeps its full-I0 diode: at I0/2 (two units
* in series) vbn sat 1.7 mV high at tt and the locked frequency moved -0.08 point (osc at tt).
* N6 (off when running: 0.3 V across its Vgs against about 0.7 V of Vt with body effect) carries
* the start-up's large current past R6, which alone held vbn back while vbps overshoots.
XP3 vbnc vbps vdd vdd sky130_fd_pr__pfet_01v8 W=4 L=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
XR6 vbnc vbn vss sky130_fd_pr__res_high_po W=0.35 L=306
XN6 vbnc vbnc vbn vss sky130_fd_pr__nfet_01v8 W=0.42 L=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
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
* Cost: I0/2: the diode is two units in series fed by a half copy of N1 (W=5.1, sized so a unit
* on vbp carries the core's I0 at tt: 0.989 against 0.987 uA before; 4.5 % low at slow and
* 4.5 % high at fast, where the series pair and the single unit part; blk_bias i0_ua).
XN7 vbp vg vss vss sky130_fd_pr__nfet_01v8 W=5.1 L=1 ad=1.48 as=1.48 pd=10.78 ps=10.78
XP7A p7 vbp vdd vdd sky130_fd_pr__pfet_01v8 W=4 L=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
XP7B vbp vbp p7 vdd sky130_fd_pr__pfet_01v8 W=4 L=2 ad=1.16 as=1.16 pd=8.58 ps=8.58

* ---- vbpc: a contract NMOS unit (N5 at vbn) sinks I0 through a PMOS diode pair of W/L = 0.42/3.6,
* which runs at about 34 times the current density of the W=4 L=1 cascode, so its Vsg is larger by
* the unit's |Vds| (sim, blk_bias: vbpc 0.40 V and unit |Vds| 0.29 V at tt, 0.23 V and 0.22 V at
* slow, 0.57 V and 0.36 V at fast, 0.23 V and 0.35 V at ff/85 C/1.62 V). A full I0 here, not less:
* vbpc drives the timing sources' cascode gates (0.5-1 pF), and this branch pulls them from vdd to
* their level within the start budget. Two L=1.8 in series: same L bin as each other, one layout cell.
XP5A p5 vbpc vdd vdd sky130_fd_pr__pfet_01v8 W=0.42 L=1.8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XP5B vbpc vbpc p5 vdd sky130_fd_pr__pfet_01v8 W=0.42 L=1.8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XN5 vbpc vbn vss vss sky130_fd_pr__nfet_01v8 W=2 L=2 ad=0.58 as=0.58 pd=4.58 ps=4.58

* ---- start-up: static. sn is pulled up through MEN (on while en is high) and MW1/MW2 (gates on vbn)
* and pulled down by MNC, an N1-sized copy of the core current (capacity I0). At zero current vbn
* is at vss, so MW1/MW2 are fully on, sn rises, MS pulls vbps down and the mirror
* injects current into vg until MNC pulls sn back to vss. Running, vbn (0.6-0.68 V) leaves MW1/MW2
* at |Vgs| near |Vtp|: sim 2 nA (ss/-20 C), 33 nA (tt), 0.13 uA (ff/85 C), while MNC holds sn at
* a few mV and MS off. L=15 twice: weak enough when running, and ss has no model for W=0.42 L=20.
* MS at L=1 (L=2 and 4 settled vr later, as did a kick into vg or a stronger P1 while sn is high:
* each stops MS sooner and leaves vbps to creep down). MSO parks sn while en is low.
* XSKC, a 5 x 5 um MIM from en, lifts sn to about 1.1 V at en's edge, so MS starts at once
* instead of 0.1 us later when MW1/MW2 have charged sn. MSP and MSC pull vbp and vbpc down
* while sn is high: vbpc (the sources' cascodes, 0.75 pF) came down only after vbn, through N5,
* and vr waited for it (sim, bench bias: I0 at 90 % 0.12 / 0.17 / 0.09 us after en, tt / slow /
* fast; 0.33 / 0.60 / 0.20 us before). MSC overshoots vbpc low, which costs nothing: the units keep their Vds.
* MEN at L=0.25, not 0.15: off in power-down, it let 1.4 nA through the start-up chain at ff/85 C
* (0.03 nA at L=0.25); in series with two L=15 devices its own length costs nothing
XMEN w1 enb vdd vdd sky130_fd_pr__pfet_01v8 W=0.42 L=0.25 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMW1 w2 vbn w1 vdd sky130_fd_pr__pfet_01v8 W=0.42 L=15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMW2 sn vbn w2 vdd sky130_fd_pr__pfet_01v8 W=0.42 L=15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMNC sn vg vss vss sky130_fd_pr__nfet_01v8 W=10 L=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
XMS vbps sn vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMSO sn enb vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* MSP at L=2: at L=4 vbp came down late on benches without the timing sources on vbps (short
* sn pulse): bias_ok at 2.5 us at slow in blk_clkgen, whose timeline then lost its slow figures
XMSP vbp sn vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMSC vbpc sn vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XSKC en sn sky130_fd_pr__cap_mim_m3_1 W=5 L=5 m=1

* ---- power-down clamps (en low): minimum switches, they only hold DC nodes at a rail
XPD1 vbps en vdd vdd sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XPD3 vbp en vdd vdd sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XPD2 vbpc en vdd vdd sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XND1 vbn enb vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XND2 vbnc enb vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XND3 vg enb vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* ---- bias_ok: current comparator. Pull-up: a W=2 L=8 pfet on vbp, about I0/10. Pull-down: a half
* N1 copy (W=5, about I0/2) from vg degenerated by Rd. At low current Rd drops nothing and the
* copy wins: okn low. Its current falls as exp(-I*Rd/(n*kT/q)), so above a threshold set by the
* ratio Rd/Rb (same material, so no resistor corner) the pull-up wins: okn high. Rd = 500 um at
* W=0.35: okn at 0.9 V at 0.57*I0 (scratch DC sweep at tt, both gates from diodes fed k*I0). The
* branch draws about 0.1 uA (0.43 uA with two units and an N1 copy before). All on vbp, so
* nothing of it loads vbps.
XPOK okn vbp vdd vdd sky130_fd_pr__pfet_01v8 W=2 L=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
XNOK okn vg sd vss sky130_fd_pr__nfet_01v8 W=5 L=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
XRD sd vss vss sky130_fd_pr__res_high_po W=0.35 L=500
XNOO okn enb vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* one minimum inverter restores the slow okn edge to a logic level (okb low = current up)
XI1P okb okn vdd vdd sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XI1N okb okn vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* ---- settling delay: bias_ok rises when okd, a 20 x 20 um MIM (about 0.8 pF), charged through
* DP2, a W=0.42 L=2 pfet on vbp, from okb's fall, reaches I3's threshold; okb high empties it at
* once. The current follows vbp, which MSP pulls low during the start-up, so part of the charge
* comes in the overshoot: bias_ok 1.27 / 1.69 / 0.91 us after en with vr within 0.005 % (tt /
* slow / fast, blk_bias t_ok_ns). With 15 x 15 um it rose at 0.60 / 0.89 / 0.42 us, vr still
* +2.3 / +0.5 / +6.7 % off, and the whole circuit's loop started from the overshoot (+10 % at
* tt, -16 % at fast at the first phi edge; design notes note 71); with the fixed delay before,
* 0.93 / 1.63 / 0.61 us and +5.3 / +0.6 / +16.6 %. A cap on the current (an L=15 pfet in series)
* made the delay a fixed one again (2.0 us at slow).
* DP1 (gate okb) is off in power-down and DP2 too (vbp at vdd).
XDP1 dp1 okb vdd vdd sky130_fd_pr__pfet_01v8 W=0.42 L=0.25 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XDP2 okd vbp dp1 vdd sky130_fd_pr__pfet_01v8 W=0.42 L=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XDR okd okb vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XDC okd vss sky130_fd_pr__cap_mim_m3_1 W=20 L=20 m=1
* okd ramps slowly through I3's threshold: L=4 keeps its crowbar current to about 1 uA. Tried: I3's
* pull-down through a unit on vbn (okdb then fell slowly and I2's crowbar drew 28 uA for 10 ns,
* a 0.06 % dip of vr at fast through the bench's 100 Ohm supply) and a pfet from okdb back to okd
* (it charged the MIM at 10-16 uA for 60 ns: -0.07 %). With I3 at L=4 and I2 at L=1 vr
* moved by 0.01-0.02 % at bias_ok's rise and was back within 0.003 % 0.3 us later (tt, slow,
* fast, with a 16 x 16 um MIM, where bias_ok rose after vr had settled).
XI3P okdb okd vdd vdd sky130_fd_pr__pfet_01v8 W=0.42 L=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XI3N okdb okd vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* I2P is off in power-down (bias_ok low): W=1 L=1 leaks less than W=0.84 L=0.15 (37 nA at ff/85 C);
* L=1 on both keeps I2's crowbar small while okdb falls
XI2P bias_ok okdb vdd vdd sky130_fd_pr__pfet_01v8 W=1 L=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XI2N bias_ok okdb vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

.ends kudtick_bias
