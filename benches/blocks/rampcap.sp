* blk_rampcap: capacitance on the ramp node va outside the bank (DR-6): the timing block with comparator A's gate and the integrator's sampling switch on va, as in the whole circuit
* Prints c_node_pf (everything on va: a bench current of 16 uA, the source's, ramps it from 30 to
* 330 mV, as the loop's ramp runs, and C = I*dt/dV), c_bank_pf (the bank's own
* capacitors at code 12 as the osc bench reads them: on groups, and off groups in series with their
* switch's drain junction), cp_ff = the difference (reset and steering switches' junctions, the
* comparator's gate, the sampling switch's junctions and the estimated wire) and cp_pct = cp over the
* bank, the ramp's slowdown that the loop cannot cancel (budget: -0.35 % nominal, +-0.1 %).
* The state is one half-period's: phi low (source M1 feeds R, so va sees no source of its own), sa
* low (p1 high), run high; ra holds CA empty until 2.5 us, then releases it.
* Bias: kudtick_bias enabled at 100 ns through 1 kOhm, lines loaded as on the chip (as blk_timing).

.include circuit/kudtick_core.spice

vsup sup 0 {vdd}
rsup sup vdd 10

ven ens 0 pulse(0 {vdd} 100n 200p 200p 1 2)
ren ens en 1k
xbias vdd 0 en vbp vbn vbpc vbnc bias_ok vbps kudtick_bias
* the other blocks' gates on the bias lines: 9 clock generator units on vbp and 9 on vbn (the
* core is instanced here), the core's wires
xgp vdd vbp vdd vdd sky130_fd_pr__pfet_01v8 W=4 L=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 m=9
xgn 0 vbn 0 0 sky130_fd_pr__nfet_01v8 W=2 L=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=9
cwp vbp 0 20f
cwn vbn 0 20f
cwpc vbpc 0 20f
cwnc vbnc 0 20f
cwps vbps 0 8f

* logic levels through 1 kOhm: phi low, ra rb low, sa sb low, p1 high, chopper phase ch high, run high
rphi phi 0 1k
rphib phib vdd 1k
vra ras 0 pwl(0 {vdd} 2.5u {vdd} 2.5002u 0)
rra ras ra 1k
rrb rb 0 1k
rsa sa 0 1k
rsb sb 0 1k
rp1 p1 vdd 1k
rch ch vdd 1k
rchb chb 0 1k
rrun run vdd 1k
* trim code 12 = 01100 through 1 kOhm from the rails
rt0 trim0 0 1k
rt1 trim1 0 1k
rt2 trim2 vdd 1k
rt3 trim3 vdd 1k
rt4 trim4 0 1k

xtim vdd 0 vbps vbpc phi phib ra rb trim0 trim1 trim2 trim3 trim4 vr vcm va vb kudtick_timing
xcore vdd 0 vbp vbn vbpc vbnc vr vcm va vb sa sb p1 ch chb run ca cb kudtick_core
* the wires as in the top: va from the bank to the core (50 um), the comparator outputs to the latch
cwa va 0 4f
cwb vb 0 4f
cwr vr 0 8f
cwcm vcm 0 8f
cca ca 0 8f
ccb cb 0 8f

* the ramp current, bench-side, from 2.52 us
iramp 0 va pwl(0 0 2.52u 0 2.5201u 16u)

.control
set num_threads=1
save va
tran 1n 2.65u
meas tran ta when v(va)=0.03 rise=1 td=2.52u
meas tran tb when v(va)=0.33 rise=1 td=2.52u
let cnode = 16e-6*(tb - ta)/0.3
let cga = @c.xtim.xca_fix.c1[capacitance] + @c.xtim.xca_b2.c1[capacitance] + @c.xtim.xca_b3.c1[capacitance]
let ua0 = @c.xtim.xca_b0.c1[capacitance]
let ua1 = @c.xtim.xca_b1.c1[capacitance]
let ua4 = @c.xtim.xca_b4.c1[capacitance]
let ja0 = @m.xtim.xka0.msky130_fd_pr__nfet_01v8[capbd]
let ja1 = @m.xtim.xka1.msky130_fd_pr__nfet_01v8[capbd]
let ja4 = @m.xtim.xka4.msky130_fd_pr__nfet_01v8[capbd]
let cbank = cga + ua0*ja0/(ua0+ja0) + ua1*ja1/(ua1+ja1) + ua4*ja4/(ua4+ja4)
let cp = cnode - cbank
let cnp = cnode*1e12
let cbp = cbank*1e12
let cpf = cp*1e15
let cpp = 100*cp/cbank
echo "c_node_pf = $&cnp"
echo "c_bank_pf = $&cbp"
echo "cp_ff = $&cpf"
echo "cp_pct = $&cpp"
.endc
.end
