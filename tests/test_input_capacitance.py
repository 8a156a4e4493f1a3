import math
import os
import re
import subprocess
import sys
from pathlib import Path

import pytest

from drawing import garbage
from extraction import signoff_extract
from mesoring import kit
from mesoring.rings import wires
from mesoring.characterise import deck
from mesoring.characterise.corners import CORNERS

ROOT = Path(__file__).resolve().parent.parent
SCRIPT = ROOT / "tb" / "input_capacitance.py"
CORNER = CORNERS["typ_1p20V_27C"]
PAIR = ("inv_x1", "sg13g2_inv_1")

EPSILON_0 = 8.8541878128e-12  # F/m
MODEL_CARDS = {"sg13_lv_nmos": "sg13g2_lv_nmos", "sg13_lv_pmos": "sg13g2_lv_pmos"}
# Cox W L is the channel's capacitance in full inversion over the drawn length. An edge that starts below
# threshold draws less than that, and the model's charge length is shorter than drawn, while the overlap
# charge that the hand figure leaves out adds some back. Both case cells land at 69 to 71 % of it, so the
# bench must land between 55 and 85 %, which a bench off by a factor of 2 (35 or 140 %) cannot.
HAND_SHARE = (0.55, 0.85)
EXTRA_CAPACITOR = 1e-15  # F, from A to VSS, added to inv_x1 by the test
EXTRA_LIMIT = 0.02
UNMOVED_LIMIT = 1e-3


# NETLISTS OF SIGNOFF EXTRACT, MADE FOR THE SESSION
@pytest.fixture(scope="session")
def extracted(tmp_path_factory):
    """inv_x1 and sg13g2_inv_1 as signoff extracts them, and inv_x1 with one more capacitor on A."""
    folder = signoff_extract(tmp_path_factory.mktemp("extracted"), tmp_path_factory.mktemp("signoff"),
                             (("signoff/mesoring.toml", PAIR[0]), ("signoff/kit_twins.toml", PAIR[1])))
    text = (folder / f"{PAIR[0]}.spice").read_text()
    extra = folder / "loaded" / f"{PAIR[0]}.spice"
    extra.parent.mkdir()
    extra.write_text(text.replace(f".ends {PAIR[0]}", f"Cextra A VSS {EXTRA_CAPACITOR:g}\n.ends {PAIR[0]}"))
    return folder


def run_bench(folder, *arguments, netlists, given=None, ngspice="ngspice", layout_age=3600):
    """The bench as signoff runs it, with the characteriser's header for the typical corner.

    The own cell's layout is dated layout_age seconds before its netlist, a negative age after it.
    """
    layouts = folder / "gds"
    layouts.mkdir(exist_ok=True)
    own_netlist = Path(netlists) / f"{arguments[0]}.spice"
    if own_netlist.is_file():
        layout = layouts / f"{arguments[0]}.gds"
        layout.write_bytes(b"")
        stamp = own_netlist.stat().st_mtime - layout_age
        os.utime(layout, (stamp, stamp))
    header = folder / "header.spice"
    header.write_text(deck.header(CORNER) + "\n")
    environment = {key: value for key, value in os.environ.items()
                   if not key.startswith("SIGNOFF_") and key != "SPICE_USERINIT_DIR"}
    environment |= {"SIGNOFF_HEADER": str(header), "SIGNOFF_DIR": str(folder), "SIGNOFF_VDD": f"{CORNER.vdd:g}",
                    "SIGNOFF_CORNER": CORNER.name}
    if given:
        environment["SIGNOFF_NETLIST"] = str(given)
    return subprocess.run([sys.executable, str(SCRIPT), *arguments, "--netlists", str(netlists), "--layouts",
                           str(layouts), "--ngspice", ngspice],
                          cwd=ROOT, env=environment, capture_output=True, text=True, timeout=120)


def figures(done):
    assert done.returncode == 0, done.stderr
    return {name: float(value) for name, value in re.findall(r"(?m)^(\w+) = (\S+)$", done.stdout)}


def failure(done):
    assert done.returncode != 0 and done.stdout == ""
    message = done.stderr.strip()
    assert "\n" not in message
    return message


@pytest.fixture(scope="module")
def plain(tmp_path_factory, extracted):
    return figures(run_bench(tmp_path_factory.mktemp("plain"), *PAIR, netlists=extracted))


# HAND CALCULATION
def oxide_capacitance(device):
    """Cox of a kit device at the corner's process, from the model card's toxo and epsroxo."""
    models = kit.kit_root() / "libs.tech" / "ngspice" / "models"
    cards = (models / "sg13g2_moslv_parm.lib").read_text()
    card = re.search(rf"^\.model {MODEL_CARDS[device]}_psp .*?(?=^\.model|\Z)", cards, re.M | re.S)[0]
    thickness, factor = re.search(r"\btoxo\s*=\s*'([-+.\deE]+)\*(\w+)'", card).groups()
    permittivity = float(re.search(r"\bepsroxo\s*=\s*([-+.\deE]+)", card)[1])
    corners = (models / "cornerMOSlv.lib").read_text()
    section = re.search(rf"^\.LIB mos_{CORNER.process}\s*$(.*?)^\.ENDL", corners, re.M | re.S | re.I)[1]
    scale = float(re.search(rf"\.param\s+{factor}\s*=\s*([-+.\deE]+)", section)[1])
    return permittivity * EPSILON_0 / (float(thickness) * scale)


def hand_capacitance(netlist):
    """Cox W L of every gate on A, and the wire capacitance on A with A to Y counted twice."""
    gate = wire = 0.0
    for line in netlist.read_text().splitlines():
        words = line.split()
        if line.startswith("X") and words[2] == "A":
            sizes = dict(word.split("=") for word in words[6:])
            area = math.prod(wires.spice_value(value) for value in (sizes["w"], sizes["l"], sizes.get("m", "1")))
            gate += area * oxide_capacitance(words[5])
        elif line.startswith("C") and "A" in words[1:3]:
            other = words[2] if words[1] == "A" else words[1]
            wire += wires.spice_value(words[3]) * (2 if other == "Y" else 1)
    return gate + wire


@pytest.mark.parametrize("side,cell", [("own", PAIR[0]), ("kit", PAIR[1])])
def test_hand_calculation(plain, extracted, side, cell):
    hand = hand_capacitance(extracted / f"{cell}.spice")
    measured = plain[f"cin_{side}"]
    print(f"{cell}: bench {measured * 1e15:.3f} fF, hand {hand * 1e15:.3f} fF, {100 * measured / hand:.1f} %")
    assert HAND_SHARE[0] < measured / hand < HAND_SHARE[1]


def test_ratio(plain):
    assert plain["ratio"] == pytest.approx(plain["cin_own"] / plain["cin_kit"], rel=1e-5)


# ONE MORE CAPACITOR ON THE OWN CELL
def test_extra_capacitor(plain, extracted, tmp_path):
    loaded = figures(run_bench(tmp_path, *PAIR, netlists=extracted, given=extracted / "loaded" / "inv_x1.spice"))
    added = loaded["cin_own"] - plain["cin_own"]
    print(f"cin_own up by {added * 1e15:.4f} fF, ratio {plain['ratio']:.4f} to {loaded['ratio']:.4f}")
    assert added == pytest.approx(EXTRA_CAPACITOR, rel=EXTRA_LIMIT)
    assert loaded["cin_kit"] == pytest.approx(plain["cin_kit"], rel=UNMOVED_LIMIT)
    assert loaded["ratio"] > plain["ratio"]


def test_own_cell_from_the_extracted_folder(plain, extracted, tmp_path):
    """Where the given netlist holds the kit cell only, the own cell comes from the extracted folder."""
    measured = figures(run_bench(tmp_path, *PAIR, netlists=extracted, given=extracted / "sg13g2_inv_1.spice"))
    assert measured == pytest.approx(plain, rel=1e-6)


def test_extraction_older_than_the_layout(extracted, tmp_path):
    message = failure(run_bench(tmp_path, *PAIR, netlists=extracted, given=extracted / "sg13g2_inv_1.spice",
                                layout_age=-60))
    assert re.fullmatch(r"input_capacitance: .*inv_x1\.spice is older than .*inv_x1\.gds; run signoff extract again",
                        message)


# FAILING RUNS
@pytest.mark.parametrize("absent", PAIR)
def test_missing_netlist(extracted, tmp_path, absent):
    netlists = tmp_path / "extracted"
    netlists.mkdir()
    for cell in PAIR:
        if cell != absent:
            (netlists / f"{cell}.spice").write_text((extracted / f"{cell}.spice").read_text())
    message = failure(run_bench(tmp_path, *PAIR, netlists=netlists))
    assert message == f"input_capacitance: no extracted netlist {netlists}/{absent}.spice; run signoff extract first"


@pytest.mark.parametrize("garbling,says", [
    ("truncated", r"ngspice exited \d+ \(Error: .*\); see .*/input_capacitance\.log"),
    ("binary", r".*/inv_x1\.spice is not a SPICE netlist"),
    ("no subcircuit", r".*/inv_x1\.spice has no subcircuit inv_x1"),
], ids=["truncated", "binary", "no subcircuit"])
def test_garbled_netlist(extracted, tmp_path, garbling, says):
    netlists = tmp_path / "extracted"
    netlists.mkdir()
    (netlists / "sg13g2_inv_1.spice").write_text((extracted / "sg13g2_inv_1.spice").read_text())
    own = netlists / "inv_x1.spice"
    text = (extracted / "inv_x1.spice").read_text()
    if garbling == "truncated":
        own.write_text(text[:text.index("pd=2.92u")])
    elif garbling == "binary":
        own.write_bytes(garbage())
    else:
        own.write_text(text.replace(".subckt inv_x1", ".subckt inv"))
    message = failure(run_bench(tmp_path, *PAIR, netlists=netlists))
    assert re.fullmatch(f"input_capacitance: {says}", message)


CHARGES = ["RESULT own rise -4.1E-15", "RESULT own fall 4.1E-15", "RESULT kit rise -3.7E-15", "RESULT kit fall 3.7E-15"]


@pytest.mark.parametrize("printed,says", [
    ([*CHARGES[:3], "RESULT kit fall 3.7E-1#5"], "unparsed ngspice output: RESULT kit fall 3.7E-1#5"),
    (CHARGES[:2], "ngspice printed no charge for kit rise, kit fall"),
    ([*CHARGES[:3], "RESULT kit fall nan"], "not a number: RESULT kit fall nan"),
    (["Error: no such vector own_rise", *CHARGES], "ngspice reported: Error: no such vector own_rise"),
    ([*CHARGES[:3], "RESULT kit fall 0"], "the kit cell's input drew 3.7e-15 C rising and 0 C falling, where both "
                                          "must be positive"),
], ids=["unparsed", "missing", "nan", "error", "empty window"])
def test_garbled_output(extracted, tmp_path, printed, says):
    fake = tmp_path / "fake_ngspice"
    fake.write_text("#!/bin/sh\n" + "".join(f"echo '{line}'\n" for line in printed))
    fake.chmod(0o755)
    message = failure(run_bench(tmp_path, *PAIR, netlists=extracted, ngspice=str(fake)))
    assert message.startswith(f"input_capacitance: {says}")
