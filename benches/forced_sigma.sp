* forced_sigma: the lock error's sigma under mismatch by block, from sensitivities (FC-4)
* The whole oscillator at tt, measured in each case as the osc bench measured until 2026-12-25 (32 whole
* periods from the first rising CLK crossing after 2.5 us, err_pct against 1/(2RC) from the
* oscillator's own devices, duty_pct, drift_pct). Case 0 is nominal; each later case moves the
* threshold (delvto, on top of what the kit gives it: 0 at tt without mismatch) of ONE device of
* one matched group by the kit's one-sigma Vt mismatch of that device, after a `reset` that drops
* the previous case's `alter` (checked: benches/forced.sp header):
*   1 sinks    OTA folding sink Xsa (nfet W=2 L=2, m=2 drawn as one instance, mult=1): 1.8929 mV
*   2 mirror   OTA PMOS mirror Xta (pfet W=4 L=4): 1.4640 mV
*   3 cmpa     comparator A's input pair, Xp1 (va side; pfet W=3.3 L=0.15): 8.3234 mV
*   4 cmpb     comparator B's input pair, Xp1 (vb side): 8.3234 mV
*   5 pair     OTA input pair Xpa (pfet W=20 L=0.5): 1.8518 mV
*   6 src      timing source A, XM1 (pfet W=4 L=2, m=16 with mult=16): 0.5176 mV
* Where the sigmas come from: the kit's models (libs.tech/combined/continuous/models_fet.spice,
* which the sign-off runs include) give each fet a delvto term
*   sw_mm_vth0 * mismatch_factor * MC_MM_SWITCH * AGAUSS(0,1,1) / sqrt(l*w*mult)   (l, w in um)
* with sw_mm_vth0 = 5.856 mV*um for pfet_01v8 and 3.356 mV*um for nfet_01v8 (models_global.spice),
* mismatch_factor 1; for nfet_01v8 the term is also multiplied by the geometry factor
* (0.008*8/l+0.992)*(0.035*7/w+0.965)*(0.001*56/(w*l)+0.999), 1.1281 at W=2 L=2. mult is the
* instance's own (the sources carry mult=16; the sinks m=2 with mult=1 draw one value for both
* units, which is what the mismatch row simulated). Their threshold is the only fet mismatch the kit
* draws (its deltox term is commented out).
* Printed per group G (sinks, mirror, cmpa, cmpb, pair, src), as soon as its case is done:
*   derr_G_pct   err_pct(case) - err_pct(nominal), points per one sigma of one device
*   dduty_G_pct  the same for duty_pct
*   sig_G_pct    |derr_G| * sqrt(2): the group's sigma of the lock, both devices of the pair drawing
*                (for the sources, both sources)
* and at the end sig_rss_pct, the root sum of squares of the six, to set against the mismatch row's
* sigma (0.415 % at tt over its 30 seeds). The groups that benches/forced.sp does not force come
* first; pair and src last, since the forced deck's 10 mV and 2 % cases bear on them too.
* Run at tt (2026-12-24, 63 minutes): sig_*_pct mirror 0.246, sinks 0.122, pair 0.089, src 0.020,
* cmpa 0.019, cmpb 0.009; sig_rss_pct 0.290 against the mismatch row's 0.415 (design notes).
* Not forced: the follower (Xsf and its sink; it shifts vt for both halves alike, which the loop
* absorbs as it absorbs the follower's static Vgs), the OTA's cascodes and tail, the comparators'
* mirrors and second stages, the steering and sampling switches, and the resistor and the MIM
* capacitors (R and C are read from the oscillator's own devices). So the root sum of squares leaves
* out whatever those carry, and each sensitivity is a linear estimate from one sign of a one-sigma
* step.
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
foreach k 0 1 2 3 4 5 6
  reset
  if $k eq 1
    * sinks: one device up by one sigma
    let d0 = @m.xdut.xcore.xint.xsa.msky130_fd_pr__nfet_01v8[delvto]
    alter @m.xdut.xcore.xint.xsa.msky130_fd_pr__nfet_01v8[delvto] = d0 + 0.0018929
    let df = @m.xdut.xcore.xint.xsa.msky130_fd_pr__nfet_01v8[delvto]
    echo "case $k (sinks): delvto $&d0 -> $&df V"
  end
  if $k eq 2
    * mirror: one device up by one sigma
    let d0 = @m.xdut.xcore.xint.xta.msky130_fd_pr__pfet_01v8[delvto]
    alter @m.xdut.xcore.xint.xta.msky130_fd_pr__pfet_01v8[delvto] = d0 + 0.0014640
    let df = @m.xdut.xcore.xint.xta.msky130_fd_pr__pfet_01v8[delvto]
    echo "case $k (mirror): delvto $&d0 -> $&df V"
  end
  if $k eq 3
    * cmpa: one device up by one sigma
    let d0 = @m.xdut.xcore.xcmpa.xp1.msky130_fd_pr__pfet_01v8[delvto]
    alter @m.xdut.xcore.xcmpa.xp1.msky130_fd_pr__pfet_01v8[delvto] = d0 + 0.0083234
    let df = @m.xdut.xcore.xcmpa.xp1.msky130_fd_pr__pfet_01v8[delvto]
    echo "case $k (cmpa): delvto $&d0 -> $&df V"
  end
  if $k eq 4
    * cmpb: one device up by one sigma
    let d0 = @m.xdut.xcore.xcmpb.xp1.msky130_fd_pr__pfet_01v8[delvto]
    alter @m.xdut.xcore.xcmpb.xp1.msky130_fd_pr__pfet_01v8[delvto] = d0 + 0.0083234
    let df = @m.xdut.xcore.xcmpb.xp1.msky130_fd_pr__pfet_01v8[delvto]
    echo "case $k (cmpb): delvto $&d0 -> $&df V"
  end
  if $k eq 5
    * pair: one device up by one sigma
    let d0 = @m.xdut.xcore.xint.xpa.msky130_fd_pr__pfet_01v8[delvto]
    alter @m.xdut.xcore.xint.xpa.msky130_fd_pr__pfet_01v8[delvto] = d0 + 0.0018518
    let df = @m.xdut.xcore.xint.xpa.msky130_fd_pr__pfet_01v8[delvto]
    echo "case $k (pair): delvto $&d0 -> $&df V"
  end
  if $k eq 6
    * src: one device up by one sigma
    let d0 = @m.xdut.xtim.xm1.msky130_fd_pr__pfet_01v8[delvto]
    alter @m.xdut.xtim.xm1.msky130_fd_pr__pfet_01v8[delvto] = d0 + 0.0005176
    let df = @m.xdut.xtim.xm1.msky130_fd_pr__pfet_01v8[delvto]
    echo "case $k (src): delvto $&d0 -> $&df V"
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
  * each group's figures as soon as its case is done, so a run stopped early still shows them
  if $k eq 1
    let derr = err - $err0
    let dduty = duty - $duty0
    let sig = abs(derr)*sqrt(2)
    echo "derr_sinks_pct = $&derr"
    echo "dduty_sinks_pct = $&dduty"
    echo "sig_sinks_pct = $&sig"
    set sig1 = "$&sig"
  end
  if $k eq 2
    let derr = err - $err0
    let dduty = duty - $duty0
    let sig = abs(derr)*sqrt(2)
    echo "derr_mirror_pct = $&derr"
    echo "dduty_mirror_pct = $&dduty"
    echo "sig_mirror_pct = $&sig"
    set sig2 = "$&sig"
  end
  if $k eq 3
    let derr = err - $err0
    let dduty = duty - $duty0
    let sig = abs(derr)*sqrt(2)
    echo "derr_cmpa_pct = $&derr"
    echo "dduty_cmpa_pct = $&dduty"
    echo "sig_cmpa_pct = $&sig"
    set sig3 = "$&sig"
  end
  if $k eq 4
    let derr = err - $err0
    let dduty = duty - $duty0
    let sig = abs(derr)*sqrt(2)
    echo "derr_cmpb_pct = $&derr"
    echo "dduty_cmpb_pct = $&dduty"
    echo "sig_cmpb_pct = $&sig"
    set sig4 = "$&sig"
  end
  if $k eq 5
    let derr = err - $err0
    let dduty = duty - $duty0
    let sig = abs(derr)*sqrt(2)
    echo "derr_pair_pct = $&derr"
    echo "dduty_pair_pct = $&dduty"
    echo "sig_pair_pct = $&sig"
    set sig5 = "$&sig"
  end
  if $k eq 6
    let derr = err - $err0
    let dduty = duty - $duty0
    let sig = abs(derr)*sqrt(2)
    echo "derr_src_pct = $&derr"
    echo "dduty_src_pct = $&dduty"
    echo "sig_src_pct = $&sig"
    set sig6 = "$&sig"
  end
end
let rss = sqrt($sig1^2 + $sig2^2 + $sig3^2 + $sig4^2 + $sig5^2 + $sig6^2)
echo "sig_rss_pct = $&rss"
.endc
.end
