* startup: the whole oscillator from EN; row startup (slow corner)
* settle_pct = 100*(f of the first whole period that starts 10 us after EN / final frequency - 1),
* the final frequency being the mean over the 16 whole periods that follow it (counted by crossings;
* they end by about 12.9 us at slow; a run with fewer fails). The loop is settled within 0.02 % by
* about 3 us (osc prints drift_pct), so this window holds the final value.
.include circuit/kudtick.spice

vsup sup 0 {vdd}
rsup sup vdda 1
* EN rises at 100 ns (50 % at 100.1 ns): the 10 us count starts there
ven en_src 0 pulse(0 {vdd} 100n 200p 200p 1 2)
ren en_src en 1k
vtrh trh 0 {vdd}
rt0 trim0 0 1k
rt1 trim1 0 1k
rt2 trim2 trh 1k
rt3 trim3 trh 1k
rt4 trim4 0 1k

xdut vdda 0 en trim0 trim1 trim2 trim3 trim4 clk kudtick

* CLK load: a kit flip-flop that toggles (D from Q through a kit inverter) plus 50 fF of wire
vff vff 0 {vdd}
xff clk ffd 0 0 vff vff ffq sky130_fd_sc_hd__dfxtp_1
xfi ffq 0 0 vff vff ffd sky130_fd_sc_hd__inv_1
cwclk clk 0 50f

.control
set num_threads=1
save v(sup) v(clk) v(en)
tran 1n 13.5u
meas tran vsupv find v(sup) at=50n
let vh = vsupv/2
meas tran ten when v(en)=$&vh rise=1
let t10 = ten + 10u
meas tran ta when v(clk)=$&vh rise=1 td=$&t10
meas tran tb when v(clk)=$&vh rise=2 td=$&t10
meas tran t2 when v(clk)=$&vh rise=18 td=$&t10
let f10 = 1/(tb - ta)
let ffin = 16/(t2 - tb)
let settle = 100*(f10/ffin - 1)
let ff = ffin/1e6
echo "f_final_mhz = $&ff"
echo "settle_pct = $&settle"
.endc
.end
