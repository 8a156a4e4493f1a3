import shutil
import subprocess
from pathlib import Path

from . import lyrdb

DECK = Path(__file__).resolve().parents[2] / "rules" / "ring_check.lydrc"
RULES = ("ring.nmos", "ring.pmos", "ring.no_ptap", "ring.no_ntap", "ring.vss", "ring.vdd")


class RingCheckError(Exception):
    """The check could not run or its report could not be read; never a pass."""


def read_report(path):
    database = lyrdb.load(path, RULES, RingCheckError)
    return {category.name(): category.num_items() for category in database.each_category()}


def check(gds, workdir):
    """Markers by rule for one GDS; raises RingCheckError where the check cannot run."""
    gds = Path(gds)
    if not gds.is_file():
        raise RingCheckError(f"no layout at {gds}")
    klayout = shutil.which("klayout")
    if klayout is None:
        raise RingCheckError("klayout is not on PATH")
    workdir = Path(workdir)
    workdir.mkdir(parents=True, exist_ok=True)
    report = workdir / f"{gds.stem}.lyrdb"
    report.unlink(missing_ok=True)
    run = subprocess.run([klayout, "-b", "-r", str(DECK), "-rd", f"input={gds.resolve()}",
                          "-rd", f"report={report.resolve()}"], capture_output=True, text=True)
    (workdir / f"{gds.stem}.log").write_text(run.stdout + run.stderr)
    if run.returncode != 0:
        last = (run.stderr.strip() or run.stdout.strip() or "no message").splitlines()[-1]
        raise RingCheckError(f"klayout stopped on {gds} (exit {run.returncode}): {last}")
    counts = read_report(report)
    return {name: counts[name] for name in RULES if counts[name]}


def main(paths, workdir):
    failed = 0
    for path in paths:
        name = Path(path).stem
        try:
            markers = check(path, Path(workdir) / name)
        except RingCheckError as error:
            print(f"{name}: ERROR {error}")
            failed += 1
            continue
        if markers:
            failed += 1
            print(f"{name}: FAIL " + ", ".join(f"{rule} {count}" for rule, count in markers.items()))
        else:
            print(f"{name}: clean")
    print(f"ring check: {len(paths)} cells, {failed} failed")
    return 1 if failed or not paths else 0
