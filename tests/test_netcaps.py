"""Known answers for the drawn core's pair capacitances (a hand-written extraction)."""

import os
import sys
from pathlib import Path

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "layout"))
import netcaps  # noqa: E402
from netcaps import NetcapError  # noqa: E402

CASE = Path(__file__).parent / "cases" / "netcaps" / "core.spice"

# p fF, n fF, difference fF, difference % of the mean, coupling fF
KNOWN = {
    "vxp": (6.0, 5.7, 0.3, 5.1282, 1.0),
    "s1p": (32.0, 31.4, 0.6, 1.8927, 2.0),
    "vap": (34.5, 36.5, -2.0, -5.6338, 3.0),
    "voutp": (20.5, 10.5, 10.0, 64.5161, 0.5),
    "clsbp": (9.75, 9.75, 0.0, 0.0, 0.0),
    "czp": (10.5, 11.5, -1.0, -9.0909, 0.0),
    "chzp": (8.0, 8.0, 0.0, 0.0, 0.0),
}


def rows(text):
    return {row[0]: row[3:] for row in netcaps.pair_rows(netcaps.read(text))}


def test_known_answer():
    got = rows(CASE.read_text())
    assert set(got) == set(KNOWN)
    for net, expected in KNOWN.items():
        assert got[net] == pytest.approx(expected, abs=1e-3), net


def test_prints_each_pair(capsys):
    assert netcaps.main([str(CASE)]) == 0
    out = capsys.readouterr().out
    assert "s1p/s1n         32.00   31.40    +0.60    +1.89        2.00" in out
    assert "vap/van         34.50   36.50    -2.00    -5.63        3.00" in out
    assert len([line for line in out.splitlines() if "/" in line.split()[0]]) == len(KNOWN)


def test_units():
    assert netcaps.value("9.25e-17") == pytest.approx(9.25e-17)
    assert netcaps.value("92.5a") == pytest.approx(9.25e-17)
    assert netcaps.value("0.0925fF") == pytest.approx(9.25e-17)
    assert netcaps.value("1.2p") == pytest.approx(1.2e-12)
    with pytest.raises(NetcapError):
        netcaps.value("1.2x")


@pytest.mark.parametrize("net", ["s1n", "chzp", "vxp"])
def test_missing_net_fails(tmp_path, capsys, net):
    text = "\n".join(line for line in CASE.read_text().splitlines()
                     if not (line.startswith("C") and net in line.split()[1:3]))
    path = tmp_path / "core.spice"
    path.write_text(text)
    with pytest.raises(NetcapError, match=net):
        netcaps.pair_rows(netcaps.read(text))
    assert netcaps.main([str(path)]) == 1
    assert capsys.readouterr().out == ""


@pytest.mark.parametrize("line", ["C5 s1p s1n 2e-15x", "C5 s1p s1n", "C5 s1p s1n c=2e-15", "C5 s1p s1n -2e-15",
                                  "C5 s1p s1n two"])
def test_garbled_capacitor_line_fails(tmp_path, capsys, line):
    text = CASE.read_text().replace("C5 s1p s1n 2e-15", line)
    path = tmp_path / "core.spice"
    path.write_text(text)
    with pytest.raises(NetcapError):
        netcaps.read(text)
    assert netcaps.main([str(path)]) == 1
    assert capsys.readouterr().out == ""


def test_no_netlist_or_no_capacitors_fails(tmp_path, capsys):
    assert netcaps.main([str(tmp_path / "none.spice")]) == 1
    path = tmp_path / "empty.spice"
    path.write_text("* valset_core\n.subckt valset_core vxp vxn\n.ends\n")
    assert netcaps.main([str(path)]) == 1
    assert capsys.readouterr().out == ""
