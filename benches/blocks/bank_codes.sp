* bank_codes: effective bank capacitance of kudtick_timing at trim codes 0, 1 and 31 against code 12, from the ramp time of bank A between 10 % and 50 % of vr
* Four timing blocks, one per code, each with its own kudtick_bias (enabled by one edge at 100 ns
* through 1 kOhm each, loaded as on the chip: see blk_bias), share the phi/phib/ra/rb drive of
* timing_ramp.sp 1 us earlier (A ramps from 1220 ns, 1.1 us after the enable edge: the four
* blocks ramp together, so a bias still settling by a few tenths of a mV moves no ratio;
* steps of at most 0.2 ns, the ramps' crossings interpolated). Without mismatch the
* four biases are the same, so the sources are equal. C(code)/C(12) is the ratio of ramp times
* between the same two levels, so it counts the off groups' residual (their switch junctions in
* series) and the ramp node's parasitics as the loop sees them. c12_pf: 16*I0 (the resistor's
* current from M2 over the same ramp) times that ramp time over the voltage step: the effective C
* at code 12.

* supply
vsup sup 0 {vdd}
rsup sup vdd 10

* enable edge
ven ens 0 pulse(0 {vdd} 100n 200p 200p 1 2)

* one timing block on its own bias block, with the other blocks' gates and the core's wires on the
* bias lines (as in blk_bias) and the next stages on the timing outputs
.subckt tim_on_bias vdd ens phi phib ra rb t0 t1 t2 t3 t4 vr va vb
ren ens en 1k
xbias vdd 0 en vbp vbn vbpc vbnc bias_ok vbps kudtick_bias
xgp vdd vbp vdd vdd sky130_fd_pr__pfet_01v8 W=4 L=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 m=16
xgn 0 vbn 0 0 sky130_fd_pr__nfet_01v8 W=2 L=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=14
xgpc vdd vbpc vdd vdd sky130_fd_pr__pfet_01v8 W=4 L=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 m=2
xgnc 0 vbnc 0 0 sky130_fd_pr__nfet_01v8 W=2 L=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=2
cwp vbp 0 20f
cwn vbn 0 20f
cwpc vbpc 0 20f
cwnc vbnc 0 20f
cwps vbps 0 8f
xt vdd 0 vbps vbpc phi phib ra rb t0 t1 t2 t3 t4 vr vcm va vb kudtick_timing
cla va 0 6f
clb vb 0 6f
clr vr 0 0.25p
xccm vcm 0 sky130_fd_pr__cap_mim_m3_1 W=22 L=22 m=1
.ends

* phi, phib, ra, rb from kit inverters (each input is the complement of its output)
vphin phin 0 pwl(0 {vdd} 1220n {vdd} 1220.1n 0 1300n 0 1300.1n {vdd})
vphbn phbn 0 pwl(0 0 1220n 0 1220.1n {vdd} 1300n {vdd} 1300.1n 0)
vran ran 0 pwl(0 0 1200n 0 1200.1n {vdd} 1315n {vdd} 1315.1n 0 1325n 0 1325.1n {vdd})
vrbn rbn 0 pwl(0 0 1157n 0 1157.1n {vdd} 1235n {vdd} 1235.1n 0 1280n 0 1280.1n {vdd})
xiphi phin 0 0 vdd vdd phi sky130_fd_sc_hd__inv_2
xiphb phbn 0 0 vdd vdd phib sky130_fd_sc_hd__inv_2
xira ran 0 0 vdd vdd ra sky130_fd_sc_hd__inv_1
xirb rbn 0 0 vdd vdd rb sky130_fd_sc_hd__inv_1

* code 0
rt0_0 t0_0 0 1k
rt1_0 t1_0 0 1k
rt2_0 t2_0 0 1k
rt3_0 t3_0 0 1k
rt4_0 t4_0 0 1k
x0 vdd ens phi phib ra rb t0_0 t1_0 t2_0 t3_0 t4_0 vr0 va0 vb0 tim_on_bias
* code 1
rt0_1 t0_1 vdd 1k
rt1_1 t1_1 0 1k
rt2_1 t2_1 0 1k
rt3_1 t3_1 0 1k
rt4_1 t4_1 0 1k
x1 vdd ens phi phib ra rb t0_1 t1_1 t2_1 t3_1 t4_1 vr1 va1 vb1 tim_on_bias
* code 12
rt0_12 t0_12 0 1k
rt1_12 t1_12 0 1k
rt2_12 t2_12 vdd 1k
rt3_12 t3_12 vdd 1k
rt4_12 t4_12 0 1k
x12 vdd ens phi phib ra rb t0_12 t1_12 t2_12 t3_12 t4_12 vr12 va12 vb12 tim_on_bias
* code 31
rt0_31 t0_31 vdd 1k
rt1_31 t1_31 vdd 1k
rt2_31 t2_31 vdd 1k
rt3_31 t3_31 vdd 1k
rt4_31 t4_31 vdd 1k
x31 vdd ens phi phib ra rb t0_31 t1_31 t2_31 t3_31 t4_31 vr31 va31 vb31 tim_on_bias

.control
set num_threads=1
save @r.x12.xt.xrb.rbody[i] v(vr12) v(va0) v(va1) v(va12) v(va31)
tran 20p 1300n 0 0.2n
* every measure starts at a value no run can give; one still there found nothing
set mlist = ( vrref a0 b0 a1 b1 a12 b12 a31 b31 )
foreach m $mlist
  let $m = -1e30
end
let ir = -1e30
meas tran vrref avg v(vr12) from=1150n to=1200n
let v10 = 0.1*vrref
let v50 = 0.5*vrref
meas tran a0 when v(va0)=$&v10 rise=1 td=1200n
meas tran b0 when v(va0)=$&v50 rise=1 td=1200n
meas tran a1 when v(va1)=$&v10 rise=1 td=1200n
meas tran b1 when v(va1)=$&v50 rise=1 td=1200n
meas tran a12 when v(va12)=$&v10 rise=1 td=1200n
meas tran b12 when v(va12)=$&v50 rise=1 td=1200n
meas tran a31 when v(va31)=$&v10 rise=1 td=1200n
meas tran b31 when v(va31)=$&v50 rise=1 td=1200n
foreach m $mlist
  if $m < -1e29
    echo "ERROR: measure $m found nothing"
    quit 1
  end
end
if b0 <= a0 or b1 <= a1 or b12 <= a12 or b31 <= a31
  echo "ERROR: a ramp did not cross its levels"
  quit 1
end
* 16*I0 while A ramps: M2 feeds R then, and equals M1 (no mismatch drawn)
meas tran ir avg @r.x12.xt.xrb.rbody[i] from=$&a12 to=$&b12
if ir < -1e29
  echo "ERROR: measure ir found nothing"
  quit 1
end
* the sources are equal (no mismatch drawn), so C is proportional to the ramp time between the levels
let r0 = (b0 - a0)/(b12 - a12)
let r1 = (b1 - a1)/(b12 - a12)
let r31 = (b31 - a31)/(b12 - a12)
let c12 = ir*(b12 - a12)/(v50 - v10)*1e12
echo "c12_pf = $&c12"
echo "c0_over_c12 = $&r0"
echo "c1_over_c12 = $&r1"
echo "c31_over_c12 = $&r31"
.endc
.end
