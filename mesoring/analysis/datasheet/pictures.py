import io

import klayout.lay as lay
from matplotlib.backends.backend_agg import FigureCanvasAgg
from matplotlib.figure import Figure

from .sources import DatasheetError

PIXELS_PER_UM = 48
MARGIN = 0.2  # um around the cell outline


def layout_png(gds, cell, layer_properties):
    """The cell's layout as PNG bytes, drawn with the kit's layer colours on white."""
    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-font", "0")
    index = view.load_layout(str(gds), str(layer_properties), True)
    layout = view.cellview(index).layout()
    top = layout.cell(cell)
    view.select_cell(top.cell_index(), index)
    view.max_hier()
    box = top.dbbox().enlarged(MARGIN, MARGIN)
    width, height = (round(side * PIXELS_PER_UM) for side in (box.width(), box.height()))

    data = bytes(view.get_pixels_with_options(width, height, 0, 1, 0, box).to_png_data())
    if not data.startswith(b"\x89PNG"):
        raise DatasheetError(f"gds: {gds}: KLayout wrote no picture of {cell}")
    return data


STYLES = {  # source -> line style and marker
    "own": ("-", "o"),
    "twin run": ("--", "s"),
    "kit Liberty": (":", "^"),
}
COLOURS = {"rise": "#c0392b", "fall": "#1f5fa8"}


def delay_png(title, curves, fanout_load):
    """Delay against load, both edges, one line per source (curves: source -> edge -> [(F, s)])."""
    figure = Figure(figsize=(5.2, 3.4), dpi=80)
    FigureCanvasAgg(figure)
    axes = figure.add_subplot()
    for source, edges in curves.items():
        style, marker = STYLES[source]
        for edge, points in edges.items():
            loads = [load * 1e15 for load, _ in points]
            delays = [delay * 1e12 for _, delay in points]
            axes.plot(loads, delays, linestyle=style, marker=marker, markersize=3, linewidth=1.2,
                      color=COLOURS[edge], label=f"{source}, {edge}")
    axes.axvline(fanout_load * 1e15, color="#777777", linewidth=0.8)
    axes.set_xscale("log")
    axes.set_yscale("log")
    axes.set_xlabel("load, fF")
    axes.set_ylabel("delay, ps")
    axes.set_title(title, fontsize=9)
    axes.grid(True, which="major", linewidth=0.4, color="#dddddd")
    axes.legend(fontsize=7, ncols=2, frameon=False)
    figure.tight_layout()
    buffer = io.BytesIO()
    figure.savefig(buffer, format="png", metadata={"Software": None})
    return buffer.getvalue()
