import json
import re
import subprocess
import sys
import tomllib
from pathlib import Path

import pytest

from drawing import garbage
from mesoring.characterise import CharacteriseError
from mesoring.characterise import grid, run, writer
from mesoring.cells import catalogue
from mesoring.characterise.cells import FLOP, OWN, TWINS, arcs, evaluate
from mesoring.characterise.corners import CI_CORNERS, CORNERS
from mesoring.characterise.run import Job, parse, simulate
from mesoring.liberty import lookup, read

CASES = Path(__file__).resolve().parent / "cases" / "characterise"
CORNER = "typ_1p20V_27C"
VDD = 1.2


# CELL AND CORNER LISTS
ROOT = Path(__file__).resolve().parent.parent


def configuration(name):
    with (ROOT / "signoff" / name).open("rb") as handle:
        return tomllib.load(handle)


def test_twin_lists_agree():
    makefile = (ROOT / "Makefile").read_text()
    make_twins = re.search(r"^TWINS := ((?:.*\\\n)*.*)$", makefile, re.M).group(1).replace("\\\n", " ").split()
    assert sorted(make_twins) == sorted(configuration("kit_twins.toml")["library"]["cells"]) == sorted(TWINS)
    assert re.search(r"^FLOP := (\S+)$", makefile, re.M).group(1) == FLOP
    assert sorted(OWN) == sorted(catalogue())


def test_corners_agree():
    ours = [(corner.name, corner.process, corner.vdd, corner.temp) for corner in map(CORNERS.get, CI_CORNERS)]
    for name in ("mesoring.limits.toml", "kit_twins.toml"):
        listed = [(corner["name"], corner["process"], corner["vdd"], corner["temp"])
                  for corner in configuration(name)["corner"]]
        assert listed == ours, name


# FUNCTIONS AND ARCS
def test_nand2_arcs_hold_the_other_input_high():
    found = arcs(TWINS["sg13g2_nand2_1"])
    assert [(arc.pin, arc.output, arc.sense, arc.side) for arc in found] == [
        ("A", "Y", "negative_unate", (("B", 1),)),
        ("B", "Y", "negative_unate", (("A", 1),)),
    ]


@pytest.mark.parametrize("name,sense", [("inv_x1", "negative_unate"), ("buf_x8", "positive_unate")])
def test_single_input_sense(name, sense):
    (arc,) = arcs(OWN[name])
    assert (arc.pin, arc.sense, arc.side) == ("A", sense, ())


def test_evaluate():
    assert [evaluate("!(A&B)", {"A": a, "B": b}) for a in (0, 1) for b in (0, 1)] == [1, 1, 1, 0]
    assert evaluate("A+B*!C", {"A": 0, "B": 1, "C": 0}) == 1


@pytest.mark.parametrize("function", ["!(A&C)", "A$B"])
def test_unknown_term(function):
    with pytest.raises(ValueError, match="unknown term"):
        evaluate(function, {"A": 1, "B": 0})


# NGSPICE OUTPUT
EXPECTED = [(0, "rise", "delay"), (0, "fall", "delay")]


def test_parse_good_lines():
    output = ("Note: No compatibility mode selected!\n"
              "RESULT 0 rise delay 3.64746E-11\n"
              "Circuit: * inv_x1 A to Y\n"
              "RESULT 0 fall delay 3.96684e-11\n")
    assert parse(output, EXPECTED) == {(0, "rise", "delay"): 3.64746e-11, (0, "fall", "delay"): 3.96684e-11}


@pytest.mark.parametrize("line,says", [
    ("RESULT 0 fall delay", "unparsed output line"),
    ("RESULT 0 fall delay 3.9e-11 s", "unparsed output line"),
    ("RESULT 0 fall delay 3.9e-11x", "unparsed output line"),
    ("RESULT zero fall delay 3.9e-11", "unparsed output line"),
    ("Error: &delay_0f: no such variable.", "ngspice reported: Error: &delay_0f"),
    (" meas tran delay_0f trig v(a) val=0.6 fall=1 targ v(y) val=0.6 rise=1 failed!", "ngspice reported: meas"),
    ("doAnalyses: TRAN:  Timestep too small; cause unrecorded.", "ngspice reported"),
    ("RESULT 0 fall delay nan", "not a number"),
    ("RESULT 0 fall delay -inf", "not a number"),
    ("", "1 results missing, first delay of load 0 fall"),
])
def test_parse_refuses(line, says):
    with pytest.raises(ValueError, match=re.escape(says)):
        parse(f"RESULT 0 rise delay 3.6e-11\n{line}\n", EXPECTED)


def test_no_ngspice(tmp_path):
    job = Job("inv_x1", CORNER, "leakage", -1, "* empty\n.end\n", [(0, "state", "leakage")])
    with pytest.raises(CharacteriseError, match="^characterise: no-such-ngspice is not on PATH"):
        simulate(job, tmp_path, ngspice="no-such-ngspice")


# SLOWEST SIDE STATE AND MAX_CAPACITANCE
def test_slowest_in_either_order():
    first = [[1.0, 4.0], [3.0, 2.0]]
    second = [[2.0, 3.0], [1.0, 5.0]]
    assert writer.slowest([first, second]) == writer.slowest([second, first]) == [[2.0, 4.0], [3.0, 5.0]]


LOADS = [0.01, 0.02, 0.03]
TOP_SLEW = 1.0


def transitions(rise_top=0.8, fall_top=0.7):
    return {"rise_transition": [[0.1, 0.2, 0.3], [0.4, 0.6, rise_top]],
            "fall_transition": [[0.1, 0.2, 0.25], [0.3, 0.5, fall_top]]}


@pytest.mark.parametrize("tables,limit", [
    (transitions(rise_top=TOP_SLEW + 1e-6), 0.02),
    (transitions(fall_top=TOP_SLEW + 1e-6), 0.02),
    (transitions(rise_top=TOP_SLEW, fall_top=TOP_SLEW), 0.03),
])
def test_max_capacitance(tables, limit):
    assert writer.max_capacitance(LOADS, [tables], TOP_SLEW) == limit


def test_max_capacitance_worst_arc_in_either_order():
    fast, slow = transitions(), transitions(fall_top=TOP_SLEW + 1e-6)
    assert writer.max_capacitance(LOADS, [fast, slow], TOP_SLEW) == 0.02
    assert writer.max_capacitance(LOADS, [slow, fast], TOP_SLEW) == 0.02


def test_max_capacitance_first_row():
    tables = transitions()
    tables["rise_transition"][0][2] = TOP_SLEW + 1e-6
    assert writer.max_capacitance(LOADS, [tables], TOP_SLEW) == 0.02


def test_every_load_past_the_slew_index():
    tables = {"rise_transition": [[TOP_SLEW + 1e-6] * 3], "fall_transition": [[0.1] * 3]}
    with pytest.raises(CharacteriseError, match="^characterise: every load gives an output transition beyond"):
        writer.max_capacitance(LOADS, [tables], TOP_SLEW)


# SYNTHETIC CACHE
def raw_runs(slews, loads):
    """Runs of inv_x1 as characterise() caches them, with an output rise 3 ps slower than the fall."""
    runs = []
    for row, slew in enumerate(slews):
        results = {}
        for column, load in enumerate(loads):
            for edge, output_rises in (("rise", False), ("fall", True)):
                figures = {
                    "delay": (8 + 200 * slew + 4000 * load + (3 if output_rises else 0)) * 1e-12,
                    "slew": (0.02 + 8 * load + 0.1 * slew) * 1e-9,
                    "supply": -(load * 1e-12 * VDD + 2e-15) if output_rises else 0.5e-15,
                    "input": -3.6e-15 if edge == "rise" else 3.5e-15,
                    "before": -3e-11,
                    "after": -3e-11,
                    "final": VDD if output_rises else 0.0,
                }
                results.update({f"{column} {edge} {name}": value for name, value in figures.items()})
        runs.append({"what": "0", "slew": row, "results": results})
    runs.append({"what": "leakage", "slew": -1, "results": {"0 state leakage": 4e-11, "1 state leakage": 8e-11}})
    return runs


def write_cache(cache, netlists, **changes):
    entry = {"cell": "inv_x1", "corner": CORNER, "vdd": VDD, "temp": 27,
             "fingerprint": run.fingerprint(run.plan("inv_x1", CORNER, netlists), run.netlist_path(netlists, "inv_x1")),
             "slews": list(grid.SLEWS), "loads": list(grid.loads(1)), "runs": raw_runs(grid.SLEWS, grid.loads(1))}
    entry.update(changes)
    path = run.cache_path(cache, "inv_x1", CORNER)
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(json.dumps(entry, indent=1) + "\n")
    return path


def make_folders(base):
    netlists = base / "extracted"
    netlists.mkdir()
    (netlists / "inv_x1.spice").write_text(".subckt inv_x1 Y A VDD VSS\n.ends inv_x1\n")
    cache = base / "cache"
    write_cache(cache, netlists)
    return cache, netlists


def write_liberty(cache, netlists, out, lefs=(CASES / "inv_x1.lef",)):
    return writer.write(["inv_x1"], CORNER, cache, list(lefs), "synthetic", out, netlists)


def test_liberty_from_cache(tmp_path):
    cache, netlists = make_folders(tmp_path)
    cell = read(write_liberty(cache, netlists, tmp_path / "synthetic.lib"))["cells"]["inv_x1"]
    assert cell["area"] == 9.6768
    assert cell["outputs"]["Y"] == {"function": "!A", "max_capacitance": 0.144}
    assert cell["inputs"]["A"]["rise_capacitance"] == pytest.approx(3.6e-15 / VDD * 1e12, rel=1e-5)
    assert cell["inputs"]["A"]["fall_capacitance"] == pytest.approx(3.5e-15 / VDD * 1e12, rel=1e-5)
    assert cell["leakage_states"] == [{"when": "!A", "value": 40.0}, {"when": "A", "value": 80.0}]

    (arc,) = cell["arcs"]
    assert arc["timing_sense"] == "negative_unate"
    stated = grid.STATED_SLEW, grid.STATED_LOAD
    assert lookup(arc["tables"]["cell_rise"], *stated) == pytest.approx((8 + 200 * 0.04 + 4000 * 0.0045 + 3) * 1e-3)
    assert lookup(arc["tables"]["cell_fall"], *stated) == pytest.approx((8 + 200 * 0.04 + 4000 * 0.0045) * 1e-3)
    (power,) = cell["power"]
    assert lookup(power["fall_power"], *stated) < 0 < lookup(power["rise_power"], *stated)


# LIBRARY DEFAULTS FROM THE KIT
def kit_header(tmp_path, old, new):
    source = writer.kit_liberty(CORNER).read_text(encoding="latin-1")
    header = source[:source.index("\n  cell (")] + "\n  cell (x) {\n    area : 1;\n  }\n}\n"
    assert old in header
    path = tmp_path / "kit.lib"
    path.write_text(header.replace(old, new))
    return path


def test_library_defaults_come_from_the_kit(tmp_path):
    cache, netlists = make_folders(tmp_path)
    kit_file = kit_header(tmp_path, "default_max_fanout : 8;", "default_max_fanout : 6;")
    written = writer.write(["inv_x1"], CORNER, cache, [CASES / "inv_x1.lef"], "synthetic", tmp_path / "out.lib",
                           netlists, kit_file).read_text()
    assert "  default_max_fanout : 6;\n" in written
    assert "  default_max_capacitance : 0.3;\n" in written
    assert "default_wire_load" not in written


@pytest.mark.parametrize("old,new,message", [
    ("  default_max_fanout : 8;\n", "", "sets no default_max_fanout"),
    ("default_max_fanout : 8;", "default_max_fanout : eight;", "default_max_fanout as 'eight', not a number"),
    ("default_max_capacitance : 0.3;", "default_max_capacitance : ;", "default_max_capacitance as ';', not a number"),
    ("capacitive_load_unit (1,pf);", "capacitive_load_unit (1,pf;", "not Liberty at line"),
])
def test_kit_defaults_missing_or_garbled(tmp_path, old, new, message):
    cache, netlists = make_folders(tmp_path)
    kit_file = kit_header(tmp_path, old, new)
    with pytest.raises(CharacteriseError, match=re.escape(message)):
        writer.write(["inv_x1"], CORNER, cache, [CASES / "inv_x1.lef"], "synthetic", tmp_path / "out.lib", netlists,
                     kit_file)


def test_kit_liberty_absent(tmp_path):
    cache, netlists = make_folders(tmp_path)
    with pytest.raises(CharacteriseError, match="no such file"):
        writer.write(["inv_x1"], CORNER, cache, [CASES / "inv_x1.lef"], "synthetic", tmp_path / "out.lib", netlists,
                     tmp_path / "absent.lib")


@pytest.mark.parametrize("name", sorted(CORNERS))
def test_committed_liberty_has_the_kit_fanout_limit(name):
    kit_fanout = writer.kit_defaults(writer.kit_liberty(name))["default_max_fanout"]
    files = sorted((ROOT / "views" / "lib").glob(f"*_{name}.lib"))
    if name in CI_CORNERS:
        assert len(files) == 2
    for path in files:
        found = re.findall(r"^  default_max_fanout : (\S+);$", path.read_text(), re.M)
        assert found == [f"{kit_fanout:g}"], path.name


def remove_cache(cache, netlists):
    run.cache_path(cache, "inv_x1", CORNER).unlink()


def garble_json(cache, netlists):
    run.cache_path(cache, "inv_x1", CORNER).write_text('{"cell": "inv_x1", "corner": ')


def drop_result(cache, netlists):
    path = run.cache_path(cache, "inv_x1", CORNER)
    entry = json.loads(path.read_text())
    del entry["runs"][3]["results"]["1 fall supply"]
    path.write_text(json.dumps(entry))


def kit_grid(cache, netlists):
    write_cache(cache, netlists, slews=[0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074])


def extract_again(cache, netlists):
    (netlists / "inv_x1.spice").write_text(".subckt inv_x1 Y A VDD VSS\n* extracted again\n.ends inv_x1\n")


def other_decks(cache, netlists):
    write_cache(cache, netlists, fingerprint="0000000000000000")


@pytest.mark.parametrize("spoil,says", [
    (remove_cache, "no characterisation of inv_x1 at typ_1p20V_27C"),
    (garble_json, "is not readable JSON"),
    (drop_result, "the cache of inv_x1 at typ_1p20V_27C is garbled: KeyError((1, 'fall', 'supply'))"),
    (kit_grid, "the cache of inv_x1 at typ_1p20V_27C was made on another grid"),
    (extract_again, "the characterisation of inv_x1 at typ_1p20V_27C is older than its netlist or its decks"),
    (other_decks, "the characterisation of inv_x1 at typ_1p20V_27C is older than its netlist or its decks"),
])
def test_cache_refused(spoil, says, tmp_path):
    cache, netlists = make_folders(tmp_path)
    spoil(cache, netlists)
    out = tmp_path / "synthetic.lib"
    with pytest.raises(CharacteriseError, match="^characterise: .*" + re.escape(says)):
        write_liberty(cache, netlists, out)
    assert not out.exists()


def binary_cache(cache, netlists):
    run.cache_path(cache, "inv_x1", CORNER).write_bytes(garbage())


def list_cache(cache, netlists):
    run.cache_path(cache, "inv_x1", CORNER).write_text("[]\n")


def text_results(cache, netlists):
    path = run.cache_path(cache, "inv_x1", CORNER)
    entry = json.loads(path.read_text())
    entry["runs"][0]["results"] = "garbled"
    path.write_text(json.dumps(entry))


@pytest.mark.parametrize("spoil", [binary_cache, list_cache, text_results])
def test_garbled_cache_without_traceback(spoil, tmp_path):
    cache, netlists = make_folders(tmp_path)
    spoil(cache, netlists)
    out = tmp_path / "synthetic.lib"
    with pytest.raises(CharacteriseError, match="^characterise: .*inv_x1"):
        write_liberty(cache, netlists, out)
    assert not out.exists()


@pytest.mark.parametrize("lef,says", [(CASES / "tiehi.lef", "no LEF MACRO for inv_x1"),
                                      (CASES / "missing.lef", "no LEF")])
def test_lef_refused(lef, says, tmp_path):
    cache, netlists = make_folders(tmp_path)
    out = tmp_path / "synthetic.lib"
    with pytest.raises(CharacteriseError, match="^characterise: " + re.escape(says)):
        write_liberty(cache, netlists, out, lefs=[lef])
    assert not out.exists()


def test_liberty_command_refuses_a_missing_cache(tmp_path):
    cache, netlists = make_folders(tmp_path)
    remove_cache(cache, netlists)
    out = tmp_path / "synthetic.lib"
    done = subprocess.run([sys.executable, "-m", "mesoring", "liberty", "--corner", CORNER, "--library", "synthetic",
                           "--lef", str(CASES / "inv_x1.lef"), "--netlists", str(netlists), "--cache", str(cache),
                           "--out", str(out), "inv_x1"], capture_output=True, text=True, timeout=60)
    assert done.returncode == 1
    assert done.stderr.startswith("characterise: no characterisation of inv_x1 at typ_1p20V_27C")
    assert not out.exists()


# CLOCK PIN REPORT
def test_clock_report(tmp_path):
    path = run.cache_path(tmp_path, FLOP, CORNER)
    path.parent.mkdir(parents=True)
    results = {"0 rise input": -3.6e-15, "0 fall input": 3.3e-15}
    path.write_text(json.dumps({"cell": FLOP, "corner": CORNER, "runs": [{"what": "clock", "slew": 1,
                                                                         "results": results}]}))
    out = writer.clock_report(tmp_path, [CORNER], tmp_path / "clock.csv")
    assert out.read_text() == "cell,corner,rise_fF,fall_fF\nsg13g2_dfrbp_1,typ_1p20V_27C,3.0000,2.7500\n"


def test_clock_report_without_a_cache(tmp_path):
    with pytest.raises(CharacteriseError, match="^characterise: no characterisation of sg13g2_dfrbp_1"):
        writer.clock_report(tmp_path, [CORNER], tmp_path / "clock.csv")
    assert not (tmp_path / "clock.csv").exists()


# OPENSTA LIMIT CHECKS
@pytest.fixture(scope="module")
def synthetic_liberty(tmp_path_factory):
    base = tmp_path_factory.mktemp("synthetic")
    cache, netlists = make_folders(base)
    return write_liberty(cache, netlists, base / "synthetic.lib")


@pytest.fixture(scope="module")
def limits(synthetic_liberty):
    cell = read(synthetic_liberty)["cells"]["inv_x1"]
    return cell["outputs"]["Y"]["max_capacitance"], cell["inputs"]["A"]["max_transition"]


def violations(liberty, folder, load, transition):
    script = folder / "limits.tcl"
    script.write_text("\n".join([
        f"read_liberty {liberty}",
        f"read_verilog {CASES / 'one_inverter.v'}",
        "link_design one_inverter",
        f"set_load {load:.6g} [get_ports out]",
        f"set_input_transition {transition:.6g} [get_ports in]",
        "report_check_types -max_capacitance -max_slew -violators",
        'puts "limits checked"',
    ]) + "\n")
    done = subprocess.run(["sta", "-no_init", "-no_splash", "-exit", str(script)], capture_output=True, text=True,
                          timeout=60)
    output = done.stdout + done.stderr
    assert done.returncode == 0 and "limits checked" in output and "Error" not in output, output
    found, check = [], None
    for line in output.splitlines():
        if line in ("max capacitance", "max slew"):
            check = line
        elif line.endswith("(VIOLATED)"):
            found.append((check, line.split()[0]))
    return found


def test_synthetic_limits(limits):
    assert limits == (0.144, 2.5074)


# OpenSTA takes a capacitance slack within 1 fF of zero as met, so the load that must be reported is 1.1 fF over.
@pytest.mark.parametrize("over,reported", [
    (0.0011, [("max capacitance", "u1/Y")]),
    (0.0, []),
    pytest.param(0.0001, [("max capacitance", "u1/Y")], marks=pytest.mark.xfail(
        strict=True, raises=AssertionError,
        reason="listed miss: OpenSTA -violators does not report a load less than 1 fF over max_capacitance")),
])
def test_sta_max_capacitance(synthetic_liberty, limits, over, reported, tmp_path):
    assert violations(synthetic_liberty, tmp_path, limits[0] + over, 0.04) == reported


@pytest.mark.parametrize("over,reported", [(0.0001, [("max slew", "u1/A")]), (0.0, [])])
def test_sta_max_transition(synthetic_liberty, limits, over, reported, tmp_path):
    assert violations(synthetic_liberty, tmp_path, 0.0045, limits[1] + over) == reported


@pytest.mark.parametrize("name", ["tiehi", "fill"])
def test_cache_on_another_grid_is_stale_for_cells_whose_decks_ignore_it(name, tmp_path):
    # A tie or fill cell's leakage decks do not change with the slew index, so its fingerprint alone would call
    # a cache of the old grid fresh, and the writer would then refuse it
    netlists = tmp_path / "extracted"
    netlists.mkdir()
    (netlists / f"{name}.spice").write_text(f".subckt {name} L_HI L_LO VDD VSS\n.ends {name}\n")
    jobs = run.plan(name, CORNER, netlists)
    path = run.cache_path(tmp_path / "cache", name, CORNER)
    path.parent.mkdir(parents=True)
    entry = {"cell": name, "corner": CORNER, "fingerprint": run.fingerprint(jobs, run.netlist_path(netlists, name)),
             "slews": list(grid.SLEWS), "loads": list(grid.loads(run.find_cell(name).drive)), "runs": []}
    path.write_text(json.dumps(entry))
    assert run.fresh(tmp_path / "cache", name, CORNER, netlists, jobs)
    path.write_text(json.dumps(dict(entry, slews=list(grid.SLEWS[1:]))))
    assert not run.fresh(tmp_path / "cache", name, CORNER, netlists, jobs)
