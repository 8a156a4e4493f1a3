import tomllib

import pytest

from blocks import check_logic, check_masters, check_pins, check_rows, read_block

FINAL = "build/drives/results/ihp-sg13g2/drives/base/6_final.odb"


def drive_cells(root):
    return tomllib.loads((root / "signoff/drives.toml").read_text())["library"]["cells"]


@pytest.fixture(scope="module")
def final(root, tmp_path_factory):
    return read_block(root, FINAL, tmp_path_factory.mktemp("drives"), "drives-block")


def test_masters_are_the_drive_cells(root, final):
    """Design review R4: every second drive is used beside fill, and no kit cell is."""
    check_masters({master for master, _ in final[1].values()}, drive_cells(root))


def test_masters_check_finds_a_missing_cell(root):
    cells = drive_cells(root)
    for cell in cells:
        with pytest.raises(AssertionError, match=f"missing \\['{cell}'\\]"):
            check_masters(set(cells) - {cell} | {"fill"}, cells)
    with pytest.raises(AssertionError, match="not allowed \\['sg13g2_buf_1'\\]"):
        check_masters(set(cells) | {"fill", "sg13g2_buf_1"}, cells)


def test_logic_is_the_netlist_unchanged(root, final):
    check_logic(final, root / "flow/drives/drives.v")


def test_rows_are_mesosite(final):
    check_rows(final)


def test_every_pin_is_connected(final):
    check_pins(final)
