import re
import subprocess
import tomllib

import pytest

FINAL = "build/sampler/results/ihp-sg13g2/sampler/base/6_final.odb"

DUMP = """
read_db {odb}
set block [ord::get_db_block]
foreach row [$block getRows] {{ puts "row [$row getName] [[$row getSite] getName]" }}
foreach inst [$block getInsts] {{
  set open {{}}
  foreach iterm [$inst getITerms] {{
    if {{[$iterm getNet] eq "NULL"}} {{ lappend open [[$iterm getMTerm] getName] }}
  }}
  puts "inst [$inst getName] [[$inst getMaster] getName] {{$open}}"
}}
"""


@pytest.fixture(scope="module")
def final(root, tmp_path_factory):
    odb = root / FINAL
    assert odb.is_file(), f"{FINAL} is missing; make PDK=ihp-sg13g2 sampler writes it"
    script = tmp_path_factory.mktemp("sampler") / "dump.tcl"
    script.write_text(DUMP.format(odb=odb))
    run = subprocess.run(["openroad", "-no_init", "-no_splash", "-exit", str(script)],
                         capture_output=True, text=True, timeout=300)
    assert run.returncode == 0, run.stderr[-2000:]
    rows, insts = {}, {}
    for line in run.stdout.splitlines():
        words = line.split(maxsplit=3)
        if words[:1] == ["row"]:
            rows[words[1]] = words[2]
        elif words[:1] == ["inst"]:
            insts[words[1]] = (words[2], words[3].strip("{}").split())
    assert insts, f"no instance read from {FINAL}:\n{run.stdout[-2000:]}"
    return rows, insts


def netlist_instances(text):
    return dict((name, master) for master, name in re.findall(r"^\s*(\w+)\s+(\w+)\s*\(", text, re.M)
                if master != "module")


def test_masters_are_the_row_cells(root, final):
    """Design review R4: every row cell is used, and no kit cell or inserted buffer is."""
    cells = tomllib.loads((root / "signoff/mesoring.toml").read_text())["library"]["cells"]
    masters = {master for master, _ in final[1].values()}
    assert masters == set(cells)


def test_logic_is_the_netlist_unchanged(root, final):
    """No instance of the structural netlist was removed, resized or buffered by the flow."""
    netlist = netlist_instances((root / "flow/sampler/sampler.v").read_text())
    placed = {name: master for name, (master, _) in final[1].items() if master != "fill"}
    assert placed == netlist


def test_rows_are_mesosite(final):
    rows, _ = final
    assert rows and set(rows.values()) == {"MesoSite"}


def test_every_pin_is_connected(final):
    open_pins = {name: pins for name, (master, pins) in final[1].items() if pins}
    assert not open_pins
