from dataclasses import dataclass

# Input slews in ns, 20 to 80 %: the kit's index with a point at 40 ps added (design review R7), and 8 ps and 3 ps
# below it. Ring stages reach 10 ps at the fast corner (third review, T2), and the last inverter of a x16 ring,
# which drives the enable's B pin alone, reaches 4.4 ps there (found while building the prediction, P1).
SLEWS = (0.003, 0.008, 0.0186, 0.04, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074)

# Loads in pF for drive 1, scaled with the drive, after a first point of 0.5 fF at every drive. The third point is
# the fanout-of-one load, about 4.5 fF a unit of drive (design review R8). The second scales too: a fixed 1 fF
# then 18 fF put one interval across inv_4's loads, where interpolation missed by 5 % in signoff's arcs check. The
# fixed first point holds the x16 ring's last inverter, which drives the enable's B pin alone, 3.8 fF (P1).
FIRST_LOAD = 0.0005
FANOUT_OF_ONE = 0.0045
LOADS_X1 = (0.001, FANOUT_OF_ONE, 0.009, 0.018, 0.036, 0.072, 0.144, 0.3)

# grid point of the Verilog specify delays and of the quoted pin capacitance
STATED_SLEW = 3  # 40 ps
STATED_LOAD = 2  # the fanout-of-one load


@dataclass(frozen=True)
class Grid:
    slews: tuple
    loads: tuple


def loads(drive):
    return (FIRST_LOAD, *(round(load * drive, 6) for load in LOADS_X1))


def grid(drive):
    return Grid(SLEWS, loads(drive))

