"""measure.power_blocks on a small netlist and operating point with a known answer.

A 1.8 V source feeds vdd through Rsup; the IP holds two blocks: a bias whose
pfet has its source on vdd (10 uA) and a TIA whose kit resistor runs from vdd
(1 mA) and whose pfet the extractor wrote with its drain on vdd (20 uA);
hit's buffer (the bench's) draws 1 uA. Supply: 1.031 mA.
"""
import pytest

from measure import power_blocks as P
from measure.waveform import MeasureError

NETLIST = """\
* test
.subckt figtoa vdd vss
Xbias vdd vss figtoa_bias
Xch vdd vss figtoa_channel
Cw_vbn vbn vss 50f
.ends figtoa
.subckt figtoa_bias vdd vss
XM1 nb nb vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=1 m=2 mult=2
XR nb vss vss sky130_fd_pr__res_high_po w=0.35 l=10
.ends figtoa_bias
.subckt figtoa_channel vdd vss
Xtia vdd vss figtoa_tia
.ends figtoa_channel
.subckt figtoa_tia vdd vss
X7 vdd vddf vss sky130_fd_pr__res_high_po_1p41 l=5.4
XCf vddf vss sky130_fd_pr__cap_mim_m3_1 w=10 l=10
X0 vdd g t vdd sky130_fd_pr__pfet_01v8 w=6
+ l=1
XN t g vss vss sky130_fd_pr__nfet_01v8 w = 1 l = 1   $ a comment
.ends figtoa_tia
.subckt buf a vgnd vpwr x
XP x a vpwr vpwr sky130_fd_pr__pfet_01v8 w=1 l=0.15
.ends buf
Vsup vsup 0 1.8
Rsup vsup vdd 0.5
Xdut vdd 0 figtoa
Xnext hit 0 vdd hitb buf
.control
op
.endc
.end
"""

SUPPLY = 10e-6 + 1e-3 + 20e-6 + 1e-6
VECTORS = {
    "v(vsup)": 1.8, "v(vdd)": 1.8 - 0.5 * SUPPLY,
    "v(xdut.xbias.nb)": 1.0, "v(xdut.xch.xtia.vddf)": 1.7, "v(xdut.xch.xtia.t)": 0.9,
    "v(hitb)": 0.0, "v(hit)": 0.0, "v(xdut.xch.xtia.g)": 0.5,
    "@rsup[i]": SUPPLY,
    "@m.xdut.xbias.xm1.msky130_fd_pr__pfet_01v8[id]": 10e-6,
    "@r.xdut.xbias.xr.rhead[i]": 10e-6, "@r.xdut.xbias.xr.rbody[i]": 10e-6,
    "@r.xdut.xch.xtia.x7.x0.rhead[i]": 1e-3, "@r.xdut.xch.xtia.x7.x0.rbody[i]": 1e-3,
    # ngspice gives |id| in the device's own orientation: positive here, though the
    # netlist's drain (vdd) is where the current enters
    "@m.xdut.xch.xtia.x0.msky130_fd_pr__pfet_01v8[id]": 20e-6,
    "@m.xdut.xch.xtia.xn.msky130_fd_pr__nfet_01v8[id]": 20e-6,
    "@m.xnext.xp.msky130_fd_pr__pfet_01v8[id]": 1e-6,
    "@c.xdut.cw_vbn[i]": 0.0,
}


def write_raw(path, vectors):
    names = list(vectors)
    with open(path, "w") as fh:
        fh.write("Title: test\nPlotname: Operating Point\nFlags: real\n")
        fh.write(f"No. Variables: {len(names)}\nNo. Points: 1\nVariables:\n")
        for k, n in enumerate(names):
            shown = f"i({n})" if n.startswith("@") else n
            fh.write(f"\t{k}\t{shown}\t{'current' if n.startswith('@') else 'voltage'}\n")
        fh.write("Values:\n")
        for k, n in enumerate(names):
            fh.write(f" {k}" if k == 0 else "")
            fh.write(f"\t{vectors[n]:.15e}\n")


@pytest.fixture
def run(tmp_path):
    (tmp_path / "run.sp").write_text(NETLIST)
    write_raw(tmp_path / "op.raw", VECTORS)
    return tmp_path


def test_blocks_add_up(run, capsys):
    assert P.main(["--op", str(run / "op.raw"), "--netlist", str(run / "run.sp")]) == 0
    out = dict(ln.split(" = ") for ln in capsys.readouterr().out.splitlines())
    assert float(out["power_bias_mw"]) == pytest.approx(10e-6 * 1.8e3, rel=1e-5)
    assert float(out["power_tia_mw"]) == pytest.approx(1.02e-3 * 1.8e3, rel=1e-5)
    assert float(out["power_other_mw"]) == pytest.approx(1e-6 * 1.8e3, rel=1e-5)
    assert float(out["power_gain_mw"]) == 0.0
    assert float(out["power_total_mw"]) == pytest.approx(SUPPLY * 1.8e3, rel=1e-5)


def test_missing_current_is_refused(run):
    vec = dict(VECTORS)
    del vec["@r.xdut.xch.xtia.x7.x0.rhead[i]"]
    write_raw(run / "op.raw", vec)
    with pytest.raises(MeasureError, match="no vector"):
        P.power_by_block(P.read_raw(str(run / "op.raw")), *P.parse_netlist(str(run / "run.sp")))


def test_currents_that_do_not_add_up_are_refused(run):
    vec = dict(VECTORS)
    vec["@rsup[i]"] = SUPPLY * 1.01
    write_raw(run / "op.raw", vec)
    assert P.main(["--op", str(run / "op.raw"), "--netlist", str(run / "run.sp")]) == 1


def test_unknown_subcircuit_is_refused(run):
    (run / "run.sp").write_text(NETLIST.replace("Xnext hit 0 vdd hitb buf", "Xnext hit 0 vdd hitb buf_2"))
    with pytest.raises(MeasureError, match="buf_2"):
        P.flatten(*P.parse_netlist(str(run / "run.sp")))


def test_garbled_raw_is_refused(tmp_path):
    (tmp_path / "op.raw").write_text("Title: x\nNo. Variables: 2\nVariables:\n\t0\tv(a)\tvoltage\n")
    with pytest.raises(MeasureError):
        P.read_raw(str(tmp_path / "op.raw"))
