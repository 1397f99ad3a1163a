import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
import bus_balance  # noqa: E402

NETLIST = """* extracted
.subckt core wbp wbn rop ron rip rin vss
X1 wbp gate a vss sky130_fd_pr__nfet_01v8 w=2 l=0.15
C1 wbp vss 100f
C2 wbn vss 1.0e-13
C3 wbp wbn 10f
C4 rop vss 50f
C5 ron vss
+ 49f
C6 rip vss 20f
C7 rin vss 20.4f
.ends
"""


def test_known_capacitances():
    totals = bus_balance.net_capacitance(NETLIST)
    assert totals["wbp"] == pytest.approx(110e-15)
    assert totals["ron"] == pytest.approx(49e-15)
    figures = bus_balance.balance(totals)
    assert figures["write_mismatch_pct"] == pytest.approx(0.0, abs=1e-9)
    assert figures["read_output_mismatch_pct"] == pytest.approx(100 * 1 / 49.5)
    assert figures["read_input_mismatch_pct"] == pytest.approx(100 * 0.4 / 20.2)
    assert figures["bus_mismatch_pct"] == pytest.approx(100 * 1 / 49.5)


@pytest.mark.parametrize("positive, negative", [("60f", "40f"), ("40f", "60f")])
def test_either_wire_larger_gives_the_same_figure(positive, negative):
    text = NETLIST.replace("C4 rop vss 50f", f"C4 rop vss {positive}").replace("C5 ron vss\n+ 49f", f"C5 ron vss {negative}")
    figures = bus_balance.balance(bus_balance.net_capacitance(text))
    assert figures["read_output_mismatch_pct"] == pytest.approx(40.0)
    assert figures["bus_mismatch_pct"] == pytest.approx(40.0)


def test_a_missing_bus_fails():
    text = NETLIST.replace("C7 rin vss 20.4f\n", "")
    with pytest.raises(ValueError):
        bus_balance.balance(bus_balance.net_capacitance(text))


@pytest.mark.parametrize("bad", ["C8 rin vss twenty", "C8 rin vss 2q", "C8 rin", "C8 rin vss -2f"])
def test_a_garbled_capacitor_fails(bad):
    with pytest.raises(ValueError):
        bus_balance.net_capacitance(NETLIST.replace(".ends", bad + "\n.ends"))


def test_no_netlist_fails(monkeypatch):
    monkeypatch.delenv("SIGNOFF_NETLIST", raising=False)
    with pytest.raises(SystemExit):
        bus_balance.main()
