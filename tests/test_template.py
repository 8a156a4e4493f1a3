import re

import pytest

from mesoring import kit, template
from mesoring.template import T


def doc_table(root):
    text = (root / "doc" / "template.rst").read_text()
    section = text.split("Table\n-----", 1)[1]
    rows = {}
    for line in section.splitlines():
        match = re.match(r"^([a-z_0-9]+)\s+([0-9.]+)\s+(.+)$", line)
        if match and match.group(1) in template.table():
            rows[match.group(1)] = (float(match.group(2)), match.group(3).strip())
    return rows


def test_doc_table_equals_code(root):
    rows = doc_table(root)
    table = template.table()
    assert set(rows) == set(table)
    for name, item in table.items():
        value, source = rows[name]
        assert value == pytest.approx(item.value / 1000, abs=1e-9), name
        assert source == item.source, name


def test_every_number_is_on_grid():
    grid = kit.rule_nm("grid")
    assert grid == 5
    for item in template.table().values():
        assert item.value % grid == 0, item.name


def test_height_is_twelve_tracks():
    assert T.height == 12 * T.track == 5040


def test_vertical_stack_fits_the_site():
    assert T.pmos_bottom + T.pmos_width + kit.rule_nm("Gat.c") + kit.rule_nm("Gat.d") <= T.height - T.tap_bar // 2
    assert T.nwell_edge - (T.ptap_middle + T.middle_bar) >= kit.rule_nm("NW.f")
    assert T.ntap_middle - T.nwell_edge >= kit.rule_nm("NW.e")


def test_rules_come_from_the_kit():
    assert template.rule("pSD.j") == 300
    assert template.rule("Cnt.a") == 160
    assert template.rule("M2.c1") == 50


def test_unknown_rule_stops():
    with pytest.raises(SystemExit, match="no rule"):
        kit.rule_nm("Nope.z")
