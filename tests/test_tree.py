import copy
import json
import re
import shutil
from pathlib import Path

import pytest

from mesoring.analysis import tree
from mesoring.analysis.tree import Cells, Net, Point, TreeError

FIXTURES = Path(__file__).parent / "fixtures" / "clock_stage"
CORNER = "typ_1p20V_25C"
LIBERTY = ["sg13g2_stdcell_typ_1p20V_25C.lib", "mesoring_typ_1p20V_27C.lib", "mesoring_drives_typ_1p20V_27C.lib"]
LEAF = "     4   20.8289    0.0184    0.0890    0.3265 ^ clkbuf_5_20__f_clk/X (clkbuf_x16)"
SIGNOFF_MEAN = 0.3083  # ns, the figure written into the test's report.json


def timing_folder(tmp_path, report=None):
    """The fixture laid out as signoff's OUT/timing/func/CORNER, its sta.tcl naming the copies."""
    folder = tmp_path / "run" / "timing" / "func" / CORNER
    shutil.copytree(FIXTURES, folder)
    settings = {"libs": "[list " + " ".join(f'"{folder / name}"' for name in LIBERTY) + "]",
                "odb": f'"{tmp_path / "final.odb"}"',
                "spef": f'"{folder / f"{CORNER}.spef"}"',
                "sdc": f'[list "{tmp_path / "shift_chain.sdc"}"]'}
    script = (folder / "sta.tcl").read_text()
    for key, value in settings.items():
        script = re.sub(rf"^set ::so::{key} .*$", lambda _: f"set ::so::{key} {value}", script, count=1, flags=re.M)
    (folder / "sta.tcl").write_text(script)
    if report is not None:
        (folder / "setup.rpt").write_text(report)
    (tmp_path / "run" / "report.json").write_text(
        json.dumps({"figures": {f"clock_arrival_clk_func_{CORNER}_ns": SIGNOFF_MEAN}}))
    return folder


def with_leaf_delay(delay):
    """The fixture report with the leaf buffer's delay of the first path replaced."""
    text = (FIXTURES / "setup.rpt").read_text()
    assert LEAF in text
    return text.replace(LEAF, LEAF.replace("0.0890", f"{delay:.4f}"), 1)


def near(value, rel=1e-6):
    # pytest.approx also passes anything within 1e-12, which would take in every capacitance and delay in SI units
    return pytest.approx(value, rel=rel, abs=0)


@pytest.fixture(scope="module")
def cells():
    return Cells([FIXTURES / name for name in LIBERTY])


# TIMING REPORT
def test_read_paths_of_the_fixture():
    paths = tree.read_paths((FIXTURES / "setup.rpt").read_text())
    assert len(paths) == 12
    assert {kind for kind, _ in paths} == {"max"}

    launch, capture = paths[0][1]
    assert len(launch) == 12 and len(capture) == 5
    assert [point.pin for point in launch[:5]] == ["clk", "clkbuf_0_clk/X", "clkbuf_3_5_0_clk/X",
                                                   "clkbuf_5_20__f_clk/X", "release_sync[1]$_DFF_PN0_/CLK"]
    assert launch[-1].pin == "shift[33]$_DFF_PN0_/RESET_B"
    assert capture[-1].pin == "shift[33]$_DFF_PN0_/CLK"
    assert launch[3] == Point(4, 20.8289, 0.0184, 0.0890, 0.3265, "^", "clkbuf_5_20__f_clk/X", "clkbuf_x16")
    assert (launch[4].fanout, launch[4].cap, launch[4].delay) == (None, None, 0.0005)

    # rst_n paths are timed by set_max_delay, so they have no clock segment
    assert paths[5][1] == [] and paths[6][1] == []


FIRST = (FIXTURES / "setup.rpt").read_text().split("\n\n\nStartpoint: ")[0]
GARBLED = {
    "no path type": FIRST.replace("Path Type: max\n", ""),
    "no start point": FIRST.replace("Startpoint: ", "Start: ", 1),
    "no point": FIRST + "\n\nStartpoint: sin (input port)\nEndpoint: sout (output port)\nPath Type: max\n",
    "empty": "",
}


@pytest.mark.parametrize("name", GARBLED)
def test_read_paths_refuses_a_garbled_report(name):
    with pytest.raises(TreeError):
        tree.read_paths(GARBLED[name])


def point(pin, cell, fanout=1):
    return Point(fanout, 10.0 if fanout else None, 0.02, 0.05, 0.1, "^", pin, cell)


def test_stages_of_the_fixture():
    launch = tree.read_paths((FIXTURES / "setup.rpt").read_text())[0][1][0]
    found = [(before.pin, stage.pin, sink.pin if sink else None) for before, stage, sink in tree.stages(launch)]
    assert found == [("clkbuf_0_clk/X", "clkbuf_3_5_0_clk/X", None),
                     ("clkbuf_3_5_0_clk/X", "clkbuf_5_20__f_clk/X", "release_sync[1]$_DFF_PN0_/CLK")]


def test_stages_need_a_clock_buffer_before():
    segment = [point("clk", "in"), point("root/X", "clkbuf_x16"), point("kit/X", "sg13g2_buf_1"),
               point("leaf/X", "clkbuf_x4"), point("flop/CLK", "sg13g2_dfrbpq_1", fanout=None)]
    assert tree.stages(segment) == []


def test_stages_take_no_driving_point_as_sink():
    segment = [point("root/X", "clkbuf_x16"), point("leaf/X", "clkbuf_x4"), point("gate/X", "sg13g2_and2_1")]
    [(before, stage, sink)] = tree.stages(segment)
    assert (before.pin, stage.pin, sink) == ("root/X", "leaf/X", None)


# PARASITICS
SPEF = """\
*SPEF "ieee 1481-1999"
*DESIGN "tiny"
*DIVIDER /
*DELIMITER :
*BUS_DELIMITER []
*T_UNIT 1 NS
*C_UNIT 1 {c_unit}
*R_UNIT 1 {r_unit}
*L_UNIT 1 HENRY

*NAME_MAP
*1 clknet_leaf
*2 clkbuf_leaf
*3 release_sync\\[1\\]$_DFF_PN0_

*D_NET *1 {total}
*CONN
*I *2:X O *D clkbuf_x16
*I *3:CLK I *D sg13g2_dfrbpq_1
*CAP
1 *1:1 {node}
2 *3:CLK {pin}
*RES
1 *2:X *1:1 {first}
2 *1:1 *3:CLK {second}
*END
"""
PICO = dict(c_unit="PF", r_unit="OHM", total=0.005, node=0.002, pin=0.001, first=10.0, second=20.0)
FEMTO = dict(c_unit="FF", r_unit="KOHM", total=5.0, node=2.0, pin=1.0, first=0.01, second=0.02)


def write_spef(tmp_path, text):
    path = tmp_path / "tiny.spef"
    path.write_text(text)
    return path


def test_read_spef_scales_its_units(tmp_path):
    pico = tree.read_spef(write_spef(tmp_path, SPEF.format(**PICO)))["clknet_leaf"]
    femto = tree.read_spef(write_spef(tmp_path, SPEF.format(**FEMTO)))["clknet_leaf"]
    sink = "release_sync[1]$_DFF_PN0_:CLK"
    for net in (pico, femto):
        assert net.total == near(5e-15)
        assert net.caps == {"clknet_leaf:1": near(2e-15), sink: near(1e-15)}
        assert net.resistors == [("clkbuf_leaf:X", "clknet_leaf:1", near(10.0)),
                                 ("clknet_leaf:1", sink, near(20.0))]
        assert net.pins == {"clkbuf_leaf:X": ("O", "clkbuf_x16"), sink: ("I", "sg13g2_dfrbpq_1")}


def test_read_spef_of_the_fixture():
    nets = tree.read_spef(FIXTURES / f"{CORNER}.spef")
    assert sorted(nets) == ["clknet_0_clk", "clknet_3_5_0_clk", "clknet_5_20__leaf_clk"]
    leaf = nets["clknet_5_20__leaf_clk"]
    assert leaf.total == near(0.00895151e-12)
    assert leaf.pins["release_sync[1]$_DFF_PN0_:CLK"] == ("I", "sg13g2_dfrbpq_1")
    assert tree.net_driven_by(nets, "clkbuf_5_20__f_clk:X") is leaf


UNREADABLE = {
    "unknown unit": SPEF.format(**dict(PICO, c_unit="NF")),
    "unreadable line": SPEF.format(**PICO).replace("2 *3:CLK 0.001", "2 *3:CLK 0.001 *L 0.3 0.1"),
    "unreadable net header": SPEF.format(**PICO).replace("*D_NET *1 0.005", "*D_NET *1"),
    "no net": SPEF.format(**PICO).split("*D_NET")[0],
}


@pytest.mark.parametrize("name", UNREADABLE)
def test_read_spef_refuses(tmp_path, name):
    with pytest.raises(TreeError):
        tree.read_spef(write_spef(tmp_path, UNREADABLE[name]))


def test_coupling_counts_at_the_node_of_this_net(tmp_path):
    text = SPEF.format(**PICO).replace("*RES", "3 *9:4 *1:1 0.003\n*RES")
    net = tree.read_spef(write_spef(tmp_path, text))["clknet_leaf"]
    delay = tree.elmore(net, "clkbuf_leaf:X", "release_sync[1]$_DFF_PN0_:CLK", {})
    assert delay == near(10.0 * (2e-15 + 3e-15 + 1e-15) + 20.0 * 1e-15)


# ELMORE
R1, R2, R3 = 30.0, 50.0, 70.0  # ohm
C1, C2, C3 = 2e-15, 3e-15, 5e-15  # F
PIN, OTHER_PIN = 4e-15, 6e-15  # F


def chain(*extra):
    resistors = [("drv:X", "n:1", R1), ("n:1", "snk:A", R2), *extra]
    return Net("net", 0.0, {}, {"n:1": C1, "snk:A": C2}, resistors)


def test_elmore_of_a_chain():
    delay = tree.elmore(chain(), "drv:X", "snk:A", {"snk:A": PIN})
    assert delay == near(R1 * (C1 + C2 + PIN) + R2 * (C2 + PIN))


def test_elmore_of_a_branch():
    net = chain(("n:1", "other:A", R3))
    net.caps["other:A"] = C3
    delay = tree.elmore(net, "drv:X", "snk:A", {"snk:A": PIN, "other:A": OTHER_PIN})
    assert delay == near(R1 * (C1 + C2 + PIN + C3 + OTHER_PIN) + R2 * (C2 + PIN))


def test_elmore_refuses_a_loop():
    with pytest.raises(TreeError):
        tree.elmore(chain(("snk:A", "drv:X", R3)), "drv:X", "snk:A", {})


def test_elmore_refuses_a_sink_with_no_resistor():
    with pytest.raises(TreeError):
        tree.elmore(chain(), "drv:X", "lost:A", {})


def test_elmore_refuses_a_sink_apart_from_the_driver():
    with pytest.raises(TreeError):
        tree.elmore(chain(("island:1", "lost:A", R3)), "drv:X", "lost:A", {})


# LIBERTY
def test_cell_delay_at_a_table_point(cells):
    # clkbuf_x16 cell_rise, row 0.0966 ns, column 0.072 pF
    assert cells.delay("clkbuf_x16", "rise", 0.0966e-9, 0.072e-12) == near(0.101594e-9, rel=1e-9)


def test_cell_delay_between_table_points(cells):
    # clkbuf_x16 cell_rise between rows 0.04 and 0.0966 ns and columns 0.016 and 0.072 pF
    slew, load = 0.0723, 0.02082891
    down = (slew - 0.04) / (0.0966 - 0.04)
    across = (load - 0.016) / (0.072 - 0.016)
    top = 0.0661784 + across * (0.0763957 - 0.0661784)
    bottom = 0.0914418 + across * (0.101594 - 0.0914418)
    expected = top + down * (bottom - top)
    assert cells.delay("clkbuf_x16", "rise", slew * 1e-9, load * 1e-12) == near(expected * 1e-9, rel=1e-9)


def test_pin_caps_are_edge_specific(cells):
    assert cells.pin_cap("sg13g2_dfrbpq_1", "CLK", "rise") == near(0.00296935e-12)
    assert cells.pin_cap("sg13g2_dfrbpq_1", "CLK", "fall") == near(0.00253673e-12)
    assert cells.pin_cap("clkbuf_x4", "A", "rise") == near(0.00412288e-12)


def test_cell_delay_refuses_a_missing_cell(cells):
    # sg13g2_buf_4 is in the kit's Liberty but not in the cut one
    with pytest.raises(TreeError):
        cells.delay("sg13g2_buf_4", "rise", 0.05e-9, 0.02e-12)


def test_cell_delay_refuses_a_missing_table(cells):
    trimmed = copy.deepcopy(cells)
    del trimmed.cells["clkbuf_x4"]["arcs"][0]["tables"]["cell_fall"]
    assert trimmed.delay("clkbuf_x4", "rise", 0.05e-9, 0.02e-12) > 0
    with pytest.raises(TreeError):
        trimmed.delay("clkbuf_x4", "fall", 0.05e-9, 0.02e-12)


def test_cell_delay_refuses_a_cell_without_a_buffer_arc(cells):
    with pytest.raises(TreeError):
        cells.delay("sg13g2_dfrbpq_1", "rise", 0.05e-9, 0.02e-12)


PLAIN_CAP = """\
library (plain) {
  delay_model : table_lookup;
  capacitive_load_unit (1,pf);
  leakage_power_unit : "1pW";
  time_unit : "1ns";
  voltage_unit : "1V";
  cell (plain_buf) {
    pin (A) {
      direction : input;
      capacitance : 0.004;
    }
  }
}
"""


def test_pin_cap_falls_back_to_capacitance(tmp_path):
    path = tmp_path / "plain.lib"
    path.write_text(PLAIN_CAP)
    assert Cells([path]).pin_cap("plain_buf", "A", "rise") == near(0.004e-12)


# STAGES
def test_worked_stages_of_the_fixture(tmp_path):
    folder = timing_folder(tmp_path)
    trunk, leaf = tree.worked_stages(folder, tree.session(folder))

    assert (trunk["buffer"], trunk["master"], trunk["edge"], trunk["sink"]) == (
        "clkbuf_3_5_0_clk", "clkbuf_x4", "rise", "")
    assert trunk["hand_ns"] == pytest.approx(0.12641, rel=5e-4)
    assert trunk["error"] == pytest.approx(0.0137, abs=5e-4)
    assert trunk["swapped_error"] == pytest.approx(0.0669, abs=5e-4)

    assert (leaf["buffer"], leaf["master"], leaf["edge"], leaf["sink"]) == (
        "clkbuf_5_20__f_clk", "clkbuf_x16", "rise", "release_sync[1]$_DFF_PN0_/CLK")
    assert leaf["derate"] == 1.05
    assert (leaf["input_slew_ns"], leaf["reported_ns"]) == (0.0723, pytest.approx(0.0895))
    assert leaf["load_fF"] == pytest.approx(20.83, abs=0.005)
    assert leaf["wire_in_ns"] == pytest.approx(0.00324, abs=5e-6)
    assert leaf["cell_ns"] == pytest.approx(0.0815, abs=5e-5)
    assert leaf["wire_out_ns"] == pytest.approx(0.00051, abs=5e-6)
    assert leaf["hand_ns"] == pytest.approx(0.08948, rel=5e-4)
    assert leaf["error"] == pytest.approx(-0.0003, abs=5e-4)
    assert leaf["swapped_error"] == pytest.approx(-0.0152, abs=5e-4)


def test_doubled_leaf_stage_is_caught(tmp_path):
    folder = timing_folder(tmp_path, with_leaf_delay(2 * 0.0890))
    trunk, leaf = tree.worked_stages(folder, tree.session(folder))
    assert trunk["error"] == pytest.approx(0.0137, abs=5e-4)
    assert leaf["reported_ns"] == pytest.approx(0.1785)
    assert leaf["error"] == pytest.approx(-0.5, abs=0.01)
    assert abs(leaf["error"]) > tree.LIMIT


def test_leaf_stage_at_the_other_edge_is_caught(tmp_path):
    folder = timing_folder(tmp_path)
    swapped = tree.worked_stages(folder, tree.session(folder))[1]["swapped_ns"]
    folder = timing_folder(tmp_path / "swapped", with_leaf_delay(swapped - 0.0005))
    leaf = tree.worked_stages(folder, tree.session(folder))[1]
    assert abs(leaf["error"]) <= tree.LIMIT
    assert abs(leaf["error"]) > abs(leaf["swapped_error"])


def test_stage_inside_a_hierarchy(cells):
    nets = {"into": Net("into", 1e-15, {"top/root:X": ("O", "clkbuf_x16"), "top/leaf:A": ("I", "clkbuf_x16")},
                        {}, [("top/root:X", "top/leaf:A", R1)]),
            "out": Net("out", 1e-15, {"top/leaf:X": ("O", "clkbuf_x16"), "flop:CLK": ("I", "sg13g2_dfrbpq_1")},
                       {}, [("top/leaf:X", "flop:CLK", R2)])}
    before = point("top/root/X", "clkbuf_x16")
    stage = point("top/leaf/X", "clkbuf_x16")
    sink = point("flop/CLK", "sg13g2_dfrbpq_1", fanout=None)
    row = tree.work(before, stage, sink, "max", nets, cells, {"early": 0.95, "late": 1.05})
    assert row["buffer"] == "top/leaf"


# MAIN
# main reads the clock pins through OpenROAD before it judges the stages, so the sink part is stood in for here
def stand_in_for_openroad(monkeypatch):
    text = tree_text((3, 3), [SIGNOFF_MEAN] * 6)
    monkeypatch.setattr(tree, "run_sinks", lambda setting, root, work_folder: text)


def test_main_passes_the_fixture(tmp_path, monkeypatch, capsys):
    stand_in_for_openroad(monkeypatch)
    out = tmp_path / "clock.json"
    assert tree.main(["--timing", str(timing_folder(tmp_path)), "--out", str(out)]) == 0
    assert "error -0.03%, swapped edge -1.52%: ok" in capsys.readouterr().out
    assert len(json.loads(out.read_text())["stages"]) == 2


@pytest.mark.parametrize("delay", [2 * 0.0890, None], ids=["doubled", "other edge"])
def test_main_fails_a_missed_stage(tmp_path, monkeypatch, capsys, delay):
    stand_in_for_openroad(monkeypatch)
    if delay is None:
        folder = timing_folder(tmp_path / "first")
        delay = tree.worked_stages(folder, tree.session(folder))[1]["swapped_ns"] - 0.0005
    folder = timing_folder(tmp_path, with_leaf_delay(delay))
    assert tree.main(["--timing", str(folder), "--out", str(tmp_path / "clock.json")]) == 1
    output = capsys.readouterr()
    assert "clkbuf_5_20__f_clk" in output.out and ": MISS" in output.out
    assert "1 of 2 stages" in output.err


# SESSION
def test_session_of_the_fixture(tmp_path):
    folder = timing_folder(tmp_path)
    setting = tree.session(folder)
    assert [Path(path).name for path in setting.libs] == LIBERTY
    assert Path(setting.spef).name == f"{CORNER}.spef"
    assert setting.derates == {"early": 0.95, "late": 1.05}


def test_session_needs_sta_tcl(tmp_path):
    with pytest.raises(TreeError):
        tree.session(tmp_path)


@pytest.mark.parametrize("spef", ["", 'set ::so::spef ""\n'], ids=["no line", "empty"])
def test_session_needs_a_spef(tmp_path, spef):
    folder = timing_folder(tmp_path)
    script = folder / "sta.tcl"
    script.write_text(re.sub(r"^set ::so::spef .*\n", spef, script.read_text(), flags=re.M))
    with pytest.raises(TreeError):
        tree.session(folder)


def test_session_needs_the_derates(tmp_path):
    folder = timing_folder(tmp_path)
    sdc = folder / "effective.sdc"
    sdc.write_text(re.sub(r"^set_timing_derate .*\n", "", sdc.read_text(), flags=re.M))
    with pytest.raises(TreeError):
        tree.session(folder)


# TREE
def tree_text(fanouts, latencies=None, slews=None):
    """OpenROAD's lines for a root clkbuf_x16 on clk driving one clkbuf_x4 per fanout, each driving flip-flops."""
    lines = ["port clk clk", "pin root clkbuf_x16 A INPUT clk", "pin root clkbuf_x16 X OUTPUT trunk"]
    count = 0
    for branch, fanout in enumerate(fanouts):
        lines += [f"pin branch{branch} clkbuf_x4 A INPUT trunk", f"pin branch{branch} clkbuf_x4 X OUTPUT leaf{branch}"]
        for index in range(fanout):
            flop = f"flop{branch}_{index}"
            latency = latencies[count] if latencies else 0.3
            rise, fall = slews[count] if slews else (0.02, 0.018)
            lines += [f"pin {flop} sg13g2_dfrbpq_1 CLK INPUT leaf{branch}",
                      f"sink {flop}/CLK {latency + 0.002:.4f} {latency - 0.002:.4f} {rise} {fall}"]
            count += 1
    return "\n".join(lines + ["end"]) + "\n"


def test_tree_levels_and_fanouts():
    sinks, pins, ports = tree.read_sinks(tree_text((3, 3)))
    assert len(sinks) == 6
    assert sinks["flop0_0/CLK"] == {"latency": pytest.approx(0.3), "late": 0.302, "early": 0.298, "slew": 0.02}
    levels, fanouts = tree.tree_levels(pins, ports)
    assert levels == [{"clkbuf_x16": 1}, {"clkbuf_x4": 2}]
    assert fanouts == {"root": 2, "branch0": 3, "branch1": 3}


@pytest.mark.parametrize("fanouts, widest", [((2, 5), "branch1"), ((5, 2), "branch0")])
def test_largest_fanout(fanouts, widest):
    figures = tree.tree_figures(*tree.read_sinks(tree_text(fanouts)))
    assert (figures["largest_fanout"], figures["largest_fanout_buffer"]) == (5, widest)


LATENCIES = [0.31, 0.35, 0.30, 0.33, 0.32, 0.34]


@pytest.mark.parametrize("latencies", [LATENCIES, LATENCIES[::-1]], ids=["given", "reversed"])
def test_skew_and_slew(latencies):
    slews = [(0.02, 0.018)] * 4 + [(0.021, 0.025), (0.019, 0.02)]
    figures = tree.tree_figures(*tree.read_sinks(tree_text((3, 3), latencies, slews)))
    assert figures["latency_min_ns"] == pytest.approx(0.30)
    assert figures["latency_max_ns"] == pytest.approx(0.35)
    assert figures["skew_ns"] == pytest.approx(0.35 - 0.30)
    assert figures["latency_mean_ns"] == pytest.approx(sum(LATENCIES) / 6)
    assert figures["clock_pin_slew_ns"] == 0.025


@pytest.mark.parametrize("sign", [1, -1], ids=["above", "below"])
def test_mean_arrival_against_signoff(sign):
    found = tree.read_sinks(tree_text((3, 3)))
    figures = tree.tree_figures(*found, signoff_mean=0.3 + sign * 0.49e-3)
    assert figures["signoff_mean_ns"] == pytest.approx(0.3 + sign * 0.49e-3)
    with pytest.raises(TreeError):
        tree.tree_figures(*found, signoff_mean=0.3 + sign * 0.51e-3)


BROKEN = {
    "no sink": "\n".join(line for line in tree_text((3, 3)).splitlines() if not line.startswith("sink")),
    "no number": tree_text((3, 3)).replace("sink flop0_0/CLK 0.302", "sink flop0_0/CLK NULL"),
    "short sink": tree_text((3, 3)).replace(" 0.02 0.018\n", " 0.02\n", 1),
}


@pytest.mark.parametrize("name", BROKEN)
def test_read_sinks_refuses(name):
    with pytest.raises(TreeError):
        tree.read_sinks(BROKEN[name])


def test_tree_needs_the_clock_port():
    sinks, pins, ports = tree.read_sinks(tree_text((3, 3)).replace("port clk clk\n", "port sin clk\n"))
    with pytest.raises(TreeError):
        tree.tree_levels(pins, ports)


def test_tree_needs_a_buffer_on_the_clock():
    text = "port clk clk\npin flop sg13g2_dfrbpq_1 CLK INPUT clk\nsink flop/CLK 0.1 0.1 0.02 0.02\nend\n"
    sinks, pins, ports = tree.read_sinks(text)
    with pytest.raises(TreeError):
        tree.tree_levels(pins, ports)


# SIGNOFF FIGURE
def test_signoff_arrival(tmp_path):
    assert tree.signoff_arrival(timing_folder(tmp_path)) == SIGNOFF_MEAN


def test_signoff_arrival_needs_its_key(tmp_path):
    folder = timing_folder(tmp_path)
    (tmp_path / "run" / "report.json").write_text(json.dumps({"figures": {"clock_arrival_clk_func_other_ns": 0.3}}))
    with pytest.raises(TreeError):
        tree.signoff_arrival(folder)
