#!/usr/bin/env python3
"""Recovery figure of the recover bench: how long CLK takes to come back to its final frequency.

For each CLK waveform that the deck wrote (ngspice wrdata: time, value) and its release time
(the end of the forcing or of the supply dip), with rising crossings at half the swing, linearly
interpolated between samples:

  period i     from one rising crossing to the next; f_i = 1/period
  f_fin        final frequency: mean of f_i over the whole periods in the last `tail` seconds of
               the file (the final window, at least four periods)
  settled      the final window's first and second halves (by count) agree within band/10 %,
               else the file fails: the run ended before the clock had settled
  recover_us   from the release to the start of the first period from which every later period
               lies within +-band % of f_fin; only periods that start at or after the release
               count. A recovery that starts inside the final window fails (not recovered before
               the end of the run)
  min_period_ns  the shortest whole period after the release
  min_pulse_ns   the narrowest whole high or low pulse after the release (both crossings after it)

All the runs of the bench end at the same corner, trim code and supply, so their final frequencies
must agree: each file's f_fin must lie within band/10 % of the median of all files' f_fin, else
that file fails. This catches a loop that settled somewhere else (stuck at the clock generator's
shortest half-period, say), whose final window is as steady as a locked one; with one file there
is nothing to compare and the check is void. --locked-mhz gives the locked frequency from
elsewhere (the same tolerance then applies to it, in place of the median).

Prints, per file, recover_NAME_us, min_period_NAME_ns, min_pulse_NAME_ns, f_final_NAME_mhz and
tail_drift_NAME_pct (NAME from --names, else the file's place, 1, 2, ...), then the worst over the
files: recover_us (the longest), min_period_ns and min_pulse_ns (the shortest). Exits 1 and prints
no figure at all when a file is missing or garbled, holds too few periods after the release or in
its final window, its final window is not settled, or its final frequency is away from the
others' (or from --locked-mhz).
"""
import argparse
import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from ring import MeasureError, in_signoff_dir, read_wrdata  # noqa: E402  (same wrdata reader as the ringing figure)
from pulses import crossings, per_file, pulses  # noqa: E402  (the start bench's crossings and whole pulses)


def _mean(xs):
    return sum(xs) / len(xs)


def recovery(t, v, release, tail=1e-6, band=1.0, min_periods=4):
    """Figures of one waveform; release in s, tail in s, band in %."""
    if max(v) - min(v) <= 0.0:
        raise MeasureError("the waveform never moves")
    level = 0.5 * (max(v) + min(v))
    cr = crossings(t, v, level)
    rises = [tc for (tc, s) in cr if s > 0]
    per = [(a, b, 1.0 / (b - a)) for a, b in zip(rises, rises[1:])]
    t_end = t[-1]
    t_win = t_end - tail
    if t_win < release:
        raise MeasureError(f"the final window ({t_win:g} s to the end) starts before the release "
                           f"at {release:g} s")
    after = [p for p in per if p[0] >= release]
    window = [p for p in after if p[0] >= t_win]
    if len(after) < min_periods or len(window) < min_periods:
        raise MeasureError(f"only {len(after)} whole periods after the release at {release:g} s and "
                           f"{len(window)} in the final window (at least {min_periods} asked)")
    f_fin = _mean([f for (_, _, f) in window])
    half = len(window) // 2
    f_a = _mean([f for (_, _, f) in window[:half]])
    f_b = _mean([f for (_, _, f) in window[len(window) - half:]])
    drift = 100.0 * (f_b / f_a - 1.0)
    if abs(drift) > band / 10.0:
        raise MeasureError(f"final window not settled: its halves differ by {drift:+.4f} % "
                           f"(at most {band / 10.0:g} %)")
    k = len(after)
    while k > 0 and abs(after[k - 1][2] / f_fin - 1.0) <= band / 100.0:
        k -= 1
    if k == len(after) or after[k][0] >= t_win:
        raise MeasureError(f"not within {band:g} % of the final frequency before the final window "
                           f"({t_win:g} s)")
    # whole pulses after the release: both crossings at or after it
    high, low = pulses(t, v, level, release)
    if not high or not low:
        raise MeasureError(f"no whole high or low pulse after the release at {release:g} s")
    return {
        "recover_us": (after[k][0] - release) * 1e6,
        "min_period_ns": min(b - a for (a, b, _) in after) * 1e9,
        "min_pulse_ns": min(high + low) * 1e9,
        "f_final_mhz": f_fin / 1e6,
        "tail_drift_pct": drift,
    }


def measure(path, release, tail=1e-6, band=1.0):
    t, v = read_wrdata(path)
    try:
        return recovery(t, v, release, tail, band)
    except MeasureError as e:
        raise MeasureError(f"{path}: {e}") from None


def agree(finals, band, locked=None):
    """Indices of the final frequencies (Hz) more than band/10 % from the locked frequency (Hz),
    or, without it, from the median of them all."""
    if locked is None:
        xs = sorted(finals)
        n = len(xs)
        locked = xs[n // 2] if n % 2 else 0.5 * (xs[n // 2 - 1] + xs[n // 2])
    return locked, [i for i, f in enumerate(finals) if abs(f / locked - 1.0) > band / 1000.0]


def worst(results):
    """The longest recovery and the shortest period and pulse over all files."""
    return {
        "recover_us": max(r["recover_us"] for r in results),
        "min_period_ns": min(r["min_period_ns"] for r in results),
        "min_pulse_ns": min(r["min_pulse_ns"] for r in results),
    }


def main(argv=None):
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("wave", nargs="+", help="wrdata files of CLK (relative paths are read in $SIGNOFF_DIR)")
    ap.add_argument("--release", required=True, help="release time, s: one for all files, or one "
                    "per file, comma separated")
    ap.add_argument("--tail", type=float, default=1e-6, help="final window at the end of each file, s")
    ap.add_argument("--band", type=float, default=1.0, help="recovery band around the final frequency, %%")
    ap.add_argument("--names", default=None, help="a name per file for its figures, comma separated")
    ap.add_argument("--locked-mhz", type=float, default=None, help="the locked frequency, MHz, that every "
                    "final frequency must match within band/10 %% (default: the median of the files' finals)")
    a = ap.parse_args(argv)
    results, errors = [], []
    try:
        releases = per_file(a.release, len(a.wave), "release times")
        names = a.names.split(",") if a.names else [str(i + 1) for i in range(len(a.wave))]
        if len(names) != len(a.wave) or len(set(names)) != len(names) or not all(names):
            raise MeasureError(f"--names must give {len(a.wave)} different names")
        if a.tail <= 0 or a.band <= 0 or (a.locked_mhz is not None and a.locked_mhz <= 0):
            raise MeasureError("--tail, --band and --locked-mhz must be positive")
    except (MeasureError, ValueError) as e:
        print(f"recover.py: {e}", file=sys.stderr)
        return 1
    for w, rel in zip(a.wave, releases):
        try:
            results.append(measure(in_signoff_dir(w), rel, a.tail, a.band))
        except MeasureError as e:
            errors.append(str(e))
    if not errors:
        locked, off = agree([r["f_final_mhz"] * 1e6 for r in results], a.band,
                            None if a.locked_mhz is None else a.locked_mhz * 1e6)
        for i in off:
            errors.append(f"{a.wave[i]}: settled at {results[i]['f_final_mhz']:.6g} MHz, more than "
                          f"{a.band / 10.0:g} % from the locked {locked / 1e6:.6g} MHz: not recovered")
    if errors:
        for e in errors:
            print(f"recover.py: {e}", file=sys.stderr)
        return 1
    for n, r in zip(names, results):
        print(f"recover_{n}_us = {r['recover_us']:.6g}")
        print(f"min_period_{n}_ns = {r['min_period_ns']:.6g}")
        print(f"min_pulse_{n}_ns = {r['min_pulse_ns']:.6g}")
        print(f"f_final_{n}_mhz = {r['f_final_mhz']:.6g}")
        print(f"tail_drift_{n}_pct = {r['tail_drift_pct']:.6g}")
    w = worst(results)
    for k in ("recover_us", "min_period_ns", "min_pulse_ns"):
        print(f"{k} = {w[k]:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
