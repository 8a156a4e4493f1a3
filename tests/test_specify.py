from pathlib import Path

import pytest

from mesoring.cells import catalogue
from mesoring.liberty import LibertyError, read
from mesoring.views.verilog import specify_delays, verilog

CASES = Path(__file__).resolve().parent / "cases" / "liberty"


@pytest.fixture(scope="module")
def cells():
    return read(CASES / "arcs.lib")["cells"]


@pytest.mark.parametrize("slew_point,load_point,rise,fall", [(1, 1, 0.0448, 0.0391), (0, 1, 0.0214, 0.0182),
                                                             (1, 0, 0.0302, 0.0261), (0, 0, 0.0121, 0.0103)])
def test_inverter_point(cells, slew_point, load_point, rise, fall):
    delays = specify_delays(cells["inv_x1"], slew_point, load_point)
    assert delays == {"Y": ("A", rise, fall, "negative_unate")}


@pytest.mark.parametrize("name", ["sel_slow_first", "sel_slow_last"])
def test_slowest_side_state(cells, name):
    assert specify_delays(cells[name]) == {"X": ("S", 0.08, 0.07, "non_unate")}


def test_point_outside_the_table(cells):
    with pytest.raises(LibertyError, match="outside a 2 x 2 table"):
        specify_delays(cells["inv_x1"], slew_point=2)


def test_verilog_specify_path(cells):
    text = verilog(catalogue()["inv_x1"](), specify_delays(cells["inv_x1"]))
    assert text.startswith("`timescale 1ns/1ps\n")
    assert "  specify\n    (A => Y) = (0.045, 0.039);\n  endspecify\nendmodule\n" in text


def test_no_arcs_no_specify(cells):
    delays = specify_delays(cells["tiehi"])
    assert delays == {}
    text = verilog(catalogue()["tiehi"](), delays)
    assert "specify" not in text
    assert text == verilog(catalogue()["tiehi"]())
