"""measure.jitter against signals with a known answer."""
import numpy as np
import pytest

from measure import jitter as J
from measure.waveform import MeasureError


def write_table(path, names, cols):
    with open(path, "w") as fh:
        fh.write(" ".join(names) + "\n")
        for row in zip(*cols):
            fh.write(" ".join(f"{x:.10e}" for x in row) + "\n")


def test_flat_noise_rms():
    # 10 nV/sqrt(Hz) flat from 0 to 1 GHz: 10e-9 * sqrt(1e9) = 316.2 uV
    f = np.linspace(0, 1e9, 2001)
    assert J.noise_rms(f, np.full_like(f, 10e-9)) == pytest.approx(316.2e-6, rel=1e-3)


def test_noise_rms_on_log_grid():
    # white density on a log grid from 1 kHz to 1 GHz: sqrt(S*(f2-f1))
    f = np.logspace(3, 9, 601)
    want = 5e-9 * np.sqrt(1e9 - 1e3)
    assert J.noise_rms(f, np.full_like(f, 5e-9)) == pytest.approx(want, rel=1e-3)


def test_ramp_slope_and_crossing():
    # 0.3 mV/ps = 3e8 V/s, crossing 0 at 2 ns
    t = np.linspace(0, 4e-9, 4001)
    v = 3e8 * (t - 2e-9)
    tc, s = J.crossing(t, v, 0.0, "rise")
    assert tc == pytest.approx(2e-9, abs=1e-13)
    assert s == pytest.approx(3e8, rel=1e-6)


def test_rise_not_fall():
    # a fall through zero at 1 ns (slope -1e8) comes before a rise at 3 ns (slope 4e8)
    t = np.linspace(0, 4e-9, 4001)
    v = np.where(t < 2e-9, -1e8 * (t - 1e-9), 4e8 * (t - 3e-9) - 0.0)
    v = np.where(t < 2e-9, v, np.maximum(v, -0.1))
    tc, s = J.crossing(t, v, 0.0, "rise")
    assert tc == pytest.approx(3e-9, abs=2e-12)
    assert s == pytest.approx(4e8, rel=1e-3)
    tf, sf = J.crossing(t, v, 0.0, "fall")
    assert tf == pytest.approx(1e-9, abs=2e-12)
    assert sf == pytest.approx(-1e8, rel=1e-3)


def test_only_falling_has_no_rise():
    t = np.linspace(0, 1e-9, 101)
    with pytest.raises(MeasureError):
        J.crossing(t, -1e8 * (t - 0.5e-9), 0.0, "rise")


def test_jitter_is_ratio_and_positive():
    assert J.jitter(3e-3, 3e8) == pytest.approx(10e-12, rel=1e-9)
    assert J.jitter(3e-3, -3e8) == pytest.approx(10e-12, rel=1e-9)
    with pytest.raises(MeasureError):
        J.jitter(3e-3, 0.0)


def test_cli_ramp_with_known_noise(tmp_path, capsys):
    # 3 mV rms (flat 94.87 nV/sqrt(Hz) over 1 GHz) over 0.3 mV/ps: 10 ps
    f = np.linspace(0, 1e9, 1001)
    dens = np.full_like(f, 3e-3 / np.sqrt(1e9))
    write_table(tmp_path / "n.txt", ["frequency", "onoise_spectrum"], [f, dens])
    t = np.linspace(0, 4e-9, 4001)
    write_table(tmp_path / "t.txt", ["time", "vdiff"], [t, 3e8 * (t - 2e-9)])
    rc = J.main(["--noise", str(tmp_path / "n.txt"), "--tran", str(tmp_path / "t.txt")])
    out = dict(ln.split(" = ") for ln in capsys.readouterr().out.splitlines())
    assert rc == 0
    assert float(out["sigma_v_mv"]) == pytest.approx(3.0, rel=1e-3)
    assert float(out["slope_mv_per_ps"]) == pytest.approx(0.3, rel=1e-3)
    assert float(out["jitter_ps"]) == pytest.approx(10.0, rel=1e-3)


@pytest.mark.parametrize("bad", ["empty.txt", "header_only.txt", "no_header.txt", "nan_noise.txt",
                                 "garbled_tran.txt", "missing_file.txt"])
def test_cli_rejects_bad_noise(bad, capsys):
    rc = J.main(["--noise", f"tests/cases/{bad}", "--tran", "tests/cases/garbled_tran.txt"])
    assert rc == 1
    assert "error" in capsys.readouterr().err


@pytest.mark.parametrize("bad", ["empty.txt", "garbled_tran.txt", "ragged_tran.txt", "time_backwards.txt",
                                 "missing_file.txt"])
def test_cli_rejects_bad_tran(bad, tmp_path, capsys):
    f = np.linspace(0, 1e9, 11)
    write_table(tmp_path / "n.txt", ["frequency", "onoise_spectrum"], [f, np.full_like(f, 1e-9)])
    rc = J.main(["--noise", str(tmp_path / "n.txt"), "--tran", f"tests/cases/{bad}", "--signal", "hit"])
    assert rc == 1
    assert "error" in capsys.readouterr().err
