from dataclasses import dataclass

from . import CharacteriseError


@dataclass(frozen=True)
class Corner:
    name: str
    process: str  # tt, ss, ff
    vdd: float
    temp: float


CORNERS = {
    corner.name: corner
    for corner in (
        Corner("typ_1p20V_27C", "tt", 1.20, 27),
        Corner("slow_1p08V_125C", "ss", 1.08, 125),
        Corner("fast_1p32V_m40C", "ff", 1.32, -40),
        Corner("slow_1p08V_150C", "ss", 1.08, 150),
    )
}
CI_CORNERS = ("typ_1p20V_27C", "slow_1p08V_125C", "fast_1p32V_m40C")
HOT_CORNERS = ("slow_1p08V_150C",)

# the kit's Liberty of the same process and supply, for the reference comparison
KIT_LIBERTY = {
    "typ_1p20V_27C": "sg13g2_stdcell_typ_1p20V_25C.lib",
    "slow_1p08V_125C": "sg13g2_stdcell_slow_1p08V_125C.lib",
    "fast_1p32V_m40C": "sg13g2_stdcell_fast_1p32V_m40C.lib",
}

# The kit has no 150 C Liberty, so the hot corner takes its library defaults from the file of the same
# process and supply. The kit's defaults are the same in all three files above.
KIT_DEFAULTS = {**KIT_LIBERTY, "slow_1p08V_150C": "sg13g2_stdcell_slow_1p08V_125C.lib"}


def corner(name):
    if name not in CORNERS:
        raise CharacteriseError(f"no corner {name}; the corners are {', '.join(CORNERS)}")
    return CORNERS[name]
