"""Short tests of tools/ring.py, the step bench's ringing figure, on waveforms with a known answer."""
import math
import os
import random
import subprocess
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "tools"))
import ring  # noqa: E402

F0 = 8e6


def square_wave(freqs, edge=100e-12):
    """CLK with one whole period per entry of freqs: rising crossings at c_j, falling at
    c_j + T/2, 0..1.8 V."""
    t, v, c = [0.0], [0.0], 200e-9
    for f in freqs:
        T = 1.0 / f
        for tt, vv in ((c - edge / 2, 0.0), (c + edge / 2, 1.8),
                       (c + T / 2 - edge / 2, 1.8), (c + T / 2 + edge / 2, 0.0)):
            t.append(tt)
            v.append(vv)
        c += T
    t.append(c - edge / 2)
    v.append(0.0)
    t.append(c + edge / 2)
    v.append(1.8)
    return t, v


# one step response, per period after the step, in units of the first excursion: 30 % past the
# final value, or none at all
OVERSHOOT_30 = [1.0, 0.7, 0.3, -0.1, -0.3, -0.2, -0.1, -0.05]
MONOTONE = [1.0, 0.6, 0.35, 0.2, 0.1, 0.05, 0.02, 0.01]


def law(steps, rng, noise, t_end=10e-6):
    """Frequencies, one a period: 8 MHz with relative noise, and after each step time the
    response shape times exc, settling to 8 MHz * (1 + offset)."""
    freqs, t, base = [], 200e-9, 0.0
    pending = list(steps)
    while t < t_end:
        if pending and t >= pending[0][0]:
            _, exc, shape, offset = pending.pop(0)
            for d in shape:
                f = F0 * (1 + base + offset + exc * d) * (1 + noise * rng.gauss(0, 1))
                freqs.append(f)
                t += 1 / f
            base += offset
            continue
        f = F0 * (1 + base) * (1 + noise * rng.gauss(0, 1))
        freqs.append(f)
        t += 1 / f
    return freqs


def write(tmp_path, t, v, name="clk.txt"):
    p = tmp_path / name
    p.write_text("".join(f"{a:.15e} {b:.6e}\n" for a, b in zip(t, v)))
    return str(p)


def test_crossing_is_interpolated():
    # a ramp from 0 at 0 to 1.8 at 1 ns crosses 0.9 at 0.5 ns exactly
    assert ring.rising_crossings([0.0, 1e-9, 2e-9], [0.0, 1.8, 1.8], 0.9) == [pytest.approx(0.5e-9)]


def test_known_frequency_and_no_factor_two(tmp_path):
    t, v = square_wave([F0] * 24)
    per = ring.periods(ring.rising_crossings(t, v, 0.9))
    assert len(per) > 20
    assert all(f == pytest.approx(F0, rel=1e-9) for _, f in per)


def test_exponential_approach_rings_zero(tmp_path):
    t, v = square_wave(law([(4e-6, 0.01, MONOTONE, 0.002)], random.Random(1), 1e-8, 8e-6))
    (r,) = ring.measure(write(tmp_path, t, v), [4e-6], 8e-6, 2e-6, 1e-6)
    assert r["ring_pct"] == pytest.approx(0.0, abs=0.1)
    # E1 is 1 % of 8 MHz above a final value that sits 0.2 % above 8 MHz
    assert r["e1_pct"] == pytest.approx(1.0 / 1.002, rel=1e-4)


@pytest.mark.parametrize("sign", [1, -1])
def test_thirty_percent_overshoot_reads_thirty_both_signs(tmp_path, sign):
    t, v = square_wave(law([(4e-6, sign * 0.01, OVERSHOOT_30, 0.0)], random.Random(2), 1e-8, 8e-6))
    (r,) = ring.measure(write(tmp_path, t, v), [4e-6], 8e-6, 2e-6, 1e-6)
    assert r["ring_pct"] == pytest.approx(30.0, abs=0.1)
    assert abs(r["e1_pct"]) == pytest.approx(1.0, rel=1e-3)
    assert math.copysign(1, r["e1_pct"]) == sign


@pytest.mark.parametrize("order", [(0.1, 0.3), (0.3, 0.1)])
def test_two_steps_each_reported_in_order(tmp_path, order):
    shape = {0.1: [1.0, 0.5, -0.1, -0.05], 0.3: OVERSHOOT_30}
    steps = [(4e-6, 0.01, shape[order[0]], 0.0), (7e-6, -0.01, shape[order[1]], 0.0)]
    t, v = square_wave(law(steps, random.Random(3), 1e-8))
    r1, r2 = ring.measure(write(tmp_path, t, v), [4e-6, 7e-6], 10e-6, 2e-6, 1e-6)
    assert r1["ring_pct"] == pytest.approx(100 * order[0], abs=0.1)
    assert r2["ring_pct"] == pytest.approx(100 * order[1], abs=0.1)
    assert r1["e1_pct"] > 0 > r2["e1_pct"]


def test_excursion_under_the_noise_floor_fails(tmp_path):
    # 3 sigma = 3e-4 of f against E1 = 1e-3 of f: far more than 1 % of E1
    t, v = square_wave(law([(4e-6, 0.001, MONOTONE, 0.0)], random.Random(4), 1e-4, 8e-6))
    with pytest.raises(ring.MeasureError, match="noise floor"):
        ring.measure(write(tmp_path, t, v), [4e-6], 8e-6, 2e-6, 1e-6)


def run_cli(*args):
    return subprocess.run([sys.executable, os.path.join(os.path.dirname(__file__), "..", "tools",
                                                        "ring.py"), *args],
                          capture_output=True, text=True)


def test_cli_prints_figures(tmp_path):
    t, v = square_wave(law([(4e-6, 0.01, OVERSHOOT_30, 0.0)], random.Random(5), 1e-8, 8e-6))
    p = run_cli(write(tmp_path, t, v), "--steps", "4e-6", "--end", "8e-6")
    assert p.returncode == 0, p.stderr
    assert "ring_pct = " in p.stdout


def test_missing_file_fails(tmp_path):
    p = run_cli(str(tmp_path / "none.txt"), "--steps", "4e-6", "--end", "8e-6")
    assert p.returncode == 1 and "ring_pct" not in p.stdout


@pytest.mark.parametrize("text", ["0.0 0.0\n1e-9 abc\n2e-9 1.8\n", "0.0\n1e-9\n2e-9\n",
                                  "0 0\n2e-9 1.8\n1e-9 0\n"])
def test_garbled_file_fails(tmp_path, text):
    p = tmp_path / "bad.txt"
    p.write_text(text)
    q = run_cli(str(p), "--steps", "4e-6", "--end", "8e-6")
    assert q.returncode == 1 and "ring_pct" not in q.stdout


def test_too_few_periods_fails(tmp_path):
    t, v = square_wave([F0] * 6)
    with pytest.raises(ring.MeasureError):
        ring.measure(write(tmp_path, t, v), [4e-6], 8e-6, 2e-6, 1e-6)


def test_times_file_gives_the_same_figures(tmp_path):
    t, v = square_wave(law([(4e-6, 0.01, OVERSHOOT_30, 0.0), (7e-6, -0.01, MONOTONE, 0.0)],
                           random.Random(6), 1e-8, 10e-6))
    w = write(tmp_path, t, v)
    times = tmp_path / "times.txt"
    times.write_text("steps 4E-06 7E-06 end 1E-05\n")
    a = run_cli(w, "--times", str(times))
    b = run_cli(w, "--steps", "4e-6,7e-6", "--end", "10e-6")
    assert a.returncode == 0 and b.returncode == 0, a.stderr + b.stderr
    assert a.stdout == b.stdout
    rings = [float(x.split("=")[1]) for x in a.stdout.splitlines() if x.startswith("ring_pct")]
    assert rings == [pytest.approx(30, abs=0.1), pytest.approx(0, abs=0.1)]


@pytest.mark.parametrize("text", [None, "", "steps 4e-6 end\n", "steps abc end 8e-6\n",
                                  "end 8e-6\n", "steps 9e-6 end 8e-6\n",
                                  "steps 5e-6 4e-6 end 8e-6\n", "steps 4e-6 end 8e-6 end 9e-6\n"])
def test_missing_or_garbled_times_file_fails(tmp_path, text):
    t, v = square_wave(law([(4e-6, 0.01, OVERSHOOT_30, 0.0)], random.Random(7), 1e-8, 8e-6))
    times = tmp_path / "times.txt"
    if text is not None:
        times.write_text(text)
    q = run_cli(write(tmp_path, t, v), "--times", str(times))
    assert q.returncode == 1 and "ring_pct" not in q.stdout


def test_times_and_steps_together_fail(tmp_path):
    t, v = square_wave(law([(4e-6, 0.01, OVERSHOOT_30, 0.0)], random.Random(8), 1e-8, 8e-6))
    times = tmp_path / "times.txt"
    times.write_text("steps 4e-6 end 8e-6\n")
    q = run_cli(write(tmp_path, t, v), "--times", str(times), "--steps", "4e-6", "--end", "8e-6")
    assert q.returncode == 1 and "ring_pct" not in q.stdout
