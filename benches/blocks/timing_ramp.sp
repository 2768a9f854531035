* blk_timing: kudtick_timing alone at trim code 12, its sources on a real kudtick_bias: source currents, vr and its tap, R and C, ramp slope, time for a bank to ramp from 0 to vr against R*C, source drain peaks in the break, bank voltage after reset release
* Prints isrc1_ua, isrc2_ua (each source, from the timing resistor's own current while that source
* alone feeds it), vr_v, vcm_v and tap_ratio (vcm/vr, design 0.818), r_kohm (vr over the current in
* the resistor's lower piece; the tap carries only gates), c_pf (code 12: the bank's capacitor
* values read from the devices, m included; no off-group residual, no wiring), slope_mv_ns (va
* between 25 % and 75 % of vr), t_cross_ns (phi at 50 % to va = vr), rc_ns, err_pct =
* 100*(t_cross/(R*C) - 1), drain_peak1_v / drain_peak2_v (each source's drain node peak in the
* break as it moves from R to its bank) with drain_margin_v = vdd - 0.5 V - the higher peak,
* va_start_mv and vb_start_mv (bank voltage 15 ns after its reset is released, just before its ramp
* starts), vr_dip_mv (how far vr moves while the sources swap, which would show a bank touching
* vr), reset_ns (ra rising at 50 % to CA below a thousandth of its held value: the 7*Ron*C of the
* reset, budget 8 ns), vr_drift_mv (vr at 2.15-2.2 us less vr at 1.65-1.7 us: the bias settled).
* Bias: kudtick_bias enabled at 100 ns (200 ps edge through 1 kOhm); its vbps and vbpc drive the
* sources directly as on the chip, the other bias lines carry the other blocks' unit gates and
* the core's wires (as in blk_bias). The sequence starts 2 us later, when the bias has settled.
* Order, as in the loop: CB ramps from 2157 ns (phi=0) so that it holds about vr when phi rises at
* 2220 ns; ra released at 2200 ns, A ramps from 2220 ns; CB reset 2235-2280 ns, released 20 ns
* before phi falls at 2300 ns (B ramps); CA reset 2315-2325 ns. Inputs from kit inverters, supply
* through 10 Ohm.

* supply
vsup sup 0 {vdd}
rsup sup vdd 10

* bias: the project's bias block, enabled by an edge through 1 kOhm
ven ens 0 pulse(0 {vdd} 100n 200p 200p 1 2)
ren ens en 1k
xbias vdd 0 en vbp vbn vbpc vbnc bias_ok vbps kudtick_bias
* the other blocks' gates on the bias lines (9 clock generator, 4 comparator, 3 integrator
* units on vbp; 9 + 5 on vbn; the integrator's cascodes on vbpc and vbnc) and the core's wires
xgp vdd vbp vdd vdd sky130_fd_pr__pfet_01v8 W=4 L=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 m=16
xgn 0 vbn 0 0 sky130_fd_pr__nfet_01v8 W=2 L=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=14
xgpc vdd vbpc vdd vdd sky130_fd_pr__pfet_01v8 W=4 L=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 m=2
xgnc 0 vbnc 0 0 sky130_fd_pr__nfet_01v8 W=2 L=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=2
cwp vbp 0 20f
cwn vbn 0 20f
cwpc vbpc 0 20f
cwnc vbnc 0 20f
cwps vbps 0 8f
xok bias_ok 0 0 vdd vdd okb sky130_fd_sc_hd__inv_1

* phi, phib, ra, rb from kit inverters (each input is the complement of its output)
vphin phin 0 pwl(0 {vdd} 2220n {vdd} 2220.1n 0 2300n 0 2300.1n {vdd})
vphbn phbn 0 pwl(0 0 2220n 0 2220.1n {vdd} 2300n {vdd} 2300.1n 0)
vran ran 0 pwl(0 0 2200n 0 2200.1n {vdd} 2315n {vdd} 2315.1n 0 2325n 0 2325.1n {vdd})
vrbn rbn 0 pwl(0 0 2157n 0 2157.1n {vdd} 2235n {vdd} 2235.1n 0 2280n 0 2280.1n {vdd})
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

xdut vdd 0 vbps vbpc phi phib ra rb trim0 trim1 trim2 trim3 trim4 vr vcm va vb kudtick_timing

* next stages: comparator gate plus Cs switch on each bank, sampling side on vr
cla va 0 6f
clb vb 0 6f
clr vr 0 0.25p
* the tap feeds the integrator's reference: its 22 x 22 um hold capacitor and a few switch gates
xccm vcm 0 sky130_fd_pr__cap_mim_m3_1 W=22 L=22 m=1

.control
set num_threads=1
save v(vdd) v(phi) v(vr) v(vcm) v(va) v(vb) v(ra) v(xdut.d1) v(xdut.d2) @r.xdut.xrb.rbody[i]
tran 20p 2400n 0 50p
* every measure starts at a value no run can give; one still there found nothing
set mlist = ( vdf ir1 ir2 vr0 vcm0 vre tphi t25 t75 tx dp1 dp2 vas vbs vrmin vhold trs tre )
foreach m $mlist
  let $m = -1e30
end
meas tran vdf avg v(vdd) from=2150n to=2200n
let vh = vdf/2
* each source alone into R: M1 while phi=0, M2 while phi=1 (after vr settles)
meas tran ir1 avg @r.xdut.xrb.rbody[i] from=2150n to=2200n
meas tran ir2 avg @r.xdut.xrb.rbody[i] from=2270n to=2298n
meas tran vr0 avg v(vr) from=2150n to=2200n
meas tran vcm0 avg v(vcm) from=2150n to=2200n
meas tran vre avg v(vr) from=1650n to=1700n
* C at code 12 from the bank's own devices: fixed 43 units and groups B2 (4) and B3 (8); ngspice
* reports each instance's capacitance with its multiplier m applied
let c = @c.xdut.xca_fix.c1[capacitance] + @c.xdut.xca_b2.c1[capacitance] + @c.xdut.xca_b3.c1[capacitance]
* ramp A
meas tran tphi when v(phi)=$&vh rise=1 td=2200n
let v25 = 0.25*vr0
let v75 = 0.75*vr0
meas tran t25 when v(va)=$&v25 rise=1 td=2200n
meas tran t75 when v(va)=$&v75 rise=1 td=2200n
meas tran tx when v(va)=v(vr) rise=1 td=2221n
* drain peaks in the break: M1 at phi rising, M2 at phi falling
meas tran dp1 max v(xdut.d1) from=2219n to=2230n
meas tran dp2 max v(xdut.d2) from=2299n to=2310n
* bank voltage 15 ns after each reset release
meas tran vas find v(va) at=2215n
meas tran vbs find v(vb) at=2295n
meas tran vrmin min v(vr) from=2219n to=2240n
* CA reset: from ra at 50 % to va below a thousandth of its held value (about 7*Ron*C)
meas tran vhold find v(va) at=2314n
let vth = vhold/1000
meas tran trs when v(ra)=$&vh rise=1 td=2310n
meas tran tre when v(va)=$&vth fall=1 td=2315n
foreach m $mlist
  if $m < -1e29
    echo "ERROR: measure $m found nothing"
    quit 1
  end
end
let dpk = dp1
if dp2 > dp1
  let dpk = dp2
end
let dmarg = vdf - 0.5 - dpk
let r = vr0/ir1
let tcross = tx - tphi
let slope = (v75 - v25)/(t75 - t25)*1e-6
let rc = r*c
let err = 100*(tcross/rc - 1)
let rst = (tre - trs)*1e9
if tcross <= 0 or t75 <= t25 or r <= 0 or c <= 0 or tre <= trs
  echo "ERROR: no valid ramp crossing"
  quit 1
end
let i1 = ir1*1e6
let i2 = ir2*1e6
let tap = vcm0/vr0
let rk = r/1e3
let cp = c*1e12
let tcn = tcross*1e9
let rcn = rc*1e9
let vasm = vas*1e3
let vbsm = vbs*1e3
let dip = (vr0 - vrmin)*1e3
let drift = (vr0 - vre)*1e3
echo "isrc1_ua = $&i1"
echo "isrc2_ua = $&i2"
echo "vr_v = $&vr0"
echo "vcm_v = $&vcm0"
echo "tap_ratio = $&tap"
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
echo "vr_drift_mv = $&drift"
.endc
.end
