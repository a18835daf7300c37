#!/usr/bin/env python3
"""VALSET error and noise model"""

import argparse
import json
import math
import os
import sys
from collections import namedtuple

import numpy as np

try:
    from model import netlist_caps, sequencer
except ImportError:
    sys.path.insert(0, os.path.dirname(os.path.dirname(os.path.abspath(__file__))))
    from model import netlist_caps, sequencer

FRAME = os.path.join(os.path.dirname(os.path.dirname(os.path.abspath(__file__))), "benches", "frame.inc")

# Sections cited as "Thesis" are those of "Switched-compensation technique in switched-capacitor
# circuits for achieving fast settling performance" (Iowa State, 2015); "Lecture notes" are the
# lecture notes on switched-capacitor amplifiers.

K_BOLTZMANN = 1.380649e-23
STEP_NS = 0.002
BITS = 10

# Every parameter the model reads, with its unit. The file holds exactly these keys.
PARAMETERS = {
    "vref_v": "differential reference (V)",
    "sample_ns": "end of the amplification phase where the settled value is taken (ns)",
    "band_mv": "settling band (mV)",
    "cs_pf": "sampling capacitor, a side (pF)",
    "cf_pf": "feedback capacitor, a side (pF)",
    "cs_area_um2": "sampling capacitor area, one device (um^2)",
    "cf_area_um2": "feedback capacitor area, one device (um^2)",
    "mismatch_pct_um": "cap_cmim mismatch, sigma times sqrt(area) (% um)",
    "ccls_pf": "level-shift capacitor, a side (pF)",
    "cc_pf": "Miller capacitor, a side (pF)",
    "cs1_pf": "stage-1 output capacitor, a side (pF)",
    "csense_pf": "CMFB sense capacitor on the stage output, a side (pF)",
    "cnext_pf": "next stage's sampling capacitor, a side (pF)",
    "beta": "feedback factor vx/vout in the damped phase",
    "a0": "amplifier DC gain, vx to vap (V/V)",
    "gm1_ms": "input pair transconductance, one device (mS)",
    "noise_factor": "input-referred thermal noise factor, gamma (1 + gm_load/gm1)",
    "temp_k": "temperature (K)",
    "fc_e_mhz": "loop crossing, estimation phase (MHz)",
    "pm_e_deg": "phase margin, estimation phase (deg)",
    "fc_d_mhz": "loop crossing, damped phase (MHz)",
    "pm_d_deg": "phase margin, damped phase (deg)",
    "slew_v_ns": "differential output slew rate, estimation phase (V/ns)",
    "start_ns": "PHI2 to the flip and DAC switches closing (ns)",
    "zcd_t0_ns": "detector latency once its threshold is passed (ns)",
    "zcd_vth_mv": "detector threshold past zero, differential at vx (mV)",
    "seq_ls_ns": "detector edge to LS (ns)",
    "e_open_ns": "LS to the estimation switch open (ns)",
    "ls_close_ns": "LS to the level-shift switch closed (ns)",
    "dly_ns": "LS to COMP through the kit delay cell, DCNT = 0 (ns)",
    "comp_close_ns": "COMP to the Miller switch closed (ns)",
}

# The one text entry a parameter file may also hold: which run wrote it.
SOURCE_KEY = "source"


class ParameterError(Exception):
    pass


def load_parameters(path):
    """Read the parameter file (JSON): every key of PARAMETERS, a finite number each, nothing else."""
    try:
        with open(path) as handle:
            data = json.load(handle)
    except (OSError, ValueError) as error:
        raise ParameterError(f"{path}: {error}")
    if not isinstance(data, dict):
        raise ParameterError(f"{path}: not a table of parameters")
    source = data.pop(SOURCE_KEY, "")
    if not isinstance(source, str):
        raise ParameterError(f"{path}: {SOURCE_KEY} = {source!r} is not a text")
    missing = sorted(set(PARAMETERS) - set(data))
    unknown = sorted(set(data) - set(PARAMETERS))
    if missing:
        raise ParameterError(f"{path}: missing {', '.join(missing)}")
    if unknown:
        raise ParameterError(f"{path}: unknown {', '.join(unknown)}")
    for name, value in data.items():
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
            raise ParameterError(f"{path}: {name} = {value!r} is not a finite number")
    for name in ("cs_pf", "cf_pf", "ccls_pf", "cc_pf", "cnext_pf", "a0", "gm1_ms", "temp_k",
                 "fc_e_mhz", "fc_d_mhz", "slew_v_ns", "vref_v", "band_mv", "beta"):
        if data[name] <= 0:
            raise ParameterError(f"{path}: {name} = {data[name]} must be positive")
    for name in ("pm_e_deg", "pm_d_deg"):
        if not 0 < data[name] < 90:
            raise ParameterError(f"{path}: {name} = {data[name]} lies outside 0 to 90 degrees")
    return dict(data)


# ---- loop dynamics ----

def two_pole_loop(fc_mhz, pm_deg):
    """Loop gain K / (s (s + p2)) with the measured crossing and margin.

    Thesis, section 2.2 (a higher-order loop taken as a second-order one)
    and 2.3.1 (two poles of the Miller amplifier): the dominant pole sits far below the crossing,
    so it is taken as an integrator, and the margin places the second pole, p2 = wc tan(PM).
    Returns (p2, wt) in rad/ns, wt = K / p2 being the integrator's unity-gain frequency.
    """
    wc = 2 * math.pi * fc_mhz * 1e-3
    p2 = wc * math.tan(math.radians(pm_deg))
    wt = wc * math.hypot(wc, p2) / p2
    return p2, wt


def damping(fc_mhz, pm_deg):
    """Natural frequency (rad/ns) and damping ratio of the closed loop s^2 + p2 s + p2 wt."""
    p2, wt = two_pole_loop(fc_mhz, pm_deg)
    wn = math.sqrt(p2 * wt)
    return wn, p2 / (2 * wn)


def flip_start(vin, target, p):
    """Output as the flip and DAC switches close, before the amplifier acts.

    Thesis, section 2.4.3 and eq. 3.1 (charge conservation on the summing
    node): Cf's bottom plate, at Vin from sampling, meets the output at 0 and its load (CLS cap,
    next stage, CMFB sense caps), while the summing node takes vx = beta (vout - target).
    """
    c_load = p["ccls_pf"] + p["cnext_pf"] + p["csense_pf"]
    return p["cf_pf"] * (vin - p["beta"] * target) / (c_load + p["cf_pf"] * (1 - p["beta"]))


def estimation(target, p, stop_ns, start=0.0):
    """Output of the estimation phase from 0 at the switches' closing, sampled every STEP_NS.

    Thesis, section 3.3 (rapid estimation: Cc open, the loop rings
    underdamped) and 2.3.1 (the second stage drives the load alone, so its current limits the
    slope). The output slope u follows the slope demanded by the error, wt (target - v), through
    the second pole p2; the demand is capped at the slew rate, so the phase starts slewing and
    ends in the two poles' ringing.
    """
    p2, wt = two_pole_loop(p["fc_e_mhz"], p["pm_e_deg"])
    slew = p["slew_v_ns"]
    steps = int(round(stop_ns / STEP_NS)) + 1
    out = np.empty(steps)
    v, u = start, 0.0
    for k in range(steps):
        out[k] = v
        demand = min(max(wt * (target - v), -slew), slew)
        # exact update of u over one step, then v by the trapezoid
        u_next = demand + (u - demand) * math.exp(-p2 * STEP_NS)
        v += 0.5 * (u + u_next) * STEP_NS
        u = u_next
    return out


def detector_edge(times, error, target, p):
    """Time of the detector's edge and of the zero crossing before it; (None, None) without one.

    Thesis, section 3.4 (the zero crossing of the summing node marks the
    output at its target) and 3.5 (preamplifier chain and hysteresis: the edge comes once the
    input has passed the threshold, after the chain's latency). vx = -beta (target - vout). The
    sequencer arms once the detector shows the starting side, -sign(target) at vx, and fires on
    the other side only.
    """
    if target == 0:
        return None, None
    start_sign = math.copysign(1.0, target)
    armed = np.nonzero(error * start_sign > 0)[0]
    if len(armed) == 0:
        return None, None
    past = -start_sign * error * p["beta"] * 1e3  # vx past zero, in mV
    fired = np.nonzero(past[armed[0]:] >= p["zcd_vth_mv"])[0]
    if len(fired) == 0:
        return None, None
    k = armed[0] + fired[0]
    zero = np.nonzero(past[:k + 1] <= 0)[0]
    return times[k] + p["zcd_t0_ns"], times[zero[-1]]


def sequencer_edges(t_zcd, p):
    """LS and D edges as the RTL makes them (model/sequencer.py), at DCNT = 0.

    Thesis, section 3.5.3 (the detector's edge sets the level-shift phase
    and the damped phase follows it by a delay). The gate delays are this corner's, from the
    block bench; the clock is the bench frame's.
    """
    seq = sequencer.SeqParams(t_fire_ns=p["seq_ls_ns"], t_dly_ns=p["dly_ns"])
    return sequencer.edges(t_zcd, 0, seq)


Timeline = namedtuple("Timeline", "t_cross t_zcd t_ls t_e_open t_d timeout e_ls v_e_open jump e_d")


def level_shift_jump(v_e_open, p):
    """Output jump as the CLS cap's far plate moves from VCM onto the amplifier output.

    Thesis, section 3.4, eqs. 3.2 to 3.9: charge is kept on the output
    node (next stage and feedback network, C_L') and on the amplifier output with the CLS plate
    (C_po: the Miller cap in series with the stage-1 plate, since D follows LS within a delay
    cell; the CMFB sense caps sit on the output node, in C_L'). vap falls to
    v C_po / (C_po + C_CLS C_L' / (C_CLS + C_L')) and the output rises by C_CLS / (C_CLS + C_L')
    of it: v / lambda in the thesis' terms.
    """
    c_load = p["cnext_pf"] + p["csense_pf"] + p["cf_pf"] * (1 - p["beta"])
    c_po = p["cc_pf"] * p["cs1_pf"] / (p["cc_pf"] + p["cs1_pf"])
    c_series = p["ccls_pf"] * c_load / (p["ccls_pf"] + c_load)
    vap = v_e_open * c_po / (c_po + c_series)
    return vap * p["ccls_pf"] / (p["ccls_pf"] + c_load)


def static_error(e_open, p):
    """Output error left at the end of D by finite gain with CLS.

    Thesis, section 2.5 (eqs. 2.16, 2.17) and 3.4: the output island (Cf,
    the CLS cap and the next stage) keeps its charge from E-open. D moves the CLS plate until
    vx = -vap / A0 with vx = beta e, so the overshoot e_open stored on the island is divided by
    C_CLS A0 beta over the island's capacitance: the error of a CLS stage is the overshoot over
    A0 beta, not the whole output.
    """
    c_island = p["cf_pf"] + p["ccls_pf"] + p["cnext_pf"]
    c_fb = p["cf_pf"] * p["beta"]
    return (c_island - c_fb) * e_open / (c_island - c_fb + p["ccls_pf"] * p["a0"] * p["beta"])


def damped(e_start, e_final, p, times):
    """Error of the damped phase from e_start (at rest) towards e_final.

    Thesis, section 3.3 and 3.4 (eq. 3.16: at D every internal node is at
    its settled level, so the loop starts from rest) and 3.4 eq. 3.17 (the CLS cap's share of the
    loop gain, which the D-phase crossing includes): a second-order step with the D loop's
    natural frequency and damping.
    """
    wn, zeta = damping(p["fc_d_mhz"], p["pm_d_deg"])
    t = np.maximum(times, 0.0)
    if zeta < 1 - 1e-6:
        wd = wn * math.sqrt(1 - zeta * zeta)
        shape = np.exp(-zeta * wn * t) * (np.cos(wd * t) + zeta * wn / wd * np.sin(wd * t))
    elif zeta > 1 + 1e-6:
        root = math.sqrt(zeta * zeta - 1)
        s1, s2 = -wn * (zeta - root), -wn * (zeta + root)
        shape = (s2 * np.exp(s1 * t) - s1 * np.exp(s2 * t)) / (s2 - s1)
    else:
        shape = (1 + wn * t) * np.exp(-wn * t)
    return e_final + (e_start - e_final) * shape


def conversion(target, p, vin=None):
    """Output of one amplification phase for an ideal residue target, from PHI2 (0) on.

    vin is the stage input (default: the one that gives target with the code of its sign).

    Returns the time grid (ns), the output (V) and the timeline.
    """
    stop = p["sample_ns"] + 0.5
    times = np.arange(0.0, stop + STEP_NS / 2, STEP_NS)
    if vin is None:
        vin = (target + np.sign(target) * p["vref_v"]) / 2 if abs(target) > p["vref_v"] / 2 else target / 2
    start = p["start_ns"]
    vout = np.zeros_like(times)
    live = times >= start
    v_start = flip_start(vin, target, p)
    estimate = estimation(target, p, stop - start, v_start)[: np.count_nonzero(live)]
    vout[live] = estimate
    error = target - vout

    # crossing, detector edge, LS or the timeout
    t_zcd, t_cross = detector_edge(times[live], error[live], target, p)
    edges = sequencer_edges(t_zcd, p)
    t_ls, timeout = edges.t_ls_ns, edges.timeout
    t_e_open = t_ls + p["e_open_ns"]
    t_d = max(edges.t_d_ns + p["comp_close_ns"], t_ls + p["ls_close_ns"])

    # E open: the island holds; LS: the jump; D: second-order settling
    e_ls = float(np.interp(t_ls, times, vout)) - target
    v_e_open = float(np.interp(t_e_open, times, vout))
    e_open = v_e_open - target
    jump = level_shift_jump(v_e_open, p)
    e_final = static_error(e_open, p)
    held = times >= t_e_open
    vout[held] = v_e_open
    in_d = times >= t_d
    vout[in_d] = target + damped(e_open + jump, e_final, p, times[in_d] - t_d)
    line = Timeline(t_cross, t_zcd, t_ls, t_e_open, t_d, timeout, e_ls, v_e_open, jump, e_open + jump)
    return times, vout, line


# ---- figures ----

def settle_time(times, vout, final_ns, band):
    """Time until vout stays within band of its value at final_ns, as the settle bench reads it."""
    final = float(np.interp(final_ns, times, vout))
    window = times <= final_ns
    outside = np.nonzero(np.abs(vout[window] - final) > band)[0]
    if len(outside) == 0:
        return 0.0
    return float(times[window][outside[-1]])


def settle_ns(p, target=None):
    """0.1% settling of a full-scale step (0 to +Vref), the model's settle figure."""
    target = p["vref_v"] if target is None else target
    times, vout, line = conversion(target, p)
    return settle_time(times, vout, p["sample_ns"], p["band_mv"] * 1e-3), line


def residue_error_table(p, points=41):
    """Output error at the end of the phase against the ideal residue, for each code over its
    input range (the error is odd in the input). Returns {code: (vin, error)}."""
    vref = p["vref_v"]
    table = {}
    for code, low, high in ((0, 0.0, vref / 4), (1, vref / 4, vref)):
        vin = np.linspace(low, high, points)
        error = np.empty_like(vin)
        for k, level in enumerate(vin):
            target = 2 * level - code * vref
            if target == 0:
                error[k] = 0.0
                continue
            times, vout, _ = conversion(target, p, level)
            error[k] = float(np.interp(p["sample_ns"], times, vout)) - target
        table[code] = (vin, error)
    vin, error = table[0]
    table[0] = (np.concatenate([-vin[:0:-1], vin]), np.concatenate([-error[:0:-1], error]))
    vin, error = table[1]
    table[-1] = (-vin[::-1], -error[::-1])
    return table


def table_error(vin, code, table):
    """Model error of the residue for each input, read from its code's segment."""
    error = np.zeros_like(vin)
    for value, (grid, values) in table.items():
        chosen = code == value
        error[chosen] = np.interp(vin[chosen], grid, values)
    return error


def gains(p, rng=None):
    """Flip-around gain and DAC weight of each side, with cap_cmim mismatch when rng is given.

    Thesis, section 2.4.3 (eq. 2.15), and the lecture notes' switched-capacitor amplifier (the
    charge Vi Ci moves onto Cf): Vout = (1 + Cs/Cf) Vin - (Cs/Cf) D Vref for each side; the
    differential stage takes the mean of the two sides. Each device draws
    sigma = mismatch / sqrt(area).
    """
    cs = np.full(2, p["cs_pf"])
    cf = np.full(2, p["cf_pf"])
    if rng is not None:
        cs = cs * (1 + rng.standard_normal(2) * p["mismatch_pct_um"] / 100 / math.sqrt(p["cs_area_um2"]))
        cf = cf * (1 + rng.standard_normal(2) * p["mismatch_pct_um"] / 100 / math.sqrt(p["cf_area_um2"]))
    ratio = float(np.mean(cs / cf))
    return 1 + ratio, ratio


def sub_adc(vin, vref):
    """1.5-bit code: thresholds at +-Vref/4."""
    return np.where(vin > vref / 4, 1, np.where(vin < -vref / 4, -1, 0))


def stage(vin, p, table=None, rng=None):
    """Stage transfer: code and residue at the end of the phase, with the model's errors."""
    vin = np.asarray(vin, dtype=float)
    code = sub_adc(vin, p["vref_v"])
    gain, weight = gains(p, rng)
    residue = gain * vin - weight * code * p["vref_v"]
    if table is not None:
        residue = residue + table_error(vin, code, table)
    return code, residue


def reconstruct(code, residue, vref, back_bits=BITS - 1):
    """Ideal back end: the residue quantised to back_bits over +-Vref, then D Vref/2 + residue/2."""
    lsb = 2 * vref / 2 ** back_bits
    levels = np.clip(np.floor(residue / lsb) + 0.5, -(2 ** (back_bits - 1)) + 0.5, 2 ** (back_bits - 1) - 0.5)
    return code * vref / 2 + levels * lsb / 2


def inl_lsb(p, table, points=2001):
    """Stage INL over the input range in 10-bit LSBs at the input: best-fit line removed."""
    vin = np.linspace(-p["vref_v"], p["vref_v"], points) * 0.999
    code, residue = stage(vin, p, table)
    estimate = code * p["vref_v"] / 2 + residue / 2
    fit = np.polyval(np.polyfit(vin, estimate, 1), vin)
    lsb = 2 * p["vref_v"] / 2 ** BITS
    return float(np.max(np.abs(estimate - fit)) / lsb)


def ktc_noise(p):
    """kT/C sampled on Cs + Cf a side, differential, at the output (times the gain of 2).

    Thesis, section 3.5.1 (sampling noise, set by the sampling capacitors)."""
    c = (p["cs_pf"] + p["cf_pf"]) * 1e-12
    return 2 * math.sqrt(2 * K_BOLTZMANN * p["temp_k"] / c)


def amplifier_noise(p):
    """Amplifier noise at the output in D, differential.

    Thesis, section 3.5.1 (eq. 3.22: 8kT gamma / gm of the core's input stage) and 2.2 (eq. 2.5:
    the closed loop's bandwidth is the loop's crossing).
    Input-referred density 2 x 4kT nf / gm1 (two input devices), times 1/beta^2 in band, over
    the closed loop's noise bandwidth wc/4 (a single-pole closed loop at the D crossing).
    """
    density = 2 * 4 * K_BOLTZMANN * p["temp_k"] * p["noise_factor"] / (p["gm1_ms"] * 1e-3)
    wc = 2 * math.pi * p["fc_d_mhz"] * 1e6
    return math.sqrt(density * wc / 4) / p["beta"]


def spectrum_sfdr(samples, signal_bin):
    """SFDR (dB) and SINAD (dB) of a coherent record, from the numpy FFT."""
    power = np.abs(np.fft.rfft(samples - np.mean(samples))) ** 2
    power[0] = 0.0
    signal = power[signal_bin]
    others = power.copy()
    others[signal_bin] = 0.0
    spur = np.max(others)
    return 10 * math.log10(signal / spur), 10 * math.log10(signal / np.sum(others))


def pipeline_sfdr(p, table, seeds=8, samples=4096, cycles=127, amplitude=0.99, noise=True):
    """SFDR of a 10-bit pipeline with this stage first and an ideal back end: a coherent
    full-scale sine, seeded mismatch and noise draws. Returns the worst and the median."""
    n = np.arange(samples)
    vin = amplitude * p["vref_v"] * np.sin(2 * np.pi * cycles * n / samples)
    sigma = math.hypot(ktc_noise(p), amplifier_noise(p)) if noise else 0.0
    results = []
    for seed in range(seeds):
        rng = np.random.default_rng(seed)
        code, residue = stage(vin, p, table, rng)
        residue = residue + sigma * rng.standard_normal(samples)
        sfdr, _ = spectrum_sfdr(reconstruct(code, residue, p["vref_v"]), cycles)
        results.append(sfdr)
    return float(np.min(results)), float(np.median(results))


def evaluate(p, seeds=8):
    """Every figure of the model, as name: value."""
    settle, line = settle_ns(p)
    table = residue_error_table(p)
    worst, median = pipeline_sfdr(p, table, seeds=seeds)
    code, residue = stage(np.array([-0.09, 0.09]), p, table)
    gain = (residue[1] - residue[0]) / 0.36 - 1
    return {
        "settle_ns": settle,
        "t_cross_ns": line.t_cross if line.t_cross is not None else float("nan"),
        "t_ls_ns": line.t_ls,
        "t_d_ns": line.t_d,
        "overshoot_mv": line.e_ls * 1e3,
        "e_open_mv": (line.v_e_open - p["vref_v"]) * 1e3,
        "jump_mv": line.jump * 1e3,
        "timeout": int(line.timeout),
        "final_err_mv": float(table[1][1][-1]) * 1e3,
        "gain_err_pct": gain * 100,
        "inl_lsb": inl_lsb(p, table),
        "ktc_uv": ktc_noise(p) * 1e6,
        "amp_noise_uv": amplifier_noise(p) * 1e6,
        "sfdr_db": worst,
        "sfdr_median_db": median,
    }


def netlist_capacitors(path, corner="typ"):
    """Cs, Cf, the CLS cap and the next stage's cap from a netlist text, read as the bench reads
    them (model/netlist_caps.py). The next stage's cap is the text's own top-level cap between
    nsp and nbp, else the bench frame's."""
    try:
        with open(path) as handle:
            text = handle.read()
        scale = netlist_caps.CAP_SCALE[corner]
        caps = netlist_caps.switch_network_caps(text, scale)
        try:
            caps["cnext_pf"] = netlist_caps.next_stage_cap(text, scale)
        except netlist_caps.NetlistError:
            with open(FRAME) as handle:
                caps["cnext_pf"] = netlist_caps.next_stage_cap(handle.read(), scale)
    except (OSError, netlist_caps.NetlistError) as error:
        raise ParameterError(f"{path}: {error}")
    return caps


def main(argv=None):
    parser = argparse.ArgumentParser(description="VALSET error and noise model")
    parser.add_argument("parameters", help="parameter file (JSON)")
    parser.add_argument("--seeds", type=int, default=8, help="mismatch and noise draws for the SFDR")
    parser.add_argument("--netlist", help="netlist text whose Cs, Cf, CLS and next-stage caps replace the file's")
    parser.add_argument("--cap-corner", default="typ", choices=sorted(netlist_caps.CAP_SCALE),
                        help="cap_cmim corner for --netlist (default typ)")
    parser.add_argument("--only", help="comma-separated figures to print (default: all)")
    args = parser.parse_args(argv)
    try:
        p = load_parameters(args.parameters)
        if args.netlist:
            p.update(netlist_capacitors(args.netlist, args.cap_corner))
    except ParameterError as error:
        print(f"model: {error}", file=sys.stderr)
        return 1
    figures = evaluate(p, args.seeds)
    if args.only:
        names = args.only.split(",")
        unknown = [name for name in names if name not in figures]
        if unknown:
            print(f"model: no figure {', '.join(unknown)}", file=sys.stderr)
            return 1
        figures = {name: figures[name] for name in names}
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.path.insert(0, os.path.dirname(os.path.dirname(os.path.abspath(__file__))))
    sys.exit(main())
