import os
import re
import subprocess
import sys
from pathlib import Path

import pytest

from drawing import garbage
from mesoring.characterise import CharacteriseError
from mesoring.characterise.cells import OWN, TWINS
from mesoring.characterise.corners import CI_CORNERS
from mesoring.analysis.datasheet import document, figures, generate, kit_lef, kit_liberty
from mesoring.analysis.datasheet.figures import KIT, Absent, check_area, measure, ratio, rows
from mesoring.analysis.datasheet.sources import DatasheetError, check_gds, lef_area, shown
from mesoring.liberty import LibertyError, read_liberty, unit_scale

ROOT = Path(__file__).resolve().parent.parent
CASES = Path(__file__).resolve().parent / "cases" / "datasheet"
TYPICAL = "typ_1p20V_27C"
OWN_LIBERTY = ROOT / "views" / "lib" / f"mesoring_{TYPICAL}.lib"
OWN_LEF = ROOT / "views" / "lef" / "inv_x1.lef"


@pytest.fixture(scope="module")
def kit_typical():
    return read_liberty(kit_liberty(TYPICAL))


# ONE ROW BY HAND: INV_X1 BESIDE SG13G2_INV_1 AT TYP_1P20V_27C
# Areas from the LEF SIZE lines:
#   views/lef/inv_x1.lef             SIZE 1.92 BY 5.04   ->  9.6768 um2
#   sg13g2_stdcell.lef, sg13g2_inv_1 SIZE 1.44 BY 3.78   ->  5.4432 um2
AREA_RATIO = 9.6768 / 5.4432  # 1.7778

# Own delays: 40 ps and 4.5 fF are index points of views/lib/mesoring_typ_1p20V_27C.lib (slew row 1,
# load column 1), so no interpolation:
OWN_RISE = 0.0392839  # ns, cell_rise
OWN_FALL = 0.0361512  # ns, cell_fall

# Kit's typical Liberty, sg13g2_inv_1: index_1 0.0186, 0.0966, ... and index_2 0.001, 0.0234, ...
#   slew share  (0.04 - 0.0186) / (0.0966 - 0.0186)  = 0.0214 / 0.078  = 0.274359
#   load share  (0.0045 - 0.001) / (0.0234 - 0.001)  = 0.0035 / 0.0224 = 0.15625
# cell_rise corners 0.0205647 0.0848969 / 0.0398334 0.127379
#   top    0.0205647 + 0.15625 * 0.0643322 = 0.0306166
#   bottom 0.0398334 + 0.15625 * 0.0875456 = 0.0535124
#   value  0.0306166 + 0.274359 * 0.0228958 = 0.0368983 ns
# cell_fall corners 0.0198838 0.0721482 / 0.0396842 0.11785
#   top    0.0198838 + 0.15625 * 0.0522644 = 0.0280501
#   bottom 0.0396842 + 0.15625 * 0.0781658 = 0.0518976
#   value  0.0280501 + 0.274359 * 0.0238475 = 0.0345929 ns
KIT_RISE = 0.0368983
KIT_FALL = 0.0345929
RISE_RATIO = OWN_RISE / KIT_RISE  # 1.0647
FALL_RATIO = OWN_FALL / KIT_FALL  # 1.0450
TOLERANCE = 0.005  # relative, where swapped edges are 6 % off and a factor of 2 is 100 % off


def close(value, expected):
    return abs(value / expected - 1) <= TOLERANCE


def test_tolerance_catches_swapped_edges_and_factor_two():
    assert not close(OWN_RISE / KIT_FALL, RISE_RATIO)
    assert not close(OWN_FALL / KIT_RISE, FALL_RATIO)
    assert not close(2 * RISE_RATIO, RISE_RATIO)
    assert not close(AREA_RATIO / 2, AREA_RATIO)


def test_inv_x1_row_by_hand(kit_typical):
    own_library = read_liberty(OWN_LIBERTY)
    own = measure(own_library, "inv_x1", "inv_x1", lef_area(OWN_LEF, "inv_x1"))
    states = list(figures.own_states(own_library, "inv_x1"))
    reference = measure(kit_typical, "sg13g2_inv_1", "inv_x1", lef_area(kit_lef(), "sg13g2_inv_1"), states)
    table = {row.label: row for row in rows(own, {KIT: reference})}

    ratios = {label: ratio(table[label].own, table[label].references[KIT])
              for label in ("area", "delay, rise", "delay, fall")}
    assert close(ratios["area"], AREA_RATIO)
    assert close(ratios["delay, rise"], RISE_RATIO)
    assert close(ratios["delay, fall"], FALL_RATIO)
    assert close(table["delay, rise"].references[KIT], KIT_RISE * 1e-9)
    assert close(table["delay, fall"].references[KIT], KIT_FALL * 1e-9)
    assert close(table["delay, rise"].own, OWN_RISE * 1e-9)


# MISSING AND GARBLED INPUTS
def test_missing_liberty_fails_before_writing(tmp_path):
    out = tmp_path / "datasheet.rst"
    out.write_text("earlier datasheet\n")
    path = tmp_path / f"mesoring_{CI_CORNERS[0]}.lib"
    with pytest.raises(LibertyError, match=f"^liberty: {re.escape(str(path))}: no such file$"):
        generate("a run", out, lib=tmp_path)
    assert out.read_text() == "earlier datasheet\n"
    assert not (tmp_path / "datasheet").exists()


@pytest.mark.parametrize("damage", ["cut", "binary"])
def test_garbled_liberty_fails(damage, tmp_path):
    path = tmp_path / f"mesoring_{CI_CORNERS[0]}.lib"
    if damage == "cut":
        text = OWN_LIBERTY.read_text()
        path.write_text(text[: len(text) // 2])
    else:
        path.write_bytes(garbage())
    with pytest.raises(LibertyError, match=f"^liberty: {re.escape(str(path))}: not Liberty"):
        generate("a run", tmp_path / "datasheet.rst", lib=tmp_path)
    assert not (tmp_path / "datasheet.rst").exists()


def test_missing_drives_liberty_fails(tmp_path):
    (tmp_path / f"mesoring_{CI_CORNERS[0]}.lib").write_text(OWN_LIBERTY.read_text())
    path = tmp_path / f"mesoring_drives_{CI_CORNERS[0]}.lib"
    with pytest.raises(LibertyError, match=f"^liberty: {re.escape(str(path))}: no such file$"):
        generate("a run", tmp_path / "datasheet.rst", lib=tmp_path)
    assert not (tmp_path / "datasheet.rst").exists()


def own_pair(folder, drives_text):
    """The committed central Liberty at the typical corner, with a drives file beside it."""
    central = folder / f"mesoring_{CI_CORNERS[0]}.lib"
    drives = folder / f"mesoring_drives_{CI_CORNERS[0]}.lib"
    central.write_text(OWN_LIBERTY.read_text())
    drives.write_text(drives_text)
    return central, drives


def renamed(text, keep=()):
    """Liberty text with every cell not in keep renamed out of the own library."""
    return re.sub(r"^(\s*cell \()(\w+)(\))", lambda match: match.group(0) if match.group(2) in keep
                  else f"{match.group(1)}spare_{match.group(2)}{match.group(3)}", text, flags=re.M)


def test_cell_in_both_own_liberty_files_fails(tmp_path):
    central, drives = own_pair(tmp_path, renamed(OWN_LIBERTY.read_text(), keep=("inv_x1",)))
    message = f"liberty: {drives}: cell inv_x1 is in {central} as well"
    with pytest.raises(LibertyError, match=f"^{re.escape(message)}$"):
        generate("a run", tmp_path / "datasheet.rst", lib=tmp_path)
    assert not (tmp_path / "datasheet.rst").exists()


def test_cell_in_neither_own_liberty_file_fails(tmp_path):
    central, drives = own_pair(tmp_path, renamed(OWN_LIBERTY.read_text()))
    message = f"liberty: {central}: no cell inv_x2 inv_x8 inv_x16 buf_x2 clkbuf_x4, nor does {drives}"
    with pytest.raises(LibertyError, match=f"^{re.escape(message)}$"):
        generate("a run", tmp_path / "datasheet.rst", lib=tmp_path)


def test_command_line_says_one_line(tmp_path):
    environment = {**os.environ, "PDK": "ihp-sg13g2"}
    run = subprocess.run([sys.executable, "-m", "mesoring", "datasheet", "--run", "a run", "--lib", str(tmp_path),
                          "--out", str(tmp_path / "datasheet.rst")],
                         cwd=ROOT, env=environment, capture_output=True, text=True)
    assert run.returncode != 0
    assert "Traceback" not in run.stderr
    assert run.stderr.strip().splitlines() == [f"liberty: {tmp_path / f'mesoring_{CI_CORNERS[0]}.lib'}: no such file"]


def test_lef_faults(tmp_path):
    with pytest.raises(CharacteriseError, match="no LEF .*missing.lef"):
        lef_area(tmp_path / "missing.lef", "inv_x1")
    (tmp_path / "binary.lef").write_bytes(garbage())
    with pytest.raises(CharacteriseError, match="binary.lef: not a LEF text file"):
        lef_area(tmp_path / "binary.lef", "inv_x1")
    (tmp_path / "nosize.lef").write_text(re.sub(r"^\s*SIZE .*\n", "", OWN_LEF.read_text(), flags=re.M))
    with pytest.raises(CharacteriseError, match="MACRO inv_x1 has no SIZE"):
        lef_area(tmp_path / "nosize.lef", "inv_x1")
    with pytest.raises(DatasheetError, match="no MACRO buf_x8"):
        lef_area(OWN_LEF, "buf_x8")


def test_gds_faults(tmp_path):
    with pytest.raises(DatasheetError, match="gds: .*inv_x1.gds: no such file"):
        check_gds(tmp_path / "inv_x1.gds", "inv_x1")
    (tmp_path / "inv_x1.gds").write_bytes(garbage())
    with pytest.raises(DatasheetError, match="gds: .*inv_x1.gds: not a layout"):
        check_gds(tmp_path / "inv_x1.gds", "inv_x1")


def test_liberty_area_must_match_lef():
    library = read_liberty(OWN_LIBERTY)
    check_area(library, "inv_x1", 9.6768, "inv_x1.lef")
    with pytest.raises(LibertyError, match="area of inv_x1 is 9.6768 um2 where inv_x1.lef gives 9.2 um2"):
        check_area(library, "inv_x1", 9.2, "inv_x1.lef")


# ABSENT FIGURES
def test_missing_table_is_shown_absent(tmp_path):
    text = (CASES / "inv_x1_ns_pf.lib").read_text()
    path = tmp_path / "no_cell_fall.lib"
    path.write_text(re.sub(r"\n\s*cell_fall \(delay_2x2\) \{.*?\}", "", text, flags=re.S))
    found = measure(read_liberty(path), "inv_x1", "inv_x1", 9.6768)
    assert found["delay, fall"] == Absent("no cell_fall table")
    assert isinstance(found["delay, rise"], float)
    assert ratio(found["delay, fall"], 1e-11) == Absent("own figure absent")
    assert document.shown_value(found["delay, fall"], 1e-12) == "absent (no cell_fall table)"


def test_missing_cell_is_absent_in_every_row(kit_typical):
    found = measure(kit_typical, "sg13g2_inv_99", "inv_x1", 1.0, [(("A", 0),)])
    assert found.pop("area") == 1.0
    assert set(found.values()) == {Absent("the file has no cell sg13g2_inv_99")}
    assert "leakage, A=0" in found


def test_ratios_of_zero_and_absent():
    assert ratio(0.0, 0.0) == Absent("both zero")
    assert ratio(1.0, 0.0) == Absent("reference is zero")
    assert ratio(1.0, Absent("x")) == Absent("reference absent")
    assert ratio(3.0, 2.0) == 1.5


# UNITS
@pytest.mark.parametrize("text,base,value", [("1ns", "s", 1e-9), ("10ps", "s", 1e-11), ("1pf", "f", 1e-12),
                                             ("1ff", "f", 1e-15), ("1pW", "w", 1e-12), ("1nW", "w", 1e-9),
                                             ("1V", "v", 1.0), ("1mV", "v", 1e-3)])
def test_unit_scale(text, base, value):
    assert unit_scale(text, base) == pytest.approx(value, rel=1e-12)


def test_unit_scale_refuses_other_units():
    assert unit_scale("1 furlong", "s") is None
    assert unit_scale("1kW", "w") is None


def test_same_cell_in_other_units():
    # ns, pF and pW against ps, fF and nW, the same cell. At 40 ps and 4.5 fF the 2 x 2 tables
    # (20 and 80 ps, 2 and 12 fF) give slew share 1/3 and load share 1/4:
    #   cell_rise  0.035 + (0.06 - 0.035) / 3 = 0.0433333 ns
    #   energy     rise 0.0041917 pJ, fall -0.0004917 pJ, sum 0.0037 pJ, plus 4.5 fF x 1.44 V2 = 6.48 fJ
    first, second = (measure(read_liberty(CASES / f"inv_x1_{name}.lib"), "inv_x1", "inv_x1", 9.6768)
                     for name in ("ns_pf", "ps_ff"))
    for label, value in first.items():
        assert value == pytest.approx(second[label], rel=1e-9), label
    assert first["delay, rise"] == pytest.approx(43.3333e-12, rel=1e-5)
    assert first["switching energy a cycle"] == pytest.approx(10.18e-15, rel=1e-6)
    assert first["input capacitance"] == pytest.approx(3.6e-15, rel=1e-6, abs=0)
    assert first["leakage, A=0"] == pytest.approx(40e-12, rel=1e-6, abs=0)
    assert first["leakage, A=1"] == pytest.approx(84e-12, rel=1e-6, abs=0)


def test_missing_unit_fails(tmp_path):
    path = tmp_path / "no_leakage_unit.lib"
    path.write_text((CASES / "inv_x1_ns_pf.lib").read_text().replace('  leakage_power_unit : "1pW";\n', ""))
    with pytest.raises(LibertyError, match="gives no leakage_power_unit"):
        read_liberty(path)


def test_kit_thresholds_and_units(kit_typical):
    assert kit_typical["units"] == {"time_unit": "1ns", "capacitive_load_unit": "1pf", "leakage_power_unit": "1pW",
                                    "voltage_unit": "1V"}
    assert kit_typical["thresholds"] == "50, 20 to 80"


def test_paths_never_name_this_machine():
    assert shown(kit_lef()) == "$PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/lef/sg13g2_stdcell.lef"
    assert shown(Path("/nowhere/else/file.lib")) == "file.lib"


def test_pairs_are_the_own_cells_at_equal_drive():
    assert list(figures.PAIRS) == list(OWN)
    for name, kit_cell in figures.PAIRS.items():
        if OWN[name].kind == "logic":
            assert TWINS[kit_cell].drive == OWN[name].drive
