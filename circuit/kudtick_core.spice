* kudtick_core: the drawn core, two comparators and the error integrator around one vt
* Ports: vdd vss (1.62-1.98 V) | vbp vbn vbpc vbnc in: bias gates (kudtick_bias)
*        vr in: the timing resistor's voltage (0.25-0.45 V) | vcm in: its tap at 0.818*vr
*        va vb in: bank ramps (0 to ~0.5 V)
*        sa sb p1 ch chb run in: logic phases from kudtick_clkgen (ch chops the OTA) | ca cb out: comparator decisions
* Budget: comparators <= 6 uA each, integrator <= 8 uA at tt
* vt stays inside the core: it is the loop's threshold, set by the integrator and read by both
* comparators. The core is drawn (layout/core.py): its wires, vt's included, come from the
* extracted layout, so no wire load is estimated here.
.subckt kudtick_core vdd vss vbp vbn vbpc vbnc vr vcm va vb sa sb p1 ch chb run ca cb
* comparator A asks to end the A half-period when va passes vt; B likewise for vb
xcmpa vdd vss vbp run va vt ca kudtick_comp
xcmpb vdd vss vbp run vb vt cb kudtick_comp
* the integrator samples the finished bank against vr and moves vt
xint vdd vss vbp vbn vbpc vbnc vr vcm va vb sa sb p1 ch chb run vt kudtick_integ
.ends kudtick_core
