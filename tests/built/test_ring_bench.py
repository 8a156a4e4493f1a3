import csv
import importlib.util
import json
import os
import re
import subprocess
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from extraction import signoff_extract  # noqa: E402
from mesoring import liberty
from mesoring.rings import wires
from mesoring.characterise import deck
from mesoring.characterise.corners import CORNERS

ROOT = Path(__file__).resolve().parent.parent.parent
SCRIPT = ROOT / "tb" / "ring_bench.py"
CASES = ROOT / "tests" / "cases" / "ring_bench"
EVEN = CASES / "ring_even.spice"
LIBERTY = ROOT / "build" / "views" / "lib"
CORNER = CORNERS["typ_1p20V_27C"]
RING = "ring_x1"

# The bench's energy on ring_x1 lands at 1.27 times the hand figure, because the hand figure leaves out the
# drain junctions on every stage net and the short-circuit charge. A factor of 2 either way (2.54 or 0.63) falls
# outside.
HAND_SHARE = (0.9, 1.8)

spec = importlib.util.spec_from_file_location("ring_bench", SCRIPT)
bench = importlib.util.module_from_spec(spec)
spec.loader.exec_module(bench)


def run_bench(folder, ring, netlist, ngspice="ngspice", fake=None):
    """The bench as signoff runs it at the typical corner, or with a stand-in for ngspice that does as fake says."""
    header = folder / "header.spice"
    header.write_text(deck.header(CORNER) + "\n")
    environment = {key: value for key, value in os.environ.items()
                   if not key.startswith("SIGNOFF_") and key != "SPICE_USERINIT_DIR"}
    environment |= {"SIGNOFF_HEADER": str(header), "SIGNOFF_DIR": str(folder), "SIGNOFF_NETLIST": str(netlist),
                    "SIGNOFF_VDD": f"{CORNER.vdd:g}", "SIGNOFF_PROCESS": CORNER.process,
                    "SIGNOFF_TEMP": f"{CORNER.temp:g}", "SIGNOFF_CORNER": CORNER.name, "SIGNOFF_SEED": ""}
    if fake is not None:
        ngspice = folder / "fake_ngspice"
        ngspice.write_text(f"#!/bin/sh\nexec {sys.executable} {CASES / 'fake_ngspice.py'} \"$@\"\n")
        ngspice.chmod(0o755)
        environment["FAKE_RING"] = json.dumps(fake)
    return subprocess.run([sys.executable, str(SCRIPT), ring, "--ngspice", str(ngspice)], cwd=ROOT, env=environment,
                          capture_output=True, text=True, timeout=900)


def figures(done):
    assert done.returncode == 0, done.stderr
    return {name: float(value) for name, value in re.findall(r"(?m)^(\w+) = (\S+)$", done.stdout)}


def failure(done):
    assert done.returncode != 0 and done.stdout == ""
    message = done.stderr.strip()
    assert "\n" not in message
    return message


# DECK
def test_deck():
    ports, stages, divider_nets = bench.read_ring(EVEN, "ring_even")
    assert (ports, stages, divider_nets) == (["VSS", "OUT", "EN", "VDD_DIV", "VDD"], 4, ["d1", "q1"])
    tmax, stop = bench.first_run("tt", stages)
    text = bench.build_deck("ring_even", ports, stages, divider_nets, Path("/h.spice"), EVEN, 1.2, tmax, stop,
                            "r.data", "t")
    lines = text.splitlines()
    assert "Xring 0 out en vdd_div vdd ring_even" in lines
    assert {"Vvdd vdd 0 1.2", "Vvdd_div vdd_div 0 1.2"} <= set(lines)
    assert tmax <= bench.STAGE_DELAYS["tt"][0] / bench.STEP_SHARE
    end = bench.run_end(stop, tmax)
    assert f"tran {tmax:.6e} {end:.6e} 0 {tmax:.6e}" in lines
    assert end >= stop and (end / tmax) % 1 == pytest.approx(0.5)
    assert "wrdata r.data v(xring.s0) v(xring.s3) v(xring.s2) v(xring.q1) i(vvdd)" in lines


def test_step_bound():
    period, stages = 1.3e-9, 21
    bound = period / (2 * stages) / 5
    assert bench.step_bound(period, stages) == pytest.approx(bound, rel=1e-12)
    assert bench.fine_enough(bound * (1 - 1e-9), period, stages)
    assert not bench.fine_enough(bound * (1 + 1e-9), period, stages)


# OUTPUT, FROM A STAND-IN FOR NGSPICE THAT WRITES A SYNTHETIC RING
GOOD = {"period": 3e-10, "first": 4e-10, "ramp": 3e-11, "nand_rise": 2e-11, "nand_fall": 3e-11, "current": 1e-4}


def test_good_output(tmp_path):
    measured = figures(run_bench(tmp_path, "ring_even", EVEN, fake=GOOD))
    period = GOOD["period"]
    expected = {"frequency": 1 / period, "divider": 0.5, "energy": CORNER.vdd * GOOD["current"] * period,
                "nand_rise": GOOD["nand_rise"], "nand_fall": GOOD["nand_fall"],
                "inverter_period": period - GOOD["nand_rise"] - GOOD["nand_fall"], "stages": 4,
                "slew_rise": 0.6 * GOOD["ramp"], "slew_fall": 0.6 * GOOD["ramp"],
                "step": bench.STAGE_DELAYS["tt"][0] / bench.STEP_SHARE}
    assert measured == pytest.approx(expected, rel=1e-5)


@pytest.mark.parametrize("share,runs", [(1 + 1e-6, 1), (1 - 1e-6, 2)], ids=["met", "missed"])
def test_step_rerun(tmp_path, share, runs):
    """A stage delay just under five first steps is rerun with a finer step, and one just over is not."""
    first_step = bench.first_run("tt", 4)[0]
    period = 2 * 4 * bench.STEP_SHARE * first_step * share
    measured = figures(run_bench(tmp_path, "ring_even", EVEN, fake=GOOD | {"period": period}))
    assert measured["frequency"] == pytest.approx(1 / period, rel=1e-6)
    step = first_step if runs == 1 else bench.step_bound(period, 4) * bench.STEP_MARGIN
    assert measured["step"] == pytest.approx(step, rel=1e-6)
    assert len(list(tmp_path.glob("ring_bench_*.sp"))) == runs


def test_longer_rerun(tmp_path):
    measured = figures(run_bench(tmp_path, "ring_even", EVEN, fake=GOOD | {"period": 5e-10}))
    assert measured["frequency"] == pytest.approx(2e9, rel=1e-6)
    assert len(list(tmp_path.glob("ring_bench_*.sp"))) == 2


def test_gmin_stepping(tmp_path):
    """A failed gmin stepping attempt passes where a later attempt found the operating point."""
    printed = ["Note: Starting dynamic gmin stepping", "Warning: Dynamic gmin stepping failed",
               "Note: Starting true gmin stepping", "Note: True gmin stepping completed"]
    assert figures(run_bench(tmp_path, "ring_even", EVEN, fake=GOOD | {"print": printed}))["divider"] == 0.5


@pytest.mark.parametrize("fake,says", [
    (GOOD | {"garble": 40}, r"unparsed line 42 of ring_bench_1\.data: .*"),
    (GOOD | {"drop": "i(vvdd)"}, r"ring_bench_1\.data holds no i\(vvdd\)"),
    ({"silent": True}, r"ngspice wrote no ring_bench_1\.data"),
    (GOOD | {"print": ["Error: no such vector xring.q1"]}, r"ngspice reported: Error: no such vector xring\.q1"),
    (GOOD | {"print": ["Warning: Dynamic gmin stepping failed"]},
     r"ngspice reported: Warning: Dynamic gmin stepping failed"),
    ({"print": ["Error: unknown subckt: xring"], "exit": 1}, r"ngspice exited 1 \(Error: unknown subckt: xring\)"),
    ({"steps": 30, "first": 4e-10, "nand_rise": 5e-12, "nand_fall": 5e-12, "current": 1e-4},
     r"the step .* s exceeded a fifth of the stage delay, .* s, and 3 runs are the limit"),
], ids=["garbled", "missing vector", "no data", "error line", "gmin stepping", "exit code", "step never fine"])
def test_bad_output(tmp_path, fake, says):
    message = failure(run_bench(tmp_path, "ring_even", EVEN, fake=fake))
    assert re.fullmatch(rf"ring_bench: {says}; see .*/ring_bench_\d\.log", message)


# NETLIST
def test_missing_netlist(tmp_path):
    absent = tmp_path / "absent.spice"
    assert failure(run_bench(tmp_path, RING, absent)) == f"ring_bench: no netlist {absent}"


def test_missing_subcircuit(tmp_path):
    assert failure(run_bench(tmp_path, RING, EVEN)) == f"ring_bench: {EVEN} has no subcircuit {RING}"


# NGSPICE
def test_even_ring(tmp_path):
    done = run_bench(tmp_path, "ring_even", EVEN)
    assert re.search(r"(?m)^ring_even did not oscillate", done.stdout)
    measured = figures(done)
    assert measured["frequency"] == 0 and measured["stages"] == 4 and set(measured) == {"frequency", "stages", "step"}


@pytest.fixture(scope="module")
def extracted(tmp_path_factory):
    return signoff_extract(tmp_path_factory.mktemp("extracted"), tmp_path_factory.mktemp("signoff"),
                           (("signoff/rings.toml", RING),)) / f"{RING}.spice"


@pytest.fixture(scope="module")
def plain(tmp_path_factory, extracted):
    return figures(run_bench(tmp_path_factory.mktemp("plain"), RING, extracted))


def test_extracted_ring(plain):
    period = 1 / plain["frequency"]
    assert plain["frequency"] > 5e7
    assert 0.49 < plain["divider"] < 0.51
    assert plain["step"] <= bench.step_bound(period, int(plain["stages"]))
    assert plain["inverter_period"] + plain["nand_rise"] + plain["nand_fall"] == pytest.approx(period, rel=1e-5)


def hand_energy(netlist, stages):
    """Wire and Liberty pin capacitance on the stage nets, times VDD squared.

    A wire capacitor between two stage nets counts for both, because each of them is charged once a period.
    """
    loads = wires.read(netlist, RING).loads
    wire = sum(loads[f"s{index}"] for index in range(stages)) * 1e-15
    own = liberty.read(LIBERTY / f"mesoring_{CORNER.name}.lib")["cells"]
    kit = liberty.read(LIBERTY / f"kit_twins_{CORNER.name}.lib")["cells"]
    with (LIBERTY / f"sg13g2_dfrbp_1_clock_{CORNER.name}.csv").open() as handle:
        clock = next(csv.DictReader(handle))
    pins = (stages - 1) * own["inv_x1"]["inputs"]["A"]["capacitance"] * 1e-12
    pins += kit["sg13g2_nand2_1"]["inputs"]["B"]["capacitance"] * 1e-12
    pins += (float(clock["rise_fF"]) + float(clock["fall_fF"])) / 2 * 1e-15
    return (wire + pins) * CORNER.vdd ** 2


def test_hand_energy(plain, extracted):
    hand = hand_energy(extracted, int(plain["stages"]))
    ratio = plain["energy"] / hand
    print(f"{RING}: bench {plain['energy'] * 1e15:.1f} fJ, hand {hand * 1e15:.1f} fJ, ratio {ratio:.3f}")
    assert HAND_SHARE[0] < ratio < HAND_SHARE[1]
