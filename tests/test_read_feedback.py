import math
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
import read_feedback as bench  # noqa: E402

NETLIST = """* extracted
.subckt bonsam_core vdd vss rop ron rip rin vcm rd0 rd1
X1 x0_bp rd0 rip vcm sky130_fd_pr__nfet_01v8_lvt ad=0.58 pd=4.58 as=0.58 ps=4.58 w=2 l=0.15
X2 rin rd0 x0_bn vcm sky130_fd_pr__nfet_01v8_lvt ad=0.58 pd=4.58 as=0.58 ps=4.58 w=2 l=0.15
X3 x1_bp rd1 rip vcm sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15
X4 rin rd1
+ x1_bn vcm sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15
X5 x0_bp x0_ap sky130_fd_pr__cap_mim_m3_1 l=11.02 w=11.02
X6 x0_bn x0_an sky130_fd_pr__cap_mim_m3_1 l=11.02 w=11.02
X7 vcm smp x0_bp vcm sky130_fd_pr__nfet_01v8_lvt w=10 l=0.15
X8 vcm smp x0_bn vcm sky130_fd_pr__nfet_01v8_lvt w=10 l=0.15
X9 x0_ap rd0 rop vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15
C1 rip vss 30f
C2 rip rin 15f
C3 x0_bp vss 8f
C4 x0_bn x0_bp 9f
C5 rip x0_bp 0.5f
.ends

.subckt bonsam_readamp vdd vss rip rin rop ron vcm ibr rrst itp itn
XM1 itp rip tail tail sky130_fd_pr__nfet_01v8_lvt l=0.3 w=8 nf=1 ad='W*0.29' mult=1 m=1
XM2 itn rin tail tail sky130_fd_pr__nfet_01v8_lvt l=0.3 w=8 nf=1 mult=1 m=1
XMRI1 rip rsd vcm vcm sky130_fd_pr__nfet_01v8_lvt l=0.15 w=1
XMRI2 rin rsd vcm vcm sky130_fd_pr__nfet_01v8_lvt l=0.15 w=1
XRS1 cms rop vss sky130_fd_pr__res_high_po w=0.35 l=270
.ends bonsam_readamp
"""


def elements(text, subcircuit):
    lines, inside = [], False
    for line in text.splitlines():
        if line.startswith(".subckt"):
            inside = line.split()[1] == subcircuit
        elif inside and line.startswith(".ends"):
            return lines
        elif inside:
            lines.append(line)
    raise AssertionError(f"no {subcircuit}")


# moving the parts onto their own nets

def test_each_part_gets_its_own_net_and_source():
    core = elements(bench.split_parts(NETLIST), "bonsam_core")
    assert "X1 x0_bp rd0 rip_cell vcm sky130_fd_pr__nfet_01v8_lvt ad=0.58 pd=4.58 as=0.58 ps=4.58 w=2 l=0.15" in core
    assert "X4 rin_switches rd1 x1_bn vcm sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15" in core
    assert "X5 x0_bp_capacitor x0_ap sky130_fd_pr__cap_mim_m3_1 l=11.02 w=11.02" in core
    assert "X8 vcm smp x0_bn_sampling vcm sky130_fd_pr__nfet_01v8_lvt w=10 l=0.15" in core
    assert "X9 x0_ap rd0 rop vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15" in core
    assert "C2 rip_bus rin_bus 15f" in core
    assert "C4 x0_bn_plate x0_bp_plate 9f" in core
    assert "C5 rip_bus x0_bp_plate 0.5f" in core
    for part in ("bus", "switches", "cell"):
        assert f"vsense_{part}_p rip rip_{part} 0" in core
        assert f"vsense_{part}_n rin rin_{part} 0" in core
    for part in ("capacitor", "sampling", "plate"):
        assert f"vsense_{part}_p x0_bp x0_bp_{part} 0" in core
    amplifier = elements(bench.split_parts(NETLIST), "bonsam_readamp")
    assert amplifier[0].startswith("XM1 itp rip_pair tail tail ")
    assert amplifier[3].startswith("XMRI2 rin_reset rsd vcm vcm ")
    assert "vsense_reset_n rin rin_reset 0" in amplifier


@pytest.mark.parametrize("old, new", [
    ("C1 rip vss 30f", "R1 rip vss 1k"),
    ("X3 x1_bp rd1 rip vcm", "X3 x1_bp rip rd1 vcm"),
    ("X3 x1_bp rd1 rip vcm", "X3 x1_bp rd1 rip rip"),
    ("X7 vcm smp x0_bp vcm", "X7 vcm x0_bp smp vcm"),
    ("XMRI1 rip rsd vcm vcm", "XMRI1 rip rip vcm vcm"),
    ("XRS1 cms rop vss", "XRS1 cms rip vss"),
    ("X1 x0_bp rd0 rip vcm sky130_fd_pr__nfet_01v8_lvt ad=0.58 pd=4.58 as=0.58 ps=4.58 w=2 l=0.15",
     "X1 vdd vss wbp wbn rop ron rip rin vcm wr0 smp0 rd0 bonsam_cell"),
    ("C2 rip rin 15f", "C2 rip rin"),
])
def test_an_element_of_no_known_part_fails(old, new):
    assert old in NETLIST
    with pytest.raises(ValueError):
        bench.split_parts(NETLIST.replace(old, new))


@pytest.mark.parametrize("dropped", ["XM1 ", "X7 ", "C1 ", "X5 "])
def test_a_missing_part_fails(dropped):
    text = "\n".join(line for line in NETLIST.splitlines() if not line.startswith(dropped))
    if dropped == "C1 ":
        text = text.replace("C2 rip rin 15f\n", "").replace("C5 rip x0_bp 0.5f\n", "")
    with pytest.raises(ValueError):
        bench.split_parts(text)


def test_the_deck_leaves_no_placeholder(tmp_path):
    text = bench.deck(ROOT / "benches/read_feedback.sp", tmp_path / "header.spice", tmp_path / "cells.spice")
    assert text.startswith("read_feedback ")
    assert "*@" not in text
    assert f"wrdata output.txt {' '.join(bench.vectors())}" in text
    template = tmp_path / "broken.sp"
    template.write_text((ROOT / "benches/read_feedback.sp").read_text().replace("*@write input.txt", "*@write inputs.txt"))
    with pytest.raises(ValueError):
        bench.deck(template, tmp_path / "header.spice", tmp_path / "cells.spice")


# the two driven runs, from a network of known parts

FREQUENCY = bench.FREQUENCY
LOADED = {"bus": 76e-15, "switches": 24e-15, "pair": 17e-15, "reset": 0.8e-15,
          "capacitor": 0.0, "sampling": 28e-15, "plate": 35e-15}
COUPLED = {"bus": 0.1e-15, "switches": 0.0, "pair": 0.07e-15, "reset": 0.0,
           "capacitor": 499e-15, "sampling": 0.0, "plate": 23e-15}
SELECTED = (5e-15, 0.0)


def network(loaded, coupled, gain=100.0):
    """Differential runs of a read with the given parts: per side, in F."""
    loaded, coupled = dict(loaded), dict(coupled)
    loaded["cell"] = sum(loaded[part] for part in bench.CELL_PARTS) + SELECTED[0]
    coupled["cell"] = sum(coupled[part] for part in bench.CELL_PARTS) + SELECTED[1]
    omega = 2 * math.pi * FREQUENCY
    conductance = 1 / bench.LOOP_RESISTOR
    total_loaded = sum(loaded[part] for part in bench.INPUT_PARTS)
    total_coupled = sum(coupled[part] for part in bench.INPUT_PARTS)
    runs = {}

    # output driven: the input follows through the capacitors
    vo = 2e-3 + 1e-4j
    vi = vo * (1j * omega * total_coupled + conductance) / (1j * omega * (total_loaded + total_coupled) + conductance)
    runs["output"] = (vi, vo)

    # input driven by 1 A differential, the amplifier inverting by its gain
    vi = 1 / (1j * omega * (total_loaded + total_coupled * (1 + gain)) + conductance * (1 + gain))
    runs["input"] = (vi, -gain * vi)

    result = {}
    for drive, (vi, vo) in runs.items():
        result[drive] = {"vi": vi, "vo": vo}
        for part in bench.INPUT_PARTS + bench.CELL_PARTS:
            result[drive][part] = 1j * omega * (loaded[part] * vi + coupled[part] * (vi - vo))
    return result


def write_runs(folder, runs, swap_sides=False):
    """The runs as the deck's wrdata files, each side carrying half."""
    for drive, run in runs.items():
        columns = {"v(rip)": run["vi"] / 2, "v(rin)": -run["vi"] / 2,
                   "v(ropx)": run["vo"] / 2, "v(ronx)": -run["vo"] / 2}
        for part in bench.INPUT_PARTS + bench.CELL_PARTS:
            sign = -1 if swap_sides else 1
            columns[bench.probe(part, "p")] = sign * run[part] / 2
            columns[bench.probe(part, "n")] = -sign * run[part] / 2
        names = bench.vectors()
        header = " ".join(["frequency"] + [name for name in names for _ in range(2)])
        rows = []
        for frequency in (FREQUENCY, 10 * FREQUENCY):
            values = [frequency] + [number for name in names
                                    for number in (columns[name].real, columns[name].imag)]
            rows.append(" ".join(f"{value:.12e}" for value in values))
        (folder / f"{drive}.txt").write_text(header + "\n" + "\n".join(rows) + "\n")


def test_known_parts_come_back(tmp_path):
    write_runs(tmp_path, network(LOADED, COUPLED))
    figures = bench.figures(*bench.read_runs(tmp_path))
    for part in LOADED:
        assert figures[f"{part}_ff"] == pytest.approx(LOADED[part] * 1e15, abs=1e-6)
        assert figures[f"{part}_coupled_ff"] == pytest.approx(COUPLED[part] * 1e15, abs=1e-6)
    assert figures["selected_switch_ff"] == pytest.approx(5.0, abs=1e-6)
    loaded = sum(LOADED[part] for part in ("bus", "switches", "pair", "reset", "sampling", "plate")) + SELECTED[0]
    coupled = sum(COUPLED.values())
    assert figures["parasitic_ff"] == pytest.approx(loaded * 1e15, rel=1e-9)
    assert figures["feedback_ff"] == pytest.approx(coupled * 1e15, rel=1e-9)
    assert figures["feedback_factor"] == pytest.approx(coupled / (coupled + loaded), rel=1e-4)
    assert figures["factor_from_parts"] == pytest.approx(coupled / (coupled + loaded), rel=1e-12)


def test_unequal_parts_keep_their_names_both_ways(tmp_path):
    for first, second in ((30e-15, 3e-15), (3e-15, 30e-15)):
        loaded = {**LOADED, "pair": first, "reset": second}
        write_runs(tmp_path, network(loaded, COUPLED))
        figures = bench.figures(*bench.read_runs(tmp_path))
        assert figures["pair_ff"] == pytest.approx(first * 1e15, abs=1e-6)
        assert figures["reset_ff"] == pytest.approx(second * 1e15, abs=1e-6)


def test_swapped_sides_fail(tmp_path):
    write_runs(tmp_path, network(LOADED, COUPLED), swap_sides=True)
    with pytest.raises(ValueError):
        bench.figures(*bench.read_runs(tmp_path))


def test_swapped_drives_fail(tmp_path):
    runs = network(LOADED, COUPLED)
    write_runs(tmp_path, {"output": runs["input"], "input": runs["output"]})
    with pytest.raises(ValueError):
        bench.figures(*bench.read_runs(tmp_path))


def test_a_part_that_carries_nothing_fails(tmp_path):
    runs = network(LOADED, COUPLED)
    for run in runs.values():
        run["switches"] = 0j
    write_runs(tmp_path, runs)
    with pytest.raises(ValueError):
        bench.figures(*bench.read_runs(tmp_path))


def test_a_resistive_part_fails(tmp_path):
    # 0.5 uS beside the reset switch, 80 fF in quadrature at 1 MHz
    omega = 2 * math.pi * FREQUENCY
    write_runs(tmp_path, network({**LOADED, "reset": 0.8e-15 - 1j * 0.5e-6 / omega}, COUPLED))
    with pytest.raises(ValueError):
        bench.figures(*bench.read_runs(tmp_path))


def test_runs_that_drive_alike_fail(tmp_path):
    runs = network(LOADED, COUPLED)
    write_runs(tmp_path, {"output": runs["output"], "input": runs["output"]})
    with pytest.raises(ValueError):
        bench.figures(*bench.read_runs(tmp_path))


def test_a_missing_or_garbled_file_fails(tmp_path):
    with pytest.raises(OSError):
        bench.read_runs(tmp_path)
    write_runs(tmp_path, network(LOADED, COUPLED))
    path = tmp_path / "input.txt"
    lines = path.read_text().splitlines()
    path.write_text("\n".join([lines[0], lines[1].replace("e", "x", 3)]) + "\n")
    with pytest.raises(ValueError):
        bench.read_runs(tmp_path)
    path.write_text(lines[0] + "\n")
    with pytest.raises(ValueError):
        bench.read_runs(tmp_path)


def test_no_point_at_the_frequency_fails(tmp_path):
    write_runs(tmp_path, network(LOADED, COUPLED))
    for drive in bench.DRIVES:
        path = tmp_path / f"{drive}.txt"
        path.write_text(path.read_text().replace(f"{FREQUENCY:.12e}", f"{2 * FREQUENCY:.12e}"))
    with pytest.raises(ValueError):
        bench.read_runs(tmp_path)


def test_no_environment_fails(monkeypatch):
    for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR"):
        monkeypatch.delenv(name, raising=False)
    with pytest.raises(SystemExit):
        bench.main()
