"""Model bench readings: the block decks' echoes and waveforms"""

import math
import os
import sys

import numpy as np
import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, ROOT)

from model import bench  # noqa: E402
from model import valset_model as vm  # noqa: E402

LOG = """beta_s = 0.48
cin_f = 1.5e-13
inv_beta_sw_dc = 2.0
cin_dc_f = 5e-13
cisl_d_f = 2.5e-12
cisl_e_f = 2.8e-12
"""


def test_loop_caps_known_answer():
    # beta = 0.5 / (0.5 / 0.48 + 0.15) = 0.41958; at DC 0.5 / (0.5 x 2.0 + 0.5) = 0.33333;
    # the E load 2.8 - 0.5 x 0.33333 = 2.63333 pF
    caps = bench.loop_caps(LOG, 0.5)
    assert caps["beta"] == pytest.approx(0.5 / (0.5 / 0.48 + 0.15), rel=1e-9)
    assert caps["beta_dc"] == pytest.approx(1 / 3, rel=1e-9)
    assert caps["cisl_d_pf"] == pytest.approx(2.5, rel=1e-9)
    assert caps["cload_e_pf"] == pytest.approx(2.8 - 0.5 / 3, rel=1e-9)


@pytest.mark.parametrize("broken", [
    LOG.replace("cin_dc_f = 5e-13\n", ""),                 # a missing echo
    LOG.replace("cisl_e_f = 2.8e-12", "cisl_e_f = nan"),    # a failed measure
    LOG.replace("cisl_d_f = 2.5e-12", "cisl_d_f = -2.5e-12"),
    LOG.replace("inv_beta_sw_dc = 2.0", "inv_beta_sw_dc = 0.5"),  # beta at DC above the band's
])
def test_loop_caps_garbled_fail(broken):
    with pytest.raises(bench.BenchError):
        bench.loop_caps(broken, 0.5)


def write_wave(path, names, columns):
    with open(path, "w") as handle:
        handle.write(" ".join(names) + "\n")
        for row in zip(*columns):
            handle.write(" ".join(f"{x:.9e}" for x in row) + "\n")


def test_read_dstep_known_answer(tmp_path):
    # 60 mV of error after the pulse, decaying as e^(-t / 1.5 ns) onto a 0.2 mV offset
    t = np.arange(0, 20e-9, 5e-12)
    t0 = bench.PULSE_END_NS * 1e-9
    vout = np.where(t < 1e-9, 0.0, 0.2e-3 + 0.06 * np.exp(-(t - t0) / 1.5e-9))
    write_wave(tmp_path / "dstep.txt", ["time", "vout"], [t, vout])
    curve = bench.read_dstep(str(tmp_path))
    grid, norm = np.array(curve["dstep_ns"]), np.array(curve["dstep_norm"])
    assert grid[0] == 0 and norm[0] == pytest.approx(1.0, abs=1e-3)
    assert np.interp(1.5, grid, norm) == pytest.approx(math.exp(-1), abs=2e-3)
    assert np.interp(3.0, grid, norm) == pytest.approx(math.exp(-2), abs=2e-3)


def test_read_dstep_without_step_or_settling_fails(tmp_path):
    t = np.arange(0, 20e-9, 5e-12)
    write_wave(tmp_path / "dstep.txt", ["time", "vout"], [t, np.zeros_like(t)])
    with pytest.raises(bench.BenchError, match="not a step"):
        bench.read_dstep(str(tmp_path))
    t0 = bench.PULSE_END_NS * 1e-9
    write_wave(tmp_path / "dstep.txt", ["time", "vout"], [t, np.where(t < 1e-9, 0, 0.06 * np.exp(-(t - t0) / 8e-9))])
    with pytest.raises(bench.BenchError, match="not settled"):
        bench.read_dstep(str(tmp_path))
    write_wave(tmp_path / "dstep.txt", ["time", "vx"], [t, np.zeros_like(t)])
    with pytest.raises(Exception):
        bench.read_dstep(str(tmp_path))


def swing_log(s1_of_mv, i_of_mv):
    lines = []
    for k, mv in enumerate(bench.SWING_MV):
        lines.append(f"sw_s1_{k} = {s1_of_mv(mv):.9g}")
        lines.append(f"sw_i_{k} = {i_of_mv(mv) * 1e-6:.9g}")
    return "\n".join(lines) + "\n"


P = {"gm1_ms": 1.73, "itail_ua": 200.0}


def test_read_swing_known_answer(tmp_path):
    # stage 1: s1 = 10 vx (a linear sweep), stage 2: -600 uA per V of s1. The step holds
    # vx = -0.11 V and the swing falls at 0.4 V/ns: C1 = mean(i_pair(-0.11) - i_pair(s1 / 10)) / 0.4 V/ns
    log = swing_log(lambda mv: 0.01 * mv, lambda mv: -6.0 * mv)
    t = np.arange(0, 5e-9, 5e-12)
    t0 = bench.PULSE_END_NS * 1e-9
    s1 = np.where(t < t0, 0.0, -0.4e9 * (t - t0))
    vx = np.where(t < t0, 0.0, -0.11)
    write_wave(tmp_path / "s1step.txt", ["time", "vx", "s1"], [t, vx, s1])
    curves = bench.read_swing(str(tmp_path), log, P)
    assert curves["swing_vx_mv"] == sorted(curves["swing_vx_mv"])
    assert curves["swing_vx_mv"][0] == -160 and curves["swing_vx_mv"][-1] == 160
    # the mirrored side: odd curves
    assert curves["swing_s1_v"][-1] == pytest.approx(1.6) and curves["swing_i_ua"][-1] == pytest.approx(-960.0)
    # the window: s1 from 20 % to 60 % of the sweep's -1.1 V at -110 mV, -0.22 to -0.66 V
    s = np.linspace(-0.22, -0.66, 2001)
    pair = 200 * math.tanh(1.73e-3 * -0.11 / 200e-6)
    load = 200 * np.tanh(1.73e-3 * (s / 10) / 200e-6)
    expected = np.mean(pair - load) * 1e-6 / -0.4e9 * 1e12
    # the load is read from the sweep's points, straight between them: within 3 % of the tanh
    assert curves["c1_pf"] == pytest.approx(expected, rel=0.03)
    # a step that falls twice as fast reads half the capacitance
    write_wave(tmp_path / "s1step.txt", ["time", "vx", "s1"], [t, vx, 2 * s1])
    assert bench.read_swing(str(tmp_path), log, P)["c1_pf"] == pytest.approx(curves["c1_pf"] / 2, rel=0.01)


def test_read_swing_garbled_fails(tmp_path):
    t = np.arange(0, 5e-9, 5e-12)
    t0 = bench.PULSE_END_NS * 1e-9
    good = swing_log(lambda mv: 0.01 * mv, lambda mv: -6.0 * mv)
    write_wave(tmp_path / "s1step.txt", ["time", "vx", "s1"],
               [t, np.where(t < t0, 0.0, -0.11), np.where(t < t0, 0.0, -0.4e9 * (t - t0))])
    # a missing echo
    with pytest.raises(bench.BenchError, match="no sw_i_3"):
        bench.read_swing(str(tmp_path), good.replace("sw_i_3 =", "sw_x_3 ="), P)
    # the sweep off balance at 0 mV
    with pytest.raises(bench.BenchError, match="not a balance"):
        bench.read_swing(str(tmp_path), swing_log(lambda mv: 0.01 * mv + 0.02, lambda mv: -6.0 * mv), P)
    # no step on the summing node
    write_wave(tmp_path / "s1step.txt", ["time", "vx", "s1"], [t, np.zeros_like(t), np.zeros_like(t)])
    with pytest.raises(bench.BenchError, match="not a step"):
        bench.read_swing(str(tmp_path), good, P)


def test_decks_name_their_echoes(monkeypatch):
    monkeypatch.setenv("SIGNOFF_HEADER", "header.spice")
    monkeypatch.setenv("SIGNOFF_NETLIST", "cells.spice")
    # every echo the readers take is printed by its deck
    loop = bench.loop_deck(["xm1a"], ["xmla"], ["xmt"])
    for name in ("gm1_s", "gml_s", "itail_a", "a0", "beta_s", "cin_f", "inv_beta_sw_dc", "cin_dc_f",
                 "cisl_d_f", "cisl_e_f"):
        assert f'echo "{name} = ' in loop
    swing = bench.swing_deck(1.2)
    for k in range(len(bench.SWING_MV)):
        assert f'echo "sw_s1_{k} = ' in swing and f'echo "sw_i_{k} = ' in swing
    assert "wrdata s1step.txt vx s1" in swing
    assert "wrdata dstep.txt vout" in bench.dstep_deck(1.2)


# ---- the E phase's common modes and the frame with the stage's own drivers ----

def ecm_wave(path, cross=True, vddd=1.2):
    # PHI2 at 17.5 ns; the flip kicks vx to -0.2 V at 17.7 ns, vx rises linearly and crosses at
    # 20.7 ns; vx's CM is 0.65 V before the kick and 0.69 V from it, vap's CM ramps 0.60 to 0.72 V
    # over the window (mean 0.66 V)
    t = np.arange(0, 25e-9, 10e-12)
    t_k, t_c = 17.7e-9, 20.7e-9
    phi2 = np.where(t >= 17.55e-9, vddd, 0.0)
    vx = np.where(t < t_k, 0.0, -0.2 + 0.2 * (t - t_k) / (t_c - t_k))
    if not cross:
        vx = np.minimum(vx, -0.01)
    vxcm = np.where(t < t_k, 0.65, 0.69)
    vapcm = np.where(t < t_k, 0.6, 0.6 + 0.12 * np.clip((t - t_k) / (t_c - t_k), 0, 1))
    other = np.full_like(t, 0.5)
    write_wave(path / "ecm.txt", ["time", "vx", "vxcm", "vapcm", "vocm", "s1cm", "fb", "phi2"],
               [t, vx, vxcm, vapcm, other, other, other, phi2])


def test_read_ecm_known_answer(tmp_path):
    ecm_wave(tmp_path)
    cm = bench.read_ecm(str(tmp_path), 1.2)
    assert cm["ecm_vxcm_v"] == pytest.approx(0.69, abs=1e-4)
    assert cm["ecm_vapcm_v"] == pytest.approx(0.66, abs=1e-3)
    assert cm["ecm_kick_mv"] == pytest.approx(-200, abs=1)
    assert cm["ecm_cross_ns"] == pytest.approx(20.7 - 17.55, abs=0.02)


def test_read_ecm_garbled_fails(tmp_path):
    ecm_wave(tmp_path, cross=False)
    with pytest.raises(bench.BenchError, match="does not cross zero"):
        bench.read_ecm(str(tmp_path), 1.2)
    t = np.arange(0, 25e-9, 10e-12)
    write_wave(tmp_path / "ecm.txt", ["time", "vx", "phi2"], [t, np.zeros_like(t), np.where(t > 17.55e-9, 1.2, 0)])
    with pytest.raises(bench.BenchError, match="not a \\+FS step"):
        bench.read_ecm(str(tmp_path), 1.2)
    ecm_wave(tmp_path)
    text = (tmp_path / "ecm.txt").read_text().replace("vapcm", "vapxx")
    (tmp_path / "ecm.txt").write_text(text)
    with pytest.raises(Exception, match="vapcm"):
        bench.read_ecm(str(tmp_path), 1.2)


def test_swing_deck_moves_the_common_modes(monkeypatch):
    monkeypatch.setenv("SIGNOFF_HEADER", "header.spice")
    monkeypatch.setenv("SIGNOFF_NETLIST", "cells.spice")
    levels = bench.frame_levels()
    assert levels == {"vcmi": 0.60, "vcm": 0.6}
    # +50 mV on the summing node and -20 mV on vap: 2 mA into VCMI and -0.8 mA into VCM (25 ohm)
    deck = bench.swing_deck(1.2, {"vx": 0.65, "vap": 0.58})
    assert "Icmx 0 vcmi 0.002\n" in deck
    assert " icmo=-0.0008\n" in deck and "Icmo 0 vcm {icmo}\n" in deck
    # the VCM pin's current trimmed three times on vap's held common mode, after the precharge
    assert deck.count("let ic = $icmo + (0.58 - ocm)/25") == 3
    assert deck.index("tran 0.01n 5n") < deck.index("let ic = $icmo + (0.58 - ocm)/25")
    plain = bench.swing_deck(1.2)
    assert "Icmx 0 vcmi 0\n" in plain and " icmo=0\n" in plain and "ocm)/25" not in plain


def test_swing_cm_check():
    bench.check_swing_cm("sw_vx_cm = 0.7005\nsw_vap_cm = 0.5790\n", {"vx": 0.70, "vap": 0.58})
    with pytest.raises(bench.BenchError, match="vap's common mode"):
        bench.check_swing_cm("sw_vx_cm = 0.7005\nsw_vap_cm = 0.6000\n", {"vx": 0.70, "vap": 0.58})
    with pytest.raises(bench.BenchError, match="no sw_vx_cm"):
        bench.check_swing_cm("sw_vap_cm = 0.58\n", {"vx": 0.70, "vap": 0.58})


def dphase_text():
    with open(os.path.join(ROOT, "benches", "dphase.inc")) as handle:
        return handle.read()


def test_bootstraps_are_dphase_incs():
    # the precharge's top plates in the order of dphase.inc's bq_k, and loop.sp's gates and nodes
    import re
    inductors = re.findall(r"^Lbq(\d+) (\S+) bq\d+ 1e6$", dphase_text(), re.M)
    assert [int(k) for k, _ in inductors] == list(range(1, 16))
    assert tuple(node for _, node in inductors) == bench.BOOT_TOPS
    with open(os.path.join(ROOT, "benches", "loop.sp")) as handle:
        loop = handle.read()
    gates = re.search(r"^set gts = \( (.*) \)$", loop, re.M).group(1).split()
    nodes = re.search(r"^set ins = \( (.*) \)$", loop, re.M).group(1).split()
    assert tuple(gates) == bench.BOOT_GATES and tuple(nodes) == bench.BOOT_NODES


def test_hold_lines_cover_every_precharged_source():
    import re
    # every logic source of dphase.inc with a precharge PWL, each under its phase parameter
    found = re.findall(r"^(V\w+) \S+ 0 DC \{(c_\w+)\*vddd\} PWL", dphase_text(), re.M)
    assert len(found) == 7
    assert {c: s.lower() for s, c in found} == bench.LOGIC_SOURCES
    lines = bench.hold_lines(bench.PHASE_D, 1.2)
    assert "alter @vcls[pwl] = [ 0 1.2 1 1.2 ]" in lines
    assert "alter @vc1[pwl] = [ 0 0 1 0 ]" in lines


def test_decks_on_the_stages_own_drivers(monkeypatch):
    monkeypatch.setenv("SIGNOFF_HEADER", "header.spice")
    monkeypatch.setenv("SIGNOFF_NETLIST", "cells.spice")
    monkeypatch.setattr(bench, "FRAME_INC", "dphase.inc")
    decks = {"loop": bench.loop_deck(["xm1a"], ["xmla"], ["xmt"]), "swing": bench.swing_deck(1.2),
             "dstep": bench.dstep_deck(1.2), "ecm": bench.ecm_deck(1.2)}
    for name, deck in decks.items():
        assert "dphase_ideal.inc" not in deck and "benches/dphase.inc" in deck, name
        # no behavioural source of the model's own
        assert not [line for line in deck.splitlines() if line[:1].lower() == "b"], name
    assert decks["loop"].count("tran 0.01n 5n") == 2      # precharged into D, then into E
    for name, step in (("swing", "0.01n"), ("dstep", "0.005n")):
        deck = decks[name]
        assert deck.count(f"tran {step} 5n") == 1
        # the phase held from t = 0 after the last reset, before the deck's own transient
        last_reset = deck.rindex("\nreset\n")
        assert last_reset < deck.index("alter @vcls[pwl]") < deck.rindex("tran 5p")
        assert "v(xsw.xcd.xbln.ct)" in deck
