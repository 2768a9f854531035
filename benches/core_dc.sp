core_dc: kudtick_core alone, the comparators' trip points against the integrator's preset vt
* Run: signoff sim signoff/core.toml core_dc --corner tt   (slow, fast)
* The bias block (kudtick_bias) feeds the core's four bias gates. While run is low the
* integrator presets vt to vcm plus its offset; run then rises with p1 high (the left plate on
* vr, the right plate on vcm) and no sample, so vt holds while va, then vb, ramp slowly through
* it. Each comparator's trip point is the ramp's value when its output crosses vdd/2, against vt
* just before (100-150 ns earlier, clear of the decision's own kick on vt): trip_a_mv and
* trip_b_mv (offset plus the slope times the delay), trip_mv the larger of the two in size;
* preset_mv is vt - vcm at the end of the preset.
* Prints trip_mv, trip_a_mv, trip_b_mv, preset_mv, vt_v, idd_ua (core and bias, while holding).

.include circuit/kudtick_bias.spice

* supply through 10 Ohm of rail, with bench-side decoupling
vsup sup 0 {vdd}
rsup sup vdd 10
cdec vdd 0 100p

* enable high from the start through 1 kOhm
ven ens 0 {vdd}
ren ens en 1k
* vbps (the timing sources' line) is loaded by nothing here
xbias vdd 0 en vbp vbn vbpc vbnc bias_ok vbps kudtick_bias

* vr: 0.33 V behind the timing resistor's ~21 kOhm; vcm: 0.269 V, about its tap
* (0.818 vr), behind ~3.4 kOhm
vvr vrs 0 0.33
rvr vrs vr 21k
vvcm vcms 0 0.269
rvcm vcms vcm 3.4k

* ramps: 3 pF banks through 100 Ohm; va from 0.2 to 0.35 V over 0.6 us (0.25 mV/ns) from
* 1.8 us (vt has settled from the preset's release by then), then back to 0; vb likewise from
* 2.6 us
vra ras 0 pwl(0 0 1.75u 0 1.8u 0.2 2.4u 0.35 2.45u 0.35 2.5u 0)
rra ras va 100
cba va 0 3p
vrb rbs 0 pwl(0 0 2.55u 0 2.6u 0.2 3.2u 0.35 3.25u 0.35 3.3u 0)
rrb rbs vb 100
cbb vb 0 3p

* logic: run low (preset) until 1.0 us; p1 high, no sample; chopper in one phase
vhi hi 0 {vdd}
vrun runs 0 pwl(0 0 1.0u 0 1.0001u {vdd})
rrun runs run 100
rp1 hi p1 100
rsa sa 0 100
rsb sb 0 100
rch hi ch 100
rchb chb 0 100

xdut vdd 0 vbp vbn vbpc vbnc vr vcm va vb sa sb p1 ch chb run ca cb kudtick_core

* loads: a NAND2 input of the latch and 8 fF of wire on each decision
xla ca vdd 0 0 vdd vdd ya sky130_fd_sc_hd__nand2_1
xlb cb vdd 0 0 vdd vdd yb sky130_fd_sc_hd__nand2_1
cwa ca 0 8f
cwb cb 0 8f

.control
set num_threads=1
save v(vdd) v(va) v(vb) v(ca) v(cb) v(vcm) v(xdut.vt) i(vsup)
tran 2n 3.3u
meas tran vddv find v(vdd) at=0.9u
let vh = vddv/2
meas tran vtp avg v(xdut.vt) from=0.8u to=1.0u
meas tran vcmp avg v(vcm) from=0.8u to=1.0u
meas tran iddh avg i(vsup) from=1.5u to=1.75u
meas tran tca when v(ca)=$&vh rise=1 td=1.75u
meas tran tcb when v(cb)=$&vh rise=1 td=2.55u
meas tran vatrip find v(va) at=$&tca
* vt just before each crossing: at the decision itself the comparator's own kick moves vt
let ta0 = tca - 150n
let ta1 = tca - 100n
let tb0 = tcb - 150n
let tb1 = tcb - 100n
meas tran vta avg v(xdut.vt) from=$&ta0 to=$&ta1
meas tran vbtrip find v(vb) at=$&tcb
meas tran vtb avg v(xdut.vt) from=$&tb0 to=$&tb1
let trip_a = 1000*(vatrip - vta)
let trip_b = 1000*(vbtrip - vtb)
let trip = trip_a
if abs(trip_b) > abs(trip_a)
  let trip = trip_b
end
let preset = 1000*(vtp - vcmp)
let idd = -1e6*iddh
echo "trip_mv = $&trip"
echo "trip_a_mv = $&trip_a"
echo "trip_b_mv = $&trip_b"
echo "preset_mv = $&preset"
echo "vt_v = $&vtp"
echo "idd_ua = $&idd"
.endc
.end
