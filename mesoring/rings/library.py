import csv
from pathlib import Path

from ..characterise.cells import FLOP
from ..liberty import LibertyError, read_liberty

# Our cells and the kit's, each as characterised here at the same corner
LIBERTY_FILES = ("mesoring_{corner}.lib", "mesoring_drives_{corner}.lib", "kit_twins_{corner}.lib")
CLOCK_FILE = FLOP + "_clock_{corner}.csv"


class LibraryError(ValueError):
    pass


def read_files(paths):
    """Every cell of the Liberty files, by name, with its scales; a cell in two files is an error."""
    cells = {}
    for path in paths:
        try:
            library = read_liberty(path)
        except LibertyError as error:
            raise LibraryError(str(error)) from None
        scale = library["scales"]["capacitive_load_unit"] * 1e15  # fF per unit
        time_scale = library["scales"]["time_unit"]  # s per unit
        for name, cell in library["cells"].items():
            if name in cells:
                raise LibraryError(f"{path}: {name} is also in {cells[name]['path']}")
            cells[name] = dict(cell, path=path, scale=scale, time_scale=time_scale)
    return cells


def read_cells(folder, corner):
    """Every cell of the corner's Liberty files in folder."""
    return read_files(Path(folder) / pattern.format(corner=corner) for pattern in LIBERTY_FILES)


def input_capacitance(cell, master, pin, edge=None):
    """An input pin's capacitance in fF from a cell of read_files: the mean of rise and fall, or that of one
    edge ("rise" or "fall").

    An edge's value is the pin's rise_ or fall_capacitance where the Liberty gives it, as static timing reads
    it, and its capacitance otherwise.
    """
    if pin not in cell["inputs"]:
        raise LibraryError(f"{cell['path']}: {master} has no input pin {pin}")
    figures = cell["inputs"][pin]
    value = figures["capacitance"] if edge is None else figures.get(f"{edge}_capacitance")
    if value is None:
        value = figures["capacitance"]
    if value is None:
        raise LibraryError(f"{cell['path']}: pin {pin} of {master} has no capacitance")
    return value * cell["scale"]


def clock_capacitance(folder, corner):
    """(rise, fall) capacitance of the divider flip-flop's CLK pin in fF, from our own measurement."""
    path = Path(folder) / CLOCK_FILE.format(corner=corner)
    if not path.is_file():
        raise LibraryError(f"{path} is missing; mesoring clock-pin writes it")
    with open(path, newline="") as stream:
        rows = list(csv.DictReader(stream))
    found = [row for row in rows if row.get("cell") == FLOP and row.get("corner") == corner]
    if len(found) != 1:
        raise LibraryError(f"{path}: {len(found)} rows for {FLOP} at {corner}, not one")
    try:
        return float(found[0]["rise_fF"]), float(found[0]["fall_fF"])
    except (KeyError, TypeError, ValueError):
        raise LibraryError(f"{path}: the row of {FLOP} at {corner} holds no rise_fF and fall_fF numbers") from None


class Library:
    """Input pin capacitances of the ring cells at one corner."""

    def __init__(self, folder, corner):
        self.folder = Path(folder)
        self.corner = corner
        self.cells = read_cells(folder, corner)
        self.clock = clock_capacitance(folder, corner)

    def cell(self, name):
        if name not in self.cells:
            raise LibraryError(f"no Liberty cell {name} at {self.corner} in {self.folder}")
        return self.cells[name]

    def pin_capacitance(self, master, pin, edge=None):
        """The pin's capacitance in fF as input_capacitance gives it; the divider flip-flop's CLK pin from our
        own measurement."""
        if master == FLOP and pin == "CLK":
            return sum(self.clock) / 2 if edge is None else self.clock[("rise", "fall").index(edge)]
        return input_capacitance(self.cell(master), master, pin, edge)
