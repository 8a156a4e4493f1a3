import re
from pathlib import Path

import pytest

from drawing import garbage
from mesoring import kit
from mesoring import liberty
from mesoring.liberty import LibertyError, lookup, read

CASES = Path(__file__).resolve().parent / "cases" / "liberty"


@pytest.fixture(scope="module")
def typical():
    return read(kit.stdcell_dir() / "lib" / "sg13g2_stdcell_typ_1p20V_25C.lib")


def test_library_corner(typical):
    assert typical["name"] == "sg13g2_stdcell_typ_1p20V_25C"
    assert (typical["voltage"], typical["temperature"]) == (1.2, 25.0)
    assert typical["time_unit"] == "1ns" and typical["capacitance_unit"] == "1pf"
    assert len(typical["cells"]) == 84


def test_kit_inverter(typical):
    cell = typical["cells"]["sg13g2_inv_1"]
    assert (cell["name"], cell["area"]) == ("sg13g2_inv_1", 5.4432)
    assert cell["leakage"] == 63.0032
    assert cell["leakage_states"] == [{"when": "A&!Y", "value": 82.469}, {"when": "!A&Y", "value": 43.5374}]
    assert cell["inputs"]["A"] == {"capacitance": 0.00286745, "rise_capacitance": 0.0029192,
                                   "fall_capacitance": 0.00281571, "max_transition": 2.5074}
    assert cell["outputs"] == {"Y": {"function": "!(A)", "max_capacitance": 0.3}}

    arc, = cell["arcs"]
    assert (arc["related_pin"], arc["pin"], arc["timing_sense"], arc["when"]) == ("A", "Y", "negative_unate", None)
    tables = arc["tables"]
    assert sorted(tables) == ["cell_fall", "cell_rise", "fall_transition", "rise_transition"]
    assert tables["cell_rise"]["index_1"] == [0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074]
    assert tables["cell_rise"]["index_2"] == [0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3]
    assert lookup(tables["cell_rise"], 0, 0) == 0.0205647
    assert lookup(tables["cell_rise"], 6, 6) == 2.05537
    assert lookup(tables["fall_transition"], 1, 2) == 0.130571

    power, = cell["power"]
    assert power["related_pin"] == "A"
    assert lookup(power["rise_power"], 0, 0) == 0.00151837
    assert lookup(power["fall_power"], 6, 6) == 0.00298854


def test_kit_side_states(typical):
    arcs = [arc for arc in typical["cells"]["sg13g2_mux2_1"]["arcs"] if arc["related_pin"] == "S"]
    assert [arc["when"] for arc in arcs] == ["(!A0 * A1)", None, "(A0 * !A1)"]


def test_missing_file(tmp_path):
    path = tmp_path / "missing.lib"
    with pytest.raises(LibertyError, match=f"^liberty: {re.escape(str(path))}: no such file"):
        read(path)


@pytest.mark.parametrize("source", ["garbled.lib", "binary"])
def test_garbled_file(source, tmp_path):
    path = CASES / source
    if source == "binary":
        path = tmp_path / "binary.lib"
        path.write_bytes(garbage())
    with pytest.raises(LibertyError, match=f"^liberty: {re.escape(str(path))}: not Liberty at line"):
        read(path)


@pytest.mark.parametrize("name,says", [("rows_short", "1 rows of values where its indices give 2"),
                                        ("row_long", "3 values in row 1 where its indices give 2")])
def test_table_size_against_its_indices(name, says):
    path = CASES / f"{name}.lib"
    with pytest.raises(LibertyError, match=f"^liberty: {re.escape(str(path))}: cell inv_x1 pin Y .* {says}"):
        read(path)


def test_indices_from_the_template():
    arc = read(CASES / "arcs.lib")["cells"]["sel_slow_first"]["arcs"][0]
    assert arc["tables"]["cell_rise"]["index_1"] == [0.01, 0.04]
    assert arc["tables"]["cell_rise"]["index_2"] == [0.001, 0.004]


@pytest.mark.parametrize("row,column", [(2, 0), (0, 2), (-1, 0), (0, -1)])
def test_lookup_outside_the_table(row, column):
    table = read(CASES / "arcs.lib")["cells"]["inv_x1"]["arcs"][0]["tables"]["cell_rise"]
    with pytest.raises(LibertyError, match=rf"^liberty: point \({row}, {column}\) is outside a 2 x 2 table"):
        lookup(table, row, column)


# BILINEAR LOOKUP
SQUARE = {"index_1": [0.1, 0.3], "index_2": [0.01, 0.05], "values": [[1.0, 2.0], [3.0, 6.0]]}


def test_interpolate_against_hand_calculation():
    # a quarter of the way down and half-way across: top 1.5, bottom 4.5, so 1.5 + 0.25 * 3.0
    assert liberty.interpolate(SQUARE, 0.15, 0.03) == pytest.approx(2.25)
    assert liberty.interpolate(SQUARE, 0.3, 0.05) == pytest.approx(6.0)


@pytest.mark.parametrize("slew, load", [(0.31, 0.03), (0.05, 0.03), (0.2, 0.051), (0.2, 0.0)])
def test_interpolate_outside_the_index(slew, load):
    with pytest.raises(liberty.LibertyError, match="outside the index"):
        liberty.interpolate(SQUARE, slew, load)
