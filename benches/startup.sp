* startup: the whole oscillator from EN; row startup (slow corner)
* settle_pct = 100*(f of the first whole period that starts 10 us after EN / final frequency - 1),
* the final frequency being the mean over 32 whole periods from 12.5 us on (they end by 17.7 us at slow).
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

vff vff 0 {vdd}
xff clk ffq 0 0 vff vff ffq_n sky130_fd_sc_hd__dfxtp_1
cwclk clk 0 50f

.control
set num_threads=1
save v(sup) v(clk) v(en)
tran 1n 18.5u
meas tran vsupv find v(sup) at=50n
let vh = vsupv/2
meas tran ten when v(en)=$&vh rise=1
let t10 = ten + 10u
meas tran ta when v(clk)=$&vh rise=1 td=$&t10
meas tran tb when v(clk)=$&vh rise=2 td=$&t10
meas tran t1 when v(clk)=$&vh rise=1 td=12.5u
meas tran t2 when v(clk)=$&vh rise=33 td=12.5u
let f10 = 1/(tb - ta)
let ffin = 32/(t2 - t1)
let settle = 100*(f10/ffin - 1)
let ff = ffin/1e6
echo "f_final_mhz = $&ff"
echo "settle_pct = $&settle"
.endc
.end
