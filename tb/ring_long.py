import argparse
import importlib.util
import os
import sys
from pathlib import Path

from mesoring.characterise import deck
from mesoring.characterise.corners import CORNERS
from mesoring.rings.ring import DIVIDER

HERE = Path(__file__).resolve().parent
MARGIN = 1.15  # run length over the estimate, so that the second rising edge of OUT is inside


def bench_module():
    spec = importlib.util.spec_from_file_location("ring_bench", HERE / "ring_bench.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def netlist(ring, extracted, layouts):
    """The ring's extracted netlist, refused when it is older than the ring's layout."""
    path, layout = extracted / f"{ring}.spice", layouts / ring / f"{ring}.gds"
    if not path.is_file():
        raise SystemExit(f"ring_long: no extracted netlist {path}; run signoff extract signoff/rings.toml {ring}")
    if not layout.is_file():
        raise SystemExit(f"ring_long: no layout {layout}; run make PDK=ihp-sg13g2 rings")
    if layout.stat().st_mtime > path.stat().st_mtime:
        raise SystemExit(f"ring_long: {path} is older than {layout}; extract it again")
    return path.resolve()


def main(arguments=None):
    parser = argparse.ArgumentParser(description="The whole divider of a ring, over more than 2^k ring periods.")
    parser.add_argument("ring")
    parser.add_argument("--corner", default="fast_1p32V_m40C", choices=sorted(CORNERS))
    parser.add_argument("--extracted", type=Path, default=Path("build/extracted"))
    parser.add_argument("--layouts", type=Path, default=Path("build/rings"))
    parser.add_argument("--work", type=Path, default=Path("build/rings_long"))
    parser.add_argument("--ngspice", default="ngspice")
    options = parser.parse_args(arguments)
    bench = bench_module()

    corner = CORNERS[options.corner]
    folder = (options.work / options.ring / options.corner).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    header = folder / "header.spice"
    header.write_text(deck.header(corner) + "\n")
    path = netlist(options.ring, options.extracted, options.layouts)
    ports, stages, divider_nets = bench.read_ring(path, options.ring)

    # OUT rises first after 2^(k-1) ring periods and again 2^k later, so the run spans 1.5 x 2^k of the
    # slowest expected period
    tmax, _ = bench.first_run(corner.process, stages)
    slowest = bench.STAGE_DELAYS[corner.process][1]
    periods = 1.5 * 2 ** DIVIDER + bench.SKIP
    stop = bench.enabled() + periods * 2 * stages * slowest * MARGIN
    data = folder / "ring_long.data"
    data.unlink(missing_ok=True)
    text = bench.build_deck(options.ring, ports, stages, divider_nets, header, path, corner.vdd, tmax, stop,
                            data.name, f"{options.ring} whole divider, {corner.name}", extra=["v(out)"])
    bench.simulate(text, folder, "long", options.ngspice)

    # FIGURES
    try:
        waves = bench.read_waves(data, bench.vectors(stages) + ["v(out)"])
    except ValueError as error:
        raise SystemExit(f"ring_long: {error}") from None
    time = waves["time"]
    ring_edges = bench.crossings(time, waves[bench.vectors(stages)[0]], corner.vdd / 2, True)
    out_edges = bench.crossings(time, waves["v(out)"], corner.vdd / 2, True)
    if len(out_edges) < 2:
        raise SystemExit(f"ring_long: OUT rose {len(out_edges)} times in {stop:.3e} s, where two are needed")
    first, second = out_edges[:2]
    inside = [moment for moment in ring_edges if first < moment <= second]
    ring_period = (inside[-1] - inside[0]) / (len(inside) - 1)
    print(f"ring = {options.ring}")
    print(f"corner = {corner.name}")
    print(f"ring_frequency = {1 / ring_period:.6e}")
    print(f"out_frequency = {1 / (second - first):.6e}")
    print(f"ring_periods_per_out_period = {len(inside)}")
    print(f"division = {(second - first) / ring_period:.4f}")
    print(f"expected = {2 ** DIVIDER}")
    print(f"step = {tmax:.6e}")
    return 0 if len(inside) == 2 ** DIVIDER else 1


if __name__ == "__main__":
    os.environ.setdefault("OMP_NUM_THREADS", "1")
    sys.exit(main())
