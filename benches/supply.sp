* supply: the whole oscillator at 1.62 V and at 1.98 V at the corner's process and temperature; rows supply, supply_settled
* dvdd_pct = 100*(f(1.98 V)/f(1.62 V) - 1), each frequency over 32 whole periods counted by CLK
* crossings from the first rising edge after 2.5 us (3.5 us at the slow corner, whose bias settles
* later; a run with fewer periods fails). Each window is shown settled: drift_pct (printed for each
* supply) compares its last 16 periods with its first 16.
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
* run length: 32 periods after the window opens; the slow corner runs at about 6.3 MHz
.param tstop = {vdd < 1.7 ? 9.0u : 6.7u}
.tran 1n {tstop}

xdut vdda 0 en trim0 trim1 trim2 trim3 trim4 clk kudtick

* CLK load: a kit flip-flop that toggles (D from Q through a kit inverter) plus 50 fF of wire
vff vff 0 {vs}
xff clk ffd 0 0 vff vff ffq sky130_fd_sc_hd__dfxtp_1
xfi ffq 0 0 vff vff ffd sky130_fd_sc_hd__inv_1
cwclk clk 0 50f

.control
set num_threads=1
save v(clk) v(cor)
run
meas tran vcorv find v(cor) at=50n
let tw = 2.5e-6
if vcorv lt 1.7
  let tw = 3.5e-6
end
set tws = "$&tw"
meas tran t1 when v(clk)=0.81 rise=1 td=$&tw
meas tran tm when v(clk)=0.81 rise=17 td=$&tw
meas tran t2 when v(clk)=0.81 rise=33 td=$&tw
let flo = 32/(t2 - t1)
let dlo = 100*((tm - t1)/(t2 - tm) - 1)
* vectors stay with their plot: carry f(1.62 V) into the second run as a variable
set flos = "$&flo"
set dlos = "$&dlo"
alterparam vs = 1.98
reset
save v(clk)
run
meas tran t3 when v(clk)=0.99 rise=1 td=$tws
meas tran tn when v(clk)=0.99 rise=17 td=$tws
meas tran t4 when v(clk)=0.99 rise=33 td=$tws
let fhi = 32/(t4 - t3)
let dhi = 100*((tn - t3)/(t4 - tn) - 1)
let dv = 100*(fhi/$flos - 1)
let f1 = $flos/1e6
let f2 = fhi/1e6
echo "f_162_mhz = $&f1"
echo "f_198_mhz = $&f2"
echo "drift_pct = $dlos"
echo "drift_pct = $&dhi"
echo "dvdd_pct = $&dv"
.endc
.end
