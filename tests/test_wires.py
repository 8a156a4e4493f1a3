import csv
from pathlib import Path
from types import SimpleNamespace

import klayout.db as db
import pytest

from extraction import ROOT, signoff_extract
from mesoring import kit
from mesoring.rings import ring, wires
from mesoring.rings.library import Library, LibraryError

CASES = Path(__file__).resolve().parent / "cases" / "wires"
HAND = CASES / "hand"
LIBERTY = CASES / "liberty"
PAIR = CASES / "pair"
HAND_WIRES = {"s0": 1.0, "s1": 1.0, "s2": 1.0, "s3": 1.99, "s4": 1.0}  # fF, as ring_under.spice holds them
INV_X1 = ROOT / "build" / "gds" / "inv_x1.gds"
KIT_CELLS = ("sg13g2_inv_1", ring.ENABLE, ring.FLOP)  # the kit cells on the stage nets of ring_kit_1 and ring_x1

PAIR_CONFIG = """\
kind = "analog"
kit = "ihp-sg13g2"

[library]
cells = ["inv_pair"]
layout = "{folder}/{{cell}}.gds"
schematic = "{schematics}/{{cell}}.cdl"
"""


# NETLISTS OF SIGNOFF EXTRACT, MADE FOR THE MODULE
@pytest.fixture(scope="module")
def cells(tmp_path_factory):
    """inv_x1 and the kit cells of the rings' stage nets, as signoff extracts them."""
    pairs = [("signoff/mesoring.toml", "inv_x1")] + [("signoff/kit_twins.toml", name) for name in KIT_CELLS]
    return signoff_extract(tmp_path_factory.mktemp("cells"), tmp_path_factory.mktemp("signoff"), pairs)


# THE ABUTTED PAIR, DRAWN AND EXTRACTED
def draw_pair(path):
    """Two abutted inv_x1, the first's Y joined to the second's A by a Metal2 jumper, as in the out row of ring_x1."""
    if not INV_X1.is_file():
        pytest.fail(f"{INV_X1} is missing; run make PDK=ihp-sg13g2 cells first")
    layout = db.Layout()
    layout.read(str(INV_X1))
    cell = layout.cell("inv_x1")
    pins = [shape.bbox() for shape in cell.shapes(layout.layer(*kit.layer("Metal2.pin"))).each()]
    labels = {shape.text.string: shape.text.trans.disp
              for shape in cell.shapes(layout.layer(*kit.layer("Metal2.text"))).each() if shape.is_text()}
    step = db.Vector(cell.bbox_per_layer(layout.layer(*kit.layer("prBoundary.boundary"))).width(), 0)

    pair = layout.create_cell("inv_pair")
    pair.insert(db.CellInstArray(cell.cell_index(), db.Trans()))
    pair.insert(db.CellInstArray(cell.cell_index(), db.Trans(step)))

    # jumper
    output = next(box for box in pins if box.contains(labels["Y"]))
    receiver = next(box for box in pins if box.contains(labels["A"])).moved(step)
    y, half = labels["Y"].y, output.width() // 2
    pair.shapes(layout.layer(*kit.layer("Metal2.drawing"))).insert(
        db.Box(output.left, y - half, receiver.right, y + half))

    # labels
    texts = pair.shapes(layout.layer(*kit.layer("Metal2.text")))
    texts.insert(db.Text("A", db.Trans(labels["A"])))
    texts.insert(db.Text("M", db.Trans(db.Vector((output.center().x + receiver.center().x) // 2, y))))
    texts.insert(db.Text("Y", db.Trans(labels["Y"] + step)))
    rails = layout.layer(*kit.layer("Metal1.text"))
    middle = db.Vector(step.x // 2, 0)
    for shape in cell.shapes(rails).each():
        if shape.is_text():
            pair.shapes(rails).insert(db.Text(shape.text.string, db.Trans(shape.text.trans.disp + middle)))

    layout.write(str(path))
    return path


@pytest.fixture(scope="module")
def pair(tmp_path_factory):
    """signoff extract's netlist of the drawn pair.

    signoff resolves a configuration's paths from the project root, so the configuration is written beside
    the layout and names the layout's folder in full.
    """
    folder = tmp_path_factory.mktemp("pair")
    draw_pair(folder / "inv_pair.gds")
    config = folder / "pair.toml"
    config.write_text(PAIR_CONFIG.format(folder=folder, schematics=PAIR.relative_to(ROOT)))
    extracted = signoff_extract(folder / "extracted", folder / "signoff", ((str(config), "inv_pair"),))
    return extracted / "inv_pair.spice"


def hand_ring():
    """Five stages: the nand of hand/nand.spice and four inverters of hand/inv.spice."""
    result = ring.Ring("ring_test", 1, False, 5, 1)
    result.instances.append(ring.Instance("enable", "nand", {"A": "EN", "B": "s4", "Y": "s0"}, "enable"))
    for index in range(1, 5):
        result.instances.append(ring.Instance(f"stage{index}", "inv", {"A": f"s{index - 1}", "Y": f"s{index}"}, "out"))
    return result


def subckt_lines(path):
    lines = Path(path).read_text().splitlines()
    start = next(number for number, text in enumerate(lines) if text.lower().startswith(".subckt"))
    end = next(number for number, text in enumerate(lines) if text.lower().startswith(".ends"))
    return lines[start].split()[2:], lines[start + 1:end]


def concatenate(result, cells, path, extra=None):
    """The flat netlist of the ring's stage-net cells, each as its own netlist has it, so with no wire.

    extra adds a capacitor to VSS of so many fF on each net it names.
    """
    lines = [f"* {result.name}: cell netlists joined without wire", f".subckt {result.name} EN OUT VDD VDD_DIV VSS"]
    for item in result.instances:
        if not set(item.pins.values()) & set(result.stage_nets):
            continue
        ports, body = subckt_lines(Path(cells) / f"{item.master}.spice")
        connected = dict(item.pins, VDD=item.supply, VSS="VSS")
        assert set(ports) <= set(connected), f"{item.master} has a port the test does not connect"

        def rename(net):
            return connected.get(net, f"x{item.name}_{net}")

        for text in body:
            words = text.split()
            if words[0].startswith("C"):
                lines.append(f"{words[0]}_{item.name} {rename(words[1])} {rename(words[2])} {words[3]}")
            elif words[0].startswith("X"):
                nets = [word for word in words[1:] if "=" not in word][:-1]
                rest = words[1 + len(nets):]
                lines.append(" ".join([f"{words[0]}_{item.name}"] + [rename(net) for net in nets] + rest))
    for net, value in (extra or {}).items():
        lines.append(f"Cwire_{net} {net} VSS {value}f")
    lines += [f".ends {result.name}", ""]
    Path(path).write_text("\n".join(lines))
    return path


def wire(net, value):
    return wires.StageWire(net, "driver.Y", ["receiver.A"], value + 1.0, 1.0)


# READING
@pytest.mark.parametrize("text,value", [("1.2f", 1.2e-15), ("5.4e-16", 5.4e-16), ("0.0018p", 1.8e-15),
                                        ("1.8fF", 1.8e-15), (".5f", 0.5e-15), ("3m", 3e-3), ("2MEG", 2e6),
                                        ("4e-3n", 4e-12), ("7", 7.0)])
def test_values_in_every_notation(text, value):
    assert wires.spice_value(text) == pytest.approx(value)


def test_loads_sum_every_capacitor_on_the_net():
    netlist = wires.read(HAND / "ring_under.spice", "ring_test")
    assert netlist.loads["s1"] == pytest.approx(2.1)
    assert netlist.loads["s3"] == pytest.approx(3.09), "the continued capacitor line"
    assert netlist.loads["s4"] == pytest.approx(1.8)
    assert netlist.ports == ["EN", "VDD", "VSS"]


def test_capacitor_from_a_net_to_itself_is_no_load(tmp_path):
    text = (HAND / "ring_under.spice").read_text().replace(".ends", "C7 s1 s1 1f\n.ends")
    (tmp_path / "ring_test.spice").write_text(text)
    assert wires.read(tmp_path / "ring_test.spice", "ring_test").loads["s1"] == pytest.approx(2.1)


def test_hand_ring_wires():
    found = wires.stage_wires(HAND / "ring_under.spice", hand_ring(), HAND)
    assert [item.net for item in found] == list(HAND_WIRES)
    for item in found:
        assert item.wire_fF == pytest.approx(HAND_WIRES[item.net]), item.net
    assert found[0].driver == "enable.Y"
    assert found[0].receivers == ["stage1.A"]
    assert found[4].receivers == ["enable.B"]
    assert found[4].cells_fF == pytest.approx(0.8)


# ZERO WIRE
@pytest.mark.parametrize("own", (True, False))
def test_cell_netlists_joined_give_no_wire(own, tmp_path, cells):
    result = ring.ring(1, own)
    flat = concatenate(result, cells, tmp_path / f"{result.name}.spice")
    found = wires.stage_wires(flat, result, cells)
    assert len(found) == ring.STAGES
    for item in found:
        assert item.wire_fF == pytest.approx(0, abs=1e-9), item.net
    assert found[0].receivers == ["stage1.A", "div1.CLK"]


def test_extracted_abutted_pair(pair, cells):
    joined = wires.read(pair, "inv_pair")
    cell = wires.read(cells / "inv_x1.spice", "inv_x1")
    assert joined.loads["A"] - cell.loads["A"] == pytest.approx(0, abs=0.005)
    assert joined.loads["Y"] - cell.loads["Y"] == pytest.approx(0, abs=0.005)

    # the jumper's own capacitance is less than what each pin loses by facing the other
    chain = SimpleNamespace(name="inv_pair", stage_nets=["M"],
                            instances=[ring.Instance("x1", "inv_x1", {"A": "A", "Y": "M"}, "out"),
                                       ring.Instance("x2", "inv_x1", {"A": "M", "Y": "Y"}, "out")])
    (middle,) = wires.stage_wires(pair, chain, cells)
    assert -wires.TOLERANCE < middle.wire_fF < 0
    assert middle.driver == "x1.Y" and middle.receivers == ["x2.A"]


# LARGEST AND MEDIAN
@pytest.mark.parametrize("name,ratio", [("ring_under", 1.99), ("ring_over", 2.01)])
def test_largest_over_the_median(name, ratio):
    summary = wires.Summary("ring_test", wires.stage_wires(HAND / f"{name}.spice", hand_ring(), HAND))
    assert summary.median == pytest.approx(1.0)
    assert summary.largest.net == "s3"
    assert summary.ratio == pytest.approx(ratio)


# LOOP SHARE
def stages(values):
    return [wire(f"s{index}", value) for index, value in enumerate(values)]


@pytest.mark.parametrize("difference,within", [(4.99, True), (5.01, False), (-4.99, True), (-5.01, False)])
def test_loop_share_at_the_limit(difference, within):
    twin = stages([1.0, 1.0, 1.0, 1.0])
    own = stages([1.0, 1.0 + difference / 2, 1.0, 1.0 + difference / 2])
    share = wires.loop_share(own, twin, 100.0)
    assert share == pytest.approx(difference / 100)
    assert wires.within_loop_limit(share) is within


def test_loop_share_of_unequal_rings_in_both_orders():
    small, large = stages([0.5, 0.5, 0.5]), stages([2.0, 0.5, 1.0])
    assert wires.loop_share(large, small, 50.0) == pytest.approx(0.04)
    assert wires.loop_share(small, large, 50.0) == pytest.approx(-0.04)
    assert wires.loop_share(large[::-1], small, 50.0) == pytest.approx(0.04)


@pytest.mark.parametrize("own,loop", [(stages([1.0, 1.0]), 50.0), (stages([1.0, 1.0, 1.0, 1.0]), 50.0),
                                      (stages([1.0, 1.0, 1.0]), 0.0)])
def test_loop_share_refuses(own, loop):
    with pytest.raises(wires.WireError):
        wires.loop_share(own, stages([1.0, 1.0, 1.0]), loop)


def test_loop_capacitance_by_hand():
    library = Library(LIBERTY, wires.LOOP_CORNER)
    twin = ring.ring(1, False)
    found = [wires.StageWire(net, "", [], 1.0, 0.0) for net in twin.stage_nets]
    for item, (_, receivers) in zip(found, (wires.connections(twin, net) for net in twin.stage_nets)):
        item.receivers = [f"{name}.{pin}" for name, _, pin in receivers]
    # 21 nets of 1 fF, 20 inverter inputs of 2.9 fF, the clock pin's mean 2.1 fF and the NAND's B 3.6 fF
    assert wires.loop_capacitance(twin, found, library) == pytest.approx(21 + 20 * 2.9 + 2.1 + 3.6)


def drive(number, share):
    return wires.DriveWires(number, stages([1.0 + share * 100]), stages([1.0]), 100.0)


@pytest.mark.parametrize("order", [1, -1])
def test_every_drive_outside_is_named(order, capsys):
    pairs = [drive(1, -0.06), drive(2, 0.01), drive(4, 0.07)][::order]
    text = wires.drive_table(pairs)
    outside = [item.drive for item in pairs if not item.within]
    assert sorted(outside) == [1, 4]
    with pytest.raises(SystemExit, match="wire of x(1, x4|4, x1) lies outside 5 %"):
        wires.judge(text, outside)
    assert wires.judge(text, []) == 0
    printed = [line.split() for line in capsys.readouterr().out.splitlines()]
    assert ["1", "-5.00", "1.00", "100.0", "-6.00", "no", "-6.000", "s0"] in printed


# WIRE FILES
def write_wires(path, rows, header=",".join(wires.COLUMNS)):
    path.write_text("\n".join([header, *rows]) + "\n")
    return path


def test_wire_file_read_back(tmp_path):
    rows = stages([1.0, 2.5])
    wires.write_csv(tmp_path / "ring.csv", rows)
    found = wires.read_csv(tmp_path / "ring.csv")
    assert [(item.net, item.receivers, item.wire_fF) for item in found] == [
        ("s0", ["receiver.A"], pytest.approx(1.0)), ("s1", ["receiver.A"], pytest.approx(2.5))]


@pytest.mark.parametrize("rows,header,message", [
    (["s0,a.Y,b.A,2.0,1.0,1.0"], "net,driver,receivers,net_fF,cells_fF", "the header is not"),
    (["s0,a.Y,b.A,2.0,one,1.0"], None, "ring.csv:2: a capacitance that is not a number"),
    (["s0,a.Y,b.A,2.0,1.0"], None, "ring.csv:2: a capacitance that is not a number"),
    (["s0,a.Y,b.A,2.0,1.0,1.0,9"], None, "ring.csv:2: not 6 fields"),
    (["s0,a.Y,b.A,2.0,1.0,1.5"], None, "ring.csv:2: wire_fF is not net_fF less cells_fF"),
    ([], None, "holds no stage nets"),
])
def test_garbled_wire_file(tmp_path, rows, header, message):
    path = write_wires(tmp_path / "ring.csv", rows, header or ",".join(wires.COLUMNS))
    with pytest.raises(wires.WireError, match=message):
        wires.read_csv(path)


def test_missing_wire_file(tmp_path):
    wires.write_csv(tmp_path / "ring_x1_wires.csv", stages([1.0]))
    with pytest.raises(wires.WireError, match="ring_kit_1_wires.csv is missing"):
        wires.drive_wires(1, tmp_path, Library(LIBERTY, wires.LOOP_CORNER))


# LIBERTY OF THE LOOP
def copy_liberty(tmp_path, drop=None, change=None):
    folder = tmp_path / "liberty"
    folder.mkdir()
    for source in LIBERTY.iterdir():
        if source.name != drop:
            text = source.read_text()
            if change and source.name == change[0]:
                text = text.replace(change[1], change[2])
            (folder / source.name).write_text(text)
    return folder


@pytest.mark.parametrize("drop,change,message", [
    ("kit_twins_typ_1p20V_27C.lib", None, "kit_twins_typ_1p20V_27C.lib: no such file"),
    ("sg13g2_dfrbp_1_clock_typ_1p20V_27C.csv", None, "clock_typ_1p20V_27C.csv is missing"),
    (None, ("sg13g2_dfrbp_1_clock_typ_1p20V_27C.csv", "2.2000", "two"), "holds no rise_fF and fall_fF numbers"),
    (None, ("sg13g2_dfrbp_1_clock_typ_1p20V_27C.csv", "typ_1p20V_27C,", "fast_1p32V_m40C,"), "0 rows"),
    (None, ("kit_twins_typ_1p20V_27C.lib", "cell (sg13g2_inv_1) {", "cell (sg13g2_inv_1) {{"), "not Liberty"),
    (None, ("mesoring_drives_typ_1p20V_27C.lib", "cell (inv_x2)", "cell (inv_x1)"), "inv_x1 is also in"),
])
def test_loop_liberty_faults(tmp_path, drop, change, message):
    with pytest.raises(LibraryError, match=message):
        Library(copy_liberty(tmp_path, drop, change), wires.LOOP_CORNER)


def test_loop_cell_without_liberty(tmp_path):
    folder = copy_liberty(tmp_path, change=("kit_twins_typ_1p20V_27C.lib", "sg13g2_nand2_1", "sg13g2_nand2_2"))
    with pytest.raises(LibraryError, match="no Liberty cell sg13g2_nand2_1 at typ_1p20V_27C"):
        Library(folder, wires.LOOP_CORNER).pin_capacitance("sg13g2_nand2_1", "B")


def test_largest_in_either_order():
    rows = [wire("s0", 3.0), wire("s1", 1.0), wire("s2", 2.0), wire("s3", 0.5)]
    assert wires.largest(rows).net == "s0"
    assert wires.largest(rows[::-1]).net == "s0"
    rows = [wire("s0", 0.5), wire("s1", 1.0), wire("s2", 2.0), wire("s3", 3.0)]
    assert wires.largest(rows).net == "s3"
    assert wires.largest(rows[::-1]).net == "s3"


def test_largest_whatever_the_line_order(tmp_path):
    lines = (HAND / "ring_under.spice").read_text().splitlines()
    header, body, ends = lines[:2], lines[2:-1], lines[-1:]
    continued = body.index("+ VSS 3.09f")
    body[continued - 1:continued + 1] = [f"{body[continued - 1]} VSS 3.09f"]
    reversed_netlist = tmp_path / "ring_test.spice"
    reversed_netlist.write_text("\n".join(header + body[::-1] + ends) + "\n")
    forward = wires.stage_wires(HAND / "ring_under.spice", hand_ring(), HAND)
    backward = wires.stage_wires(reversed_netlist, hand_ring(), HAND)
    assert [item.wire_fF for item in backward] == pytest.approx([item.wire_fF for item in forward])
    assert wires.largest(backward).net == wires.largest(forward).net == "s3"


# FAULTS
def test_missing_ring_netlist(tmp_path):
    with pytest.raises(wires.WireError, match="ring_test.spice is missing"):
        wires.stage_wires(tmp_path / "ring_test.spice", hand_ring(), HAND)


def test_missing_cell_netlist(tmp_path):
    (tmp_path / "inv.spice").write_text((HAND / "inv.spice").read_text())
    with pytest.raises(wires.WireError, match="nand.spice is missing"):
        wires.stage_wires(HAND / "ring_under.spice", hand_ring(), tmp_path)


def test_garbled_capacitor_line():
    with pytest.raises(wires.WireError, match=r"garbled.spice:12: capacitance '1.8e-15x' cannot be read"):
        wires.stage_wires(HAND / "garbled.spice", hand_ring(), HAND)


@pytest.mark.parametrize("line", ["C4 s2 VSS", "C4 s2 VSS 1.8f m=2", "C4 s2 VSS -1.8f"])
def test_capacitor_lines_that_are_not_read(line, tmp_path):
    text = (HAND / "ring_under.spice").read_text().replace("C4 s2 VSS 1.8e-15", line)
    (tmp_path / "ring_test.spice").write_text(text)
    with pytest.raises(wires.WireError, match=r"ring_test.spice:12: "):
        wires.read(tmp_path / "ring_test.spice", "ring_test")


def test_missing_subckt():
    with pytest.raises(wires.WireError, match="other_subckt.spice has no subcircuit ring_test"):
        wires.stage_wires(HAND / "other_subckt.spice", hand_ring(), HAND)


def test_stage_net_absent():
    with pytest.raises(wires.WireError, match="stage net s2 of ring_test is nowhere in it"):
        wires.stage_wires(HAND / "net_absent.spice", hand_ring(), HAND)


def test_stage_net_on_no_device(tmp_path):
    text = (HAND / "ring_under.spice").read_text().replace("X3 s3 s2 ", "X3 s3 s1 ").replace("X2 s2 s1 ", "X2 s9 s1 ")
    (tmp_path / "ring_test.spice").write_text(text)
    with pytest.raises(wires.WireError, match="stage net s2 of ring_test is on no device"):
        wires.stage_wires(tmp_path / "ring_test.spice", hand_ring(), HAND)


def test_pin_that_is_no_port(tmp_path):
    result = hand_ring()
    result.instances[0].pins = {"A": "EN", "C": "s4", "Y": "s0"}
    with pytest.raises(wires.WireError, match="nand has no port C"):
        wires.stage_wires(HAND / "ring_under.spice", result, HAND)


def test_wire_resistor_is_refused(tmp_path):
    text = (HAND / "ring_under.spice").read_text().replace(".ends", "Rfloat0 net_1 0 1e15\nR1 s1 s1.n1 12.5\n.ends")
    (tmp_path / "ring_test.spice").write_text(text)
    with pytest.raises(wires.WireError, match="ring_test.spice:17: a resistor between two nets"):
        wires.read(tmp_path / "ring_test.spice", "ring_test")


@pytest.mark.parametrize("short,refused", [(wires.TOLERANCE / 2, False), (wires.TOLERANCE * 2, True)])
def test_negative_wire(short, refused, tmp_path):
    own_s1 = 1.1  # fF
    text = (HAND / "ring_under.spice").read_text().replace("C3 s1 VDD 1.8f", f"C3 s1 VDD {own_s1 - 0.3 - short:.4f}f")
    (tmp_path / "ring_test.spice").write_text(text)
    if refused:
        with pytest.raises(wires.WireError, match=r"exceeds the flat net by more than .* on s1 -0.2000 fF"):
            wires.stage_wires(tmp_path / "ring_test.spice", hand_ring(), HAND)
    else:
        found = wires.stage_wires(tmp_path / "ring_test.spice", hand_ring(), HAND)
        assert found[1].wire_fF == pytest.approx(-short)


# REPORT
def test_main_writes_csv_and_tables(tmp_path, capsys, cells):
    extracted = tmp_path / "extracted"
    extracted.mkdir()
    added = {"ring_x1": {"s0": 4.0, "s10": 1.5}, "ring_kit_1": {"s0": 2.0, "s10": 1.0}}
    for name, extra in added.items():
        result = ring.ring(*ring.parse_name(name))
        concatenate(result, cells, extracted / f"{name}.spice", {net: 1.0 for net in result.stage_nets} | extra)

    assert wires.main(["--extracted", str(extracted), "--cells", str(cells), "--out", str(tmp_path / "out"),
                       "--liberty", str(LIBERTY), "ring_x1", "ring_kit_1"]) == 0
    printed = capsys.readouterr().out

    with open(tmp_path / "out" / "ring_x1_wires.csv", newline="") as stream:
        rows = list(csv.DictReader(stream))
    assert tuple(rows[0]) == wires.COLUMNS
    assert [row["net"] for row in rows] == [f"s{index}" for index in range(ring.STAGES)]
    assert rows[0]["driver"] == "enable.Y" and rows[0]["receivers"] == "stage1.A div1.CLK"
    assert rows[20]["receivers"] == "enable.B"
    assert float(rows[0]["wire_fF"]) == pytest.approx(4.0)
    assert float(rows[10]["wire_fF"]) == pytest.approx(1.5)
    assert float(rows[0]["net_fF"]) - float(rows[0]["cells_fF"]) == pytest.approx(4.0, abs=2e-4)

    # own 24.5 fF of wire, twin 22 fF; the twin loop adds 20 inverter inputs, the clock pin and the NAND's B
    with open(tmp_path / "out" / "ring_kit_1_wires.csv", newline="") as stream:
        twin_nets = sum(float(row["net_fF"]) for row in csv.DictReader(stream))
    loop = twin_nets + 20 * 2.9 + 2.1 + 3.6
    lines = [line.split() for line in printed.splitlines()]
    assert ["ring_x1", "1.000", "4.000", "s0", "4.00"] in lines
    assert ["ring_kit_1", "1.000", "2.000", "s0", "2.00"] in lines
    assert ["1", "24.50", "22.00", f"{loop:.1f}", f"{100 * 2.5 / loop:+.2f}", "yes", "2.000", "s0"] in lines


def test_main_stops_without_liberty(tmp_path, cells):
    extracted = tmp_path / "extracted"
    extracted.mkdir()
    for name in ("ring_x1", "ring_kit_1"):
        result = ring.ring(*ring.parse_name(name))
        concatenate(result, cells, extracted / f"{name}.spice")
    with pytest.raises(SystemExit, match="mesoring wires: .*mesoring_typ_1p20V_27C.lib: no such file"):
        wires.main(["--extracted", str(extracted), "--cells", str(cells), "--out", str(tmp_path / "out"),
                    "--liberty", str(tmp_path / "absent"), "ring_x1", "ring_kit_1"])


def test_main_stops_on_a_drive_outside(tmp_path, capsys, cells):
    extracted = tmp_path / "extracted"
    extracted.mkdir()
    for name, extra in {"ring_x1": 8.0, "ring_kit_1": 1.0}.items():
        result = ring.ring(*ring.parse_name(name))
        concatenate(result, cells, extracted / f"{name}.spice", {net: extra for net in result.stage_nets})
    with pytest.raises(SystemExit, match="wire of x1 lies outside 5 %"):
        wires.main(["--extracted", str(extracted), "--cells", str(cells), "--out", str(tmp_path / "out"),
                    "--liberty", str(LIBERTY), "ring_x1", "ring_kit_1"])
    assert "no" in capsys.readouterr().out.split()


@pytest.mark.parametrize("first", ["s1", "s2"])
def test_largest_difference_in_either_order(first):
    second = "s2" if first == "s1" else "s1"
    own = [wires.StageWire(first, "a.Y", ["b.A"], 3.0, 1.0), wires.StageWire(second, "b.Y", ["c.A"], 2.5, 1.0)]
    twin = [wires.StageWire(second, "b.Y", ["c.A"], 1.0, 1.0), wires.StageWire(first, "a.Y", ["b.A"], 2.0, 1.0)]
    assert wires.largest_difference(own, twin) == (second, pytest.approx(1.5))
    assert wires.largest_difference(twin, own) == (first, pytest.approx(-1.0))


def test_difference_needs_the_same_nets():
    own = [wires.StageWire("s1", "a.Y", ["b.A"], 2.0, 1.0)]
    with pytest.raises(wires.WireError, match="same stage nets"):
        wires.largest_difference(own, [wires.StageWire("s2", "a.Y", ["b.A"], 2.0, 1.0)])


def test_main_stops_on_a_fault(tmp_path):
    with pytest.raises(SystemExit, match="mesoring wires: .*ring_x1.spice is missing"):
        wires.main(["--extracted", str(tmp_path), "--out", str(tmp_path / "out"), "ring_x1"])
    assert not (tmp_path / "out" / "ring_x1_wires.csv").exists()
