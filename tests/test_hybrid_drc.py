import dataclasses

import klayout.db as db
import klayout.rdb as rdb
import pytest

from drawing import draw_case, load_cases, load_misses
from mesoring import template
from mesoring.checks import hybrid
from mesoring.cells import catalogue

CASES = load_cases("hybrid_drc")
MISSES = load_misses("hybrid_drc")


def override_template(monkeypatch, values):
    table = dict(template.table())
    for name, value in values.items():
        table[name] = dataclasses.replace(table[name], value=value)
    monkeypatch.setattr(template, "table", lambda: table)


@pytest.mark.parametrize("name,case", CASES, ids=[name for name, _ in CASES])
def test_hybrid_drc_case(name, case, tmp_path, monkeypatch):
    if name in MISSES:
        pytest.xfail(f"listed miss: {MISSES[name]}")
    override_template(monkeypatch, case.get("template", {}))
    cells = sorted(catalogue()) if case["cells"] == "catalogue" else case["cells"]
    layouts = [draw_case({"cell": cell, "layout": case.get("layout", "drawn")}, tmp_path / "gds") for cell in cells]

    if case["expect"] == "error":
        with pytest.raises(hybrid.HybridDrcError):
            hybrid.check(layouts, tmp_path / "work")
        return

    markers = hybrid.check(layouts, tmp_path / "work")
    assert set(markers) == {"kit rows alone"} | {f"{cell} {flip}" for cell in cells for flip in hybrid.FLIPS}
    assert markers["kit rows alone"] == {}
    if case["expect"] == "pass":
        assert all(counts == {} for counts in markers.values()), hybrid.summary(markers)
    else:
        for cell in cells:
            for flip in hybrid.FLIPS:
                for rule in case["says"]:
                    assert markers[f"{cell} {flip}"].get(rule), f"{rule} missing from {cell} {flip}"


def test_every_case_is_decided():
    assert CASES
    for name, case in CASES:
        assert case["expect"] in ("pass", "fail", "error"), name
        assert case.get("about"), name


# REPORT READING

STACKS = [hybrid.Stack("inv_x1 FS", db.DBox(-5, -5, 45, 17.6), {"VDD": 3.78, "VSS": 8.82}),
          hybrid.Stack("inv_x1 S", db.DBox(-5, 17.6, 45, 40.2), {"VDD": 26.4, "VSS": 31.44})]


def write_report(path, markers, sections=hybrid.SECTIONS):
    database = rdb.ReportDatabase("test")
    cells = {}
    categories = {name: database.create_category(name) for name in sections}
    for rule, cell, box in markers:
        category = categories.get(rule) or database.create_category(rule)
        categories[rule] = category
        if cell not in cells:
            cells[cell] = database.create_cell(cell)
        item = database.create_item(cells[cell].rdb_id(), category.rdb_id())
        item.add_value(db.DBox(*box))
    database.save(str(path))
    return path


def test_markers_go_to_their_stack_and_rail(tmp_path):
    report = write_report(tmp_path / "r.lyrdb", [
        ("Cnt.b", hybrid.TOP, (1.0, 3.7, 1.2, 3.9)),
        ("Cnt.b", hybrid.TOP, (2.0, 8.7, 2.2, 8.9)),
        ("Cnt.b", hybrid.TOP, (3.0, 8.7, 3.2, 8.9)),
        ("M1.b", hybrid.TOP, (4.0, 28.0, 4.2, 28.2)),
    ])
    markers = hybrid.read_report(report, STACKS)
    assert markers == {"inv_x1 FS": {"Cnt.b@VDD": 1, "Cnt.b@VSS": 2}, "inv_x1 S": {"M1.b@core": 1}}


def test_marker_in_no_stack_is_an_error(tmp_path):
    report = write_report(tmp_path / "r.lyrdb", [("Cnt.b", hybrid.TOP, (100.0, 3.7, 100.2, 3.9))])
    with pytest.raises(hybrid.HybridDrcError, match="in no stack"):
        hybrid.read_report(report, STACKS)


def test_marker_in_a_subcell_is_an_error(tmp_path):
    report = write_report(tmp_path / "r.lyrdb", [("Cnt.b", "sg13g2_inv_1", (1.0, 3.7, 1.2, 3.9))])
    with pytest.raises(hybrid.HybridDrcError, match="flat"):
        hybrid.read_report(report, STACKS)


def test_report_without_a_section_is_an_error(tmp_path):
    report = write_report(tmp_path / "r.lyrdb", [], sections=("Cnt.b",))
    with pytest.raises(hybrid.HybridDrcError, match="no section for Cnt.b1"):
        hybrid.read_report(report, STACKS)


def test_garbled_report_is_an_error(tmp_path):
    report = tmp_path / "garbled.lyrdb"
    report.write_text("not a report")
    with pytest.raises(hybrid.HybridDrcError):
        hybrid.read_report(report, STACKS)


def test_missing_report_is_an_error(tmp_path):
    with pytest.raises(hybrid.HybridDrcError, match="no report"):
        hybrid.read_report(tmp_path / "absent.lyrdb", STACKS)


def test_missing_runner_python_is_an_error(tmp_path, monkeypatch):
    monkeypatch.setenv("PYTHON_EXE", str(tmp_path / "no_python"))
    with pytest.raises(hybrid.HybridDrcError, match="PYTHON_EXE"):
        hybrid.run_deck(tmp_path / "x.gds", tmp_path)


def test_unset_kit_root_is_an_error(tmp_path, monkeypatch):
    layout = draw_case({"cell": "inv_x1"}, tmp_path / "gds")
    monkeypatch.delenv("PDK_ROOT")
    with pytest.raises(hybrid.HybridDrcError, match="PDK_ROOT"):
        hybrid.check([layout], tmp_path / "work")
