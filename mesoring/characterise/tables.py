from . import CharacteriseError, deck, grid
from .cells import FLOP, arcs, cell as find_cell, output_edge, states
from .corners import corner as find_corner
from .deck import ARC_FIGURES
from .run import EDGES

SETTLED = 0.02  # share of the swing left at the end of a transient


def results(run):
    """One run's figures keyed (index, edge, figure), as the parser gave them."""
    found = {}
    for key, value in run["results"].items():
        index, edge, figure = key.split()
        found[(int(index), edge, figure)] = value
    return found


def arc_tables(cell, corner, raw_rows, cell_grid, arc):
    """Delay, transition, internal energy and input charge by output edge, from one arc's slew rows."""
    vdd = corner.vdd
    tables = {name: [] for name in ("cell_rise", "cell_fall", "rise_transition", "fall_transition",
                                    "rise_power", "fall_power", "rise_capacitance", "fall_capacitance")}
    for row, (slew, found) in enumerate(zip(cell_grid.slews, raw_rows)):
        for name in tables:
            tables[name].append([])
        for column, load_pf in enumerate(cell_grid.loads):
            load = load_pf * 1e-12
            stop = deck.window(slew * 1e-9, load, cell.drive)
            for edge in EDGES:
                value = {figure: found[(column, edge, figure)] for figure in ARC_FIGURES}
                output = output_edge(arc.sense, edge)
                target = vdd if output == "rise" else 0.0
                if abs(value["final"] - target) > SETTLED * vdd:
                    raise CharacteriseError(f"{cell.name} {corner.name}: output at {value['final']:.3f} V, not "
                                            f"settled at slew {slew} ns and load {load_pf} pF")
                leakage = -(value["before"] + value["after"]) / 2 * stop
                energy = (-value["supply"] - leakage) * vdd - (load * vdd * vdd if output == "rise" else 0.0)
                tables[f"cell_{output}"][row].append(value["delay"] * 1e9)
                tables[f"{output}_transition"][row].append(value["slew"] * 1e9)
                tables[f"{output}_power"][row].append(energy * 1e12)
                tables[f"{edge}_capacitance"][row].append(abs(value["input"]) / vdd * 1e12)
    return tables


def build(entry):
    """Tables, leakage and pin figures of one cached cell and corner, from its raw runs."""
    name, corner = entry["cell"], find_corner(entry["corner"])
    runs = entry.get("runs")
    if not isinstance(runs, list) or not runs:
        raise CharacteriseError(f"the cache of {name} at {corner.name} holds no runs")
    built = {"cell": name, "corner": corner.name}
    try:
        if name == FLOP:
            found = results(runs[0])
            built["clock_capacitance"] = {edge: abs(found[(0, edge, "input")]) / corner.vdd * 1e12
                                          for edge in EDGES}
            return built
        cell = find_cell(name)
        cell_grid = grid.grid(cell.drive)
        if entry.get("slews") != list(cell_grid.slews) or entry.get("loads") != list(cell_grid.loads):
            raise CharacteriseError(f"the cache of {name} at {corner.name} was made on another grid")
        built["slews"], built["loads"] = list(cell_grid.slews), list(cell_grid.loads)
        built["arcs"] = []
        for number, arc in enumerate(arcs(cell)):
            rows = sorted((run for run in runs if run["what"] == str(number)), key=lambda run: run["slew"])
            if [run["slew"] for run in rows] != list(range(len(cell_grid.slews))):
                raise CharacteriseError(f"the cache of {name} at {corner.name} lacks slew rows of arc {number}")
            tables = arc_tables(cell, corner, [results(run) for run in rows], cell_grid, arc)
            built["arcs"].append({"pin": arc.pin, "output": arc.output, "sense": arc.sense,
                                  "side": dict(arc.side), "tables": tables})
        (leakage,) = [results(run) for run in runs if run["what"] == "leakage"]
        built["leakage"] = []
        for index, state in enumerate(states(cell)):
            power = leakage[(index, "state", "leakage")]
            # a few aW either side of zero is solver noise in a cell with no devices (fill)
            if power < -1e-15:
                raise CharacteriseError(f"{name} {corner.name}: the sources take up {-power:g} W in state {state}")
            built["leakage"].append({"state": state, "power_pw": max(power, 0.0) * 1e12})
    except (KeyError, ValueError, TypeError, AttributeError) as error:
        raise CharacteriseError(f"the cache of {name} at {corner.name} is garbled: {error!r}") from None
    return built
