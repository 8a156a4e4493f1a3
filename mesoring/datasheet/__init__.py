import os
import shlex
from pathlib import Path

from .. import kit
from ..characterise.cells import OWN
from ..characterise.corners import CI_CORNERS, KIT_LIBERTY, corner as find_corner
from ..liberty import LibertyError
from . import document, figures
from .figures import KIT, PAIRS, TWIN, Absent, check_area
from .sources import DatasheetError, check_corner, check_gds, lef_area, read_liberty, shown

DEFAULTS = {"lib": Path("build/views/lib"), "lef": Path("build/views/lef"), "gds": Path("build/gds")}


def command(run, out, folders):
    parts = ["python", "-m", "mesoring", "datasheet", "--run", run]
    for key, default in DEFAULTS.items():
        if Path(folders[key]).resolve() != default.resolve():
            parts += [f"--{key}", shown(folders[key])]
    return shlex.join([*parts, "--out", shown(out)])


def kit_lef():
    return kit.stdcell_dir() / "lef" / "sg13g2_stdcell.lef"


def kit_liberty(corner_name):
    return kit.stdcell_dir() / "lib" / KIT_LIBERTY[corner_name]


def own_liberty(folder, corner_name):
    return Path(folder) / f"mesoring_{corner_name}.lib"


def twin_liberty(folder, corner_name):
    return Path(folder) / f"kit_twins_{corner_name}.lib"


def read_sources(lib, lef, gds):
    """Every file the datasheet needs, checked, with the kit's large Liberty files read last."""
    corners = [find_corner(name) for name in CI_CORNERS]
    libraries = {corner.name: {} for corner in corners}
    for corner in corners:
        for source, path in (("own", own_liberty(lib, corner.name)), (TWIN, twin_liberty(lib, corner.name))):
            libraries[corner.name][source] = read_liberty(path)
            check_corner(libraries[corner.name][source], corner)
            if source == "own":
                missing = [name for name in OWN if name not in libraries[corner.name]["own"]["cells"]]
                if missing:
                    raise LibertyError(f"liberty: {path}: no cell {' '.join(missing)}")

    # Areas and layouts
    areas, layouts = {}, {}
    for name in OWN:
        areas[name] = lef_area(Path(lef) / f"{name}.lef", name)
        areas[PAIRS[name]] = lef_area(kit_lef(), PAIRS[name])
        layouts[name] = check_gds(Path(gds) / f"{name}.gds", name)

    for corner in corners:
        libraries[corner.name][KIT] = read_liberty(kit_liberty(corner.name))
        check_corner(libraries[corner.name][KIT], corner, temperature=False)
        for name in OWN:
            check_area(libraries[corner.name]["own"], name, areas[name], shown(Path(lef) / f"{name}.lef"))
            for source in (KIT, TWIN):
                check_area(libraries[corner.name][source], PAIRS[name], areas[PAIRS[name]], shown(kit_lef()))
    return corners, libraries, areas, layouts


def convention(corner, libraries):
    """Internal energy of each edge and a cycle at the stated point, kit Liberty beside twin run."""
    found = []
    for name, spec in OWN.items():
        if spec.kind != "logic":
            continue
        (pin,), (output,) = spec.inputs, tuple(spec.outputs)
        item = {"own": name, "kit_cell": PAIRS[name]}
        for source in (KIT, TWIN):
            library = libraries[corner.name][source]
            cell = library["cells"].get(PAIRS[name])
            if cell is None:
                absent = Absent(f"the file has no cell {PAIRS[name]}")
                item[source] = {"rise": absent, "fall": absent, "cycle": absent}
                continue
            edges = figures.internal_energy(library, cell, pin, output, figures.STATED_SLEW, figures.load(name))
            absent = [value for value in edges.values() if isinstance(value, Absent)]
            item[source] = {**edges, "cycle": absent[0] if absent else edges["rise"] + edges["fall"]}
        item["span"], item["top_energy"] = figures.load_span(libraries[corner.name][KIT], PAIRS[name], pin, output)
        found.append(item)
    return found


def compute(run, out, lib, lef, gds):
    """The whole datasheet, text and pictures, in memory. Nothing is written."""
    folders = {"lib": lib, "lef": lef, "gds": gds}
    corners, libraries, areas, layouts = read_sources(lib, lef, gds)
    typical = corners[0]
    picture_folder = Path(out).stem
    report = {
        "command": command(run, out, folders),
        "run": run,
        "corners": corners,
        "libraries": libraries,
        "kit_names": {corner.name: KIT_LIBERTY[corner.name] for corner in corners},
        "pairs": PAIRS,
        "tables": {},
        "pictures": {},
        "gds": {name: shown(path) for name, path in layouts.items()},
        "read": {},
    }
    report["files"] = [(shown(libraries[corner.name][source]["path"]), libraries[corner.name][source])
                       for source in ("own", TWIN, KIT) for corner in corners]

    # Figures
    for name in OWN:
        report["tables"][name], report["read"][name] = {}, {}
        for corner in corners:
            sources = libraries[corner.name]
            own = figures.measure(sources["own"], name, name, areas[name])
            states = figures.own_states(sources["own"], name)
            references = {source: figures.measure(sources[source], PAIRS[name], name, areas[PAIRS[name]], states)
                          for source in (KIT, TWIN)}
            report["tables"][name][corner.name] = figures.rows(own, references)
            report["read"][name][corner.name] = [*(shown(sources[source]["path"]) for source in ("own", KIT, TWIN)),
                                                 shown(Path(lef) / f"{name}.lef"), shown(kit_lef())]
    report["brackets"] = {name: figures.load_bracket(libraries[typical.name][KIT], PAIRS[name], name)
                          for name, spec in OWN.items() if spec.kind == "logic"}
    report["convention"] = convention(typical, libraries)
    report["convention_files"] = [shown(libraries[typical.name][source]["path"]) for source in (KIT, TWIN)]

    # Pictures
    from . import pictures  # late, so that a failed input stops before matplotlib can print a cache notice

    images = {}
    for name, spec in OWN.items():
        layout_file = f"{name}_layout.png"
        images[layout_file] = pictures.layout_png(layouts[name], name, kit.layer_file())
        report["pictures"][name] = {"layout": f"{picture_folder}/{layout_file}"}
        if spec.kind != "logic":
            continue
        curves, missing = {}, []
        for source, library, cell in (("own", libraries[typical.name]["own"], name),
                                      (TWIN, libraries[typical.name][TWIN], PAIRS[name]),
                                      (KIT, libraries[typical.name][KIT], PAIRS[name])):
            found = figures.delay_curves(library, cell, name)
            if isinstance(found, Absent):
                missing.append(f"{source} absent ({found.reason})")
            else:
                curves[source] = found
        delay_file = f"{name}_delay.png"
        images[delay_file] = pictures.delay_png(f"{name} beside {PAIRS[name]}, {typical.name}", curves,
                                                figures.load(name))
        report["pictures"][name]["delay"] = f"{picture_folder}/{delay_file}"
        report["pictures"][name]["missing"] = missing

    report["all_files"] = sorted({shown(path) for path, _ in report["files"]} |
                                 {shown(Path(lef) / f"{name}.lef") for name in OWN} | {shown(kit_lef())} |
                                 set(report["gds"].values()) | {shown(kit.layer_file())})
    return document.render(report), images


def write_atomic(path, data):
    path = Path(path)
    scratch = path.with_name(f".{path.name}.partial")
    scratch.write_bytes(data)
    os.replace(scratch, path)


def generate(run, out, lib=DEFAULTS["lib"], lef=DEFAULTS["lef"], gds=DEFAULTS["gds"]):
    """Write the datasheet and its pictures, only after every figure and picture has been made."""
    if not run.strip():
        raise DatasheetError("--run must name the run that made the inputs")
    text, images = compute(run, out, lib, lef, gds)
    out = Path(out)
    folder = out.parent / out.stem
    folder.mkdir(parents=True, exist_ok=True)
    for name, data in images.items():
        write_atomic(folder / name, data)
    write_atomic(out, text.encode())
    return out, [folder / name for name in images]


def main(args):
    out, written = generate(args.run, args.out, args.lib, args.lef, args.gds)
    print(f"wrote {out} and {len(written)} pictures in {out.parent / out.stem}")
    return 0
