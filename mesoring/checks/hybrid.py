import os
import shutil
import subprocess
from pathlib import Path

import klayout.db as db

from .. import kit
from . import lyrdb
from ..template import T

# Kit cells of the CoreSite rows, left to right below our row and right to left above it
KIT_ROW = ("sg13g2_inv_1", "sg13g2_dfrbp_1", "sg13g2_nand2_1", "sg13g2_buf_4", "sg13g2_inv_4",
           "sg13g2_tiehi", "sg13g2_inv_16", "sg13g2_fill_1", "sg13g2_inv_1")
KIT_HEIGHT = 3780
FLIPS = ("FS", "S")
GAP = 10000  # nm between stacks, far beyond any spacing rule of the deck
TOP = "hybrid_rows"
SECTIONS = ("Cnt.b", "Cnt.b1")  # one rule of the main deck and one of the maximal deck
RAIL_REACH = 1.0  # um; a marker this close to a shared rail is counted on that rail


class HybridDrcError(Exception):
    """The check could not run or its report could not be read; never a pass."""


class Stack:
    """One arrangement of rows, with the y of its shared rails in um."""

    def __init__(self, label, box, rails):
        self.label = label
        self.box = box  # db.DBox around the rows, grown by half the gap
        self.rails = rails  # {"VDD": y, "VSS": y}

    def rail_of(self, box):
        for net, y in self.rails.items():
            if box.bottom - RAIL_REACH <= y <= box.top + RAIL_REACH:
                return net
        return "core"


def boundary_width(layout, cell):
    index = layout.find_layer(*kit.layer("prBoundary.boundary"))
    box = cell.bbox_per_layer(index) if index is not None else db.Box()
    if box.empty():
        raise HybridDrcError(f"{cell.name} has no prBoundary")
    return box.width()


def kit_row(layout, top, names, y):
    x = 0
    for name in names:
        cell = layout.cell(name)
        if cell is None:
            raise HybridDrcError(f"the kit library has no cell {name}")
        top.insert(db.CellInstArray(cell.cell_index(), db.Trans(x, y)))
        x += boundary_width(layout, cell)
    return x


def own_row(layout, top, cell, flip, y, length):
    """Copies of one cell, abutted from x = 0 past length, in a flipped row whose VDD rail is at y."""
    width = boundary_width(layout, cell)
    rail_vss = y + T.height
    x = 0
    while x < length:
        if flip == "FS":
            trans = db.Trans(db.Trans.M0, x, rail_vss)
        else:
            trans = db.Trans(db.Trans.R180, x + width, rail_vss)
        top.insert(db.CellInstArray(cell.cell_index(), trans))
        x += width
    return x


def read_layout(layout, path):
    path = Path(path)
    if not path.is_file():
        raise HybridDrcError(f"no layout at {path}")
    if layout.cell(path.stem) is not None:
        raise HybridDrcError(f"{path.stem} is already a cell of the composed layout")
    try:
        layout.read(str(path))
    except RuntimeError as error:
        raise HybridDrcError(f"unreadable layout {path}: {error}") from None
    cell = layout.cell(path.stem)
    if cell is None:
        raise HybridDrcError(f"{path} has no cell {path.stem}")
    return cell


def compose(layouts, path):
    """Write one flat GDS of every stack; returns the stacks in um."""
    layout = db.Layout()
    layout.dbu = 0.001
    kit_gds = kit.stdcell_dir() / "gds" / "sg13g2_stdcell.gds"
    if not kit_gds.is_file():
        raise HybridDrcError(f"no kit library at {kit_gds}")
    layout.read(str(kit_gds))
    cells = [read_layout(layout, gds) for gds in layouts]
    if not cells:
        raise HybridDrcError("no layout to check")
    top = layout.create_cell(TOP)
    stacks = []

    def add(label, low, high, right, rails):
        box = db.Box(0, low, right, high).enlarged(GAP // 2).to_dtype(layout.dbu)
        stacks.append(Stack(label, box, {net: y * layout.dbu for net, y in rails.items()}))

    # KIT ROWS ALONE, THE SAME TWO ROWS APART
    y = 0
    length = kit_row(layout, top, KIT_ROW, y)
    kit_row(layout, top, KIT_ROW[::-1], y + KIT_HEIGHT + GAP)
    add("kit rows alone", y, y + 2 * KIT_HEIGHT + GAP, length, {})
    y += 2 * KIT_HEIGHT + 2 * GAP

    # KIT ROW, OUR FLIPPED ROW, KIT ROW: VDD SHARED BELOW, VSS ABOVE
    for cell in cells:
        for flip in FLIPS:
            kit_row(layout, top, KIT_ROW, y)
            right = own_row(layout, top, cell, flip, y + KIT_HEIGHT, length)
            kit_row(layout, top, KIT_ROW[::-1], y + KIT_HEIGHT + T.height)
            high = y + 2 * KIT_HEIGHT + T.height
            add(f"{cell.name} {flip}", y, high, max(length, right),
                {"VDD": y + KIT_HEIGHT, "VSS": y + KIT_HEIGHT + T.height})
            y = high + GAP

    top.flatten(-1, True)
    options = db.SaveLayoutOptions()
    options.format = "GDS2"
    options.select_cell(top.cell_index())
    path.parent.mkdir(parents=True, exist_ok=True)
    layout.write(str(path), options)
    return stacks


def read_report(path, stacks):
    """Markers by stack and by rule (Cnt.b@VDD); a marker in no stack is an error."""
    database = lyrdb.load(path, SECTIONS, HybridDrcError)
    markers = {stack.label: {} for stack in stacks}
    for item in database.each_item():
        rule = database.category_by_id(item.category_id()).name()
        cell = database.cell_by_id(item.cell_id()).name()
        if cell != TOP:
            raise HybridDrcError(f"{rule} marker in cell {cell}, but the composed layout is flat")
        boxes = [value_box(value) for value in item.each_value()]
        boxes = [box for box in boxes if box is not None]
        if not boxes:
            raise HybridDrcError(f"{rule} marker with no shape in {path}")
        box = boxes[0]
        for other in boxes[1:]:
            box += other
        stack = next((stack for stack in stacks if stack.box.contains(box.center())), None)
        if stack is None:
            raise HybridDrcError(f"{rule} marker at {box} lies in no stack")
        key = f"{rule}@{stack.rail_of(box)}" if stack.rails else rule
        markers[stack.label][key] = markers[stack.label].get(key, 0) + 1
    return markers


def value_box(value):
    for test, get in (("is_box", "box"), ("is_polygon", "polygon"), ("is_edge_pair", "edge_pair"),
                      ("is_edge", "edge"), ("is_path", "path")):
        if getattr(value, test)():
            return getattr(value, get)().bbox()
    return None


def run_deck(gds, workdir):
    """The kit's DRC deck in deep mode, density off, on one process; returns the merged report."""
    python = os.environ.get("PYTHON_EXE", "")
    if not python or not Path(python).is_file():
        raise HybridDrcError("PYTHON_EXE does not name the Python that runs the kit's run_drc.py")
    if shutil.which("klayout") is None:
        raise HybridDrcError("klayout is not on PATH")
    script = kit.klayout_tech() / "drc" / "run_drc.py"
    if not script.is_file():
        raise HybridDrcError(f"no DRC runner at {script}")
    run_dir = Path(workdir) / "drc"
    shutil.rmtree(run_dir, ignore_errors=True)

    # One process, because in parallel mode run_drc.py logs a part that crashed and goes on
    run = subprocess.run([python, str(script), f"--path={Path(gds).resolve()}", f"--topcell={TOP}",
                          f"--run_dir={run_dir.resolve()}", "--run_mode=deep", "--no_density", "--mp=1"],
                         capture_output=True, text=True)
    (Path(workdir) / "run_drc.log").write_text(run.stdout + run.stderr)
    reports = sorted(run_dir.glob(f"*_{TOP}_full.lyrdb"))
    if run.returncode not in (0, 1) or len(reports) != 1:
        last = (run.stderr.strip() or run.stdout.strip() or "no message").splitlines()[-1]
        raise HybridDrcError(f"the kit's DRC stopped (exit {run.returncode}, {len(reports)} full reports): {last}")
    return reports[0], run.returncode


def check(layouts, workdir):
    """Markers by stack for every layout against the kit rows; raises HybridDrcError where it cannot run."""
    if not os.environ.get("PDK_ROOT"):
        raise HybridDrcError("PDK_ROOT is not set, so there are no kit rows to compose")
    workdir = Path(workdir)
    workdir.mkdir(parents=True, exist_ok=True)
    gds = workdir / f"{TOP}.gds"
    gds.unlink(missing_ok=True)
    stacks = compose(layouts, gds)
    report, returncode = run_deck(gds, workdir)
    markers = read_report(report, stacks)
    found = sum(sum(counts.values()) for counts in markers.values())
    if (returncode == 1) != (found > 0):
        raise HybridDrcError(f"the kit's DRC exited {returncode} but its report holds {found} markers")
    return markers


def summary(markers):
    lines = []
    for label, counts in markers.items():
        if counts:
            lines.append(f"{label}: FAIL " + ", ".join(f"{rule} {count}" for rule, count in sorted(counts.items())))
        else:
            lines.append(f"{label}: clean")
    return lines


def main(paths, workdir):
    try:
        markers = check(paths, workdir)
    except HybridDrcError as error:
        print(f"hybrid drc: ERROR {error}")
        return 1
    lines = summary(markers)
    failed = sum(1 for counts in markers.values() if counts)
    lines.append(f"hybrid drc: {len(paths)} cells, {len(markers)} stacks, {failed} with markers")
    (Path(workdir) / "summary.txt").write_text("\n".join(lines) + "\n")
    print("\n".join(lines))
    return 1 if failed else 0
