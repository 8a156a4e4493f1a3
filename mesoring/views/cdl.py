def number(value_nm):
    return f"{value_nm / 1000:g}u"


def cdl(design):
    pins = {pin.name: pin for pin in design.pins}
    info = " ".join(f"{name}:{ {'INPUT': 'I', 'OUTPUT': 'O'}.get(pins[name].direction, 'B')}" for name in design.ports)
    lines = [f".SUBCKT {design.name} {' '.join(design.ports)}", f"*.PININFO {info}"]
    for mos in design.devices:
        lines.append(f"{mos.name} {mos.drain} {mos.gate} {mos.source} {mos.bulk} {mos.model} "
                     f"w={number(mos.width)} l={number(mos.length)} ng={mos.fingers} m=1")
    for tap in design.taps:
        lines.append(f"{tap.name} {tap.tie} {tap.body} {tap.model} A={tap.area:g}p P={tap.perimeter:g}u")
    lines.append(".ENDS")
    return "\n".join(lines) + "\n"
