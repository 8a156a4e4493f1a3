import argparse
import os
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from mesoring.rings import ring as rings
from mesoring.characterise import deck
from mesoring.characterise.cells import subckt_ports
from mesoring.characterise.corners import CORNERS

ROOT = Path(__file__).resolve().parent.parent
CORNER_NAMES = ("typ_1p20V_27C", "slow_1p08V_125C", "fast_1p32V_m40C")


def schematic_ring(drive, own, stages, extracted, lef):
    """A ring of the instance list, each cell as its own extracted netlist, with no wire between them."""
    result = rings.ring(drive, own, stages=stages, footprints=rings.library_footprints(lef))
    masters = dict.fromkeys(item.master for item in result.instances)
    lines = [f"* {result.name} with {stages} stages, from the cells' extracted netlists"]
    ports = {}
    for master in masters:
        path = extracted / f"{master}.spice"
        ports[master] = subckt_ports(path.read_text(), master)
        lines.append(rings.subckt_text(path, master).rstrip())
    lines.append(f".subckt {result.name} {' '.join(rings.PORTS)}")
    for item in result.instances:
        connected = dict(item.pins, VDD=item.supply, VSS="VSS")
        lines.append(f"X{item.name} {' '.join(connected[pin] for pin in ports[item.master])} {item.master}")
    lines += [".ends", ""]
    return result.name, "\n".join(lines)


def run(name, netlist, corner, folder):
    """tb/ring_bench.py on one netlist at one corner; its figures and the CPU seconds of its children."""
    folder.mkdir(parents=True, exist_ok=True)
    header = folder / "header.spice"
    header.write_text(deck.header(corner) + "\n")
    environment = {key: value for key, value in os.environ.items() if not key.startswith("SIGNOFF_")}
    environment |= {"SIGNOFF_HEADER": str(header), "SIGNOFF_DIR": str(folder), "SIGNOFF_VDD": f"{corner.vdd:g}",
                    "SIGNOFF_CORNER": corner.name, "SIGNOFF_PROCESS": corner.process,
                    "SIGNOFF_NETLIST": str(netlist), "OMP_NUM_THREADS": "1"}
    output = folder / "bench.out"
    with output.open("w") as stream:
        process = subprocess.Popen([sys.executable, str(ROOT / "tb" / "ring_bench.py"), name], cwd=ROOT,
                                   env=environment, stdout=stream, stderr=subprocess.STDOUT)
        # wait4 counts the bench and the ngspice runs that it waited for, and nothing of the other workers
        _, status, usage = os.wait4(process.pid, 0)
        process.returncode = os.waitstatus_to_exitcode(status)
    text = output.read_text()
    if process.returncode != 0:
        raise SystemExit(f"ring_stages: {name} at {corner.name} failed:\n{text}")
    figures = dict(line.split(" = ") for line in text.splitlines() if " = " in line)
    return float(figures["frequency"]), usage.ru_utime + usage.ru_stime


def main(arguments=None):
    parser = argparse.ArgumentParser(description="Frequency and simulation cost of rings of several lengths.")
    parser.add_argument("--stages", type=int, nargs="+", default=[21, 31])
    parser.add_argument("--drives", type=int, nargs="+", default=[1, 16])
    parser.add_argument("--extracted", type=Path, default=ROOT / "build" / "extracted")
    parser.add_argument("--lef", type=Path, default=ROOT / "build" / "views" / "lef")
    parser.add_argument("--work", type=Path, default=ROOT / "build" / "ring_stages")
    parser.add_argument("--jobs", type=int, default=4)
    options = parser.parse_args(arguments)

    # NETLISTS
    runs = []
    for stages in options.stages:
        for drive in options.drives:
            for own in (True, False):
                name, text = schematic_ring(drive, own, stages, options.extracted, options.lef)
                folder = options.work / f"{name}_{stages}"
                folder.mkdir(parents=True, exist_ok=True)
                netlist = folder / f"{name}.spice"
                netlist.write_text(text)
                runs += [(name, stages, netlist, corner_name, folder / corner_name) for corner_name in CORNER_NAMES]

    # RUNS, one ngspice process a worker
    with ThreadPoolExecutor(options.jobs) as pool:
        results = list(pool.map(lambda job: run(job[0], job[2], CORNERS[job[3]], job[4]), runs))
    print("| ring | N | corner | frequency (MHz) | CPU (s) |")
    print("| --- | --- | --- | --- | --- |")
    for (name, stages, _, corner_name, _), (frequency, cpu) in zip(runs, results):
        print(f"| {name} | {stages} | {corner_name} | {frequency / 1e6:.0f} | {cpu:.0f} |")
    for stages in options.stages:
        total = sum(cpu for job, (_, cpu) in zip(runs, results) if job[1] == stages)
        print(f"N = {stages}: {total / 60:.1f} CPU-minutes for the rings above at three corners")
    return 0


if __name__ == "__main__":
    sys.exit(main())
