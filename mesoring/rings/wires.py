import argparse
import csv
import re
import statistics
from dataclasses import dataclass, field
from pathlib import Path

from . import ring as rings
from ..cells.inverter import DRIVES
from .library import Library, LibraryError

OUTPUTS = ("Y", "X", "Q", "Q_N")
COLUMNS = ("net", "driver", "receivers", "net_fF", "cells_fF", "wire_fF")
SCALES = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "mil": 25.4e-6, "m": 1e-3, "u": 1e-6, "n": 1e-9,
          "p": 1e-12, "f": 1e-15, "a": 1e-18}
VALUE = re.compile(r"([+-]?(?:\d+\.?\d*|\.\d+)(?:e[+-]?\d+)?)(meg|mil|[tgkmunpfa])?(f)?", re.I)

# Two abutted inv_x1 joined by a 0.96 um Metal2 jumper come out 0.06 fF below their own netlists, because
# each pin's fringe to the rails past the cell edge is shielded by the other pin, which is the same net.
# The netlists of the next drive up put 0.3 fF more on every stage net, so more than 0.1 fF below zero is a fault.
TOLERANCE = 0.1  # fF

# Own less twin inter-cell wire over all stage nets, as a share of the twin loop's switched capacitance
LOOP_LIMIT = 0.05
LOOP_CORNER = "typ_1p20V_27C"


class WireError(ValueError):
    pass


@dataclass
class Netlist:
    path: Path
    name: str
    ports: list
    loads: dict = field(default_factory=dict)  # fF of every capacitor touching the net
    device_nets: set = field(default_factory=set)

    def load(self, net, what):
        if net not in self.loads:
            where = "is on devices but" if net in self.device_nets else "is nowhere in it, and"
            raise WireError(f"{self.path}: {what} {net} of {self.name} {where} touches no capacitor")
        if net not in self.device_nets:
            raise WireError(f"{self.path}: {what} {net} of {self.name} is on no device, so the extraction "
                            f"may have named the connected net otherwise")
        return self.loads[net]


@dataclass
class StageWire:
    net: str
    driver: str
    receivers: list
    net_fF: float
    cells_fF: float

    @property
    def wire_fF(self):
        return self.net_fF - self.cells_fF

    def row(self):
        return {"net": self.net, "driver": self.driver, "receivers": " ".join(self.receivers),
                "net_fF": f"{self.net_fF:.4f}", "cells_fF": f"{self.cells_fF:.4f}", "wire_fF": f"{self.wire_fF:.4f}"}


@dataclass
class Summary:
    ring: str
    wires: list

    @property
    def median(self):
        return statistics.median(item.wire_fF for item in self.wires)

    @property
    def largest(self):
        return largest(self.wires)

    @property
    def ratio(self):
        return ratio(self.largest.wire_fF, self.median)


# NETLIST READING
def spice_value(text):
    match = VALUE.fullmatch(text)
    if not match:
        raise ValueError(text)
    return float(match.group(1)) * SCALES.get((match.group(2) or "").lower(), 1.0)


def statements(path):
    """(line number, text) of every statement, with continuation lines joined and comments dropped."""
    joined = []
    for number, line in enumerate(Path(path).read_text().splitlines(), 1):
        text = line.strip()
        if not text or text.startswith("*"):
            continue
        if text.startswith("+"):
            if not joined:
                raise WireError(f"{path}:{number}: continuation line with nothing to continue")
            joined[-1] = (joined[-1][0], f"{joined[-1][1]} {text[1:].strip()}")
        else:
            joined.append((number, text))
    return joined


def read(path, name):
    """Capacitance on every net of subcircuit name in the SPICE file at path, in fF."""
    path = Path(path)
    if not path.is_file():
        raise WireError(f"{path} is missing")
    found = None
    inside = False
    for number, text in statements(path):
        words = text.split()
        keyword = words[0].lower()
        if keyword == ".subckt":
            if inside:
                raise WireError(f"{path}:{number}: .subckt inside {found.name}")
            if len(words) > 1 and words[1].lower() == name.lower():
                if found:
                    raise WireError(f"{path}:{number}: a second subcircuit {name}")
                found = Netlist(path, words[1], [word for word in words[2:] if "=" not in word])
                inside = True
        elif keyword == ".ends":
            inside = False
        elif not inside:
            continue
        elif keyword.startswith("c"):
            if len(words) != 4:
                raise WireError(f"{path}:{number}: capacitor line not of the form 'Cname net net value': {text}")
            _, first, second, value = words
            try:
                value = spice_value(value) * 1e15
            except ValueError:
                raise WireError(f"{path}:{number}: capacitance {value!r} cannot be read: {text}") from None
            if value < 0:
                raise WireError(f"{path}:{number}: negative capacitance: {text}")
            if first != second:
                for net in (first, second):
                    found.loads[net] = found.loads.get(net, 0.0) + value
        elif keyword.startswith("r") and "0" not in words[1:3]:
            # Wire resistors split a net into nodes of other names, whose capacitors this sum would miss.
            # A resistor to ground, which gives floating fill a DC path, splits nothing.
            raise WireError(f"{path}:{number}: a resistor between two nets in {name}; "
                            f"give a capacitance-only extraction")
        elif keyword.startswith(("x", "m")):
            found.device_nets.update([word for word in words[1:] if "=" not in word][:-1])
    if found is None:
        raise WireError(f"{path} has no subcircuit {name}")
    if inside:
        raise WireError(f"{path}: subcircuit {name} has no .ends")
    return found


# STAGE NETS
def connections(ring, net):
    """Driver and receivers of a net of the ring, as (instance, master, pin)."""
    pins = [(item.name, item.master, pin)
            for item in ring.instances for pin, other in item.pins.items() if other == net]
    drivers = [pin for pin in pins if pin[2] in OUTPUTS]
    if len(drivers) != 1:
        raise WireError(f"{ring.name}: net {net} has {len(drivers)} drivers, not one")
    return drivers[0], [pin for pin in pins if pin[2] not in OUTPUTS]


def pin_load(cells, folder, master, pin):
    if master not in cells:
        cells[master] = read(Path(folder) / f"{master}.spice", master)
    netlist = cells[master]
    if pin not in netlist.ports:
        raise WireError(f"{netlist.path}: {master} has no port {pin} (ports {' '.join(netlist.ports)})")
    return netlist.load(pin, "pin")


def stage_wires(ring_netlist, ring, cell_folder):
    """Every stage net of the ring with its flat capacitance and its cells' own, in fF."""
    flat = read(ring_netlist, ring.name)
    cells = {}
    result = []
    for net in ring.stage_nets:
        driver, receivers = connections(ring, net)
        own = sum(pin_load(cells, cell_folder, master, pin) for _, master, pin in [driver] + receivers)
        result.append(StageWire(net, f"{driver[0]}.{driver[2]}", [f"{name}.{pin}" for name, _, pin in receivers],
                                flat.load(net, "stage net"), own))
    negative = [item for item in result if item.wire_fF < -TOLERANCE]
    if negative:
        listed = ", ".join(f"{item.net} {item.wire_fF:.4f} fF" for item in negative)
        raise WireError(f"{ring.name}: the cells' own capacitance exceeds the flat net by more than {TOLERANCE} fF "
                        f"on {listed}; the netlists in {cell_folder} may not be the cells of {ring_netlist}")
    return result


# SUMMARY
def ratio(numerator, denominator):
    return numerator / denominator if denominator > 0 else float("inf")


def largest(wires):
    """The stage wire of most capacitance, the first in ring order on a tie."""
    if not wires:
        raise WireError("no wires to compare")
    return max(wires, key=lambda item: item.wire_fF)


def write_csv(path, wires):
    with open(path, "w", newline="") as stream:
        writer = csv.DictWriter(stream, fieldnames=COLUMNS)
        writer.writeheader()
        writer.writerows(item.row() for item in wires)


def table(headings, rows):
    """A simple reStructuredText table."""
    widths = [max(len(cell) for cell in column) for column in zip(headings, *rows)]
    rule = "  ".join("=" * width for width in widths)
    lines = [rule, "  ".join(f"{cell:<{width}}" for cell, width in zip(headings, widths)).rstrip(), rule]
    lines += ["  ".join(f"{cell:<{width}}" for cell, width in zip(row, widths)).rstrip() for row in rows]
    lines.append(rule)
    return "\n".join(lines)


def read_csv(path):
    """The stage wires of a RING_wires.csv."""
    path = Path(path)
    if not path.is_file():
        raise WireError(f"{path} is missing; mesoring wires writes it")
    with open(path, newline="") as stream:
        reader = csv.DictReader(stream)
        if tuple(reader.fieldnames or ()) != COLUMNS:
            raise WireError(f"{path}: the header is not {','.join(COLUMNS)}")
        result = []
        for number, row in enumerate(reader, 2):
            try:
                values = [float(row[key]) for key in ("net_fF", "cells_fF", "wire_fF")]
            except (TypeError, ValueError):
                raise WireError(f"{path}:{number}: a capacitance that is not a number") from None
            if None in row.values() or None in row:
                raise WireError(f"{path}:{number}: not {len(COLUMNS)} fields")
            item = StageWire(row["net"], row["driver"], row["receivers"].split(), values[0], values[1])
            if abs(item.wire_fF - values[2]) > 1e-3:
                raise WireError(f"{path}:{number}: wire_fF is not net_fF less cells_fF")
            result.append(item)
    if not result:
        raise WireError(f"{path} holds no stage nets")
    return result


def ring_table(summaries):
    rows = [(item.ring, f"{item.median:.3f}", f"{item.largest.wire_fF:.3f}", item.largest.net, f"{item.ratio:.2f}")
            for item in summaries]
    return table(("Ring", "Median (fF)", "Largest (fF)", "Net", "Largest / median"), rows)


def largest_difference(own, twin):
    """The stage net whose own wire exceeds the twin's by the most (fF), as (net, difference)."""
    twin_by_net = {item.net: item.wire_fF for item in twin}
    if not own or set(twin_by_net) != {item.net for item in own}:
        raise WireError("the ring and its twin do not have the same stage nets")
    item = max(own, key=lambda item: item.wire_fF - twin_by_net[item.net])
    return item.net, item.wire_fF - twin_by_net[item.net]


# LOOP SHARE
def loop_capacitance(ring, wires, library):
    """Switched capacitance of the loop in fF: every stage net as extracted, and its receivers' pins."""
    masters = {item.name: item.master for item in ring.instances}
    total = 0.0
    for item in wires:
        total += item.net_fF
        for receiver in item.receivers:
            instance, _, pin = receiver.partition(".")
            if instance not in masters:
                raise WireError(f"{ring.name}: receiver {receiver} of {item.net} is no instance of the ring")
            total += library.pin_capacitance(masters[instance], pin)
    return total


def loop_share(own, twin, twin_loop):
    """Own less twin wire over every stage net, as a share of the twin's loop capacitance."""
    twin_by_net = {item.net: item.wire_fF for item in twin}
    if not own or set(twin_by_net) != {item.net for item in own} or len(own) != len(twin):
        raise WireError("the ring and its twin do not have the same stage nets")
    if twin_loop <= 0:
        raise WireError(f"the twin's loop capacitance is {twin_loop} fF")
    return sum(item.wire_fF - twin_by_net[item.net] for item in own) / twin_loop


def within_loop_limit(share):
    return abs(share) <= LOOP_LIMIT


@dataclass
class DriveWires:
    drive: int
    own: list
    twin: list
    twin_loop: float

    @property
    def share(self):
        return loop_share(self.own, self.twin, self.twin_loop)

    @property
    def within(self):
        return within_loop_limit(self.share)


def drive_wires(drive, folder, library):
    """The own and twin ring of a drive, from their wire files."""
    own = read_csv(Path(folder) / f"{rings.ring_name(drive, True)}_wires.csv")
    twin = read_csv(Path(folder) / f"{rings.ring_name(drive, False)}_wires.csv")
    return DriveWires(drive, own, twin, loop_capacitance(rings.ring(drive, False), twin, library))


def drive_table(pairs):
    rows = []
    for item in pairs:
        net, difference = largest_difference(item.own, item.twin)
        rows.append((str(item.drive), f"{sum(wire.wire_fF for wire in item.own):.2f}",
                     f"{sum(wire.wire_fF for wire in item.twin):.2f}", f"{item.twin_loop:.1f}",
                     f"{100 * item.share:+.2f}", "yes" if item.within else "no", f"{difference:.3f}", net))
    headings = ("Drive", "Own wire (fF)", "Twin wire (fF)", "Twin loop (fF)", "Share (%)",
                f"Within {100 * LOOP_LIMIT:g} %", "Largest own - twin (fF)", "Net")
    return table(headings, rows)


def report(names, extracted, out, cells, liberty):
    """Writes out/RING_wires.csv for every ring; returns the tables and the drives outside the loop limit.

    The loop share is judged for every drive whose ring and twin are both named, from the files written.
    """
    if not names:
        raise WireError("no rings given")
    summaries = []
    for name in names:
        drive, own = rings.parse_name(name)
        ring = rings.ring(drive, own)
        wires = stage_wires(Path(extracted) / f"{name}.spice", ring, cells or extracted)
        Path(out).mkdir(parents=True, exist_ok=True)
        write_csv(Path(out) / f"{name}_wires.csv", wires)
        summaries.append(Summary(name, wires))
    drives = [drive for drive in DRIVES if {rings.ring_name(drive, True), rings.ring_name(drive, False)} <= set(names)]
    library = Library(liberty, LOOP_CORNER) if drives else None
    pairs = [drive_wires(drive, out, library) for drive in drives]
    text = "\n\n".join(part for part in (ring_table(summaries), drive_table(pairs) if pairs else "") if part)
    return text, [item.drive for item in pairs if not item.within]


def judge(text, outside):
    """Prints the tables; a drive outside the loop limit stops the command."""
    print(text)
    if outside:
        listed = ", ".join(f"x{drive}" for drive in outside)
        raise SystemExit(f"mesoring wires: the own less twin wire of {listed} lies outside "
                         f"{100 * LOOP_LIMIT:g} % of the twin loop's capacitance")
    return 0


def main(argv=None):
    parser = argparse.ArgumentParser(prog="mesoring wires",
                                     description="wire capacitance of every stage net of each extracted ring")
    parser.add_argument("--extracted", type=Path, default=Path("build/extracted"), help="folder of RING.spice")
    parser.add_argument("--cells", type=Path, help="folder of CELL.spice (default: the --extracted folder)")
    parser.add_argument("--out", type=Path, default=Path("build/rings"), help="folder of RING_wires.csv")
    parser.add_argument("--liberty", type=Path, default=Path("build/views/lib"),
                        help="folder of the Liberty files and the flip-flop's clock pin")
    parser.add_argument("names", nargs="*", help="ring_xD and ring_kit_D; all ten when none is given")
    args = parser.parse_args(argv)
    return run(args.names, args.extracted, args.out, args.cells, args.liberty)


def run(names, extracted, out, cells, liberty):
    try:
        found = report(names or rings.all_names(), extracted, out, cells, liberty)
    except (WireError, LibraryError, rings.RingError) as error:
        raise SystemExit(f"mesoring wires: {error}") from None
    return judge(*found)
