import os
import re
import shutil
import subprocess
from dataclasses import dataclass, field
from functools import lru_cache
from pathlib import Path

from .. import kit

TAPS = ("ptap1", "ntap1")
HEADER = b"#%lvsdb-klayout"
MATCH = "INFO : Congratulations! Netlists match."
MISMATCH = "ERROR : Netlists don't match"
# The Python API gives no compare log of a circuit pair, so errors are read from the short-format text
ERROR_ENTRY = re.compile(r"\bM\(E B\('((?:[^'\\]|\\.)*)'\)\)")
TIMEOUT = 900  # s for one cell; a cell takes about 7 s


class TapLvsError(Exception):
    """The kit's LVS could not run or its result could not be read; never a pass."""


@dataclass
class Tap:
    model: str
    name: str  # device name in the extracted netlist
    area: float  # um2
    perimeter: float  # um
    matched: bool

    def __str__(self):
        text = f"{self.model} A={self.area:.6g}p P={self.perimeter:.6g}u"
        return text if self.matched else f"{text} unmatched"


@dataclass
class Result:
    cell: str
    match: bool
    taps: list = field(default_factory=list)
    differences: list = field(default_factory=list)

    def problems(self):
        found = [f"no {model} extracted" for model in TAPS if not any(tap.model == model for tap in self.taps)]
        found += [f"{tap.model} {tap.name} unmatched" for tap in self.taps if not tap.matched]
        if not self.match:
            found.append("netlists differ: " + ", ".join(self.differences))
        return found


def device_text(device):
    model = device.device_class().name
    text = f"{model} {device.expanded_name()}"
    if model.lower() in TAPS:
        text += f" A={device.parameter('A'):.6g}p P={device.parameter('P'):.6g}u"
    return text


def compare_errors(path):
    """Error messages of the comparison, from the cross-reference section at the end of an .lvsdb."""
    text = Path(path).read_text(errors="replace")
    start = text.find("\nZ(")
    if start < 0:
        return []
    return [re.sub(r"\\(.)", r"\1", message) for message in ERROR_ENTRY.findall(text[start:])]


def read_result(path, cell):
    """Match and tap devices of one cell from the deck's .lvsdb; raises TapLvsError where it cannot be decided."""
    import klayout.db as db

    path = Path(path)
    if not path.is_file():
        raise TapLvsError(f"no LVS result at {path}")

    # KLayout reads some text that is no database at all without complaint
    with path.open("rb") as handle:
        if not handle.readline().startswith(HEADER):
            raise TapLvsError(f"{path} is not a KLayout LVS database")
    lvs = db.LayoutVsSchematic()
    try:
        lvs.read(str(path))
    except RuntimeError as problem:
        raise TapLvsError(f"unreadable LVS result {path}: {problem}") from None
    layout, schematic, xref = lvs.netlist(), lvs.reference, lvs.xref()
    if layout is None or schematic is None or xref is None or xref.circuit_count() == 0:
        raise TapLvsError(f"{path} holds no comparison of layout and schematic")
    circuit = layout.circuit_by_name(cell)
    top = next((pair for pair in xref.each_circuit_pair()
                if pair.first() is not None and pair.first().name == cell), None)
    if circuit is None or top is None:
        raise TapLvsError(f"{path} has no compared circuit {cell}")
    if top.status() in (xref.None_, xref.Skipped):
        raise TapLvsError(f"{path} did not compare {cell} ({top.status()})")

    # CIRCUITS AND LOGGED ERRORS
    differences = []
    for pair in xref.each_circuit_pair():
        if pair.status() not in (xref.Match, xref.MatchWithWarning):
            differences.append(f"circuit {(pair.first() or pair.second()).name} {pair.status()}")
    differences += compare_errors(path)
    match = not differences

    # DEVICES
    # A tap whose A or P differs from the schematic is paired as MatchWithWarning, so only Match counts
    matched = set()
    for pair in xref.each_device_pair(top):
        first, second = pair.first(), pair.second()
        if pair.status() == xref.Match and first is not None:
            matched.add(first.id())
        elif first is None:
            differences.append(f"{device_text(second)} not in the layout")
        elif second is None:
            differences.append(f"{device_text(first)} not in the schematic")
        else:
            differences.append(f"{device_text(first)} vs {device_text(second)} {pair.status()}")

    # NETS AND PINS, COUNTED
    for kind, pairs in (("nets", xref.each_net_pair(top)), ("pins", xref.each_pin_pair(top))):
        count = sum(1 for pair in pairs if pair.status() not in (xref.Match, xref.MatchWithWarning))
        if count:
            differences.append(f"{count} {kind} unmatched")

    # Devices reached through the cross-reference come back as copies without their ids
    taps = []
    for device in circuit.each_device():
        model = device.device_class().name.lower()
        if model in TAPS:
            taps.append(Tap(model, device.expanded_name(), device.parameter("A"), device.parameter("P"),
                            device.id() in matched))
    taps.sort(key=lambda tap: (TAPS.index(tap.model), tap.name))
    return Result(cell, match, taps, differences)


def read_verdict(path):
    """True or False from the deck's own log line; raises TapLvsError unless exactly one verdict is there."""
    path = Path(path)
    if not path.is_file():
        raise TapLvsError(f"no LVS log at {path}")
    text = path.read_text(errors="replace")
    if (MATCH in text) == (MISMATCH in text):
        raise TapLvsError(f"{path} gives {'both verdicts' if MATCH in text else 'no verdict'}")
    return MATCH in text


@lru_cache(maxsize=None)
def usable_python(python):
    """Whether the runner's Python imports klayout; checked once for each path."""
    try:
        probe = subprocess.run([python, "-c", "import klayout.db"], capture_output=True, timeout=60)
    except (OSError, subprocess.TimeoutExpired):
        return False
    return probe.returncode == 0


def runner():
    python = os.environ.get("PYTHON_EXE", "")
    if not python or not Path(python).is_file():
        raise TapLvsError("PYTHON_EXE does not name the Python that runs the kit's run_lvs.py")
    if not usable_python(python):
        raise TapLvsError(f"PYTHON_EXE={python} cannot import klayout")
    if shutil.which("klayout") is None:
        raise TapLvsError("klayout is not on PATH")
    if not os.environ.get("PDK_ROOT"):
        raise TapLvsError("PDK_ROOT is not set")
    script = kit.klayout_tech() / "lvs" / "run_lvs.py"
    if not script.is_file():
        raise TapLvsError(f"no LVS runner at {script}")
    return python, script


def run_deck(gds, netlist, workdir):
    """The kit's LVS on one cell in deep mode; returns its .lvsdb and log."""
    gds, netlist = Path(gds), Path(netlist)
    if not gds.is_file():
        raise TapLvsError(f"no layout at {gds}")
    if not netlist.is_file():
        raise TapLvsError(f"no CDL at {netlist}")
    python, script = runner()
    cell = gds.stem
    run_dir = Path(workdir) / cell
    shutil.rmtree(run_dir, ignore_errors=True)
    run_dir.mkdir(parents=True)

    # Neither run_lvs.py nor the deck has a thread or process option, so each cell is one KLayout process
    command = [python, str(script), f"--layout={gds.resolve()}", f"--netlist={netlist.resolve()}",
               f"--run_dir={run_dir.resolve()}", f"--topcell={cell}", "--run_mode=deep"]
    try:
        run = subprocess.run(command, capture_output=True, text=True, timeout=TIMEOUT)
    except subprocess.TimeoutExpired:
        raise TapLvsError(f"the kit's LVS on {cell} took longer than {TIMEOUT} s") from None
    output = run_dir / "run_lvs.out"
    output.write_text(run.stdout + run.stderr)
    if run.returncode != 0:
        errors = [line for line in (run.stdout + run.stderr).splitlines() if "ERROR" in line]
        last = (errors or (run.stderr.strip() or run.stdout.strip() or "no message").splitlines())[-1]
        raise TapLvsError(f"the kit's LVS stopped on {cell} (exit {run.returncode}): "
                          f"{last.split(' | ')[-1].strip(' -')} (see {output})")

    # run_lvs.py names its outputs after the layout file up to the first dot
    stem = gds.name.split(".")[0]
    return run_dir / f"{stem}.lvsdb", run_dir / f"{stem}.log"


def check(gds, netlist, workdir):
    """Comparison and tap devices of one cell; raises TapLvsError where the check cannot run or decide."""
    report, log = run_deck(gds, netlist, workdir)
    result = read_result(report, Path(gds).stem)
    if read_verdict(log) != result.match:
        raise TapLvsError(f"the deck's log and its result {report} disagree on whether the netlists match")
    return result


def main(layouts, netlist_dir, workdir):
    failed = 0
    for path in layouts:
        name = Path(path).stem
        try:
            result = check(path, Path(netlist_dir) / f"{name}.cdl", workdir)
        except TapLvsError as error:
            print(f"{name}: ERROR {error}")
            failed += 1
            continue
        seen = ", ".join(str(tap) for tap in result.taps)
        problems = result.problems()
        if problems:
            failed += 1
            print(f"{name}: FAIL " + ", ".join(problems) + (f" (seen {seen})" if seen else ""))
        else:
            print(f"{name}: clean, {seen}")
    print(f"tap lvs: {len(layouts)} cells, {failed} failed")
    return 1 if failed or not layouts else 0
