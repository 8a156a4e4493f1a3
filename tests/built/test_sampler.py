import tomllib

import pytest

from blocks import netlist_instances, read_block

FINAL = "build/sampler/results/ihp-sg13g2/sampler/base/6_final.odb"


@pytest.fixture(scope="module")
def final(root, tmp_path_factory):
    return read_block(root, FINAL, tmp_path_factory.mktemp("sampler"), "sampler")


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
