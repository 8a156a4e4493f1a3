import os
import shlex
from pathlib import Path

from ... import kit
from ...characterise.cells import OWN
from ...characterise.corners import CI_CORNERS, KIT_LIBERTY, corner as find_corner
from ...characterise.writer import kit_liberty
from ...liberty import LibertyError, read_liberty
from . import document, figures
from .figures import KIT, OWN_FILES, OWN_PREFIXES, PAIRS, TWIN, Absent, check_area
from .sources import DatasheetError, check_corner, check_gds, lef_area, shown

DEFAULTS = {"lib": Path("build/views/lib"), "lef": Path("build/views/lef"), "gds": Path("build/gds")}


def command(run, out, folders):
    parts = ["python", "-m", "mesoring", "datasheet", "--run", run]
    for key, default in DEFAULTS.items():
        if Path(folders[key]).resolve() != default.resolve():
            parts += [f"--{key}", shown(folders[key])]
    return shlex.join([*parts, "--out", shown(out)])


def kit_lef():
    return kit.stdcell_dir() / "lef" / "sg13g2_stdcell.lef"


def own_liberty(folder, corner_name, source):
    return Path(folder) / f"{OWN_PREFIXES[source]}_{corner_name}.lib"


def twin_liberty(folder, corner_name):
    return Path(folder) / f"kit_twins_{corner_name}.lib"


def own_homes(sources):
    """The own Liberty file that holds each own cell. A cell in neither file or in both stops the datasheet."""
    first, second = (sources[source] for source in OWN_FILES)
    both = [name for name in OWN if name in first["cells"] and name in second["cells"]]
    if both:
        cells = f"cell {both[0]} is" if len(both) == 1 else f"cells {' '.join(both)} are"
        raise LibertyError(f"liberty: {second['path']}: {cells} in {first['path']} as well")
    missing = [name for name in OWN if name not in first["cells"] and name not in second["cells"]]
    if missing:
        raise LibertyError(f"liberty: {first['path']}: no cell {' '.join(missing)}, nor does {second['path']}")
    return {name: first if name in first["cells"] else second for name in OWN}


def read_sources(lib, lef, gds):
    """Every file the datasheet needs, checked, with the kit's large Liberty files read last."""
    corners = [find_corner(name) for name in CI_CORNERS]
    libraries = {corner.name: {} for corner in corners}
    homes = {}
    for corner in corners:
        sources = libraries[corner.name]
        for source in OWN_FILES:
            sources[source] = read_liberty(own_liberty(lib, corner.name, source))
            check_corner(sources[source], corner)
        homes[corner.name] = own_homes(sources)
        sources[TWIN] = read_liberty(twin_liberty(lib, corner.name))
        check_corner(sources[TWIN], corner)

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
            check_area(homes[corner.name][name], name, areas[name], shown(Path(lef) / f"{name}.lef"))
            for source in (KIT, TWIN):
                check_area(libraries[corner.name][source], PAIRS[name], areas[PAIRS[name]], shown(kit_lef()))
    return corners, libraries, homes, areas, layouts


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
    corners, libraries, homes, areas, layouts = read_sources(lib, lef, gds)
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
                       for source in (*OWN_FILES, TWIN, KIT) for corner in corners]

    # Figures
    for name in OWN:
        report["tables"][name], report["read"][name] = {}, {}
        for corner in corners:
            sources, home = libraries[corner.name], homes[corner.name][name]
            own = figures.measure(home, name, name, areas[name])
            states = figures.own_states(home, name)
            references = {source: figures.measure(sources[source], PAIRS[name], name, areas[PAIRS[name]], states)
                          for source in (KIT, TWIN)}
            report["tables"][name][corner.name] = figures.rows(own, references)
            report["read"][name][corner.name] = [shown(home["path"]),
                                                 *(shown(sources[source]["path"]) for source in (KIT, TWIN)),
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
        for source, library, cell in (("own", homes[typical.name][name], name),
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
