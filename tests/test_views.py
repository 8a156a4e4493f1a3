import re
import tomllib

import klayout.db as db
import pytest

from mesoring import kit
from mesoring.cells import catalogue
from mesoring.cells.base import ring_figures
from mesoring.layout.frame import ntap_ring, ptap_ring
from mesoring.template import T
from mesoring.views import cdl, lef

CELLS = sorted(catalogue())


@pytest.fixture(scope="module")
def designs():
    return {name: catalogue()[name]() for name in CELLS}


def lef_pins(text):
    pins = {}
    for name, body in re.findall(r"PIN (\w+)\n(.*?)END \1", text, re.S):
        pins[name] = [tuple(float(v) for v in rect.split()) for rect in re.findall(r"RECT ([-\d. ]+) ;", body)]
    return pins


@pytest.mark.parametrize("name", CELLS)
def test_signal_pins_on_metal2_tracks_off_the_edges(name, designs):
    """Design review R5: kit pins are reachable only at x = 0.48 k, so ours sit there too."""
    design = designs[name]
    text = lef.lef(design)
    width = float(re.search(r"SIZE ([\d.]+) BY", text).group(1))
    for pin, rects in lef_pins(text).items():
        if pin in ("VDD", "VSS"):
            continue
        for x0, _, x1, _ in rects:
            centre = (x0 + x1) / 2
            assert round(centre / 0.48, 6) == round(centre / 0.48), f"{pin} at x = {centre}"
            assert 0 < x0 and x1 < width, f"{pin} touches a cell edge"
            assert x1 - x0 == pytest.approx(0.2)


@pytest.mark.parametrize("name", CELLS)
def test_no_nsd_is_drawn(name, designs):
    """Design review R6: nSD hides the ntap from the kit's LVS."""
    canvas = designs[name].canvas
    number, datatype = kit.layer("nSD.drawing")
    index = canvas.layout.find_layer(number, datatype)
    assert index is None or canvas.cell.shapes(index).is_empty()


@pytest.mark.parametrize("name", CELLS)
def test_rail_contacts_in_the_kit_phase(name, designs):
    """Design review R11: kit cells tap their rails at x = 0.24 + 0.48 k, so ours must keep Cnt.b to them."""
    design = designs[name]
    contacts = design.canvas.merged("Cont.drawing")
    rail_lines = (0, T.height)
    on_rails = [polygon.bbox() for polygon in contacts.each() if polygon.bbox().center().y in rail_lines]
    assert len(on_rails) == 2 * design.width // T.site_width
    assert all(box.center().x % 480 == 240 for box in on_rails)
    size = kit.rule_nm("Cnt.a") // 2
    kit_contacts = db.Region()
    for x in range(-240, design.width + 481, 480):
        for y in rail_lines:
            kit_contacts.insert(db.Box(x - size, y - size, x + size, y + size))
    assert (contacts + kit_contacts).merged().space_check(kit.rule_nm("Cnt.b")).is_empty()


def test_ring_figures_against_a_hand_calculation():
    # inv_x1 is 1.92 um wide; ptap ring outer 2.22 x 1.96, hole 1.62 x 1.51; ntap outer 2.22 x 2.90, hole 1.62 x 2.45
    figures = ring_figures(1920)
    assert figures["ptap1"] == pytest.approx((2.22 * 1.96 - 1.62 * 1.51, 2 * (2.22 + 1.96) + 2 * (1.62 + 1.51)))
    assert figures["ptap1"] == pytest.approx((1.905, 14.62))
    assert figures["ntap1"] == pytest.approx((2.469, 18.38))


@pytest.mark.parametrize("name", CELLS)
def test_cdl_taps_equal_the_drawn_rings(name, designs):
    design = designs[name]
    drawn_ptap = ptap_ring(design.width, design.solid).merged()
    drawn_ntap = ntap_ring(design.width, design.solid).merged()
    figures = ring_figures(design.width, design.solid)
    assert figures["ptap1"] == pytest.approx((drawn_ptap.area() * 1e-6, drawn_ptap.perimeter() * 1e-3))
    assert figures["ntap1"] == pytest.approx((drawn_ntap.area() * 1e-6, drawn_ntap.perimeter() * 1e-3))
    activ = design.canvas.merged("Activ.drawing")
    assert (drawn_ptap - activ).is_empty() and (drawn_ntap - activ).is_empty()
    text = cdl.cdl(design)
    assert f"ptap1 A={figures['ptap1'][0]:g}p P={figures['ptap1'][1]:g}u" in text
    assert f"ntap1 A={figures['ntap1'][0]:g}p P={figures['ntap1'][1]:g}u" in text


@pytest.mark.parametrize("name", CELLS)
def test_substrate_marker_covers_no_gate(name, designs):
    canvas = designs[name].canvas
    gates = canvas.merged("GatPoly.drawing") & canvas.merged("Activ.drawing")
    assert gates.is_empty() == (not designs[name].devices)
    assert (gates & canvas.merged("Substrate.drawing")).is_empty()


@pytest.mark.parametrize("name", [name for name in CELLS if name.startswith("inv_")])
def test_inverter_devices(name, designs):
    design = designs[name]
    drive = int(name.split("_x")[1])
    text = cdl.cdl(design)
    assert f".SUBCKT {name} Y A VDD VSS" in text
    assert f"sg13_lv_nmos w={0.74 * drive:g}u l=0.13u ng={drive}" in text
    assert f"sg13_lv_pmos w={1.12 * drive:g}u l=0.13u ng={drive}" in text


@pytest.mark.parametrize("name", CELLS)
def test_lef_size_is_whole_sites(name, designs):
    design = designs[name]
    assert design.width % T.site_width == 0
    assert f"SIZE {design.width / 1000:g} BY 5.04 ;" in lef.lef(design)


@pytest.mark.parametrize("name, lines", [
    ("buf_x2", ["MN0 net1 A VSS sub! sg13_lv_nmos w=0.74u l=0.13u ng=1",
                "MP1 X net1 VDD well sg13_lv_pmos w=2.24u l=0.13u ng=2"]),
    ("buf_x8", [".SUBCKT buf_x8 X A VDD VSS", "MN0 net1 A VSS sub! sg13_lv_nmos w=2.22u l=0.13u ng=3",
                "MP1 X net1 VDD well sg13_lv_pmos w=8.96u l=0.13u ng=8"]),
    ("clkbuf_x4", ["MP0 net1 A VDD well sg13_lv_pmos w=1.6u l=0.13u ng=1",
                   "MP1 X net1 VDD well sg13_lv_pmos w=6.4u l=0.13u ng=4"]),
    ("clkbuf_x16", ["MP0 net1 A VDD well sg13_lv_pmos w=8u l=0.13u ng=5",
                    "MN1 X net1 VSS sub! sg13_lv_nmos w=11.84u l=0.13u ng=16"]),
])
def test_buffer_devices(name, lines, designs):
    text = cdl.cdl(designs[name])
    for line in lines:
        assert line in text


def gate_contacts(design):
    """Centres of the contacts that land on poly."""
    poly = design.canvas.merged("GatPoly.drawing")
    contacts = design.canvas.merged("Cont.drawing")
    return sorted((box.center().x, box.center().y) for box in
                  (polygon.bbox() for polygon in contacts.interacting(poly).each()))


@pytest.mark.parametrize("name, feeds", [("inv_x1", 1), ("inv_x2", 1), ("inv_x4", 1), ("inv_x8", 2), ("inv_x16", 3)])
def test_long_straps_are_fed_every_eight_fingers(name, feeds, designs):
    """From x8 up each poly strap is contacted on the A track and at every eighth source column."""
    contacts = gate_contacts(designs[name])
    assert len(contacts) == 2 * feeds
    xs = sorted({x for x, _ in contacts})
    assert xs[0] == T.pin_pitch
    assert all(second - first <= 8 * T.finger_pitch + T.pin_pitch for first, second in zip(xs, xs[1:]))


@pytest.mark.parametrize("name", CELLS)
def test_no_gate_on_a_rail(name, designs):
    for mos in designs[name].devices:
        assert mos.gate not in ("VDD", "VSS"), f"{name} {mos.name}"


def test_ties_hold_their_output_gate_with_a_diode():
    for name, output, diode in (("tiehi", "L_HI", "sg13_lv_nmos"), ("tielo", "L_LO", "sg13_lv_pmos")):
        devices = catalogue()[name]().devices
        holder = [mos for mos in devices if mos.model == diode]
        driver = [mos for mos in devices if mos.drain == output]
        assert len(holder) == len(driver) == 1
        assert holder[0].drain == holder[0].gate == driver[0].gate


def test_fill_has_solid_taps_and_no_device(designs):
    design = designs["fill"]
    assert design.devices == [] and design.ports == ["VDD", "VSS"]
    activ = design.canvas.merged("Activ.drawing")
    assert activ.holes().is_empty()
    assert "CLASS CORE SPACER ;" in lef.lef(design)


def test_widths():
    widths = {name: catalogue()[name]().width for name in CELLS}
    assert widths == {"inv_x1": 1920, "inv_x2": 2400, "inv_x4": 3360, "inv_x8": 5280, "inv_x16": 9600,
                      "buf_x2": 3360, "buf_x8": 7200, "clkbuf_x4": 4320, "clkbuf_x16": 12480,
                      "tiehi": 1920, "tielo": 1920, "fill": 480}


@pytest.mark.parametrize("name, area", [("inv_x1", 0.2418), ("clkbuf_x4", 0.3042), ("clkbuf_x16", 1.5210)])
def test_input_gate_area(name, area, designs):
    """Worked from the CDL's widths: (nmos + pmos) x 0.13 um on A."""
    text = lef.lef(designs[name])
    assert f"ANTENNAGATEAREA {area:.4f} LAYER Metal1 ;" in text
    assert text.count("ANTENNAGATEAREA") == 1


@pytest.mark.parametrize("name", CELLS)
def test_every_input_states_its_gate_area(name, designs):
    design = designs[name]
    text = lef.lef(design)
    inputs = [pin.name for pin in design.pins if pin.direction == "INPUT"]
    assert text.count("ANTENNAGATEAREA") == len(inputs)
    for pin in inputs:
        assert re.search(rf"PIN {pin}\n.*?ANTENNAGATEAREA (?!0\.0000 )[\d.]+ LAYER Metal1 ;.*?END {pin}", text, re.S)


def test_sites_file_has_both_sites():
    text = lef.sites()
    assert "SITE MesoSite" in text and "SIZE 0.48 BY 5.04 ;" in text
    assert "ROWPATTERN CoreSite N MesoSite FS ;" in text and "SIZE 0.48 BY 8.82 ;" in text


def test_cell_lists_agree(root):
    """The central cells and the second drives each have one list, in make and in their signoff file."""
    makefile = (root / "Makefile").read_text()
    every = []
    for variable, config in (("CENTRAL", "mesoring"), ("DRIVES", "drives")):
        make_cells = re.search(rf"^{variable} := (.+)$", makefile, re.M).group(1).split()
        with (root / "signoff" / f"{config}.toml").open("rb") as handle:
            signoff_cells = tomllib.load(handle)["library"]["cells"]
        assert sorted(make_cells) == sorted(signoff_cells), variable
        every += make_cells
    assert sorted(every) == CELLS
    assert re.search(r"^CELLS := \$\(CENTRAL\) \$\(DRIVES\)$", makefile, re.M)
