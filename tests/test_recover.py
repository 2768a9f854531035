"""Short tests of tools/recover.py, the recover bench's figures, on waveforms with a known answer."""
import os
import subprocess
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "tools"))
import recover  # noqa: E402

TOOL = os.path.join(os.path.dirname(__file__), "..", "tools", "recover.py")
T0 = 125e-9  # 8 MHz
EPS = 1e-12  # a release 1 ps before an edge, so that edge is the first one after it


def clock(periods, t0=200e-9, edge=100e-12, duty=0.5, tend=None):
    """A 0..1.8 V clock with one whole period per entry (a period in s, or (period, high time)):
    rising crossings at c_j, falling at c_j + high time; returns (t, v, rising crossing times)."""
    t, v, c, rises = [0.0], [0.0], t0, []
    for p in periods:
        T, h = (p, duty * p) if not isinstance(p, tuple) else p
        rises.append(c)
        t += [c - edge / 2, c + edge / 2, c + h - edge / 2, c + h + edge / 2]
        v += [0.0, 1.8, 1.8, 0.0]
        c += T
    rises.append(c)
    t += [c - edge / 2, c + edge / 2, c + 20e-9]
    v += [0.0, 1.8, 1.8]
    if tend is not None and tend > t[-1]:
        t.append(tend)
        v.append(1.8)
    return t, v, rises


def write(tmp_path, t, v, name="clk.txt"):
    p = tmp_path / name
    p.write_text("".join(f" {a:.15e}  {b:.6e}\n" for a, b in zip(t, v)))
    return str(p)


def disturbed(n_before=20, bad=(), n_after=40):
    """8 MHz, then the periods in bad (the disturbance after the release), then 8 MHz again."""
    return [T0] * n_before + list(bad) + [T0] * n_after


def test_known_recovery(tmp_path):
    # release at the 20th rising edge; five periods 5 % short, two 2 % long, then 8 MHz: the first
    # in-band period starts 7 periods after the release
    per = disturbed(bad=[T0 / 1.05] * 5 + [T0 / 0.98] * 2)
    t, v, rises = clock(per)
    rel = rises[20] - EPS
    r = recover.measure(write(tmp_path, t, v), rel)
    expect = (rises[27] - rel) * 1e6
    assert r["recover_us"] == pytest.approx(expect, abs=1e-6)
    assert r["f_final_mhz"] == pytest.approx(8.0, rel=1e-6)
    assert r["min_period_ns"] == pytest.approx(125 / 1.05, abs=0.01)
    assert r["min_pulse_ns"] == pytest.approx(125 / 1.05 / 2, abs=0.01)


def test_band_both_signs_and_width(tmp_path):
    # a period 1.5 % slow late in the run counts with a 1 % band and not with a 2 % band; one
    # 1.5 % fast counts the same way (the band is two-sided)
    for f in (0.985, 1.015):
        per = disturbed(bad=[T0] * 10 + [T0 / f] + [T0] * 3)
        t, v, rises = clock(per)
        rel = rises[20] - EPS
        p = write(tmp_path, t, v)
        r1 = recover.measure(p, rel, band=1.0)
        assert r1["recover_us"] == pytest.approx((rises[31] - rel) * 1e6, abs=1e-6)
        r2 = recover.measure(p, rel, band=2.0)
        assert r2["recover_us"] == pytest.approx(0.0, abs=1e-5)


def test_no_factor_two(tmp_path):
    # 4 MHz throughout reads 4, not 2 or 8; a release between edges waits for the next one
    t, v, rises = clock([2 * T0] * 30)
    rel = rises[5] + 50e-9
    r = recover.measure(write(tmp_path, t, v), rel, tail=2e-6)
    assert r["f_final_mhz"] == pytest.approx(4.0, rel=1e-6)
    assert r["recover_us"] == pytest.approx((rises[6] - rel) * 1e6, abs=1e-6)
    assert r["min_period_ns"] == pytest.approx(250.0, abs=0.01)


def test_pulses_high_and_low_not_swapped(tmp_path):
    # one period with a 30 ns high and 95 ns low pulse, then one with 95 high and 40 low: the
    # narrowest pulse is 30 ns whichever comes first, and the period figure is the 125/135 ns one
    for pair in ([(T0, 30e-9), (135e-9, 95e-9)], [(135e-9, 95e-9), (T0, 30e-9)]):
        per = [T0] * 20 + pair + [T0] * 30
        t, v, rises = clock(per)
        r = recover.measure(write(tmp_path, t, v), rises[20] - EPS)
        assert r["min_pulse_ns"] == pytest.approx(30.0, abs=0.01)
        assert r["min_period_ns"] == pytest.approx(125.0, abs=0.01)
    # a 10 ns low pulse (short period 60 ns with 50 ns high)
    per = [T0] * 20 + [(60e-9, 50e-9)] + [T0] * 30
    t, v, rises = clock(per)
    r = recover.measure(write(tmp_path, t, v), rises[20] - EPS)
    assert r["min_pulse_ns"] == pytest.approx(10.0, abs=0.01)
    assert r["min_period_ns"] == pytest.approx(60.0, abs=0.01)


def test_before_release_not_counted(tmp_path):
    # a 20 ns runt period before the release does not count
    per = [T0] * 10 + [20e-9] + [T0] * 40
    t, v, rises = clock(per)
    r = recover.measure(write(tmp_path, t, v), rises[12] - EPS)
    assert r["min_period_ns"] == pytest.approx(125.0, abs=0.01)
    assert r["recover_us"] == pytest.approx(0.0, abs=1e-6)


def test_not_recovered_fails(tmp_path):
    # a frequency still creeping at the end: the final window is not settled
    per = [T0] * 20 + [T0 / (1 + 0.0005 * k) for k in range(60)]
    t, v, rises = clock(per)
    with pytest.raises(recover.MeasureError, match="not settled"):
        recover.measure(write(tmp_path, t, v), rises[20] - EPS)
    # settled halves (one period 1.2 % fast and the next 1.2 % slow, both in the first half) but
    # out of band inside the final window: not recovered before the end of the run
    per = [T0] * 20 + [T0 / 1.05] * 20 + [T0] * 10 + [T0 / 1.012, T0 / 0.988] + [T0] * 5
    t, v, rises = clock(per)
    with pytest.raises(recover.MeasureError, match="not within"):
        recover.measure(write(tmp_path, t, v), rises[20] - EPS, tail=1e-6)


def test_stopped_clock_fails(tmp_path):
    # the clock stops after the release: no periods in the final window
    t, v, rises = clock([T0] * 25, tend=10e-6)
    with pytest.raises(recover.MeasureError):
        recover.measure(write(tmp_path, t, v), rises[20] - EPS)
    # a flat waveform
    with pytest.raises(recover.MeasureError):
        recover.measure(write(tmp_path, [0.0, 1e-9, 2e-9], [0.0, 0.0, 0.0]), 0.0)


def test_release_too_late_fails(tmp_path):
    t, v, rises = clock([T0] * 40)
    with pytest.raises(recover.MeasureError):
        recover.measure(write(tmp_path, t, v), t[-1] - 0.5e-6)


def _figs(out):
    return {line.split("=")[0].strip(): float(line.split("=")[1]) for line in out.splitlines()}


def test_worst_over_files_in_both_orders(tmp_path):
    # file a: recovers after 4 short periods (112 ns), file b: after 10 periods 2 % long
    ta, va, ra = clock(disturbed(bad=[112e-9] * 4))
    tb, vb, rb = clock(disturbed(bad=[T0 / 0.98] * 10))
    pa = write(tmp_path, ta, va, "a.txt")
    pb = write(tmp_path, tb, vb, "b.txt")
    rec_a = (ra[24] - ra[20]) * 1e6
    rec_b = (rb[30] - rb[20]) * 1e6
    assert rec_b > rec_a
    for files, rels, names in (([pa, pb], f"{ra[20] - EPS},{rb[20] - EPS}", "a,b"),
                               ([pb, pa], f"{rb[20] - EPS},{ra[20] - EPS}", "b,a")):
        r = subprocess.run([sys.executable, TOOL, *files, "--release", rels, "--names", names],
                           capture_output=True, text=True)
        assert r.returncode == 0, r.stderr
        f = _figs(r.stdout)
        assert f["recover_a_us"] == pytest.approx(rec_a, abs=1e-5)
        assert f["recover_b_us"] == pytest.approx(rec_b, abs=1e-5)
        assert f["recover_us"] == pytest.approx(rec_b, abs=1e-5)
        assert f["min_period_ns"] == pytest.approx(112.0, abs=0.01)
        assert f["min_pulse_ns"] == pytest.approx(56.0, abs=0.01)
        assert f["min_period_b_ns"] == pytest.approx(125.0, abs=0.01)


def test_missing_and_garbled_fail(tmp_path):
    t, v, rises = clock(disturbed())
    good = write(tmp_path, t, v)
    r = subprocess.run([sys.executable, TOOL, good, str(tmp_path / "none.txt"), "--release",
                        str(rises[20] - EPS)], capture_output=True, text=True)
    assert r.returncode == 1 and "=" not in r.stdout
    bad = tmp_path / "bad.txt"
    bad.write_text(" 0.0 0.0\n 1e-9 x\n 2e-9 1.8\n")
    r = subprocess.run([sys.executable, TOOL, str(bad), "--release", "0"], capture_output=True, text=True)
    assert r.returncode == 1 and r.stdout == ""
    # release times that do not match the files
    r = subprocess.run([sys.executable, TOOL, good, good, "--release", "1e-6,2e-6,3e-6"],
                       capture_output=True, text=True)
    assert r.returncode == 1 and r.stdout == ""
    # an unsettled file among good ones: no figure at all
    per = [T0] * 20 + [T0 / (1 + 0.0005 * k) for k in range(60)]
    t2, v2, r2 = clock(per)
    creep = write(tmp_path, t2, v2, "creep.txt")
    r = subprocess.run([sys.executable, TOOL, good, creep, "--release", f"{rises[20] - EPS},{r2[20] - EPS}"],
                       capture_output=True, text=True)
    assert r.returncode == 1 and r.stdout == ""


def test_stuck_at_another_frequency_fails(tmp_path):
    # one run settles at 7.1 MHz (a loop stuck at its shortest half-period) while the others
    # settle at 8 MHz: its own final window is steady, but it is not the locked frequency
    good = []
    for k in range(3):
        t, v, rises = clock(disturbed(bad=[T0 / 1.05] * (2 + k)))
        good.append((write(tmp_path, t, v, f"g{k}.txt"), rises[20] - EPS))
    t, v, rises = clock([T0] * 20 + [1 / 7.1e6] * 50)
    stuck = (write(tmp_path, t, v, "stuck.txt"), rises[20] - EPS)
    for order in ([stuck] + good, good + [stuck], good[:1] + [stuck] + good[1:]):
        r = subprocess.run([sys.executable, TOOL, *[p for p, _ in order], "--release",
                            ",".join(str(x) for _, x in order)], capture_output=True, text=True)
        assert r.returncode == 1 and r.stdout == ""
        assert "stuck.txt" in r.stderr and "not recovered" in r.stderr
    # without the stuck run the three agree
    r = subprocess.run([sys.executable, TOOL, *[p for p, _ in good], "--release",
                        ",".join(str(x) for _, x in good)], capture_output=True, text=True)
    assert r.returncode == 0, r.stderr
    # a locked frequency given from elsewhere: 8 MHz passes them, 7.1 MHz fails them
    args = [sys.executable, TOOL, good[0][0], "--release", str(good[0][1])]
    assert subprocess.run(args + ["--locked-mhz", "8.0"], capture_output=True).returncode == 0
    r = subprocess.run(args + ["--locked-mhz", "7.1"], capture_output=True, text=True)
    assert r.returncode == 1 and r.stdout == ""


def test_agree_tolerance():
    # band 1 %: 0.05 % from the median agrees, 0.2 % does not; the median of an even count
    locked, off = recover.agree([8.0e6, 8.004e6, 8.016e6, 7.9996e6], 1.0)
    assert locked == pytest.approx(8.002e6)
    assert off == [2]
    assert recover.agree([8.0e6], 1.0)[1] == []
