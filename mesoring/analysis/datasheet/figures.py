import re
from dataclasses import dataclass

from ...characterise import grid
from ...characterise.cells import OWN
from ...liberty import LibertyError, interpolate

# own cell -> kit cell of equal drive
PAIRS = {
    "inv_x1": "sg13g2_inv_1",
    "inv_x2": "sg13g2_inv_2",
    "inv_x4": "sg13g2_inv_4",
    "inv_x8": "sg13g2_inv_8",
    "inv_x16": "sg13g2_inv_16",
    "buf_x2": "sg13g2_buf_2",
    "buf_x8": "sg13g2_buf_8",
    "clkbuf_x4": "sg13g2_buf_4",
    "clkbuf_x16": "sg13g2_buf_16",
    "tiehi": "sg13g2_tiehi",
    "tielo": "sg13g2_tielo",
    "fill": "sg13g2_fill_1",
}

KIT = "kit Liberty"
TWIN = "twin run"
REFERENCES = (KIT, TWIN)
OWN_PREFIXES = {"central": "mesoring", "drives": "mesoring_drives"}  # own source -> Liberty file prefix
OWN_FILES = tuple(OWN_PREFIXES)

STATED_SLEW = grid.SLEWS[grid.STATED_SLEW] * 1e-9  # s
AREA_SLACK = 5e-4  # um2, the rounding of a Liberty area


@dataclass(frozen=True)
class Absent:
    reason: str


@dataclass(frozen=True)
class Row:
    label: str
    unit: str  # as printed
    scale: float  # SI value of one printed unit
    own: object  # float in SI units, or Absent
    references: dict  # source -> float or Absent


def load(name):
    """The fanout-of-one load of a cell's drive, in F."""
    return round(grid.FANOUT_OF_ONE * OWN[name].drive, 6) * 1e-12


def ratio(own, reference):
    if isinstance(own, Absent):
        return Absent("own figure absent")
    if isinstance(reference, Absent):
        return Absent("reference absent")
    if reference == 0:
        return Absent("both zero") if own == 0 else Absent("reference is zero")
    return own / reference


# TABLE READING
def native(value, scale):
    """An SI quantity in a library's own unit, rid of the last bits of float noise."""
    return float(f"{value / scale:.9g}")


def read_table(library, table, slew, load_farad):
    """Bilinear value of a delay or energy table at an SI slew and load, still in the library's units."""
    scales = library["scales"]
    try:
        return interpolate(table, native(slew, scales["time_unit"]), native(load_farad, scales["capacitive_load_unit"]))
    except LibertyError as error:
        return Absent(str(error).removeprefix("liberty: "))


def single(groups, kind, pin, output):
    if not groups:
        return Absent(f"no {kind} group from {pin} to {output} without a when")
    if len(groups) > 1:
        return Absent(f"{len(groups)} {kind} groups from {pin} to {output} without a when, where the datasheet "
                      "reads one")
    return groups[0]


def timing_arc(cell, pin, output):
    return single([arc for arc in cell["arcs"] if (arc["related_pin"], arc["pin"], arc["when"]) == (pin, output, None)],
                  "timing", pin, output)


def own_arc(library, name, own_name):
    """The timing arc of a cell in a library along the own cell's input and output pins."""
    spec = OWN[own_name]
    cell = library["cells"].get(name)
    if cell is None:
        return Absent(f"the file has no cell {name}")
    (pin,), (output,) = spec.inputs, tuple(spec.outputs)
    return timing_arc(cell, pin, output)


def power_group(cell, pin, output):
    return single([group for group in cell["power"]
                   if (group["related_pin"], group["pin"], group["when"]) == (pin, output, None)],
                  "internal_power", pin, output)


def timing(library, cell, pin, output, kind, slew, load_farad):
    arc = timing_arc(cell, pin, output)
    if isinstance(arc, Absent):
        return arc
    if kind not in arc["tables"]:
        return Absent(f"no {kind} table")
    value = read_table(library, arc["tables"][kind], slew, load_farad)
    return value if isinstance(value, Absent) else value * library["scales"]["time_unit"]


def internal_energy(library, cell, pin, output, slew, load_farad):
    """Internal energy of the rising and the falling output edge, in J."""
    group = power_group(cell, pin, output)
    if isinstance(group, Absent):
        return {"rise": group, "fall": group}
    scales = library["scales"]
    energy = scales["capacitive_load_unit"] * scales["voltage_unit"] ** 2
    found = {}
    for edge in ("rise", "fall"):
        table = group.get(f"{edge}_power")
        value = read_table(library, table, slew, load_farad) if table else Absent(f"no {edge}_power table")
        found[edge] = value if isinstance(value, Absent) else value * energy
    return found


def switching_energy(library, cell, pin, output, slew, load_farad):
    """Internal energy of both output edges plus C VDD^2 of the load, in J a cycle."""
    edges = internal_energy(library, cell, pin, output, slew, load_farad)
    for edge in ("rise", "fall"):
        if isinstance(edges[edge], Absent):
            return edges[edge]
    vdd = library["voltage"] * library["scales"]["voltage_unit"]
    return edges["rise"] + edges["fall"] + load_farad * vdd * vdd


def load_span(library, name, pin, output):
    """How far the internal energy a cycle moves over the table's load index at the stated slew, beside
    C VDD^2 of the top load, both in J."""
    cell = library["cells"].get(name)
    group = power_group(cell, pin, output) if cell else Absent(f"the file has no cell {name}")
    if isinstance(group, Absent):
        return group, group
    if not group.get("rise_power"):
        return Absent("no rise_power table"), Absent("no rise_power table")
    scales = library["scales"]
    points = [point * scales["capacitive_load_unit"] for point in group["rise_power"]["index_2"]]
    cycles = []
    for point in points:
        edges = internal_energy(library, cell, pin, output, STATED_SLEW, point)
        absent = [value for value in edges.values() if isinstance(value, Absent)]
        if absent:
            return absent[0], absent[0]
        cycles.append(edges["rise"] + edges["fall"])
    vdd = library["voltage"] * scales["voltage_unit"]
    return max(cycles) - min(cycles), points[-1] * vdd * vdd


def input_levels(when, inputs):
    """Input levels of a leakage state given as a product of pins (A&!Y), or None."""
    levels = {}
    for term in re.split(r"[&*]", (when or "").replace("(", " ").replace(")", " ")):
        match = re.fullmatch(r"\s*(!?)\s*([A-Za-z_]\w*)\s*", term)
        if not match:
            return None
        if match.group(2) in inputs:
            levels[match.group(2)] = 0 if match.group(1) else 1
    if sorted(levels) != sorted(inputs):
        return None
    return tuple((pin, levels[pin]) for pin in inputs)


def state_text(levels):
    return " ".join(f"{pin}={level}" for pin, level in levels)


def state_label(levels):
    return f"leakage, {state_text(levels)}"


def leakage_states(library, cell, inputs):
    found = {}
    for state in cell["leakage_states"]:
        levels = input_levels(state["when"], inputs)
        if levels is None:
            continue
        if levels in found or state["value"] is None:
            found[levels] = Absent(f"no single leakage_power value for {state_text(levels)}")
        else:
            found[levels] = state["value"] * library["scales"]["leakage_power_unit"]
    return found


# ONE CELL IN ONE LIBRARY
QUANTITIES = {  # label -> printed unit and its SI value
    "area": ("um2", 1.0),
    "delay, rise": ("ps", 1e-12),
    "delay, fall": ("ps", 1e-12),
    "output slew, rise": ("ps", 1e-12),
    "output slew, fall": ("ps", 1e-12),
    "input capacitance": ("fF", 1e-15),
    "leakage": ("pW", 1e-12),
    "switching energy a cycle": ("fJ", 1e-15),
}
STATE_UNIT = ("pW", 1e-12)
TIMING = {
    "delay, rise": "cell_rise",
    "delay, fall": "cell_fall",
    "output slew, rise": "rise_transition",
    "output slew, fall": "fall_transition",
}


def check_area(library, name, area, lef):
    cell = library["cells"].get(name)
    if cell is None or cell["area"] is None:
        return
    if abs(cell["area"] - area) > AREA_SLACK:
        raise LibertyError(f"liberty: {library['path']}: area of {name} is {cell['area']:g} um2 where {lef} "
                           f"gives {area:g} um2")


def measure(library, name, own_name, area, states=None):
    """Every datasheet figure of one cell in one library, in SI units, area in um2.

    own_name picks the own cell whose pins, drive and kind the figures follow. states lists the input
    states to report, the own cell's by default.
    """
    spec = OWN[own_name]
    cell = library["cells"].get(name)
    listed = leakage_states(library, cell, spec.inputs) if cell is not None and spec.inputs else {}
    wanted = (list(listed) if states is None else states) if spec.inputs else []
    if cell is None:
        labels = ["leakage", *([*TIMING, "input capacitance", "switching energy a cycle"] if spec.kind == "logic"
                               else []), *map(state_label, wanted)]
        return {"area": area, **{label: Absent(f"the file has no cell {name}") for label in labels}}

    found = {"area": area}
    scales = library["scales"]
    if cell["leakage"] is None:
        found["leakage"] = Absent("no cell_leakage_power")
    else:
        found["leakage"] = cell["leakage"] * scales["leakage_power_unit"]
    for levels in wanted:
        found[state_label(levels)] = listed.get(levels, Absent(f"no leakage_power group for {state_text(levels)}"))
    if spec.kind != "logic":
        return found

    # Timing, capacitance and energy at the stated point
    (pin,), (output,) = spec.inputs, tuple(spec.outputs)
    load_farad = load(own_name)
    for label, kind in TIMING.items():
        found[label] = timing(library, cell, pin, output, kind, STATED_SLEW, load_farad)
    capacitance = cell["inputs"].get(pin, {}).get("capacitance")
    if capacitance is None:
        found["input capacitance"] = Absent(f"no capacitance on pin {pin}")
    else:
        found["input capacitance"] = capacitance * scales["capacitive_load_unit"]
    found["switching energy a cycle"] = switching_energy(library, cell, pin, output, STATED_SLEW, load_farad)
    return found


def own_states(library, name):
    spec = OWN[name]
    if not spec.inputs or name not in library["cells"]:
        return []
    return list(leakage_states(library, library["cells"][name], spec.inputs))


def order(found):
    """Rows in the printed order: area, timing, capacitance, leakage, per-state leakage, energy."""
    fixed = [label for label in QUANTITIES if label in found and label != "switching energy a cycle"]
    states = sorted(label for label in found if label.startswith("leakage, "))
    last = ["switching energy a cycle"] if "switching energy a cycle" in found else []
    return fixed + states + last


def rows(own, references):
    """Table rows of one cell at one corner: own figures beside each reference's."""
    table = []
    for label in order(own):
        unit, scale = QUANTITIES.get(label, STATE_UNIT)
        table.append(Row(label, unit, scale, own[label],
                         {source: found.get(label, Absent("not reported")) for source, found in references.items()}))
    return table


def load_bracket(library, name, own_name):
    """The two load points of a cell's cell_rise table around the fanout-of-one load, in F, or Absent."""
    arc = own_arc(library, name, own_name)
    if isinstance(arc, Absent) or "cell_rise" not in arc["tables"]:
        return arc if isinstance(arc, Absent) else Absent("no cell_rise table")
    scale = library["scales"]["capacitive_load_unit"]
    points = [point * scale for point in arc["tables"]["cell_rise"]["index_2"]]
    target = load(own_name)
    for lower, upper in zip(points, points[1:]):
        if lower <= target * (1 + 1e-9) and target <= upper * (1 + 1e-9):
            return (lower, upper)
    return Absent("the load lies outside the index")


# CURVES FOR THE PLOTS
def delay_curves(library, name, own_name):
    """Delay against load at the stated slew, each edge on the table's own load points, in F and s."""
    arc = own_arc(library, name, own_name)
    if isinstance(arc, Absent):
        return arc
    scales = library["scales"]
    slew = native(STATED_SLEW, scales["time_unit"])
    curves = {}
    for edge in ("rise", "fall"):
        table = arc["tables"].get(f"cell_{edge}")
        if table is None:
            return Absent(f"no cell_{edge} table")
        try:
            curves[edge] = [(point * scales["capacitive_load_unit"],
                             interpolate(table, slew, point) * scales["time_unit"]) for point in table["index_2"]]
        except LibertyError as error:
            return Absent(str(error).removeprefix("liberty: "))
    return curves
