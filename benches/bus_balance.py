"""Extracted wiring capacitance of the P and N wire of each bus of the core.

The netlist is the one that signoff simulates ($SIGNOFF_NETLIST). Every
capacitor element counts in full for each of its two nets, so coupling
between the P and N wire of a pair adds equally to both.
"""

import os
import re
import sys
from pathlib import Path

PAIRS = {"write": ("wbp", "wbn"), "read_output": ("rop", "ron"), "read_input": ("rip", "rin")}

SCALE = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "a": 1e-18}
NUMBER = re.compile(r"^([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)([a-zA-Z]*)$")


def value(text):
    match = NUMBER.match(text)
    if not match:
        raise ValueError(f"cannot read capacitance {text!r}")
    number, unit = float(match.group(1)), match.group(2).lower()
    if unit and unit[0] not in SCALE:
        raise ValueError(f"unknown unit in {text!r}")
    return number * (SCALE[unit[0]] if unit else 1.0)


def statements(text):
    """Netlist lines with continuations joined and comments dropped."""
    joined = []
    for line in text.splitlines():
        stripped = line.strip()
        if not stripped or stripped.startswith("*"):
            continue
        if stripped.startswith("+") and joined:
            joined[-1] += " " + stripped[1:]
        else:
            joined.append(stripped)
    return joined


def net_capacitance(text):
    """Total capacitance of plain C elements on each net, in F."""
    totals = {}
    for line in statements(text):
        fields = line.split()
        if not fields[0][0] in "cC":
            continue
        if len(fields) < 4:
            raise ValueError(f"cannot read capacitor {line!r}")
        farads = value(fields[3])
        if farads < 0:
            raise ValueError(f"negative capacitance in {line!r}")
        for net in fields[1:3]:
            totals[net.lower()] = totals.get(net.lower(), 0.0) + farads
    return totals


def balance(totals):
    """Capacitance of each wire in fF and the P to N difference in percent of their mean."""
    figures = {}
    for name, (positive, negative) in PAIRS.items():
        missing = [net for net in (positive, negative) if totals.get(net, 0.0) <= 0]
        if missing:
            raise ValueError(f"no extracted capacitance on {missing}")
        p, n = totals[positive], totals[negative]
        figures[f"{name}_p_ff"] = p * 1e15
        figures[f"{name}_n_ff"] = n * 1e15
        figures[f"{name}_mismatch_pct"] = 100 * abs(p - n) / ((p + n) / 2)
    figures["bus_mismatch_pct"] = max(figures[f"{name}_mismatch_pct"] for name in PAIRS)
    return figures


def main():
    netlist = os.environ.get("SIGNOFF_NETLIST")
    if not netlist:
        sys.exit("SIGNOFF_NETLIST is not set")
    for name, number in balance(net_capacitance(Path(netlist).read_text())).items():
        print(f"{name} = {number:.6g}")


if __name__ == "__main__":
    main()
