# Tests of the extracted coupling measurement

import pytest

from measurement import coupling
from measurement.waveform import MeasurementError

NETLIST = """* extracted
.subckt tisel_rings vdda vss ap0 an0 vrp vrn
X0 ap0 an0 vss vss sg13_lv_nmos w=0.15u l=0.13u
C0 ap0 vss 7.1e-15
C1 {first} 2e-17
C2 ap1 ap2 3e-16
C3 {second} 0.05f
C4 vrn vdda 1.2e-15
.ends
"""


def run(tmp_path, monkeypatch, text):
    path = tmp_path / "tisel_rings.spice"
    path.write_text(text)
    monkeypatch.setenv("SIGNOFF_NETLIST", str(path))
    return coupling.measure(tmp_path)["pn_coupling_ff"]


def test_largest_cross_coupling_in_both_orders(tmp_path, monkeypatch):
    print("coupling: 0.02 fF and 0.05 fF between the VCOs, 0.3 fF inside VCO P")
    assert run(tmp_path, monkeypatch, NETLIST.format(first="ap0 an1", second="bn2 xvp_seed")) == pytest.approx(0.05)
    assert run(tmp_path, monkeypatch, NETLIST.format(first="bn2 xvp_seed", second="an1 ap0").replace("2e-17", "8e-17")) == pytest.approx(0.08)


def test_no_cross_coupling_reads_zero(tmp_path, monkeypatch):
    print("coupling: capacitors only inside each VCO and to the rails")
    assert run(tmp_path, monkeypatch, NETLIST.format(first="ap0 bp1", second="an0 vss")) == 0.0


def test_capacitors_outside_the_ring_core_are_ignored(tmp_path, monkeypatch):
    text = NETLIST.format(first="ap0 bp1", second="an0 vss") + ".subckt other a b\nC9 ap0 an0 1p\n.ends\n"
    assert run(tmp_path, monkeypatch, text) == 0.0


def test_schematic_without_capacitors_fails(tmp_path, monkeypatch):
    text = ".subckt tisel_rings a b\nX0 a b vss vss sg13_lv_nmos w=1u l=1u\n.ends\n"
    with pytest.raises(MeasurementError, match="not extracted"):
        run(tmp_path, monkeypatch, text)


def test_garbled_value_fails(tmp_path, monkeypatch):
    with pytest.raises(MeasurementError, match="cannot read the capacitance"):
        run(tmp_path, monkeypatch, NETLIST.format(first="ap0 an1", second="bn2 ap3").replace("0.05f", "0.05x"))


def test_missing_netlist_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_NETLIST", str(tmp_path / "absent.spice"))
    with pytest.raises(MeasurementError, match="cannot read"):
        coupling.measure(tmp_path)


def test_other_cell_only_fails(tmp_path, monkeypatch):
    with pytest.raises(MeasurementError, match="no subcircuit"):
        run(tmp_path, monkeypatch, ".subckt tisel_gm a b\nC0 a b 1f\n.ends\n")
