kudtick_comp bench: delay from a 5.3 mV/ns ramp crossing vt = 0.15/0.30/0.45 V, supply current, input capacitance, recovery from in = 1.5 V
* Run: signoff sim signoff/blocks.toml blk_comp --corner tt   (slow, fast)
* Bias: kudtick_bias enabled at 100 ns (200 ps edge through 1 kOhm), its vbp on the comparators;
* the bias lines also carry the other blocks' gates and the core's wires (vbp: 9 clock generator +
* 3 integrator units beside the four comparators here, two more than on the chip; vbn 14 units,
* vbps the timing sources' 32 units, vbpc their 32 cascodes and the integrator's 2, vbnc 2).
* run rises at 1.5 us through 100 Ohm (comparators parked before); the ramp starts at 2.02 us.
* Three comparators (vt = 0.15, 0.30, 0.45 V through 1 kOhm) watch one ramp: in rises at
* 5.3 mV/ns from 0 to 1.5 V, stays there, drops back to 0 in 1 ns (a bank reset) and ramps
* again, so the second crossing shows the recovery from in far above vt.
* A fourth comparator, held static, gives the gate capacitance on in from a 1 MHz AC run.

* supply through 50 Ohm with bench-side decoupling
Vsup vsup 0 {vdd}
Rsup vsup vdd 50
Cdec vdd 0 100p

* bias: the project's bias block. Vend and Vrund add to the edges for the AC part (en and run
* held high at its operating point).
Ven ens 0 PULSE(0 {vdd} 100n 200p 200p 1 2)
Vend ens2 ens 0
Ren ens2 en 1k
Xbias vdd 0 en vbp vbn vbpc vbnc bias_ok vbps kudtick_bias
Xok bias_ok 0 0 vdd vdd okb sky130_fd_sc_hd__inv_1
Xgp vdd vbp vdd vdd sky130_fd_pr__pfet_01v8 W=4 L=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 m=12
Xgps vdd vbps vdd vdd sky130_fd_pr__pfet_01v8 W=4 L=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 m=32
Xgn 0 vbn 0 0 sky130_fd_pr__nfet_01v8 W=2 L=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=14
Xgpc vdd vbpc vdd vdd sky130_fd_pr__pfet_01v8 W=4 L=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 m=34
Xgnc 0 vbnc 0 0 sky130_fd_pr__nfet_01v8 W=2 L=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=2
Cwp vbp 0 20f
Cwn vbn 0 20f
Cwpc vbpc 0 20f
Cwnc vbnc 0 20f
Cwps vbps 0 8f
* run: low (comparators parked) until 1.5 us, then high, through 100 Ohm
Vrun runs 0 PWL(0 0 1500n 0 1500.1n {vdd})
Vrund runs2 runs 0
Rrun runs2 run 100

* the ramp: a PWL source through 100 Ohm into the comparators' inputs, with 3 pF of bank
* capacitance on the node so kickback lands where it would in the loop
* 5.3 mV/ns: 0 -> 1.5 V takes 283 ns; in falls to 0 at 2350 ns and ramps again from 2370 ns
Vramp rsrc 0 PWL(0 0 2020n 0 2303n 1.5 2350n 1.5 2351n 0 2370n 0 2653n 1.5)
Rramp rsrc in 100
Cbank in 0 3p

* thresholds from sources through 1 kOhm
Vt1 vts1 0 0.15
Rt1 vts1 vt1 1k
Vt2 vts2 0 0.30
Rt2 vts2 vt2 1k
Vt3 vts3 0 0.45
Rt3 vts3 vt3 1k

* each comparator's supply through a 0 V ammeter
Va1 vdd vd1 0
Va2 vdd vd2 0
Va3 vdd vd3 0
X1 vd1 0 vbp run in vt1 out1 kudtick_comp
X2 vd2 0 vbp run in vt2 out2 kudtick_comp
X3 vd3 0 vbp run in vt3 out3 kudtick_comp

* loads: one kit NAND2 input (the clock generator's latch) plus 5 fF of wire each
XL1 out1 vdd 0 0 vdd vdd y1 sky130_fd_sc_hd__nand2_1
XL2 out2 vdd 0 0 vdd vdd y2 sky130_fd_sc_hd__nand2_1
XL3 out3 vdd 0 0 vdd vdd y3 sky130_fd_sc_hd__nand2_1
Cw1 out1 0 5f
Cw2 out2 0 5f
Cw3 out3 0 5f

* static copy for the input capacitance: in at a DC level with a 1 V AC part, vt = 0.30 V
Vcin cin 0 dc 0.3 ac 1
X4 vdd 0 vbp run cin vt2 out4 kudtick_comp
XL4 out4 vdd 0 0 vdd vdd y4 sky130_fd_sc_hd__nand2_1
Cw4 out4 0 5f

.control
set num_threads=1
save vdd in vt1 vt2 vt3 out1 out2 out3 i(va1) i(va2) i(va3) i(vcin) x3.tail vbp
tran 0.05n 2700n
* every measure starts at a value no run can give; one still there found nothing
set mlist = ( vdda vbpt tx1 to1 tx2 to2 tx3 to3 tf1 tof1 tf3 tof3 tr1 tor1 tr3 tor3 ia1 ia2 ia3 ib1 ib3 vtail3 )
foreach m $mlist
  let $m = -1e30
end
* the logic threshold: half the supply as the block sees it
meas tran vdda avg v(vdd) from=2010n to=2019n
meas tran vbpt avg v(vbp) from=2010n to=2019n
let vh = vdda/2
* first ramp: in crosses each vt going up, out rises through vdd/2
meas tran tx1 when v(in)=v(vt1) rise=1 td=2000n
meas tran to1 when v(out1)=$&vh rise=1 td=2000n
meas tran tx2 when v(in)=v(vt2) rise=1 td=2000n
meas tran to2 when v(out2)=$&vh rise=1 td=2000n
meas tran tx3 when v(in)=v(vt3) rise=1 td=2000n
meas tran to3 when v(out3)=$&vh rise=1 td=2000n
* recovery: in drops from 1.5 V to 0 at 2350 ns; out must fall, then rise again on the
* second ramp with the same delay
meas tran tf1 when v(in)=v(vt1) fall=1 td=2000n
meas tran tof1 when v(out1)=$&vh fall=1 td=2000n
meas tran tf3 when v(in)=v(vt3) fall=1 td=2000n
meas tran tof3 when v(out3)=$&vh fall=1 td=2000n
meas tran tr1 when v(in)=v(vt1) rise=2 td=2000n
meas tran tor1 when v(out1)=$&vh rise=2 td=2000n
meas tran tr3 when v(in)=v(vt3) rise=2 td=2000n
meas tran tor3 when v(out3)=$&vh rise=2 td=2000n
* static supply current per comparator, in = 0 (before the ramp) and in = 1.5 V (held)
meas tran ia1 avg i(va1) from=2010n to=2019n
meas tran ia2 avg i(va2) from=2010n to=2019n
meas tran ia3 avg i(va3) from=2010n to=2019n
meas tran ib1 avg i(va1) from=2330n to=2349n
meas tran ib3 avg i(va3) from=2330n to=2349n
* common-mode room at vt = 0.45 V: the tail's |Vds| at the crossing, less the 0.25 V the
* bias contract asks of a vbp unit
meas tran vtail3 find v(x3.tail) at=$&tx3
foreach m $mlist
  if $m < -1e29
    echo "ERROR: measure $m found nothing"
    quit 1
  end
end
let cmroom = (vdda - vtail3 - 0.25)*1e3
let td1 = (to1 - tx1)*1e9
let td2 = (to2 - tx2)*1e9
let td3 = (to3 - tx3)*1e9
let tdr1 = (tor1 - tr1)*1e9
let tdr3 = (tor3 - tr3)*1e9
let tfall1 = (tof1 - tf1)*1e9
let tfall3 = (tof3 - tf3)*1e9
if td1 <= 0 | td2 <= 0 | td3 <= 0 | tdr1 <= 0 | tdr3 <= 0 | tfall1 <= 0 | tfall3 <= 0
  echo "ERROR: an output edge came before its input crossing"
  quit 1
end
let tdmax = max(max(td1, td2), max(td3, max(tdr1, tdr3)))
let idd1 = ia1*1e6
let idd2 = ia2*1e6
let idd3 = ia3*1e6
let iddh1 = ib1*1e6
let iddh3 = ib3*1e6
echo "cm_room_mv = $&cmroom"
echo "td_ns = $&td1"
echo "td_ns = $&td2"
echo "td_ns = $&td3"
echo "td_max_ns = $&tdmax"
echo "td_second_ramp_ns = $&tdr1"
echo "td_second_ramp_ns = $&tdr3"
echo "t_recover_ns = $&tfall1"
echo "t_recover_ns = $&tfall3"
echo "idd_ua = $&idd1"
echo "idd_ua = $&idd2"
echo "idd_ua = $&idd3"
echo "idd_in_high_ua = $&iddh1"
echo "idd_in_high_ua = $&iddh3"
* gate capacitance on in: 1 MHz AC with in below (0), at (0.30 V) and above (1.5 V) vt, en and
* run held high; the operating point must hold the bias the transient settled to
set vhs = "$&vdda"
let vsgt = vdda - vbpt
set vsgts = "$&vsgt"
alter vend dc = $vhs
alter vrund dc = $vhs
op
* compared as vdd - vbp, the units' |Vgs|: vdd itself moves with the bench's load current
* through the supply resistance
let dvsg = abs(v(vdd) - v(vbp) - $vsgts)*1e3
echo "op_vsg_diff_mv = $&dvsg"
if dvsg > 5
  echo "ERROR: the operating point found another bias state than the transient"
  quit 1
end
alter vcin dc = 0
ac lin 1 1meg 1meg
alter vcin dc = 0.3
ac lin 1 1meg 1meg
alter vcin dc = 1.5
ac lin 1 1meg 1meg
let c0 = abs(imag(ac1.vcin#branch))/(2*pi*1e6)*1e15
let c1 = abs(imag(ac2.vcin#branch))/(2*pi*1e6)*1e15
let c2 = abs(imag(ac3.vcin#branch))/(2*pi*1e6)*1e15
let cmax = max(c0, max(c1, c2))
if cmax <= 0
  echo "ERROR: no input current in the AC run"
  quit 1
end
echo "cin_ff = $&cmax"
.endc
.end
