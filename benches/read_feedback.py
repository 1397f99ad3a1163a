"""Read feedback factor of a read of cell 0, and the capacitance on the read
input node by the part that carries it.

Every element on rip and rin, in the extracted core and in the readout
amplifier, and every element on the plates B of cell 0, is moved onto a net
of its own part, which a 0 V source joins to the node. Two AC runs of the
closed read loop, driven by a current into the outputs and into the inputs,
give each part's differential current as jw (Cq vi + Co (vi - vo)). Cq loads
the input node and Co couples it to the outputs. The feedback factor is vi/vo
of the first run, which equals the sum of Co over the sum of Cq and Co.
"""

import math
import os
import re
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "model"))
import spice  # noqa: E402

FREQUENCY = 1e6
CORE = "bonsam_core"
AMPLIFIER = "bonsam_readamp"
MOSFET = re.compile(r"^sky130_fd_pr__[np]fet_")
CAPACITOR = re.compile(r"^sky130_fd_pr__cap_mim_")

# the read input node, and the plates B of cell 0, which a read joins to it
INPUTS = {"rip": "p", "rin": "n"}
PLATES = {"x0_bp": "p", "x0_bn": "n"}

# parts on the read input, and the parts of cell 0 on its plates B
PARTS = {CORE: ("bus", "switches", "cell"), AMPLIFIER: ("pair", "reset")}
CELL_PARTS = ("capacitor", "sampling", "plate")
DRIVES = ("output", "input")

# the bench's own path to the dc point, which no part holds
LOOP_RESISTOR = 1e9


def statements(lines):
    """Lines with continuations joined."""
    joined = []
    for line in lines:
        if line.startswith("+") and joined:
            joined[-1] += " " + line[1:].strip()
        else:
            joined.append(line)
    return joined


def terminals(subcircuit, fields):
    """Nets of an element in order, and its kind: capacitor, mim, mosfet or other."""
    kind = fields[0][0].lower()
    nets = [field.lower() for field in fields[1:] if "=" not in field]
    if kind == "c":
        if len(fields) < 4:
            raise ValueError(f"{subcircuit}: cannot read capacitor {' '.join(fields)!r}")
        return nets[:2], "capacitor"
    if kind == "x":
        for index, field in enumerate(fields[1:]):
            if MOSFET.match(field.lower()):
                return nets[:index], "mosfet" if index == 4 else "other"
            if CAPACITOR.match(field.lower()):
                return nets[:index], "mim" if index == 2 else "other"
    return nets, "other"


def input_part(subcircuit, name, nets, kind):
    """The part of an element on rip or rin."""
    if kind == "capacitor" and subcircuit == CORE:
        return "bus"
    if kind != "mosfet":
        raise ValueError(f"{subcircuit}: {name} on the read input is neither wiring nor a MOSFET")
    drain, gate, source, body = nets
    if body in INPUTS:
        raise ValueError(f"{subcircuit}: {name} has its body on the read input")
    if subcircuit == AMPLIFIER:
        if gate in INPUTS and drain not in INPUTS and source not in INPUTS:
            return "pair"
        if gate not in INPUTS:
            return "reset"
    elif gate not in INPUTS and (drain in INPUTS) != (source in INPUTS):
        other = source if drain in INPUTS else drain
        return "cell" if other in PLATES else "switches"
    raise ValueError(f"{subcircuit}: {name} joins the read input in no known way")


def plate_part(name, nets, kind):
    """The part of cell 0 of an element on its plates B, or None for its read switch."""
    if kind == "capacitor":
        return "plate"
    if kind == "mim":
        return "capacitor"
    if kind != "mosfet":
        raise ValueError(f"{CORE}: {name} on a plate of cell 0 is no known part")
    drain, gate, source, body = nets
    if gate in PLATES or body in PLATES:
        raise ValueError(f"{CORE}: {name} has its gate or body on a plate of cell 0")
    if drain in INPUTS or source in INPUTS:
        return None
    return "sampling"


def split_parts(text):
    """The netlist with each part's elements on nets of their own, each joined
    to its node by a 0 V source."""
    output, found, subcircuit = [], {CORE: {}, AMPLIFIER: {}, "plates": {}}, None
    for line in statements(text.splitlines()):
        fields = line.split()
        head = fields[0].lower() if fields else ""
        if head == ".subckt":
            subcircuit = fields[1].lower() if len(fields) > 1 else None
        elif head == ".ends" and subcircuit in PARTS:
            for nodes, key in ((INPUTS, subcircuit), (PLATES, "plates" if subcircuit == CORE else None)):
                for part in sorted(found.get(key, {})):
                    for net, side in nodes.items():
                        output.append(f"vsense_{part}_{side} {net} {net}_{part} 0")
            subcircuit = None
        elif subcircuit in PARTS and fields and head[0] not in "*.":
            nets, kind = terminals(subcircuit, fields)
            moved = {}
            for nodes, key in ((INPUTS, subcircuit), (PLATES, "plates")):
                touched = nodes.keys() & set(nets)
                if not touched or (key == "plates" and subcircuit != CORE):
                    continue
                part = (input_part(subcircuit, fields[0], nets, kind) if nodes is INPUTS
                        else plate_part(fields[0], nets, kind))
                if part:
                    found[key].setdefault(part, set()).update(touched)
                    moved.update({net: f"{net}_{part}" for net in nodes})
            if moved:
                line = " ".join(moved.get(field.lower(), field) for field in fields)
        output.append(line)

    # a part must sit on both sides, or its other sense source would float
    for key, parts, nodes in ((CORE, PARTS[CORE], INPUTS), (AMPLIFIER, PARTS[AMPLIFIER], INPUTS),
                              ("plates", CELL_PARTS, PLATES)):
        for part in parts:
            missing = set(nodes) - found[key].get(part, set())
            if missing:
                raise ValueError(f"{key}: no {part} on {', '.join(sorted(missing))}")
    return "\n".join(output) + "\n"


def probe(part, side):
    return f"v.x{'ra' if part in PARTS[AMPLIFIER] else 'core'}.vsense_{part}_{side}#branch"


VOLTAGES = ["v(rip)", "v(rin)", "v(ropx)", "v(ronx)"]
INPUT_PARTS = PARTS[CORE] + PARTS[AMPLIFIER]


def vectors():
    return VOLTAGES + [probe(part, side) for part in INPUT_PARTS + CELL_PARTS for side in "pn"]


def deck(template, header, cells):
    names = " ".join(vectors())
    replace = {"*@saves": f"save {' '.join(vectors()[len(VOLTAGES):])}"}
    replace.update({f"*@write {drive}.txt": f"wrdata {drive}.txt {names}" for drive in DRIVES})
    return spice.deck(template, (header, cells), replace)


def differential(table, index):
    """Differential input and output voltage and part currents at one point."""
    point = {name: table[name][index] for name in vectors()}
    result = {"vi": point["v(rip)"] - point["v(rin)"], "vo": point["v(ropx)"] - point["v(ronx)"]}
    for part in INPUT_PARTS + CELL_PARTS:
        result[part] = point[probe(part, "p")] - point[probe(part, "n")]
    return result


def solve(runs, frequency):
    """Cq and Co of each part, in F a side, from the two driven runs."""
    omega = 2 * math.pi * frequency
    first, second = (runs[drive] for drive in DRIVES)
    if abs(first["vi"]) == 0 or abs(second["vi"]) == 0:
        raise ValueError("the read input does not move")
    ratio = [run["vo"] / run["vi"] for run in (first, second)]
    if abs(ratio[0] - ratio[1]) < 1e-3 * max(abs(ratio[0]), abs(ratio[1])):
        raise ValueError("the two runs drive the node alike, so the parts cannot be told apart")
    capacitances = {}
    for part in INPUT_PARTS + CELL_PARTS:
        admittance = [run[part] / (1j * omega * run["vi"]) for run in (first, second)]
        coupled = (admittance[0] - admittance[1]) / (ratio[1] - ratio[0])
        loaded = admittance[0] - coupled * (1 - ratio[0])
        capacitances[part] = (loaded, coupled)
    return capacitances


def figures(runs, frequency):
    capacitances = solve(runs, frequency)
    loaded = sum(capacitances[part][0] for part in INPUT_PARTS)
    coupled = sum(capacitances[part][1] for part in INPUT_PARTS)
    factor = runs["output"]["vi"] / runs["output"]["vo"]

    # every part must be capacitive, and the parts on the input must carry
    # the injected current, or an element on the node was missed. The read
    # switches of cell 0 put up to 2.6 % of its capacitance in quadrature at
    # ss_cold, so a part may carry 5 % of the node's capacitance so.
    for part, values in capacitances.items():
        for value in values:
            if abs(value.imag) > 0.05 * abs(loaded + coupled):
                raise ValueError(f"{part}: {value} is not a capacitance")
    injected = runs["input"]
    through_loop = (injected["vi"] - injected["vo"]) / LOOP_RESISTOR
    carried = sum(injected[part] for part in INPUT_PARTS) + through_loop
    if abs(carried - 1) > 1e-3:
        raise ValueError(f"the parts carry {abs(carried):.4f} of the injected current")
    if abs(factor.imag) > 0.03 * abs(factor):
        raise ValueError(f"feedback factor {factor} is not real")
    if not 0 < factor.real < 1:
        raise ValueError(f"feedback factor {factor.real:.4f} lies outside 0 to 1")
    from_parts = coupled.real / (coupled.real + loaded.real)
    if abs(from_parts - factor.real) > 5e-4:
        raise ValueError(f"the parts give a feedback factor of {from_parts:.4f} against {factor.real:.4f}")

    # the read switch of cell 0 is what its plates do not carry
    selected = tuple(capacitances["cell"][kind] - sum(capacitances[part][kind] for part in CELL_PARTS)
                     for kind in (0, 1))
    result = {"feedback_factor": factor.real,
              "factor_from_parts": from_parts,
              "feedback_ff": coupled.real * 1e15, "parasitic_ff": loaded.real * 1e15}
    for part, (load, couple) in [*capacitances.items(), ("selected_switch", selected)]:
        result[f"{part}_ff"] = load.real * 1e15
        result[f"{part}_coupled_ff"] = couple.real * 1e15
    return result


def read_runs(folder):
    runs, frequency = {}, None
    for drive in DRIVES:
        table = spice.read_vectors(folder / f"{drive}.txt", vectors(), complex_data=True, least_rows=1)
        index = int(np.argmin(abs(table["scale"] - FREQUENCY)))
        if not math.isclose(table["scale"][index], FREQUENCY, rel_tol=1e-6):
            raise ValueError(f"{drive}.txt: no point at {FREQUENCY:g} Hz")
        frequency = table["scale"][index]
        runs[drive] = differential(table, index)
    return runs, frequency


def main():
    try:
        header, netlist = os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"]
        folder = Path(os.environ["SIGNOFF_DIR"])
    except KeyError as missing:
        sys.exit(f"{missing} is not set")
    text = split_parts(Path(netlist).read_text())
    cells = folder / "read_feedback_cells.spice"
    cells.write_text(text)
    path = folder / "read_feedback.sp"
    path.write_text(deck(ROOT / "benches/read_feedback.sp", Path(header).resolve(), cells.resolve()))
    spice.simulate(path)
    runs, frequency = read_runs(folder)
    for name, value in figures(runs, frequency).items():
        if not math.isfinite(value):
            sys.exit(f"{name} is not a number")
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    main()
