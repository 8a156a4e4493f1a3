import argparse
import json
import os
import re
import subprocess
import sys
import time
from collections import defaultdict
from importlib import metadata
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
NAME = "flexcell_probe"
PACKAGES = ("c4m-flexcell", "c4m-pdk-ihpsg13g2", "PDKMaster", "pdkmaster-io-klayout")
CELLS = (("inv", 1), ("inv", 4), ("buf", 8))
MESOSITE = (0.48, 5.04)  # site width and cell height, um
MESORAIL = 0.44  # the template's rail width, um
MARKERS = re.compile(r"(?P<tool>\S+): (?P<count>\d+) of '(?P<text>.*)' at (?P<places>.*)")


class ProbeError(Exception):
    pass


# CANVASES
def canvas_tag(canvas):
    return (f"{round(canvas._cell_horplacement_grid * 1000)}x{round(canvas._cell_height * 1000)}"
            f"r{round(canvas._m1_vssrail_width * 1000)}")


def canvas_label(canvas):
    return (f"{canvas._cell_horplacement_grid:.2f} x {canvas._cell_height:.2f} um, "
            f"rails {canvas._m1_vssrail_width:.2f}")


def mesosite_canvas(flexcell, own, rail=None):
    # Only the site width, the height and, where given, the rail width change. Every other
    # value comes from the PDK package's canvas, so that a newer release brings its own well edge.
    width, height = MESOSITE
    return flexcell.StdCellCanvas(
        tech=own.tech,
        nmos=own.nmos, nmos_min_w=own._nmos_min_w,
        pmos=own.pmos, pmos_min_w=own._pmos_min_w,
        l=own.l,
        cell_height=height, cell_horplacement_grid=width,
        m1_vssrail_width=rail or own._m1_vssrail_width, m1_vddrail_width=rail or own._m1_vddrail_width,
        well_edge_height=own._well_edge_height,
        nimplant=own.nimplant, pimplant=own.pimplant,
    )


# CELL GENERATION
def build_cells(build):
    try:
        import c4m.flexcell as flexcell
        import c4m.pdk.ihpsg13g2 as pdk
        from pdkmaster.design import library
        from pdkmaster.io.klayout import export2db, merge
    except ImportError as error:
        raise ProbeError(f"{error}; install the extras with .venv/bin/pip install -e '.[probe]'")

    own = pdk.stdcellcanvas
    canvases = [mesosite_canvas(flexcell, own), mesosite_canvas(flexcell, own, MESORAIL), own]
    for folder in ("gds", "spice"):
        (build / folder).mkdir(parents=True, exist_ok=True)

    built, failed = {}, {}
    for canvas in canvases:
        tag = canvas_tag(canvas)
        lib = library.RoutingGaugeLibrary(
            name=f"flexcell_{tag}", tech=pdk.tech, routinggauge=canvas.routinggauge,
        )
        factory = flexcell.StdCellFactory(
            lib=lib, cktfab=pdk.cktfab, layoutfab=pdk.layoutfab,
            canvas=canvas, name_suffix=f"_{tag}",
        )

        cells = []
        for kind, drive in CELLS:
            name = f"{kind}_x{drive}_{tag}"
            # flexcell raises many kinds of error for a cell that does not fit the canvas,
            # and each is a result of the probe rather than a crash.
            try:
                cell = getattr(factory, kind)(drive=drive)
                cell.layout
            except Exception as error:
                failed[name] = (canvas_label(canvas), f"{type(error).__name__}: {error}")
                continue
            cells.append(cell)
        merge(lib)

        for cell in cells:
            layout = export2db(
                cell, gds_layers=pdk.gds_layers, textgds_layers=pdk.textgds_layers,
                add_pin_label=True,
            )
            tops = [top.name for top in layout.top_cells()]
            if tops != [cell.name]:
                raise ProbeError(f"{cell.name}: the GDS has the top cells {tops}")
            layout.write(str(build / "gds" / f"{cell.name}.gds"))
            netlist = pdk.netlistfab.export_circuit(cell.circuit)
            (build / "spice" / f"{cell.name}.spice").write_text(f"* {cell.name}\n{netlist}")
            built[cell.name] = canvas_label(canvas)

    return built, failed


# SIGNOFF CONFIGURATION
def write_config(build, cells):
    # The cells are judged as blocks (row = false) because flexcell writes no LEF and a row
    # cell needs one. With no library.tap on IHP, drc lays a row cell alone all the same.
    folder = os.path.relpath(build, ROOT)
    path = build / f"{NAME}.toml"
    path.write_text(
        f'kind = "cells"\nkit = "ihp-sg13g2"\nname = "{NAME}"\n\n[library]\n'
        f"cells = {json.dumps(cells)}\n"
        f'layout = "{folder}/gds/{{cell}}.gds"\n'
        f'schematic = "{folder}/spice/{{cell}}.spice"\n'
        f"row = false\n")
    return path, NAME


# SIGNOFF RUN
def run_signoff(config, name):
    report = ROOT / "build" / "signoff" / name / "report.json"
    # A report left by an earlier run must never be read as this run's.
    report.unlink(missing_ok=True)

    command = ["signoff", "run", os.path.relpath(config, ROOT), "--only", "drc"]
    print("$ " + " ".join(command), flush=True)
    try:
        result = subprocess.run(command, cwd=ROOT)
    except FileNotFoundError:
        raise ProbeError("there is no signoff command on PATH")
    if result.returncode not in (0, 1):
        raise ProbeError(f"signoff ended with exit code {result.returncode}")
    if not report.is_file():
        raise ProbeError(f"signoff wrote no {os.path.relpath(report, ROOT)}")
    try:
        return json.loads(report.read_text())
    except json.JSONDecodeError as error:
        raise ProbeError(f"{os.path.relpath(report, ROOT)} cannot be read: {error}")


# REPORT
def read_markers(report, cells):
    """{cell: {rule: (count, places)}} for the cells that drc judged, and {cell: why} for the rest."""
    drc = report.get("checks", {}).get("drc")
    if not drc:
        raise ProbeError("the report has no drc check")

    found, unjudged = {}, {}
    for item in drc.get("items", []):
        cell, _, rule = item["name"].partition("/")
        if item["status"] == "pass":
            found.setdefault(cell, {})
        elif item["status"] == "fail" and rule:
            match = MARKERS.fullmatch(item["text"])
            if not match:
                unjudged[cell] = f"{rule}: the count cannot be read from '{item['text']}'"
                continue
            count, places = found.setdefault(cell, {}).get(rule, (0, []))
            found[cell][rule] = (count + int(match["count"]), places + [match["places"]])
        else:
            unjudged[cell] = item["text"]

    for cell in cells:
        if cell not in found and cell not in unjudged:
            unjudged[cell] = "the drc check has no item for it"
    for cell in unjudged:
        found.pop(cell, None)
    return found, unjudged


def print_markers(built, failed, found, unjudged):
    print()
    print(f"{'canvas':<30}{'cell':<24}{'rule':<10}{'markers':>8}  first places")
    for cell, label in built.items():
        if cell in unjudged:
            print(f"{label:<30}{cell:<24}{'-':<10}{'-':>8}  not checked: {unjudged[cell]}")
        elif not found[cell]:
            print(f"{label:<30}{cell:<24}{'-':<10}{0:>8}")
        for rule, (count, places) in sorted(found.get(cell, {}).items()):
            print(f"{label:<30}{cell:<24}{rule:<10}{count:>8}  {'; '.join(places)}")
    for cell, (label, why) in failed.items():
        print(f"{label:<30}{cell:<24}{'-':<10}{'-':>8}  not generated: {why}")
    for name, why in unjudged.items():
        if name not in built:
            print(f"drc {name}: {why}")


def main(argv=None):
    parser = argparse.ArgumentParser(prog="flexcell_probe")
    parser.add_argument("--build", type=Path, default=Path("build/flexcell_probe"))
    args = parser.parse_args(argv)
    build = args.build.resolve()
    start = time.monotonic()

    from mesoring import kit
    kit.check_environment()

    versions = {}
    for package in PACKAGES:
        try:
            versions[package] = metadata.version(package)
        except metadata.PackageNotFoundError:
            print(f"flexcell_probe: {package} is not installed; run .venv/bin/pip install -e '.[probe]'")
            return 1
    print(", ".join(f"{package} {version}" for package, version in versions.items()))

    try:
        built, failed = build_cells(build)
        if not built:
            raise ProbeError("flexcell drew no cell, so there is nothing to check")
        config, name = write_config(build, sorted(built))
        report = run_signoff(config, name)
        found, unjudged = read_markers(report, built)
    except ProbeError as error:
        print(f"flexcell_probe: {error}")
        return 1

    print_markers(built, failed, found, unjudged)

    # TOTALS
    canvases = defaultdict(lambda: {"markers": 0, "checked": 0, "cells": 0})
    for cell, label in built.items():
        canvases[label]["cells"] += 1
        if cell not in unjudged:
            canvases[label]["checked"] += 1
            canvases[label]["markers"] += sum(count for count, _ in found[cell].values())
    for label, _ in failed.values():
        canvases[label]["cells"] += 1

    parts = []
    for label, canvas in sorted(canvases.items()):
        part = f"{canvas['markers']} on {label}"
        if canvas["checked"] < canvas["cells"]:
            part += f" from only {canvas['checked']} of {canvas['cells']} cells"
        parts.append(part)
    complete = all(canvas["checked"] == canvas["cells"] for canvas in canvases.values()) and not unjudged
    verdict = "complete" if complete else "INCOMPLETE"
    markers_total = sum(canvas["markers"] for canvas in canvases.values())
    print(f"total: {markers_total} markers, {', '.join(parts)}, probe {verdict}, "
          f"{time.monotonic() - start:.0f} s")
    return 0 if complete else 1


if __name__ == "__main__":
    sys.exit(main())
