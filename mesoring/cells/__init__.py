from .inverter import DRIVES, inverter


def catalogue():
    """Every cell that the library builds, by name, with its generator."""
    cells = {}
    for drive in DRIVES:
        cells[f"inv_x{drive}"] = lambda drive=drive: inverter(drive)
    return cells
