"""measure.hits against logic lines with known edges."""
import numpy as np
import pytest

from measure import hits as H
from measure.waveform import MeasureError

VDD = 1.8


def line(t, highs):
    v = np.zeros_like(t)
    for a, b in highs:
        v = np.maximum(v, VDD * np.clip(np.minimum((t - a) / 50e-12, (b - t) / 50e-12), 0, 1))
    return v


def files(tmp_path, sched, highs, t_end=1e-6):
    t = np.linspace(0, t_end, 200001)
    with open(tmp_path / "t.txt", "w") as fh:
        fh.write("time hit\n")
        for a, b in zip(t, line(t, highs)):
            fh.write(f"{a:.10e} {b:.6e}\n")
    (tmp_path / "s.txt").write_text(sched)
    return ["--schedule", str(tmp_path / "s.txt"), "--tran", str(tmp_path / "t.txt")]


def parse(out):
    return {k: float(v) for k, v in (ln.split(" = ") for ln in out.splitlines())}


def test_pulse_timing_known():
    # rises half-way at 100.025 ns (50 ps edges), falls half-way at 110.025 ns
    t = np.linspace(0, 200e-9, 40001)
    v = line(t, [(100e-9, 110.05e-9)])
    r = H.rising_edges(t, v, VDD)
    f = H.falling_edges(t, v, VDD)
    toa, tot = H.pulse_timing(r, f, 99e-9, 20e-9)
    assert toa == pytest.approx(1.025e-9, abs=1e-12)
    assert tot == pytest.approx(10.0e-9, abs=2e-12)
    assert H.pulse_timing(r, f, 150e-9, 20e-9) is None


def test_channel_one_hit(tmp_path, capsys):
    args = files(tmp_path, "vdd 1.8\ncount_from 100e-9\ncount_to 900e-9\nwindow 20e-9\npulses 1\nt0 500e-9\n",
                 [(50e-9, 60e-9), (502e-9, 507e-9)])
    assert H.main(args + ["--figures", "channel"]) == 0
    out = parse(capsys.readouterr().out)
    assert out["hits"] == 1                     # the edge at 50 ns is before count_from
    assert out["toa_ns"] == pytest.approx(2.025, abs=1e-3)
    assert out["tot_ns"] == pytest.approx(4.95, abs=2e-3)   # 50 ps edges: half-way points 4.95 ns apart


def test_channel_counts_a_spurious_hit(tmp_path, capsys):
    args = files(tmp_path, "vdd 1.8\ncount_from 100e-9\ncount_to 900e-9\nwindow 20e-9\npulses 1\nt0 500e-9\n",
                 [(300e-9, 301e-9), (502e-9, 507e-9)])
    assert H.main(args + ["--figures", "channel"]) == 0
    assert parse(capsys.readouterr().out)["hits"] == 2


@pytest.mark.parametrize("tots,step", [((4, 6, 9, 12), 2.0), ((12, 9, 6, 4), -3.0), ((4, 9, 6, 12), -3.0)])
def test_burst_least_step_in_either_order(tmp_path, capsys, tots, step):
    starts = [100e-9, 300e-9, 500e-9, 700e-9]
    sched = "vdd 1.8\ncount_from 50e-9\ncount_to 950e-9\nwindow 20e-9\npulses 4\n"
    sched += "".join(f"t{k} {s}\n" for k, s in enumerate(starts))
    highs = [(s + 2e-9, s + 2e-9 + d * 1e-9) for s, d in zip(starts, tots)]
    assert H.main(files(tmp_path, sched, highs) + ["--figures", "burst"]) == 0
    out = parse(capsys.readouterr().out)
    assert out["fires"] == 4
    assert out["tot_step_min_ns"] == pytest.approx(step, abs=5e-3)


def test_missing_pulse_fails(tmp_path, capsys):
    args = files(tmp_path, "vdd 1.8\ncount_from 100e-9\ncount_to 900e-9\nwindow 20e-9\npulses 1\nt0 500e-9\n", [])
    assert H.main(args + ["--figures", "channel"]) == 1
    assert "did not fire" in capsys.readouterr().err


def test_hit_that_never_ends_fails(tmp_path, capsys):
    args = files(tmp_path, "vdd 1.8\ncount_from 100e-9\ncount_to 900e-9\nwindow 20e-9\npulses 1\nt0 500e-9\n",
                 [(502e-9, 2e-6)])
    assert H.main(args + ["--figures", "channel"]) == 1
    assert "has not fallen" in capsys.readouterr().err


@pytest.mark.parametrize("bad", ["empty.txt", "garbled_tran.txt", "ragged_tran.txt", "time_backwards.txt",
                                 "missing_file.txt"])
def test_bad_tran(bad, tmp_path, capsys):
    (tmp_path / "s.txt").write_text("vdd 1.8\ncount_from 0\ncount_to 1e-9\nwindow 1e-9\npulses 1\nt0 0\n")
    assert H.main(["--schedule", str(tmp_path / "s.txt"), "--tran", f"tests/cases/{bad}",
                   "--figures", "channel"]) == 1
    assert "error" in capsys.readouterr().err


def test_noise_counts_per_pulse(tmp_path, capsys):
    # pulse 0 fires once, pulse 1 twice (a re-fire 3 ns after the first hit ends),
    # pulse 2 not at all; one edge on the baseline at 600 ns belongs to no pulse
    sched = ("vdd 1.8\ncount_from 50e-9\ncount_to 900e-9\nwindow 30e-9\npulses 3\n"
             "t0 100e-9\nt1 300e-9\nt2 500e-9\n")
    highs = [(102e-9, 104e-9), (302e-9, 304e-9), (307e-9, 307.5e-9), (600e-9, 601e-9)]
    assert H.main(files(tmp_path, sched, highs) + ["--figures", "noise"]) == 0
    out = parse(capsys.readouterr().out)
    assert out["hits"] == 4
    assert out["pulses_missed"] == 1
    assert out["pulses_fired_twice"] == 1
    assert out["hits_outside"] == 1


def test_noise_rejects_overlapping_windows(tmp_path, capsys):
    sched = "vdd 1.8\ncount_from 50e-9\ncount_to 900e-9\nwindow 30e-9\npulses 2\nt0 100e-9\nt1 120e-9\n"
    assert H.main(files(tmp_path, sched, [(102e-9, 104e-9)]) + ["--figures", "noise"]) == 1
    assert "overlap" in capsys.readouterr().err
