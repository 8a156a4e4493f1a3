import tomllib

import pytest

from blocks import check_logic, check_masters, check_pins, check_rows, read_block

FINAL = "build/sampler/results/ihp-sg13g2/sampler/base/6_final.odb"


@pytest.fixture(scope="module")
def final(root, tmp_path_factory):
    return read_block(root, FINAL, tmp_path_factory.mktemp("sampler"), "sampler")


def test_masters_are_the_row_cells(root, final):
    """Design review R4: every row cell is used, and no kit cell or inserted buffer is."""
    cells = tomllib.loads((root / "signoff/mesoring.toml").read_text())["library"]["cells"]
    check_masters({master for master, _ in final[1].values()}, cells)


def test_logic_is_the_netlist_unchanged(root, final):
    check_logic(final, root / "flow/sampler/sampler.v")


def test_rows_are_mesosite(final):
    check_rows(final)


def test_every_pin_is_connected(final):
    check_pins(final)
