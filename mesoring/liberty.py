import re
from pathlib import Path

from liberty.parser import LibertyParserError, parse_liberty
from liberty.tokenized import UnexpectedToken
from liberty.types import EscapedString

DELAY_TABLES = ("cell_rise", "cell_fall", "rise_transition", "fall_transition")
POWER_TABLES = ("rise_power", "fall_power")
TEMPLATES = ("lu_table_template", "power_lut_template")


class LibertyError(ValueError):
    pass


def text(value):
    if value is None:
        return None
    if isinstance(value, EscapedString):
        return value.value
    return str(value)


def listed(value):
    return value if isinstance(value, list) else [value]


def source_text(path):
    # Latin-1 takes any byte, so a stray non-ASCII comment cannot stop the read. The parser rejects binary files.
    try:
        return path.read_text(encoding="latin-1")
    except FileNotFoundError:
        raise LibertyError(f"liberty: {path}: no such file") from None
    except OSError as error:
        raise LibertyError(f"liberty: {path}: cannot be read ({error.strerror})") from None


def read(path, reader=None):
    """Library name, nominal corner and the cells of one Liberty file as plain dicts, lists and floats."""
    path = Path(path)
    source = source_text(path)
    try:
        library = parse_liberty(source)
    except LibertyParserError as error:
        raise LibertyError(f"liberty: {path}: {parse_failure(error)}") from None
    return (reader or Reader)(path).library(library)


def library_defaults(path):
    """The library group's default_* attributes, as written, from the header ahead of the first cell."""
    path = Path(path)
    source = source_text(path)

    # The kit's files hold some 1.7 MB of cells, so only the header is parsed
    first_cell = re.search(r"^\s*cell\s*\(", source, re.M)
    if not first_cell:
        raise LibertyError(f"liberty: {path}: no cell group, so no library header can be told apart")
    try:
        library = parse_liberty(source[:first_cell.start()] + "\n}\n")
    except LibertyParserError as error:
        raise LibertyError(f"liberty: {path}: {parse_failure(error)}") from None
    if library.group_name != "library":
        raise LibertyError(f"liberty: {path}: the top group is {library.group_name}, not library")
    found = {}
    for attribute in library.attributes:
        if attribute.name.startswith("default_"):
            if attribute.name in found:
                raise LibertyError(f"liberty: {path}: library gives {attribute.name} twice")
            found[attribute.name] = text(attribute.value)
    return found


def parse_failure(error):
    reason = getattr(error, "e", error)
    if isinstance(reason, UnexpectedToken):
        found = "the end of the file" if reason.actual is None else repr(str(reason.actual)[:20])
        reason = f"expected {reason.expected}, found {found}"
    line = getattr(error, "line_num", None)
    return f"not Liberty at line {line + 1} ({reason})" if line is not None else f"not Liberty ({reason})"


def lookup(table, row, column):
    values = table["values"]
    if not (0 <= row < len(values) and 0 <= column < len(values[row])):
        columns = len(values[0]) if values else 0
        raise LibertyError(f"liberty: point ({row}, {column}) is outside a {len(values)} x {columns} table")
    return values[row][column]


def interpolate(table, slew, load):
    """Bilinear value of a two-index table, as static timing reads it; off the index is an error."""
    index_1, index_2, values = table["index_1"], table["index_2"], table["values"]
    for value, index, what in ((slew, index_1, "slew"), (load, index_2, "load")):
        if not index or not index[0] <= value <= index[-1]:
            raise LibertyError(f"liberty: {what} {value:g} lies outside the index {index[0]:g} to {index[-1]:g}")

    def bracket(index, value):
        upper = next(position for position in range(1, len(index)) if value <= index[position])
        lower = upper - 1
        return lower, upper, (value - index[lower]) / (index[upper] - index[lower])

    row, next_row, down = bracket(index_1, slew)
    column, next_column, across = bracket(index_2, load)
    top = values[row][column] + across * (values[row][next_column] - values[row][column])
    bottom = values[next_row][column] + across * (values[next_row][next_column] - values[next_row][column])
    return top + down * (bottom - top)


class Reader:
    def __init__(self, path):
        self.path = path
        self.templates = {}

    def fail(self, message):
        raise LibertyError(f"liberty: {self.path}: {message}")

    def attribute(self, group, key, where):
        values = group.get_attributes(key)
        if len(values) > 1:
            self.fail(f"{where} gives {key} {len(values)} times")
        return values[0] if values else None

    def number(self, group, key, where):
        value = self.attribute(group, key, where)
        if value is None:
            return None
        try:
            return float(text(value))
        except ValueError:
            self.fail(f"{where} {key} is not a number ({text(value)})")

    def string(self, group, key, where):
        return text(self.attribute(group, key, where))

    def numbers(self, strings, where):
        try:
            return [float(item) for item in strings.replace("\\\n", "").split(",")]
        except ValueError:
            self.fail(f"{where} holds a value that is not a number ({strings.strip()})")

    def library(self, group):
        if group.group_name != "library":
            self.fail(f"the top group is {group.group_name}, not library")
        where = "library"
        for kind in TEMPLATES:
            for template in group.get_groups(kind):
                self.templates[text(template.args[0])] = template
        load_unit = self.attribute(group, "capacitive_load_unit", where)
        return {
            "name": text(group.args[0]) if group.args else None,
            "voltage": self.number(group, "nom_voltage", where),
            "temperature": self.number(group, "nom_temperature", where),
            "time_unit": self.string(group, "time_unit", where),
            "capacitance_unit": "".join(text(item) for item in load_unit) if load_unit else None,
            "cells": {text(cell.args[0]): self.cell(cell) for cell in group.get_groups("cell")},
        }

    def cell(self, group):
        name = text(group.args[0])
        where = f"cell {name}"
        cell = {
            "name": name,
            "area": self.number(group, "area", where),
            "leakage": self.number(group, "cell_leakage_power", where),
            "leakage_states": [],
            "inputs": {},
            "outputs": {},
            "arcs": [],
            "power": [],
        }
        for state in group.get_groups("leakage_power"):
            cell["leakage_states"].append({"when": self.string(state, "when", f"{where} leakage_power"),
                                           "value": self.number(state, "value", f"{where} leakage_power")})

        # Pins
        for pin in group.get_groups("pin"):
            pin_name = text(pin.args[0])
            pin_where = f"{where} pin {pin_name}"
            direction = self.string(pin, "direction", pin_where)
            if direction in ("input", "inout"):
                cell["inputs"][pin_name] = {key: self.number(pin, key, pin_where) for key in
                                            ("capacitance", "rise_capacitance", "fall_capacitance", "max_transition")}
            if direction not in ("output", "inout"):
                continue
            cell["outputs"][pin_name] = {"function": self.string(pin, "function", pin_where),
                                         "max_capacitance": self.number(pin, "max_capacitance", pin_where)}

            # Arcs and internal power
            for timing in pin.get_groups("timing"):
                related = self.string(timing, "related_pin", f"{pin_where} timing")
                arc_where = f"{pin_where} timing from {related}"
                cell["arcs"].append({
                    "related_pin": related,
                    "pin": pin_name,
                    "timing_sense": self.string(timing, "timing_sense", arc_where),
                    "timing_type": self.string(timing, "timing_type", arc_where),
                    "when": self.string(timing, "when", arc_where),
                    "tables": self.tables(timing, DELAY_TABLES, arc_where),
                })

            for power in pin.get_groups("internal_power"):
                related = self.string(power, "related_pin", f"{pin_where} internal_power")
                power_where = f"{pin_where} internal_power from {related}"
                tables = self.tables(power, POWER_TABLES, power_where)
                cell["power"].append({"related_pin": related, "pin": pin_name,
                                      "when": self.string(power, "when", power_where),
                                      **{kind: tables.get(kind) for kind in POWER_TABLES}})
        return cell

    def tables(self, group, kinds, where):
        found = {}
        for kind in kinds:
            tables = group.get_groups(kind)
            if len(tables) > 1:
                self.fail(f"{where} has {len(tables)} {kind} tables")
            if tables:
                found[kind] = self.table(tables[0], f"{where} {kind}")
        return found

    def table(self, group, where):
        # Indices left out of a table come from its template, as Liberty defines.
        template = self.templates.get(text(group.args[0])) if group.args else None
        indices = {}
        for key in ("index_1", "index_2"):
            strings = group.get_attributes(key) or (template.get_attributes(key) if template else [])
            if len(strings) > 1:
                self.fail(f"{where} gives {key} {len(strings)} times")
            if strings:
                indices[key] = self.numbers(",".join(text(item) for item in listed(strings[0])), f"{where} {key}")
        rows = self.attribute(group, "values", where)
        if rows is None:
            self.fail(f"{where} has no values")
        values = [self.numbers(text(row), f"{where} values") for row in listed(rows)]

        # Size check
        index_1, index_2 = indices.get("index_1"), indices.get("index_2")
        if index_2 is not None:
            shape = (len(index_1 or []), len(index_2))
        elif index_1 is not None:
            shape = (1, len(index_1))
        else:
            shape = (1, 1)
        if len(values) != shape[0]:
            self.fail(f"{where} has {len(values)} rows of values where its indices give {shape[0]}")
        for number, row in enumerate(values):
            if len(row) != shape[1]:
                self.fail(f"{where} has {len(row)} values in row {number} where its indices give {shape[1]}")
        return {"index_1": index_1, "index_2": index_2, "values": values}


# UNITS
PREFIXES = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "": 1.0}
UNITS = {  # Liberty attribute -> base symbol
    "time_unit": "s",
    "capacitive_load_unit": "f",
    "leakage_power_unit": "w",
    "voltage_unit": "v",
}


def unit_scale(text, base):
    """SI value of a Liberty unit string such as 1ns, 1pf or 1pW, or None when it does not parse."""
    match = re.fullmatch(rf"\s*(\d+(?:\.\d*)?)\s*([fpnum]?){base}\s*", text or "", re.I)
    if not match:
        return None
    return float(match.group(1)) * PREFIXES[match.group(2).lower()]


class UnitReader(Reader):
    """The reader above, keeping the header's units as SI scales, its thresholds and the file's path."""

    def library(self, group):
        found = super().library(group)
        load_unit = self.attribute(group, "capacitive_load_unit", "library")
        written = {
            "time_unit": self.string(group, "time_unit", "library"),
            "capacitive_load_unit": "".join(text(item) for item in load_unit) if load_unit else None,
            "leakage_power_unit": self.string(group, "leakage_power_unit", "library"),
            "voltage_unit": self.string(group, "voltage_unit", "library"),
        }
        scales = {}
        for key, base in UNITS.items():
            if written[key] is None:
                self.fail(f"the library gives no {key}, so its figures have no unit")
            scales[key] = unit_scale(written[key], base)
            if scales[key] is None:
                self.fail(f"{key} {written[key]!r} is not a unit this reader knows")
        found["units"] = written
        found["scales"] = scales
        found["thresholds"] = self.thresholds(group)
        found["path"] = self.path
        return found

    def thresholds(self, group):
        """Delay and slew thresholds as printed, in % of the swing."""
        edges = {}
        for edge in ("rise", "fall"):
            values = [self.number(group, f"{kind}_threshold_pct_{edge}", "library")
                      for kind in ("input", "output", "slew_lower", "slew_upper")]
            given = ["not given" if value is None else f"{value:g}" for value in values]
            delay = given[0] if given[0] == given[1] else f"{given[0]} in, {given[1]} out"
            edges[edge] = f"{delay}, {given[2]} to {given[3]}"
        return edges["rise"] if edges["rise"] == edges["fall"] else f"rise {edges['rise']}, fall {edges['fall']}"


def read_liberty(path):
    """One Liberty file, with its units as SI scales."""
    return read(path, UnitReader)
