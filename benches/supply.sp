* supply: the whole oscillator at 1.62 V and at 1.98 V at the corner's process and temperature; rows supply, supply_settled
* dvdd_pct = 100*(f(1.98 V)/f(1.62 V) - 1), each frequency over 16 whole periods counted by CLK
* crossings from the first rising edge after a start set by corner and supply (2.5 / 2.7 us at tt,
* 4.2 / 3.0 us at slow, 2.2 / 2.1 us at fast, at 1.62 / 1.98 V; a run with fewer periods fails).
* Each run's length follows the oscillator's own R*C, read before the transients (tstop_us). Each window is shown settled: drift_pct (printed for each
* supply) compares its last 8 periods with its first 8.
* The two runs share one mismatch draw (alterparam keeps it).
.include circuit/kudtick.spice
.param vs = 1.62

vsup sup 0 {vs}
rsup sup vdda 1
ven en_src 0 pulse(0 {vs} 100n 200p 200p 1 2)
ren en_src en 1k
vtrh trh 0 {vs}
rt0 trim0 0 1k
rt1 trim1 0 1k
rt2 trim2 trh 1k
rt3 trim3 trh 1k
rt4 trim4 0 1k

* the corner's own supply level, read in .control to pick the window (slow: 1.62 V)
vcor cor 0 {vdd}
rcor cor 0 1meg
* run length: set in .control from R*C read at this corner's process and temperature (tran lines
* there)

xdut vdda 0 en trim0 trim1 trim2 trim3 trim4 clk kudtick

* CLK load: a kit flip-flop that toggles (D from Q through a kit inverter) plus 50 fF of wire
vff vff 0 {vs}
xff clk ffd 0 0 vff vff ffq sky130_fd_sc_hd__dfxtp_1
xfi ffq 0 0 vff vff ffd sky130_fd_sc_hd__inv_1
cwclk clk 0 50f

.control
set num_threads=1
* ---- run length, from the oscillator's own R and C, read before the transients at an operating
* point with EN low (at 1.62 V). That point serves only these reads: each transient computes its
* own start, from EN low. R and C do not follow the supply, so one read serves both runs.
op
* window starts at 1.62 V and at 1.98 V: 2.5 and 2.7 us at tt, 4.2 and 3.0 us at the slow corner
* (cor 1.62), 2.2 and 2.1 us at the fast corner (cor 1.98). The per-period frequency from raw
* crossings (4-period means against the run's last periods) is within 0.01 % from about 2.3 and
* 2.8 us at tt, 3.6-4.2 (osc at slow) and 3.0 us at slow, 1.9 and 2.0 us at fast: the preset sits
* nearer the lock at some corners and supplies than at others (design notes)
let tw = 2.5e-6
let tw2 = 2.7e-6
if v(cor) lt 1.7
  let tw = 4.2e-6
  let tw2 = 3.0e-6
end
if v(cor) gt 1.9
  let tw = 2.2e-6
  let tw2 = 2.1e-6
end
* R: the timing resistor's two res_high_po pieces, XRT and XRB, each a head and a body in the kit's
* model, each read alone as p/i^2 (only leakage flows with EN low, and not the same in both
* pieces): its resistance at this corner and temperature, as in benches/osc.sp
let rxt = @r.xdut.xtim.xrt.rhead[p]/@r.xdut.xtim.xrt.rhead[i]^2 + @r.xdut.xtim.xrt.rbody[p]/@r.xdut.xtim.xrt.rbody[i]^2
let rxb = @r.xdut.xtim.xrb.rhead[p]/@r.xdut.xtim.xrb.rhead[i]^2 + @r.xdut.xtim.xrb.rbody[p]/@r.xdut.xtim.xrb.rbody[i]^2
let rop = rxt + rxb
* C: mean of the two banks at code 12 (groups 4 and 8 on; the off groups 1, 2 and 16 as their units
* in series with their switch's drain junction at this operating point), as in benches/osc.sp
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
* plus 8 % (the loop can settle a little slow, the supply moves f by a few tenths of a %, mismatch
* by a few %). A run whose R or C could not be read has no stop time and fails.
let tstop = tw + 1.08*17*2*rop*cop
let tstop2 = tw2 + 1.08*17*2*rop*cop
if tstop le tw
  echo "Error: no run length: R or C not read"
  quit 1
end
* vectors stay with their plot: carry the window start and the stop time into the runs as variables
set tws = "$&tw"
set tstops = "$&tstop"
set tw2s = "$&tw2"
set tstop2s = "$&tstop2"
save v(clk)
tran 1n $tstops
meas tran t1 when v(clk)=0.81 rise=1 td=$tws
meas tran tm when v(clk)=0.81 rise=9 td=$tws
meas tran t2 when v(clk)=0.81 rise=17 td=$tws
let flo = 16/(t2 - t1)
let dlo = 100*((tm - t1)/(t2 - tm) - 1)
* vectors stay with their plot: carry f(1.62 V) into the second run as a variable
set flos = "$&flo"
set dlos = "$&dlo"
alterparam vs = 1.98
reset
save v(clk)
tran 1n $tstop2s
meas tran t3 when v(clk)=0.99 rise=1 td=$tw2s
meas tran tn when v(clk)=0.99 rise=9 td=$tw2s
meas tran t4 when v(clk)=0.99 rise=17 td=$tw2s
let fhi = 16/(t4 - t3)
let dhi = 100*((tn - t3)/(t4 - tn) - 1)
let dv = 100*(fhi/$flos - 1)
let f1 = $flos/1e6
let f2 = fhi/1e6
echo "f_162_mhz = $&f1"
echo "f_198_mhz = $&f2"
echo "drift_pct = $dlos"
echo "drift_pct = $&dhi"
echo "dvdd_pct = $&dv"
let tsu = $tstops*1e6
echo "tstop_us = $&tsu"
let tsu2 = $tstop2s*1e6
echo "tstop_us = $&tsu2"
.endc
.end
