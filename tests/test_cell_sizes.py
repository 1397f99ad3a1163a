import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
import cell_sizes  # noqa: E402

DEVICE = ("{name} {nodes} sky130_fd_pr__{model} L={length} W={width} nf=1 ad='int((nf+1)/2) * W/nf * 0.29'\n"
          "+ pd='2*int((nf+1)/2) * (W/nf + 0.29)' sa=0 sb=0 sd=0 mult=1 m=1")
PRODUCT = {"XMWN1": 20, "XMWN2": 20, "XMWP1": 20, "XMWP2": 20, "XMS1": 10, "XMS2": 10, "XMD1": 5, "XMD2": 5,
           "XMW1N": 1, "XMW1P": 2, "XMW2N": 2, "XMW2P": 4, "XMS1N": 1, "XMS1P": 2, "XMS2N": 2, "XMS2P": 4,
           "XMS3N": 1, "XMS3P": 2, "XMAN1": 4}


def cell_netlist(skip=()):
    lines = [".subckt bonsam_cell vdd vss wbp wbn rop ron rip rin vcm wr smp rd"]
    for name, width in PRODUCT.items():
        if name not in skip:
            model = "pfet_01v8_lvt" if name.startswith("XMWP") else "nfet_01v8_lvt"
            lines.append(DEVICE.format(name=name, nodes="a b c d", model=model, length=0.15, width=width))
    lines.append(".ends")
    return "\n".join(lines) + "\n"


def widths(netlist):
    found = {}
    for line in netlist.splitlines():
        if line.startswith("X"):
            found[line.split()[0]] = float(line.split(" W=")[1].split()[0])
    return found


def test_sized_cell_sets_switches_and_scales_drivers():
    sized = widths(cell_sizes.sized_cell(cell_netlist(), cell_sizes.Sizing(30, 15, 40, 100)))
    assert (sized["XMS1"], sized["XMS2"], sized["XMD1"]) == (30, 30, 15)
    assert (sized["XMWN2"], sized["XMWP2"]) == (40, 100)
    assert sized["XMS2N"] == pytest.approx(6.0)
    assert sized["XMS3P"] == pytest.approx(6.0)
    assert sized["XMW2P"] == pytest.approx(8.0)
    assert sized["XMW1P"] == pytest.approx(10.0)
    assert sized["XMAN1"] == 4


def test_a_cell_without_dummy_drops_its_lines():
    sized = cell_sizes.sized_cell(cell_netlist(), cell_sizes.Sizing(30, 0, 40, 100))
    assert "XMD1" not in sized and "XMD2" not in sized
    assert sized.count("\n+ ") == len(PRODUCT) - 2
    assert ".param dummy_width=0" in sized


def test_a_cell_that_lacks_a_switch_fails():
    with pytest.raises(ValueError):
        cell_sizes.sized_cell(cell_netlist(skip=("XMS2",)), cell_sizes.Sizing(10, 5, 20, 20))


def resistance_table(write):
    return {"v-sweep": cell_sizes.LEVELS.copy(), "write_ohm": np.asarray(write, dtype=float),
            "sample_ohm": np.full(cell_sizes.LEVELS.size, 480.0)}


@pytest.mark.parametrize("worst_index", [2, 16])
def test_resistance_picks_the_worst_level_in_both_orders(worst_index):
    write = np.full(cell_sizes.LEVELS.size, 200.0)
    write[worst_index] = 520.0
    write[18 - worst_index] = 400.0
    figures = cell_sizes.resistance(resistance_table(write))
    assert figures["write_worst_ohm"] == 520.0
    assert figures["write_worst_level"] == pytest.approx(cell_sizes.LEVELS[worst_index])
    assert figures["write_vcm_ohm"] == 200.0
    assert figures["sample_ohm"] == 480.0


def test_resistance_of_another_sweep_fails():
    table = resistance_table(np.full(cell_sizes.LEVELS.size, 200.0))
    table["v-sweep"] = table["v-sweep"] + 0.1
    with pytest.raises(ValueError):
        cell_sizes.resistance(table)


def plate_table(charges, gain=1.05, settle=0.0):
    """Waveforms of cells whose B plates hold charge/Cs of charges[cell] = (p, n) in V.

    settle (V) is still to come on the p side at the earlier of the two end samples.
    """
    times = np.array([0.0, cell_sizes.BEFORE, cell_sizes.OPEN, cell_sizes.SETTLED, cell_sizes.END])
    table = {"time": times}
    for index, pair in enumerate(charges):
        for side, charge in zip("pn", pair):
            a_open = 0.7 + 0.01 * index
            b_end = 0.9 + charge / gain
            b_open = b_end - (0.9 - a_open) / gain
            table[f"xs{index}.a{side}"] = np.array([0.9, 0.9, a_open, 0.9, 0.9])
            drift = settle if side == "p" else 0.0
            table[f"xs{index}.b{side}"] = np.array([0.9, 0.9, b_open, b_end + drift, b_end])
    return table


def test_held_errors_known_answer():
    charges = [(100e-6, -50e-6), (-20e-6, 30e-6)]
    errors, common, gain = cell_sizes.held_errors(plate_table(charges), ["xs0", "xs1"])
    assert gain == pytest.approx(1.05, rel=1e-9)
    assert errors == pytest.approx([-150e-6, 50e-6], abs=1e-12)
    assert common == pytest.approx([25e-6, 5e-6], abs=1e-12)


def test_held_errors_of_swapped_sides_change_sign():
    errors, *_ = cell_sizes.held_errors(plate_table([(-50e-6, 100e-6)]), ["xs0"])
    assert errors == pytest.approx([150e-6], abs=1e-12)


def test_held_errors_of_swapped_plates_fail():
    table = plate_table([(100e-6, -50e-6)])
    table["xs0.ap"], table["xs0.bp"] = table["xs0.bp"], table["xs0.ap"]
    table["xs0.an"], table["xs0.bn"] = table["xs0.bn"], table["xs0.an"]
    with pytest.raises(ValueError):
        cell_sizes.held_errors(table, ["xs0"])


def test_an_unsettled_cell_fails():
    with pytest.raises(ValueError):
        cell_sizes.held_errors(plate_table([(100e-6, -50e-6)], settle=5e-6), ["xs0"])


def test_a_missing_plate_fails():
    table = plate_table([(100e-6, -50e-6)])
    del table["xs0.bn"]
    with pytest.raises(ValueError):
        cell_sizes.held_errors(table, ["xs0"])


def test_spread_known_answer():
    mean, rms = cell_sizes.spread([1.0, 3.0, 5.0, 7.0])
    assert mean == 4.0
    assert rms == pytest.approx(np.sqrt(20 / 3))


def test_spread_of_one_value_fails():
    with pytest.raises(ValueError):
        cell_sizes.spread([1.0])


def test_sensitivities_known_answer():
    generator = np.random.default_rng(3)
    switch, dummy = generator.normal(size=(2, 64))
    errors = 2e-6 - 6e-3 * switch + 7e-3 * dummy
    slopes, rest = cell_sizes.sensitivities(errors, {"switch": switch, "dummy": dummy})
    assert slopes["switch"] == pytest.approx(-6e-3)
    assert slopes["dummy"] == pytest.approx(7e-3)
    assert rest == pytest.approx(0.0, abs=1e-12)


def test_read_table_of_a_garbled_file_fails(tmp_path):
    path = tmp_path / "cells.txt"
    path.write_text("time xs0.ap\n0 0.9\n1e-9 0.9 0.8\n2e-9 0.9\n")
    with pytest.raises(ValueError):
        cell_sizes.read_table(path)
    path.write_text("time xs0.ap\n0 0.9\n1e-9 nan\n2e-9 0.9\n")
    with pytest.raises(ValueError):
        cell_sizes.read_table(path)


def test_read_table_known_answer(tmp_path):
    path = tmp_path / "cells.txt"
    path.write_text(" time  xs0.ap \n 0 0.9\n 1e-9 0.8\n 2e-9 0.7\n")
    table = cell_sizes.read_table(path)
    assert list(table["xs0.ap"]) == [0.9, 0.8, 0.7]


def fake_kit(root, process):
    kit = root / "sky130A/libs.tech/combined"
    for folder in ("continuous", "corners", f"corners/{process}", "rescap"):
        (kit / folder).mkdir(parents=True, exist_ok=True)
    names = [f"continuous/parameters_fet_{process}.spice", "continuous/parameters_res_high.spice",
             "continuous/parameters_cap_high.spice", "continuous/models_global.spice",
             "continuous/models_fet.spice", "continuous/models_bjt.spice", "continuous/models_diodes.spice",
             "continuous/models_resistors.spice", "continuous/models_capacitors.spice",
             f"corners/{process}.spice", f"corners/{process}/specialized_cells.spice",
             "rescap/res_high__cap_high.spice", "rescap/res_high__cap_high__lin.spice"]
    for name in names:
        (kit / name).write_text("* empty\n")
    return kit


def test_corner_header_of_a_cold_slow_corner(tmp_path, monkeypatch):
    kit = fake_kit(tmp_path, "ss")
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    corner = {"name": "ss_cold", "process": "ss", "vdd": 1.7, "temp": -20, "res": "high", "cap": "high"}
    header = cell_sizes.corner_header(corner, mismatch=True, seed=5)
    assert ".param MC_MM_SWITCH=1" in header
    assert f".include {kit}/rescap/res_high__cap_high.spice" in header
    assert ".option seed=5" in header and ".temp -20" in header and ".param vdd=1.7" in header
    assert ".param MC_MM_SWITCH=0" in cell_sizes.corner_header(corner, mismatch=False)


def test_corner_header_of_a_kit_that_lacks_the_process_fails(tmp_path, monkeypatch):
    fake_kit(tmp_path, "ss")
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    corner = {"name": "nokit", "process": "nokit", "vdd": 1.8, "temp": 27}
    with pytest.raises(FileNotFoundError):
        cell_sizes.corner_header(corner, mismatch=False)


def test_kit_mismatch_reads_one_coefficient(tmp_path):
    path = tmp_path / "models_global.spice"
    path.write_text("+ sw_mm_vth0_sky130_fd_pr__nfet_01v8_lvt = 5.456e-03 ;  Nmos LowVt VT\n"
                    "+ sw_mm_vth0_sky130_fd_pr__nfet_01v8 = 6.0e-03\n")
    assert cell_sizes.kit_mismatch(path) == pytest.approx(5.456e-3)
    path.write_text("+ sw_mm_vth0_sky130_fd_pr__nfet_01v8 = 6.0e-03\n")
    with pytest.raises(ValueError):
        cell_sizes.kit_mismatch(path)
