from ..liberty import LibertyError, lookup


def specify_delays(liberty_cell, slew_point=1, load_point=1):
    """Output pin -> (related pin, rise, fall, timing sense) for one cell of liberty.read()."""
    arcs = {}
    for arc in liberty_cell["arcs"]:
        arcs.setdefault(arc["pin"], []).append(arc)

    delays = {}
    for pin, group in arcs.items():
        related = sorted({arc["related_pin"] for arc in group})
        if len(related) > 1:
            raise LibertyError(f"liberty: cell {liberty_cell.get('name')} output {pin} has arcs from "
                               f"{', '.join(related)}, but a specify path is written for one input only")

        # Side states given with when are timed apart, and the slowest of them is kept.
        edges = []
        for kind in ("cell_rise", "cell_fall"):
            values = [lookup(arc["tables"][kind], slew_point, load_point) for arc in group if kind in arc["tables"]]
            if not values:
                raise LibertyError(f"liberty: cell {liberty_cell.get('name')} output {pin} has no {kind} table")
            edges.append(max(values))

        senses = {arc["timing_sense"] for arc in group}
        sense = senses.pop() if len(senses) == 1 else "non_unate"
        delays[pin] = (related[0], edges[0], edges[1], sense)
    return delays


def verilog(design, delays=None):
    pins = {pin.name: pin for pin in design.pins}
    signals = [name for name in design.ports if pins[name].use == "SIGNAL"]
    lines = ["`timescale 1ns/1ps", "`celldefine", f"module {design.name} ({', '.join(signals)});"]
    for name in signals:
        lines.append(f"  {pins[name].direction.lower()} {name};")
    if design.verilog:
        lines.append(f"  {design.verilog}")

    if delays:
        lines.append("  specify")
        for pin, (related, rise, fall, _) in delays.items():
            if pin not in signals or related not in signals:
                raise ValueError(f"verilog: {design.name} has no path {related} => {pin}")
            lines.append(f"    ({related} => {pin}) = ({rise:.3f}, {fall:.3f});")
        lines.append("  endspecify")

    lines += ["endmodule", "`endcelldefine"]
    return "\n".join(lines) + "\n"
