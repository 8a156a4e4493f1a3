import os
import re
from functools import lru_cache
from pathlib import Path

import klayout.db as db

from ... import liberty
from ...characterise import writer
from ...liberty import LibertyError


class DatasheetError(SystemExit):
    def __init__(self, message):
        super().__init__(f"datasheet: {message}")


# UNITS
PREFIXES = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "": 1.0}
UNITS = {  # Liberty attribute -> base symbol
    "time_unit": "s",
    "capacitive_load_unit": "f",
    "leakage_power_unit": "w",
    "voltage_unit": "v",
}


def unit_scale(text, base):
    """SI value of a Liberty unit string such as 1ns, 1pf or 1pW, or None when it does not parse."""
    match = re.fullmatch(rf"\s*(\d+(?:\.\d*)?)\s*([fpnum]?){base}\s*", text or "", re.I)
    if not match:
        return None
    return float(match.group(1)) * PREFIXES[match.group(2).lower()]


class Reader(liberty.Reader):
    """The product's Liberty reader, keeping the header units that its read() leaves out."""

    def library(self, group):
        found = super().library(group)
        load_unit = self.attribute(group, "capacitive_load_unit", "library")
        written = {
            "time_unit": self.string(group, "time_unit", "library"),
            "capacitive_load_unit": "".join(liberty.text(item) for item in load_unit) if load_unit else None,
            "leakage_power_unit": self.string(group, "leakage_power_unit", "library"),
            "voltage_unit": self.string(group, "voltage_unit", "library"),
        }
        scales = {}
        for key, base in UNITS.items():
            if written[key] is None:
                self.fail(f"the library gives no {key}, so its figures have no unit")
            scales[key] = unit_scale(written[key], base)
            if scales[key] is None:
                self.fail(f"{key} {written[key]!r} is not a unit this datasheet reads")
        found["units"] = written
        found["scales"] = scales
        found["thresholds"] = self.thresholds(group)
        found["path"] = self.path
        return found

    def thresholds(self, group):
        """Delay and slew thresholds as printed, in % of the swing."""
        edges = {}
        for edge in ("rise", "fall"):
            values = [self.number(group, f"{kind}_threshold_pct_{edge}", "library")
                      for kind in ("input", "output", "slew_lower", "slew_upper")]
            given = ["not given" if value is None else f"{value:g}" for value in values]
            delay = given[0] if given[0] == given[1] else f"{given[0]} in, {given[1]} out"
            edges[edge] = f"{delay}, {given[2]} to {given[3]}"
        return edges["rise"] if edges["rise"] == edges["fall"] else f"rise {edges['rise']}, fall {edges['fall']}"


def read_liberty(path):
    """One Liberty file through mesoring.liberty, with its units as SI scales."""
    return liberty.read(path, Reader)


def check_corner(library, corner, temperature=True):
    """Stop on a file of another supply, or of another temperature where the corner's must match."""
    path = library["path"]
    voltage = library["voltage"]
    if voltage is None or abs(voltage * library["scales"]["voltage_unit"] - corner.vdd) > 1e-6:
        raise LibertyError(f"liberty: {path}: nominal voltage {voltage} is not the {corner.vdd:g} V of {corner.name}")
    if temperature and library["temperature"] != corner.temp:
        raise LibertyError(f"liberty: {path}: nominal temperature {library['temperature']} is not the "
                           f"{corner.temp:g} C of {corner.name}")


# LEF
@lru_cache(maxsize=None)
def lef_areas(path):
    return writer.lef_areas([path])


def lef_area(path, macro):
    """Area in um2 from the SIZE of one MACRO."""
    path = Path(path)
    areas = lef_areas(path)
    if macro not in areas:
        raise DatasheetError(f"lef: {path}: no MACRO {macro}")
    return areas[macro]


# GDS
def check_gds(path, cell):
    """Stop unless the file is a layout that holds the cell."""
    path = Path(path)
    if not path.is_file():
        raise DatasheetError(f"gds: {path}: no such file")
    layout = db.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        reason = str(error).splitlines()[0] if str(error) else "unreadable"
        raise DatasheetError(f"gds: {path}: not a layout ({reason})") from None
    if not layout.has_cell(cell):
        raise DatasheetError(f"gds: {path}: no cell {cell}")
    if layout.cell(cell).bbox().empty():
        raise DatasheetError(f"gds: {path}: cell {cell} is empty")
    return path


# PATHS AS THE DOCUMENT SHOWS THEM
def shown(path):
    """A path relative to the working folder, or under $PDK_ROOT, never this machine's absolute path."""
    path = Path(path)
    root = os.environ.get("PDK_ROOT")
    absolute = path.resolve()
    if root:
        try:
            return "$PDK_ROOT/" + absolute.relative_to(Path(root).resolve()).as_posix()
        except ValueError:
            pass
    try:
        return absolute.relative_to(Path.cwd().resolve()).as_posix()
    except ValueError:
        return path.name if path.is_absolute() else path.as_posix()
