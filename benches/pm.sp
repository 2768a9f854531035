Kudtick integrator phase margin in its own feedback, every switch state, comparator inputs below and above vt
* Run: signoff sim signoff/kudtick.toml pm --corner tt   (slow, fast)
* kudtick_integ with vt loaded by two kudtick_comp (their in below or above vt). Bias: the
* project's kudtick_bias, enabled at 100 ns (200 ps edge through 1 kOhm) in a 3 us transient that
* shows it settled; the operating point of the AC runs (en held high) must hold the same bias.
* vr and its tap vcm (the OTA's reference, 0.8*vr) come from a real kudtick_timing on the bias
* block's vbps and vbpc, phi held low (source M1 feeds R), both banks in reset, code 12. The bias
* lines also carry the clock generator's 9 units on vbp and on vbn and the core's wires. The integrator's feedback is X -> OTA -> o1 -> Cint -> X (the
* follower to vt sits after it). Method (Blackman's impedance formula, which keeps the
* operating point): a 1 A AC current into X (xi.x) gives Z_closed; the same with both
* folding nodes of the OTA (xi.fa, xi.fb) shorted to AC ground by 1 mF, which nulls the
* input pair's transconductance and leaves every passive path in place, gives Z_dead. Then
* the return ratio T = Z_dead/Z_closed - 1; ugf where |T| falls through 1, pm_deg =
* 180 + phase(T) there. (Nulling o1 instead also grounds Cint's far plate and reads wrong.)
* X is an integrating node with no DC path; a bench-side 10 GOhm from X to vt + Voff gives
* the operating point a DC path (its zero is at 1/(2*pi*10G*0.4p) = 40 Hz, far below the
* 1 kHz start of the sweep); X sits at vcm + offset, so vt = X - Voff (via the follower).

* supply through 50 Ohm, bench-side decoupling
Vsup vsup 0 {vdd}
Rsup vsup vdd 50
Cdec vdd 0 100p

* bias: the project's bias block; Vend adds to the edge for the AC runs (en held high there)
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
* banks: 3 pF each, held at vr through 1 MOhm (DC only; 3 us time constant)
Bbk vbk 0 V = v(vr)
Rba vbk va 1meg
Cba va 0 3p
Rbb vbk vb 1meg
Cbb vb 0 3p

* switch controls: DC levels, changed per state with alter (logic high = the supply)
Vp1 p1 0 0
Vsa sa 0 0
Vsb sb 0 0
* run: low in the bias transient (integrator preset, comparators parked, as on the chip while
* the bias starts; with run high there vt sat near 0 V, level with the comparators' inputs, and
* their outputs drew about 57 uA at fast), high for the AC runs
Vrun run 0 0
* chopper phase: ch high except in the states that flip it
Vphi ch 0 {vdd}
Vphib chb 0 0

Xi vdd 0 vbp vbn vbpc vbnc vr vcm va vb sa sb p1 ch chb run vt kudtick_integ

* vt's loads: two comparators, their in below or above vt (Vin), outputs loaded as in the core
Vin cin 0 0
Rin cin cinr 100
Xc1 vdd 0 vbp run cinr vt oa kudtick_comp
Xc2 vdd 0 vbp run cinr vt ob kudtick_comp
Cwvt vt 0 3.2f
XLa oa vdd 0 0 vdd vdd ya sky130_fd_sc_hd__nand2_1
XLb ob vdd 0 0 vdd vdd yb sky130_fd_sc_hd__nand2_1
Cwa oa 0 5f
Cwb ob 0 5f

* measurement elements
Rbrk xi.x brk 10G
Voff brk vt 0
Iinj 0 xi.x dc 0 ac 1
* nulling capacitors on the folding nodes, 1e-18 F (none) or 1 mF (null)
Cdead xi.fb 0 1e-18
Cdea2 xi.fa 0 1e-18

.control
set num_threads=1
* no device bypass here (the configuration sets bypass=1 for the whole-circuit transients): with
* it the operating point below kept the bias core in its zero-current state (vdd - vbp 0.84 V off
* the transient's); this bench is small, so bypass saved nothing anyway
option bypass=0
save xi.x vt vdd vbp vcm xi.tl xi.fa xi.fb
tran 1n 3u
let vddm = -1e30
let vbpt = -1e30
meas tran vddm avg v(vdd) from=2.9u to=3u
meas tran vbpt avg v(vbp) from=2.9u to=3u
if vddm < -1e29 | vbpt < -1e29
  echo "ERROR: a measure of the bias transient found nothing"
  quit 1
end
set vhs = "$&vddm"
let vsgt = vddm - vbpt
set vsgts = "$&vsgt"
alter vend dc = $vhs
alter vrun dc = $vhs
op
* compared as vdd - vbp, the units' |Vgs|: vdd itself moves with the bench's load current
* through the supply resistance
let dvsg = abs(v(vdd) - v(vbp) - $vsgts)*1e3
echo "op_vsg_diff_mv = $&dvsg"
if dvsg > 5
  echo "ERROR: the operating point found another bias state than the transient"
  quit 1
end
* states: 1 p1 on vr, 2 the same with in above vt, 3/4 sa (Cs on bank A), 5/6 sb (bank B),
* 7/8 all switches open (highest feedback factor), odd = comparator in at 0 (below vt),
* even = in at 1.5 V (above vt); 9/10 p1 with vt moved to 0.15 V and 0.45 V; 11/12 p1 and
* all open with the chopper in its other phase (phi low)
set names = ( p1_inlow p1_inhigh sa_inlow sa_inhigh sb_inlow sb_inhigh open_inlow open_inhigh p1_vt015 p1_vt045 p1_phi0 open_phi0 )
foreach k 1 2 3 4 5 6 7 8 9 10 11 12
  alter vphi dc = $vhs
  alter vphib dc = 0
  if $k > 10
    alter vphi dc = 0
    alter vphib dc = $vhs
  end
  alter vp1 dc = 0
  alter vsa dc = 0
  alter vsb dc = 0
  alter vin dc = 0
  alter voff dc = 0
  if $k = 1 | $k = 2 | $k = 9 | $k = 10 | $k = 11
    alter vp1 dc = $vhs
  end
  if $k = 3 | $k = 4
    alter vsa dc = $vhs
  end
  if $k = 5 | $k = 6
    alter vsb dc = $vhs
  end
  if $k = 2 | $k = 4 | $k = 6 | $k = 8
    alter vin dc = 1.5
  end
  if $k = 9 | $k = 10
*   place vt at 0.15 / 0.45 V from X's level in this state (vt = X - Voff)
    op
    let vxk = v(xi.x)
    let vok = vxk - 0.15
    if $k = 10
      let vok = vxk - 0.45
    end
    set voks = "$&vok"
    alter voff dc = $voks
*   one correction step: the 10 GOhm also carries X's leakage, which moves with Voff
    op
    let vok = $voks + v(vt) - 0.15
    if $k = 10
      let vok = $voks + v(vt) - 0.45
    end
    set voks = "$&vok"
    alter voff dc = $voks
  end
  op
  let vtop = v(vt)
  let vcmv = v(vcm)
  let marg_top = (v(vdd) - v(xi.tl)) - 0.25
  let marg_bot = min(v(xi.tl) - v(xi.fa), v(xi.tl) - v(xi.fb)) - 0.1
  let vcmm = min(marg_top, marg_bot)*1e3
  echo "state: $names[$k]"
  echo "vt_op_v = $&vtop"
  echo "vcm_v = $&vcmv"
  echo "vcm_margin_mv = $&vcmm"
  alter cdead = 1e-18
  alter cdea2 = 1e-18
  ac dec 20 1k 1g
  let zc = v(xi.x)
  set pc = $curplot
  alter cdead = 1e-3
  alter cdea2 = 1e-3
  ac dec 20 1k 1g
  let t = v(xi.x)/{$pc}.zc - 1
  let mag = abs(t)
  let ph = 180/pi*cph(t)
  let ugf = -1e30
  let phu = -1e30
  meas ac ugf when mag=1 fall=1
  meas ac phu find ph when mag=1 fall=1
  if ugf < -1e29 | phu < -1e29
    echo "ERROR: the return ratio did not cross 1 in state $names[$k]"
    quit 1
  end
  let pm = 180 + phu
  let ugfm = ugf/1e6
  echo "pm_deg = $&pm"
  echo "ugf_mhz = $&ugfm"
end
.endc
.end
