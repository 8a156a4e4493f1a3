import json
import re
import shutil
from pathlib import Path

import pytest

from mesoring.analysis import predict
from mesoring.analysis.predict import PredictError, Stage, Timing
from mesoring.rings.library import Library, LibraryError
from mesoring.rings.wires import WireError

CASES = Path(__file__).parent / "cases" / "predict"
TYP = "typ_1p20V_27C"


# LINEAR TABLES, WHICH BILINEAR INTERPOLATION READS EXACTLY
SLEW_INDEX = [0.001, 0.01, 0.1, 1.0]  # ns
LOAD_INDEX = [0.0, 0.01, 0.1, 1.0]  # pF


def linear(base, per_slew, per_load, slews=SLEW_INDEX):
    return {"index_1": list(slews), "index_2": list(LOAD_INDEX),
            "values": [[base + per_slew * slew + per_load * load for load in LOAD_INDEX] for slew in slews]}


def stage_timing(rise, fall, rise_slew, fall_slew, load=2.0, sense="negative_unate", name="stage", slews=SLEW_INDEX):
    """A stage whose tables are base + a * slew + b * load in ns and pF, each given as (base, a, b)."""
    stage = Stage(name, "cell", "A", "Y", "n", [], 0.0)
    tables = {"cell_rise": linear(*rise, slews), "cell_fall": linear(*fall, slews),
              "rise_transition": linear(*rise_slew, slews), "fall_transition": linear(*fall_slew, slews)}
    return Timing(stage, sense, tables, 1e-9, 1000.0, {"rise": load, "fall": load}, "test ring")


SAME = dict(rise=(0.010, 0.2, 2.0), fall=(0.008, 0.1, 1.5), rise_slew=(0.005, 0.5, 4.0), fall_slew=(0.004, 0.4, 3.0))


def test_three_equal_stages_by_hand():
    # At 2 fF: r = 0.005 + 0.5 f + 0.008 and f = 0.004 + 0.4 r + 0.006, so r = 0.018 / 0.8 = 0.0225 ns and
    # f = 0.019 ns. Rising delay 0.010 + 0.2 x 0.019 + 0.004 = 0.0178 ns, falling 0.008 + 0.1 x 0.0225 + 0.003
    # = 0.01325 ns, so the period of three stages is 3 x 0.03105 = 0.09315 ns.
    result = predict.settle([stage_timing(**SAME) for _ in range(3)], "test ring")
    assert result.period == pytest.approx(0.09315e-9, rel=1e-6)
    assert result.slews[-1]["rise"] == pytest.approx(0.0225e-9, rel=1e-6)
    assert result.slews[-1]["fall"] == pytest.approx(0.019e-9, rel=1e-6)
    assert result.nand_rise == pytest.approx(0.0178e-9, rel=1e-6)
    assert result.nand_fall == pytest.approx(0.01325e-9, rel=1e-6)
    assert result.inverter_period == pytest.approx(2 * 0.03105e-9, rel=1e-6)


def test_first_stage_rise_and_fall_are_its_own():
    # The first stage rises in 0.030 ns and falls in 0.012 ns, whatever its input slew; a swapped edge would
    # give them the other way round.
    first = stage_timing(rise=(0.030, 0.0, 0.0), fall=(0.012, 0.0, 0.0), rise_slew=(0.02, 0, 0), fall_slew=(0.02, 0, 0))
    rest = [stage_timing(**SAME) for _ in range(2)]
    result = predict.settle([first, *rest], "test ring")
    assert result.nand_rise == pytest.approx(0.030e-9, rel=1e-6, abs=0)
    assert result.nand_fall == pytest.approx(0.012e-9, rel=1e-6, abs=0)


def test_edges_are_walked_through_the_sense():
    # Its rising delay depends on the input's fall slew alone; the stage before gives 0.05 ns falling and
    # 0.01 ns rising slews, so the rising delay is 0.01 + 0.05 = 0.06 ns, and 0.01 + 0.01 with a swapped sense.
    slow_fall = stage_timing(rise=(0.01, 0, 0), fall=(0.01, 0, 0), rise_slew=(0.01, 0, 0), fall_slew=(0.05, 0, 0))
    reader = stage_timing(rise=(0.01, 1.0, 0), fall=(0.01, 0, 0), rise_slew=(0.02, 0, 0), fall_slew=(0.02, 0, 0))
    third = stage_timing(rise=(0.01, 0, 0), fall=(0.01, 0, 0), rise_slew=(0.02, 0, 0), fall_slew=(0.02, 0, 0))
    result = predict.settle([slow_fall, reader, third], "test ring")
    assert result.delays[1]["rise"] == pytest.approx(0.06e-9, rel=1e-6, abs=0)


def test_unequal_stages_in_both_orders():
    # A heavy and a light stage give the same period in either order when their delays do not depend on slew
    heavy = dict(rise=(0.050, 0, 0), fall=(0.040, 0, 0), rise_slew=(0.03, 0, 0), fall_slew=(0.03, 0, 0))
    light = dict(rise=(0.010, 0, 0), fall=(0.008, 0, 0), rise_slew=(0.03, 0, 0), fall_slew=(0.03, 0, 0))
    ordered = predict.settle([stage_timing(**heavy), stage_timing(**light), stage_timing(**light)], "test ring")
    turned = predict.settle([stage_timing(**light), stage_timing(**light), stage_timing(**heavy)], "test ring")
    assert ordered.period == pytest.approx(turned.period, rel=1e-6, abs=0) == pytest.approx(0.126e-9, rel=1e-6, abs=0)
    assert ordered.nand_rise == pytest.approx(0.050e-9, rel=1e-6, abs=0)
    assert turned.nand_rise == pytest.approx(0.010e-9, rel=1e-6, abs=0)


@pytest.mark.parametrize("constant", ["rise", "fall"])
def test_settling_waits_for_both_edges(constant):
    # The last stage gives a constant output slew on each edge: 1 ps, the first input slew, on one and 50 ps on
    # the other. After the first pass one edge has not moved and the other has; stopping then would leave the
    # first stage's delay on the moving edge read at 1 ps. At the fixed point it reads 50 ps: 0.01 + 0.05 ns.
    moving = "fall" if constant == "rise" else "rise"
    first = stage_timing(**{f"{moving}_slew": (0.02, 0, 0), f"{constant}_slew": (0.02, 0, 0),
                            constant: (0.01, 1.0, 0), moving: (0.01, 0, 0)})
    middle = stage_timing(rise=(0.01, 0, 0), fall=(0.01, 0, 0), rise_slew=(0.02, 0, 0), fall_slew=(0.02, 0, 0))
    last = stage_timing(rise=(0.01, 0, 0), fall=(0.01, 0, 0),
                        **{f"{constant}_slew": (0.001, 0, 0), f"{moving}_slew": (0.05, 0, 0)})
    result = predict.settle([first, middle, last], "test ring")
    # the first stage's output edge named constant reads the input's other edge, the moving one
    assert result.delays[0][constant] == pytest.approx(0.06e-9, rel=1e-6, abs=0)
    assert result.delays[0][moving] == pytest.approx(0.01e-9, rel=1e-6, abs=0)


def test_a_slow_settling_loop_settles():
    # Each stage passes 0.9 of its input slew on, so the slews close on 0.1 ns by 0.9 ** 3 a pass
    timings = [stage_timing(rise=(0.01, 0, 0), fall=(0.01, 0, 0), rise_slew=(0.01, 0.9, 0),
                            fall_slew=(0.01, 0.9, 0)) for _ in range(3)]
    result = predict.settle(timings, "test ring")
    assert result.slews[-1]["rise"] == pytest.approx(0.1e-9, rel=1e-5)


def test_slews_that_never_settle_fail():
    timings = [stage_timing(rise=(0.01, 0, 0), fall=(0.01, 0, 0), rise_slew=(0.001, 0.9999, 0),
                            fall_slew=(0.001, 0.9999, 0)) for _ in range(3)]
    with pytest.raises(PredictError, match="did not settle"):
        predict.settle(timings, "test ring")


def test_an_even_count_of_inverting_stages_fails():
    timings = [stage_timing(**SAME) for _ in range(2)] + [stage_timing(**SAME, sense="positive_unate")]
    with pytest.raises(PredictError, match="2 inverting stages, an even count"):
        predict.settle(timings, "test ring")


def test_slew_just_below_the_lowest_index_point_fails():
    # Every stage gives a 0.99 ps output slew, just below the index's 1 ps, which no table was simulated at
    timings = [stage_timing(rise=(0.01, 0, 0), fall=(0.01, 0, 0), rise_slew=(0.00099, 0, 0),
                            fall_slew=(0.00099, 0, 0)) for _ in range(3)]
    with pytest.raises(PredictError, match=r"output (rise|fall) at 0\.99 ps .* slew 0\.00099 lies outside the "
                                           r"index 0\.001 to 1"):
        predict.settle(timings, "test ring")


def test_slew_at_the_lowest_index_point_is_read():
    timings = [stage_timing(rise=(0.01, 0, 0), fall=(0.01, 0, 0), rise_slew=(0.001, 0, 0),
                            fall_slew=(0.001, 0, 0)) for _ in range(3)]
    assert predict.settle(timings, "test ring").period == pytest.approx(0.06e-9, rel=1e-6, abs=0)


# THE VERDICT
@pytest.mark.parametrize("predicted, met", [(114.9, True), (115.1, False), (85.1, True), (84.9, False)])
def test_target_at_fifteen_percent(predicted, met):
    assert predict.within(predict.error(predicted, 100.0)) is met


def test_error_is_predicted_over_measured():
    assert predict.error(110.0, 100.0) == pytest.approx(0.10)
    assert predict.error(100.0, 110.0) == pytest.approx(-1 / 11)


# THE PENDING LIST
KEY = "testchip:ring:prediction:ring_x1_fast_1p32V_m40C"


def test_a_miss_without_a_row_is_a_fault():
    faults = predict.judge_rows([], [("ring_x1", "fast_1p32V_m40C")], [("ring_x1", "fast_1p32V_m40C")])
    assert faults == [f"ring_x1 at fast_1p32V_m40C misses the target and has no row {KEY}"]


def test_a_miss_with_its_row_is_no_fault():
    assert predict.judge_rows([KEY, predict.ROW], [("ring_x1", "fast_1p32V_m40C")],
                              [("ring_x1", "fast_1p32V_m40C"), ("ring_kit_1", "fast_1p32V_m40C")]) == []


def test_a_row_with_no_miss_is_a_fault():
    faults = predict.judge_rows([KEY], [], [("ring_x1", "fast_1p32V_m40C")])
    assert faults == [f"the row {KEY} stands, but ring_x1 at fast_1p32V_m40C is within the target"]


def test_a_row_of_a_corner_not_predicted_is_left_alone():
    assert predict.judge_rows(["testchip:ring:prediction:ring_x1_slow_1p08V_150C"], [],
                              [("ring_x1", "fast_1p32V_m40C")]) == []


def test_whole_rows_go_when_nothing_misses():
    faults = predict.judge_rows([predict.ROW, predict.RATIO_ROW], [], [("ring_x1", TYP)])
    assert faults == [f"no ring misses the target, so the row {predict.ROW} must go",
                      f"no ring misses the target, so the row {predict.RATIO_ROW} must go"]


def test_pending_list_missing_fails(tmp_path):
    with pytest.raises(PredictError, match="pending is missing"):
        predict.pending_rows(tmp_path / "pending")


# CONDITIONS
@pytest.mark.parametrize("where, corner", [
    ("typ_1p20V_27C", "typ_1p20V_27C"),
    ("slow_1p08V_125C temp=150.0", "slow_1p08V_150C"),
    ("typ_1p20V_27C temp=-40.0", None),
    ("typ_1p20V_27C temp=27", "typ_1p20V_27C"),
])
def test_condition_to_corner(where, corner):
    assert predict.corner_of(where) == corner


@pytest.mark.parametrize("where, found", [("typ_1p20V_27C", ("typ_1p20V_27C", 27.0)),
                                          ("slow_1p08V_125C temp=150.0", ("slow_1p08V_125C", 150.0)),
                                          ("typ_1p20V_27C temp=-40", ("typ_1p20V_27C", -40.0))])
def test_condition_names_its_corner_and_temperature(where, found):
    assert predict.condition(where) == found


@pytest.mark.parametrize("where", ["nokit_1p8V_25C", "typ_1p20V_27C vdd=1.1", "typ_1p20V_27C temp=hot", ""])
def test_unknown_condition_fails(where):
    with pytest.raises(PredictError, match="is neither a corner"):
        predict.corner_of(where)


# ONE RING ON FILES: tests/cases/predict holds ring_x1 and ring_kit_1 at typ_1p20V_27C
def case(tmp_path):
    shutil.copytree(CASES, tmp_path / "case")
    return tmp_path / "case"


def run_case(folder, pending_rows=()):
    pending = folder / "pending"
    pending.write_text("".join(f"{row}  reason\n" for row in pending_rows))
    return predict.run([(folder / "run", True)], ["ring_x1", "ring_kit_1"], folder / "lib", folder / "wires", pending,
                       folder / "out.csv")


def test_case_predicts_both_rings(tmp_path):
    folder = case(tmp_path)
    text, faults = run_case(folder)
    assert faults == []
    assert re.search(r"^ring_x1 +typ_1p20V_27C", text, re.M) and re.search(r"^ring_kit_1 +typ_1p20V_27C", text, re.M)
    rows = (folder / "out.csv").read_text().splitlines()
    assert rows[0].split(",") == list(predict.COLUMNS) and len(rows) == 3


def test_case_with_whole_rows_left_is_untrue(tmp_path):
    _, faults = run_case(case(tmp_path), [predict.ROW, predict.RATIO_ROW])
    assert len(faults) == 2


def test_case_miss_without_a_row_fails_the_command(tmp_path, capsys):
    # the bench's frequency and the report's row raised by 20 %, beyond the target
    folder = case(tmp_path)
    log = folder / "run" / "spec" / "ring_x1" / TYP / "command.log"
    measured = float(log.read_text().split("frequency = ")[1].split()[0])
    log.write_text(log.read_text().replace(f"frequency = {measured:.6e}", f"frequency = {measured * 1.2:.6e}"))
    values = folder / "run" / "spec" / "values.csv"
    values.write_text(values.read_text().replace(f"ring_x1_frequency,{TYP},{measured:.1f}",
                                                 f"ring_x1_frequency,{TYP},{measured * 1.2:.1f}"))
    report = json.loads((folder / "run" / "report.json").read_text())
    report["figures"]["spec.ring_x1_frequency"] = float(f"{measured * 1.2:.1f}")
    (folder / "run" / "report.json").write_text(json.dumps(report))
    (folder / "pending").write_text("")
    arguments = ["--signoff", str(folder / "run"), "--liberty", str(folder / "lib"), "--wires", str(folder / "wires"),
                 "--pending", str(folder / "pending"), "ring_x1", "ring_kit_1"]
    with pytest.raises(SystemExit, match="ring_x1 at typ_1p20V_27C misses the target and has no row "
                                         "testchip:ring:prediction:ring_x1_typ_1p20V_27C"):
        predict.main(arguments)
    (folder / "pending").write_text("testchip:ring:prediction:ring_x1_typ_1p20V_27C  measured above\n")
    assert predict.main(arguments) == 0
    assert "miss" in capsys.readouterr().out


def report_path(folder):
    return folder / "run" / "report.json"


def edit_report(folder, change):
    report = json.loads(report_path(folder).read_text())
    change(report)
    report_path(folder).write_text(json.dumps(report))


@pytest.mark.parametrize("spoil, says", [
    (lambda folder: report_path(folder).unlink(), "report.json is missing; signoff run signoff/rings.toml writes it"),
    (lambda folder: report_path(folder).write_text("{\"verdict\": "), "report.json is not JSON"),
    (lambda folder: report_path(folder).write_text("[]"), "holds no verdict, spec check or figures"),
    (lambda folder: edit_report(folder, lambda report: report.update(verdict="FAIL")), "the verdict is FAIL"),
    (lambda folder: edit_report(folder, lambda report: report["checks"]["spec"].update(status="fail")),
     "the spec check did not pass"),
    (lambda folder: edit_report(folder, lambda report: report["figures"].update({"spec.ring_x1_frequency": 1e8})),
     r"the figure spec.ring_x1_frequency \(100000000.0\) is none of the frequencies"),
    (lambda folder: (folder / "run" / "spec" / "values.csv").unlink(), "values.csv is missing"),
    (lambda folder: (folder / "run" / "spec" / "values.csv").write_text("row,where,value\nring_x1_frequency,"
                                                                        "typ_1p20V_27C,fast\n"), "'fast' is not a number"),
    (lambda folder: (folder / "run" / "spec" / "values.csv").write_text("a,b\n1,2\n"), "holds no row, where and value"),
    (lambda folder: (folder / "run" / "spec" / "ring_kit_1" / TYP / "command.log").unlink(),
     "command.log is missing, so ring_kit_1 at typ_1p20V_27C has no bench figures"),
    (lambda folder: (folder / "run" / "spec" / "ring_kit_1" / TYP / "command.log").write_text("frequency = 9e8\n"),
     "command.log holds no energy, nand_rise"),
    (lambda folder: (folder / "run" / "spec" / "ring_kit_1" / TYP / "command.log").write_text(
        "frequency = 9e8x\n"), "'frequency = 9e8x' is not a figure"),
    (lambda folder: (folder / "wires" / "ring_x1_wires.csv").unlink(), "ring_x1_wires.csv is missing"),
    (lambda folder: (folder / "wires" / "ring_x1_wires.csv").write_text("net,driver\ns0,enable.Y\n"),
     "the header is not"),
    (lambda folder: (folder / "lib" / "kit_twins_typ_1p20V_27C.lib").unlink(),
     "kit_twins_typ_1p20V_27C.lib: no such file"),
    (lambda folder: (folder / "lib" / "mesoring_typ_1p20V_27C.lib").write_text("library (x) { cell ( }"),
     "mesoring_typ_1p20V_27C.lib: not Liberty"),
])
def test_missing_or_garbled_input_fails(spoil, says, tmp_path):
    folder = case(tmp_path)
    spoil(folder)
    with pytest.raises((PredictError, LibraryError, WireError), match=says):
        run_case(folder)


def without_cell(path, name):
    """The Liberty text at path with the cell group of name cut out."""
    text = path.read_text()
    start = text.index(f"cell ({name})")
    depth, position = 0, text.index("{", start)
    while True:
        depth += {"{": 1, "}": -1}.get(text[position], 0)
        position += 1
        if depth == 0:
            break
    path.write_text(text[:start] + text[position:])


def test_corner_without_the_nand2_fails(tmp_path):
    folder = case(tmp_path)
    without_cell(folder / "lib" / "kit_twins_typ_1p20V_27C.lib", "sg13g2_nand2_1")
    with pytest.raises(LibraryError, match="no Liberty cell sg13g2_nand2_1 at typ_1p20V_27C in"):
        run_case(folder)


def test_nand2_without_a_rise_table_fails(tmp_path):
    folder = case(tmp_path)
    path = folder / "lib" / "kit_twins_typ_1p20V_27C.lib"
    text = path.read_text()
    start = text.index("cell (sg13g2_nand2_1)")
    path.write_text(text[:start] + text[start:].replace("cell_rise (", "cell_rise_spoilt ("))
    with pytest.raises(PredictError, match="sg13g2_nand2_1 from B has no cell_rise"):
        run_case(folder)


def test_wire_file_of_another_ring_fails(tmp_path):
    folder = case(tmp_path)
    wires = folder / "wires"
    text = (wires / "ring_x1_wires.csv").read_text()
    (wires / "ring_x1_wires.csv").write_text(text.replace("stage1.A div1.CLK", "stage1.A"))
    with pytest.raises(PredictError, match="the wire file joins enable.Y to stage1.A on s0"):
        run_case(folder)


def test_command_reports_a_missing_file_in_one_line(tmp_path):
    with pytest.raises(SystemExit, match=r"^mesoring predict: .*report.json is missing"):
        predict.main(["--signoff", str(tmp_path), "--pending", str(tmp_path / "pending"), "ring_x1"])


# THE WORKED PREDICTION OF doc/study.rst: ring_x1 at typ_1p20V_27C from the files of tests/cases/predict
HAND_FREQUENCY = 833.0e6  # Hz
HAND_NAND_RISE = 47.78e-12  # s
HAND_NAND_FALL = 68.64e-12  # s


def test_ring_x1_against_the_worked_prediction():
    library = Library(CASES / "lib", TYP)
    result = predict.predict("ring_x1", predict.read_csv(CASES / "wires" / "ring_x1_wires.csv"), library, "ring_x1")
    assert result.frequency == pytest.approx(HAND_FREQUENCY, rel=0.01)
    assert result.nand_rise == pytest.approx(HAND_NAND_RISE, rel=0.01)
    assert result.nand_fall == pytest.approx(HAND_NAND_FALL, rel=0.01)


def test_worked_prediction_stands_in_the_study():
    study = (Path(__file__).parent.parent / "doc" / "study.rst").read_text()
    assert "1200.5 ps, or 833.0 MHz" in study
    assert "47.78 (42.706" in study and "68.64 (65.405" in study
