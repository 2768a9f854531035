# kudtick_core layout: notes for integration

What the core's layout is, what it changed, how it enters `signoff/kudtick.toml`, and the design
failures met on the way (each with its cause and fix, for docs/design-notes.md).

## What is drawn

- `layout/core.py` (run by `make gds`, 1.7 s) writes `build/gds/kudtick_core.gds`: 85.2 x 68.9 um
  (5874 um2). One Magic run draws every transistor and MIM with the kit's generators
  (`build/gds/core_devices.gds`); the klayout module places them and draws the wires.
- Rows: OTA pfets (tail, input pair, PMOS mirror, cascodes), OTA nfets (chopper, folding sinks,
  cascodes, follower), then one row of three blocks: the switch network (`core_switches`) and
  comparator A and B (one cell, `core_comp`, A placed in mirror image so the two input pairs meet
  on vt), then the six MIMs (Cs, Ci, Cx, Cv, Cc, Ccm, left to right).
- Matching: both comparator pairs (Xp1/Xp2, 4 fingers each) and the OTA pair (Xpa/Xpb, 4 fingers
  of 5 um) are common-centroid A B B A by two-finger units with the tail on the outer strips; the
  PMOS mirror Xta/Xtb (4 fingers of W=1 L=4 each) and the folding sinks Xsa/Xsb (4 fingers of W=1
  L=2 each) are interdigitated the same way. Each array ends in a shorted dummy (gate, drain and
  source on the tail, vdd or vss); LVS drops them. Every device has its guard ring (the pairs'
  rings and n-wells on their tails), so wells and substrate are tied inside the cell.
- Ports: all 18 labelled on metal2 (pin layer) in the top cell; vt carries a text label so the
  benches can probe `xdut.vt` in the extracted core too.
- Wiring: straight metal1 stubs to metal2 tracks in the channels between rows, metal3 between
  channels, metal4 only on the MIM top plates. Plainly: the script assigns the track heights
  (left-edge packing under the crossing constraints) and the x of each metal3 line itself; the
  devices' places and the rules (which nets never run side by side) are written by hand.
  Nets kept apart: va and vb from vt, vr and vcm; x from the ramps and every clock.

## What changed outside layout/

- `circuit/kudtick_core.spice`: the estimated wire load `cw_vt vt vss 3.2f` is removed (LVS refuses
  ideal elements, and the drawn wire is now in the extraction). Nothing else; the file still holds
  only the core and is still `.include`d by `kudtick.spice`.
- No device of `kudtick_comp.spice` or `kudtick_integ.spice` was changed (sizes, nf and junction
  areas as they were; LVS merges the drawn fingers). The comparator pair's finger W is 3.3/4 =
  0.825 um, drawn 0.83 on the 5 nm grid: Xp1 and Xp2 are 3.32 um in the layout (+0.6 %, inside
  LVS's 1 %; the extracted netlist carries 3.32).
- The core's schematic for LVS is not restructured: `signoff/core.toml` gives the core a list of
  three files, `schematic = ["circuit/kudtick_core.spice", "circuit/kudtick_comp.spice",
  "circuit/kudtick_integ.spice"]` (signoff accepts a list, and takes subcircuits from the cell's
  files).
- `Makefile`: a `gds` target. `CONFIGS` is not changed; CI needs `make gds` before `signoff run
  signoff/core.toml`, and `signoff/core.toml` added to `CONFIGS` if `make signoff` should run it.

## Entering kudtick.toml (tried in a scratch copy, not in the project)

```toml
[library]
cells = ["kudtick_bias", "kudtick_timing", "kudtick_core", "kudtick_comp", "kudtick_integ", "kudtick_clkgen"]
schematic = "circuit/{cell}.spice"

[[cell]]
name = "kudtick_core"
layout = "build/gds/kudtick_core.gds"
schematic = ["circuit/kudtick_core.spice", "circuit/kudtick_comp.spice", "circuit/kudtick_integ.spice"]
parasitics = "c"
```

With this, `signoff sim signoff/kudtick.toml osc --corner tt` builds its deck with the extracted
kudtick_core in cells.spice and drops the core that kudtick.spice includes (seen in run.sp:
`xcore ... kudtick_core` and no schematic copy). The result is under "Whole oscillator with the
drawn core" below.

Stale benches seen on the way (not the layout's doing, same with the schematic core):
- `benches/osc.sp` reads the timing resistor's current as `@r.xdut.xtim.xr.rbody[i]`, but
  kudtick_timing now has XRT and XRB: iravg reads 0, and err_pct, r_kohm (and the rows f_err,
  current, function_tt, function) get no value: "Error: argument out of range for divide".
- `benches/pm.sp` instantiates kudtick_integ without vcm and kudtick_comp without run: ngspice
  "Too few parameters for subcircuit type kudtick_integ". `benches/blocks/comp_delay.sp` and
  `benches/blocks/integ_dc.sp` have the same old port lists (read, not run).

## Figures (signoff run signoff/core.toml, SIGNOFF PASS)

- DRC: no violation (KLayout sky130A_mr.drc and Magic's full rules). LVS: 75 devices and 18 ports
  match (netgen: 93 devices a side with the dummies, "Circuits match uniquely"). Extraction: 534.5
  fF of wiring capacitance (C only).
- core_dc (the row `trip`, the worse comparator's trip point against the preset vt on a 0.25
  mV/ns ramp, bound +-20 mV): 9.48 / 9.14 mV (A / B) at tt, 10.84 / 10.38 at slow, 9.38 / 8.95 at
  fast; the schematic gives 5.5 mV at tt (both). The difference is delay: the output crosses
  vdd/2 39 ns (A) and 38 ns (B) after the ramp crosses vt on the extracted core at tt. The deck
  runs 3.3 us, 3.6 s of ngspice a corner; the whole `signoff run -j 2` takes 13 s.
- vt in preset: vcm within 0.05 mV at every corner (preset_mv); between the two decisions vt held
  within 0.2 mV (0.2634 to 0.2632 V at tt, in a 5 us version of the deck).
- Wiring on the nets that matter (extracted, total to all nets): vt 28 fF (11 fF to vss; the
  schematic had estimated 3.2 fF), x 52 fF (of which 18.7 fF to o1, across Ci's plate edges, see
  below; 3.8 fF to vt, the preset gate's other side), o1 56 fF, comparator (A / B) n1 6.2 / 5.8
  fF, n2 10.7 / 9.8 fF, d1 4.9 / 4.7 fF.

## Whole oscillator with the drawn core (osc at tt, scratch copy, not signed off)

Run on an earlier build of the same layout (commit fff53ba: the same devices and blocks; the ramps
not yet kept off vcm's metal3). f_mhz is averaged over the whole periods after 3.5 us.

| core in the deck | f_mhz | vt_v | duty_pct | idd_ua |
|---|---|---|---|---|
| schematic (9 us) | 7.978 | 0.268 | 49.9 | 50.5 |
| extracted (9 us) | 7.817 | 0.236 | 50.6 | 52.5 |
| extracted (7 us) | 7.814 | 0.236 | 50.6 | |
| extracted, no wiring capacitance at all (7 us) | 7.966 | 0.268 | 49.9 | 50.2 |
| extracted, without the capacitances on va, vb | 7.864 | 0.236 | 50.6 | |
| extracted, without those on the comparators' inner nets, ca, cb | 7.824 | 0.272 | 50.1 | |
| extracted, without those on the integrator's nets (xint_*, vt, vr, vcm) | 7.949 | 0.233 | 50.2 | |
| extracted, without those on lp and rp | 7.901 | 0.233 | 50.6 | |
| extracted, without those on x, o1, vt, gpa, gpb | 7.847 | 0.237 | 50.2 | |
| extracted, without the two MIM edge terms (lp-rp, x-o1) | 7.812 | 0.236 | 50.6 | |

So the drawn core runs 2.0 % slow at the same R and C. The devices as drawn account for 0.15 %;
the rest is wiring capacitance on the integrator's side: about 0.6 % is the ramps' extra load
(va 16, vb 18 fF of core wiring on 2.92 pF banks, beside the 4 fF each that kudtick.spice already
estimates), about 1.1 % goes with the capacitance on the sampling capacitor's plate nets lp and
rp (in the final build: lp 16 fF, 3.9 to vss, 1.6 each to va and vb, 1.4 to vr; rp 13 fF, 2.4 to vss, 2.0 to vcm, 1.5
to x), and 0.4 % with x and o1. The parts overlap (lp to va is in two of them). The comparators'
wiring moves the locked vt by 30-36 mV (their longer delay) but not the frequency, as the loop
intends; the MIM edge terms move nothing. The mechanism on lp and rp is not isolated: a lock error
needs a charge per sample that does not vanish at va = vr, such as the switches' channel charge,
whose split between rp and x (the design's cancellation of the vcm and x gates) depends on rp's
capacitance. Against f_err's 0.7 % this needs the designer: smaller lp and rp nets (Cs beside
its switches), or the switch sizes balanced for the drawn capacitances. Not tried here.

## Design failures met, cause and fix

1. The kit's generator puts the gate contacts of a multi-finger device below L = 0.26 um on
   alternate sides, so no drain strip could leave the device without crossing a gate contact.
   Fix: `min_allc 0 min_effl 0.33` (all contacts on one side; finger pitch 0.63 um instead of
   0.48), which costs some drain area on the L = 0.15 devices with nf > 1.
2. Two vias of one net on one track closer than a via pitch merged into one oblong via
   (KLayout via.1a_b, Magic via.2). Fix: one via per cluster of landings, a metal bar across.
3. First cut: the OTA pair was drawn with fingers of 2.5 um instead of 20/4 = 5 um (LVS: W=10
   against 20). Fixed in the device table.
4. With the comparators wired through shared channels their loads differed (n1 12.2 / 10.8 fF,
   n2 11.9 / 16.1 fF), their delays too (44 / 51 ns at fast) and their trip points 1.0-1.7 mV
   apart. Fix: one comparator cell placed twice, A mirrored: now 0.3-0.5 mV apart.
5. vt's track ran beside va's for 35 um (4.0 fF; estimated, not simulated: the A ramp at 5.3
   mV/ns would push vt by about 0.9 mV through the follower's 1/gm), later vcm's beside vb's (4.4
   fF) and va's metal3 beside vcm's (2.8 fF). Fix: nets kept apart on neighbouring tracks and on
   metal3 (3 um); vt-va and vt-vb now 0.9 / 0.7 fF, mostly the pairs' own gate bars.
6. First cut: x ran past the comparators' inner nodes (0.2-0.4 fF each), and vt read at the two
   decisions differed by 1.1 mV (0.2629 and 0.2618 V at tt; read at the decision itself, so partly
   each comparator's own kick, which is why core_dc now reads vt 100-150 ns before). The cause was
   not isolated further; with the switch block beside the chopper and Ci, Cx, and the comparators
   in blocks of their own, vt now holds within 0.2 mV between the decisions.

## Open points, plainly

- Kickback: when comparator B resets (vb falls back in 50 ns), vt rises by up to 2.3 mV on the
  extracted core (0.6 mV on the schematic, read 100 ns after), is back within 1 mV 120 ns later
  and within 0.1 mV after 300 ns (tt). Its pull-down is the follower's 1 uA sink, so a kick
  upward recovers slowly. The whole-circuit osc run on the extracted core is the test of whether
  it matters at 8 MHz.
- The MIM extraction adds the metal4-to-metal3 fringe at each MIM's edge as wiring: 18.7 fF from
  x to o1 beside Ci's 400 fF (+4.7 % on Cint, so k about 4 % lower), 17-22 fF to vss on Cx and Cc.
  This is the kit's Magic extraction, not a drawn wire; whether the MIM model already counts its
  perimeter is not checked here.
- Not run: antenna rules, density (both noted by signoff), mismatch on the extracted core, the
  whole-circuit rows at slow and fast with the extracted core. No LEF (an analog block).
- Area: under the smaller MIMs about 800 um2 of the MIM row is empty; stacking Cs, Cv and Cx, Cc
  would save it, with their plates reached past the upper capacitor.
