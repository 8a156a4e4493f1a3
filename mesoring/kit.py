import json
import os
import re
from functools import lru_cache
from pathlib import Path

KIT = "ihp-sg13g2"


class KitError(SystemExit):
    def __init__(self, message):
        super().__init__(f"mesoring: {message}")


def check_environment(environ=os.environ):
    """Stop before anything is written unless the kit is ihp-sg13g2 and installed."""
    pdk = environ.get("PDK", "")
    if pdk != KIT:
        raise KitError(f"PDK={pdk or '(unset)'} is not supported; this library is drawn for "
                       f"PDK={KIT} only (run make PDK={KIT} ...)")
    root = environ.get("PDK_ROOT", "")
    if not root:
        raise KitError("PDK_ROOT is not set; point it at the folder that holds ihp-sg13g2")
    kit = Path(root) / KIT
    if not kit.is_dir():
        raise KitError(f"the kit folder {kit} does not exist")
    for needed in (layer_file(kit), rule_file(kit)):
        if not needed.is_file():
            raise KitError(f"the kit file {needed} is missing")
    return kit


def kit_root():
    if not os.environ.get("PDK_ROOT"):
        raise KitError("PDK_ROOT is not set; point it at the folder that holds ihp-sg13g2")
    return Path(os.environ["PDK_ROOT"]) / KIT


def klayout_tech(kit=None):
    return (kit or kit_root()) / "libs.tech" / "klayout" / "tech"


def layer_file(kit=None):
    return klayout_tech(kit) / "sg13g2.lyp"


def rule_file(kit=None):
    return klayout_tech(kit) / "drc" / "rule_decks" / "sg13g2_tech_default.json"


def stdcell_dir(kit=None):
    return (kit or kit_root()) / "libs.ref" / "sg13g2_stdcell"


@lru_cache(maxsize=None)
def layers():
    """Layer and datatype of every kit layer, keyed as the kit names them (Activ.drawing)."""
    text = layer_file().read_text()
    table = {}
    for name, source in re.findall(r"<name>([^<]+)</name>\s*<source>(\d+/\d+)", text):
        layer, datatype = source.split("/")
        table[name] = (int(layer), int(datatype))
    if not table:
        raise KitError(f"no layer found in {layer_file()}")
    return table


def layer(name):
    try:
        return layers()[name]
    except KeyError:
        raise KitError(f"the kit has no layer {name}") from None


@lru_cache(maxsize=None)
def rules():
    """Kit rule values in nm, keyed by rule name (pSD.j, Cnt.a)."""
    raw = json.loads(rule_file().read_text())["drc_rules"]
    table = {}
    for key, value in raw.items():
        if isinstance(value, (int, float)):
            table[key.replace("_", ".", 1)] = value
    return table


def rule_nm(name):
    try:
        value = rules()[name]
    except KeyError:
        raise KitError(f"the kit's rule table has no rule {name}") from None
    return int(round(value * 1000))
