kudtick_integ bench: OTA DC gain at vt = 0.15/0.30/0.45 V, output range, vcm margin, supply current, preset vt, and vt step per sample for +-10 mV bank errors
* Run: signoff sim signoff/blocks.toml blk_integ --corner tt   (slow, fast)
* Part 1 (transient, no bench element on internal nodes): preset, run rises, then one
* sample of bank A at vr + 10 mV and one of bank B at vr - 10 mV. Each should move vt by
* -k*(v_bank - vr), k = (Cs/Cint)*C/(C+Cs) from the drawn capacitors and the 2.9 pF banks, times the
* follower's gain (vt follows o1, the integrator's output). k_meas comes from the two steps; their
* common part is the offset term, printed as the lock error it would cause at the bank.
* Part 2 (operating point and AC): X is an integrating node with no DC path, so a
* bench-side 10 GOhm from X (xi.x) to vt + Voff closes DC (vt = X - Voff); the OTA's gain
* is v(o1)/(v(vcm) - v(x)) at 1 Hz with a 1 A AC current into X, at vt = 0.15, 0.30,
* 0.45 V, and over a vt sweep (0.05 V steps of Voff) for the range with gain >= 70 dB.

* supply through 50 Ohm with bench-side decoupling; Vam measures the block alone
Vsup vsup 0 {vdd}
Rsup vsup vdd 50
Cdec vdd 0 100p
Vam vdd vdi 0

* bias stand-in: PTAT unit currents (1 uA at 27 C) into diode-connected unit devices; the
* cascode gates from diode-connected cascode-size devices 0.25 V in from the rail
Bi0 vbp 0 I = 1u*(temper+273.15)/300.15
Xdp vbp vbp vdd vdd sky130_fd_pr__pfet_01v8 W=4 L=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
Bi1 vdd vbn I = 1u*(temper+273.15)/300.15
Xdn vbn vbn 0 0 sky130_fd_pr__nfet_01v8 W=2 L=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
Vpc vdd pcs 0.25
Xdpc vbpc vbpc pcs vdd sky130_fd_pr__pfet_01v8 W=4 L=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
Bi2 vbpc 0 I = 1u*(temper+273.15)/300.15
Vnc ncs 0 0.25
Xdnc vbnc vbnc ncs 0 sky130_fd_pr__nfet_01v8 W=2 L=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
Bi3 vdd vbnc I = 1u*(temper+273.15)/300.15

* vr: 16*I0 into the 21 kOhm timing resistor with 1 pF on the node (Norton stand-in)
Bvr 0 vr I = 16u*(temper+273.15)/300.15
Rvr vr 0 21k
Cvr vr 0 1p
* banks: 2.9 pF each, precharged to vr + 10 mV (A) and vr - 10 mV (B) through 1 MOhm
* (2.9 us time constant, so the bank is effectively alone during an 8 ns sample)
Bka bka 0 V = v(vr) + 0.01
Rka bka va 1meg
Cka va 0 2.9p
Bkb bkb 0 V = v(vr) - 0.01
Rkb bkb vb 1meg
Ckb vb 0 2.9p

* logic: 100 ps edges through 100 Ohm. run low to 100 ns (preset); sample A: p1 low
* 1000-1010 ns, sa high 1001-1009 ns; sample B: p1 low 2500-2510 ns, sb high 2501-2509 ns.
* Samples are 1.5 us apart: vcm (300 kOhm * 1 pF) takes a small kick from each sample and
* from the run edge, and vt follows it back over ~1 us; vt is read 1.49 us after each
* sample, and the drift measured before sample A (leakage on X) is taken out of each step.
* Vrdc adds to run for part 2.
* chopper held in one phase here (phi high), so lock_err_mv shows the unchopped offset path
Vphi ch 0 {vdd}
Vphib chb 0 0
Vrun rs 0 PWL(0 0 100n 0 100.1n {vdd})
Vrdc rs2 rs 0
Rrun rs2 run 100
Vp1 ps 0 PWL(0 {vdd} 1000n {vdd} 1000.1n 0 1010n 0 1010.1n {vdd} 2500n {vdd} 2500.1n 0 2510n 0 2510.1n {vdd})
Rp1 ps p1 100
Vsa ss 0 PWL(0 0 1001n 0 1001.1n {vdd} 1009n {vdd} 1009.1n 0)
Rsa ss sa 100
Vsb sbs 0 PWL(0 0 2501n 0 2501.1n {vdd} 2509n {vdd} 2509.1n 0)
Rsb sbs sb 100

Xi vdi 0 vbp vbn vbpc vbnc vr va vb sa sb p1 ch chb run vt kudtick_integ

* vt's loads: two comparators' vt gates (their in at 0, below vt)
Xc1 vdd 0 vbp 0 vt oa kudtick_comp
Xc2 vdd 0 vbp 0 vt ob kudtick_comp
Cwa oa 0 8f
Cwb ob 0 8f

* part 2 elements: DC path for X (open, 1e15 Ohm, during part 1) and the AC probe current
Rbrk xi.x brk 1e15
Voff brk vt 0
Iinj 0 xi.x dc 0 ac 1

.control
set num_threads=1
save vt va vb vr vdd i(vam) xi.x xi.o1 xi.vcm xi.tl xi.fa xi.fb
tran 0.1n 4000n
meas tran vtpre find v(vt) at=95n
meas tran vddm find v(vdd) at=95n
set vhs = "$&vddm"
meas tran vt0 find v(vt) at=995n
meas tran vo0 find v(xi.o1) at=995n
meas tran vtd0 find v(vt) at=700n
meas tran vt1 find v(vt) at=2495n
meas tran vo1 find v(xi.o1) at=2495n
meas tran vt2 find v(vt) at=3995n
meas tran vra find v(vr) at=999n
meas tran vaa find v(va) at=999n
meas tran vrb find v(vr) at=2499n
meas tran vbb find v(vb) at=2499n
let da = vaa - vra
let db = vbb - vrb
let drift = (vt0 - vtd0)/295e-9*1e-6*1e3
* steps with the leakage drift over their 1.5 us taken out
let dvta = vt1 - vt0 - drift*1.5e-3
let dvtb = vt2 - vt1 - drift*1.5e-3
let kmeas = -(dvta - dvtb)/(da - db)
let eoff = dvta + kmeas*da
let lockerr = eoff/kmeas*1e3
* the follower's small-signal gain, from sample A's steps on o1 and vt
let af = (vt1 - vt0)/(vo1 - vo0)
* design k: follower gain * (Cs/Cint) * C/(C+Cs), Cs = 2 fF/um^2*7.15^2 = 102.2 fF,
* Cint = 2 fF/um^2*14.15^2 = 400.4 fF (drawn 7 and 14 um, dw 0.15 um), C = 2.9 pF
let kdes = af*(102.2/400.4)*2.9/(2.9 + 0.1022)
let preda = -kdes*da*1e3
let predb = -kdes*db*1e3
let dvtam = dvta*1e3
let dvtbm = dvtb*1e3
let dam = da*1e3
let dbm = db*1e3
if kmeas <= 0
  echo "ERROR: vt did not move against the bank error"
  quit 1
end
echo "vt_preset_v = $&vtpre"
echo "vt_start_v = $&vt0"
echo "bank_minus_vr_mv = $&dam"
echo "dvt_mv = $&dvtam"
echo "dvt_pred_mv = $&preda"
echo "bank_minus_vr_mv = $&dbm"
echo "dvt_mv = $&dvtbm"
echo "dvt_pred_mv = $&predb"
echo "follower_gain = $&af"
echo "k_design = $&kdes"
echo "k_meas = $&kmeas"
echo "lock_err_mv = $&lockerr"
echo "vt_drift_mv_per_us = $&drift"

* part 2: run high, p1 high (Cs on vr / vcm), X closed to vt through 10 GOhm
alter vrdc dc = $vhs
alter rbrk = 10G
op
let vdda = v(vdd)
let vx0 = v(xi.x)
let iddb = i(vam)*1e6
let marg_top = (vdda - v(xi.tl)) - 0.25
let marg_bot = min(v(xi.tl) - v(xi.fa), v(xi.tl) - v(xi.fb)) - 0.1
let vcmm = min(marg_top, marg_bot)*1e3
let vcmv = v(xi.vcm)
let vtop = v(vt)
set vx0s = "$&vx0"
echo "vcm_v = $&vcmv"
echo "vcm_margin_mv = $&vcmm"
echo "idd_ua = $&iddb"
* gain at vt = 0.15, 0.30, 0.45 V
* (Voff from X's level, then one correction step: the 10 GOhm also carries X's leakage)
foreach vtt 0.15 0.30 0.45
  let vo = $vx0s - $vtt
  set vos = "$&vo"
  alter voff dc = $vos
  op
  let vo = $vos + v(vt) - $vtt
  set vos = "$&vo"
  alter voff dc = $vos
  op
  let vtr = v(vt)
  set vtrs = "$&vtr"
  ac lin 1 1 1
  let g = db(v(xi.o1)/(v(xi.vcm) - v(xi.x)))
  let gm = real(g)
  echo "vt_at_gain_v = $vtrs"
  echo "gain_db = $&gm"
end
* output range: the vt span over which the gain stays >= 70 dB (0.05 V steps)
set vtlo = 9
set vthi = 0
foreach vtt 0.05 0.10 0.15 0.20 0.25 0.30 0.35 0.40 0.45 0.50 0.55 0.60 0.65 0.70 0.75
  let vo = $vx0s - $vtt
  alter voff dc = $&vo
  op
  let vtr = v(vt)
  let o1r = v(xi.o1)
  set vtrs = "$&vtr"
  set o1rs = "$&o1r"
  ac lin 1 1 1
  let g = real(db(v(xi.o1)/(v(xi.vcm) - v(xi.x))))
  echo "sweep: vt = $vtrs V, o1 = $o1rs V, gain = $&g dB"
  if g >= 70
    if $vtrs < $vtlo
      set vtlo = $vtrs
    end
    set vthi = $vtrs
  end
end
echo "vt_min_70db_v = $vtlo"
echo "vt_max_70db_v = $vthi"
.endc
.end
