"""Model tests"""

import json
import math
import os
import sys

import numpy as np
import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, ROOT)

from model import valset_model as vm  # noqa: E402

CASE = os.path.join(ROOT, "tests", "cases", "model_params.json")


def params():
    return vm.load_parameters(CASE)


def test_single_pole_settling():
    # tau = 2 ns, 0.4 V step, band 0.8 mV: tau ln(0.4 / 0.8e-3) = 12.43 ns
    times = np.arange(0, 40, 0.001)
    vout = 0.4 * (1 - np.exp(-times / 2.0))
    assert vm.settle_time(times, vout, 39.0, 0.8e-3) == pytest.approx(2.0 * math.log(0.4 / 0.8e-3), abs=0.01)
    # a falling step settles in the same time
    assert vm.settle_time(times, -vout, 39.0, 0.8e-3) == pytest.approx(12.43, abs=0.01)


def test_damped_phase_single_pole_limit():
    # margin near 90 degrees: the loop is one pole at the crossing, error e^(-wc t)
    p = params()
    p.update(fc_d_mhz=100.0, pm_d_deg=89.9)
    t = np.array([0.0, 1.0, 3.0])
    error = vm.damped(0.1, 0.0, p, t)
    wc = 2 * math.pi * 0.1
    assert error == pytest.approx(0.1 * np.exp(-wc * t), rel=0.01)


def test_two_pole_fit_crossing():
    # the fitted loop K / (s (s + p2)) crosses unity at fc with the given margin
    p2, wt = vm.two_pole_loop(60.0, 76.5)
    wc = 2 * math.pi * 0.06
    loop = wt * p2 / (1j * wc * (1j * wc + p2))
    assert abs(loop) == pytest.approx(1.0, rel=1e-6)
    assert 180 + math.degrees(np.angle(loop)) == pytest.approx(76.5, abs=1e-6)


def test_ktc():
    # 1 pF a side at 300 K: sqrt(kT/C) = 64.36 uV; differential and times the gain of 2: 182.0 uV
    p = params()
    p.update(cs_pf=0.5, cf_pf=0.5, temp_k=300.0)
    assert vm.ktc_noise(p) == pytest.approx(2 * math.sqrt(2) * 64.36e-6, rel=1e-3)
    assert vm.ktc_noise(p) == pytest.approx(182.0e-6, rel=2e-3)


def test_ideal_stage_transfer():
    p = params()
    vin = np.array([-0.35, -0.101, -0.099, 0.0, 0.05, 0.099, 0.101, 0.35])
    code, residue = vm.stage(vin, p)
    assert list(code) == [-1, -1, 0, 0, 0, 0, 1, 1]
    ratio = p["cs_pf"] / p["cf_pf"]
    assert residue == pytest.approx((1 + ratio) * vin - ratio * code * 0.4, abs=1e-12)
    # gain 2 and steps of Vref at +-Vref/4
    assert residue[4] == pytest.approx(0.1, abs=1e-9)
    assert residue[6] - residue[5] == pytest.approx(-0.4, abs=0.01)
    assert residue[1] - residue[2] == pytest.approx(0.4, abs=0.01)


def test_ideal_pipeline_sfdr():
    # ideal stage and back end: SINAD near 6.02 N + 1.76 = 61.96 dB, spurs well below
    p = params()
    samples, cycles = 4096, 127
    n = np.arange(samples)
    vin = 0.999 * 0.4 * np.sin(2 * np.pi * cycles * n / samples)
    code, residue = vm.stage(vin, p)
    sfdr, sinad = vm.spectrum_sfdr(vm.reconstruct(code, residue, 0.4), cycles)
    assert sinad == pytest.approx(61.96, abs=0.5)
    assert sfdr > 72


def test_gain_error_lowers_sfdr():
    # a 1 % gain error in the stage leaves jumps at the thresholds: SFDR falls well below ideal
    p = params()
    p.update(cs_pf=p["cf_pf"] * 1.01)
    table = {code: (np.array([-0.4, 0.4]), np.zeros(2)) for code in (-1, 0, 1)}
    worst, _ = vm.pipeline_sfdr(p, table, seeds=1, noise=False)
    assert worst < 60


def test_static_error_sign_and_size():
    # an overshoot of +38 mV stored on the island comes out divided by about C_CLS A0 beta / C_island
    p = params()
    error = vm.static_error(0.038, p)
    assert 0 < error < 0.038 / 10
    assert vm.static_error(-0.038, p) == pytest.approx(-error)


def test_full_scale_settling_is_plausible():
    settle, line = vm.settle_ns(params())
    assert 5 < settle < 20
    assert not line.timeout
    assert line.t_ls > line.t_cross


def write(tmp_path, data):
    path = tmp_path / "p.json"
    path.write_text(data if isinstance(data, str) else json.dumps(data))
    return str(path)


def test_missing_parameter_fails(tmp_path):
    data = json.load(open(CASE))
    del data["a0"]
    with pytest.raises(vm.ParameterError, match="missing a0"):
        vm.load_parameters(write(tmp_path, data))


def test_unknown_parameter_fails(tmp_path):
    data = json.load(open(CASE))
    data["a00"] = 1.0
    with pytest.raises(vm.ParameterError, match="unknown a00"):
        vm.load_parameters(write(tmp_path, data))


def test_garbled_parameter_file_fails(tmp_path):
    with pytest.raises(vm.ParameterError):
        vm.load_parameters(write(tmp_path, open(CASE).read()[:-40]))
    data = json.load(open(CASE))
    data["fc_d_mhz"] = "sixty"
    with pytest.raises(vm.ParameterError, match="fc_d_mhz"):
        vm.load_parameters(write(tmp_path, data))
    with pytest.raises(vm.ParameterError):
        vm.load_parameters(str(tmp_path / "absent.json"))


# ---- capacitors from a netlist (--netlist) ----

SWNET = os.path.join(ROOT, "ip", "valset_swnet.spice")
NOMINAL = os.path.join(ROOT, "model", "params_tt.json")


def model_gain_error(tmp_path, netlist_text, capsys):
    path = tmp_path / "swnet.spice"
    path.write_text(netlist_text)
    code = vm.main([NOMINAL, "--netlist", str(path), "--seeds", "1", "--only", "gain_err_pct"])
    out = capsys.readouterr()
    return code, out


def resized_cf(text, side_um):
    lines = []
    for line in text.splitlines():
        if line.startswith(("XCfp", "XCfn")):
            line = line.replace("w=18.26u l=18.26u", f"w={side_um}u l={side_um}u")
        lines.append(line)
    return "\n".join(lines) + "\n"


def test_netlist_cf_smaller_raises_gain_error(tmp_path, capsys):
    # Cf 3 % smaller: Cs/Cf rises 3.1 %, the gain 1 + Cs/Cf by half of it, +1.5 % on the error
    text = open(SWNET).read()
    code, out = model_gain_error(tmp_path, text, capsys)
    assert code == 0
    nominal = float(out.out.split("=")[1])
    side = 18.26 * math.sqrt(0.97)
    code, out = model_gain_error(tmp_path, resized_cf(text, f"{side:.3f}"), capsys)
    assert code == 0
    shift = float(out.out.split("=")[1]) - nominal
    assert shift == pytest.approx((1 / 0.97 - 1) / 2 * 100, rel=0.1)


def test_netlist_caps_read_as_the_bench_reads_them():
    caps = vm.netlist_capacitors(SWNET)
    # 18.26 um square: 1.5 fF/um^2 and 40 aF/um of edge, 0.503 pF; the CLS cap 25.8 um, 1.003 pF
    assert caps["cs_pf"] == pytest.approx(0.503, abs=0.001)
    assert caps["cf_pf"] == pytest.approx(0.503, abs=0.001)
    assert caps["ccls_pf"] == pytest.approx(1.003, abs=0.001)
    # the switch network holds no next stage: the bench frame's 18.26 um cap
    assert caps["cnext_pf"] == pytest.approx(0.503, abs=0.001)
    # slow cap corner: 10 % larger
    assert vm.netlist_capacitors(SWNET, "wcs")["cf_pf"] == pytest.approx(1.1 * caps["cf_pf"], rel=1e-9)


def test_netlist_without_cf_fails(tmp_path, capsys):
    text = "\n".join(line for line in open(SWNET).read().splitlines() if not line.startswith(("XCfp", "XCfn")))
    code, out = model_gain_error(tmp_path, text + "\n", capsys)
    assert code == 1
    assert "no cap_cmim between vxp and bfp" in out.err
    code, out = model_gain_error(tmp_path, "* nothing here\n", capsys)
    assert code == 1


def test_nominal_parameter_file_names_its_source(tmp_path):
    data = json.load(open(NOMINAL))
    assert "model/bench.py at tt" in data["source"]
    # the source key is accepted, any other unknown key still fails
    data["colour"] = 1.0
    path = tmp_path / "p.json"
    path.write_text(json.dumps(data))
    with pytest.raises(vm.ParameterError, match="unknown colour"):
        vm.load_parameters(str(path))
    data.pop("colour")
    data["source"] = 3.0
    path.write_text(json.dumps(data))
    with pytest.raises(vm.ParameterError, match="not a text"):
        vm.load_parameters(str(path))
