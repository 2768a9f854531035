* blk_timing: kudtick_timing alone at trim code 12: source currents, vr, R and C, ramp slope, time for a bank to ramp from 0 to vr against R*C, source drain peaks in the break, bank voltage after reset release
* Prints isrc1_ua, isrc2_ua (each source, from the timing resistor's own current while that source
* alone feeds it), vr_v, r_kohm (vr over the resistor's own current), c_pf (code 12: the bank's
* capacitor values read from the devices, m included; no off-group residual, no wiring), slope_mv_ns (va between 25 % and 75 % of vr),
* t_cross_ns (phi at 50 % to va = vr), rc_ns, err_pct = 100*(t_cross/(R*C) - 1), drain_peak1_v /
* drain_peak2_v (each source's drain node peak in the break as it moves from R to its bank) with
* drain_margin_v = vdd - 0.5 V - the higher peak, va_start_mv and vb_start_mv (bank voltage 15 ns
* after its reset is released, just before its ramp starts), vr_dip_mv (how far vr moves while
* the sources swap, which would show a bank touching vr), reset_ns (ra rising at 50 % to CA below
* a thousandth of its held value: the 7*Ron*C of the reset, budget 8 ns).
* Order, as in the loop: CB ramps from 157 ns (phi=0) so that it holds about vr when phi rises at
* 220 ns; ra released at 200 ns, A ramps from 220 ns; CB reset 235-280 ns, released 20 ns before phi
* falls at 300 ns (B ramps); CA reset 315-325 ns. Inputs from kit inverters, supply through 10 Ohm.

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

* trim code 12 = 01100 through 1 kOhm from the rails
rt0 trim0 0 1k
rt1 trim1 0 1k
rt2 trim2 vdd 1k
rt3 trim3 vdd 1k
rt4 trim4 0 1k

xdut vdd 0 vbp vbpc phi phib ra rb trim0 trim1 trim2 trim3 trim4 vr va vb kudtick_timing

* next stages: comparator gate plus Cs switch on each bank, sampling side on vr
cla va 0 6f
clb vb 0 6f
clr vr 0 0.25p

.control
set num_threads=1
save v(vdd) v(phi) v(vr) v(va) v(vb) v(ra) v(xdut.d1) v(xdut.d2) @r.xdut.xr.rbody[i]
tran 20p 400n 0 50p
meas tran vdf avg v(vdd) from=150n to=200n
let vh = vdf/2
* each source alone into R: M1 while phi=0, M2 while phi=1 (after vr settles)
meas tran ir1 avg @r.xdut.xr.rbody[i] from=150n to=200n
meas tran ir2 avg @r.xdut.xr.rbody[i] from=270n to=298n
meas tran vr0 avg v(vr) from=150n to=200n
let r = vr0/ir1
* C at code 12 from the bank's own devices: fixed 43 units and groups B2 (4) and B3 (8); ngspice
* reports each instance's capacitance with its multiplier m applied
let c = @c.xdut.xca_fix.c1[capacitance] + @c.xdut.xca_b2.c1[capacitance] + @c.xdut.xca_b3.c1[capacitance]
* ramp A
meas tran tphi when v(phi)=vh rise=1
let v25 = 0.25*vr0
let v75 = 0.75*vr0
meas tran t25 when v(va)=v25 rise=1 td=200n
meas tran t75 when v(va)=v75 rise=1 td=200n
meas tran tx when v(va)=v(vr) rise=1 td=221n
let tcross = tx - tphi
let slope = (v75 - v25)/(t75 - t25)*1e-6
let rc = r*c
let err = 100*(tcross/rc - 1)
* drain peaks in the break: M1 at phi rising, M2 at phi falling
meas tran dp1 max v(xdut.d1) from=219n to=230n
meas tran dp2 max v(xdut.d2) from=299n to=310n
let dpk = dp1
if dp2 > dp1
  let dpk = dp2
end
let dmarg = vdf - 0.5 - dpk
* bank voltage 15 ns after each reset release
meas tran vas find v(va) at=215n
meas tran vbs find v(vb) at=295n
meas tran vrmin min v(vr) from=219n to=240n
* CA reset: from ra at 50 % to va below a thousandth of its held value (about 7*Ron*C)
meas tran vhold find v(va) at=314n
let vth = vhold/1000
meas tran trs when v(ra)=vh rise=1 td=310n
meas tran tre when v(va)=vth fall=1 td=315n
let rst = (tre - trs)*1e9
if tcross <= 0 or t75 <= t25 or r <= 0 or c <= 0 or tre <= trs
  echo "ERROR: no valid ramp crossing"
  quit 1
end
let i1 = ir1*1e6
let i2 = ir2*1e6
let rk = r/1e3
let cp = c*1e12
let tcn = tcross*1e9
let rcn = rc*1e9
let vasm = vas*1e3
let vbsm = vbs*1e3
let dip = (vr0 - vrmin)*1e3
echo "isrc1_ua = $&i1"
echo "isrc2_ua = $&i2"
echo "vr_v = $&vr0"
echo "r_kohm = $&rk"
echo "c_pf = $&cp"
echo "slope_mv_ns = $&slope"
echo "t_cross_ns = $&tcn"
echo "rc_ns = $&rcn"
echo "err_pct = $&err"
echo "drain_peak1_v = $&dp1"
echo "drain_peak2_v = $&dp2"
echo "drain_margin_v = $&dmarg"
echo "va_start_mv = $&vasm"
echo "vb_start_mv = $&vbsm"
echo "vr_dip_mv = $&dip"
echo "reset_ns = $&rst"
.endc
.end
