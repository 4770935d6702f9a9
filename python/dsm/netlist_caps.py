# ============================================================
# netlist_caps.py -- MIM capacitance between nets of a subckt
# ============================================================

import os
import re
from pathlib import Path

from .measure import MeasurementError

MIM_MODEL = "sky130_fd_pr__cap_mim_m3_1"
CAP_SETTINGS = {"typical": "nom", "nom": "nom", "high": "high", "low": "low"}
SUFFIXES = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15}
NUMBER = re.compile(r"^([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[tgkmunpf])?[a-z]*$", re.I)

# Cs1, Ci1, Cs2 and Ci2 of each side, and the summer's inputs
FEEDBACK_PAIRS = {
    "cs1p": ("dsm_int1",   "tp",   "bp"),
    "cs1n": ("dsm_int1",   "tn",   "bn"),
    "ci1p": ("dsm_int1",   "vgp",  "x1p"),
    "ci1n": ("dsm_int1",   "vgn",  "x1n"),
    "cs2p": ("dsm_int2",   "tpp",  "bpp"),
    "cs2n": ("dsm_int2",   "tpn",  "bpn"),
    "ci2p": ("dsm_int2",   "vgp",  "x2p"),
    "ci2n": ("dsm_int2",   "vgn",  "x2n"),
    "cup":  ("dsm_summer", "sump", "bup"),
    "cun":  ("dsm_summer", "sumn", "bun"),
    "cx1p": ("dsm_summer", "sump", "bx1p"),
    "cx1n": ("dsm_summer", "sumn", "bx1n"),
    "cx2p": ("dsm_summer", "sump", "bx2p"),
    "cx2n": ("dsm_summer", "sumn", "bx2n"),
}


def number(text):
    match = NUMBER.match(text.strip().strip("'{}"))
    if not match:
        raise MeasurementError(f"'{text}' is not a number")
    return float(match.group(1)) * SUFFIXES.get((match.group(2) or "").lower(), 1.0)


# ------------------------------------------------------------ kit parameters

def kit_root():
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise MeasurementError("PDK_ROOT is not set")
    return Path(root) / "sky130A" / "libs.tech" / "combined" / "continuous"


def _kit_parameter(text, name, corner_factor):
    # The kit writes each as {nominal+corner_factor*shift} plus a Monte Carlo term,
    # which is zero outside process sampling and is dropped here.
    match = re.search(rf"^\.param\s+{name}\s*=\s*\{{([^}}]*)\}}", text, re.M | re.I)
    if not match:
        raise MeasurementError(f"the kit's cap parameters have no {name}")
    parts = re.fullmatch(r"\s*([-+0-9.e]+)\s*\+\s*corner_factor\s*\*\s*([-+0-9.e]+)\s*", match.group(1), re.I)
    if not parts:
        raise MeasurementError(f"{name} = {{{match.group(1)}}} is not of the form a+corner_factor*b")
    return float(parts.group(1)) + corner_factor * float(parts.group(2))


def mim_parameters(header=None, cap=None):
    """Capacitance per area (F/um^2) and edge growth (um) of cap_mim_m3_1, from
    a simulation header's cap parameter file or from a corner's cap setting."""
    corner_factor = 1.0
    if header is not None:
        text = Path(header).read_text() if isinstance(header, Path) or "\n" not in str(header) else header
        found = re.search(r"^\.include\s+(\S*parameters_cap_(\w+)\.spice)", text, re.M | re.I)
        if not found:
            raise MeasurementError("the header includes no parameters_cap_*.spice")
        factor = re.search(r"^\.param\s+corner_factor\s*=\s*([-+0-9.e]+)", text, re.M | re.I)
        if factor:
            corner_factor = float(factor.group(1))
        path = Path(found.group(1))
    else:
        setting = CAP_SETTINGS.get((cap or "typical").lower())
        if setting is None:
            raise MeasurementError(f"cap setting '{cap}' is none of {', '.join(CAP_SETTINGS)}")
        path = kit_root() / f"parameters_cap_{setting}.spice"
    if not path.is_file():
        raise MeasurementError(f"{path}: no such kit file")
    text = path.read_text()
    area = _kit_parameter(text, "sw_cap_mim_ca", corner_factor)
    growth = _kit_parameter(text, "sw_cap_mim_dw", corner_factor) * 1e6
    return area, growth


def mim_capacitance(width, length, area, growth):
    """The kit model's own formula, C = ca (W + dw) (L + dw), W and L in um."""
    return area * (width + growth) * (length + growth)


# ------------------------------------------------------------ netlist reading

def logical_lines(text):
    lines = []
    for raw in text.splitlines():
        line = raw.split("$")[0].rstrip() if " $" in raw or raw.startswith("$") else raw.rstrip()
        stripped = line.strip()
        if not stripped or stripped.startswith("*"):
            continue
        if stripped.startswith("+") and lines:
            lines[-1] += " " + stripped[1:]
        else:
            lines.append(stripped)
    return lines


def subckt_body(text, name):
    """(ports, element lines) of one .subckt, by name, case-insensitive."""
    ports, body, inside = None, [], False
    for line in logical_lines(text):
        words = line.split()
        keyword = words[0].lower()
        if keyword == ".subckt" and len(words) > 1 and words[1].lower() == name.lower():
            if ports is not None:
                raise MeasurementError(f"subckt {name} is defined twice")
            ports = [word.lower() for word in words[2:] if "=" not in word]
            inside = True
        elif inside and keyword == ".ends":
            inside = False
        elif inside:
            if keyword == ".subckt":
                raise MeasurementError(f"subckt {name} holds a nested .subckt")
            body.append(line)
    if ports is None:
        raise MeasurementError(f"no subckt {name} in the netlist")
    return ports, body


def _instance(line):
    """Nodes, model and parameters of an X line."""
    words = re.sub(r"\s*=\s*", "=", line).split()
    positional = [word for word in words[1:] if "=" not in word]
    if not positional:
        raise MeasurementError(f"instance with no model: {line}")
    parameters = {}
    for word in words[1:]:
        if "=" in word:
            key, value = word.split("=", 1)
            parameters[key.lower()] = value
    return [node.lower() for node in positional[:-1]], positional[-1].lower(), parameters


def nets_of(ports, body):
    nets = set(ports)
    for line in body:
        words = re.sub(r"\s*=\s*", "=", line).split()
        nets.update(word.lower() for word in words[1:] if "=" not in word)
    return nets


def mim_devices(text, subckt):
    """(c0, c1, W, L, m) of each cap_mim_m3_1 placed directly in subckt."""
    ports, body = subckt_body(text, subckt)
    devices = []
    for line in body:
        if line[0].lower() != "x":
            continue
        nodes, model, parameters = _instance(line)
        if model != MIM_MODEL:
            continue
        if len(nodes) != 2:
            raise MeasurementError(f"{MIM_MODEL} with {len(nodes)} nodes: {line}")
        width = number(parameters.get("w", "1"))
        length = number(parameters.get("l", "1"))
        copies = number(parameters.get("m", "1"))
        devices.append((nodes[0], nodes[1], width, length, copies))
    return ports, body, devices


def capacitance(text, subckt, net_a, net_b, header=None, cap=None):
    """Total MIM capacitance (F) between two nets of subckt, either orientation.
    Only devices placed directly in the subckt count, as in a flat extraction."""
    ports, body, devices = mim_devices(text, subckt)
    nets = nets_of(ports, body)
    for net in (net_a, net_b):
        if net.lower() not in nets:
            raise MeasurementError(f"subckt {subckt} has no net {net}")
    area, growth = mim_parameters(header, cap)
    pair = {net_a.lower(), net_b.lower()}
    total = sum(copies * mim_capacitance(width, length, area, growth)
                for c0, c1, width, length, copies in devices if {c0, c1} == pair)
    if total == 0:
        raise MeasurementError(f"no {MIM_MODEL} between {net_a} and {net_b} in {subckt}")
    return total


def loop_capacitances(text, header=None, cap=None, pairs=FEEDBACK_PAIRS):
    """{name: farads} of the loop's sampling, integrating and summing caps."""
    return {name: capacitance(text, subckt, net_a, net_b, header, cap)
            for name, (subckt, net_a, net_b) in pairs.items()}
