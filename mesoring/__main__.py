import argparse
import sys
from pathlib import Path

from . import kit


def build_cells(build, names):
    from .cells import catalogue
    from .template import T
    from .views import cdl, lef, verilog

    cells = catalogue()
    unknown = [name for name in names if name not in cells]
    if unknown:
        raise SystemExit(f"mesoring: no such cell: {' '.join(unknown)}")
    views = build / "views"
    for folder in ("cdl", "lef", "verilog"):
        (views / folder).mkdir(parents=True, exist_ok=True)
    (views / "lef" / "mesoring_sites.lef").write_text(lef.sites())
    for name in names or sorted(cells):
        design = cells[name]()
        design.canvas.write(build / "gds" / f"{name}.gds")
        (views / "cdl" / f"{name}.cdl").write_text(cdl.cdl(design))
        (views / "lef" / f"{name}.lef").write_text(lef.lef(design))
        (views / "verilog" / f"{name}.v").write_text(verilog.verilog(design))
        print(f"{name}: {design.width / 1000:.2f} x {T.height / 1000:.2f} um, {design.area_um2:.2f} um2")


def main(argv=None):
    parser = argparse.ArgumentParser(prog="mesoring")
    commands = parser.add_subparsers(dest="command", required=True)
    cells = commands.add_parser("cells", help="draw cells and write their views into the build folder")
    cells.add_argument("--build", type=Path, default=Path("build"))
    cells.add_argument("names", nargs="*")
    ring = commands.add_parser("ring-check", help="run rules/ring_check.lydrc on each layout")
    ring.add_argument("--work", type=Path, default=Path("build/ring_check"))
    ring.add_argument("layouts", nargs="*")
    hybrid = commands.add_parser("hybrid-drc", help="the kit's DRC on MesoHybrid rows of each layout between kit rows")
    hybrid.add_argument("--work", type=Path, default=Path("build/hybrid_drc"))
    hybrid.add_argument("layouts", nargs="*")
    taps = commands.add_parser("tap-lvs", help="the kit's LVS on each layout against its CDL, taps as devices")
    taps.add_argument("--work", type=Path, default=Path("build/tap_lvs"))
    taps.add_argument("--cdl", type=Path, default=Path("build/views/cdl"), help="folder of CELL.cdl")
    taps.add_argument("layouts", nargs="*")
    commands.add_parser("check-kit", help="stop unless PDK is ihp-sg13g2 and the kit is installed")
    args = parser.parse_args(argv)

    kit.check_environment()
    if args.command == "cells":
        build_cells(args.build, args.names)
    elif args.command == "ring-check":
        from . import ringcheck
        return ringcheck.main(args.layouts, args.work)
    elif args.command == "hybrid-drc":
        from . import hybrid
        return hybrid.main(args.layouts, args.work)
    elif args.command == "tap-lvs":
        from . import taplvs
        return taplvs.main(args.layouts, args.cdl, args.work)
    return 0


if __name__ == "__main__":
    sys.exit(main())
