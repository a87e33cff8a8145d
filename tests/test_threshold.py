"""measure.threshold against signals with a known answer."""
import numpy as np
import pytest

from measure import threshold as T
from measure.waveform import MeasureError

VDD = 1.8


def hit_wave(t, highs):
    """A logic line with 100 ps edges, high over each (start, stop) interval."""
    v = np.zeros_like(t)
    for a, b in highs:
        v = np.maximum(v, VDD * np.clip(np.minimum((t - a) / 100e-12, (b - t) / 100e-12), 0, 1))
    return v


def test_rising_edges_counts_each_once():
    t = np.linspace(0, 100e-9, 10001)
    v = hit_wave(t, [(10e-9, 20e-9), (50e-9, 52e-9)])
    e = T.rising_edges(t, v, VDD)
    assert len(e) == 2
    assert e[0] == pytest.approx(10.05e-9, abs=2e-12)


def test_least_firing_charge():
    q = 2.0 + 0.05 * np.arange(10)
    fires = [0, 0, 0, 0, 1, 1, 1, 1, 1, 1]
    thr, missed = T.least_firing_charge(q, fires)
    assert thr == pytest.approx(2.2)
    assert missed == 0


def test_least_firing_charge_reports_a_miss_above():
    q = 2.0 + 0.05 * np.arange(6)
    thr, missed = T.least_firing_charge(q, [0, 1, 0, 1, 1, 1])
    assert thr == pytest.approx(2.05)
    assert missed == 1


@pytest.mark.parametrize("fires", [[0, 0, 0], [1, 1, 1]])
def test_threshold_outside_the_staircase_fails(fires):
    with pytest.raises(MeasureError):
        T.least_firing_charge([2.0, 2.05, 2.1], fires)


def test_falling_staircase_fails():
    with pytest.raises(MeasureError):
        T.least_firing_charge([2.1, 2.05, 2.0], [0, 1, 1])


def test_toggle_target_first_low_code():
    assert T.toggle_target([0, 20, 21, 22, 23], [VDD, VDD, VDD, 0.0, 0.0], VDD) == 22
    # a code that fires again above the target does not move it: the lowest low code counts
    assert T.toggle_target([0, 20, 21, 22, 23], [VDD, VDD, 0.0, VDD, 0.0], VDD) == 21


def test_toggle_target_needs_a_firing_start_and_a_low_end():
    with pytest.raises(MeasureError):
        T.toggle_target([0, 20, 21], [0.0, 0.0, 0.0], VDD)
    with pytest.raises(MeasureError):
        T.toggle_target([0, 20, 21], [VDD, VDD, VDD], VDD)


def write(path, text):
    path.write_text(text)
    return str(path)


def bench_files(tmp_path, sched, t, highs):
    """A schedule and a hit waveform as a bench writes them; returns the CLI's file arguments."""
    s = write(tmp_path / "s.txt", sched)
    with open(tmp_path / "t.txt", "w") as fh:
        fh.write("time hit\n")
        for a, b in zip(t, hit_wave(t, highs)):
            fh.write(f"{a:.9e} {b:.6e}\n")
    return ["--schedule", s, "--tran", str(tmp_path / "t.txt")]


def test_cli_known_threshold_and_toggle(tmp_path, capsys):
    # sweep: code 0 then 20..27, 40 ns each from 1 us; hit low from code 24
    # pulses: 2.00 + 0.05 k fC every 200 ns from 2 us; pulses 6, 7, 8 fire (2.30 fC first)
    t = np.linspace(0, 4e-6, 400001)
    highs = [(0.9e-6, 1e-6 + 40e-9 * 5 + 5e-9)]
    highs += [(2e-6 + 200e-9 * k + 3e-9, 2e-6 + 200e-9 * k + 8e-9) for k in (6, 7, 8)]
    sched = ("vdd 1.8\nt_first 2e-6\nspacing 200e-9\nwindow 50e-9\npulses 9\nq0_fc 2.0\ndq_fc 0.05\n"
             "sweep_t0 1e-6\nsweep_hold 40e-9\nsweep_first 20\nsweep_count 8\ncode 40\nn3 15\n")
    rc = T.main(bench_files(tmp_path, sched, t, highs))
    out = dict(ln.split(" = ") for ln in capsys.readouterr().out.splitlines())
    assert rc == 0
    assert float(out["threshold_fc"]) == pytest.approx(2.30)
    assert int(out["toggle_target"]) == 24
    assert int(out["toggle_code"]) == 25
    assert int(out["toggle_error_lsb"]) == 1


@pytest.mark.parametrize("bad", ["empty.txt", "garbled_tran.txt", "ragged_tran.txt", "header_only.txt",
                                 "time_backwards.txt", "missing_file.txt"])
def test_cli_rejects_bad_tran(bad, tmp_path, capsys):
    s = write(tmp_path / "s.txt", "vdd 1.8\nt_first 1e-9\nspacing 1e-9\nwindow 1e-9\npulses 1\nq0_fc 2\ndq_fc 0.05\n")
    rc = T.main(["--schedule", s, "--tran", f"tests/cases/{bad}", "--no-sweep"])
    assert rc == 1
    assert "error" in capsys.readouterr().err


@pytest.mark.parametrize("bad", ["garbled_schedule.txt", "empty.txt", "missing_file.txt"])
def test_cli_rejects_bad_schedule(bad, capsys):
    rc = T.main(["--schedule", f"tests/cases/{bad}", "--tran", "tests/cases/ragged_tran.txt", "--no-sweep"])
    assert rc == 1
    assert "error" in capsys.readouterr().err


def test_cli_untrimmed_staircase(tmp_path, capsys):
    # trimmed: 2.0 + 0.05 k from 1 us, fires from k = 4 (2.20 fC);
    # untrimmed: 1.5 + 0.1 k from 3 us, fires from k = 9 (2.40 fC)
    t = np.linspace(0, 5e-6, 500001)
    highs = [(1e-6 + 200e-9 * k + 3e-9, 1e-6 + 200e-9 * k + 8e-9) for k in range(4, 8)]
    highs += [(3e-6 + 200e-9 * k + 3e-9, 3e-6 + 200e-9 * k + 8e-9) for k in range(9, 10)]
    sched = ("vdd 1.8\nt_first 1e-6\nspacing 200e-9\nwindow 50e-9\npulses 8\nq0_fc 2.0\ndq_fc 0.05\n"
             "u_t_first 3e-6\nu_pulses 10\nu_q0_fc 1.5\nu_dq_fc 0.1\n")
    rc = T.main(bench_files(tmp_path, sched, t, highs) + ["--no-sweep", "--untrimmed"])
    out = dict(ln.split(" = ") for ln in capsys.readouterr().out.splitlines())
    assert rc == 0
    assert float(out["threshold_fc"]) == pytest.approx(2.20)
    assert float(out["threshold_untrimmed_fc"]) == pytest.approx(2.40)


def test_cli_listed_uneven_staircase(tmp_path, capsys):
    # charges 1.8, 2.0, 2.2, 2.25, 2.3, 2.35 fC from 1 us; fires from the fifth (2.30 fC)
    t = np.linspace(0, 3e-6, 300001)
    highs = [(1e-6 + 200e-9 * k + 3e-9, 1e-6 + 200e-9 * k + 8e-9) for k in (4, 5)]
    qs = [1.8, 2.0, 2.2, 2.25, 2.3, 2.35]
    sched = "vdd 1.8\nt_first 1e-6\nspacing 200e-9\nwindow 50e-9\npulses 6\n" + "".join(f"q_{k} {q}\n" for k, q in enumerate(qs))
    rc = T.main(bench_files(tmp_path, sched, t, highs) + ["--no-sweep"])
    out = dict(ln.split(" = ") for ln in capsys.readouterr().out.splitlines())
    assert rc == 0
    assert float(out["threshold_fc"]) == pytest.approx(2.30)
    assert int(out["pulses_fired"]) == 2


@pytest.mark.parametrize("sched", [
    "vdd 1.8\nt_first 1e-6\nspacing 200e-9\nwindow 50e-9\npulses 3\nq_0 1.8\nq_2 2.0\n",           # q_1 missing
    "vdd 1.8\nt_first 1e-6\nspacing 200e-9\nwindow 50e-9\npulses 2\nq_0 1.8\nq_1 1.9\nq_2 2.0\n",  # one charge too many
    "vdd 1.8\nt_first 1e-6\nspacing 200e-9\nwindow 50e-9\npulses 2\nq_0 2.0\nq_1 1.9\n",           # falling
    "vdd 1.8\nt_first 1e-6\nspacing 200e-9\nwindow 50e-9\npulses 2\n",                               # no charges at all
])
def test_cli_rejects_bad_listed_staircase(sched, tmp_path, capsys):
    t = np.linspace(0, 3e-6, 3001)
    rc = T.main(bench_files(tmp_path, sched, t, [(1.2e-6 + 3e-9, 1.2e-6 + 8e-9)]) + ["--no-sweep"])
    assert rc == 1
    assert "error" in capsys.readouterr().err
