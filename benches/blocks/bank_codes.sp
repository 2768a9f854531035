* bank_codes: effective bank capacitance of kudtick_timing at trim codes 0, 1 and 31 against code 12, from the ramp time of bank A between 10 % and 50 % of vr
* Four timing blocks, one per code, share the bias stand-in and the phi/phib/ra/rb drive of
* timing_ramp.sp (A ramps from 220 ns). C(code)/C(12) is the ratio of ramp times between the same
* two levels, so it counts the off groups' residual (their switch junctions in series) and the ramp
* node's parasitics as the loop sees them. c12_pf: 16*I0 (the resistor's current while M1 feeds it)
* times that ramp time over the voltage step: the effective C at code 12.

* supply
vsup sup 0 {vdd}
rsup sup vdd 10

* bias stand-in: a PTAT I0 (1 uA at 27 C) into a diode-connected contract unit gives vbp; a second
* I0 pulled through a diode pair like the bias block's gives vbpc
bi0 vbp 0 i={1u*(temper+273.15)/300.15}
xbu vbp vbp vdd vdd sky130_fd_pr__pfet_01v8 W=4 L=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xbc1 pc vbpc vdd vdd sky130_fd_pr__pfet_01v8 W=0.42 L=1.8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xbc2 vbpc vbpc pc vdd sky130_fd_pr__pfet_01v8 W=0.42 L=1.8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
bic vbpc 0 i={1u*(temper+273.15)/300.15}

* phi, phib, ra, rb from kit inverters (each input is the complement of its output)
vphin phin 0 pwl(0 {vdd} 220n {vdd} 220.1n 0 300n 0 300.1n {vdd})
vphbn phbn 0 pwl(0 0 220n 0 220.1n {vdd} 300n {vdd} 300.1n 0)
vran ran 0 pwl(0 0 200n 0 200.1n {vdd} 315n {vdd} 315.1n 0 325n 0 325.1n {vdd})
vrbn rbn 0 pwl(0 0 157n 0 157.1n {vdd} 235n {vdd} 235.1n 0 280n 0 280.1n {vdd})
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
x0 vdd 0 vbp vbpc phi phib ra rb t0_0 t1_0 t2_0 t3_0 t4_0 vr0 va0 vb0 kudtick_timing
cla0 va0 0 6f
clb0 vb0 0 6f
clr0 vr0 0 0.25p
* code 1
rt0_1 t0_1 vdd 1k
rt1_1 t1_1 0 1k
rt2_1 t2_1 0 1k
rt3_1 t3_1 0 1k
rt4_1 t4_1 0 1k
x1 vdd 0 vbp vbpc phi phib ra rb t0_1 t1_1 t2_1 t3_1 t4_1 vr1 va1 vb1 kudtick_timing
cla1 va1 0 6f
clb1 vb1 0 6f
clr1 vr1 0 0.25p
* code 12
rt0_12 t0_12 0 1k
rt1_12 t1_12 0 1k
rt2_12 t2_12 vdd 1k
rt3_12 t3_12 vdd 1k
rt4_12 t4_12 0 1k
x12 vdd 0 vbp vbpc phi phib ra rb t0_12 t1_12 t2_12 t3_12 t4_12 vr12 va12 vb12 kudtick_timing
cla12 va12 0 6f
clb12 vb12 0 6f
clr12 vr12 0 0.25p
* code 31
rt0_31 t0_31 vdd 1k
rt1_31 t1_31 vdd 1k
rt2_31 t2_31 vdd 1k
rt3_31 t3_31 vdd 1k
rt4_31 t4_31 vdd 1k
x31 vdd 0 vbp vbpc phi phib ra rb t0_31 t1_31 t2_31 t3_31 t4_31 vr31 va31 vb31 kudtick_timing
cla31 va31 0 6f
clb31 vb31 0 6f
clr31 vr31 0 0.25p

.control
set num_threads=1
save @r.x12.xr.rbody[i] v(vdd) v(phi) v(ra) v(vr12) v(va0) v(va1) v(va12) v(va31)
tran 20p 300n 0 50p
meas tran vrref avg v(vr12) from=150n to=200n
let v10 = 0.1*vrref
let v50 = 0.5*vrref
meas tran a0 when v(va0)=v10 rise=1 td=200n
meas tran b0 when v(va0)=v50 rise=1 td=200n
meas tran a1 when v(va1)=v10 rise=1 td=200n
meas tran b1 when v(va1)=v50 rise=1 td=200n
meas tran a12 when v(va12)=v10 rise=1 td=200n
meas tran b12 when v(va12)=v50 rise=1 td=200n
meas tran a31 when v(va31)=v10 rise=1 td=200n
meas tran b31 when v(va31)=v50 rise=1 td=200n
if a0 <= 0 or b0 <= a0 or b1 <= a1 or b12 <= a12 or b31 <= a31
  echo "ERROR: a ramp did not cross its levels"
  quit 1
end
* the sources are equal (no mismatch drawn), so C is proportional to the ramp time between the levels
let r0 = (b0 - a0)/(b12 - a12)
let r1 = (b1 - a1)/(b12 - a12)
let r31 = (b31 - a31)/(b12 - a12)
meas tran ir avg @r.x12.xr.rbody[i] from=150n to=200n
let c12 = ir*(b12 - a12)/(v50 - v10)*1e12
echo "c12_pf = $&c12"
echo "c0_over_c12 = $&r0"
echo "c1_over_c12 = $&r1"
echo "c31_over_c12 = $&r31"
.endc
.end
