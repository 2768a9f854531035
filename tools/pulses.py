#!/usr/bin/env python3
"""Shortest CLK pulses of the start bench: the narrowest high and low pulse of a clock waveform.

From the CLK waveform that a deck wrote (ngspice wrdata: time, value), with crossings at half the
swing (or --level), linearly interpolated between samples:

  high pulse   a rising crossing to the next falling one
  low pulse    a falling crossing to the next rising one

Only whole pulses count: both crossings after --start (one time for all files, or one per
file) and, with --end, before it. A pulse cut by
the start or the end of the window is not a pulse. Prints, for each waveform file given,

  min_high_ns, min_low_ns   the narrowest whole high and low pulse
  min_pulse_ns              the narrower of the two
  pulses                    the number of whole pulses, high and low

and exits 1, printing no figure, when a file is missing or garbled, or holds fewer whole pulses of
either kind than --min-pulses (a clock that never ran, or stopped, is not a pass).
"""
import argparse
import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from ring import MeasureError, in_signoff_dir, read_wrdata  # noqa: E402  (same wrdata reader as the ringing figure)


def crossings(t, v, level):
    """(time, +1 rising / -1 falling) of every crossing of level, interpolated."""
    out = []
    for i in range(1, len(t)):
        a, b = v[i - 1], v[i]
        if a < level <= b or a >= level > b:
            tc = t[i - 1] + (level - a) * (t[i] - t[i - 1]) / (b - a)
            out.append((tc, 1 if b > a else -1))
    return out


def pulses(t, v, level, start, end=None):
    """Lists of whole high and low pulse widths (s) inside [start, end]."""
    cr = [(tc, s) for (tc, s) in crossings(t, v, level) if tc >= start and (end is None or tc <= end)]
    high, low = [], []
    for (ta, sa), (tb, sb) in zip(cr, cr[1:]):
        if sa == sb:
            raise MeasureError(f"two {'rising' if sa > 0 else 'falling'} crossings in a row at {ta:g} s")
        (high if sa > 0 else low).append(tb - ta)
    return high, low


def per_file(text, n, what):
    """Comma-separated times: one for all n files, or one per file."""
    xs = [float(x) for x in text.split(",")]
    if len(xs) == 1:
        xs = xs * n
    if len(xs) != n:
        raise MeasureError(f"{len(xs)} {what} for {n} files")
    return xs


def measure(path, start, end=None, level=None, min_pulses=2):
    t, v = read_wrdata(path)
    if level is None:
        level = 0.5 * (max(v) + min(v))
        if max(v) - min(v) <= 0.0:
            raise MeasureError(f"{path}: the waveform never moves")
    high, low = pulses(t, v, level, start, end)
    if len(high) < min_pulses or len(low) < min_pulses:
        raise MeasureError(f"{path}: only {len(high)} high and {len(low)} low whole pulses after "
                           f"{start:g} s (at least {min_pulses} of each asked)")
    return {
        "min_high_ns": min(high) * 1e9,
        "min_low_ns": min(low) * 1e9,
        "min_pulse_ns": min(min(high), min(low)) * 1e9,
        "pulses": len(high) + len(low),
    }


def main(argv=None):
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("wave", nargs="+", help="wrdata files of CLK (relative paths are read in $SIGNOFF_DIR)")
    ap.add_argument("--start", default="0", help="count pulses from this time, s; one for all files, "
                    "or one per file, comma separated")
    ap.add_argument("--end", type=float, default=None, help="count pulses up to this time, s")
    ap.add_argument("--level", type=float, default=None, help="crossing level, V (default half the swing)")
    ap.add_argument("--min-pulses", type=int, default=2, help="fewest whole pulses of each kind")
    a = ap.parse_args(argv)
    results = []
    try:
        starts = per_file(a.start, len(a.wave), "start times")
        for w, start in zip(a.wave, starts):
            results.append(measure(in_signoff_dir(w), start, a.end, a.level, a.min_pulses))
    except (MeasureError, ValueError) as e:
        print(f"pulses.py: {e}", file=sys.stderr)
        return 1
    for r in results:
        for k in ("min_high_ns", "min_low_ns", "min_pulse_ns"):
            print(f"{k} = {r[k]:.6g}")
        print(f"pulses = {r['pulses']}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
