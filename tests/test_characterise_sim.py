import re
import subprocess

import numpy as np
import pytest

from drawing import garbage
from extraction import signoff_extract
from mesoring import kit
from mesoring.characterise import CharacteriseError
from mesoring.characterise import grid
from mesoring.characterise.cells import FLOP, OWN, arcs, states
from mesoring.characterise.corners import CORNERS, KIT_LIBERTY
from mesoring.characterise.run import plan, simulate
from mesoring.characterise.tables import arc_tables, build
from mesoring.liberty import read

CORNER = CORNERS["typ_1p20V_27C"]
CELL = OWN["inv_x1"]
SLEW = grid.SLEWS[grid.STATED_SLEW]  # ns
LOAD = grid.loads(CELL.drive)[grid.STATED_LOAD]  # pF

CAPACITANCE_LIMIT = 0.05
ENERGY_LIMIT = 0.05
LEAKAGE_LIMIT = 0.05
CLOCK_LIMIT = 0.25


def relative(value, reference):
    return abs(value - reference) / abs(reference)


# EXTRACTED NETLISTS
@pytest.fixture(scope="session")
def netlists(tmp_path_factory):
    return signoff_extract(tmp_path_factory.mktemp("extracted"), tmp_path_factory.mktemp("signoff"),
                           (("signoff/mesoring.toml", "inv_x1"), ("signoff/kit_twins.toml", FLOP)))


# CHARACTERISER RUNS
@pytest.fixture(scope="session")
def characterised(netlists, tmp_path_factory):
    jobs = plan(CELL.name, CORNER.name, netlists)
    (arc_job,) = [job for job in jobs if job.what == "0" and job.slew == grid.STATED_SLEW]
    (leakage_job,) = [job for job in jobs if job.what == "leakage"]
    (clock_job,) = plan(FLOP, CORNER.name, netlists)
    found = {}
    for name, job in (("arc", arc_job), ("leakage", leakage_job), ("clock", clock_job)):
        found[name] = simulate(job, tmp_path_factory.mktemp(f"run_{name}"))

    # one slew row through the table arithmetic
    (arc,) = arcs(CELL)
    row = grid.Grid((SLEW,), grid.loads(CELL.drive))
    found["tables"] = arc_tables(CELL, CORNER, [found["arc"]], row, arc)

    # the clock run as characterise() caches it
    results = {" ".join(map(str, key)): value for key, value in found["clock"].items()}
    entry = {"cell": FLOP, "corner": CORNER.name, "runs": [{"what": "clock", "slew": grid.STATED_SLEW,
                                                            "results": results}]}
    found["clock_capacitance"] = build(entry)["clock_capacitance"]
    return found


def stated(tables, name):
    return tables[name][0][grid.STATED_LOAD]


# SECOND SIMULATION
def ngspice(folder, text):
    """Run a deck of the test's own and return its wrdata columns."""
    osdi = kit.kit_root() / "libs.tech" / "ngspice" / "osdi"
    (folder / ".spiceinit").write_text(f"set num_threads=1\nset ng_nomodcheck\nosdi {osdi}/psp103.osdi\n")
    (folder / "check.sp").write_text(text)
    done = subprocess.run(["ngspice", "-b", "check.sp"], cwd=folder, capture_output=True, text=True, timeout=120)
    log = done.stdout + done.stderr
    if done.returncode != 0 or re.search(r"\berror\b", log, re.I) or not (folder / "data.txt").is_file():
        pytest.fail(f"the check deck in {folder} failed:\n{log[-3000:]}")
    return np.loadtxt(folder / "data.txt", ndmin=2)


def check_deck(netlist, title, body):
    models = kit.kit_root() / "libs.tech" / "ngspice" / "models"
    return "\n".join([
        f"* {title}",
        f".lib {models}/cornerMOSlv.lib mos_{CORNER.process}",
        ".option seed=1",
        f".temp {CORNER.temp:g}",
        f".include {netlist}",
        f"Vsupply VDD 0 {CORNER.vdd:g}",
        "Vground VSS 0 0",
        *body,
        ".end",
    ]) + "\n"


EDGE_TIME = 50e-12
HOLD = 1.5e-9


@pytest.fixture(scope="session")
def pulse(netlists, tmp_path_factory):
    """One input pulse with the stated slew and load: input charge and supply charge of each edge."""
    ramp = SLEW * 1e-9 / 0.6
    falls = EDGE_TIME + ramp + HOLD
    stop = falls + HOLD
    body = [f"Vdrive A 0 pulse(0 {CORNER.vdd:g} {EDGE_TIME:.4e} {ramp:.4e} {ramp:.4e} {HOLD:.4e} {2 * stop:.4e})",
            "Xinv Y A VDD VSS inv_x1", f"Cout Y 0 {LOAD * 1e-12:.4e}", ".control", "set wr_singlescale",
            f"tran 1p {stop:.4e} 0 1p", "wrdata data.txt i(vdrive) i(vsupply) v(y)", ".endc"]
    data = ngspice(tmp_path_factory.mktemp("pulse"), check_deck(netlists / "inv_x1.spice", "inv_x1 pulse", body))
    time, drive, supply, output = data.T
    assert output[time < EDGE_TIME].min() > 0.98 * CORNER.vdd and output[-1] > 0.98 * CORNER.vdd
    assert output[np.searchsorted(time, falls) - 1] < 0.02 * CORNER.vdd
    edges = {}
    for edge, inside in (("rise", time <= falls), ("fall", time >= falls)):
        edges[edge] = {"input": np.trapezoid(drive[inside], time[inside]),
                       "supply": np.trapezoid(supply[inside], time[inside]),
                       "length": time[inside][-1] - time[inside][0]}
    return edges


@pytest.fixture(scope="session")
def sweep(netlists, tmp_path_factory):
    """Power from every source, and the supply current alone, at each input level from a DC sweep of the input."""
    body = ["Vdrive A 0 0", "Xinv Y A VDD VSS inv_x1", ".control", "set wr_singlescale",
            f"dc vdrive 0 {CORNER.vdd:g} {CORNER.vdd:g}", "wrdata data.txt i(vsupply) i(vground) i(vdrive)", ".endc"]
    data = ngspice(tmp_path_factory.mktemp("sweep"), check_deck(netlists / "inv_x1.spice", "inv_x1 sweep", body))
    levels = {}
    for level, supply, ground, drive in data:
        levels[round(level / CORNER.vdd)] = {"power": -(CORNER.vdd * supply + 0 * ground + level * drive),
                                             "supply": -supply}
    return levels


# INPUT CAPACITANCE
@pytest.mark.parametrize("edge", ["rise", "fall"])
def test_input_capacitance(characterised, pulse, edge):
    measured = stated(characterised["tables"], f"{edge}_capacitance")
    check = abs(pulse[edge]["input"]) / CORNER.vdd * 1e12
    print(f"{edge}_capacitance {measured * 1e3:.4f} fF, second simulation {check * 1e3:.4f} fF, "
          f"{100 * relative(measured, check):.2f} % apart")
    assert relative(measured, check) < CAPACITANCE_LIMIT


# INTERNAL ENERGY
def hand_energy(pulse, sweep, output_edge):
    """Supply energy of the edge, less the leakage of the state it ends in, less the load's C*V^2 on a rise."""
    input_edge = {"rise": "fall", "fall": "rise"}[output_edge]
    vdd = CORNER.vdd
    leakage = sweep[1 if input_edge == "rise" else 0]["power"] * pulse[input_edge]["length"]
    energy = -pulse[input_edge]["supply"] * vdd - leakage
    if output_edge == "rise":
        energy -= LOAD * 1e-12 * vdd ** 2
    return energy * 1e12


@pytest.fixture(scope="session")
def energies(characterised, pulse, sweep):
    tables = characterised["tables"]
    return {edge: (stated(tables, f"{edge}_power"), hand_energy(pulse, sweep, edge)) for edge in ("rise", "fall")}


@pytest.mark.parametrize("edge", ["rise", "fall"])
def test_internal_energy(energies, edge):
    measured, check = energies[edge]
    print(f"{edge}_power {measured * 1e3:.4f} fJ, by hand {check * 1e3:.4f} fJ, "
          f"{100 * relative(measured, check):.2f} % apart")
    assert relative(measured, check) < ENERGY_LIMIT


def test_energy_edges_apart(energies):
    rise, fall = energies["rise"][1], energies["fall"][1]
    assert relative(rise, fall) > ENERGY_LIMIT and relative(fall, rise) > ENERGY_LIMIT


# LEAKAGE
def test_leakage(characterised, sweep):
    measured = {state["A"]: characterised["leakage"][(index, "state", "leakage")]
                for index, state in enumerate(states(CELL))}
    check = {level: sweep[level]["power"] for level in (0, 1)}
    for level in (0, 1):
        print(f"A={level}: leakage {measured[level] * 1e12:.3f} pW, DC sweep {check[level] * 1e12:.3f} pW, "
              f"{100 * relative(measured[level], check[level]):.3f} % apart")
        assert relative(measured[level], check[level]) < LEAKAGE_LIMIT
    assert relative(check[0], check[1]) > LEAKAGE_LIMIT and relative(check[1], check[0]) > LEAKAGE_LIMIT


# Trapezoidal integration leaves the supply current ringing by some nA from step to step, so the leakage that
# tables.build subtracts from the energy must be an average, not one sample at the end of the run.
@pytest.mark.parametrize("edge,level", [("rise", 1), ("fall", 0)])
def test_leakage_sample_at_the_end_of_a_run(characterised, sweep, edge, level):
    sample = -characterised["arc"][(grid.STATED_LOAD, edge, "after")]
    print(f"input {edge}: supply current {sample:.4g} A at the end of the run, {sweep[level]['supply']:.4g} A in DC")
    assert relative(sample, sweep[level]["supply"]) < 0.5


# FLIP-FLOP CLOCK PIN
def test_clock_capacitance(characterised):
    library = read(kit.stdcell_dir() / "lib" / KIT_LIBERTY[CORNER.name])
    kit_figure = library["cells"][FLOP]["inputs"]["CLK"]["capacitance"]
    for edge in ("rise", "fall"):
        measured = characterised["clock_capacitance"][edge]
        print(f"CLK {edge} {measured * 1e3:.4f} fF, kit {kit_figure * 1e3:.4f} fF, "
              f"{100 * relative(measured, kit_figure):.1f} % apart")
        assert relative(measured, kit_figure) < CLOCK_LIMIT


# Charge over a settled window gives equal rising and falling figures (3.30 and 3.31 fF), while the kit's
# Liberty splits them 2.97 and 2.54 fF, so ours lies 30 % above the kit's falling figure.
@pytest.mark.parametrize("edge", [
    "rise",
    pytest.param("fall", marks=pytest.mark.xfail(strict=True, raises=AssertionError, reason=(
        "listed miss: the CLK fall capacitance is 30 % above the kit's fall_capacitance"))),
])
def test_clock_capacitance_by_edge(characterised, edge):
    library = read(kit.stdcell_dir() / "lib" / KIT_LIBERTY[CORNER.name])
    kit_figure = library["cells"][FLOP]["inputs"]["CLK"][f"{edge}_capacitance"]
    measured = characterised["clock_capacitance"][edge]
    print(f"CLK {edge} {measured * 1e3:.4f} fF, kit {kit_figure * 1e3:.4f} fF")
    assert relative(measured, kit_figure) < CLOCK_LIMIT


# FAILING RUNS
def test_missing_netlist(tmp_path):
    with pytest.raises(CharacteriseError, match=f"^characterise: no extracted netlist {tmp_path}/inv_x1.spice; "
                                                "run signoff extract first"):
        plan(CELL.name, CORNER.name, tmp_path)


def own_job(folder, netlist_text, what, slew=-1):
    """A characteriser job planned on a netlist folder of the test's own, and an empty run folder."""
    extracted = folder / "extracted"
    extracted.mkdir()
    (extracted / "inv_x1.spice").write_text(netlist_text)
    (job,) = [job for job in plan(CELL.name, CORNER.name, extracted) if job.what == what and job.slew == slew]
    work = folder / "work"
    work.mkdir()
    return job, work


def test_garbled_netlist(tmp_path):
    text = ".subckt inv_x1 Y A VDD VSS\nX0 Y A VSS VSS no_such_device w=0.74u l=0.13u\n%%%% garbled\n.ends inv_x1\n"
    job, work = own_job(tmp_path, text, "leakage")
    with pytest.raises(CharacteriseError, match=r"^characterise: ngspice exited 1 on inv_x1 typ_1p20V_27C leakage"):
        simulate(job, work)
    assert "unknown subckt" in (work / "run.log").read_text()


def test_netlist_without_the_subcircuit(tmp_path):
    (tmp_path / "inv_x1.spice").write_text("* inv_x1, extracted by Magic\nthis is no netlist\n")
    with pytest.raises(CharacteriseError, match="^characterise: the netlist has no subcircuit inv_x1"):
        plan(CELL.name, CORNER.name, tmp_path)


def test_binary_netlist(tmp_path):
    (tmp_path / "inv_x1.spice").write_bytes(garbage())
    with pytest.raises(CharacteriseError, match="^characterise: .*inv_x1.spice"):
        plan(CELL.name, CORNER.name, tmp_path)


def test_singular_circuit(netlists, tmp_path):
    job, work = own_job(tmp_path, (netlists / "inv_x1.spice").read_text(), "leakage")

    # a second source of another voltage on VDD leaves no operating point
    assert "Vvss VSS 0 0\n" in job.text
    job.text = job.text.replace("Vvss VSS 0 0\n", "Vvss VSS 0 0\nVclash VDD 0 1.0\n")
    with pytest.raises(CharacteriseError, match=r"^characterise: ngspice exited 1 on inv_x1 typ_1p20V_27C leakage "
                                                r"slew -1 \(deck and log in"):
        simulate(job, work)
    log = (work / "run.log").read_text()
    assert "singular matrix" in log and "source stepping failed" in log and "Timestep too small" in log


def test_measurements_fail(netlists, tmp_path):
    job, work = own_job(tmp_path, (netlists / "inv_x1.spice").read_text(), "0", grid.STATED_SLEW)

    # a -1 ohm resistor holds the output at ground, so ngspice exits 0 but no output edge crosses 50 %
    assert "Cload Y 0 1f\n" in job.text
    job.text = job.text.replace("Cload Y 0 1f\n", "Cload Y 0 1f\nRstuck Y 0 -1\n")
    with pytest.raises(CharacteriseError, match=r"^characterise: ngspice reported: meas tran delay_0r .* failed! "
                                                rf"on inv_x1 typ_1p20V_27C 0 slew {grid.STATED_SLEW}"):
        simulate(job, work)
