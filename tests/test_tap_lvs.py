import pytest

from drawing import draw_case, load_cases, load_misses
from mesoring.checks import taplvs
from mesoring.cells import catalogue

CASES = load_cases("tap_lvs")
MISSES = load_misses("tap_lvs")


def run(case, folder):
    layout = draw_case(case, folder / "in", netlist=True)
    return taplvs.check(layout, folder / "in" / f"{case['cell']}.cdl", folder / "work")


@pytest.mark.parametrize("name,case", CASES, ids=[name for name, _ in CASES])
def test_tap_lvs_case(name, case, tmp_path):
    if name in MISSES:
        pytest.xfail(f"listed miss: {MISSES[name]}")

    if case["expect"] == "error":
        with pytest.raises(taplvs.TapLvsError):
            run(case, tmp_path)
        return

    problems = run(case, tmp_path).problems()
    if case["expect"] == "pass":
        assert problems == []
    else:
        assert problems, "the check found nothing"
        text = ", ".join(problems)
        for phrase in case["says"]:
            assert phrase in text, f"{phrase!r} missing from {text}"


@pytest.mark.parametrize("cell", sorted(catalogue()))
def test_every_cell_is_clean(cell, tmp_path):
    if cell in MISSES:
        pytest.xfail(f"listed miss: {MISSES[cell]}")
    result = run({"cell": cell}, tmp_path)
    assert result.problems() == []
    assert {tap.model for tap in result.taps} == set(taplvs.TAPS)


def test_every_case_is_decided():
    assert CASES
    for name, case in CASES:
        assert case["expect"] in ("pass", "fail", "error"), name
        assert case.get("about"), name
        if case["expect"] == "fail":
            assert case.get("says"), name


# RUNNER

@pytest.mark.parametrize("python", ["unset", "nowhere", "without_klayout"])
def test_runner_python_must_import_klayout(python, tmp_path, monkeypatch):
    layout = draw_case({"cell": "inv_x1"}, tmp_path / "in", netlist=True)
    if python == "unset":
        monkeypatch.delenv("PYTHON_EXE", raising=False)
    elif python == "nowhere":
        monkeypatch.setenv("PYTHON_EXE", str(tmp_path / "no_python"))
    else:
        fake = tmp_path / "python"
        fake.write_text("#!/bin/sh\nexit 1\n")
        fake.chmod(0o755)
        monkeypatch.setenv("PYTHON_EXE", str(fake))
    with pytest.raises(taplvs.TapLvsError, match="PYTHON_EXE"):
        taplvs.check(layout, layout.with_suffix(".cdl"), tmp_path / "work")


def test_no_layout_given_fails(tmp_path, capsys):
    assert taplvs.main([], tmp_path, tmp_path / "work") == 1
    assert "tap lvs: 0 cells, 0 failed" in capsys.readouterr().out


def test_error_counts_as_failed(tmp_path, capsys):
    assert taplvs.main([tmp_path / "inv_x1.gds"], tmp_path, tmp_path / "work") == 1
    out = capsys.readouterr().out
    assert "inv_x1: ERROR no layout" in out
    assert "tap lvs: 1 cells, 1 failed" in out


# RESULT READING

FIGURES = {"ptap1": (1, "1.905", "14.62"), "ntap1": (2, "2.469", "18.38")}  # device id, A, P
NETS = "N(1 I(VSS)) N(2 I(VDD)) N(3 I(sub)) N(4 I(well)) P(1 I(VSS)) P(2 I(VDD))"


def tap_class(model):
    return f"K({model} RES 1 E(A 1 0) E(P 1 0) T(TIE) T(WELL))"


def tap_device(model, schematic):
    index, area, perimeter = FIGURES[model]
    kind = f"{model.upper()} I('{index - 1}')" if schematic else f"D${model}"
    return f"D({index} {kind} E(A {area}) E(P {perimeter}) T(TIE {index}) T(WELL {index + 2}))"


def write_lvsdb(path, layout_taps=taplvs.TAPS, circuit="1", pairs=("D(1 1 1)", "D(2 2 1)"), errors=(), xref=True):
    """An .lvsdb of inv_x1 that holds its tap devices only; pairs are the device lines of the cross-reference."""
    lines = ["#%lvsdb-klayout", "J(", "W(inv_x1)", "U(0.001)"]
    lines += [tap_class(model) for model in taplvs.TAPS]
    lines += [f"D(D${model} {model} T(TIE) T(WELL))" for model in taplvs.TAPS]
    lines += ["X(inv_x1", NETS] + [tap_device(model, False) for model in layout_taps] + [")", ")"]
    lines += ["H("] + [tap_class(model.upper()) for model in taplvs.TAPS]
    lines += ["X(INV_X1", NETS] + [tap_device(model, True) for model in taplvs.TAPS] + [")", ")"]
    if xref:
        lines += ["Z(", f"X(inv_x1 INV_X1 {circuit}"]
        if errors:
            lines += ["L("] + [f"M(E B('{message}'))" for message in errors] + [")"]
        lines += ["Z(", "N(1 1 1) N(2 2 1) N(3 3 1) N(4 4 1) P(0 0 1) P(1 1 1)", *pairs, ")", ")", ")"]
    path.write_text("\n".join(lines) + "\n")
    return path


def test_matched_taps_are_read(tmp_path):
    result = taplvs.read_result(write_lvsdb(tmp_path / "r.lvsdb"), "inv_x1")
    assert result.match and result.problems() == []
    assert [str(tap) for tap in result.taps] == ["ptap1 A=1.905p P=14.62u", "ntap1 A=2.469p P=18.38u"]


def test_tap_with_a_parameter_warning_is_unmatched(tmp_path):
    report = write_lvsdb(tmp_path / "r.lvsdb", circuit="X", pairs=["D(1 1 W)", "D(2 2 1)"])
    problems = taplvs.read_result(report, "inv_x1").problems()
    assert problems[-1].startswith("netlists differ")
    assert "ptap1 $1 unmatched" in problems


def test_tap_missing_from_the_layout_fails(tmp_path):
    pairs = ["D(1 1 1)", "D(() 2 0)"]
    report = write_lvsdb(tmp_path / "r.lvsdb", layout_taps=("ptap1",), circuit="X", pairs=pairs)
    problems = taplvs.read_result(report, "inv_x1").problems()
    assert "no ntap1 extracted" in problems
    assert "NTAP1 1 A=2.469p P=18.38u not in the layout" in problems[-1]


def test_logged_compare_error_fails_a_matched_circuit(tmp_path):
    report = write_lvsdb(tmp_path / "r.lvsdb", errors=["Port mismatch \\'$3\\' vs. \\'A\\'"])
    result = taplvs.read_result(report, "inv_x1")
    assert not result.match
    assert result.problems() == ["netlists differ: Port mismatch '$3' vs. 'A'"]


def test_result_without_comparison_is_an_error(tmp_path):
    with pytest.raises(taplvs.TapLvsError, match="no comparison"):
        taplvs.read_result(write_lvsdb(tmp_path / "r.lvsdb", xref=False), "inv_x1")


def test_result_of_another_cell_is_an_error(tmp_path):
    with pytest.raises(taplvs.TapLvsError, match="no compared circuit inv_x4"):
        taplvs.read_result(write_lvsdb(tmp_path / "r.lvsdb"), "inv_x4")


@pytest.mark.parametrize("content", [b"not a result", bytes((index * 73 + 41) % 256 for index in range(4096)),
                                     b"#%lvsdb-klayout\nJ(\n W(inv_x1\n"], ids=["text", "bytes", "cut short"])
def test_garbled_result_is_an_error(content, tmp_path):
    report = tmp_path / "garbled.lvsdb"
    report.write_bytes(content)
    with pytest.raises(taplvs.TapLvsError):
        taplvs.read_result(report, "inv_x1")


def test_missing_result_is_an_error(tmp_path):
    with pytest.raises(taplvs.TapLvsError, match="no LVS result"):
        taplvs.read_result(tmp_path / "absent.lvsdb", "inv_x1")


@pytest.mark.parametrize("lines,verdict", [([taplvs.MATCH], True), ([taplvs.MISMATCH], False)])
def test_log_verdict(lines, verdict, tmp_path):
    log = tmp_path / "inv_x1.log"
    log.write_text("\n".join(["Starting SG13G2 LVS runset"] + lines) + "\n")
    assert taplvs.read_verdict(log) is verdict


@pytest.mark.parametrize("lines", [[], [taplvs.MATCH, taplvs.MISMATCH]], ids=["none", "both"])
def test_log_without_one_verdict_is_an_error(lines, tmp_path):
    log = tmp_path / "inv_x1.log"
    log.write_text("\n".join(["Starting SG13G2 LVS runset"] + lines) + "\n")
    with pytest.raises(taplvs.TapLvsError, match="verdict"):
        taplvs.read_verdict(log)


def test_missing_log_is_an_error(tmp_path):
    with pytest.raises(taplvs.TapLvsError, match="no LVS log"):
        taplvs.read_verdict(tmp_path / "inv_x1.log")


def test_log_and_result_that_disagree_are_an_error(tmp_path, monkeypatch):
    report = write_lvsdb(tmp_path / "inv_x1.lvsdb", circuit="X", pairs=["D(1 1 W)", "D(2 2 1)"])
    log = tmp_path / "inv_x1.log"
    log.write_text(taplvs.MATCH + "\n")
    monkeypatch.setattr(taplvs, "run_deck", lambda gds, netlist, workdir: (report, log))
    with pytest.raises(taplvs.TapLvsError, match="disagree"):
        taplvs.check(tmp_path / "inv_x1.gds", tmp_path / "inv_x1.cdl", tmp_path)
