Kudtick integrator phase margin in its own feedback, every switch state, comparator inputs below and above vt
* Run: signoff sim signoff/kudtick.toml pm --corner tt   (slow, fast)
* kudtick_integ with vt loaded by two kudtick_comp (their in below or above vt), the bias
* from a bench-side stand-in. The integrator's feedback is X -> OTA -> o1 -> Cint -> X (the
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

* bias stand-in: PTAT unit currents (1 uA at 27 C) into diode-connected unit devices; the
* cascode gates from diode-connected cascode-size devices 0.25 V in from the rail, so the
* units under / over the block's cascodes see |Vds| = 0.25 V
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

* vr: 16*I0 into the 21 kOhm timing resistor, with 1 pF on the node (Norton stand-in)
Bvr 0 vr I = 16u*(temper+273.15)/300.15
Rvr vr 0 21k
Cvr vr 0 1p
* banks: 3 pF each, held near vr through 1 MOhm (DC only; 3 us time constant)
Vbk vbk 0 0.33
Rba vbk va 1meg
Cba va 0 3p
Rbb vbk vb 1meg
Cbb vb 0 3p

* switch controls: DC levels, changed per state with alter (logic high = the supply)
Vp1 p1 0 0
Vsa sa 0 0
Vsb sb 0 0
Vrun run 0 {vdd}
* chopper phase: ch high except in the states that flip it
Vphi ch 0 {vdd}
Vphib chb 0 0

Xi vdd 0 vbp vbn vbpc vbnc vr va vb sa sb p1 ch chb run vt kudtick_integ

* vt's loads: two comparators, their in below or above vt (Vin), outputs loaded as in the core
Vin cin 0 0
Rin cin cinr 100
Xc1 vdd 0 vbp cinr vt oa kudtick_comp
Xc2 vdd 0 vbp cinr vt ob kudtick_comp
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
save xi.x vt vdd
op
let vh = v(vdd)
set vhs = "$&vh"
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
  echo "state: $names[$k]"
  echo "vt_op_v = $&vtop"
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
  meas ac ugf when mag=1 fall=1
  meas ac phu find ph when mag=1 fall=1
  let pm = 180 + phu
  let ugfm = ugf/1e6
  echo "pm_deg = $&pm"
  echo "ugf_mhz = $&ugfm"
end
.endc
.end
