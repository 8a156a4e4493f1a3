import re
from pathlib import Path

from .. import kit
from ..liberty import LibertyError, library_defaults
from . import CharacteriseError, grid, tables
from .cells import FLOP, cell as find_cell
from .corners import KIT_DEFAULTS, corner as find_corner
from .run import fresh, load

TIMING = ("cell_rise", "rise_transition", "cell_fall", "fall_transition")
POWER = ("rise_power", "fall_power")

# Library defaults taken from the kit's Liberty of the corner. The wire-load defaults stay out, because
# they act only through wire_load groups, which our Liberty has none of, and the flows here estimate
# wires from placement. default_max_transition is ours, the top of our slew index.
KIT_DEFAULT_NAMES = ("default_cell_leakage_power", "default_fanout_load", "default_inout_pin_cap",
                     "default_input_pin_cap", "default_leakage_power_density", "default_max_capacitance",
                     "default_max_fanout", "default_output_pin_cap")


def lef_areas(paths):
    """Cell areas in um2 from the SIZE of every MACRO in the LEF files."""
    areas = {}
    for path in paths:
        path = Path(path)
        if not path.is_file():
            raise CharacteriseError(f"no LEF {path}")
        try:
            text = path.read_text()
        except UnicodeDecodeError:
            raise CharacteriseError(f"{path}: not a LEF text file") from None
        for name, body in re.findall(r"^MACRO (\S+)\n(.*?)^END \1", text, re.M | re.S):
            size = re.search(r"^\s*SIZE ([\d.]+) BY ([\d.]+) ;", body, re.M)
            if not size:
                raise CharacteriseError(f"{path}: MACRO {name} has no SIZE")
            areas[name] = round(float(size.group(1)) * float(size.group(2)), 6)
    return areas


def slowest(tables):
    """Entry by entry the greatest of several side states' tables, so that no allowed state is faster."""
    first = tables[0]
    return [[max(table[row][column] for table in tables) for column in range(len(first[row]))]
            for row in range(len(first))]


def max_capacitance(loads, arc_tables, top_slew):
    """The greatest load at which no output transition, at any input slew, leaves the slew index.

    Beyond it a driven cell would be looked up outside its own tables.
    """
    for column in range(len(loads) - 1, -1, -1):
        worst = max(tables[name][row][column] for tables in arc_tables
                    for name in ("rise_transition", "fall_transition") for row in range(len(tables[name])))
        if worst <= top_slew:
            return loads[column]
    raise CharacteriseError(f"every load gives an output transition beyond the slew index, which ends at "
                            f"{top_slew:g} ns")


def merged_arcs(entry):
    """One table set for each input and output, the slowest side state at every entry."""
    groups = {}
    for arc in entry["arcs"]:
        groups.setdefault((arc["pin"], arc["output"]), []).append(arc)
    merged = {}
    for key, arcs in groups.items():
        senses = {arc["sense"] for arc in arcs}
        if len(senses) != 1:
            raise CharacteriseError(f"{entry['cell']}: {key[0]} to {key[1]} is not unate")
        tables = {name: slowest([arc["tables"][name] for arc in arcs]) for name in arcs[0]["tables"]}
        merged[key] = {"sense": senses.pop(), "tables": tables}
    return merged


def number(value):
    return f"{value:.6g}"


def index(values):
    return ", ".join(number(value) for value in values)


def table(name, template, entry, values, indent):
    pad = " " * indent
    rows = ", \\\n".join(f'{pad}    "{index(row)}"' for row in values)
    return [f"{pad}{name} ({template}) {{",
            f'{pad}  index_1 ("{index(entry["slews"])}");',
            f'{pad}  index_2 ("{index(entry["loads"])}");',
            f"{pad}  values ( \\\n{rows} \\\n{pad}  );",
            f"{pad}}}"]


def template_name(kind, loads):
    return f"{kind}_8x8_{round(loads[-1] * 1000):d}ff"


def when(state):
    return "&".join(pin if level else f"!{pin}" for pin, level in state.items())


def cell_group(entry, area):
    name = entry["cell"]
    cell = find_cell(name)
    lines = [f"  cell ({name}) {{", f"    area : {number(area)};"]
    leakage = entry["leakage"]
    lines.append(f"    cell_leakage_power : {number(sum(item['power_pw'] for item in leakage) / len(leakage))};")
    if cell.inputs:
        for item in leakage:
            lines += ["    leakage_power () {", f"      value : {number(item['power_pw'])};",
                      f'      when : "{when(item["state"])}";', "    }"]
    merged = merged_arcs(entry) if cell.kind == "logic" else {}
    for output, function in cell.outputs.items():
        lines += [f"    pin ({output}) {{", "      direction : output;", f'      function : "{function}";']
        driven = [(pin, arc) for (pin, arc_output), arc in merged.items() if arc_output == output]
        if driven:
            try:
                limit = max_capacitance(entry["loads"], [arc["tables"] for _, arc in driven], entry["slews"][-1])
            except CharacteriseError as error:
                raise CharacteriseError(f"{name} at {entry['corner']}: {error}") from None
            lines.append(f"      max_capacitance : {number(limit)};")
        for pin, arc in driven:
            lines += ["      timing () {", f'        related_pin : "{pin}";', f"        timing_sense : {arc['sense']};",
                      "        timing_type : combinational;"]
            for kind in TIMING:
                lines += table(kind, template_name("delay", entry["loads"]), entry, arc["tables"][kind], 8)
            lines.append("      }")
        for pin, arc in driven:
            lines += ["      internal_power () {", f'        related_pin : "{pin}";']
            for kind in POWER:
                lines += table(kind, template_name("energy", entry["loads"]), entry, arc["tables"][kind], 8)
            lines.append("      }")
        lines.append("    }")
    for pin in cell.inputs:
        arcs = [arc for (related, _), arc in merged.items() if related == pin]
        if not arcs:
            raise CharacteriseError(f"{name}: input {pin} has no arc")
        stated = {edge: max(arc["tables"][f"{edge}_capacitance"][grid.STATED_SLEW][grid.STATED_LOAD]
                            for arc in arcs) for edge in ("rise", "fall")}
        lines += [f"    pin ({pin}) {{", "      direction : input;",
                  f"      capacitance : {number((stated['rise'] + stated['fall']) / 2)};",
                  f"      rise_capacitance : {number(stated['rise'])};",
                  f"      fall_capacitance : {number(stated['fall'])};",
                  f"      max_transition : {number(entry['slews'][-1])};"]
        for edge in ("rise", "fall"):
            values = [value for arc in arcs for row in arc["tables"][f"{edge}_capacitance"] for value in row]
            lines.append(f"      {edge}_capacitance_range ({number(min(values))}, {number(max(values))});")
        lines.append("    }")
    lines.append("  }")
    return lines


def kit_defaults(path):
    """The kit's library defaults that ours repeats, by name, checked to be numbers."""
    try:
        found = library_defaults(path)
    except LibertyError as error:
        raise CharacteriseError(f"kit library defaults: {error}") from None
    defaults = {}
    for name in KIT_DEFAULT_NAMES:
        if name not in found:
            raise CharacteriseError(f"kit library defaults: {path} sets no {name}")
        try:
            defaults[name] = float(found[name])
        except ValueError:
            raise CharacteriseError(f"kit library defaults: {path} gives {name} as {found[name]!r}, "
                                    f"not a number") from None
    return defaults


def kit_liberty(corner_name):
    return kit.stdcell_dir() / "lib" / KIT_DEFAULTS[corner_name]


def header(library, corner, entries, defaults):
    slews = grid.SLEWS
    lines = [
        f"/* {library}: written by mesoring characterise (mesoring/characterise/writer.py) from ngspice runs",
        "   on the netlists that signoff extract writes; regenerate it, do not edit it. */",
        f"library ({library}) {{",
        "  delay_model : table_lookup;",
        "  capacitive_load_unit (1,pf);",
        '  current_unit : "1uA";',
        '  leakage_power_unit : "1pW";',
        '  pulling_resistance_unit : "1kohm";',
        '  time_unit : "1ns";',
        '  voltage_unit : "1V";',
    ]
    defaults = dict(defaults, default_max_transition=max(slews))
    lines += [f"  {name} : {number(defaults[name])};" for name in sorted(defaults)]
    lines.append("  in_place_swap_mode : match_footprint;")
    for edge in ("fall", "rise"):
        lines.append(f"  input_threshold_pct_{edge} : 50;")
    lines += ["  nom_process : 1;", f"  nom_temperature : {corner.temp:g};", f"  nom_voltage : {corner.vdd:g};"]
    for edge in ("fall", "rise"):
        lines.append(f"  output_threshold_pct_{edge} : 50;")
    lines.append("  slew_derate_from_library : 1;")
    for edge in ("fall", "rise"):
        lines.append(f"  slew_lower_threshold_pct_{edge} : 20;")
    for edge in ("fall", "rise"):
        lines.append(f"  slew_upper_threshold_pct_{edge} : 80;")
    lines += [f"  operating_conditions ({corner.name}) {{", "    process : 1;", f"    temperature : {corner.temp:g};",
              f"    voltage : {corner.vdd:g};", "  }", f"  default_operating_conditions : {corner.name};"]
    templates = sorted({tuple(entry["loads"]) for entry in entries if entry.get("arcs")})
    for loads in templates:
        for kind, group, variable_1, variable_2 in (
                ("delay", "lu_table_template", "input_net_transition", "total_output_net_capacitance"),
                ("energy", "power_lut_template", "input_transition_time", "total_output_net_capacitance")):
            lines += [f"  {group} ({template_name(kind, loads)}) {{", f"    variable_1 : {variable_1};",
                      f"    variable_2 : {variable_2};", f'    index_1 ("{index(slews)}");',
                      f'    index_2 ("{index(loads)}");', "  }"]
    return lines


def write(names, corner_name, cache, lefs, library, out, netlists, kit_file=None):
    """Liberty of one corner from the cached results; nothing is simulated."""
    corner = find_corner(corner_name)
    defaults = kit_defaults(kit_file or kit_liberty(corner_name))
    areas = lef_areas(lefs)
    entries = []
    for name in names:
        if name == FLOP:
            raise CharacteriseError(f"{name} is measured for its clock pin only and has no Liberty cell")
        if name not in areas:
            raise CharacteriseError(f"no LEF MACRO for {name}")
        entry = tables.build(load(cache, name, corner_name))
        if not fresh(cache, name, corner_name, netlists):
            raise CharacteriseError(f"the characterisation of {name} at {corner_name} is older than its netlist "
                                    f"or its decks; run mesoring characterise again")
        entries.append(entry)
    lines = header(library, corner, entries, defaults)
    for entry in entries:
        lines += cell_group(entry, areas[entry["cell"]])
    lines.append("}")
    out = Path(out)
    out.parent.mkdir(parents=True, exist_ok=True)
    out.write_text("\n".join(lines) + "\n")
    return out


def clock_report(cache, corners, out):
    """CLK pin capacitance of the divider flip-flop at each corner, in fF, as CSV."""
    lines = ["cell,corner,rise_fF,fall_fF"]
    for corner_name in corners:
        capacitance = tables.build(load(cache, FLOP, corner_name))["clock_capacitance"]
        lines.append(f"{FLOP},{corner_name},{capacitance['rise'] * 1000:.4f},{capacitance['fall'] * 1000:.4f}")
    out = Path(out)
    out.parent.mkdir(parents=True, exist_ok=True)
    out.write_text("\n".join(lines) + "\n")
    return out
