from dataclasses import dataclass

# Input slews in ns, 20 to 80 %: the kit's index with a point at 40 ps added (design review R7).
SLEWS = (0.0186, 0.04, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074)

# Loads in pF for drive 1, scaled with the drive. The second point is the fanout-of-one load, about
# 4.5 fF a unit of drive (design review R8). The first point scales too: a fixed 1 fF put 1 to 18 fF in
# one interval for inv_4, where interpolation missed by 5 % in signoff's arcs check.
FANOUT_OF_ONE = 0.0045
LOADS_X1 = (0.001, FANOUT_OF_ONE, 0.009, 0.018, 0.036, 0.072, 0.144, 0.3)

# grid point of the Verilog specify delays and of the quoted pin capacitance
STATED_SLEW = 1
STATED_LOAD = 1


@dataclass(frozen=True)
class Grid:
    slews: tuple
    loads: tuple


def loads(drive):
    return tuple(round(load * drive, 6) for load in LOADS_X1)


def grid(drive):
    return Grid(SLEWS, loads(drive))

