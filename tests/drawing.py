import tomllib
from pathlib import Path

import klayout.db as db

from mesoring import kit
from mesoring.cells import catalogue
from mesoring.layout.frame import ntap_ring, ptap_ring
from mesoring.template import T
from mesoring.views import cdl

CASES = Path(__file__).resolve().parent / "cases"


def load_cases(folder):
    cases = []
    for path in sorted((CASES / folder).glob("*.toml")):
        with path.open("rb") as handle:
            cases.append((path.stem, tomllib.load(handle)))
    return cases


def load_misses(folder):
    path = CASES / folder / "misses.txt"
    if not path.exists():
        return {}
    misses = {}
    for line in path.read_text().splitlines():
        if line.strip() and not line.startswith("#"):
            name, _, reason = line.partition(" ")
            misses[name] = reason.strip()
    return misses


def um(value):
    return int(round(value * 1000))


def garbage():
    return bytes((index * 73 + 41) % 256 for index in range(4096))


def draw_case(case, folder, netlist=False):
    """Draw the case's cell with the real generator, apply its one change, and write the GDS and, if asked, the CDL."""
    folder = Path(folder)
    path = folder / f"{case['cell']}.gds"
    design = catalogue()[case["cell"]]()

    if netlist and case.get("netlist") != "missing":
        folder.mkdir(parents=True, exist_ok=True)
        schematic = folder / f"{case['cell']}.cdl"
        if case.get("netlist") == "garbled":
            schematic.write_bytes(garbage())
        else:
            schematic.write_text(cdl.cdl(design))

    if case.get("layout") == "missing":
        return path
    if case.get("layout") == "garbled":
        folder.mkdir(parents=True, exist_ok=True)
        path.write_bytes(garbage())
        return path
    canvas = design.canvas
    width = design.width

    if "gap" in case:
        gap = case["gap"]
        left = width // 2
        right = left + um(gap["width_um"])
        if gap["ring"] == "ptap":
            low, high = T.ptap_middle, T.ptap_middle + T.middle_bar
        else:
            low, high = T.ntap_middle, T.ntap_middle + T.middle_bar
        cut(canvas, "Activ.drawing", db.Box(left, low - 10, right, high + 10))

    if "cut" in case:
        x0, y0, x1, y1 = (um(value) for value in case["cut"]["box_um"])
        cut(canvas, case["cut"]["layer"], db.Box(x0, y0, x1, y1))

    if "cover" in case:
        ring = ptap_ring(width) if case["cover"]["ring"] == "ptap" else ntap_ring(width)
        canvas.region(case["cover"]["layer"], ring)

    if "clear_layer" in case:
        canvas.shapes(case["clear_layer"]).clear()

    if "remove_label" in case:
        for index in canvas.layout.layer_indexes():
            shapes = canvas.cell.shapes(index)
            for shape in [shape for shape in shapes.each() if shape.is_text()]:
                if shape.text.string == case["remove_label"]:
                    shapes.erase(shape)

    if case.get("swap_rail_labels"):
        shapes = canvas.shapes("Metal1.text")
        texts = [shape.text for shape in shapes.each()]
        shapes.clear()
        swap = {"VDD": "VSS", "VSS": "VDD"}
        for text in texts:
            shapes.insert(db.Text(swap.get(text.string, text.string), text.trans))

    if "remove_contacts" in case:
        ring = ptap_ring(width) if case["remove_contacts"] == "ptap" else ntap_ring(width)
        shapes = canvas.shapes("Cont.drawing")
        kept = db.Region(shapes).not_interacting(ring)
        shapes.clear()
        shapes.insert(kept)

    if "keep_only" in case:
        for index in canvas.layout.layer_indexes():
            info = canvas.layout.get_info(index)
            names = {name for name, source in kit.layers().items() if source == (info.layer, info.datatype)}
            if not names & set(case["keep_only"]):
                canvas.cell.shapes(index).clear()

    canvas.write(path)
    return path


def cut(canvas, layer, box):
    shapes = canvas.shapes(layer)
    region = db.Region(shapes) - db.Region(box)
    shapes.clear()
    shapes.insert(region)
