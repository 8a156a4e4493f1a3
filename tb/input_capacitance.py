import argparse
import os
import re
import subprocess
import sys
from pathlib import Path

from mesoring.characterise import CharacteriseError, deck, grid
from mesoring.characterise.cells import cell as find_cell, subckt_ports
from mesoring.characterise.run import FAILURE

PORTS = ("A", "Y", "VDD", "VSS")
SIDES = ("own", "kit")
EDGES = ("rise", "fall")
RESULT = re.compile(r"RESULT (own|kit) (rise|fall) (\S+)$")


class BenchError(SystemExit):
    def __init__(self, message):
        super().__init__(f"input_capacitance: {message}")


def setting(name):
    value = os.environ.get(name, "")
    if not value:
        raise BenchError(f"{name} is not set; run the bench under signoff sim, or set it as signoff would")
    return value


def defines(path, name):
    try:
        subckt_ports(path.read_text(), name)
    except (CharacteriseError, UnicodeDecodeError):
        return False
    return True


def netlist(name, folder, given, layouts=None):
    """The file that defines the cell: signoff's own netlist where it does, else the extracted one.

    An own cell that signoff's netlist does not hold (a run outside signoff) is read from the extracted
    folder, which must not be older than its layout, so that an extraction left over from an earlier
    drawing is never measured.
    """
    if given and defines(given, name):
        return given
    path = folder / f"{name}.spice"
    if not path.is_file():
        raise BenchError(f"no extracted netlist {path}; run signoff extract first")
    if layouts:
        layout = layouts / f"{name}.gds"
        if not layout.is_file():
            raise BenchError(f"no layout {layout} to date {path} against")
        if layout.stat().st_mtime > path.stat().st_mtime:
            raise BenchError(f"{path} is older than {layout}; run signoff extract again")
    return path


def ports(path, name):
    try:
        found = subckt_ports(path.read_text(), name)
    except UnicodeDecodeError:
        raise BenchError(f"{path} is not a SPICE netlist") from None
    except CharacteriseError:
        raise BenchError(f"{path} has no subcircuit {name}") from None
    if sorted(port.upper() for port in found) != sorted(PORTS):
        raise BenchError(f"{name} in {path} has the ports {' '.join(found)}, not A Y VDD VSS of an inverter")
    return found


def drive(name):
    try:
        return find_cell(name).drive
    except CharacteriseError:
        raise BenchError(f"{name} is not a cell that the characteriser knows, so its load is unknown") from None


def build_deck(cells, paths, header, vdd, title):
    slew = grid.SLEWS[grid.STATED_SLEW] * 1e-9
    drives = {side: drive(name) for side, name in cells.items()}
    half = deck.window(slew, grid.loads(max(drives.values()))[grid.STATED_LOAD] * 1e-12, max(drives.values()))
    stop = 2 * half
    ramp = deck.ramp(slew)
    rise, fall = deck.LEAD_IN, half + deck.LEAD_IN
    waveform = f"0 0 {rise:.6e} 0 {rise + ramp:.6e} {vdd:g} {fall:.6e} {vdd:g} {fall + ramp:.6e} 0"

    lines = [f"* {title}", f'.include "{header}"']
    lines += [f'.include "{path}"' for path in dict.fromkeys(paths.values())]
    lines += [f"Vvdd VDD 0 {vdd:g}", "Vvss VSS 0 0"]
    for side, name in cells.items():
        nodes = {"A": f"{side}_a", "Y": f"{side}_y", "VDD": "VDD", "VSS": "VSS"}
        order = ports(paths[side], name)
        load = grid.loads(drives[side])[grid.STATED_LOAD] * 1e-12
        lines += [f"V{side} {side}_a 0 pwl({waveform})",
                  f"X{side} {' '.join(nodes[port.upper()] for port in order)} {name}",
                  f"C{side} {side}_y 0 {load:.6e}"]

    # Both edges run in one transient, each over a window as long as the characteriser's one-edge run, so the
    # falling edge starts from the settled end of the rising one rather than from an operating point of its own.
    lines += [".control", f"tran {half / deck.POINTS:.4e} {stop:.6e}"]
    for side in SIDES:
        lines += [f"meas tran {side}_rise integ i(v{side}) from=0 to={half:.6e}",
                  f"meas tran {side}_fall integ i(v{side}) from={half:.6e} to={stop:.6e}"]
        lines += [f"echo RESULT {side} {edge} $&{side}_{edge}" for edge in EDGES]
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


def parse(output):
    """Charge of each source over each edge; any error, unparsed result or missing measure stops the bench."""
    found = {}
    for line in output.splitlines():
        if FAILURE.search(line):
            raise ValueError(f"ngspice reported: {line.strip()}")
        if not line.startswith("RESULT"):
            continue
        match = RESULT.match(line.strip())
        try:
            value = float(match.group(3))
        except (AttributeError, ValueError):
            raise ValueError(f"unparsed ngspice output: {line.strip()}") from None
        if value != value or abs(value) == float("inf"):
            raise ValueError(f"not a number: {line.strip()}")
        found[match.group(1), match.group(2)] = value
    missing = [f"{side} {edge}" for side in SIDES for edge in EDGES if (side, edge) not in found]
    if missing:
        raise ValueError(f"ngspice printed no charge for {', '.join(missing)}")
    return found


def capacitance(charges, side, vdd):
    """Mean of the rising and falling edges' charge over the swing, as the Liberty's capacitance."""
    rise, fall = -charges[side, "rise"], charges[side, "fall"]
    if rise <= 0 or fall <= 0:
        raise BenchError(f"the {side} cell's input drew {rise:.4g} C rising and {fall:.4g} C falling, where both "
                         "must be positive")
    return (rise + fall) / 2 / vdd


def main(arguments=None):
    parser = argparse.ArgumentParser(description="Input capacitance of an own inverter and its kit twin.")
    parser.add_argument("own")
    parser.add_argument("kit")
    parser.add_argument("--netlists", type=Path, default=Path("build/extracted"))
    parser.add_argument("--layouts", type=Path, default=Path("build/gds"), help="folder of the own cells' GDS")
    parser.add_argument("--ngspice", default="ngspice")
    options = parser.parse_args(arguments)

    header = Path(setting("SIGNOFF_HEADER")).resolve()
    folder = Path(setting("SIGNOFF_DIR")).resolve()
    try:
        vdd = float(setting("SIGNOFF_VDD"))
    except ValueError:
        raise BenchError(f"SIGNOFF_VDD={os.environ['SIGNOFF_VDD']} is not a voltage") from None
    given = Path(os.environ["SIGNOFF_NETLIST"]).resolve() if os.environ.get("SIGNOFF_NETLIST") else None
    cells = {"own": options.own, "kit": options.kit}
    folder_netlists = options.netlists.resolve()
    paths = {"own": netlist(options.own, folder_netlists, given, options.layouts.resolve()).resolve(),
             "kit": netlist(options.kit, folder_netlists, given).resolve()}
    corner = os.environ.get("SIGNOFF_CORNER", f"{vdd:g} V")
    text = build_deck(cells, paths, header, vdd, f"{options.own} and {options.kit} input capacitance, {corner}")

    # RUN
    deck_path, log = folder / "input_capacitance.sp", folder / "input_capacitance.log"
    deck_path.write_text(text)
    environment = {**os.environ, "OMP_NUM_THREADS": "1"}
    if not environment.get("SPICE_USERINIT_DIR"):
        (folder / ".spiceinit").write_text(deck.spiceinit())
        environment["SPICE_USERINIT_DIR"] = str(folder)
    try:
        done = subprocess.run([options.ngspice, "-b", deck_path.name], cwd=folder, capture_output=True, text=True,
                              env=environment, timeout=600)
    except FileNotFoundError:
        raise BenchError(f"{options.ngspice} is not on PATH") from None
    except subprocess.TimeoutExpired:
        raise BenchError(f"ngspice ran for more than 10 minutes; see {log}") from None
    output = done.stdout + done.stderr
    log.write_text(output)
    if done.returncode != 0:
        errors = [line.strip() for line in output.splitlines() if FAILURE.search(line)]
        raise BenchError(f"ngspice exited {done.returncode}" + (f" ({errors[0]})" if errors else "") + f"; see {log}")
    try:
        charges = parse(output)
    except ValueError as error:
        raise BenchError(f"{error}; see {log}") from None

    # FIGURES
    own, kit = (capacitance(charges, side, vdd) for side in SIDES)
    print(f"cin_own = {own:.6e}")
    print(f"cin_kit = {kit:.6e}")
    print(f"ratio = {own / kit:.6f}")


if __name__ == "__main__":
    sys.exit(main())
