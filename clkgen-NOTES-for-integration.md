# Clock generator: design failures met in this round (for docs/design-notes.md)

Each: symptom, cause, fix, run. Figures from `signoff sim signoff/blocks.toml blk_clkgen
--corner C` unless a scratch deck is named; the block bench now takes its bias from
kudtick_bias (FC-7), so its slow and fast figures differ from the earlier stand-in ones.

## Chopper clocks overlapped on one edge (FC-4)

Symptom: chb rose about 100 ps before ch fell once per period.
Cause: ch and chb came from tap d3 through three and two inverters, so one output was always
one inverter later than the other: a gap on one edge, an overlap on the other.
Fix: each clock's predriver is a NOR2 of the tap and the other clock's own output (the node at
the chopper's gates), then two inverters; neither can rise until the other has fallen. The
pfet on the fed-back input is L=0.5 (lower threshold, slower make) so the gap holds at fast.
Run: blk_clkgen chop_gap_ns (both below 0.3 V, smaller of both edges): 0.129 ns at tt with
L=0.15 there, 0.155 ns at fast with L=0.5; final figures in the report. Row chop_break, min 0.05 ns.

## Ramp nodes floated in power-down (FC-5)

Symptom: with the bias off, the nine starved stages' outputs had both sides off.
Cause: the starve devices are the only path to either rail; vbp = vdd, vbn = vss turn both off.
Fix: one minimum switch per ramp node on bias_en (pfet to vdd for ta1, tb, tc1, td, te1, tf;
nfet on ben to vss for ta2, tc2, te2), each at the level the node holds with run = 0.
No other node has both sides off: the rest of the block is static CMOS.
Run: idd_off_na, 250-350 ns after run fell (bias off), transient: 5.7 nA at tt (8-count
netlist), 403 nA at fast (ff, 85 C: leakage of about 330 devices; also 400 nA from the start,
so it does not depend on history). Row clkgen_off_current, 10 nA at tt.

## The release count of 8 half-periods did not mask the start-up burst (FC-1)

Symptom: with an 8-count, the first CLK pulses after release were 12.8 ns at tt and
6.8-13.2 ns at fast (bench burst: the comparator stand-in trips 6 ns into each ramp for about
100 ns after run).
Cause: the armed gating should keep every half-period at least the delay line's length
(tmin, 34 ns at tt), but just after bias_ok the bias overshoots (scratch deck at tt: vbp 0.41 V
against 0.69 V final and vbn 0.55-0.89 V against 0.66 V over the first 50 ns of run), the line
runs several times fast, and half-periods of 5.7-10 ns get through: 8 of them last 60 ns.
Fix: CLK released at the first phi fall after 16 whole half-periods (four ripple flops and a
release flop, static CMOS on nfet_01v8/pfet_01v8, cleared while run is low; the count and the
release flop stop once released). At fast: 18 phi edges masked, shortest 5.7 ns, every CLK
pulse after release a whole half-period.
Left for integration: bias_ok asserts while the bias is still overshooting; a bias_ok that
waits for the bias to settle would make the armed gating hold at start as well. A
whole-circuit start at each corner should check 16 is enough (FC-1 saw about 14).

## Armed minimum half-period under 25 ns at fast

Symptom: clk_min_pulse_ns 24.1 ns at fast, in the bench's window with both comparators forced
high (tmin 24.7 ns).
Cause: guard stage F gave 2.0 ns at fast; the whole line is then just under 25 ns.
Fix: stage F's MIM W=1 L=1 to W=1 L=2 (24.9 ns at fast, still short), then W=1.5 L=2. Its
price: a longer guard (4.7 ns at tt with W=1 L=2, 2.9 before), so the timing sum grows by
about 2 ns at tt and 3-4 ns at slow, where that row was already missed.
Run: clk_min_pulse_ns at the three corners in the report.

## Bench phases first read while the bias still overshot

Symptom: with the bias from kudtick_bias, the first cut of the new bench gave t_w 8.8 ns at
tt and 3.3 ns at fast (non-overlap 0.32 ns), against 11.4 and 8.2 ns once settled.
Cause: the phases were measured from the second CLK period after run, less than 200 ns after
bias_ok, while the bias currents still overshot (see the burst note).
Fix: phases and current measured from the first CLK rise 150 ns after the release, at least
450 ns after run. Run: the figures in the report.

## Delay stages 1.6-2.1 times their tt delay at slow (sample_delay, timing_rule), NOT FIXED

Symptom: t_w 18.5 ns at slow against 11.4 ns at tt (real bias, settled); t_w + t_s + gap +
t_r + guard 62.7 ns at slow against 35 ns, and 40.0 ns at tt (38.2 ns before the longer
guard): with kudtick_bias the sum misses at tt too. At slow the armed minimum (57.9 ns) is within a few ns of the
bench's half-period: half_lo_ns reads 67.0 ns there, i.e. the line lengthens the half-period.
Cause, measured (scratch decks, stage A pair alone on kudtick_bias, and the whole block with
internal nodes saved):
1. Charge sharing: the switch between the starve device and the ramp connects the ramp to the
   starve device's drain node, which sits at the rail while the switch is off; the ramp jumps
   0.53 V at tt (1.80 to 1.27 V in 0.2 ns) but only 0.38 V at slow, before any current flows.
2. Dead band of the L=0.5 restoring inverter: at ss, -20 C, 1.62 V its Vtn + |Vtp| is close to
   vdd, so a falling ramp must reach 0.455 V (0.65 V at tt) and a rising one 0.86 V before the
   output moves: the pair spans 125 % of vdd at slow against 111 % at tt, where C*vdd/I0
   assumes 100 %. The suspicion on the restore inverters is right.
3. The real bias gives 0.736 uA at slow (stand-in 0.843), and the 1x1 MIM's cap-high corner is
   +31 % with its perimeter term (2.76 fF to 3.63 fF); the restore's gate (about 4-5 fF of
   a 7.9 fF ramp node at tt) is MOS capacitance.
Tried (stage pair on kudtick_bias, rise/fall delay tt / slow / fast): as drawn 6.8 / 12.2 /
4.7 ns; regenerative feedback around the restore 6.7 / 12.3 ns (no gain: the dead band, not
the lag, dominates); restore at L=0.15 2.0 / 5.2 / 1.2 ns (the jump then dominates; slow/fast
4.3); starve devices on the ramp side 55 ns (their 45 fF of gate-source charge dumps into the
ramp). None fixes it; not adopted.
Limit of the method: with MIM ramps and C*vdd/I0 tracking, slow/fast is about
(1.10*1.62/0.736)/(0.89*1.98/1.32) = 1.8 at best, so t_s 5-8 ns (1.6) and t_r 8-12 ns (1.5)
cannot both hold at every corner. An nfet gate capacitor as the ramp load, whose charge to
vdd falls with Vtn at slow, would track at about 1.15 by hand estimate; not yet simulated.

## Supply current 5.6-6.2 uA at tt against 3 uA, NOT FIXED

Breakdown (scratch deck, separate supply per group, tt, three clk periods after release):
starve devices (ramp charge) 1.01 uA, decode gates with the sa/sb/ra/rb/p1 port loads 1.14,
CLK driver into the flop pin and 50 fF 0.88 (load), chopper clocks into 2 x 20 fF 0.83
(0.59 of it load), restoring inverters' crowbar 0.69, the line's inverters 0.42, phi/phib
buffers 0.36, run logic and latch 0.27, counter 0.0006 (stopped), parks 0; total 5.61 uA.
About 1.9 uA is load at the ports (CLK, ch/chb, 5 fF phases), which leaves about 1.1 uA for
everything inside under a 3 uA row.

## At slow the delay line sets the half-period (follows from the two misses above)

Symptom: blk_clkgen at slow, final netlist: half_lo_ns 77.1 and f_mhz 7.11 against 60.6 ns
and 8.23 MHz at tt; the armed minimum tmin is 63.5 ns at slow (37.2 at tt, 27.2 at fast).
Cause: the line's slow/fast spread (previous notes); the longer guard stage F, taken for
the 25 ns shortest CLK pulse at fast, adds about 5 ns of it at slow (guard 11.0 ns there).
Fix: none yet; the line's corner spread is the cause. With stage F back at W=1 L=1 the
half-period at slow still read 67.0 ns (tmin 57.9 ns), and CLK's shortest pulse at fast
24.1 ns. In the whole circuit at slow R*C is longer (res and cap high), but at the DR-4
crossing (ss, -20 C, 1.62 V with low R and C, about 46 ns) the line would set the frequency.
