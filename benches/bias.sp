* bias: start-up time of kudtick_bias after a 1 us and a 1 ms supply ramp, an enable edge and a supply dip; row bias_start
* Prints start_us for each case (a) 1 us ramp, (b) en edge, (c) 1 ms ramp, (d) dip to 1.0 V: from the
* supply (or en) event to a unit mirror's output current reaching 90 % of its final value, clipped at 0.
* The unit sits on vbps, the timing sources' line, the last to come up (its diode charges the 16-unit
* sources' 1.4 pF of gate).
* For the record: i0_ua (final unit current, case b) and idd_ua (the bias block's own supply current,
* case b, from the transient after settling).
* Each case is its own instance with its own supply (100 Ohm source impedance) and the chip's load:
* the two 16-unit cascoded timing sources (on vbps) into 0.3 V, 40 fF on vbp and 20 fF on vbpc, vbn, vbnc
* (the other blocks' unit gates), and one cascoded unit mirror into a 0 V source that reads I0.

.subckt bias_load vdd vbp vbps vbpc vbn vbnc
* the two 16-unit timing sources with their cascodes, drains held at a 0.3 V load
xls vls vbps vdd vdd sky130_fd_pr__pfet_01v8 W=4 L=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 m=32
xlc vlo vbpc vls vdd sky130_fd_pr__pfet_01v8 W=4 L=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 m=32
vlo vlo 0 0.3
* the other blocks' unit gates: about 17 units on vbp (comparators 4, OTA 3, delay line 9, bias_ok 1) at ~45 fF
cgp vbp 0 0.75p
cgpc vbpc 0 20f
cgn vbn 0 20f
cgnc vbnc 0 20f
.ends

.subckt unit_out vdd vbp vbpc iout
* one cascoded unit as in the bias contract; its drain goes to the caller's 0 V source
xus vus vbp vdd vdd sky130_fd_pr__pfet_01v8 W=4 L=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xuc iout vbpc vus vdd sky130_fd_pr__pfet_01v8 W=4 L=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
.ends

* (a) supply ramp 0 -> vdd in 1 us from 1 us, en tied to vdd
vsa sa 0 pwl(0 0 1u 0 2u {vdd})
rsa sa vdda 100
xba vdda 0 vdda vbpa vbna vbpca vbnca oka vbpsa kudtick_bias
xla vdda vbpa vbpsa vbpca vbna vbnca bias_load
xua vdda vbpsa vbpca ia unit_out
via ia 0 0

* (b) supply settled, en 0 -> vdd at 2 us, 100 ps edge through 1 kOhm; vddb feeds only the block
vsb sb 0 {vdd}
rsb sb vddb 100
vib vddb vddbb 0
ven ens 0 pulse(0 {vdd} 2u 100p 100p 1 2)
ren ens enb 1k
xbb vddbb 0 enb vbpb vbnb vbpcb vbncb okb vbpsb kudtick_bias
xlb vddb vbpb vbpsb vbpcb vbnb vbncb bias_load
xub vddb vbpsb vbpcb ib unit_out
vib2 ib 0 0

* (c) supply ramp 0 -> vdd in 1 ms from 1 us, en tied to vdd
vsc sc 0 pwl(0 0 1u 0 1001u {vdd})
rsc sc vddc 100
xbc vddc 0 vddc vbpc_ vbnc_ vbpcc vbncc okc vbpsc kudtick_bias
xlc vddc vbpc_ vbpsc vbpcc vbnc_ vbncc bias_load
xuc vddc vbpsc vbpcc ic unit_out
vic ic 0 0

* (d) settled supply dips to 1.0 V: 1 us down from 10 us, 5 us at 1.0 V, 1 us back up
vsd sd 0 pwl(0 {vdd} 10u {vdd} 11u 1.0 16u 1.0 17u {vdd})
rsd sd vddd 100
xbd vddd 0 vddd vbpd vbnd vbpcd vbncd okd vbpsd kudtick_bias
xld vddd vbpd vbpsd vbpcd vbnd vbncd bias_load
xud vddd vbpsd vbpcd id unit_out
vid id 0 0

.control
set num_threads=1
save v(sb) v(vdda) v(enb) v(vddc) v(vddd) i(via) i(vib) i(vib2) i(vic) i(vid)
tran 5n 1030u 0 20n
* the supply value, read from case b's settled source node
meas tran vfin find v(sb) at=1u
let v95 = 0.95*vfin
let vh = 0.5*vfin
* the unit current flows into each 0 V source at its + node
let iua = i(via)
let iub = i(vib2)
let iuc = i(vic)
let iud = i(vid)
meas tran ifa avg iua from=1020u to=1030u
meas tran ifb avg iub from=1020u to=1030u
meas tran ifc avg iuc from=1020u to=1030u
meas tran ifd avg iud from=1020u to=1030u
* (a)
let ta95 = -1
let ta90 = -1
let ia90 = 0.9*ifa
meas tran ta95 when v(vdda)=v95 rise=1
meas tran ta90 when iua=ia90 rise=1
if ta95 < 0 or ta90 < 0
  echo "ERROR: case a: supply or current never crossed its level"
  quit 1
end
let sa = (ta90 - ta95)*1e6
if sa < 0
  let sa = 0
end
* (b)
let tb50 = -1
let tb90 = -1
let ib90 = 0.9*ifb
meas tran tb50 when v(enb)=vh rise=1
meas tran tb90 when iub=ib90 rise=1 td=1.9u
if tb50 < 0 or tb90 < 0
  echo "ERROR: case b: en or current never crossed its level"
  quit 1
end
let sb = (tb90 - tb50)*1e6
if sb < 0
  let sb = 0
end
* (c)
let tc95 = -1
let tc90 = -1
let ic90 = 0.9*ifc
meas tran tc95 when v(vddc)=v95 rise=1
meas tran tc90 when iuc=ic90 rise=1
if tc95 < 0 or tc90 < 0
  echo "ERROR: case c: supply or current never crossed its level"
  quit 1
end
let sc = (tc90 - tc95)*1e6
if sc < 0
  let sc = 0
end
* (d): the return crossing of 95 % of vdd, and the last time the current rises through 90 %
let td95 = -1
let td90 = -1
let id90 = 0.9*ifd
meas tran td95 when v(vddd)=v95 rise=1 td=12u
meas tran td90 when iud=id90 rise=last
if td95 < 0 or td90 < 12u
  echo "ERROR: case d: supply or current never crossed its level after the dip"
  quit 1
end
let sd = (td90 - td95)*1e6
if sd < 0
  let sd = 0
end
* bias block's own supply current, case b, settled
meas tran iddb avg i(vib) from=1000u to=1030u
let i0 = ifb*1e6
let idd = iddb*1e6
echo "start_us = $&sa"
echo "start_us = $&sb"
echo "start_us = $&sc"
echo "start_us = $&sd"
echo "i0_ua = $&i0"
echo "idd_ua = $&idd"
.endc
.end
