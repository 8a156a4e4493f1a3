from pathlib import Path

import pytest

from mesoring.rings import ring

ROOT = Path(__file__).resolve().parent.parent
LEF = ROOT / "build" / "views" / "lef"
CDL = ROOT / "build" / "views" / "cdl"


def inverters(result):
    return [item for item in result.instances if item.name.startswith("stage")]


# INSTANCE LIST
@pytest.mark.parametrize("drive", ring.DRIVES)
def test_every_ring_has_n_odd_stages(drive):
    assert ring.STAGES % 2 == 1
    for own in (True, False):
        result = ring.ring(drive, own)
        assert result.stages == ring.STAGES
        assert len(inverters(result)) == ring.STAGES - 1
        enables = [item for item in result.instances if item.master == ring.ENABLE]
        assert len(enables) == 1
        assert enables[0].pins == {"A": "EN", "B": f"s{ring.STAGES - 1}", "Y": "s0"}


@pytest.mark.parametrize("drive", ring.DRIVES)
def test_ring_and_twin_share_order_and_fold(drive):
    own, twin = ring.ring(drive, True), ring.ring(drive, False)
    assert [item.name for item in own.instances] == [item.name for item in twin.instances]
    for mine, theirs in zip(own.instances, twin.instances):
        assert mine.pins == theirs.pins
        assert (mine.row, mine.column) == (theirs.row, theirs.column)
    assert {item.master for item in inverters(own)} == {f"inv_x{drive}"}
    assert {item.master for item in inverters(twin)} == {f"sg13g2_inv_{drive}"}


def test_stages_close_one_loop():
    result = ring.ring(1, True)
    drivers = {}
    for item in result.instances:
        output = item.pins.get("Y")
        if output in result.stage_nets:
            assert output not in drivers
            drivers[output] = item
    assert sorted(drivers) == sorted(result.stage_nets)
    net, seen = "s0", []
    for _ in range(result.stages):
        seen.append(net)
        receivers = [item for item in result.instances if item.row != "divider" and net in
                     (item.pins.get("A"), item.pins.get("B"))]
        assert len(receivers) == 1
        net = receivers[0].pins["Y"]
    assert net == "s0" and len(set(seen)) == result.stages


def test_fold_turns_over_the_enable_row():
    cells = {"inv_x4": ring.Footprint(3.36), ring.ENABLE: ring.Footprint(1.92), ring.FLOP: ring.Footprint(13.92),
             ring.OUTPUT_BUFFER: ring.Footprint(2.40)}
    result = ring.ring(4, True, footprints=cells)
    by_name = {item.name: item for item in result.instances}
    last = f"stage{result.stages - 1}"
    assert by_name["stage1"].row == "out" and by_name[last].row == "back"
    assert by_name["stage1"].x == by_name[last].x == by_name["enable"].x
    half = (result.stages - 1) // 2
    assert by_name[f"stage{half}"].x == by_name[f"stage{half + 1}"].x


@pytest.mark.parametrize("input_left", [True, False])
def test_outputs_face_the_next_input(input_left):
    cells = {"inv_x2": ring.Footprint(2.40, input_left), ring.ENABLE: ring.Footprint(1.92),
             ring.FLOP: ring.Footprint(13.92), ring.OUTPUT_BUFFER: ring.Footprint(2.40)}
    result = ring.ring(2, True, footprints=cells)
    turned = {item.row: item.mirrored for item in result.instances if item.row in ("out", "back")}
    assert turned == {"out": not input_left, "back": input_left}
    orientations = {item.row: item.orientation for item in result.instances if item.row in ("out", "back")}
    assert set(orientations.values()) == {"MX", "R180"}


def test_kit_and_own_footprints_read_from_lef():
    cells = ring.library_footprints(LEF)
    assert cells["inv_x1"].width == pytest.approx(1.92) and cells["inv_x1"].input_left
    assert cells["sg13g2_inv_16"].width == pytest.approx(9.12) and not cells["sg13g2_inv_16"].input_left
    assert cells[ring.FLOP].width == pytest.approx(13.92)


def test_divider_runs_on_its_own_supply():
    result = ring.ring(2, False)
    flops = [item for item in result.instances if item.master == ring.FLOP]
    assert len(flops) == ring.DIVIDER
    assert flops[0].pins["CLK"] == "s0"
    assert all(item.supply == "VDD_DIV" for item in result.instances if item.row == "divider")
    assert all(item.supply == "VDD" for item in result.instances if item.row != "divider")


# REFUSALS
@pytest.mark.parametrize("name", ["ring_x3", "ring_kit_32", "ring_y1", "ring_x", "ringx1"])
def test_garbled_drive_or_name_fails(name):
    with pytest.raises(ring.RingError, match="ring"):
        ring.parse_name(name)


def test_drive_outside_the_library_fails():
    with pytest.raises(ring.RingError, match="drive 3 is not one of"):
        ring.ring(3, True)


def test_missing_cell_fails(tmp_path):
    (tmp_path / "lef").mkdir()
    with pytest.raises(ring.RingError, match="footprint of inv_x1 is unknown"):
        ring.write(["ring_x1"], tmp_path / "rtl", tmp_path / "build", tmp_path / "lef", CDL)


def test_missing_schematic_fails(tmp_path):
    (tmp_path / "cdl").mkdir()
    with pytest.raises(ring.RingError, match="no subcircuit inv_x2|inv_x2.cdl"):
        ring.cdl(ring.ring(2, True), tmp_path / "cdl")


# VIEWS
def test_schematic_holds_the_inverter_and_every_instance():
    if not (CDL / "inv_x1.cdl").is_file():
        pytest.fail(f"{CDL / 'inv_x1.cdl'} is missing; run make PDK=ihp-sg13g2 cells first")
    text = ring.cdl(ring.ring(1, True), CDL)
    assert ".SUBCKT inv_x1 " in text and ".SUBCKT ring_x1 EN OUT VDD VDD_DIV VSS" in text
    assert text.count("sg13g2_nand2_1") == 1
    assert "Xdiv1 q1 d1 s0 d1 EN VDD_DIV VSS sg13g2_dfrbp_1" in text


def test_committed_verilog_is_current(tmp_path):
    if not (LEF / "inv_x1.lef").is_file():
        pytest.fail(f"{LEF / 'inv_x1.lef'} is missing; run make PDK=ihp-sg13g2 cells first")
    ring.write(ring.all_names(), tmp_path / "rtl", tmp_path / "build", LEF, CDL)
    for name in ring.all_names():
        committed = ROOT / "rtl" / f"{name}.v"
        assert committed.read_text() == (tmp_path / "rtl" / f"{name}.v").read_text(), \
            f"{committed} differs from what mesoring ring writes; run it and commit rtl/"


def test_unconnected_port_fails():
    result = ring.ring(1, False)
    del result.instances[-1].pins["A"]
    with pytest.raises(ring.RingError, match="outbuf: sg13g2_buf_2 has the ports X A VDD VSS, and A is not connected"):
        ring.cdl(result)
