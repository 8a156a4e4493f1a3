def verilog(design):
    pins = {pin.name: pin for pin in design.pins}
    signals = [name for name in design.ports if pins[name].use == "SIGNAL"]
    lines = ["`timescale 1ns/10ps", "`celldefine", f"module {design.name} ({', '.join(signals)});"]
    for name in signals:
        lines.append(f"  {pins[name].direction.lower()} {name};")
    if design.verilog:
        lines.append(f"  {design.verilog}")
    lines += ["endmodule", "`endcelldefine"]
    return "\n".join(lines) + "\n"
