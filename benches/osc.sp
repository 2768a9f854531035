* osc: the whole Kudtick oscillator at the typical trim code; rows f_err, mismatch, function_tt, function, current, osc_window
* f_mhz over 16 whole periods counted by CLK crossings from the first rising edge after 2.3 us
* (4.2 us at 1.62 V, 3.6 us at 1.98 V); a run with fewer whole periods than that fails (its last
* crossing is not found). The run's length follows the oscillator's own R*C, read before the transient (tstop_us).
* err_pct against 1/(2RC) with R and C read from the oscillator's own devices; idd_ua over the same
* periods.
* The window is shown settled: f_first_mhz and f_last_mhz are its first and last 8 periods, and
* drift_pct their difference. For the record: vt_v, vr_v, margin_ns, va_start_mv, duty_pct, r_kohm, c_pf.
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

* run length: set in .control from R*C read at this corner and temperature (tran line there)

xdut vdda 0 en trim0 trim1 trim2 trim3 trim4 clk kudtick

* CLK load: one kit flip-flop clock pin plus 50 fF of clock wire; the flop toggles (D from its Q
* through a kit inverter), so every node of the load is driven
vff vff 0 {vdd}
xff clk ffd 0 0 vff vff ffq sky130_fd_sc_hd__dfxtp_1
xfi ffq 0 0 vff vff ffd sky130_fd_sc_hd__inv_1
cwclk clk 0 50f

.control
set num_threads=1
* ---- run length, from the oscillator's own R and C, read before the transient at an operating
* point with EN low. That point serves only these reads: the transient computes its own start,
* from EN low (EN rises at 100 ns).
op
* window start: 2.3 us at 1.8 V, 4.2 us at 1.62 V, 3.6 us at 1.98 V. bias_ok waits for the settled
* current (kudtick_bias), so run rises with vr within a few hundredths of a % of its final value,
* about 1.3, 1.9 and 0.9 us after time 0 at tt, slow and fast; the loop then works off the
* preset's error (vt/vr 0.821 against a lock at 0.825 / 0.810 / 0.838) and the CLK release's
* step. The per-period frequency from raw crossings (4-period means, against the run's last 20
* periods) is within 0.01 % from about 2.3, 3.6-4.2 and 1.9 us at tt, slow and fast, and from 3.6 us
* at ff, 1.98 V, -20 C with R and C high, where the lock sits at vt/vr 0.850, 3.5 % above the preset
* (review/crossings.toml; design notes)
let tw = 2.3e-6
if v(sup) lt 1.7
  let tw = 4.2e-6
end
if v(sup) gt 1.9
  let tw = 3.6e-6
end
* R: the timing resistor's two res_high_po pieces, XRT and XRB, each a head and a body in the kit's
* model. With EN low only leakage flows in them, and not the same in both (the tap leaks), so each
* resistor is read alone as p/i^2: its resistance at this corner and temperature ([resistance]
* leaves out the body's temperature coefficient). At tt this equals the transient's vr over
* current to 5 digits.
let rxt = @r.xdut.xtim.xrt.rhead[p]/@r.xdut.xtim.xrt.rhead[i]^2 + @r.xdut.xtim.xrt.rbody[p]/@r.xdut.xtim.xrt.rbody[i]^2
let rxb = @r.xdut.xtim.xrb.rhead[p]/@r.xdut.xtim.xrb.rhead[i]^2 + @r.xdut.xtim.xrb.rbody[p]/@r.xdut.xtim.xrb.rbody[i]^2
let rop = rxt + rxb
* C: the same reads as c_pf's after the transient (see there), with the off groups' junctions at
* this operating point, 0 V. c_pf keeps those at the end of the run: C read here came out 0.004 %
* higher (tt, slow), which would have moved err_pct by +0.004 to +0.007 point.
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
let cop = (ca + cb)/2
* stop: the window's start, one period to its first rising edge and 16 whole periods, each 2RC,
* plus 8 % (the loop can settle a little slow, and mismatch moves f by a few %). A run whose R or C
* could not be read has no stop time and fails.
let tstop = tw + 1.08*17*2*rop*cop
if tstop le tw
  echo "Error: no run length: R or C not read"
  quit 1
end
* vectors stay with their plot: carry the window start and the stop time into the transient's
set tws = "$&tw"
set tstops = "$&tstop"
save v(sup) v(clk) i(vsup) v(xdut.vr) @r.xdut.xtim.xrb.rbody[i] v(xdut.xcore.vt) v(xdut.va) v(xdut.vb) v(xdut.phi) v(xdut.ra) v(xdut.rb)
tran 1n $tstops
meas tran vsupv find v(sup) at=50n
let vh = vsupv/2
let tw = $tws
* 16 whole periods from the first rising CLK crossing after tw, counted edge by edge
meas tran t1 when v(clk)=$&vh rise=1 td=$&tw
meas tran tm when v(clk)=$&vh rise=9 td=$&tw
meas tran t2 when v(clk)=$&vh rise=17 td=$&tw
meas tran tf when v(clk)=$&vh fall=1 from=$&t1
let tp = (t2 - t1)/16
let f = 1/tp
let f1 = 8/(tm - t1)
let f2 = 8/(t2 - tm)
* supply current averaged over the same whole periods
meas tran iavg avg i(vsup) from=$&t1 to=$&t2
meas tran vtavg avg v(xdut.xcore.vt) from=$&t1 to=$&t2
* R from the oscillator's own resistor: vr over the current in its lower piece (the tap between
* the pieces carries only gates, so the same current flows in both), temperature included
meas tran vravg avg v(xdut.vr) from=$&t1 to=$&t2
meas tran iravg avg @r.xdut.xtim.xrb.rbody[i] from=$&t1 to=$&t2
let r = vravg/iravg
* C: mean of the two banks at this code, from the oscillator's own capacitors (see c_pf below)
* The bench runs code 12, so groups 4 and 8 are on; the off groups 1, 2 and 16 count as their units
* in series with their switch's drain junction (capbd at the end of the run; the switch's gate
* overlap, under 1 fF a switch, is not counted).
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
* timing margin: release of a bank's reset to the edge that starts its ramp (DR-4)
meas tran tra when v(xdut.ra)=$&vh fall=1 td=$&t1
meas tran tpa when v(xdut.phi)=$&vh rise=1 from=$&tra
meas tran trb when v(xdut.rb)=$&vh fall=1 td=$&t1
meas tran tpb when v(xdut.phi)=$&vh fall=1 from=$&trb
let ma = (tpa - tra)*1e9
let mb = (tpb - trb)*1e9
* va where the A ramp starts (DR-2)
meas tran vastart find v(xdut.va) when v(xdut.phi)=$&vh rise=1 td=$&t1
let fm = f/1e6
let f1m = f1/1e6
let f2m = f2/1e6
let drift = 100*(f2/f1 - 1)
let idd = -iavg*1e6
let duty = 100*(tf - t1)/tp
let vam = vastart*1e3
let rk = r/1e3
let cp = c*1e12
echo "f_mhz = $&fm"
echo "err_pct = $&err"
echo "idd_ua = $&idd"
echo "f_first_mhz = $&f1m"
echo "f_last_mhz = $&f2m"
echo "drift_pct = $&drift"
echo "vt_v = $&vtavg"
echo "vr_v = $&vravg"
echo "margin_ns = $&ma"
echo "margin_ns = $&mb"
echo "va_start_mv = $&vam"
echo "duty_pct = $&duty"
echo "r_kohm = $&rk"
echo "c_pf = $&cp"
let tsu = $tstops*1e6
echo "tstop_us = $&tsu"
* waveforms for the datasheet's plot (tools/wave.py), on the 1 ns grid of the tran line
linearize v(xdut.va) v(xdut.vb) v(xdut.vr) v(xdut.xcore.vt) v(clk)
wrdata osc_wave.txt v(xdut.va) v(xdut.vb) v(xdut.vr) v(xdut.xcore.vt) v(clk)
.endc
.end
