import re
from dataclasses import dataclass, field
from pathlib import Path

from ..cells.inverter import DRIVES
from ..characterise.cells import FLOP, subckt_ports

STAGES = 21  # N: NAND2 enable and N - 1 inverters
DIVIDER = 7  # k toggle flip-flops
ENABLE = "sg13g2_nand2_1"
OUTPUT_BUFFER = "sg13g2_buf_2"
PORTS = ("EN", "OUT", "VDD", "VDD_DIV", "VSS")

# FLOORPLAN: rows from the bottom, in um
SITE_WIDTH = 0.48
OWN_SITE, KIT_SITE = "MesoSite", "CoreSite"
HEIGHTS = {OWN_SITE: 5.04, KIT_SITE: 3.78}
ROWS = ("out", "enable", "back", "divider")
ROW_FLIPS = {"out": "MX", "enable": "R0", "back": "MX", "divider": "R0"}
TRACK_Y = 0.42  # Metal3 track pitch of flow/make_tracks.tcl
MARGIN_SITES = 2  # free sites at each end of every row
EDGE = 0.84  # um below the first row and above the last, two Metal3 tracks, so that the rails lie inside

MIRRORED = {"MX": "R180", "R0": "MY"}


class RingError(ValueError):
    pass


@dataclass
class Instance:
    name: str
    master: str
    pins: dict
    row: str
    column: int = 0
    x: float = 0.0
    mirrored: bool = False

    @property
    def orientation(self):
        flip = ROW_FLIPS[self.row]
        return MIRRORED[flip] if self.mirrored else flip

    @property
    def supply(self):
        return "VDD_DIV" if self.row == "divider" else "VDD"


@dataclass
class Ring:
    name: str
    drive: int
    own: bool
    stages: int
    divider: int
    instances: list = field(default_factory=list)

    @property
    def inverter(self):
        return f"inv_x{self.drive}" if self.own else f"sg13g2_inv_{self.drive}"

    @property
    def stage_nets(self):
        return [f"s{index}" for index in range(self.stages)]

    def site(self, row):
        return OWN_SITE if self.own and row in ("out", "back") else KIT_SITE


def ring_name(drive, own):
    return f"ring_x{drive}" if own else f"ring_kit_{drive}"


def parse_name(name):
    """(drive, own) of ring_xD or ring_kit_D."""
    match = re.fullmatch(r"ring_(x|kit_)(\d+)", name)
    if not match:
        raise RingError(f"{name!r} is not a ring name (ring_xD or ring_kit_D)")
    drive = int(match.group(2))
    if drive not in DRIVES:
        raise RingError(f"{name}: drive {drive} is not one of {', '.join(map(str, DRIVES))}")
    return drive, match.group(1) == "x"


@dataclass
class Footprint:
    width: float
    input_left: bool = True  # the A pin lies left of the output pin's centre


def ring(drive, own, stages=STAGES, divider=DIVIDER, footprints=None):
    """The one instance list of a ring, from which its Verilog, CDL and placement are written."""
    if drive not in DRIVES:
        raise RingError(f"drive {drive!r} is not one of {', '.join(map(str, DRIVES))}")
    if stages < 3:
        raise RingError(f"a ring needs at least 3 stages, not {stages}")
    if divider < 1:
        raise RingError(f"the divider needs at least one stage, not {divider}")
    result = Ring(ring_name(drive, own), drive, own, stages, divider)
    nets = result.stage_nets

    # ENABLE AND INVERTERS
    result.instances.append(Instance("enable", ENABLE, {"A": "EN", "B": nets[-1], "Y": nets[0]}, "enable"))
    inverters = stages - 1
    outward = (inverters + 1) // 2
    for index in range(1, stages):
        pins = {"A": nets[index - 1], "Y": nets[index]}
        if index <= outward:
            row, column = "out", index - 1
        else:
            row, column = "back", inverters - index
        result.instances.append(Instance(f"stage{index}", result.inverter, pins, row, column))

    # DIVIDER: toggle flip-flops, each clocked by the last one's Q
    clock = nets[0]
    for index in range(1, divider + 1):
        pins = {"CLK": clock, "D": f"d{index}", "Q_N": f"d{index}", "Q": f"q{index}", "RESET_B": "EN"}
        result.instances.append(Instance(f"div{index}", FLOP, pins, "divider", index - 1))
        clock = f"q{index}"
    result.instances.append(Instance("outbuf", OUTPUT_BUFFER, {"A": clock, "X": "OUT"}, "divider", divider))

    if footprints is not None:
        place(result, footprints)
    return result


def footprint(master, footprints):
    if master not in footprints:
        raise RingError(f"the footprint of {master} is unknown; give its LEF")
    return footprints[master]


def place(result, footprints):
    """x and orientation of every instance.

    Every row starts at the same site, and the back row runs right to left, so that its last stage sits
    above the out row's first. Each inverter is turned so that its output faces the next stage's input,
    which keeps the stage nets of both rows short whichever side a cell has its input on.
    """
    start = MARGIN_SITES * SITE_WIDTH
    for row in ROWS:
        members = sorted((item for item in result.instances if item.row == row), key=lambda item: item.column)
        x = start
        for item in members:
            cell = footprint(item.master, footprints)
            item.x = x
            item.mirrored = row in ("out", "back") and (cell.input_left != (row == "out"))
            x += cell.width


def size(result, footprints):
    """Width of the ring's floorplan and height of its rows, in um, on the site grid."""
    right = max(item.x + footprint(item.master, footprints).width for item in result.instances)
    sites = round(right / SITE_WIDTH) + MARGIN_SITES
    height = sum(HEIGHTS[result.site(row)] for row in ROWS)
    return round(sites * SITE_WIDTH, 2), round(height, 2)


def lef_footprints(paths):
    """Width and input side of every macro in the LEF files, from its SIZE and its A and Y pin shapes."""
    footprints = {}
    for path in paths:
        text = Path(path).read_text()
        for name, body in re.findall(r"^MACRO (\S+)\n(.*?)^END \1\b", text, re.M | re.S):
            size = re.search(r"^\s*SIZE\s+([\d.]+)\s+BY", body, re.M)
            if not size:
                raise RingError(f"{path}: {name} has no SIZE")
            centres = {}
            for pin in ("A", "Y"):
                block = re.search(rf"^\s*PIN {pin}\n(.*?)^\s*END {pin}\b", body, re.M | re.S)
                if block:
                    xs = [float(value) for rect in re.findall(r"RECT\s+([\d.\s-]+);", block.group(1))
                          for value in rect.split()[0::2]]
                    centres[pin] = (min(xs) + max(xs)) / 2 if xs else None
            left = centres.get("A") is None or centres.get("Y") is None or centres["A"] < centres["Y"]
            footprints[name] = Footprint(float(size.group(1)), left)
    return footprints


def library_footprints(lef_folder):
    """The own cells' footprints from their LEF folder and the kit cells' from the kit's LEF."""
    from .. import kit
    paths = sorted(Path(lef_folder).glob("*.lef")) + [kit.stdcell_dir() / "lef" / "sg13g2_stdcell.lef"]
    return lef_footprints(paths)


# VIEWS
def verilog(result):
    lines = [f"// {result.name}: written by mesoring ring from its instance list; edit mesoring/rings/ring.py instead",
             f"module {result.name} (EN, OUT);",
             "  input EN;",
             "  output OUT;",
             ""]
    nets = result.stage_nets + [f"d{index}" for index in range(1, result.divider + 1)]
    nets += [f"q{index}" for index in range(1, result.divider + 1)]
    lines += [f"  wire {net};" for net in nets]
    lines.append("")
    for item in result.instances:
        connections = ", ".join(f".{pin}({net})" for pin, net in sorted(item.pins.items()))
        lines.append(f"  {item.master} {item.name} ({connections});")
    lines += ["endmodule", ""]
    return "\n".join(lines)


def subckt_text(path, name):
    if not Path(path).is_file():
        raise RingError(f"no schematic {path}; run make PDK=ihp-sg13g2 cells first")
    text = Path(path).read_text()
    match = re.search(rf"^\.SUBCKT {re.escape(name)}\b.*?^\.ENDS\b[^\n]*\n", text, re.M | re.S | re.I)
    if not match:
        raise RingError(f"{path} has no subcircuit {name}")
    return match.group(0)


def kit_schematic():
    from .. import kit
    return kit.stdcell_dir() / "cdl" / "sg13g2_stdcell.cdl"


def cdl(result, cdl_folder=None):
    """The schematic, written from the instance list; an own ring carries its inverter's subcircuit.

    Every instance takes its port order from its cell's own schematic: ours from cdl_folder, the kit's from
    the kit's CDL.
    """
    lines = [f"* {result.name}: written by mesoring ring from its instance list"]
    bodies = {}
    if result.own:
        if cdl_folder is None:
            raise RingError(f"{result.name} needs the folder of {result.inverter}.cdl")
        bodies[result.inverter] = subckt_text(Path(cdl_folder) / f"{result.inverter}.cdl", result.inverter)
        lines.append(bodies[result.inverter].rstrip())
    library = kit_schematic()
    for master in dict.fromkeys(item.master for item in result.instances):
        if master not in bodies:
            bodies[master] = subckt_text(library, master)
    orders = {master: subckt_ports(body, master) for master, body in bodies.items()}
    lines.append(f".SUBCKT {result.name} {' '.join(PORTS)}")
    lines.append("*.PININFO EN:I OUT:O VDD:B VDD_DIV:B VSS:B")
    for item in result.instances:
        connected = dict(item.pins, VDD=item.supply, VSS="VSS")
        missing = [pin for pin in orders[item.master] if pin not in connected]
        if missing:
            raise RingError(f"{item.name}: {item.master} has the ports {' '.join(orders[item.master])}, and "
                            f"{' '.join(missing)} is not connected")
        nodes = " ".join(connected[pin] for pin in orders[item.master])
        lines.append(f"X{item.name} {nodes} {item.master}")
    lines += [".ENDS", ""]
    return "\n".join(lines)


def placement(result, footprints):
    """OpenROAD commands that make the rows, supplies and pins and fix every instance.

    They are sourced by flow/rings/ring.tcl, which defines the ring_* commands. The ring's supply grid is
    made before the divider row exists, so that the divider's rail stays a net of its own. The ring must
    have been placed with the same footprints.
    """
    die_width, rows_height = size(result, footprints)
    origins, y = {}, EDGE
    for row in ROWS:
        origins[row] = y
        y += HEIGHTS[result.site(row)]
    # the rows leave one site free at each end, where the cells' outer ring bars reach past their edges
    sites = round(die_width / SITE_WIDTH)
    lines = [f"# {result.name}: written by mesoring ring from its instance list",
             f"ring_floorplan {die_width:.2f} {rows_height + 2 * EDGE:.2f} {EDGE:.2f} {origins['divider']:.2f}"]

    def rows(names):
        for row in names:
            lines.append(f"ring_row {ROWS.index(row)} {result.site(row)} {ROW_FLIPS[row]} {SITE_WIDTH:.2f} "
                         f"{origins[row]:.2f} {sites - 2}")

    rows(ROWS[:-1])
    lines.append("ring_supplies")
    rows(ROWS[-1:])
    for item in result.instances:
        lines.append(f"place_inst -name {item.name} -location {{{item.x:.2f} {origins[item.row]:.2f}}} "
                     f"-orientation {item.orientation} -status LOCKED")
    lines.append(f"ring_divider_supply {origins['divider']:.2f} {y:.2f}")

    # EN on the left edge beside the enable, OUT on the right edge of the divider row, on Metal3 tracks
    for pin, row, x in (("EN", "enable", 0.0), ("OUT", "divider", die_width)):
        middle = origins[row] + HEIGHTS[result.site(row)] / 2
        track = round(round(middle / TRACK_Y) * TRACK_Y, 2)
        lines.append(f"place_pin -pin_name {pin} -layer Metal3 -location {{{x:.2f} {track:.2f}}} "
                     f"-pin_size {{0.40 0.20}} -force_to_die_boundary")
    lines.append("ring_fill")
    lines.append("")
    return "\n".join(lines)


def write(names, rtl, build, lef_folder, cdl_folder):
    footprints = library_footprints(lef_folder)
    written = []
    for name in names:
        drive, own = parse_name(name)
        result = ring(drive, own, footprints=footprints)
        folder = Path(build) / name
        folder.mkdir(parents=True, exist_ok=True)
        Path(rtl).mkdir(parents=True, exist_ok=True)
        (Path(rtl) / f"{name}.v").write_text(verilog(result))
        (folder / f"{name}.cdl").write_text(cdl(result, cdl_folder))
        (folder / "place.tcl").write_text(placement(result, footprints))
        die = size(result, footprints)
        written.append(f"{name}: {result.stages} stages, {result.divider} divider stages, "
                       f"{die[0]:.2f} x {die[1]:.2f} um")
    return written


def all_names():
    return [ring_name(drive, own) for drive in DRIVES for own in (True, False)]
