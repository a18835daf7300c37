"""VALSET capacitors from netlist text"""

import re

# cap_cmim as the kit computes it (F per um^2, F per um of edge) and the corners' scale
CMIM_AREA_F = 1.5e-15
CMIM_EDGE_F = 40e-18
CAP_SCALE = {"typ": 1.0, "wcs": 1.1, "bcs": 0.9}


class NetlistError(Exception):
    pass


def cmim_pf(w_um, l_um, scale):
    """cap_cmim as the kit computes it: area and edge terms, scaled by the corner."""
    return (CMIM_AREA_F * w_um * l_um + CMIM_EDGE_F * 2 * (w_um + l_um)) * scale * 1e12


def number(text):
    """A SPICE size in um."""
    match = re.fullmatch(r"([0-9.eE+-]+)(u|n|p|f)?", text)
    if not match:
        raise NetlistError(f"unreadable size {text}")
    return float(match.group(1)) * {"u": 1, "n": 1e-3, "p": 1e-6, "f": 1e-9, None: 1e6}[match.group(2)]


def subckt_body(text, name):
    match = re.search(rf"^\.subckt {name} .*?^\.ends", text, re.M | re.S | re.I)
    if not match:
        raise NetlistError(f"no subcircuit {name} in the netlist")
    return match.group(0)


def top_level(text):
    """The netlist's lines outside every subcircuit."""
    return re.sub(r"^\.subckt .*?^\.ends[^\n]*", "", text, flags=re.M | re.S | re.I)


def cmim_devices(body, first, second):
    """(w, l) in um of each cap_cmim between two nets, either orientation."""
    found = []
    for line in body.splitlines():
        fields = line.split(";")[0].split()
        if len(fields) < 4 or fields[3].lower() != "cap_cmim" or {fields[1], fields[2]} != {first, second}:
            continue
        sizes = dict(f.split("=", 1) for f in fields[4:] if "=" in f)
        if "w" not in sizes or "l" not in sizes:
            raise NetlistError(f"{fields[0]}: cap_cmim without w and l")
        found.append((number(sizes["w"]), number(sizes["l"])))
    if not found:
        raise NetlistError(f"no cap_cmim between {first} and {second}")
    return found


def cap_between(body, first, second, scale):
    """Sum of the cap_cmim devices between two nets, in pF."""
    return sum(cmim_pf(w, l, scale) for w, l in cmim_devices(body, first, second))


def cap_area(body, first, second):
    """Area of the first cap_cmim between two nets, in um^2."""
    w, l = cmim_devices(body, first, second)[0]
    return w * l


def switch_network_caps(netlist, scale):
    """Cs, Cf (values and one device's area) and the CLS cap, from valset_swnet."""
    swnet = subckt_body(netlist, "valset_swnet")
    return {
        "cs_pf": cap_between(swnet, "vxp", "bsp", scale),
        "cf_pf": cap_between(swnet, "vxp", "bfp", scale),
        "cs_area_um2": cap_area(swnet, "vxp", "bsp"),
        "cf_area_um2": cap_area(swnet, "vxp", "bfp"),
        "ccls_pf": cap_between(swnet, "voutp", "clsbp", scale),
    }


def next_stage_cap(frame, scale):
    """The next stage's sampling cap: the frame's cap between nsp and nbp, outside subcircuits."""
    return cap_between(top_level(frame), "nsp", "nbp", scale)
