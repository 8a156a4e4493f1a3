"""Delay at the fanout-of-one load and 40 ps input slew: our cells, our twin runs and the kit's Liberty."""
import argparse
import statistics
from pathlib import Path

from mesoring import kit
from mesoring.characterise.cells import OWN, TWINS
from mesoring.characterise.corners import CI_CORNERS, KIT_LIBERTY
from mesoring.characterise.grid import FANOUT_OF_ONE, SLEWS, STATED_SLEW
from mesoring.analysis.datasheet.figures import PAIRS
from mesoring.liberty import interpolate, read


def delays(cell, slew, load):
    (arc,) = cell["arcs"]
    return tuple(interpolate(arc["tables"][kind], slew, load) * 1000 for kind in ("cell_rise", "cell_fall"))


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--lib", type=Path, default=Path("build/views/lib"))
    parser.add_argument("--corner", default=CI_CORNERS[0])
    args = parser.parse_args()
    ours = {}
    for library in ("mesoring", "mesoring_drives"):
        ours |= read(args.lib / f"{library}_{args.corner}.lib")["cells"]
    twins = read(args.lib / f"kit_twins_{args.corner}.lib")["cells"]
    shipped = read(kit.stdcell_dir() / "lib" / KIT_LIBERTY[args.corner])["cells"]
    slew = SLEWS[STATED_SLEW]
    print(f"corner {args.corner}, input slew {slew * 1000:g} ps, delays rise / fall in ps")
    print("| cell | load fF | ours | twin, our run | twin, kit Liberty | ours to twin run |")
    print("| --- | --- | --- | --- | --- | --- |")
    for name, twin in PAIRS.items():
        if OWN[name].kind != "logic":
            continue
        load = FANOUT_OF_ONE * OWN[name].drive
        assert TWINS[twin].drive == OWN[name].drive
        own, run, kit_table = (delays(cells[cell], slew, load)
                               for cells, cell in ((ours, name), (twins, twin), (shipped, twin)))
        ratio = statistics.mean(a / b for a, b in zip(own, run))
        print(f"| {name} | {load * 1000:g} | {own[0]:.1f} / {own[1]:.1f} | {run[0]:.1f} / {run[1]:.1f} | "
              f"{kit_table[0]:.1f} / {kit_table[1]:.1f} | {ratio:.2f} |")


if __name__ == "__main__":
    main()
