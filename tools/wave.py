#!/usr/bin/env python3
"""Plot of the oscillator at one corner: the two ramps, vr, vt and CLK over a few periods.

It takes the osc deck as signoff assembled it (by default for `make sim`,
build/signoff/kudtick.sim.osc/...; --runs names another run's folder), models and cells included, swaps its .control block for a short transient that writes the
waveforms, runs ngspice on one thread, and draws a small PNG. It computes no figure.
"""
import argparse
import os
import re
import subprocess
import sys

CONTROL = """.control
set num_threads=1
save v(xdut.va) v(xdut.vb) v(xdut.vr) v(xdut.xcore.vt) v(clk)
tran 50p {t_end} 0 50p
wrdata {out} v(xdut.va) v(xdut.vb) v(xdut.vr) v(xdut.xcore.vt) v(clk)
.endc
"""


def main(argv=None):
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("--corner", default="tt")
    ap.add_argument("--out", required=True)
    ap.add_argument("--t0", type=float, default=5.0e-6)
    ap.add_argument("--t1", type=float, default=5.5e-6)
    ap.add_argument("--runs", default="build/signoff/kudtick.sim.osc/spec/osc",
                    help="folder of signoff's osc runs (one sub-folder a corner)")
    a = ap.parse_args(argv)
    src = f"{a.runs}/{a.corner}/run.sp"
    if not os.path.isfile(src):
        print(f"wave.py: {src} not found: run signoff sim signoff/kudtick.toml osc first",
              file=sys.stderr)
        return 1
    work = os.path.dirname(os.path.abspath(a.out))
    os.makedirs(work, exist_ok=True)
    deck = open(src).read()
    deck, n = re.subn(r"(?ims)^\.control.*?^\.endc\s*$",
                      CONTROL.format(t_end=a.t1, out="wave.txt"), deck, count=1)
    if n != 1:
        print(f"wave.py: no .control block in {src}", file=sys.stderr)
        return 1
    with open(os.path.join(work, "wave.sp"), "w") as fh:
        fh.write(deck)
    # the deck includes cells.spice beside it
    cells = os.path.join(os.path.dirname(src), "cells.spice")
    with open(cells) as fi, open(os.path.join(work, "cells.spice"), "w") as fo:
        fo.write(fi.read())
    r = subprocess.run(["ngspice", "-b", "wave.sp"], cwd=work, capture_output=True, text=True)
    if r.returncode != 0 or not os.path.isfile(os.path.join(work, "wave.txt")):
        print(r.stdout[-2000:], r.stderr[-2000:], file=sys.stderr)
        return 1
    import numpy as np
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    d = np.loadtxt(os.path.join(work, "wave.txt"))
    t = d[:, 0]
    keep = (t >= a.t0) & (t <= a.t1)
    names = ["va", "vb", "vr", "vt", "CLK"]
    fig, (ax1, ax2) = plt.subplots(2, 1, figsize=(6, 4), sharex=True,
                                   gridspec_kw={"height_ratios": [3, 1]})
    for k, name in enumerate(names[:4]):
        ax1.plot(t[keep] * 1e6, d[keep, 2 * k + 1], label=name, lw=1)
    ax1.set_ylabel("V")
    ax1.set_ylim(-0.05, 0.8)
    ax1.legend(loc="upper right", fontsize=7, ncol=4)
    ax2.plot(t[keep] * 1e6, d[keep, 9], "k", lw=1)
    ax2.set_ylabel("CLK, V")
    ax2.set_xlabel("time, us")
    fig.suptitle(f"Kudtick at {a.corner}, schematic (tools/wave.py)", fontsize=9)
    fig.tight_layout()
    fig.savefig(a.out, dpi=80)
    print(f"wrote {a.out}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
