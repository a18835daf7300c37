#!/usr/bin/env python3
"""VALSET model bench"""

import json
import math
import os
import re
import resource
import subprocess
import sys
import time
from concurrent.futures import ThreadPoolExecutor

import numpy as np

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, ROOT)
sys.path.insert(0, os.path.join(ROOT, "benches"))

import measure  # noqa: E402
from model import valset_model  # noqa: E402
from model.netlist_caps import (CAP_SCALE, NetlistError, cap_between, next_stage_cap,  # noqa: E402
                                subckt_body, switch_network_caps)

KIT_CELLS = "$PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"
OSDI_DIR = "$PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/osdi"
RUN_MINUTES = 8
# ngspice runs side by side, one thread each
THREADS = 2


class BenchError(Exception):
    pass


def env(name):
    value = os.environ.get(name)
    if not value:
        raise BenchError(f"{name} is not set: run through signoff")
    return value


# ---- capacitors from the netlist text (model/netlist_caps.py) ----

def capacitors(netlist, frame, scale):
    """Cs, Cf, CLS, Cc, the stage-1 plate cap and the CMFB sense cap from the cells, the next
    stage's cap from the bench frame."""
    core = subckt_body(netlist, "valset_core")
    cmfb = subckt_body(netlist, "valset_cmfb")
    cc_series = None
    # the Miller cap hangs on vap from its nulling resistor
    for line in core.splitlines():
        fields = line.split()
        if len(fields) >= 4 and fields[3].lower() == "cap_cmim" and "vap" in fields[1:3]:
            other = fields[2] if fields[1] == "vap" else fields[1]
            if other.startswith("cz"):
                cc_series = other
    if cc_series is None:
        raise BenchError("no Miller cap on vap in valset_core")
    caps = switch_network_caps(netlist, scale)
    caps.update({
        "cc_pf": cap_between(core, cc_series, "vap", scale),
        "cs1_pf": cap_between(core, "s1p", "vss", scale),
        "csense_pf": cap_between(cmfb, "vcmfb", "voutp", scale),
        "cnext_pf": next_stage_cap(frame, scale),
    })
    return caps


def devices(netlist, drain, gate, source):
    """Names of the core's MOS devices (every finger of an extracted one) on the given nets."""
    core = subckt_body(netlist, "valset_core")
    names = []
    for line in core.splitlines():
        fields = line.split()
        if len(fields) >= 6 and fields[5].lower().startswith("sg13_lv_"):
            d, g, s = fields[1:4]
            if g == gate and {d, s} == {drain, source}:
                names.append(fields[0].lower())
    if not names:
        raise BenchError(f"no device {drain}/{gate}/{source} in valset_core")
    return names


# ---- decks ----

def deck_head(title):
    header = env("SIGNOFF_HEADER")
    netlist = env("SIGNOFF_NETLIST")
    return [title, f".include {header}", f".include {netlist}", f".include {os.path.expandvars(KIT_CELLS)}"]


# The block decks' frame: the stage's own drivers and bootstraps drive every gate of the core and
# the switch network, each bootstrap precharged by a short transient into the phase and held by a
# 1 MH inductor (benches/dphase.inc, as benches/loop.sp does it).
FRAME_INC = "dphase.inc"
# the bootstraps of dphase.inc in the order of its bq_k: top plate, gate, the node it passes
BOOT_TOPS = ("xsw.xbip.ct", "xsw.xbin.ct", "xsw.xbt.ct", "xsw.xbfp.ct", "xsw.xbfn.ct", "xsw.xbz.ct",
             "xsw.xcd.xbcp.ct", "xsw.xcd.xbcn.ct", "xsw.xcd.xbhp.ct", "xsw.xcd.xbhn.ct", "xsw.xcd.xbep.ct",
             "xsw.xcd.xben.ct", "xsw.xcd.xblv.ct", "xsw.xcd.xblp.ct", "xsw.xcd.xbln.ct")
BOOT_GATES = ("xsw.gip", "xsw.gin", "xsw.gt", "xsw.gfp", "xsw.gfn", "xsw.gz", "gcp", "gcn", "ghp", "ghn",
              "gep", "gen", "glv", "glp", "gln")
BOOT_NODES = ("vinp", "vinn", "vcmi", "voutp", "voutn", "vcm", "s1p", "s1n", "s1p", "s1n", "vap", "van",
              "vcm", "vap", "van")
# the phases the model's decks take, as the c_* parameters of dphase.inc
# (the detector's later stages off in E, as in benches/loop.sp: the summing nodes see its first
# preamplifier, on with en1, and the operating point has no latch to settle)
PHASE_D = {"c_phi1": 0, "c_phi1e": 0, "c_phi2": 1, "c_ls": 1, "c_comp": 1, "c_holdc": 0, "c_en": 0, "c_en1": 1}
PHASE_E = {"c_phi1": 0, "c_phi1e": 0, "c_phi2": 1, "c_ls": 0, "c_comp": 0, "c_holdc": 0, "c_en": 0, "c_en1": 1}
# dphase.inc's logic sources with a precharge PWL, by the parameter that sets their phase level
LOGIC_SOURCES = {"c_phi1": "vc1", "c_phi1e": "vc1e", "c_phi2": "vc2", "c_ls": "vcls", "c_comp": "vccp",
                 "c_holdc": "vch", "c_en": "vcen"}


def frame_include():
    return f".include {ROOT}/benches/{FRAME_INC}"


def boot_saves():
    """The nodes the precharge reads, for a deck that limits its saved vectors."""
    nodes = sorted(set(BOOT_TOPS) | set(BOOT_GATES) | set(BOOT_NODES))
    return ".save " + " ".join(f"v({node})" for node in nodes)


def phase_lines(phase):
    return [f"alterparam {name} = {value}" for name, value in phase.items()]


def precharge_lines(tag, step="0.01n"):
    """Control lines that charge dphase.inc's bootstraps for the phase its c_* parameters set:
    a 5 ns transient from the precharge state into the phase gives each closed bootstrap's
    charge as its top plate over the node it passes; an operating point reads the nodes' own
    levels, and bq_k holds that charge over them (each open one at VDDD, where its recharge
    device holds it). The deck quits when the transient stops or a closed bootstrap holds less
    than half or more than all of VDDD. The caller resets before its analysis. The transient's
    step is the deck's: the first step from the frame's operating point is numerically fragile,
    and the D-step deck's stops at 0.01 ns at tt where 0.005 ns gets through, while the loop deck's
    stops at 0.005 ns at ss_cold (docs/failures.md)."""
    n = len(BOOT_TOPS)
    return [
        "let vdq = @vddd[dc]",
        "set vq = \"$&vdq\"",
        f"set cts = ( {' '.join(BOOT_TOPS)} )",
        f"set gts = ( {' '.join(BOOT_GATES)} )",
        f"set ins = ( {' '.join(BOOT_NODES)} )",
        "set j = 1",
        f"while $j le {n}",
        "  alterparam bq$j = $vq",
        "  let jj = $j + 1",
        "  set j = \"$&jj\"",
        "end",
        "reset",
        f"tran {step} 5n",
        "set boost = ( )",
        "set j = 1",
        f"while $j le {n}",
        "  * a failed let keeps the old vector, so each read starts from a single point",
        "  let qc = 0",
        "  let qg = 0",
        "  let qi = 0",
        "  let qc = v($cts[$j])",
        "  let qg = v($gts[$j])",
        "  let qi = v($ins[$j])",
        "  let n1 = length(qc) - 1",
        "  if (n1 < 100) | (length(qi) <> length(qc)) | (length(qg) <> length(qc))",
        f"    echo \"model {tag}: the precharge transient stopped, or a bootstrap node was not found\"",
        "    quit 1",
        "  end",
        "  let qb = qc[n1] - qi[n1]",
        "  let qon = (qg[n1] - qi[n1]) gt 0.3",
        "  if qon > 0.5",
        "    if (qb lt 0.5*$vq) | (qb gt $vq)",
        f"      echo \"model {tag}: a closed bootstrap holds $&qb V over its node\"",
        "      quit 1",
        "    end",
        "    set boost = ( $boost \"$&qb\" )",
        "    let qa = qc[n1]",
        "    alterparam bq$j = $&qa",
        "  else",
        "    set boost = ( $boost -9 )",
        "  end",
        "  let jj = $j + 1",
        "  set j = \"$&jj\"",
        "end",
        "reset",
        "op",
        "set j = 1",
        f"while $j le {n}",
        "  if $boost[$j] lt -5",
        "    alterparam bq$j = $vq",
        "  else",
        "    let lv = v($ins[$j]) + $boost[$j]",
        "    alterparam bq$j = $&lv",
        "  end",
        "  let jj = $j + 1",
        "  set j = \"$&jj\"",
        "end",
        f"echo \"# {tag} precharge: closed bootstraps over their nodes (V, -9 open): $boost\"",
    ]


def hold_lines(phase, vddd):
    """Control lines that hold each logic source at its phase level from t = 0, so a transient
    starts from the phase's operating point (after precharge_lines and a reset)."""
    lines = []
    for name, source in LOGIC_SOURCES.items():
        level = phase[name] * vddd
        lines.append(f"alter @{source}[pwl] = [ 0 {level:.6g} 1 {level:.6g} ]")
    return lines


def loop_deck(pair, load, tail):
    """The D configuration (benches/dphase.inc, precharged into D): its loop's AC for the noise
    bandwidth and beta in the loop's band, the operating point (input pair, its loads, the
    tail), A0, and a DC run at 10 kHz, where every cap still carries its charge but stage 1 has
    its DC gain: beta with the pair's Miller-multiplied input capacitance, and the output
    island's capacitance in D and in E (precharged into E) with the summing node and the
    amplifier output held (a 1 F cap across the amplifier's input; in D vap then holds the CLS
    plate, in E vout is vap)."""
    lines = deck_head("VALSET model: loop in D, operating point, DC run of beta and the island")
    lines.append(frame_include())
    lines += [
        "* the model's own probes: an input short for the island runs, a current into the island",
        ".param cshort=1e-18 iisl=0",
        "Cxs xpc xnc {cshort}",
        "Iip 0 voutp DC 0 AC {iisl}",
        "Iin 0 voutn DC 0 AC {iisl} 180",
    ]
    gm1 = " + ".join(f"@n.xcore.{name}.nsg13_lv_nmos[gm]" for name in pair)
    gml = " + ".join(f"@n.xcore.{name}.nsg13_lv_pmos[gm]" for name in load)
    itail = " + ".join(f"abs(@n.xcore.{name}.nsg13_lv_nmos[ids])" for name in tail)
    lines += [".control", "set wr_singlescale", "set wr_vecnames"]
    lines += phase_lines(PHASE_D)
    if FRAME_INC == "dphase.inc":
        lines += precharge_lines("loop D")
    lines += [
        "reset",
        "op",
        f"let gm1 = {gm1}",
        f"let gml = {gml}",
        f"let itail = {itail}",
        "echo \"gm1_s = $&gm1\"",
        "echo \"gml_s = $&gml\"",
        "echo \"itail_a = $&itail\"",
        "tf v(vap,van) Vzp",
        "let a0 = abs(transfer_function)",
        "echo \"a0 = $&a0\"",
        "alterparam vdm = 1",
        "reset",
        "ac dec 20 1e6 1e11",
        "let tv = -(v(xps)-v(xns))/(v(xpc)-v(xnc))",
        "let re = real(tv)",
        "let im = imag(tv)",
        "wrdata loopv_d re im",
        "let fb = (v(xps)-v(xns))/(v(voutp)-v(voutn))",
        "let beta = real(fb[20])",
        "echo \"beta_s = $&beta\"",
        "let yin = i(vzp)/v(xpc)",
        "let cin = abs(imag(yin[20]))/(2*pi*frequency[20])",
        "echo \"cin_f = $&cin\"",
        "alterparam vdm = 0",
        "alterparam idm = 1",
        "reset",
        "ac dec 20 1e6 1e11",
        "let iy = i(vzp) - i(vzn)",
        "let ti = iy/(2 - iy)",
        "let re = real(ti)",
        "let im = imag(ti)",
        "wrdata loopi_d re im",
        "alterparam idm = 0",
        "* DC run at 10 kHz: the switch side's divider (real part: the bias resistors add only a",
        "* real admittance) and the amplifier's input capacitance",
        "alterparam vdm = 1",
        "reset",
        "ac dec 1 10e3 10e3",
        "let inv = real((v(voutp)-v(voutn))/(v(xps)-v(xns)))",
        "let cin = imag(-i(vzp)/v(xpc))/(2*pi*real(frequency))",
        "echo \"inv_beta_sw_dc = $&inv\"",
        "echo \"cin_dc_f = $&cin\"",
        "alterparam vdm = 0",
        "* the island in D, then in E, the amplifier's input shorted",
        "alterparam cshort = 1",
        "alterparam iisl = 1",
        "reset",
        "ac dec 1 10e3 10e3",
        "let cisl = imag(2/(v(voutp)-v(voutn)))/(2*pi*real(frequency))",
        "echo \"cisl_d_f = $&cisl\"",
        "* the input short off while E is precharged (a 1 F cap there stops the transient)",
        "alterparam cshort = 1e-18",
    ]
    lines += phase_lines(PHASE_E)
    if FRAME_INC == "dphase.inc":
        lines += precharge_lines("loop E")
    lines += [
        "alterparam cshort = 1",
        "reset",
        "ac dec 1 10e3 10e3",
        "let cisl = imag(2/(v(voutp)-v(voutn)))/(2*pi*real(frequency))",
        "echo \"cisl_e_f = $&cisl\"",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


# the E configuration's DC sweep: differential input (mV), from 0 outwards on one side, each
# operating point starting from the last; the other side is its mirror (the decks hold no
# mismatch). From 0 outwards, since at ss_cold the cross-coupled stage-1 pair holds two states
# near 0 and a sweep coming from the far side lands on the other one (+2 mV read +0.106 V
# against -0.052 V at -2 mV).
SWING_MV = (0, -2, -5, -10, -20, -40, -80, -160)
# the stage-1 step: a charge into the summing node, held there, for a differential step of about
# -110 mV (the flip's kick, -120 to -170 mV in the whole stage)
S1_STEP_MA = 0.6
# the D configuration's step: a charge into the island for about 60 mV of differential output
# error, the whole stage's error at D
D_STEP_MA = 0.35
PULSE = "PWL(0 0 1n 0 1.01n {i} 1.11n {i} 1.12n 0)"
PULSE_END_NS = 1.12
# the pins' series resistance in dphase.inc (Rcm, Rcmi): a bench current into the pin moves its
# level by I x 25 ohm
PIN_OHM = 25.0


def swing_deck(vddd, cm=None):
    """The E configuration (dphase.inc precharged into E: Cc and the CLS plate off, vout on vap)
    with the output held differentially (0 V between vap and van): the differential input swept
    at DC gives the stage-1 swing and the second stage's current into the held output; then a
    charge step on the summing node gives stage 1's own rate, on its node's capacitance.
    cm: the E phase's common modes {"vx": V, "vap": V} (from the E common-mode run); the summing
    node and vap's common mode are moved to them by currents into the VCMI and VCM pins (the
    servo of dphase.inc holds vap's common mode at VCM), and the deck prints both as it holds
    them. Without cm the frame's own (VCMI, VCM)."""
    lines = deck_head("VALSET model: E configuration, stage-1 swing at DC and its step")
    lines.append(frame_include())
    cm_v = frame_levels()
    dvx = 0.0 if cm is None else cm["vx"] - cm_v["vcmi"]
    dvap = 0.0 if cm is None else cm["vap"] - cm_v["vcm"]
    lines += [
        f".param c_ls=0 c_comp=0 c_en=0 iq=0 icmo={dvap / PIN_OHM:.6g}",
        "Vsh vap van 0",
        "* the E phase's common modes: currents into the VCMI and VCM pins through their 25 ohm",
        f"Icmx 0 vcmi {dvx / PIN_OHM:.6g}",
        "Icmo 0 vcm {icmo}",
        f"Iqp xps 0 {PULSE.format(i='{iq}')}",
        f"Iqn 0 xns {PULSE.format(i='{iq}')}",
        ".save v(xps) v(xns) v(s1p) v(s1n) i(vsh) v(vap) v(van) v(vcm) v(vcmi)",
    ]
    if FRAME_INC == "dphase.inc":
        lines.append(boot_saves())
    lines += [".control", "set wr_singlescale", "set wr_vecnames"]
    lines += phase_lines(PHASE_E)
    if FRAME_INC == "dphase.inc":
        lines += precharge_lines("swing")
    if cm is not None:
        # the frame's servo holds vap's common mode at the vcm node only within its finite gain
        # and the leakage into vcmfb (benches/dphase.inc): three operating points, on the
        # precharged bootstraps, trim the VCM pin's current
        # (the current is kept in a variable: a vector made after the precharge's transient
        # belongs to that plot and is gone once an operating point makes a new one)
        lines += [f"set icmo = \"{dvap / PIN_OHM:.6g}\""]
        for _ in range(3):
            lines += [
                "reset",
                "op",
                "let ocm = (v(vap)+v(van))/2",
                f"let ic = $icmo + ({cm['vap']:.6g} - ocm)/{PIN_OHM:g}",
                "set icmo = \"$&ic\"",
                "alterparam icmo = $icmo",
            ]
    lines += [f"alterparam iq = {S1_STEP_MA}m", "reset"]
    for k, mv in enumerate(SWING_MV):
        lines += [
            f"alter vzp dc = {mv / 2000:.6g}",
            f"alter vzn dc = {-mv / 2000:.6g}",
            "op",
            "let s1 = v(s1p)-v(s1n)",
            "let ish = i(vsh)",
            f"echo \"sw_s1_{k} = $&s1\"",
            f"echo \"sw_i_{k} = $&ish\"",
        ]
        if mv == 0:
            lines += [
                "let xcm = (v(xps)+v(xns))/2",
                "let ocm = (v(vap)+v(van))/2",
                "echo \"sw_vx_cm = $&xcm\"",
                "echo \"sw_vap_cm = $&ocm\"",
            ]
    lines += [
        "alter vzp dc = 0",
        "alter vzn dc = 0",
    ]
    if FRAME_INC == "dphase.inc":
        lines += hold_lines(PHASE_E, vddd)
    lines += [
        "tran 5p 5n",
        "let vx = v(xps)-v(xns)",
        "let s1 = v(s1p)-v(s1n)",
        "wrdata s1step.txt vx s1",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


SWING_CM_TOL_V = 3e-3


def check_swing_cm(log, cm):
    """The swing deck holds the summing node and vap at the common modes it was given."""
    for name, echo in (("vx", "sw_vx_cm"), ("vap", "sw_vap_cm")):
        value = echoed(log, echo)
        if abs(value - cm[name]) > SWING_CM_TOL_V:
            raise BenchError(f"the swing deck holds {name}'s common mode at {value:.4f} V, not {cm[name]:.4f} V")


def frame_levels():
    """VCMI and VCM as dphase.inc sets them (its Vcmi and Vcm sources)."""
    with open(os.path.join(ROOT, "benches", FRAME_INC)) as handle:
        text = handle.read()
    levels = {}
    for name, source in (("vcmi", "Vcmi"), ("vcm", "Vcm")):
        match = re.search(rf"^{source}\s+\S+\s+0\s+(\S+)\s*$", text, re.M)
        if not match:
            raise BenchError(f"no {source} level in benches/{FRAME_INC}")
        levels[name] = float(match.group(1))
    return levels


# The E phase's common-mode run: the switch network, core, CMFB and detector of dphase.inc on
# their own drivers, through PHI1 (inputs sampled, output reset, CMFB zeroed) and the flip into
# E with the +FS step's input and code, E held on past the crossing (no sequencer). From 0 to 1 ns
# every bootstrap that PHI1 closes is open (dphase.inc's precharge state for PHI1), PHI1E falls
# at 15.5 ns, PHI1 at 16 ns and PHI2 rises at 17.5 ns, the frame's 1.5 ns apart.
ECM_PHI1_NS = 1.0
ECM_PHI1E_END_NS = 15.5
ECM_PHI1_END_NS = 16.0
ECM_PHI2_NS = 17.5
ECM_STOP_NS = 25.5
ECM_VIN_V = 0.4
EDGE_NS = 0.1


def ecm_deck(vddd):
    """The E phase's common modes from the blocks through the flip (ECM_* above)."""
    def pwl(*points):
        return " ".join(f"{t * 1e-9:.6g} {v * vddd:.6g}" for t, v in points)
    rise = ECM_PHI1_NS + EDGE_NS
    lines = deck_head("VALSET model: E-phase common modes through the flip")
    lines.append(f".include {ROOT}/benches/dphase.inc")
    lines += [
        ".save v(xps) v(xns) v(vap) v(van) v(voutp) v(voutn) v(fbs) v(s1p) v(s1n) v(phi2)",
        ".control",
        "set wr_singlescale",
        "set wr_vecnames",
    ]
    lines += phase_lines(PHASE_E)
    lines += [
        "reset",
        f"alter vip dc = {0.6 + ECM_VIN_V / 2:.6g}",
        f"alter vin dc = {0.6 - ECM_VIN_V / 2:.6g}",
        f"alter vdp dc = {vddd:.6g}",
        f"alter @vc1[pwl] = [ {pwl((0, 0), (ECM_PHI1_NS, 0), (rise, 1), (ECM_PHI1_END_NS, 1), (ECM_PHI1_END_NS + EDGE_NS, 0))} ]",
        f"alter @vc1e[pwl] = [ {pwl((0, 0), (ECM_PHI1_NS, 0), (rise, 1), (ECM_PHI1E_END_NS, 1), (ECM_PHI1E_END_NS + EDGE_NS, 0))} ]",
        f"alter @vc2[pwl] = [ {pwl((0, 0), (ECM_PHI2_NS, 0), (ECM_PHI2_NS + EDGE_NS, 1))} ]",
        f"alter @vcls[pwl] = [ {pwl((0, 1), (ECM_PHI1_NS, 1), (rise, 0))} ]",
        f"alter @vccp[pwl] = [ {pwl((0, 0), (ECM_PHI1_NS, 0), (rise, 1), (ECM_PHI2_NS, 1), (ECM_PHI2_NS + EDGE_NS, 0))} ]",
        f"alter @vch[pwl] = [ {pwl((0, 0), (1, 0))} ]",
        f"alter @vcen[pwl] = [ {pwl((0, 0), (ECM_PHI2_NS, 0), (ECM_PHI2_NS + EDGE_NS, 1))} ]",
        f"tran 10p {ECM_STOP_NS}n",
        "let vx = v(xps)-v(xns)",
        "let vxcm = (v(xps)+v(xns))/2",
        "let vapcm = (v(vap)+v(van))/2",
        "let vocm = (v(voutp)+v(voutn))/2",
        "let s1cm = (v(s1p)+v(s1n))/2",
        "let fb = v(fbs)",
        "let phi2 = v(phi2)",
        "wrdata ecm.txt vx vxcm vapcm vocm s1cm fb phi2",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def read_ecm(work, vddd):
    """The E phase's common modes: the summing node's and vap's, time-averaged from the flip's
    kick (vx at its most negative within 2 ns of PHI2) to vx's zero crossing, with vcmfb, vout's
    and stage 1's common modes there for the record."""
    wave = measure.load(os.path.join(work, "ecm.txt"))
    time, vx = wave["time"], measure.column(wave, "vx")
    phi2 = edge(wave, "phi2", vddd / 2, ECM_PHI2_NS * 1e-9 - 0.5e-9)
    window = (time >= phi2) & (time <= phi2 + 2e-9)
    if np.count_nonzero(window) < 5:
        raise BenchError("the E common-mode run has no samples after PHI2")
    kick = int(np.nonzero(window)[0][np.argmin(vx[window])])
    if vx[kick] > -0.03:
        raise BenchError(f"the flip kicks the summing node to {vx[kick] * 1e3:.1f} mV, not a +FS step")
    after = np.nonzero(vx[kick:] >= 0)[0]
    if len(after) == 0:
        raise BenchError("the summing node does not cross zero in the E common-mode run")
    cross = kick + int(after[0])
    if cross - kick < 5:
        raise BenchError("the E common-mode run crosses within five samples of the kick")
    span = time[cross] - time[kick]
    figures = {"ecm_cross_ns": (time[cross] - phi2) * 1e9, "ecm_kick_mv": float(vx[kick]) * 1e3}
    for name in ("vxcm", "vapcm", "vocm", "s1cm", "fb"):
        values = measure.column(wave, name)
        figures[f"ecm_{name}_v"] = float(np.trapezoid(values[kick:cross + 1], time[kick:cross + 1]) / span)
    return figures


def dstep_deck(vddd):
    """The D configuration (dphase.inc precharged into D) at rest, a charge dropped onto the
    island: its output error decays as the damped phase's does (Thesis, section 3.4, eq. 3.16)."""
    lines = deck_head("VALSET model: D configuration, step of the island's charge")
    lines.append(frame_include())
    lines += [
        ".param iq=0",
        f"Iqp 0 voutp {PULSE.format(i='{iq}')}",
        f"Iqn voutn 0 {PULSE.format(i='{iq}')}",
        ".save v(voutp) v(voutn)",
    ]
    if FRAME_INC == "dphase.inc":
        lines.append(boot_saves())
    lines += [".control", "set wr_singlescale", "set wr_vecnames"]
    if FRAME_INC == "dphase.inc":
        lines += phase_lines(PHASE_D) + precharge_lines("dstep", step="0.005n")
    lines += [f"alterparam iq = {D_STEP_MA}m", "reset"]
    if FRAME_INC == "dphase.inc":
        lines += hold_lines(PHASE_D, vddd)
    lines += [
        "tran 5p 20n",
        "let vout = v(voutp)-v(voutn)",
        "wrdata dstep.txt vout",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def detect_deck():
    """Detector, sequencer and switch network: the detector's delay at two slopes, the
    sequencer's LS and COMP, the switch drivers' edges."""
    lines = deck_head("VALSET model: detector, sequencer and switch edges")
    lines += [
        f".include {ROOT}/build/valset_seq.spice",
        "* a 1 Tohm shunt gives every node a DC path; with KLU the operating point is a direct one at",
        "* ss_cold (without it, gmin and source stepping fail at iref)",
        ".option rshunt=1e12",
        ".option klu",
        "Vdda vdda 0 {vdd}",
        "Vddd vddd 0 {vddd}",
        "Iref vdda iref 10u",
        "Xbias iref vbz vbp vbcp vcm1ref vdda 0 valset_bias",
        "* references and levels through their pin resistance",
        "Vcm cm0 0 0.6",
        "Rcm cm0 vcm 25",
        "Vcmi cmi0 0 0.60",
        "Rcmi cmi0 vcmi 25",
        "Vrp rp0 0 0.8",
        "Rrp rp0 vrefp 25",
        "Vrn rn0 0 0.4",
        "Rrn rn0 vrefn 25",
        "Vip vinp 0 0.6",
        "Vin vinn 0 0.6",
        "Vs1p s1p 0 0.55",
        "Vs1n s1n 0 0.55",
        "Vap vap 0 0.6",
        "Van van 0 0.6",
        "* clocks through kit buffers: PHI1 until 2.5 ns, PHI2 from 3.5 ns, reset released at 1 ns",
        "Vp1 p1s 0 PWL(0 {vddd} 2.5n {vddd} 2.6n 0)",
        "Vp1e p1es 0 PWL(0 {vddd} 2n {vddd} 2.1n 0)",
        "Vp2 p2s 0 PWL(0 0 3.5n 0 3.6n {vddd})",
        "Vrst rsts 0 PWL(0 0 1n 0 1.1n {vddd})",
        "Xb1 phi1 p1s vddd 0 sg13g2_buf_2",
        "Xb2 phi1e p1es vddd 0 sg13g2_buf_2",
        "Xb3 phi2 p2s vddd 0 sg13g2_buf_2",
        "Xb6 rst_n rsts vddd 0 sg13g2_buf_2",
        "Vclk clk320 0 0",
        "Vdir dir 0 {vddd}",
        "Vdc2 dcnt2 0 0",
        "Vdc1 dcnt1 0 0",
        "Vdc0 dcnt0 0 0",
        "Vh holdc 0 0",
        "* summing node: zero difference until PHI2 (the detector stores its offset from PHI1E",
        "* falling to PHI2 rising), then 0.05 V/ns (differential) through zero at 7.5 ns, through",
        "* 100 ohm a side",
        "Vxp xsp 0 PWL(0 0.60 3.55n 0.60 3.65n 0.55 5.5n 0.55 11.5n 0.70)",
        "Vxn xsn 0 PWL(0 0.60 3.55n 0.60 3.65n 0.65 5.5n 0.65 11.5n 0.50)",
        "Rxp xsp vxp 100",
        "Rxn xsn vxn 100",
        "* a second detector: 0.2 V/ns through zero at 7 ns",
        "Vyp ysp 0 PWL(0 0.60 3.55n 0.60 3.65n 0.55 6.5n 0.55 7.5n 0.65)",
        "Vyn ysn 0 PWL(0 0.60 3.55n 0.60 3.65n 0.65 6.5n 0.65 7.5n 0.55)",
        "Ryp ysp vyp 100",
        "Ryn ysn vyn 100",
        "Xsw vinp vinn vxp vxn voutp voutn clsbp clsbn vcm vcmi vrefp vrefn phi1 phi1e phi2 0 0",
        "+ comp holdc ls s1p s1n vap van cphi1 cphi1b gcp gcn ghp ghn gep gen glv glp gln",
        "+ vdda vddd 0 valset_swnet",
        "Xz vxp vxn en_zcd en1 phi2 zcd vbz vdda 0 valset_zcd",
        "Xz2 vyp vyn en_zcd en1 phi2 zcd2 vbz vdda 0 valset_zcd",
        "Xl2 zcd2l zcd2 vddd 0 sg13g2_inv_1",
        "Xseq phi1 phi1e phi2 clk320 rst_n zcd dir dcnt2 dcnt1 dcnt0 holdc ls comp en_zcd en1 vddd 0",
        "+ valset_seq",
        "* the core's switch gates as loads, at their nodes",
        "XLe1 voutp gep vap 0 sg13_lv_nmos w=20u l=0.13u ng=2",
        "XLe2 voutn gen van 0 sg13_lv_nmos w=20u l=0.13u ng=2",
        "XLl1 clsbp glp vap 0 sg13_lv_nmos w=20u l=0.13u ng=2",
        "XLl2 clsbn gln van 0 sg13_lv_nmos w=20u l=0.13u ng=2",
        "XLv1 clsbp glv vcm 0 sg13_lv_nmos w=20u l=0.13u ng=2",
        "XLv2 clsbn glv vcm 0 sg13_lv_nmos w=20u l=0.13u ng=2",
        "XLc1 ccp gcp s1p 0 sg13_lv_nmos w=20u l=0.13u ng=2",
        "XLc2 ccn gcn s1n 0 sg13_lv_nmos w=20u l=0.13u ng=2",
        "Rop voutp vcm 1k",
        "Ron voutn vcm 1k",
        ".save v(phi2) v(vxp) v(vxn) v(vyp) v(vyn) v(zcd) v(zcd2) v(ls) v(comp) v(gep) v(glp) v(gcp)",
        "+ v(voutp) v(vap) v(s1p) v(xsw.gfp)",
        ".control",
        "tran 5p 12n",
        "let vx = v(vxp)-v(vxn)",
        "let vy = v(vyp)-v(vyn)",
        "let phi2 = v(phi2)",
        "let zcd = v(zcd)",
        "let zcd2 = v(zcd2)",
        "let ls = v(ls)",
        "let comp = v(comp)",
        "let gep = v(gep)-v(vap)",
        "let glp = v(glp)-v(vap)",
        "let gcp = v(gcp)-v(s1p)",
        "let gfp = v(xsw.gfp)-v(voutp)",
        "set wr_singlescale",
        "set wr_vecnames",
        "wrdata detect.txt vx vy phi2 zcd zcd2 ls comp gep glp gcp gfp",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def step_deck():
    """Whole stage: one warm-up conversion at -FS, then the +FS step that is measured."""
    lines = deck_head("VALSET model: whole-stage full-scale step")
    lines += [
        f".include {ROOT}/benches/frame.inc",
        f".include {ROOT}/ip/valset_top.spice",
        f".include {ROOT}/build/valset_seq.spice",
        "Vdda vdda 0 PWL(0 0 10n {vdd})",
        "Vddd vddd 0 PWL(0 0 10n {vddd})",
        "Vbuf vbuf 0 PWL(0 0 10n {vddd})",
        "Iref vdda iref PWL(0 0 10n 10u)",
        "Vd vd 0 PWL(0n -0.4 48n -0.4 48.2n 0.4)",
        "Bp vip0 0 V=(0.6+v(vd)/2)*v(ramp)",
        "Bn vin0 0 V=(0.6-v(vd)/2)*v(ramp)",
        "Vh holdc 0 0",
        "Xtop vinp vinn voutp voutn dp dn vrefp vrefn vrefpa vrefna vcm vcmi iref phi1 phi1e phi2 clk320 rst_n",
        "+ dcnt2 dcnt1 dcnt0 holdc vdda vddd 0 valset_top",
        ".save v(phi2) v(voutp) v(voutn) v(xtop.ls) v(xtop.comp)",
        ".control",
        "tran 0.1n 97.8n",
        "let vout = v(voutp)-v(voutn)",
        "let phi2 = v(phi2)",
        "let ls = v(xtop.ls)",
        "let comp = v(xtop.comp)",
        "set wr_singlescale",
        "set wr_vecnames",
        "wrdata step.txt vout phi2 ls comp",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def spiceinit(folder):
    """ngspice start-up file: one thread, the kit's compiled device models."""
    osdi = os.path.expandvars(OSDI_DIR)
    models = sorted(f for f in os.listdir(osdi) if f.endswith(".osdi"))
    if not models:
        raise BenchError(f"no compiled device models in {osdi}")
    with open(os.path.join(folder, ".spiceinit"), "w") as handle:
        handle.write("set num_threads=1\nset ng_nomodcheck\nset norefvalue\n")
        for name in models:
            handle.write(f"osdi {os.path.join(osdi, name)}\n")


def run(folder, name, text):
    """One ngspice run in its own folder, one thread; returns its log and the CPU seconds."""
    work = os.path.join(folder, name)
    os.makedirs(work, exist_ok=True)
    spiceinit(work)
    with open(os.path.join(work, f"{name}.sp"), "w") as handle:
        handle.write(text)
    started = time.time()
    before = os.times()
    try:
        result = subprocess.run(["ngspice", "-b", f"{name}.sp"], cwd=work, capture_output=True, text=True,
                                timeout=RUN_MINUTES * 60)
    except subprocess.TimeoutExpired:
        raise BenchError(f"{name}: ngspice ran past {RUN_MINUTES} minutes")
    log = result.stdout + result.stderr
    with open(os.path.join(work, f"{name}.log"), "w") as handle:
        handle.write(log)
    if result.returncode != 0 or re.search(r"^\s*Error|simulation\(s\) aborted|doAnalyses: TRAN", log, re.M):
        raise BenchError(f"{name}: ngspice failed (exit {result.returncode}), see {work}/{name}.log")
    return work, log, time.time() - started


def echoed(log, name):
    match = re.search(rf"^{name} = (\S+)", log, re.M)
    if not match:
        raise BenchError(f"no {name} in the log")
    value = float(match.group(1))
    if not math.isfinite(value):
        raise BenchError(f"{name} = {value}")
    return value


# ---- readings ----

def read_loop(work, log, caps):
    figures = {}
    voltage = measure.load(os.path.join(work, "loopv_d"), "frequency")
    current = measure.load(os.path.join(work, "loopi_d"), "frequency")
    frequency, gain = measure.loop_gain(voltage, current)
    margin, crossing = measure.phase_margin(frequency, gain)
    if measure.unity_crossings(gain) != 1:
        raise BenchError(f"d loop crosses unity {measure.unity_crossings(gain)} times")
    figures["fc_d_mhz"] = crossing / 1e6
    figures["pm_d_deg"] = margin
    gm1 = echoed(log, "gm1_s") / 2
    figures["gm1_ms"] = gm1 * 1e3
    figures["noise_factor"] = 1.0 + echoed(log, "gml_s") / 2 / gm1
    figures["itail_ua"] = echoed(log, "itail_a") * 1e6
    figures["a0"] = echoed(log, "a0")
    figures.update(loop_caps(log, caps["cf_pf"]))
    return figures


def loop_caps(log, cf_pf):
    """beta in the loop's band and at DC, and the island's capacitance in D and E, from the
    loop deck's echoes: beta = Cf / (Cf / beta_switch + C_in), the switch side's divider with
    the amplifier's input capacitance on the far side of the break."""
    values = {}
    for name in ("beta_s", "cin_f", "inv_beta_sw_dc", "cin_dc_f", "cisl_d_f", "cisl_e_f"):
        values[name] = echoed(log, name)
        if values[name] <= 0:
            raise BenchError(f"{name} = {values[name]} is not positive")
    beta = cf_pf / (cf_pf / values["beta_s"] + values["cin_f"] * 1e12)
    beta_dc = cf_pf / (cf_pf * values["inv_beta_sw_dc"] + values["cin_dc_f"] * 1e12)
    if not 0 < beta_dc <= beta < 1:
        raise BenchError(f"beta at DC {beta_dc:.4g} against {beta:.4g} in the loop's band")
    return {
        "beta": beta,
        "beta_dc": beta_dc,
        "cisl_d_pf": values["cisl_d_f"] * 1e12,
        # in E the summing node follows the output through Cf: vx = beta (v - target)
        "cload_e_pf": values["cisl_e_f"] * 1e12 - cf_pf * beta_dc,
    }


def read_swing(work, log, p):
    """The DC sweep's curves and the stage-1 node's capacitance from the step: over the step's
    rise from 20 to 60 % of the swing the sweep gives at its input, C1 = (the charge the pair
    puts in less the load's) / the swing's change, with the model's own stage-1 equation."""
    half = sorted((mv, echoed(log, f"sw_s1_{k}"), echoed(log, f"sw_i_{k}") * 1e6) for k, mv in enumerate(SWING_MV))
    if half[-1][0] != 0 or abs(half[-1][1]) > 5e-3 or abs(half[-1][2]) > 5.0:
        raise BenchError(f"the DC sweep at 0 mV reads {half[-1][1]:.4g} V and {half[-1][2]:.4g} uA, not a balance")
    mirror = [(-mv, -s1, -current) for mv, s1, current in reversed(half[:-1])]
    points = half[:-1] + [(0.0, 0.0, 0.0)] + mirror
    curves = {"swing_vx_mv": [float(x[0]) for x in points], "swing_s1_v": [x[1] for x in points],
              "swing_i_ua": [x[2] for x in points]}
    trial = dict(p, c1_pf=1.0, **{name: np.array(value) for name, value in curves.items()})
    wave = measure.load(os.path.join(work, "s1step.txt"))
    time, vx, swing = wave["time"], measure.column(wave, "vx"), measure.column(wave, "s1")
    after = time >= (PULSE_END_NS + 0.05) * 1e-9
    if np.count_nonzero(after) < 10:
        raise BenchError("the stage-1 step has no samples after its pulse")
    held = float(np.median(vx[after]))
    if held > -0.05:
        raise BenchError(f"the stage-1 step holds {held * 1e3:.1f} mV on the summing node, not a step")
    aim = float(np.interp(held * 1e3, trial["swing_vx_mv"], trial["swing_s1_v"]))
    t, vx, swing = time[after], vx[after], swing[after]
    low = np.nonzero(swing <= 0.2 * aim)[0]
    high = np.nonzero(swing <= 0.6 * aim)[0]
    if len(low) == 0 or len(high) == 0:
        raise BenchError(f"the stage-1 step never reaches 60 % of {aim:.3f} V")
    a, b = low[0], high[0]
    if b - a < 3:
        raise BenchError("the stage-1 step rises too fast to measure")
    net = (valset_model.pair_current(vx[a:b + 1], trial) - valset_model.stage1_load(swing[a:b + 1], trial)) * 1e-6
    charge = float(np.trapezoid(net, t[a:b + 1]))
    c1 = charge / (swing[b] - swing[a]) * 1e12
    if not c1 > 0:
        raise BenchError(f"stage-1 capacitance {c1:.4g} pF from the step")
    curves["c1_pf"] = c1
    return curves


DSTEP_GRID_NS = 0.05


def read_dstep(work):
    """The D configuration's step: the output error over its value at the step's end, against
    time, sampled every DSTEP_GRID_NS; the error taken against the run's last value."""
    wave = measure.load(os.path.join(work, "dstep.txt"))
    time, vout = wave["time"], measure.column(wave, "vout")
    t0 = PULSE_END_NS * 1e-9
    if time[-1] < t0 + 10e-9:
        raise BenchError("the D step ran less than 10 ns past its pulse")
    final = float(vout[-1])
    start = float(np.interp(t0, time, vout)) - final
    if start < 0.02:
        raise BenchError(f"the D step moved the output {start * 1e3:.1f} mV, not a step")
    grid = np.arange(0.0, (time[-1] - t0) * 1e9 - DSTEP_GRID_NS / 2, DSTEP_GRID_NS)
    norm = (np.interp(t0 + grid * 1e-9, time, vout) - final) / start
    if np.max(np.abs(norm[grid >= grid[-1] - 2.0])) > 0.01:
        raise BenchError("the D step has not settled to 1 % by its end")
    return {"dstep_ns": [float(x) for x in grid], "dstep_norm": [float(x) for x in norm]}


def edge(wave, name, level, after, rising=True):
    edges = measure.rising_edges(wave, name, level) if rising else measure.falling_edges(wave, name, level)
    found = measure.first_after(edges, after, wave["time"][-1])
    if found is None:
        raise BenchError(f"no {'rising' if rising else 'falling'} edge of {name} after {after * 1e9:.2f} ns")
    return found


def read_detect(work, vddd):
    wave = measure.load(os.path.join(work, "detect.txt"))
    half = vddd / 2
    phi2 = edge(wave, "phi2", half, 3e-9)
    flip = edge(wave, "gfp", 0.4 * vddd, phi2)
    cross1 = edge(wave, "vx", 0.0, 6e-9)
    zcd1 = edge(wave, "zcd", half, cross1)
    cross2 = edge(wave, "vy", 0.0, 6e-9)
    zcd2 = edge(wave, "zcd2", half, cross2)
    ls = edge(wave, "ls", half, zcd1)
    comp = edge(wave, "comp", half, ls)
    e_open = edge(wave, "gep", 0.4 * vddd, ls, rising=False)
    ls_close = edge(wave, "glp", 0.4 * vddd, ls)
    cc_close = edge(wave, "gcp", 0.4 * vddd, comp)
    # detector delay against slope: latency plus threshold over slope (0.05 and 0.2 V/ns)
    slow, fast = (zcd1 - cross1) * 1e9, (zcd2 - cross2) * 1e9
    vth = (slow - fast) / (1 / 0.05 - 1 / 0.2)
    return {
        "start_ns": (flip - phi2) * 1e9,
        "zcd_t0_ns": fast - vth / 0.2,
        "zcd_vth_mv": vth * 1e3,
        "seq_ls_ns": (ls - zcd1) * 1e9,
        "e_open_ns": (e_open - ls) * 1e9,
        "ls_close_ns": (ls_close - ls) * 1e9,
        "dly_ns": (comp - ls) * 1e9,
        "comp_close_ns": (cc_close - comp) * 1e9,
    }


def read_step(work):
    """The transistors' settle figure, as the settle bench reads it (benches/measure.py), with
    their LS edge and the overshoot there."""
    wave = measure.load(os.path.join(work, "step.txt"))
    starts, high = measure.conversions(wave, 1)
    settle, final = measure.settle_time(wave, starts[0])
    ls = measure.first_after(measure.rising_edges(wave, "ls", high / 2), starts[0], starts[0] + 22e-9)
    if ls is None:
        raise BenchError("no LS in the measured conversion")
    overshoot = measure.at(wave, "vout", ls) - final
    return settle, final, (ls - starts[0]) * 1e9, overshoot * 1e3


def main():
    started = time.time()
    folder = env("SIGNOFF_DIR")
    netlist_path = env("SIGNOFF_NETLIST")
    scale = CAP_SCALE[env("SIGNOFF_CAP")]
    vddd = float(env("SIGNOFF_VDDD"))
    temp = float(env("SIGNOFF_TEMP"))
    with open(netlist_path) as handle:
        netlist = handle.read()
    with open(os.path.join(ROOT, "benches", "frame.inc")) as handle:
        frame = handle.read()
    pair = devices(netlist, "s1n", "vxp", "tail") + devices(netlist, "s1p", "vxn", "tail")
    load = devices(netlist, "pa", "vbp", "vdda") + devices(netlist, "pb", "vbp", "vdda")
    tail = devices(netlist, "tail", "vbn", "vss")
    caps = capacitors(netlist, frame, scale)

    # the whole-stage step on one thread; on the other the block decks one after another, the E
    # phase's common modes before the swing deck that is taken at them
    def blocks():
        done = {"loop": run(folder, "loop", loop_deck(pair, load, tail)),
                "ecm": run(folder, "ecm", ecm_deck(vddd))}
        done["ecm_cm"] = read_ecm(done["ecm"][0], vddd)
        cm = {"vx": done["ecm_cm"]["ecm_vxcm_v"], "vap": done["ecm_cm"]["ecm_vapcm_v"]}
        done["swing"] = run(folder, "swing", swing_deck(vddd, cm))
        check_swing_cm(done["swing"][1], cm)
        done["dstep"] = run(folder, "dstep", dstep_deck(vddd))
        done["detect"] = run(folder, "detect", detect_deck())
        return done
    with ThreadPoolExecutor(max_workers=THREADS) as pool:
        step_job = pool.submit(run, folder, "step", step_deck())
        block_job = pool.submit(blocks)
        results = dict(block_job.result(), step=step_job.result())
    ecm = results.pop("ecm_cm")
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    cpu = usage.ru_utime + usage.ru_stime
    wall = {name: result[2] for name, result in results.items()}

    p = {"vref_v": 0.4, "sample_ns": measure.SAMPLE_NS - measure.MARGIN_NS, "band_mv": measure.SETTLE_BAND * 1e3,
         "mismatch_pct_um": 1.0, "temp_k": temp + 273.15}
    p.update(caps)
    p.update(read_loop(results["loop"][0], results["loop"][1], caps))
    p.update(read_detect(results["detect"][0], vddd))
    p.update(read_swing(results["swing"][0], results["swing"][1], p))
    p.update(read_dstep(results["dstep"][0]))
    corner = os.path.basename(os.path.normpath(folder))
    head = subprocess.run(["git", "-C", ROOT, "rev-parse", "--short", "HEAD"], capture_output=True, text=True)
    p["source"] = (f"model/bench.py at {corner}, {os.path.basename(netlist_path)}, "
                   f"head {head.stdout.strip() or 'unknown'}, {time.strftime('%Y-%m-%d', time.gmtime())}")
    path = os.path.join(folder, "model_params.json")
    with open(path, "w") as handle:
        json.dump(p, handle, indent=1, sort_keys=True)
    p.pop("source")
    p = valset_model.load_parameters(path)
    figures = valset_model.evaluate(p)

    settle_tr, final, ls_tr, overshoot_tr = read_step(results["step"][0])
    for name, value in sorted(p.items()):
        if name not in valset_model.TABLES:
            print(f"{name} = {value:.6g}")
    # the curves' ends, for the record
    print(f"swing_s1_max_v = {np.max(np.abs(p['swing_s1_v'])):.6g}")
    print(f"swing_i_max_ua = {np.max(np.abs(p['swing_i_ua'])):.6g}")
    print(f"e_slew_v_ns = {2 * np.max(np.abs(p['swing_i_ua'])) * 1e-6 / (p['cload_e_pf'] * 1e-12) * 1e-9:.6g}")
    print(f"dstep_1pct_ns = {float(p['dstep_ns'][np.nonzero(np.abs(p['dstep_norm']) > 0.01)[0][-1]]):.6g}")
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    for name, value in ecm.items():
        print(f"{name} = {value:.6g}")
    print(f"settle_tr_ns = {settle_tr:.6g}")
    print(f"final_tr_v = {final:.6g}")
    print(f"t_ls_tr_ns = {ls_tr:.6g}")
    print(f"overshoot_tr_mv = {overshoot_tr:.6g}")
    print(f"settle_gap_pct = {100 * abs(figures['settle_ns'] - settle_tr) / settle_tr:.6g}")
    print(f"ngspice_cpu_s = {cpu:.6g}")
    for name, seconds in wall.items():
        print(f"{name}_wall_s = {seconds:.6g}")
    print(f"bench_wall_s = {time.time() - started:.6g}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (BenchError, NetlistError, measure.MeasureError, valset_model.ParameterError) as error:
        print(f"model bench: {error}", file=sys.stderr)
        sys.exit(1)
