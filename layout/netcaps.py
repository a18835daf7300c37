#!/usr/bin/env python3
"""Each differential pair of nets' wiring capacitance in the drawn core's extraction.

Reads the extracted core (signoff extract signoff/valset_core.toml writes it with the schematic's
net names) and sums its capacitor lines: a net's total is every capacitor with the net on either
side (to the substrate and to other nets), and a pair's coupling is the capacitors between its two
nets. Prints, for each pair, both totals, their difference in fF and in percent of their mean, and
the coupling. Exits non-zero, printing no figures, on a missing net or a capacitor line it cannot read.
"""

import argparse
import re
import sys

# p net, n net, what it is
PAIRS = [
    ("vxp", "vxn", "summing nodes"),
    ("s1p", "s1n", "stage-1 outputs"),
    ("vap", "van", "amplifier outputs"),
    ("voutp", "voutn", "stage outputs"),
    ("clsbp", "clsbn", "CLS plates"),
    ("czp", "czn", "Cc top plates"),
    ("chzp", "chzn", "HOLDC Cc top plates"),
]
UNITS = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15,
         "a": 1e-18}
NUMBER = re.compile(r"^([+-]?(?:\d+\.?\d*|\.\d+)(?:e[+-]?\d+)?)(meg|[tgkmunpfa])?f?$", re.IGNORECASE)


class NetcapError(Exception):
    pass


def value(text):
    """A SPICE number in farads ('9.25e-17', '92.5a', '0.0925f')."""
    match = NUMBER.match(text)
    if not match:
        raise NetcapError(f"not a capacitance: {text!r}")
    number = float(match.group(1))
    suffix = (match.group(2) or "").lower()
    return number * UNITS.get(suffix, 1.0)


def read(text, name="netlist"):
    """Capacitors of the netlist: a list of (node, node, farads)."""
    caps = []
    for number, line in enumerate(text.splitlines(), 1):
        words = line.split()
        if not words or not words[0][0] in "cC":
            continue
        if len(words) < 4 or "=" in words[3]:
            raise NetcapError(f"{name}:{number}: capacitor line not understood: {line.strip()!r}")
        try:
            farads = value(words[3])
        except NetcapError as error:
            raise NetcapError(f"{name}:{number}: {error}") from None
        if farads < 0:
            raise NetcapError(f"{name}:{number}: negative capacitance: {line.strip()!r}")
        caps.append((words[1], words[2], farads))
    if not caps:
        raise NetcapError(f"{name}: no capacitor lines")
    return caps


def totals(caps):
    """Each net's total capacitance and each pair of nets' coupling (farads)."""
    total, coupling = {}, {}
    for a, b, farads in caps:
        for net in {a, b}:
            total[net] = total.get(net, 0.0) + farads
        key = frozenset((a, b))
        coupling[key] = coupling.get(key, 0.0) + farads
    return total, coupling


def pair_rows(caps, pairs=PAIRS):
    """(p, n, what, p fF, n fF, difference fF, difference %, coupling fF) for each pair."""
    total, coupling = totals(caps)
    missing = [net for p, n, _ in pairs for net in (p, n) if net not in total]
    if missing:
        raise NetcapError(f"no capacitance on {', '.join(missing)}: not in the extraction")
    rows = []
    for p, n, what in pairs:
        cp, cn = total[p] * 1e15, total[n] * 1e15
        diff = cp - cn
        rows.append((p, n, what, cp, cn, diff, 100 * diff / ((cp + cn) / 2),
                     coupling.get(frozenset((p, n)), 0.0) * 1e15))
    return rows


def report(rows):
    lines = [f"{'pair':13s} {'p_fF':>7s} {'n_fF':>7s} {'diff_fF':>8s} {'diff_pct':>8s} {'coupling_fF':>11s}  nets"]
    for p, n, what, cp, cn, diff, pct, couple in rows:
        lines.append(f"{p + '/' + n:13s} {cp:7.2f} {cn:7.2f} {diff:+8.2f} {pct:+8.2f} {couple:11.2f}  {what}")
    return "\n".join(lines)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("netlist", nargs="?", default="build/extracted/valset_core.spice")
    args = parser.parse_args(argv)
    try:
        with open(args.netlist) as handle:
            text = handle.read()
        rows = pair_rows(read(text, args.netlist))
    except (OSError, NetcapError) as error:
        print(f"netcaps: {error}", file=sys.stderr)
        return 1
    print(f"netcaps: {args.netlist}, wiring capacitance of each differential pair")
    print(report(rows))
    return 0


if __name__ == "__main__":
    sys.exit(main())
