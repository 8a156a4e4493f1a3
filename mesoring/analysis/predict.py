import argparse
import csv
import json
import math
import re
from dataclasses import dataclass
from pathlib import Path

from ..characterise.corners import CORNERS
from ..liberty import LibertyError, interpolate
from ..rings import ring as rings
from ..rings.library import Library, LibraryError
from ..rings.wires import OUTPUTS, WireError, read_csv, table

TARGET = 0.15  # the prediction's target: predicted frequency within 15 % of the measured one
EXPLAIN = 0.05  # an error above this is explained in the study
ROW = "testchip:ring:prediction"
RATIO_ROW = "testchip:ring:ratio"
PASSES = 100  # passes round the loop in which the slews must settle
SETTLED = 1e-6  # greatest relative change of a slew in the last pass
EDGES = ("rise", "fall")
BENCH_FIGURES = ("frequency", "energy", "nand_rise", "nand_fall", "inverter_period", "slew_rise", "slew_fall")
VERDICTS = ("PASS", "OPEN")
WHERE = re.compile(r"^(\w+)(?: temp=(-?\d+(?:\.\d*)?))?$")
FIGURE = re.compile(r"^(\w+) = (\S+)$")
COLUMNS = ("ring", "where", "corner", "measured_Hz", "predicted_Hz", "error", "nand_rise_s", "nand_fall_s",
           "predicted_nand_rise_s", "predicted_nand_fall_s", "inverter_period_s", "predicted_inverter_period_s",
           "slew_rise_s", "slew_fall_s", "predicted_slew_rise_s", "predicted_slew_fall_s", "energy_J")


class PredictError(ValueError):
    pass


def other(edge):
    return "fall" if edge == "rise" else "rise"


# STAGES
@dataclass
class Stage:
    instance: str
    master: str
    pin: str  # input on the previous stage net
    output: str
    net: str
    receivers: list  # (instance, master, pin)
    wire: float  # fF


def stages(ring, wires):
    """The ring's stages in loop order, s0 first, each with its receivers and the wire of its output net."""
    by_net = {item.net: item for item in wires}
    if sorted(by_net) != sorted(ring.stage_nets) or len(wires) != len(ring.stage_nets):
        raise PredictError(f"{ring.name}: the wire file holds the nets {' '.join(item.net for item in wires)}, "
                           f"not s0 to s{ring.stages - 1} once each")
    result = []
    for index, net in enumerate(ring.stage_nets):
        source = ring.stage_nets[index - 1]
        drivers = [(item, pin) for item in ring.instances for pin, name in item.pins.items()
                   if name == net and pin in OUTPUTS]
        if len(drivers) != 1:
            raise PredictError(f"{ring.name}: {net} has {len(drivers)} drivers, not one")
        driver, output = drivers[0]
        inputs = [pin for pin, name in driver.pins.items() if name == source]
        if len(inputs) != 1:
            raise PredictError(f"{ring.name}: {driver.name} has {len(inputs)} inputs on {source}, not one")
        receivers = [(item.name, item.master, pin) for item in ring.instances for pin, name in item.pins.items()
                     if name == net and pin not in OUTPUTS]
        wire = by_net[net]
        listed = sorted(f"{name}.{pin}" for name, _, pin in receivers)
        if wire.driver != f"{driver.name}.{output}" or sorted(wire.receivers) != listed:
            raise PredictError(f"{ring.name}: the wire file joins {wire.driver} to {' '.join(wire.receivers)} on "
                               f"{net}, where the ring joins {driver.name}.{output} to {' '.join(listed)}")
        result.append(Stage(driver.name, driver.master, inputs[0], output, net, receivers, wire.wire_fF))
    return result


# TIMING
@dataclass
class Timing:
    """One stage's arc and its load on each output edge; figures in s and fF."""
    stage: Stage
    sense: str
    tables: dict
    time_scale: float  # s per Liberty time unit
    cap_scale: float  # fF per Liberty capacitance unit
    loads: dict  # edge -> fF
    where: str

    def edge(self, edge, slew):
        """(delay, output slew) in s of the output edge, for the input edge's slew in s."""
        point = (slew / self.time_scale, self.loads[edge] / self.cap_scale)
        try:
            delay = interpolate(self.tables[f"cell_{edge}"], *point)
            transition = interpolate(self.tables[f"{edge}_transition"], *point)
        except LibertyError as error:
            raise PredictError(f"{self.where}: {self.stage.instance} ({self.stage.master} {self.stage.pin} to "
                               f"{self.stage.output}), output {edge} at {1e12 * slew:.2f} ps and "
                               f"{self.loads[edge]:.3f} fF: {str(error).removeprefix('liberty: ')}") from None
        return delay * self.time_scale, transition * self.time_scale

    def input_edge(self, edge):
        return other(edge) if self.sense == "negative_unate" else edge


def timing(stage, library, where):
    cell = library.cell(stage.master)
    arcs = [arc for arc in cell["arcs"] if arc["related_pin"] == stage.pin and arc["pin"] == stage.output
            and arc["timing_type"] in (None, "combinational")]
    path = cell["path"]
    if len(arcs) != 1:
        raise PredictError(f"{path}: {stage.master} has {len(arcs)} arcs from {stage.pin} to {stage.output}, "
                           f"not one")
    arc = arcs[0]
    if arc["timing_sense"] not in ("negative_unate", "positive_unate"):
        raise PredictError(f"{path}: the arc of {stage.master} from {stage.pin} is {arc['timing_sense']}, so "
                           f"its edges cannot be walked")
    missing = [kind for edge in EDGES for kind in (f"cell_{edge}", f"{edge}_transition")
               if kind not in arc["tables"]]
    if missing:
        raise PredictError(f"{path}: the arc of {stage.master} from {stage.pin} has no {', '.join(missing)}")
    loads = {edge: stage.wire + sum(library.pin_capacitance(master, pin, edge) for _, master, pin in stage.receivers)
             for edge in EDGES}
    return Timing(stage, arc["timing_sense"], arc["tables"], cell["time_scale"], cell["scale"], loads, where)


@dataclass
class Prediction:
    delays: list  # per stage, edge -> s
    slews: list  # per stage, edge -> output slew in s

    @property
    def period(self):
        return sum(delay[edge] for delay in self.delays for edge in EDGES)

    @property
    def frequency(self):
        return 1 / self.period

    @property
    def nand_rise(self):
        return self.delays[0]["rise"]

    @property
    def nand_fall(self):
        return self.delays[0]["fall"]

    @property
    def inverter_period(self):
        return self.period - self.nand_rise - self.nand_fall


def settle(timings, where):
    """Delays and slews once the slews repeat round the loop; the first input slew is the lowest index point."""
    inverting = sum(item.sense == "negative_unate" for item in timings)
    if inverting % 2 == 0:
        raise PredictError(f"{where}: the loop has {inverting} inverting stages, an even count, so it latches and "
                           f"has no period")
    first = timings[0].tables["cell_rise"]["index_1"][0] * timings[0].time_scale
    entering = {edge: first for edge in EDGES}  # slews on the last stage net, the first stage's input
    for _ in range(PASSES):
        slews, delays, outputs = dict(entering), [], []
        for item in timings:
            found = {edge: item.edge(edge, slews[item.input_edge(edge)]) for edge in EDGES}
            delays.append({edge: found[edge][0] for edge in EDGES})
            slews = {edge: found[edge][1] for edge in EDGES}
            outputs.append(slews)
        change = max(abs(slews[edge] - entering[edge]) / entering[edge] for edge in EDGES)
        entering = slews
        if change <= SETTLED:
            return Prediction(delays, outputs)
    raise PredictError(f"{where}: the slews did not settle within {SETTLED:g} in {PASSES} passes round the loop")


def predict(name, wires, library, where):
    drive, own = rings.parse_name(name)
    ring = rings.ring(drive, own)
    return settle([timing(stage, library, where) for stage in stages(ring, wires)], where)


# MEASURED FIGURES
@dataclass
class Measured:
    ring: str
    where: str
    figures: dict


def condition(where):
    """(corner name, temperature in C) of a bench condition: a corner, or a corner with temp=T."""
    match = WHERE.match(where)
    if not match or match.group(1) not in CORNERS:
        raise PredictError(f"the condition {where!r} is neither a corner ({', '.join(CORNERS)}) nor one with "
                           f"temp=T")
    base = CORNERS[match.group(1)]
    return base.name, float(match.group(2)) if match.group(2) is not None else base.temp


def corner_of(where):
    """The characterised corner of a bench's condition, or None if none is."""
    name, temp = condition(where)
    base = CORNERS[name]
    found = [item.name for item in CORNERS.values()
             if (item.process, item.vdd) == (base.process, base.vdd) and math.isclose(item.temp, temp)]
    return found[0] if found else None


def read_report(folder):
    """signoff's report.json of signoff/rings.toml: its verdict, the spec check's status and its figures."""
    path = Path(folder) / "report.json"
    if not path.is_file():
        raise PredictError(f"{path} is missing; signoff run signoff/rings.toml writes it")
    try:
        report = json.loads(path.read_text())
        verdict, spec = report["verdict"], report["checks"]["spec"]
        figures = report["figures"]
    except (json.JSONDecodeError, UnicodeDecodeError):
        raise PredictError(f"{path} is not JSON") from None
    except (KeyError, TypeError):
        raise PredictError(f"{path} holds no verdict, spec check or figures") from None
    if verdict not in VERDICTS:
        raise PredictError(f"{path}: the verdict is {verdict}, and only a run that ended in "
                           f"{' or '.join(VERDICTS)} is predicted")
    if not isinstance(spec, dict) or spec.get("status") != "pass":
        raise PredictError(f"{path}: the spec check did not pass, so its frequencies are not judged figures")
    return figures


def read_values(folder):
    """(row, where) -> value of spec/values.csv, which signoff run and signoff sim write."""
    path = Path(folder) / "spec" / "values.csv"
    if not path.is_file():
        raise PredictError(f"{path} is missing")
    values = {}
    with open(path, newline="") as stream:
        reader = csv.DictReader(stream)
        if not {"row", "where", "value"} <= set(reader.fieldnames or ()):
            raise PredictError(f"{path}: the header holds no row, where and value")
        for number, row in enumerate(reader, 2):
            try:
                values[row["row"], row["where"]] = float(row["value"])
            except (TypeError, ValueError):
                raise PredictError(f"{path}:{number}: {row.get('value')!r} is not a number") from None
    return values


def read_bench(folder, ring, where):
    """The figures that tb/ring_bench.py printed for one ring and condition."""
    path = Path(folder) / "spec" / ring / re.sub(r"[ =]", "_", where) / "command.log"
    if not path.is_file():
        raise PredictError(f"{path} is missing, so {ring} at {where} has no bench figures")
    found = {}
    for line in path.read_text(errors="replace").splitlines():
        match = FIGURE.match(line.strip())
        if match:
            try:
                found[match.group(1)] = float(match.group(2))
            except ValueError:
                raise PredictError(f"{path}: {line.strip()!r} is not a figure") from None
    missing = [name for name in BENCH_FIGURES if name not in found]
    if missing:
        raise PredictError(f"{path} holds no {', '.join(missing)}")
    if found["frequency"] <= 0:
        raise PredictError(f"{path}: {ring} did not oscillate at {where}")
    return found


def measured(folder, names, figures=None):
    """Every named ring's figures at every condition of one run, checked against report.json's figures if given."""
    values = read_values(folder)
    found = []
    for ring in names:
        wheres = [where for row, where in values if row == f"{ring}_frequency"]
        if not wheres:
            raise PredictError(f"{Path(folder) / 'spec' / 'values.csv'} holds no {ring}_frequency")
        if figures is not None:
            worst = figures.get(f"spec.{ring}_frequency")
            if not isinstance(worst, (int, float)) or not any(
                    math.isclose(worst, values[f"{ring}_frequency", where], rel_tol=1e-6) for where in wheres):
                raise PredictError(f"{Path(folder) / 'report.json'}: the figure spec.{ring}_frequency ({worst}) is "
                                   f"none of the frequencies in spec/values.csv")
        for where in wheres:
            bench = read_bench(folder, ring, where)
            value = values[f"{ring}_frequency", where]
            if not math.isclose(bench["frequency"], value, rel_tol=1e-5):
                raise PredictError(f"{ring} at {where}: the bench printed {bench['frequency']:.6e} Hz and "
                                   f"spec/values.csv holds {value:.6e} Hz")
            found.append(Measured(ring, where, bench))
    return found


# JUDGING
def error(predicted, measured):
    """Predicted over measured frequency, less one."""
    return predicted / measured - 1


def within(value):
    return abs(value) <= TARGET


def pending_rows(path):
    path = Path(path)
    if not path.is_file():
        raise PredictError(f"{path} is missing")
    return [line.split(None, 1)[0] for line in path.read_text().splitlines()
            if line.strip() and not line.startswith("#")]


def row_key(ring, corner):
    return f"{ROW}:{ring}_{corner}"


def judge_rows(keys, misses, judged):
    """Faults of the pending list against the misses: a miss with no row, a row with no miss, stale whole rows.

    keys: the pending list's keys; misses: (ring, corner) over the target; judged: the (ring, corner) predicted.
    """
    faults = []
    for ring, corner in misses:
        if row_key(ring, corner) not in keys:
            faults.append(f"{ring} at {corner} misses the target and has no row {row_key(ring, corner)}")
    for key in keys:
        if not key.startswith(f"{ROW}:"):
            continue
        found = [pair for pair in judged if row_key(*pair) == key]
        if found and found[0] not in misses:
            faults.append(f"the row {key} stands, but {found[0][0]} at {found[0][1]} is within the target")
    if not misses and judged:
        faults += [f"no ring misses the target, so the row {key} must go" for key in (ROW, RATIO_ROW) if key in keys]
    return faults


# REPORT
@dataclass
class Result:
    measured: Measured
    corner: str
    prediction: Prediction

    @property
    def error(self):
        return error(self.prediction.frequency, self.measured.figures["frequency"])

    def row(self):
        figures, prediction = self.measured.figures, self.prediction
        middle = len(prediction.slews) // 2
        return {"ring": self.measured.ring, "where": self.measured.where, "corner": self.corner,
                "measured_Hz": figures["frequency"], "predicted_Hz": prediction.frequency, "error": self.error,
                "nand_rise_s": figures["nand_rise"], "nand_fall_s": figures["nand_fall"],
                "predicted_nand_rise_s": prediction.nand_rise, "predicted_nand_fall_s": prediction.nand_fall,
                "inverter_period_s": figures["inverter_period"],
                "predicted_inverter_period_s": prediction.inverter_period,
                "slew_rise_s": figures["slew_rise"], "slew_fall_s": figures["slew_fall"],
                "predicted_slew_rise_s": prediction.slews[middle]["rise"],
                "predicted_slew_fall_s": prediction.slews[middle]["fall"], "energy_J": figures["energy"]}


def ring_table(results):
    rows = []
    for item in results:
        row = item.row()
        rows.append((row["ring"], row["where"], f"{row['measured_Hz'] / 1e6:.1f}", f"{row['predicted_Hz'] / 1e6:.1f}",
                     f"{100 * row['error']:+.2f}", "met" if within(item.error) else "miss",
                     f"{1e12 * row['nand_rise_s']:.1f} / {1e12 * row['predicted_nand_rise_s']:.1f}",
                     f"{1e12 * row['nand_fall_s']:.1f} / {1e12 * row['predicted_nand_fall_s']:.1f}",
                     f"{1e12 * row['slew_rise_s']:.1f} / {1e12 * row['predicted_slew_rise_s']:.1f}",
                     f"{1e12 * row['slew_fall_s']:.1f} / {1e12 * row['predicted_slew_fall_s']:.1f}"))
    return table(("Ring", "Where", "Measured MHz", "Predicted MHz", "Error %", f"{100 * TARGET:g} %",
                  "NAND rise ps", "NAND fall ps", "Mid slew rise ps", "Mid slew fall ps"), rows)


def drive_table(measurements, results):
    """Own over twin, whole and inverters alone, measured and predicted, and energy per period."""
    predicted = {(item.measured.ring, item.measured.where): item.prediction for item in results}
    by_key = {(item.ring, item.where): item.figures for item in measurements}
    rows = []
    for (ring, where), figures in by_key.items():
        drive, own = rings.parse_name(ring)
        twin_key = (rings.ring_name(drive, False), where)
        if not own or twin_key not in by_key:
            continue
        twin = by_key[twin_key]
        row = [str(drive), where, f"{figures['frequency'] / twin['frequency']:.3f}",
               f"{twin['inverter_period'] / figures['inverter_period']:.3f}"]
        mine, theirs = predicted.get((ring, where)), predicted.get(twin_key)
        if mine and theirs:
            row += [f"{mine.frequency / theirs.frequency:.3f}", f"{theirs.inverter_period / mine.inverter_period:.3f}"]
        else:
            row += ["no tables", "no tables"]
        row += [f"{1e15 * figures['energy']:.0f}", f"{1e15 * twin['energy']:.0f}",
                f"{figures['energy'] / twin['energy']:.3f}"]
        rows.append(row)
    return table(("Drive", "Where", "Ratio", "Inverters ratio", "Predicted ratio", "Predicted inverters ratio",
                  "Own fJ", "Twin fJ", "Energy ratio"), rows)


def write_csv(path, results):
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    with open(path, "w", newline="") as stream:
        writer = csv.DictWriter(stream, COLUMNS)
        writer.writeheader()
        for item in results:
            writer.writerow({key: value if isinstance(value, str) else f"{value:.6e}"
                             for key, value in item.row().items()})


def run(folders, names, liberty, wires, pending, out=None):
    """Predicts every ring at every condition that has tables; returns the text and the pending list's faults.

    folders: (folder, signed) pairs, signed for a signoff run with report.json, not for signoff sim.
    """
    measurements = [item for folder, signed in folders
                    for item in measured(folder, names, read_report(folder) if signed else None)]
    libraries, results, untabled = {}, [], []
    for item in measurements:
        corner = corner_of(item.where)
        if corner is None:
            untabled.append(item)
            continue
        if corner not in libraries:
            libraries[corner] = Library(liberty, corner)
        where = f"{item.ring} at {item.where}"
        results.append(Result(item, corner, predict(item.ring, read_csv(Path(wires) / f"{item.ring}_wires.csv"),
                                                   libraries[corner], where)))
    misses = [(item.measured.ring, item.corner) for item in results if not within(item.error)]
    judged = [(item.measured.ring, item.corner) for item in results]
    faults = judge_rows(pending_rows(pending), misses, judged)

    lines = [ring_table(results), "", drive_table(measurements, results)]
    if untabled:
        lines += ["", "No Liberty is characterised at " + ", ".join(sorted({item.where for item in untabled}))
                  + ", so those runs are measured and not predicted."]
    for item in results:
        if not within(item.error):
            lines.append(f"{row_key(item.measured.ring, item.corner)}  measured "
                         f"{item.measured.figures['frequency'] / 1e6:.1f} MHz, predicted "
                         f"{item.prediction.frequency / 1e6:.1f} MHz, {100 * item.error:+.2f} % against the "
                         f"{100 * TARGET:g} % target")
    explained = [item for item in results if abs(item.error) > EXPLAIN]
    if explained:
        lines.append(f"{len(explained)} predictions are more than {100 * EXPLAIN:g} % off, and the study must "
                     f"explain them")
    if out:
        write_csv(out, results)
    return "\n".join(lines), faults


def main(argv=None):
    parser = argparse.ArgumentParser(prog="mesoring predict",
                                     description="ring frequencies from the Liberty tables, beside the benches' own")
    parser.add_argument("--signoff", type=Path, action="append", default=[],
                        help="output folder of signoff run signoff/rings.toml, with report.json")
    parser.add_argument("--sim", type=Path, action="append", default=[],
                        help="output folder of signoff sim signoff/rings.toml, which is not a sign-off")
    parser.add_argument("--liberty", type=Path, default=Path("build/views/lib"))
    parser.add_argument("--wires", type=Path, default=Path("build/rings"), help="folder of RING_wires.csv")
    parser.add_argument("--pending", type=Path, default=Path("signoff/pending"))
    parser.add_argument("--out", type=Path, help="CSV of every prediction, for mesoring study")
    parser.add_argument("names", nargs="*", help="rings; all ten when none is given")
    args = parser.parse_args(argv)
    folders = [(folder, True) for folder in args.signoff] + [(folder, False) for folder in args.sim]
    if not folders:
        raise SystemExit("mesoring predict: name a run with --signoff or --sim")
    try:
        text, faults = run(folders, args.names or rings.all_names(), args.liberty, args.wires, args.pending,
                           args.out)
    except (PredictError, LibraryError, WireError, rings.RingError) as error:
        raise SystemExit(f"mesoring predict: {error}") from None
    print(text)
    if faults:
        raise SystemExit("mesoring predict: the pending list is not true:\n  " + "\n  ".join(faults))
    return 0
