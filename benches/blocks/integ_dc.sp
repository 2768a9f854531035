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
* vcm_margin_mv is the input pair's room at the tap's level (vcm = 0.8*vr, printed as vcm_v).
* Bias: kudtick_bias enabled at 100 ns (200 ps edge through 1 kOhm). vr and vcm come from a real
* kudtick_timing on the bias block's vbps and vbpc, phi held low (source M1 feeds R; M2 runs into
* bank B, held in reset with bank A), code 12. The bias lines carry, beside the integrator, the
* two comparators on vt and the timing block, the clock generator's 9 units on vbp and on vbn,
* and the core's wires (kudtick.spice). The preset runs from 2 us, when the bias has settled; the
* operating point of part 2 must hold the bias the transient settled to.

* supply through 50 Ohm with bench-side decoupling; Vam measures the block alone
Vsup vsup 0 {vdd}
Rsup vsup vdd 50
Cdec vdd 0 100p
Vam vdd vdi 0

* bias: the project's bias block; Vend adds to the edge for part 2 (en held high there)
Ven ens 0 PULSE(0 {vdd} 100n 200p 200p 1 2)
Vend ens2 ens 0
Ren ens2 en 1k
Xbias vdd 0 en vbp vbn vbpc vbnc bias_ok vbps kudtick_bias
Xok bias_ok 0 0 vdd vdd okb sky130_fd_sc_hd__inv_1
* the clock generator's unit gates and the core's wires on the bias lines
Xgp vdd vbp vdd vdd sky130_fd_pr__pfet_01v8 W=4 L=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 m=9
Xgn 0 vbn 0 0 sky130_fd_pr__nfet_01v8 W=2 L=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=9
Cwp vbp 0 20f
Cwn vbn 0 20f
Cwpc vbpc 0 20f
Cwnc vbnc 0 20f
Cwps vbps 0 8f

* vr and its tap vcm from the timing block, static: phi low, both banks in reset, code 12
Vlo lo 0 0
Vhi hi 0 {vdd}
Xtim vdd 0 vbps vbpc lo hi hi hi t0 t1 t2 t3 t4 vr vcm tva tvb kudtick_timing
Rt0 t0 lo 1k
Rt1 t1 lo 1k
Rt2 t2 hi 1k
Rt3 t3 hi 1k
Rt4 t4 lo 1k
Cwvr vr 0 8f
Cwvcm vcm 0 8f
* banks: 2.9 pF each, precharged to vr + 10 mV (A) and vr - 10 mV (B). vr rises only with the
* bias, so the precharge path is 10 kOhm (29 ns) until 2.5 us and 1 MOhm after (2.9 us, so the
* bank is effectively alone during an 8 ns sample): a bench switch, opened by Vpre
Bka bka 0 V = v(vr) + 0.01
Ska bka va pre 0 prech
Cka va 0 2.9p
Bkb bkb 0 V = v(vr) - 0.01
Skb bkb vb pre 0 prech
Ckb vb 0 2.9p
Vpre pre 0 PWL(0 1 2500n 1 2500.1n 0)
.model prech sw vt=0.5 vh=0.1 ron=10k roff=1meg

* logic: 100 ps edges through 100 Ohm. run low to 2000 ns (preset); sample A: p1 low
* 2900-2910 ns, sa high 2901-2909 ns; sample B: p1 low 4400-4410 ns, sb high 4401-4409 ns.
* Samples are 1.5 us apart and vt is read 1.49 us after each sample; the drift measured before
* sample A (leakage on X) is taken out of each step. Vrdc adds to run for part 2.
* chopper held in one phase here (phi high), so lock_err_mv shows the unchopped offset path
Vphi ch 0 {vdd}
Vphib chb 0 0
Vrun rs 0 PWL(0 0 2000n 0 2000.1n {vdd})
Vrdc rs2 rs 0
Rrun rs2 run 100
Vp1 ps 0 PWL(0 {vdd} 2900n {vdd} 2900.1n 0 2910n 0 2910.1n {vdd} 4400n {vdd} 4400.1n 0 4410n 0 4410.1n {vdd})
Rp1 ps p1 100
Vsa ss 0 PWL(0 0 2901n 0 2901.1n {vdd} 2909n {vdd} 2909.1n 0)
Rsa ss sa 100
Vsb sbs 0 PWL(0 0 4401n 0 4401.1n {vdd} 4409n {vdd} 4409.1n 0)
Rsb sbs sb 100

Xi vdi 0 vbp vbn vbpc vbnc vr vcm va vb sa sb p1 ch chb run vt kudtick_integ

* vt's loads: two comparators' vt gates (their in at 0, below vt; run as the integrator's) and
* the core's wire
Xc1 vdd 0 vbp run 0 vt oa kudtick_comp
Xc2 vdd 0 vbp run 0 vt ob kudtick_comp
Cwvt vt 0 3.2f
Cwa oa 0 8f
Cwb ob 0 8f

* part 2 elements: DC path for X (open, 1e15 Ohm, during part 1) and the AC probe current
Rbrk xi.x brk 1e15
Voff brk vt 0
Iinj 0 xi.x dc 0 ac 1

.control
set num_threads=1
save vt va vb vr vcm vdd vbp i(vam) xi.x xi.o1 xi.tl xi.fa xi.fb
tran 0.1n 5900n
* every measure starts at a value no run can give; one still there found nothing
set mlist = ( vtpre vddm vbpt vt0 vo0 vtd0 vt1 vo1 vt2 vra vaa vrb vbb )
foreach m $mlist
  let $m = -1e30
end
meas tran vtpre find v(vt) at=1995n
meas tran vddm find v(vdd) at=1995n
meas tran vbpt find v(vbp) at=1995n
meas tran vt0 find v(vt) at=2895n
meas tran vo0 find v(xi.o1) at=2895n
meas tran vtd0 find v(vt) at=2600n
meas tran vt1 find v(vt) at=4395n
meas tran vo1 find v(xi.o1) at=4395n
meas tran vt2 find v(vt) at=5895n
meas tran vra find v(vr) at=2899n
meas tran vaa find v(va) at=2899n
meas tran vrb find v(vr) at=4399n
meas tran vbb find v(vb) at=4399n
foreach m $mlist
  if $m < -1e29
    echo "ERROR: measure $m found nothing"
    quit 1
  end
end
set vhs = "$&vddm"
let vsgt = vddm - vbpt
set vsgts = "$&vsgt"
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

* part 2: en and run high, p1 high (Cs on vr / vcm), X closed to vt through 10 GOhm
alter vend dc = $vhs
alter vrdc dc = $vhs
alter rbrk = 10G
op
* compared as vdd - vbp, the units' |Vgs|: vdd itself moves with the bench's load current
* through the supply resistance
let dvsg = abs(v(vdd) - v(vbp) - $vsgts)*1e3
echo "op_vsg_diff_mv = $&dvsg"
if dvsg > 5
  echo "ERROR: the operating point found another bias state than the transient"
  quit 1
end
let vdda = v(vdd)
let vx0 = v(xi.x)
let iddb = i(vam)*1e6
let marg_top = (vdda - v(xi.tl)) - 0.25
let marg_bot = min(v(xi.tl) - v(xi.fa), v(xi.tl) - v(xi.fb)) - 0.1
let vcmm = min(marg_top, marg_bot)*1e3
let vcmv = v(vcm)
let tapr = v(vcm)/v(vr)
let vtop = v(vt)
set vx0s = "$&vx0"
echo "vcm_v = $&vcmv"
echo "tap_ratio = $&tapr"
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
  let g = db(v(xi.o1)/(v(vcm) - v(xi.x)))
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
  let g = real(db(v(xi.o1)/(v(vcm) - v(xi.x))))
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
