* forced: the whole oscillator with a forced mismatch between its two timing sources and a forced
* offset on the OTA's input pair (DR-7, FC-4); rows forced_source and forced_offset
* The two equal sources each ramp their bank and feed R in the other half, and the OTA is chopped,
* so either error enters the A and B half-periods with opposite signs: the duty cycle takes it and
* the period should not. Four cases in turn, one circuit, each after `reset` (which drops every
* `alter`, so each case carries only its own forcing; checked, see below):
*   0 nominal
*   1 source A (XM1, which ramps CA while phi = 1) with 2 % more current than source B
*   2 the OTA's input pair with a +10 mV offset (delvto +10 mV on Xpa)
*   3 the same with -10 mV
* Each case is measured as the osc bench measured until 2026-12-25 (it now takes 16 periods from a
* window start set by corner): 32 whole periods from the first rising
* CLK crossing after 2.5 us (3.5 us below 1.7 V), err_pct against 1/(2RC) with R and C read from the
* oscillator's own devices, duty_pct, and drift_pct (last 16 periods against the first 16).
* Printed: err_pct, duty_pct and drift_pct of every case (in case order), then
*   dsrc_pct   err_pct(case 1) - err_pct(case 0), in points (row forced_source)
*   dota_pct   err_pct(case 2) - err_pct(case 0), then err_pct(case 3) - err_pct(case 0) (row
*              forced_offset; both values are judged)
*   dduty_src_pct, dduty_ota_pct  the same differences of duty_pct
* Run at tt (2026-12-24, 40 minutes): dsrc_pct +0.022 with the duty cycle 0.50 point lower (met);
* dota_pct +0.296 and -0.396 with the duty cycle 0.05 and 0.15 point off (missed: the chopper takes
* out most of the offset but not all; design notes).
* What the forcings stand for (bench-side means: `alter` of kit device instance parameters from
* .control; nothing in circuit/ changes):
* - Source A is one kit device with m=16 (the 16 drawn units simulated as one instance, see
*   kudtick_timing), so one `alter` moves every unit alike. Its threshold (delvto) is moved by
*   +1.536 mV on top of what the kit gives it (0 at tt without mismatch), which raised its current
*   2.00 % against source B in a 1 us check run of this circuit at tt (bias running, run still
*   low): I(XM1)/I(XM2) 1.00004 -> 1.02005, I(XM2) unchanged to 0.01 %; that is gm/Id = 13 /V. Its
*   cascode XM1C is left as built. A wider W was tried first: +2 % of W gave only +1.23 % of
*   current (most likely the model's narrow-width threshold term), and +3.25 % gave +2.00 %, but
*   ngspice then prints "Error: no model available" (its bin search reads the altered W without
*   the kit's 1e-6 scale, although the device takes the scaled W), which voids the run.
* - The offset: delvto of one pair device Xpa moved by 10 mV on top of what the kit gives it (0 at
*   tt without mismatch). Same check run, integrator preset as a unity buffer (x - vcm is the
*   OTA's offset): x - vcm +2.318 mV -> -7.607 mV for +10 mV, a 9.93 mV input offset (-10 mV was
*   not checked apart).
* - `reset` drops an `alter`: the check runs read the altered values back after a reset as built,
*   a run after the reset repeated the nominal to 1e-13, and one with only XM1 altered after a
*   reset that followed both forcings read the nominal offset again (x - vcm 2.325 mV); so each
*   case below carries only its own forcing.
.include circuit/kudtick.spice

* supply through a bond and rail resistance
vsup sup 0 {vdd}
rsup sup vdda 1
* enable: low at start, raised at 100 ns with a 200 ps edge through 1 kOhm
ven en_src 0 pulse(0 {vdd} 100n 200p 200p 1 2)
ren en_src en 1k
* trim code 12 (01100) through 1 kOhm from the rails
vtrh trh 0 {vdd}
rt0 trim0 0 1k
rt1 trim1 0 1k
rt2 trim2 trh 1k
rt3 trim3 trh 1k
rt4 trim4 0 1k

* run length as the osc bench: 32 periods from 2.5 us (3.5 us at 1.62 V)
.param tstop = {vdd < 1.7 ? 9.0u : 6.7u}
.tran 1n {tstop}

xdut vdda 0 en trim0 trim1 trim2 trim3 trim4 clk kudtick

* CLK load: one kit flip-flop clock pin plus 50 fF of clock wire; the flop toggles (D from its Q
* through a kit inverter), so every node of the load is driven
vff vff 0 {vdd}
xff clk ffd 0 0 vff vff ffq sky130_fd_sc_hd__dfxtp_1
xfi ffq 0 0 vff vff ffd sky130_fd_sc_hd__inv_1
cwclk clk 0 50f

.control
set num_threads=1
foreach k 0 1 2 3
  reset
  * the forcing of this case, on the device values as built (read after the reset)
  if $k eq 1
    let d0 = @m.xdut.xtim.xm1.msky130_fd_pr__pfet_01v8[delvto]
    alter @m.xdut.xtim.xm1.msky130_fd_pr__pfet_01v8[delvto] = d0 + 0.001536
    let df = @m.xdut.xtim.xm1.msky130_fd_pr__pfet_01v8[delvto]
    echo "case 1: delvto of XM1 $&d0 -> $&df V"
  end
  if $k eq 2
    let d0 = @m.xdut.xcore.xint.xpa.msky130_fd_pr__pfet_01v8[delvto]
    alter @m.xdut.xcore.xint.xpa.msky130_fd_pr__pfet_01v8[delvto] = d0 + 0.010
    let df = @m.xdut.xcore.xint.xpa.msky130_fd_pr__pfet_01v8[delvto]
    echo "case 2: delvto of Xpa $&d0 -> $&df V"
  end
  if $k eq 3
    let d0 = @m.xdut.xcore.xint.xpa.msky130_fd_pr__pfet_01v8[delvto]
    alter @m.xdut.xcore.xint.xpa.msky130_fd_pr__pfet_01v8[delvto] = d0 - 0.010
    let df = @m.xdut.xcore.xint.xpa.msky130_fd_pr__pfet_01v8[delvto]
    echo "case 3: delvto of Xpa $&d0 -> $&df V"
  end
  save v(sup) v(clk) v(xdut.vr) @r.xdut.xtim.xrb.rbody[i]
  run
  * every measure starts at a value no run can give; one still there found nothing
  set mlist = ( vsupv t1 tm t2 tf vravg iravg )
  foreach m $mlist
    let $m = -1e30
  end
  meas tran vsupv find v(sup) at=50n
  let vh = vsupv/2
  let tw = 2.5e-6
  if vsupv lt 1.7
    let tw = 3.5e-6
  end
  * 32 whole periods from the first rising CLK crossing after tw, counted edge by edge
  meas tran t1 when v(clk)=$&vh rise=1 td=$&tw
  meas tran tm when v(clk)=$&vh rise=17 td=$&tw
  meas tran t2 when v(clk)=$&vh rise=33 td=$&tw
  meas tran tf when v(clk)=$&vh fall=1 from=$&t1
  * R from the oscillator's own resistor: vr over the current in its lower piece
  meas tran vravg avg v(xdut.vr) from=$&t1 to=$&t2
  meas tran iravg avg @r.xdut.xtim.xrb.rbody[i] from=$&t1 to=$&t2
  foreach m $mlist
    if $m lt -1e29
      echo "ERROR: case $k: measure $m found nothing"
      quit 1
    end
  end
  let tp = (t2 - t1)/32
  let f = 1/tp
  let f1 = 16/(tm - t1)
  let f2 = 16/(t2 - tm)
  let r = vravg/iravg
  * C: mean of the two banks at code 12, from the oscillator's own capacitors, the off groups 1, 2
  * and 16 as their units in series with their switch's drain junction (as the osc bench)
  let cga = @c.xdut.xtim.xca_fix.c1[capacitance] + @c.xdut.xtim.xca_b2.c1[capacitance] + @c.xdut.xtim.xca_b3.c1[capacitance]
  let cgb = @c.xdut.xtim.xcb_fix.c1[capacitance] + @c.xdut.xtim.xcb_b2.c1[capacitance] + @c.xdut.xtim.xcb_b3.c1[capacitance]
  let ua0 = @c.xdut.xtim.xca_b0.c1[capacitance]
  let ua1 = @c.xdut.xtim.xca_b1.c1[capacitance]
  let ua4 = @c.xdut.xtim.xca_b4.c1[capacitance]
  let ub0 = @c.xdut.xtim.xcb_b0.c1[capacitance]
  let ub1 = @c.xdut.xtim.xcb_b1.c1[capacitance]
  let ub4 = @c.xdut.xtim.xcb_b4.c1[capacitance]
  let ja0 = @m.xdut.xtim.xka0.msky130_fd_pr__nfet_01v8[capbd]
  let ja1 = @m.xdut.xtim.xka1.msky130_fd_pr__nfet_01v8[capbd]
  let ja4 = @m.xdut.xtim.xka4.msky130_fd_pr__nfet_01v8[capbd]
  let jb0 = @m.xdut.xtim.xkb0.msky130_fd_pr__nfet_01v8[capbd]
  let jb1 = @m.xdut.xtim.xkb1.msky130_fd_pr__nfet_01v8[capbd]
  let jb4 = @m.xdut.xtim.xkb4.msky130_fd_pr__nfet_01v8[capbd]
  let ca = cga + ua0*ja0/(ua0+ja0) + ua1*ja1/(ua1+ja1) + ua4*ja4/(ua4+ja4)
  let cb = cgb + ub0*jb0/(ub0+jb0) + ub1*jb1/(ub1+jb1) + ub4*jb4/(ub4+jb4)
  let c = (ca + cb)/2
  let err = 100*(f*2*r*c - 1)
  let duty = 100*(tf - t1)/tp
  let drift = 100*(f2/f1 - 1)
  let fm = f/1e6
  echo "case $k: f_mhz $&fm"
  echo "err_pct = $&err"
  echo "duty_pct = $&duty"
  echo "drift_pct = $&drift"
  * vectors stay with their plot: carry each case's figures as variables
  set err$k = "$&err"
  set duty$k = "$&duty"
end
let dsrc = $err1 - $err0
let dota2 = $err2 - $err0
let dota3 = $err3 - $err0
let ddsrc = $duty1 - $duty0
let ddota2 = $duty2 - $duty0
let ddota3 = $duty3 - $duty0
echo "dsrc_pct = $&dsrc"
echo "dota_pct = $&dota2"
echo "dota_pct = $&dota3"
echo "dduty_src_pct = $&ddsrc"
echo "dduty_ota_pct = $&ddota2"
echo "dduty_ota_pct = $&ddota3"
.endc
.end
