import pytest

from drawing import draw_case, load_cases, load_misses
from mesoring.checks import ringcheck
from mesoring.cells import catalogue

CASES = load_cases("ring_check")
MISSES = load_misses("ring_check")


@pytest.mark.parametrize("name,case", CASES, ids=[name for name, _ in CASES])
def test_ring_check_case(name, case, tmp_path):
    if name in MISSES:
        pytest.xfail(f"listed miss: {MISSES[name]}")
    layout = draw_case(case, tmp_path / "gds")

    if case["expect"] == "error":
        with pytest.raises(ringcheck.RingCheckError):
            ringcheck.check(layout, tmp_path / "work")
        return

    markers = ringcheck.check(layout, tmp_path / "work")
    if case["expect"] == "pass":
        assert markers == {}
    else:
        assert markers, "the check found nothing"
        for rule in case["says"]:
            assert rule in markers, f"{rule} missing from {markers}"


@pytest.mark.parametrize("cell", sorted(catalogue()))
def test_every_cell_is_clean(cell, tmp_path):
    if cell in MISSES:
        pytest.xfail(f"listed miss: {MISSES[cell]}")
    layout = draw_case({"cell": cell}, tmp_path / "gds")
    assert ringcheck.check(layout, tmp_path / "work") == {}


def test_every_case_is_decided():
    assert CASES
    for name, case in CASES:
        assert case["expect"] in ("pass", "fail", "error"), name
        assert case.get("about"), name


def test_report_without_a_section_is_an_error(tmp_path):
    report = tmp_path / "cut.lyrdb"
    report.write_text('<?xml version="1.0" encoding="utf-8"?>\n<report-database><categories>'
                      '<category><name>ring.nmos</name></category></categories><items/></report-database>\n')
    with pytest.raises(ringcheck.RingCheckError, match="no section"):
        ringcheck.read_report(report)


def test_garbled_report_is_an_error(tmp_path):
    report = tmp_path / "garbled.lyrdb"
    report.write_text("not a report")
    with pytest.raises(ringcheck.RingCheckError):
        ringcheck.read_report(report)


def test_missing_report_is_an_error(tmp_path):
    with pytest.raises(ringcheck.RingCheckError, match="no report"):
        ringcheck.read_report(tmp_path / "absent.lyrdb")
