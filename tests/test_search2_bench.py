"""benches/search2/bench.py's readers and comparison, and model/bench.py's
$ROOT expansion that its decks rely on, against inputs with a known answer."""
import importlib.util
import os

import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
_spec = importlib.util.spec_from_file_location("search2_bench", os.path.join(ROOT, "benches", "search2", "bench.py"))
S = importlib.util.module_from_spec(_spec)
_spec.loader.exec_module(S)


def ramp_figures(**over):
    fig = {"code_a": 40.0, "code_b": 37.0, "err_a": 0.0, "err_b": 0.0, "tdone_a_us": 8.6, "tdone_b_us": 8.6,
           "hits_a": 1.0, "hits_b": 1.0, "power_mw": 11.5, "power_per_channel_mw": 5.75,
           "idle_vbn_v": 0.78, "idle_tout_a_v": 0.634, "idle_tout_b_v": 0.631,
           "idle_gref_a_mv": -85.0, "idle_gref_b_mv": -80.0}
    fig.update(over)
    return fig


def dc_figures(**over):
    fig = {"toggle_code_dc_a": 24.0, "toggle_code_dc_b": 23.0, "dc_vbn_v": 0.78, "dc_tout_a_v": 0.634,
           "dc_tout_b_v": 0.631, "dc_gref_a_mv": -85.0, "dc_gref_b_mv": -80.0}
    fig.update(over)
    return fig


def test_code_errors_have_their_sign_and_size():
    fig = S.compare(ramp_figures(), dc_figures())
    assert fig["code_dc_a"] == 39 and fig["code_dc_b"] == 38
    assert fig["code_error_a_lsb"] == 1          # 40 against 24 + 15
    assert fig["code_error_b_lsb"] == -1         # 37 against 23 + 15
    assert fig["errs"] == 0
    assert S.compare(ramp_figures(err_b=1.0), dc_figures())["errs"] == 1


def test_idle_match_is_the_largest_difference_in_either_place():
    # 0.3 mV on channel A's gout - ref and 0.7 mV on B's TIA output, then the other way round
    one = S.compare(ramp_figures(idle_gref_a_mv=-84.7, idle_tout_b_v=0.6317), dc_figures())
    two = S.compare(ramp_figures(idle_gref_a_mv=-84.3, idle_tout_b_v=0.6313), dc_figures())
    assert one["idle_match_mv"] == pytest.approx(0.7, abs=1e-6)
    assert two["idle_match_mv"] == pytest.approx(0.7, abs=1e-6)
    # a volt figure in V is compared in mV: 2 mV of vbn reads 2, not 0.002
    assert S.compare(ramp_figures(idle_vbn_v=0.782), dc_figures())["idle_match_mv"] == pytest.approx(2.0, abs=1e-6)


def test_figures_reads_the_last_value_of_each_name():
    log = "x\ncode_a = 12\nnoise\ncode_a = 39\nerr_a = 0\n"
    assert S.figures(log, ["code_a", "err_a"], "ramp.sp") == {"code_a": 39.0, "err_a": 0.0}


def test_figures_refuses_a_missing_or_garbled_line():
    with pytest.raises(S.BenchError, match="no line 'err_b"):
        S.figures("code_a = 39\n", ["code_a", "err_b"], "ramp.sp")
    with pytest.raises(S.BenchError, match="not a number"):
        S.figures("code_a = thirty\n", ["code_a"], "ramp.sp")
    with pytest.raises(S.BenchError):
        S.figures("", ["code_a"], "ramp.sp")


def test_root_expansion_reaches_inside_included_files():
    text = S.run_deck.__globals__["expand_root"](".include $ROOT/benches/lib/logic2.inc\nR1 a b 1k")
    assert "$ROOT" not in text
    assert os.path.join(ROOT, "build", "rtl", "cal2") in text
    assert ".subckt figtoa_logic2" in text
    assert text.endswith("R1 a b 1k")
