* blk_bias: kudtick_bias operating point: unit current I0, the vr it gives, supply current, output levels and the headroom of the contract's unit devices
* Prints i0_ua (a cascoded contract PMOS unit into 0.45 V), vr_est_v (a bench-side copy of the timing
* block's 16-unit cascoded source into a bench-side copy of its resistor XR, res_high_po W=1.41
* L=91.7: that is 16*I0*R at this corner), idd_ua (the block's own supply current), vbp_v, vbn_v,
* vbpc_v, vbnc_v, hp_v (PMOS unit |Vds| under its cascode), hn_v (NMOS unit Vds under its cascode,
* drain at 1.0 V), in_ua (that NMOS unit's current) and bias_ok_v.
* Supply through 100 Ohm, en tied high through 1 kOhm.

vsup sup 0 {vdd}
rsup sup vdd 100
vib vdd vddb 0
ren vdd en 1k
xdut vddb 0 en vbp vbn vbpc vbnc ok kudtick_bias
* bias_ok drives a minimum kit gate
xok ok 0 0 vdd vdd okb sky130_fd_sc_hd__inv_1

* PMOS contract unit with its cascode into 0.45 V (about the highest a bank or vr goes)
xpu pu vbp vdd vdd sky130_fd_pr__pfet_01v8 W=4 L=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xpc po vbpc pu vdd sky130_fd_pr__pfet_01v8 W=4 L=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
vpo po 0 0.45
* NMOS contract unit with its cascode, drain held at 1.0 V
xnc ndr vbnc nu 0 sky130_fd_pr__nfet_01v8 W=2 L=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xnu nu vbn 0 0 sky130_fd_pr__nfet_01v8 W=2 L=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
vno vno 0 1.0
vni vno ndr 0
* a copy of the timing source (16 units, cascoded) into a copy of the timing resistor
xts ts vbp vdd vdd sky130_fd_pr__pfet_01v8 W=4 L=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 m=16
xtc vre vbpc ts vdd sky130_fd_pr__pfet_01v8 W=4 L=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 m=16
xrr vre 0 0 sky130_fd_pr__res_high_po W=1.41 L=91.7

.control
set num_threads=1
op
let i0 = i(vpo)*1e6
let idd = i(vib)*1e6
let hp = v(vdd) - v(pu)
let hn = v(nu)
let inu = i(vni)*1e6
if i0 <= 0 or idd <= 0
  echo "ERROR: no bias current"
  quit 1
end
echo "i0_ua = $&i0"
echo "vr_est_v = $&v(vre)"
echo "idd_ua = $&idd"
echo "vbp_v = $&v(vbp)"
echo "vbn_v = $&v(vbn)"
echo "vbpc_v = $&v(vbpc)"
echo "vbnc_v = $&v(vbnc)"
echo "hp_v = $&hp"
echo "hn_v = $&hn"
echo "in_ua = $&inu"
echo "bias_ok_v = $&v(ok)"
.endc
.end
