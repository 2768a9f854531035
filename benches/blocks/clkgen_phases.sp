kudtick_clkgen phases: t_w, t_s, gap, t_r, guard, p1 non-overlap, armed minimum half-period, clk on en fall and in reset, supply current at ~8 MHz
* Timeline: 0-300 ns run low (bias_ok, en low); bias_ok up at 300 ns, en up at
* 350 ns; the loop runs on the comparator stand-in (~62 ns half-periods);
* 1400-1700 ns ca = cb = 1 forced (armed gating alone sets the half-period);
* arm at 1900 ns: the load flop's Q takes en low ~1 ns after the next clk rise;
* run then falls at the end of that high half-period and stays low to 2300 ns.

* supply of the block alone (its current is idd), 2 Ohm source plus 10 pF decoupling
Vsup vsup 0 {vdd}
Rsup vsup vdd 2
Cdec vdd 0 10p
* bench supply for the stand-ins and the load flop
Vbs vdb 0 {vdd}

* bias stand-in: PTAT I0 (1 uA at 27 C) into diode-connected unit devices
Bi0n vdb vbn I = 1u*(temper+273.15)/300.15
Xbn vbn vbn 0 0 sky130_fd_pr__nfet_01v8 W=2 L=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
Bi0p vbp 0 I = 1u*(temper+273.15)/300.15
Xbp vbp vbp vdb vdb sky130_fd_pr__pfet_01v8 W=4 L=2 ad=1.16 as=1.16 pd=8.58 ps=8.58

* bias_ok and en through 100 Ohm, 0.2 ns source edges. en also falls once the
* load flop (D = arm) has taken a clk edge after arm: qg = NAND(Q, arm) (the
* flop has no reset, so Q counts only after arm), delayed ~0.5 ns by 10k/50f,
* then en = ens AND qg through kit gates: en falls ~1 ns after that clk rise
Vbok bok 0 pwl(0 0 300n 0 300.2n {vdd})
Rbok bok bias_ok 100
Vens ens 0 pwl(0 0 350n 0 350.2n {vdd})
Varm arm 0 pwl(0 0 1900n 0 1900.2n {vdd})
Xqg q arm 0 0 vdb vdb qg sky130_fd_sc_hd__nand2_1
Rqg qg qgd 10k
Cqg qgd 0 50f
Xeng ens qgd 0 0 vdb vdb enn sky130_fd_sc_hd__nand2_1
Xeni enn 0 0 vdb vdb enx sky130_fd_sc_hd__inv_1
Ren enx en 100

* the block, outputs loaded by ~5 fF each (estimate: two min switch gates ~2 fF plus ~3 fF of wire)
Xcg vdd 0 vbp vbn en bias_ok ca cb phi phib clk ra rb sa sb p1 run bias_en ch chb kudtick_clkgen
* the chopper clock drives the integrator's eight chopper gates and 150 um of wire
Cch ch 0 20f
Cchb chb 0 20f
Cphi phi 0 5f
Cphib phib 0 5f
Csa sa 0 5f
Csb sb 0 5f
Cra ra 0 5f
Crb rb 0 5f
Cp1 p1 0 5f
Crun run 0 5f
Cben bias_en 0 5f

* clk load: one dfxtp_1 CLK pin plus 50 fF of wire
Xff clk arm 0 0 vdb vdb q sky130_fd_sc_hd__dfxtp_1
Cclk clk 0 50f

* comparator stand-in: 1 pF banks ramped at 5.3 mV/ns while phi (phib) says so,
* emptied through 200 Ohm while ra (rb) is high; compared with vt = 0.32 V;
* frc forces both outputs high; kit inverter pairs give real edges
Vfrc frc 0 pwl(0 0 1400n 0 1400.2n {vdd} 1700n {vdd} 1700.2n 0)
Cva va 0 1p
Bva 0 va I = 5.3u*0.5*(1+tanh(20*(v(phi)-{vdd/2})))
Bra va 0 I = v(va)/200*0.5*(1+tanh(20*(v(ra)-{vdd/2})))
Cvb vb 0 1p
Bvb 0 vb I = 5.3u*0.5*(1+tanh(20*(v(phib)-{vdd/2})))
Brb vb 0 I = v(vb)/200*0.5*(1+tanh(20*(v(rb)-{vdd/2})))
Rva va 0 1G
Rvb vb 0 1G
Bca cas 0 V = {vdd}*(1 - (0.5 - 0.5*tanh((v(va)-0.32)/5m))*(1 - v(frc)/{vdd}))
Bcb cbs 0 V = {vdd}*(1 - (0.5 - 0.5*tanh((v(vb)-0.32)/5m))*(1 - v(frc)/{vdd}))
Rca cas cap 1k
Cca cap 0 20f
Rcb cbs cbp 1k
Ccb cbp 0 20f
Xia1 cap 0 0 vdb vdb ca1 sky130_fd_sc_hd__inv_1
Xia2 ca1 0 0 vdb vdb ca sky130_fd_sc_hd__inv_1
Xib1 cbp 0 0 vdb vdb cb1 sky130_fd_sc_hd__inv_1
Xib2 cb1 0 0 vdb vdb cb sky130_fd_sc_hd__inv_1

.control
set num_threads=1
save phi sa sb ra rb p1 clk en run vdd i(vsup)
tran 20p 2300n
let vh = v(vdd)[0]/2

* every figure is first set to -1; a meas that finds nothing leaves it there
* and the check at the end stops the run with exit code 1

* steady state, A side (phi falls)
let tpa = -1
let tsar = -1
let tsaf = -1
let trar = -1
let traf = -1
let tp1fa = -1
let tp1ra = -1
meas tran tpa when v(phi)=$&vh fall=1 td=800n
meas tran tsar when v(sa)=$&vh rise=1 td=$&tpa
meas tran tsaf when v(sa)=$&vh fall=1 td=$&tsar
meas tran trar when v(ra)=$&vh rise=1 td=$&tsaf
meas tran traf when v(ra)=$&vh fall=1 td=$&trar
meas tran tp1fa when v(p1)=$&vh fall=1 td=$&tpa
meas tran tp1ra when v(p1)=$&vh rise=1 td=$&tp1fa
* steady state, B side (phi rises)
let tpb = -1
let tsbr = -1
let tsbf = -1
let trbr = -1
let trbf = -1
let tp1fb = -1
let tp1rb = -1
meas tran tpb when v(phi)=$&vh rise=1 td=$&tpa
meas tran tsbr when v(sb)=$&vh rise=1 td=$&tpb
meas tran tsbf when v(sb)=$&vh fall=1 td=$&tsbr
meas tran trbr when v(rb)=$&vh rise=1 td=$&tsbf
meas tran trbf when v(rb)=$&vh fall=1 td=$&trbr
meas tran tp1fb when v(p1)=$&vh fall=1 td=$&tpb
meas tran tp1rb when v(p1)=$&vh rise=1 td=$&tp1fb
let tpc = -1
meas tran tpc when v(phi)=$&vh fall=1 td=$&tpb

* supply current over four clk periods of the running loop
let tc1 = -1
let tc5 = -1
meas tran tc1 when v(clk)=$&vh rise=1 td=800n
meas tran tc5 when v(clk)=$&vh rise=5 td=800n
meas tran qdd integ i(vsup) from=$&tc1 to=$&tc5

* forced ca = cb = 1: half-periods and guard (reset end to the next phi edge)
let tf1 = -1
let tr1 = -1
let tf2 = -1
let tgaf = -1
let tgbf = -1
meas tran tf1 when v(phi)=$&vh fall=1 td=1450n
meas tran tr1 when v(phi)=$&vh rise=1 td=$&tf1
meas tran tf2 when v(phi)=$&vh fall=1 td=$&tr1
meas tran tgaf when v(ra)=$&vh fall=1 td=$&tf1
meas tran tgbf when v(rb)=$&vh fall=1 td=$&tr1

* en falls ~1 ns after a clk rise: the clk high pulse, then run low
let ten = -1
let tcr = -1
let tcf = -1
let trunf = -1
meas tran ten when v(en)=$&vh fall=1 td=1800n
let tcr0 = ten - 5n
meas tran tcr when v(clk)=$&vh rise=1 td=$&tcr0
meas tran tcf when v(clk)=$&vh fall=1 td=$&tcr
meas tran trunf when v(run)=$&vh fall=1 td=$&tcr
let tlow = trunf + 2n
meas tran vck0 max v(clk) from=10n to=290n
meas tran vck1 max v(clk) from=$&tlow to=2300n

let bad = (tpa lt 0) + (tsar lt 0) + (tsaf lt 0) + (trar lt 0) + (traf lt 0) + (tp1fa lt 0) + (tp1ra lt 0)
let bad = bad + (tpb lt 0) + (tsbr lt 0) + (tsbf lt 0) + (trbr lt 0) + (trbf lt 0) + (tp1fb lt 0) + (tp1rb lt 0)
let bad = bad + (tpc lt 0) + (tc1 lt 0) + (tc5 lt 0) + (tf1 lt 0) + (tr1 lt 0) + (tf2 lt 0) + (tgaf lt 0) + (tgbf lt 0)
let bad = bad + (ten lt 0) + (tcr lt 0) + (tcf lt 0) + (trunf lt 0) + (tcr gt ten)
if bad > 0
  echo "ERROR: $&bad measurements found no crossing"
  quit 1
end

let twa = (tsar - tpa)*1e9
let twb = (tsbr - tpb)*1e9
let tsa = (tsaf - tsar)*1e9
let tsb = (tsbf - tsbr)*1e9
let gpa = (trar - tsaf)*1e9
let gpb = (trbr - tsbf)*1e9
let tra = (traf - trar)*1e9
let trb = (trbf - trbr)*1e9
let tw_ns = max(twa, twb)
let tw_lo_ns = min(twa, twb)
let ts_ns = max(tsa, tsb)
let ts_lo_ns = min(tsa, tsb)
let gap_ns = min(gpa, gpb)
let tr_ns = max(tra, trb)
let tr_lo_ns = min(tra, trb)
let no1 = min(tsar - tp1fa, tsbr - tp1fb)
let no2 = min(tp1ra - tsaf, tp1rb - tsbf)
let nonoverlap_ns = min(no1, no2)*1e9
let half_lo_ns = (tpb - tpa)*1e9
let half_hi_ns = (tpc - tpb)*1e9
let tseq_ns = max(twa + tsa + gpa + tra, twb + tsb + gpb + trb)
let guard_ns = min(tr1 - tgaf, tf2 - tgbf)*1e9
let tmin_ns = min(tr1 - tf1, tf2 - tr1)*1e9
let tsum_ns = tseq_ns + guard_ns
let clk_high_ns = (tcf - tcr)*1e9
let en_after_clk_ns = (ten - tcr)*1e9
let clk_low_in_reset = max(vck0, vck1)
let idd_ua = -qdd/(tc5 - tc1)*1e6
let f_mhz = 4/(tc5 - tc1)*1e-6
echo "tw_ns = $&tw_ns"
echo "tw_lo_ns = $&tw_lo_ns"
echo "ts_ns = $&ts_ns"
echo "ts_lo_ns = $&ts_lo_ns"
echo "gap_ns = $&gap_ns"
echo "tr_ns = $&tr_ns"
echo "tr_lo_ns = $&tr_lo_ns"
echo "guard_ns = $&guard_ns"
echo "tsum_ns = $&tsum_ns"
echo "nonoverlap_ns = $&nonoverlap_ns"
echo "tmin_ns = $&tmin_ns"
echo "half_lo_ns = $&half_lo_ns"
echo "half_hi_ns = $&half_hi_ns"
echo "clk_high_ns = $&clk_high_ns"
echo "en_after_clk_ns = $&en_after_clk_ns"
echo "clk_low_in_reset = $&clk_low_in_reset"
echo "f_mhz = $&f_mhz"
echo "idd_ua = $&idd_ua"
.endc
.end
