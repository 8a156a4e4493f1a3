import os
from functools import lru_cache
from pathlib import Path

import klayout.db as db

from ...characterise import writer
from ...liberty import LibertyError


class DatasheetError(SystemExit):
    def __init__(self, message):
        super().__init__(f"datasheet: {message}")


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
