"""model/bench.py's extraction against signals with a known answer."""
import math
import os
import sys

import numpy as np
import pytest

sys.path.insert(0, os.path.join(os.path.dirname(os.path.dirname(os.path.abspath(__file__))), "model"))
import bench as B  # noqa: E402


def test_sensor_area_is_the_charge():
    # the trapezoid carries q fC: q uA over 1.0 ns of equivalent width
    t = np.arange(0.0, 3.0, 0.001)
    i = B.sensor(t, 8.0, 0.0)
    assert np.trapezoid(i, t) == pytest.approx(8.0, rel=1e-3)
    assert i.max() == pytest.approx(8.0)


def test_chain_dc_gain_and_delay():
    # a long trapezoid has no long form here; the response's area is the gain times
    # the charge (four unity-gain poles), and t_d shifts it in time
    t = np.arange(0.0, 30.0, B.DT)
    p = (50.0, 0.4, 0.3, 0.0, 0.0)
    v = B.chain(2.0, p, t)
    assert np.trapezoid(v, t) == pytest.approx(50.0 * 2.0, rel=2e-3)
    v2 = B.chain(2.0, (50.0, 0.4, 0.3, 0.5, 0.0), t)
    i1, i2 = np.argmax(v > 0.5 * v.max()), np.argmax(v2 > 0.5 * v2.max())
    assert (t[i2] - t[i1]) == pytest.approx(0.5, abs=2 * B.DT)


def test_chain_compression_lowers_large_pulses_only():
    t = np.arange(0.0, 8.0, B.DT)
    lin = B.chain(30.0, (60.0, 0.35, 0.35, 0.1, 0.0), t)
    cmp_ = B.chain(30.0, (60.0, 0.35, 0.35, 0.1, 1000.0), t)
    small = B.chain(0.01, (60.0, 0.35, 0.35, 0.1, 1000.0), t)
    small_lin = B.chain(0.01, (60.0, 0.35, 0.35, 0.1, 0.0), t)
    assert cmp_.max() < 0.8 * lin.max()
    assert small.max() == pytest.approx(small_lin.max(), rel=2e-3)


def test_fit_chain_recovers_known_parameters():
    # records made by the model's own equations: the fit must give them back
    t = np.arange(-1.0, 13.0, 0.005)
    true = (64.0, 0.37, 0.33, 0.12, 1500.0)
    tm = np.arange(0.0, 14.0, B.DT)
    small = (t, np.interp(t, tm, B.chain(1.0, true, tm), left=0.0))
    big = (t, np.interp(t, tm, B.chain(30.0, true, tm), left=0.0))
    f = B.fit_chain(small, big)
    assert f["gain_mv_per_ua"] == pytest.approx(64.0, rel=0.03)
    assert f["tau_a_ns"] + f["tau_b_ns"] == pytest.approx(0.70, rel=0.03)
    assert f["v_c_mv"] == pytest.approx(1500.0, rel=0.15)
    # half the gain is seen as such (a factor of 2 is caught)
    half = (t, 0.5 * small[1])
    f2 = B.fit_chain(half, big)
    assert f2["gain_mv_per_ua"] == pytest.approx(32.0, rel=0.05)


def test_decide_on_a_ramp():
    # u = S (t - t0) crosses V_UP = 0 at t0; the area S x^2 / 2 reaches K at x = sqrt(2 K / S)
    t = np.arange(0.0, 5.0, 0.001)
    s, t0, k = 100.0, 1.0, 2.0                 # mV/ns, ns, mV ns
    u = s * (t - t0)
    d = B.decide(t, u, 0.0, k)
    assert d - t0 == pytest.approx(math.sqrt(2 * k / s), abs=0.003)
    # a waveform that never crosses gives no decision
    assert B.decide(t, -np.ones_like(t), 0.0, k) is None


def test_fit_disc_recovers_k_and_t_on():
    # steps of overdrive Vod from below: delay = T_ON + K / Vod; both orders of the pulses
    t = np.arange(0.0, 10.0, 0.002)
    k_true, t_on_true = 4.4, 0.7
    pulses, records = [], []
    for vod in (20.0, 60.0, 200.0, 400.0):
        u = np.where(t < 1.0, -10.0, vod)
        pulses.append(dict(t_up=1.0, t_hit=1.0 + t_on_true + k_true / vod))
        records.append((t, u))
    for order in (slice(None), slice(None, None, -1)):
        rms, k, t_on = B.fit_disc(pulses[order], records[order], 0.0)
        assert k == pytest.approx(k_true, abs=0.4)
        assert t_on == pytest.approx(t_on_true, abs=0.02)


def test_missing_or_garbled_record_fails(tmp_path):
    with pytest.raises(OSError):
        B.load_record(str(tmp_path / "none.txt"))
    bad = tmp_path / "bad.txt"
    bad.write_text("0 1\n2 3\n")
    with pytest.raises(B.BenchError):
        B.load_record(str(bad))
    garbled = tmp_path / "garbled.txt"
    garbled.write_text("time value\nx y\n")
    with pytest.raises(ValueError):
        B.load_record(str(garbled))


def test_grab_fails_on_a_missing_figure():
    with pytest.raises(B.BenchError):
        B.grab("toa_q6_ns = 2.0\n", r"^toa_q8_ns = (\S+)", "toa_q8_ns")
    assert B.grab("toa_q6_ns = 2.0\n", r"^toa_q6_ns = (\S+)", "toa_q6_ns") == ["2.0"]


def test_wrap_keeps_every_point():
    line = "V1 v1 0 PWL(" + " ".join(f"{i}n {i * 0.1:.3f}" for i in range(50)) + ")"
    w = B.wrap(line)
    assert w.count("\n+ ") == 6          # 50 points, 8 a line: 7 lines
    assert w.replace("\n+ ", " ") == line


def test_charge_for_peak_inverts_the_chain():
    p = (64.0, 0.37, 0.37, 0.12, 1500.0)
    t = np.arange(0.0, 8.0, B.DT)
    for want in (30.0, 300.0):
        q = B.charge_for_peak(want, p)
        assert B.chain(q, p, t).max() == pytest.approx(want, rel=1e-3)
    # twice the gain needs half the charge, small signals
    q1 = B.charge_for_peak(20.0, p)
    q2 = B.charge_for_peak(20.0, (128.0,) + p[1:])
    assert q2 == pytest.approx(q1 / 2, rel=0.02)
