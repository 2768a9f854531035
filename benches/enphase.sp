* enphase: EN lowered in each phase of the running clock (S-3; DR-5's EN pulse while bias_ok stays up)
* Five EN falls, each placed from the circuit's own CLK by a bench-side trigger, one at a time once
* the clock runs again after the previous one:
*   1  1 ns after a CLK rising edge (the S-3 case: it cut the high pulse short before run was held
*      while phi is high)          2  in the middle of a high half-period
*   3  1 ns after a CLK falling edge   4  in the middle of a low half-period
*   5  1 ns before a CLK rising edge
* EN stays low 100 ns after falls 1-4 (short enough for the bias to stay up, were bias_en held) and
* 1 us after fall 5 (bias off). At fast the bias went off with run each time and bias_ok was low at
* every EN rise (-6 to -1 mV): bias_en = en OR run, so the 100 ns low does not keep bias_ok high.
* Run 1 (to tm) only measures the clock's high and low half-periods at
* this corner; alterparam then places the middle and 1-ns-before cases and run 2 does the falls
* from the start (the same time steps as run 1 up to the first fall).
* Figures: tools/pulses.py prints the narrowest whole CLK pulse from the first arm time (at most one
* period before the first EN fall) to the end; the deck prints, for each fall, where it landed
* against its CLK edge (en_at_ns), the time CLK stayed parked low before EN came back
* (clk_parked_ns), the largest CLK level over that time (clk_low_max_v), and bias_ok at the EN
* rise, and it stops with an error if CLK did not end low while EN was low. It writes EN's rise
* times (enphase_release.txt, comma separated) and CLK from each rise to the next arm
* (enphase_restart1..5.txt), for the time back within 1 % (tools/recover.py with --tail 0.45e-6:
* each file holds about 0.9 us of clock at fast, too few periods for a 1 us final window).
* Cost, measured at fast among about twelve runs on 8 cores: run 1 alone (2.9 us, the first short
* run) 7.2 CPU minutes; runs 1 and 2 (2.9 + 16.2 us) 30.6 CPU minutes, 31 minutes wall (33.8 in
* the run before tlag was taken off the flop delays).
.include circuit/kudtick.spice

* supply through a bond and rail resistance
vsup sup 0 {vdd}
rsup sup vdda 1
* trim code 12 (01100) through 1 kOhm from the rails
vtrh trh 0 {vdd}
rt0 trim0 0 1k
rt1 trim1 0 1k
rt2 trim2 trh 1k
rt3 trim3 trh 1k
rt4 trim4 0 1k

xdut vdda 0 en trim0 trim1 trim2 trim3 trim4 clk kudtick

* CLK load: one kit flip-flop clock pin that toggles plus 50 fF of clock wire (as in osc)
vff vff 0 {vdd}
xff clk ffd 0 0 vff vff ffq sky130_fd_sc_hd__dfxtp_1
xfi ffq 0 0 vff vff ffd sky130_fd_sc_hd__inv_1
cwclk clk 0 50f

* ---- EN: the system's enable, timed off CLK. Ideal bench logic (XSPICE), which stands for the
* processor's flop that lowers EN some time after a CLK edge; the pin is driven through 1 kOhm by
* an ideal source with 200 ps edges (dac_bridge), as in every whole-circuit deck.
* Times (s): arm_k arms fall k; the fall comes dly_k after the next CLK rise (k = 1, 2) or fall
* (k = 3, 4, 5) and EN comes back low_k later. th and tl are set in .control from run 1.
.param th = 60n tl = 60n
* tlag: the trigger path's own delay from CLK's half-supply crossing to EN's (sense, logic, the
* 200 ps edge): 1.12 ns, measured with this deck at fast (EN 2.12 ns after the CLK edge for a 1 ns
* flop delay); the flop delays below subtract it, and the deck prints where each fall landed
.param tlag = 1.12n
.param low1 = 100n low2 = 100n low3 = 100n low4 = 100n low5 = 1u
* the slow corner (1.62 V) releases CLK about 1 us later
.param tm = {vdd < 1.7 ? 3.9u : 2.9u}
* falls 2.4 us apart: bias_ok falls during a 100 ns low, so the clock comes back only after the bias
* start, bias_ok's delay and the release (1.42-1.44 us after EN's rise at fast with the release
* counter of 16 half-periods that this deck was timed for; the release timer is shorter), and then runs about 0.9 us before the next fall; an arm that comes before the clock does
* would wait for its first edge
.param arm1 = {tm} arm2 = {tm+2.4u} arm3 = {tm+4.8u} arm4 = {tm+7.2u} arm5 = {tm+9.6u}
.param tstop = {tm + 13.3u}
.csparam tm = {tm}
.csparam tstop = {tstop}
.csparam arm1 = {arm1}
.csparam arm2 = {arm2}
.csparam arm3 = {arm3}
.csparam arm4 = {arm4}
.csparam arm5 = {arm5}
.csparam low1 = {low1}
.csparam low2 = {low2}
.csparam low3 = {low3}
.csparam low4 = {low4}
.csparam low5 = {low5}
* crossing level of the bench's CLK sense: half the supply, as every CLK figure
aclk [clk] [clkd] asense
.model asense adc_bridge(in_low={0.49*vdd} in_high={0.51*vdd} rise_delay=1e-12 fall_delay=1e-12)
aclki clkd clkn dinv
.model dinv d_inverter(rise_delay=1e-12 fall_delay=1e-12)
azero zero dlow
.model dlow d_pulldown(load=0)
* EN raised at 100 ns (the start), then the five falls
vst st 0 pwl(0 0 100n 0 101n 1)
va1 a1 0 pwl(0 0 {arm1} 0 {arm1+1n} 1)
va2 a2 0 pwl(0 0 {arm2} 0 {arm2+1n} 1)
va3 a3 0 pwl(0 0 {arm3} 0 {arm3+1n} 1)
va4 a4 0 pwl(0 0 {arm4} 0 {arm4+1n} 1)
va5 a5 0 pwl(0 0 {arm5} 0 {arm5+1n} 1)
aarm [st a1 a2 a3 a4 a5] [std a1d a2d a3d a4d a5d] aarmb
.model aarmb adc_bridge(in_low=0.4 in_high=0.6)
* fall k: flop f (output delay dly_k) sets the low, flop g (dly_k + low_k) ends it
af1 a1d clkd zero zero f1 nf1 dff1
ag1 a1d clkd zero zero g1 ng1 dfg1
.model dff1 d_dff(clk_delay=1p set_delay=1p reset_delay=1p)
.model dfg1 d_dff(clk_delay={1p+low1} set_delay=1p reset_delay=1p)
af2 a2d clkd zero zero f2 nf2 dff2
ag2 a2d clkd zero zero g2 ng2 dfg2
.model dff2 d_dff(clk_delay={th/2-tlag} set_delay=1p reset_delay=1p)
.model dfg2 d_dff(clk_delay={th/2-tlag+low2} set_delay=1p reset_delay=1p)
af3 a3d clkn zero zero f3 nf3 dff3
ag3 a3d clkn zero zero g3 ng3 dfg3
.model dff3 d_dff(clk_delay=1p set_delay=1p reset_delay=1p)
.model dfg3 d_dff(clk_delay={1p+low3} set_delay=1p reset_delay=1p)
af4 a4d clkn zero zero f4 nf4 dff4
ag4 a4d clkn zero zero g4 ng4 dfg4
.model dff4 d_dff(clk_delay={tl/2-tlag} set_delay=1p reset_delay=1p)
.model dfg4 d_dff(clk_delay={tl/2-tlag+low4} set_delay=1p reset_delay=1p)
af5 a5d clkn zero zero f5 nf5 dff5
ag5 a5d clkn zero zero g5 ng5 dfg5
.model dff5 d_dff(clk_delay={tl-1n-tlag} set_delay=1p reset_delay=1p)
.model dfg5 d_dff(clk_delay={tl-1n-tlag+low5} set_delay=1p reset_delay=1p)
al1 [f1 ng1] l1 dand
al2 [f2 ng2] l2 dand
al3 [f3 ng3] l3 dand
al4 [f4 ng4] l4 dand
al5 [f5 ng5] l5 dand
.model dand d_and(rise_delay=1e-12 fall_delay=1e-12)
alow [l1 l2 l3 l4 l5] nolow dnor
.model dnor d_nor(rise_delay=1e-12 fall_delay=1e-12)
aen [std nolow] end dand
aenb [end] [en_src] aenbr
.model aenbr dac_bridge(out_low=0 out_high={vdd} out_undef={vdd/2} t_rise=200p t_fall=200p)
ren en_src en 1k

.control
set num_threads=1
* XSPICE devices would cut trtol to 1 for the whole circuit; keep the configuration's (default 7)
set xtrtol=7
save v(sup) v(clk) v(en) v(xdut.bias_ok) v(xdut.run)
* ---- run 1: the clock's own half-periods at this corner, over two whole periods before tm
set tms = "$&tm"
tran 1n $tms
meas tran vsupv find v(sup) at=50n
let vh = vsupv/2
* every measure starts at a value no run can give; one still there found nothing
let tw = tm - 0.5e-6
let ra = -1e30
let rb = -1e30
let fa = -1e30
let fb = -1e30
meas tran ra when v(clk)=$&vh rise=1 td=$&tw
meas tran rb when v(clk)=$&vh rise=3 td=$&tw
meas tran fa when v(clk)=$&vh fall=1 td=$&ra
meas tran fb when v(clk)=$&vh fall=1 td=$&rb
if ra < -1e29 or rb < -1e29 or fa < -1e29 or fb < -1e29
  echo "ERROR: run 1 found fewer than two whole CLK periods before tm"
  quit 1
end
let thm = ((fa - ra) + (fb - rb))/2
let tlm = (rb - ra)/2 - thm
let thns = thm*1e9
let tlns = tlm*1e9
echo "th_ns = $&thns"
echo "tl_ns = $&tlns"
set ths = "$&thm"
set tls = "$&tlm"
set vhs = "$&vh"
* ---- run 2: the falls, from the start
alterparam th = $ths
alterparam tl = $tls
reset
save v(clk) v(en) v(xdut.bias_ok) v(xdut.run)
set tstops = "$&tstop"
tran 1n $tstops
* CLK from the first arm (before the CLK edge that fires the first fall) to the end, for pulses.py
let n = length(time)
let n1 = n - 1
let n0 = n - mean(time ge arm1)*n
let tcut = time[n0,n1]
let ccut = v(clk)[n0,n1]
setscale tcut
wrdata enphase_clk.txt ccut
setscale time
let vh = $vhs
let vlo = 0.1*$vhs*2
let nev = 0
set rel = ""
* the trigger delays (the deck's .model lines)
let dly1 = 1e-9
let dly2 = $ths/2
let dly3 = 1e-9
let dly4 = $tls/2
let dly5 = $tls - 1e-9
foreach k 1 2 3 4 5
  let armk = arm$k
  if armk < tstop
    let nev = nev + 1
    let te = -1e30
    let tf = -1e30
    let tr = -1e30
    let c1 = -1e30
    let c2 = -1e30
    let c3 = -1e30
    let cmax = -1e30
    let okv = -1e30
    let kk = $k + 1
    meas tran tf when v(en)=$&vh fall=$k
    meas tran tr when v(en)=$&vh rise=$&kk
    * the CLK edge that fired fall k: the rise (1, 2) or fall (3-5) found first from 5 ns before
    * the trigger's delay ahead of the EN fall
    let dk = dly$k
    let tb = tf - dk - 5e-9
    if $k < 3
      meas tran te when v(clk)=$&vh rise=1 td=$&tb
    else
      meas tran te when v(clk)=$&vh fall=1 td=$&tb
    end
    * CLK after the fall: first rise c1 and first fall c2 after tf
    meas tran c1 when v(clk)=$&vh rise=1 td=$&tf
    meas tran c2 when v(clk)=$&vh fall=1 td=$&tf
    if te < -1e29 or tf < -1e29 or tr < -1e29 or c1 < -1e29 or c2 < -1e29
      echo "ERROR: a measure of EN fall $k found nothing"
      quit 1
    end
    * tp: CLK parked low from here: the end of the pulse in progress at tf (c2 before c1), or of a
    * whole pulse that began after tf (c1 before tr), or tf itself (CLK low and quiet till tr)
    let tp = tf
    if c2 < c1
      let tp = c2
    else
      if c1 < tr
        let tp = c2
      end
    end
    if tp >= tr
      echo "ERROR: EN fall $k: CLK still high when EN came back"
      quit 1
    end
    * the next CLK rise after tp must come after EN is back
    meas tran c3 when v(clk)=$&vh rise=1 td=$&tp
    let tp1 = tp + 1e-9
    meas tran cmax max v(clk) from=$&tp1 to=$&tr
    meas tran okv find v(xdut.bias_ok) at=$&tr
    if c3 < -1e29 or cmax < -1e29 or okv < -1e29
      echo "ERROR: a measure of EN fall $k found nothing"
      quit 1
    end
    if c3 <= tr or cmax >= vlo
      echo "ERROR: EN fall $k: CLK did not stay low while EN was low"
      quit 1
    end
    let at = (tf - te)*1e9
    let park = (tr - tp)*1e9
    echo "en_at_ns = $&at"
    echo "clk_parked_ns = $&park"
    echo "clk_low_max_v = $&cmax"
    echo "bias_ok_v = $&okv"
    if $k = 5
      let lead = (te + $tls - tf)*1e9
      echo "en_lead_ns = $&lead"
    end
    let rel$k = tr
    if nev = 1
      set rel = "$&tr"
    else
      set rel = "$rel,$&tr"
    end
  end
end
if nev < 1
  echo "ERROR: no EN fall inside the run"
  quit 1
end
* the EN rise times, comma separated, and CLK from each EN rise to the next arm (or the end), one
* file a restart, for the restart figures
echo "$rel" > enphase_release.txt
let arm6 = tstop
foreach k 1 2 3 4 5
  let armk = arm$k
  if armk < tstop
    let ta = rel$k
    let kk = $k + 1
    let tz = arm$&kk
    if tz > tstop
      let tz = tstop
    end
    let m0 = n - mean(time ge ta)*n
    let m1 = n - mean(time ge tz)*n
    if m1 > n1
      let m1 = n1
    end
    let tcut = time[m0,m1]
    let ccut = v(clk)[m0,m1]
    setscale tcut
    set fn = enphase_restart$k
    wrdata {$fn}.txt ccut
    setscale time
  end
end
.endc
.end
