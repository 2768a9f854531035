"""Short tests of tools/pulses.py, the start bench's shortest-pulse figure, on waveforms with a known answer."""
import os
import subprocess
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "tools"))
import pulses  # noqa: E402

TOOL = os.path.join(os.path.dirname(__file__), "..", "tools", "pulses.py")


def clock(widths, t0=100e-9, edge=100e-12, high_first=True):
    """A 0..1.8 V clock: widths are the successive pulse widths (s), alternately high and low,
    starting high (or low) at t0, with linear edges centred on each crossing."""
    t, v = [0.0], [0.0 if high_first else 1.8]
    lvl = high_first
    c = t0
    for w in widths:
        a, b = (0.0, 1.8) if lvl else (1.8, 0.0)
        t += [c - edge / 2, c + edge / 2]
        v += [a, b]
        c += w
        lvl = not lvl
    a, b = (0.0, 1.8) if lvl else (1.8, 0.0)
    t += [c - edge / 2, c + edge / 2, c + 50e-9]
    v += [a, b, b]
    return t, v


def write(tmp_path, t, v, name="clk.txt"):
    p = tmp_path / name
    p.write_text("".join(f" {a:.12e}  {b:.6e}\n" for a, b in zip(t, v)))
    return str(p)


def test_known_widths(tmp_path):
    # 62.5 ns halves with one 30 ns high and one 40 ns low pulse among them
    w = [62.5e-9] * 6 + [30e-9, 40e-9] + [62.5e-9] * 6
    r = pulses.measure(write(tmp_path, *clock(w)), start=0.0)
    assert r["min_high_ns"] == pytest.approx(30.0, abs=0.01)
    assert r["min_low_ns"] == pytest.approx(40.0, abs=0.01)
    assert r["min_pulse_ns"] == pytest.approx(30.0, abs=0.01)
    assert r["pulses"] == len(w)


def test_high_and_low_not_swapped(tmp_path):
    # the same widths with the short one in the other phase: the figures trade places
    w = [62.5e-9] * 6 + [40e-9, 30e-9] + [62.5e-9] * 6
    r = pulses.measure(write(tmp_path, *clock(w)), start=0.0)
    assert r["min_high_ns"] == pytest.approx(40.0, abs=0.01)
    assert r["min_low_ns"] == pytest.approx(30.0, abs=0.01)


def test_runt_in_either_order(tmp_path):
    # the narrowest pulse is found whether it comes first or last
    a = [5e-9, 62.5e-9] + [62.5e-9] * 8
    b = [62.5e-9] * 8 + [5e-9, 62.5e-9]
    for w in (a, b):
        r = pulses.measure(write(tmp_path, *clock(w)), start=0.0)
        assert r["min_high_ns"] == pytest.approx(5.0, abs=0.01)


def test_window_drops_cut_pulses(tmp_path):
    # a 5 ns runt before --start does not count; a pulse cut by --start is not whole
    w = [5e-9, 62.5e-9] + [62.5e-9] * 8
    t, v = clock(w, t0=100e-9)
    r = pulses.measure(write(tmp_path, t, v), start=120e-9)
    assert r["min_pulse_ns"] == pytest.approx(62.5, abs=0.01)
    assert r["pulses"] == len(w) - 2


def test_factor_of_two_and_edge_level(tmp_path):
    # 125 ns pulses read 125, not 62.5 or 250; the reading does not depend on the crossing level
    w = [125e-9] * 8
    t, v = clock(w)
    for lvl in (0.5, 0.9, 1.3):
        r = pulses.measure(write(tmp_path, t, v), start=0.0, level=lvl)
        assert r["min_high_ns"] == pytest.approx(125.0, abs=0.05)


def test_stopped_clock_fails(tmp_path):
    # one pulse only, then flat: fewer whole pulses than asked
    with pytest.raises(pulses.MeasureError):
        pulses.measure(write(tmp_path, *clock([62.5e-9])), start=0.0)


def test_flat_waveform_fails(tmp_path):
    with pytest.raises(pulses.MeasureError):
        pulses.measure(write(tmp_path, [0.0, 1e-9, 2e-9], [0.0, 0.0, 0.0]), start=0.0)


def test_missing_and_garbled_fail(tmp_path):
    assert subprocess.run([sys.executable, TOOL, str(tmp_path / "none.txt")],
                          capture_output=True).returncode == 1
    bad = tmp_path / "bad.txt"
    bad.write_text(" 0.0 0.0\n 1e-9 x\n 2e-9 1.8\n")
    r = subprocess.run([sys.executable, TOOL, str(bad)], capture_output=True, text=True)
    assert r.returncode == 1 and "min_pulse_ns" not in r.stdout


def test_command_prints_each_file(tmp_path):
    p1 = write(tmp_path, *clock([62.5e-9] * 8), name="a.txt")
    p2 = write(tmp_path, *clock([62.5e-9] * 3 + [26e-9] + [62.5e-9] * 4), name="b.txt")
    r = subprocess.run([sys.executable, TOOL, p1, p2], capture_output=True, text=True)
    assert r.returncode == 0
    vals = [float(line.split("=")[1]) for line in r.stdout.splitlines() if line.startswith("min_pulse_ns")]
    assert vals == [pytest.approx(62.5, abs=0.01), pytest.approx(26.0, abs=0.01)]


def test_start_per_file(tmp_path):
    # a runt at 105 ns: counted with start 0 for the second file, left out with start 150 ns for the first
    w = [5e-9] + [62.5e-9] * 9
    p = write(tmp_path, *clock(w, t0=100e-9))
    r = subprocess.run([sys.executable, TOOL, p, p, "--start", "150e-9,0"], capture_output=True, text=True)
    assert r.returncode == 0
    vals = [float(line.split("=")[1]) for line in r.stdout.splitlines() if line.startswith("min_pulse_ns")]
    assert vals == [pytest.approx(62.5, abs=0.01), pytest.approx(5.0, abs=0.01)]
    bad = subprocess.run([sys.executable, TOOL, p, p, "--start", "0,1,2"], capture_output=True)
    assert bad.returncode == 1
