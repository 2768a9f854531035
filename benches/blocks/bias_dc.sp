* blk_bias: kudtick_bias settled after an enable edge: unit current I0, the vr it gives, supply current, output levels and the headroom of the contract's unit devices
* Prints i0_ua (a cascoded contract PMOS unit on vbp/vbpc into 0.45 V), vr_est_v (16*I0*R at this
* corner: vr of a real kudtick_timing on vbps/vbpc, phi held low so source M1 feeds R and M2 runs
* into bank B held in reset), vcm_v (the resistor's tap), idd_ua (the bias block's own supply
* current), vbp_v, vbn_v, vbpc_v, vbnc_v, vbps_v, hp_v (PMOS unit |Vds| under its cascode), hn_v
* (NMOS unit Vds under its cascode, drain at 1.0 V), in_ua (that NMOS unit's current), bias_ok_v,
* t_ok_ns (en at 50 % to bias_ok at 50 %) and settle_mv (largest move of vbp, vbn, vbpc, vbnc,
* vbps over the last microsecond: shows the read-out window settled).
* Supply through 100 Ohm; en rises at 100 ns (200 ps edge) through 1 kOhm; figures averaged over
* 5-6 us.
* Load as on the chip: the timing block is real (32 source units on vbps, 32 cascodes on vbpc);
* the other blocks' gates are unit devices with their channels on the rail (vbp: 9 clock
* generator + 4 comparator + 3 integrator units; vbn: 9 + 5; vbpc: 2 integrator cascodes; vbnc: 2)
* and the core's wires (20 fF on each shared line, 8 fF on vbps; kudtick.spice).

vsup sup 0 {vdd}
rsup sup vdd 100
vib vdd vddb 0
ven ens 0 pulse(0 {vdd} 100n 200p 200p 1 2)
ren ens en 1k
xdut vddb 0 en vbp vbn vbpc vbnc ok vbps kudtick_bias
* bias_ok drives a minimum kit gate
xok ok 0 0 vdd vdd okb sky130_fd_sc_hd__inv_1

* the timing block, static: phi low (M1 feeds R), both banks held in reset, code 12 through 1 kOhm
vlo lo 0 0
vhi hi 0 {vdd}
xtim vdd 0 vbps vbpc lo hi hi hi t0 t1 t2 t3 t4 vr vcm va vb kudtick_timing
rt0 t0 lo 1k
rt1 t1 lo 1k
rt2 t2 hi 1k
rt3 t3 hi 1k
rt4 t4 lo 1k
* vr's sampling-side load and the integrator's 22 x 22 um hold capacitor on the tap
clr vr 0 0.25p
xccm vcm 0 sky130_fd_pr__cap_mim_m3_1 W=22 L=22 m=1

* the other blocks' gates on the bias lines, and the wires
xgp vdd vbp vdd vdd sky130_fd_pr__pfet_01v8 W=4 L=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 m=16
xgn 0 vbn 0 0 sky130_fd_pr__nfet_01v8 W=2 L=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=14
xgpc vdd vbpc vdd vdd sky130_fd_pr__pfet_01v8 W=4 L=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 m=2
xgnc 0 vbnc 0 0 sky130_fd_pr__nfet_01v8 W=2 L=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=2
cwp vbp 0 20f
cwn vbn 0 20f
cwpc vbpc 0 20f
cwnc vbnc 0 20f
cwps vbps 0 8f

* PMOS contract unit with its cascode into 0.45 V (about the highest a bank or vr goes)
xpu pu vbp vdd vdd sky130_fd_pr__pfet_01v8 W=4 L=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xpc po vbpc pu vdd sky130_fd_pr__pfet_01v8 W=4 L=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
vpo po 0 0.45
* NMOS contract unit with its cascode, drain held at 1.0 V
xnc ndr vbnc nu 0 sky130_fd_pr__nfet_01v8 W=2 L=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xnu nu vbn 0 0 sky130_fd_pr__nfet_01v8 W=2 L=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
vno vno 0 1.0
vni vno ndr 0

.control
set num_threads=1
save vdd en ok vbp vbn vbpc vbnc vbps vr vcm pu nu i(vpo) i(vib) i(vni)
tran 1n 6u
* every measure starts at a value no run can give; one still there found nothing
set mlist = ( vddm i0a idda vra vcma vbpa vbna vbpca vbnca vbpsa pua nua inua oka ten tok vbp1 vbn1 vbpc1 vbnc1 vbps1 )
foreach m $mlist
  let $m = -1e30
end
meas tran vddm avg v(vdd) from=5u to=6u
meas tran i0a avg i(vpo) from=5u to=6u
meas tran idda avg i(vib) from=5u to=6u
meas tran vra avg v(vr) from=5u to=6u
meas tran vcma avg v(vcm) from=5u to=6u
meas tran vbpa avg v(vbp) from=5u to=6u
meas tran vbna avg v(vbn) from=5u to=6u
meas tran vbpca avg v(vbpc) from=5u to=6u
meas tran vbnca avg v(vbnc) from=5u to=6u
meas tran vbpsa avg v(vbps) from=5u to=6u
meas tran pua avg v(pu) from=5u to=6u
meas tran nua avg v(nu) from=5u to=6u
meas tran inua avg i(vni) from=5u to=6u
meas tran oka avg v(ok) from=5u to=6u
let vh = vddm/2
meas tran ten when v(en)=$&vh rise=1
meas tran tok when v(ok)=$&vh rise=1
* the same lines one microsecond earlier
meas tran vbp1 avg v(vbp) from=4u to=5u
meas tran vbn1 avg v(vbn) from=4u to=5u
meas tran vbpc1 avg v(vbpc) from=4u to=5u
meas tran vbnc1 avg v(vbnc) from=4u to=5u
meas tran vbps1 avg v(vbps) from=4u to=5u
foreach m $mlist
  if $m < -1e29
    echo "ERROR: measure $m found nothing"
    quit 1
  end
end
let i0 = i0a*1e6
let idd = idda*1e6
let hp = vddm - pua
let inu = inua*1e6
let tokn = (tok - ten)*1e9
let s1 = max(abs(vbpa - vbp1), abs(vbna - vbn1))
let s2 = max(abs(vbpca - vbpc1), max(abs(vbnca - vbnc1), abs(vbpsa - vbps1)))
let settle = max(s1, s2)*1e3
if i0 <= 0 or idd <= 0 or vra <= 0
  echo "ERROR: no bias current"
  quit 1
end
echo "i0_ua = $&i0"
echo "vr_est_v = $&vra"
echo "vcm_v = $&vcma"
echo "idd_ua = $&idd"
echo "vbp_v = $&vbpa"
echo "vbn_v = $&vbna"
echo "vbpc_v = $&vbpca"
echo "vbnc_v = $&vbnca"
echo "vbps_v = $&vbpsa"
echo "hp_v = $&hp"
echo "hn_v = $&nua"
echo "in_ua = $&inu"
echo "bias_ok_v = $&oka"
echo "t_ok_ns = $&tokn"
echo "settle_mv = $&settle"
.endc
.end
