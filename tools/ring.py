#!/usr/bin/env python3
"""Ringing figure of the step bench: per-period frequency of CLK around supply steps.

For each supply step at time t_k the bench gives, from the CLK waveform that the deck wrote:

  f_i    per-period frequency, from interpolated rising crossings at half the swing
  f_fin  final value: mean of f_i over the last `tail` seconds before the next step (or the end)
  d_i    f_i - f_fin for the periods that end after t_k
  E1     first excursion: the largest |d_i|, with its sign s
  E2     excursion past the final value: max(0, max of -s*d_i over the periods after E1's peak)
  ring_pct = 100 * E2 / E1          (nothing subtracted)

The noise floor sigma is the standard deviation of f_i over `pre` seconds before the step. A run
whose floor could hide a tenth of the limit fails: 3*sigma must be at most 1 % of E1, otherwise the
script exits 1 and prints no figure for that step (tighten the simulator's tolerances instead).
Every failure to read or measure exits 1. The step times and the end of the last window come
from --steps and --end, or from the one-line file the deck writes (--times), when they differ by
corner.
"""
import argparse
import math
import os
import sys


class MeasureError(Exception):
    pass


def in_signoff_dir(path):
    """A relative path is read in $SIGNOFF_DIR (the run's folder) when signoff sets it."""
    if not os.path.isabs(path) and os.environ.get("SIGNOFF_DIR"):
        return os.path.join(os.environ["SIGNOFF_DIR"], path)
    return path


def read_wrdata(path):
    """Two columns (time, value) as ngspice's wrdata writes them for one vector."""
    if not os.path.isfile(path):
        raise MeasureError(f"no waveform file {path}")
    t, v = [], []
    with open(path) as fh:
        for n, line in enumerate(fh, 1):
            parts = line.split()
            if not parts:
                continue
            if len(parts) < 2:
                raise MeasureError(f"{path}:{n}: expected two columns, got {line.strip()!r}")
            try:
                t.append(float(parts[0]))
                v.append(float(parts[1]))
            except ValueError:
                raise MeasureError(f"{path}:{n}: not a number: {line.strip()!r}") from None
    if len(t) < 3:
        raise MeasureError(f"{path}: fewer than three samples")
    if any(b <= a for a, b in zip(t, t[1:])):
        raise MeasureError(f"{path}: time does not increase")
    return t, v


def rising_crossings(t, v, level):
    """Times where v rises through level, linearly interpolated between samples."""
    out = []
    for i in range(1, len(t)):
        if v[i - 1] < level <= v[i]:
            out.append(t[i - 1] + (level - v[i - 1]) * (t[i] - t[i - 1]) / (v[i] - v[i - 1]))
    return out


def periods(crossings):
    """(end time, frequency) of each whole period between successive rising crossings."""
    return [(b, 1.0 / (b - a)) for a, b in zip(crossings, crossings[1:])]


def _mean(xs):
    return sum(xs) / len(xs)


def _std(xs):
    m = _mean(xs)
    return math.sqrt(sum((x - m) ** 2 for x in xs) / (len(xs) - 1))


def ring(per, t_step, t_next, pre, tail, min_periods=4):
    """Ringing figure of one step; per is the list of (end time, frequency)."""
    before = [f for (te, f) in per if t_step - pre <= te - 1.0 / f and te <= t_step]
    after = [(te, f) for (te, f) in per if t_step < te <= t_next]
    final = [f for (te, f) in after if te > t_next - tail]
    if len(before) < min_periods:
        raise MeasureError(f"step at {t_step:g} s: only {len(before)} periods in the noise window")
    if len(final) < min_periods:
        raise MeasureError(f"step at {t_step:g} s: only {len(final)} periods in the final window")
    f_fin = _mean(final)
    sigma = _std(before)
    dev = [f - f_fin for (_, f) in after]
    peak = max(range(len(dev)), key=lambda i: abs(dev[i]))
    e1 = abs(dev[peak])
    if e1 == 0.0:
        raise MeasureError(f"step at {t_step:g} s: no excursion at all")
    s = 1.0 if dev[peak] > 0 else -1.0
    past = [-s * d for d in dev[peak + 1:]]
    e2 = max([0.0] + past)
    if 3.0 * sigma > 0.01 * e1:
        raise MeasureError(
            f"step at {t_step:g} s: noise floor 3*sigma = {3 * sigma / f_fin * 100:.2e} % is more "
            f"than 1 % of the first excursion E1 = {e1 / f_fin * 100:.2e} %")
    return {
        "ring_pct": 100.0 * e2 / e1,
        "e1_pct": 100.0 * s * e1 / f_fin,
        "floor_pct": 100.0 * 3.0 * sigma / f_fin,
        "f_final_mhz": f_fin / 1e6,
    }


def measure(path, steps, end, pre, tail):
    t, v = read_wrdata(path)
    level = 0.5 * (max(v) + min(v))
    per = periods(rising_crossings(t, v, level))
    if len(per) < 2:
        raise MeasureError(f"{path}: fewer than two whole periods")
    bounds = list(steps) + [end]
    return [ring(per, bounds[k], bounds[k + 1], pre, tail) for k in range(len(steps))]


def read_times(path):
    """Step times and the end of the last window from the line the deck writes:
    'steps T1 [T2 ...] end TEND' (seconds). The deck sets them per corner."""
    if not os.path.isfile(path):
        raise MeasureError(f"no step-times file {path}")
    with open(path) as fh:
        words = fh.read().split()
    if len(words) < 4 or words[0] != "steps" or words[-2] != "end" or "end" in words[1:-2]:
        raise MeasureError(f"{path}: expected 'steps T1 [T2 ...] end TEND', got {' '.join(words)!r}")
    try:
        steps = [float(x) for x in words[1:-2]]
        end = float(words[-1])
    except ValueError:
        raise MeasureError(f"{path}: not a number in {' '.join(words)!r}") from None
    bounds = steps + [end]
    if any(b <= a for a, b in zip(bounds, bounds[1:])) or steps[0] <= 0:
        raise MeasureError(f"{path}: step times and end must increase from above 0")
    return steps, end


def main(argv=None):
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("wave", help="wrdata file of CLK (relative paths are read in $SIGNOFF_DIR)")
    ap.add_argument("--steps", help="step times in s, comma separated (with --end)")
    ap.add_argument("--end", type=float, help="end of the last window, s")
    ap.add_argument("--times", help="file the deck wrote: 'steps T1 [T2 ...] end TEND' (in place of "
                                    "--steps and --end; relative paths are read in $SIGNOFF_DIR)")
    ap.add_argument("--pre", type=float, default=2e-6, help="noise window before each step, s")
    ap.add_argument("--tail", type=float, default=1e-6, help="final-value window, s")
    a = ap.parse_args(argv)
    if (a.times is None) == (a.steps is None) or (a.steps is None) != (a.end is None):
        print("ring.py: give either --times, or --steps with --end", file=sys.stderr)
        return 1

    try:
        if a.times is not None:
            steps, end = read_times(in_signoff_dir(a.times))
        else:
            steps, end = [float(x) for x in a.steps.split(",")], a.end
        results = measure(in_signoff_dir(a.wave), steps, end, a.pre, a.tail)
    except (MeasureError, ValueError) as e:
        print(f"ring.py: {e}", file=sys.stderr)
        return 1
    for r in results:
        for k in ("e1_pct", "floor_pct", "f_final_mhz", "ring_pct"):
            print(f"{k} = {r[k]:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
