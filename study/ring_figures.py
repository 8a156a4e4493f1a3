import argparse
import re
import sys
from pathlib import Path

from mesoring.rings.ring import DRIVES

CORNERS = ("typ_1p20V_27C", "slow_1p08V_125C", "fast_1p32V_m40C")
FIGURE = re.compile(r"^(\w+) = (\S+)$")


def figures(folder, ring, corner):
    """What the ring's bench printed in a signoff run of signoff/rings.toml."""
    path = folder / "spec" / ring / corner / "command.log"
    if not path.is_file():
        raise SystemExit(f"ring_figures: no bench output {path}; run signoff run signoff/rings.toml first")
    found = {}
    for line in path.read_text().splitlines():
        match = FIGURE.match(line.strip())
        if match:
            found[match.group(1)] = float(match.group(2))
    for name in ("frequency", "energy", "nand_rise", "nand_fall", "inverter_period"):
        if name not in found:
            raise SystemExit(f"ring_figures: {path} holds no {name}")
    return found


def cpu(folder, ring, corner):
    """CPU seconds of the ngspice runs of one bench, as tb/ring_bench.py records them."""
    path = folder / "spec" / ring / corner / "ring_bench.cpu"
    if not path.is_file():
        raise SystemExit(f"ring_figures: no CPU record {path}")
    try:
        return sum(float(line.split()[1]) for line in path.read_text().splitlines() if line.strip())
    except (IndexError, ValueError):
        raise SystemExit(f"ring_figures: {path} is garbled") from None


def table(header, rows):
    widths = [max(len(str(cell)) for cell in column) for column in zip(header, *rows)]
    rule = "  ".join("=" * width for width in widths)
    lines = [rule, "  ".join(str(cell).ljust(width) for cell, width in zip(header, widths)), rule]
    lines += ["  ".join(str(cell).ljust(width) for cell, width in zip(row, widths)) for row in rows]
    return "\n".join(lines + [rule])


def main(arguments=None):
    parser = argparse.ArgumentParser(description="Ring frequencies, enable share and energy beside the twins.")
    parser.add_argument("--signoff", type=Path, default=Path("build/signoff/rings"))
    options = parser.parse_args(arguments)

    runs = {(drive, own, corner): figures(options.signoff, f"ring_x{drive}" if own else f"ring_kit_{drive}", corner)
            for drive in DRIVES for own in (True, False) for corner in CORNERS}

    # FREQUENCY AT EACH CORNER
    rows = []
    for drive in DRIVES:
        row = [str(drive)]
        for corner in CORNERS:
            own, twin = runs[drive, True, corner]["frequency"], runs[drive, False, corner]["frequency"]
            row += [f"{own / 1e6:.0f}", f"{twin / 1e6:.0f}", f"{own / twin:.3f}"]
        rows.append(row)
    header = ["drive"] + [f"{label} {corner.split('_')[0]}" for corner in CORNERS
                          for label in ("own MHz", "twin MHz", "ratio")]
    print(table(header, rows))
    print()

    # ENABLE SHARE, INVERTERS ALONE AND ENERGY
    rows = []
    for drive in DRIVES:
        row = [str(drive)]
        for own in (True, False):
            run = runs[drive, own, "typ_1p20V_27C"]
            row.append(f"{(run['nand_rise'] + run['nand_fall']) * run['frequency'] * 100:.1f}")
        mine, twin = runs[drive, True, "typ_1p20V_27C"], runs[drive, False, "typ_1p20V_27C"]
        row.append(f"{twin['inverter_period'] / mine['inverter_period']:.3f}")
        row += [f"{mine['energy'] * 1e15:.0f}", f"{twin['energy'] * 1e15:.0f}", f"{mine['energy'] / twin['energy']:.3f}"]
        rows.append(row)
    print(table(["drive", "enable % own", "enable % twin", "inverters ratio", "own fJ", "twin fJ", "energy ratio"],
                rows))
    print()

    # SIMULATION COST
    rows, totals = [], dict.fromkeys(CORNERS, 0.0)
    for drive in DRIVES:
        for own in (True, False):
            ring = f"ring_x{drive}" if own else f"ring_kit_{drive}"
            seconds = [cpu(options.signoff, ring, corner) for corner in CORNERS]
            for corner, value in zip(CORNERS, seconds):
                totals[corner] += value
            rows.append([ring] + [f"{value:.0f}" for value in seconds])
    rows.append(["all, CPU-minutes"] + [f"{totals[corner] / 60:.1f}" for corner in CORNERS])
    print(table(["ring", *(f"CPU s {corner.split('_')[0]}" for corner in CORNERS)], rows))
    return 0


if __name__ == "__main__":
    sys.exit(main())
