kudtick_clkgen phases: t_w, t_s and A-B sample skew, gap, t_r, guard, p1 non-overlap, chopper break, release, armed minimum half-period, clk on en fall, supply current running and powered down
* Timeline: 0-200 ns en low, bias off (power-down current from the start); en up at 200 ns
* enables the project's bias block (whose bias_ok waits about 1 us for its start-up to settle) through the clock generator's bias_en, whose bias_ok
* starts run; the comparator stand-in trips ~6 ns into every ramp for the first ~100 ns of
* run (a start-up burst), then at vt = 0.32 V (~62 ns half-periods); CLK must stay low until
* the release timer has run out; the phases and the current are taken from 150 ns after the
* release (at least 450 ns after run: the bias has settled); 4100-4550 ns ca = cb = 1 forced
* (armed gating alone sets the half-period); arm at 4650 ns (at slow, where run rises at about
* 2.37 us, bias_ok waiting for the settled current, the four steady periods end near 3.58 us): the
* load flop's Q takes en low ~1 ns after the next clk
* rise; run then falls at the end of that high half-period, bias_en falls and the bias
* turns off; power-down current again from 250 ns after run fell.

* supply of the block alone (its current is idd), 2 Ohm source plus 10 pF decoupling
Vsup vsup 0 {vdd}
Rsup vsup vdd 2
Cdec vdd 0 10p
* bench supply for the bias block, the stand-ins and the load flop
Vbs vdb 0 {vdd}

* bias: the project's own block, enabled by the clock generator's bias_en as in the
* whole circuit; its gate lines carry the whole-row wire estimate (250 um, 20 fF each)
Xbias vdb 0 bias_en vbp vbn vbpc vbnc bias_ok vbps kudtick_bias
Cwbp vbp 0 20f
Cwbn vbn 0 20f
Cwbpc vbpc 0 20f
Cwbnc vbnc 0 20f

* en through 100 Ohm, 0.2 ns source edge. en also falls once the load flop (D = arm) has
* taken a clk edge after arm: qg = NAND(Q, arm) (the flop has no reset, so Q counts only
* after arm), delayed ~0.5 ns by 10k/50f, then en = ens AND qg through kit gates: en
* falls ~1 ns after that clk rise
Vens ens 0 pwl(0 0 200n 0 200.2n {vdd})
Varm arm 0 pwl(0 0 4650n 0 4650.2n {vdd})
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
* emptied through 200 Ohm while ra (rb) is high; compared with vt; frc forces both
* outputs high; kit inverter pairs give real edges through 1k/20f.
* Start-up burst: vt is 0.03 V (a trip ~6 ns into each ramp) until ~100 ns after run rose
* (run through 150k/1p), then 0.32 V, as a comparator on an unsettled threshold would do.
Rrd run rund 150k
Crd rund 0 1p
Bvt vts 0 V = 0.03 + 0.29*0.5*(1+tanh((v(rund)-{vdd/2})/0.02))
Vfrc frc 0 pwl(0 0 4100n 0 4100.2n {vdd} 4550n {vdd} 4550.2n 0)
Cva va 0 1p
Bva 0 va I = 5.3u*0.5*(1+tanh(20*(v(phi)-{vdd/2})))
Bra va 0 I = v(va)/200*0.5*(1+tanh(20*(v(ra)-{vdd/2})))
Cvb vb 0 1p
Bvb 0 vb I = 5.3u*0.5*(1+tanh(20*(v(phib)-{vdd/2})))
Brb vb 0 I = v(vb)/200*0.5*(1+tanh(20*(v(rb)-{vdd/2})))
Rva va 0 1G
Rvb vb 0 1G
Bca cas 0 V = {vdd}*(1 - (0.5 - 0.5*tanh((v(va)-v(vts))/5m))*(1 - v(frc)/{vdd}))
Bcb cbs 0 V = {vdd}*(1 - (0.5 - 0.5*tanh((v(vb)-v(vts))/5m))*(1 - v(frc)/{vdd}))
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
save phi sa sb ra rb p1 clk en run ch chb vdd i(vsup) v(xcg.donen) v(xcg.donep)
* print step 20 ps, largest internal step 1 ns (the edges set their own steps): with the largest
* step left at its default (the print step) one corner took over 30 minutes; at tt 100 ps and then
* 1 ns moved no figure by more than a tenth of its margin against the finer step, and 1 ns runs
* in 70 % of the time of 100 ps (design notes)
tran 20p 5350n 0 1n
let vh = v(vdd)[0]/2
* the chopper gates are nfets on nodes near 0.25 V: a clock below 0.3 V is off
let vlo = 0.3

* every figure is first set to -1; a meas that finds nothing leaves it there
* and the check at the end stops the run with exit code 1

* run and the release: the first clk rise after run, the phi edges before it
let trun = -1
let tck0 = -1
meas tran trun when v(run)=$&vh rise=1
meas tran tck0 when v(clk)=$&vh rise=1 td=$&trun
* steady state from the first clk rise 150 ns after the release (bias settled)
let tss = -1
let tss0 = tck0 + 150n
meas tran tss when v(clk)=$&vh rise=1 td=$&tss0

* steady state, A side (phi falls)
let tpa = -1
let tsar = -1
let tsaf = -1
let trar = -1
let traf = -1
let tp1fa = -1
let tp1ra = -1
meas tran tpa when v(phi)=$&vh fall=1 td=$&tss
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

* chopper clocks after each phi edge: after phi falls ch falls and chb rises, after phi
* rises chb falls and ch rises; the gap is the time both are below 0.3 V
let tchfa = -1
let tchbra = -1
let tchbfb = -1
let tchrb = -1
meas tran tchfa when v(ch)=$&vlo fall=1 td=$&tpa
meas tran tchbra when v(chb)=$&vlo rise=1 td=$&tpa
meas tran tchbfb when v(chb)=$&vlo fall=1 td=$&tpb
meas tran tchrb when v(ch)=$&vlo rise=1 td=$&tpb

* supply current over four clk periods of the running loop
let tc5 = -1
* tss is itself a clk rise; the count starts 1 ns after it, since a meas from tss itself counted
* that rise at a 20 ps largest step and not at 100 ps (f_mhz 10.98 against 8.23 MHz, design notes)
let tc1 = tss
let tss1 = tss + 1n
meas tran tc5 when v(clk)=$&vh rise=4 td=$&tss1
meas tran qdd integ i(vsup) from=$&tc1 to=$&tc5

* guard: from the reset's fall to the end of the sequencer's guard stage (done, an internal node
* of each chain: donen after ra, donep after rb), so that tsum = t_w + t_s + gap + t_r + guard as
* the timing rule means it. The runt floor is a separate timer in each chain (SR-4), so the
* forced armed minimum below (ca = cb = 1, reset fall to the next phi edge) is set by that
* floor and no longer measures the guard; it is printed as tmin_ns and clk_min_pulse_ns.
let tgaf = -1
let tgbf = -1
meas tran tgaf when v(xcg.donen)=$&vh rise=1 td=$&traf
meas tran tgbf when v(xcg.donep)=$&vh rise=1 td=$&trbf

* forced ca = cb = 1: the armed-minimum half-periods
let tf1 = -1
let tr1 = -1
let tf2 = -1
meas tran tf1 when v(phi)=$&vh fall=1 td=4150n
meas tran tr1 when v(phi)=$&vh rise=1 td=$&tf1
meas tran tf2 when v(phi)=$&vh fall=1 td=$&tr1

* en falls ~1 ns after a clk rise: the clk high pulse, then run low
let ten = -1
let tcr = -1
let tcf = -1
let trunf = -1
meas tran ten when v(en)=$&vh fall=1 td=4550n
let tcr0 = ten - 5n
meas tran tcr when v(clk)=$&vh rise=1 td=$&tcr0
meas tran tcf when v(clk)=$&vh fall=1 td=$&tcr
meas tran trunf when v(run)=$&vh fall=1 td=$&tcr
let tlow = trunf + 2n
meas tran vck0 max v(clk) from=10n to=190n
meas tran vck1 max v(clk) from=$&tlow to=5350n

* power-down current: from the start (en low, bias off) and 250-350 ns after run fell
meas tran qoff0 integ i(vsup) from=100n to=190n
let toff1 = trunf + 250n
let toff2 = trunf + 350n
meas tran qoff1 integ i(vsup) from=$&toff1 to=$&toff2

* the bank's reset must stay low through its sample (DR-2, DR-4): its highest level while sa (sb) is high
let rasmax = 1e30
let rbsmax = 1e30
if tsaf gt tsar
  meas tran rasmax max v(ra) from=$&tsar to=$&tsaf
end
if tsbf gt tsbr
  meas tran rbsmax max v(rb) from=$&tsbr to=$&tsbf
end
let bad = (trun lt 0) + (tck0 lt 0) + (tss lt 0)
let bad = bad + (tpa lt 0) + (tsar lt 0) + (tsaf lt 0) + (trar lt 0) + (traf lt 0) + (tp1fa lt 0) + (tp1ra lt 0)
let bad = bad + (tpb lt 0) + (tsbr lt 0) + (tsbf lt 0) + (trbr lt 0) + (trbf lt 0) + (tp1fb lt 0) + (tp1rb lt 0)
let bad = bad + (tchfa lt 0) + (tchbra lt 0) + (tchbfb lt 0) + (tchrb lt 0)
let bad = bad + (tpc lt 0) + (tc1 lt 0) + (tc5 lt 0) + (tf1 lt 0) + (tr1 lt 0) + (tf2 lt 0) + (tgaf lt 0) + (tgbf lt 0)
let bad = bad + (ten lt 0) + (tcr lt 0) + (tcf lt 0) + (trunf lt 0) + (tcr gt ten) + (tc5 gt 4090n) + (toff2 gt 5340n) + (tf2 gt 4550n)
if bad > 0
  echo "ERROR: $&bad measurements found no crossing"
  quit 1
end

* phi half-periods from run to the first clk rise (the masked ones, burst included), and
* every clk pulse, high and low, from run to the end: count the crossings on the saved
* points after run, then take each by meas
let vp = v(phi)
let vc = v(clk)
let tm = time
let np = length(tm)
let d1 = vc[1,np-1] - vh
let d0 = vc[0,np-2] - vh
let f1v = vp[1,np-1] - vh
let f0v = vp[0,np-2] - vh
let t1 = tm[1,np-1]
let xc = (d1*d0 lt 0)*(t1 gt trun)
let nxc = mean(xc)*length(xc)
let xp = (f1v*f0v lt 0)*(t1 gt trun)*(t1 lt tck0)
let nxp = mean(xp)*length(xp)
if nxc < 20
  echo "ERROR: only $&nxc clk crossings after run"
  quit 1
end
let k = 1
let tlast = trun
let pmin = 1
while k <= nxc
  let tx = -1
  meas tran tx when v(clk)=$&vh cross=$&k td=$&trun
  if tx lt 0
    echo "ERROR: clk crossing $&k not found"
    quit 1
  end
  if k gt 1
    let pmin = min(pmin, tx - tlast)
  end
  let tlast = tx
  let k = k + 1
end
let k = 1
let tlast = trun
let hmin = 1
while k <= nxp
  let tx = -1
  meas tran tx when v(phi)=$&vh cross=$&k td=$&trun
  if tx lt 0
    echo "ERROR: phi crossing $&k not found"
    quit 1
  end
  let hmin = min(hmin, tx - tlast)
  let tlast = tx
  let k = k + 1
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
let chop_gap_ns = min(tchbra - tchfa, tchrb - tchbfb)*1e9
let half_lo_ns = (tpb - tpa)*1e9
let half_hi_ns = (tpc - tpb)*1e9
let tseq_ns = max(twa + tsa + gpa + tra, twb + tsb + gpb + trb)
let guard_ns = min(tgaf - traf, tgbf - trbf)*1e9
let tmin_ns = min(tr1 - tf1, tf2 - tr1)*1e9
let tsum_ns = tseq_ns + guard_ns
let clk_high_ns = (tcf - tcr)*1e9
let en_after_clk_ns = (ten - tcr)*1e9
let clk_low_in_reset = max(vck0, vck1)
let clk_min_pulse_ns = pmin*1e9
let masked_half_periods = nxp
let masked_min_half_ns = hmin*1e9
let release_ns = (tck0 - trun)*1e9
let idd_ua = -qdd/(tc5 - tc1)*1e6
let idd_off_start_na = -qoff0/90n*1e9
let idd_off_na = -qoff1/100n*1e9
let f_mhz = 4/(tc5 - tc1)*1e-6
echo "tw_ns = $&tw_ns"
echo "tw_lo_ns = $&tw_lo_ns"
echo "ts_ns = $&ts_ns"
echo "ts_lo_ns = $&ts_lo_ns"
let ts_skew_ns = abs(tsa - tsb)
echo "ts_skew_ns = $&ts_skew_ns"
echo "gap_ns = $&gap_ns"
let reset_in_sample_v = max(rasmax, rbsmax)
echo "reset_in_sample_v = $&reset_in_sample_v"
echo "tr_ns = $&tr_ns"
echo "tr_lo_ns = $&tr_lo_ns"
echo "guard_ns = $&guard_ns"
echo "tsum_ns = $&tsum_ns"
echo "nonoverlap_ns = $&nonoverlap_ns"
echo "chop_gap_ns = $&chop_gap_ns"
echo "tmin_ns = $&tmin_ns"
echo "half_lo_ns = $&half_lo_ns"
echo "half_hi_ns = $&half_hi_ns"
echo "clk_high_ns = $&clk_high_ns"
echo "en_after_clk_ns = $&en_after_clk_ns"
echo "clk_low_in_reset = $&clk_low_in_reset"
echo "clk_min_pulse_ns = $&clk_min_pulse_ns"
echo "masked_half_periods = $&masked_half_periods"
echo "masked_min_half_ns = $&masked_min_half_ns"
echo "release_ns = $&release_ns"
echo "f_mhz = $&f_mhz"
echo "idd_ua = $&idd_ua"
echo "idd_off_start_na = $&idd_off_start_na"
echo "idd_off_na = $&idd_off_na"
.endc
.end
