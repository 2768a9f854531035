#!/usr/bin/env python3
"""Plot of the oscillator at one corner: the two ramps, vr, vt and CLK over a few periods.

It reads the waveform that the osc deck itself writes (osc_wave.txt: va, vb, vr, vt and CLK on a
1 ns grid over the whole run) in the folder where signoff ran it (by default for `make sim`,
build/signoff/kudtick.sim.osc/...; --runs names another run's folder), so `make sim` simulates
the circuit once. It computes no figure and draws a small PNG.
"""
import argparse
import os
import sys


def main(argv=None):
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("--corner", default="tt")
    ap.add_argument("--out", required=True)
    ap.add_argument("--t0", type=float, default=4.0e-6)
    ap.add_argument("--t1", type=float, default=4.5e-6)
    ap.add_argument("--runs", default="build/signoff/kudtick.sim.osc/spec/osc",
                    help="folder of signoff's osc runs (one sub-folder a corner)")
    a = ap.parse_args(argv)
    src = f"{a.runs}/{a.corner}/osc_wave.txt"
    if not os.path.isfile(src):
        print(f"wave.py: {src} not found: run signoff sim signoff/kudtick.toml osc first",
              file=sys.stderr)
        return 1
    os.makedirs(os.path.dirname(os.path.abspath(a.out)), exist_ok=True)
    import numpy as np
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    d = np.loadtxt(src)
    t = d[:, 0]
    keep = (t >= a.t0) & (t <= a.t1)
    if keep.sum() < 10:
        print(f"wave.py: {src} holds no waveform from {a.t0} to {a.t1} s (it ends at {t[-1]} s)",
              file=sys.stderr)
        return 1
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
