from ..kit import kit_root
from .cells import output_edge

# ohm for drive 1, above the slow corner's pull-up, for the settling window only
SETTLE_RESISTANCE = 12e3
SELF_LOAD = 6e-15  # F per unit of drive
LEAD_IN = 50e-12
POINTS = 500  # least time points a transient
ARC_FIGURES = ("delay", "slew", "supply", "input", "before", "after", "final")


def header(corner):
    """Models, options and conditions as signoff writes them for its own runs."""
    models = kit_root() / "libs.tech" / "ngspice" / "models"
    process = corner.process
    return "\n".join([
        f".lib {models}/cornerMOSlv.lib mos_{process}",
        f".lib {models}/cornerMOShv.lib mos_{process}",
        f".lib {models}/cornerRES.lib res_typ",
        f".lib {models}/cornerCAP.lib cap_typ",
        f".lib {models}/cornerHBT.lib hbt_typ",
        f".lib {models}/cornerDIO.lib dio_{process}",
        f".include {models}/sg13g2_bondpad.lib",
        ".option seed=1",
        f".temp {corner.temp:g}",
        f".param vdd={corner.vdd:g}",
    ])


def spiceinit():
    osdi = kit_root() / "libs.tech" / "ngspice" / "osdi"
    lines = ["set num_threads=1", "set ng_nomodcheck", "set norefvalue", "set numdgt=10"]
    lines += [f"osdi {osdi}/{name}.osdi" for name in ("mosvar", "psp103", "psp103_nqs", "r3_cmc")]
    return "\n".join(lines) + "\n"


def ramp(slew):
    """Full 0 to 100 % time of a straight ramp whose 20 to 80 % time is slew."""
    return slew / 0.6


def window(slew, load, drive):
    """Length of one transient: lead-in, the ramp, and six time constants of a generous pull-up."""
    settle = 6 * SETTLE_RESISTANCE / drive * (load + SELF_LOAD * drive) + 300e-12
    return LEAD_IN + 2 * ramp(slew) + settle


def instance(name, ports):
    return f"Xdut {' '.join(ports)} {name}"


def supplies(side=()):
    lines = ["Vvdd VDD 0 {vdd}", "Vvss VSS 0 0"]
    lines += [f"Vside_{pin} {pin} 0 {'{vdd}' if level else '0'}" for pin, level in side]
    return lines


def arc_deck(cell, arc, corner, netlist, ports, slew_ns, loads_pf):
    """One input slew, every load, both input edges; results echoed as RESULT lines."""
    vdd = corner.vdd
    half, low, high = 0.5 * vdd, 0.2 * vdd, 0.8 * vdd
    slew = slew_ns * 1e-9
    lines = [f"* {cell.name} {arc.pin} to {arc.output} at {slew_ns:g} ns, {corner.name}", header(corner),
             f".include {netlist}"]
    lines += supplies(arc.side)
    lines += [f"Vin {arc.pin} 0 pwl(0 0 1 0)", instance(cell.name, ports), f"Cload {arc.output} 0 1f", ".control"]
    for index, load_pf in enumerate(loads_pf):
        load = load_pf * 1e-12
        stop = window(slew, load, cell.drive)
        start, end = LEAD_IN, LEAD_IN + ramp(slew)
        last = stop * (1 - 1 / POINTS)  # find at the stop time itself fails by rounding
        # The supply current rings by some nA from step to step under trapezoidal integration, so the
        # leakage on either side of the edge is an average, the later one over the last tenth.
        settled = stop * 0.9
        lines.append(f"alter cload = {load:.6e}")
        for edge in ("rise", "fall"):
            output = output_edge(arc.sense, edge)
            before, after = (0, vdd) if edge == "rise" else (vdd, 0)
            tag = f"{index}{edge[0]}"
            lines += [
                f"alter @vin[pwl] = [ 0 {before:g} {start:.6e} {before:g} {end:.6e} {after:g} ]",
                f"tran {stop / POINTS:.4e} {stop:.6e}",
                f"meas tran delay_{tag} trig v({arc.pin}) val={half:g} {edge}=1 "
                f"targ v({arc.output}) val={half:g} {output}=1",
            ]
            if output == "rise":
                lines.append(f"meas tran slew_{tag} trig v({arc.output}) val={low:g} rise=1 "
                             f"targ v({arc.output}) val={high:g} rise=1")
            else:
                lines.append(f"meas tran slew_{tag} trig v({arc.output}) val={high:g} fall=1 "
                             f"targ v({arc.output}) val={low:g} fall=1")
            lines += [
                f"meas tran supply_{tag} integ i(vvdd) from=0 to={stop:.6e}",
                f"meas tran input_{tag} integ i(vin) from=0 to={stop:.6e}",
                f"meas tran before_{tag} avg i(vvdd) from=0 to={start:.6e}",
                f"meas tran after_{tag} avg i(vvdd) from={settled:.6e} to={stop:.6e}",
                f"meas tran final_{tag} find v({arc.output}) at={last:.6e}",
            ]
            for name in ARC_FIGURES:
                lines.append(f"echo RESULT {index} {edge} {name} $&{name}_{tag}")
            lines.append("destroy all")
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


def leakage_deck(cell, states, corner, netlist, ports):
    """Power drawn from every source in every input state, from an operating point each."""
    lines = [f"* {cell.name} leakage, {corner.name}", header(corner), f".include {netlist}"]
    lines += supplies()
    lines += [f"Vin_{pin} {pin} 0 0" for pin in cell.inputs]
    lines += [instance(cell.name, ports), ".control"]
    for index, state in enumerate(states):
        for pin, level in state.items():
            lines.append(f"alter vin_{pin} dc = {corner.vdd if level else 0:g}")
        inputs = "".join(f" + {corner.vdd if level else 0:g} * i(vin_{pin})" for pin, level in state.items())
        lines += ["op", f"let leakage_{index} = -({corner.vdd:g} * i(vvdd){inputs})",
                  f"echo RESULT {index} state leakage $&leakage_{index}", "destroy all"]
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


def clock_deck(name, corner, netlist, ports, slew_ns, hold=1e-9):
    """Charge into CLK of a flip-flop over the second of two clock pulses, D low and reset off.

    The first pulse loads the low D, so that no output switches during the measured one.
    """
    vdd = corner.vdd
    edge = ramp(slew_ns * 1e-9)
    period = 2 * (edge + hold)
    points = [(0, 0)]
    for pulse in range(2):
        rise = LEAD_IN + pulse * period
        points += [(rise, 0), (rise + edge, vdd), (rise + edge + hold, vdd), (rise + 2 * edge + hold, 0)]
    measured = LEAD_IN + period
    fall = measured + edge + hold
    stop = measured + period
    waveform = " ".join(f"{time:.6e} {level:g}" for time, level in points)
    lines = [f"* {name} clock pin, {corner.name}", header(corner), f".include {netlist}"]
    lines += supplies() + ["Vd D 0 0", "Vreset RESET_B 0 {vdd}", f"Vin CLK 0 pwl({waveform})",
                           instance(name, ports), ".control", f"tran {stop / POINTS:.4e} {stop:.6e}",
                           f"meas tran input_0r integ i(vin) from={measured - LEAD_IN / 2:.6e} to={fall:.6e}",
                           f"meas tran input_0f integ i(vin) from={fall:.6e} to={stop:.6e}",
                           "echo RESULT 0 rise input $&input_0r", "echo RESULT 0 fall input $&input_0f",
                           ".endc", ".end"]
    return "\n".join(lines) + "\n"
