from .buffer import BUFFERS, buffer
from .inverter import DRIVES, inverter
from .tie import fill, tie


def catalogue():
    """Every cell that the library builds, by name, with its generator."""
    cells = {}
    for drive in DRIVES:
        cells[f"inv_x{drive}"] = lambda drive=drive: inverter(drive)
    for name in BUFFERS:
        cells[name] = lambda name=name: buffer(name)
    for name in ("tiehi", "tielo"):
        cells[name] = lambda name=name: tie(name)
    cells["fill"] = fill
    return cells
