import itertools
import re
from dataclasses import dataclass, field

from . import CharacteriseError


@dataclass(frozen=True)
class Cell:
    name: str
    inputs: tuple
    outputs: dict = field(hash=False)  # pin -> Liberty function
    drive: int = 1
    kind: str = "logic"  # logic, tie, fill

    def evaluate(self, output, state):
        return evaluate(self.outputs[output], state)


def _cells(*cells):
    return {cell.name: cell for cell in cells}


OWN = _cells(
    *(Cell(f"inv_x{drive}", ("A",), {"Y": "!A"}, drive) for drive in (1, 2, 4, 8, 16)),
    Cell("buf_x2", ("A",), {"X": "A"}, 2),
    Cell("buf_x8", ("A",), {"X": "A"}, 8),
    Cell("clkbuf_x4", ("A",), {"X": "A"}, 4),
    Cell("clkbuf_x16", ("A",), {"X": "A"}, 16),
    Cell("tiehi", (), {"L_HI": "1"}, kind="tie"),
    Cell("tielo", (), {"L_LO": "0"}, kind="tie"),
    Cell("fill", (), {}, kind="fill"),
)

TWINS = _cells(
    *(Cell(f"sg13g2_inv_{drive}", ("A",), {"Y": "!A"}, drive) for drive in (1, 2, 4, 8, 16)),
    *(Cell(f"sg13g2_buf_{drive}", ("A",), {"X": "A"}, drive) for drive in (2, 4, 8, 16)),
    Cell("sg13g2_tiehi", (), {"L_HI": "1"}, kind="tie"),
    Cell("sg13g2_tielo", (), {"L_LO": "0"}, kind="tie"),
    Cell("sg13g2_nand2_1", ("A", "B"), {"Y": "!(A&B)"}, 1),
)

# the first divider stage of the rings; only its clock pin is measured
FLOP = "sg13g2_dfrbp_1"

CELLS = {**OWN, **TWINS}


def cell(name):
    if name not in CELLS:
        raise CharacteriseError(f"no cell {name}; known cells are {', '.join(CELLS)}")
    return CELLS[name]


def evaluate(function, state):
    """Value of a Liberty function (!, &, *, |, +, parentheses, 0, 1) for a dict of input levels."""
    tokens = re.findall(r"[A-Za-z_][A-Za-z0-9_]*|[01]|[!&*|+()]|\S", function)
    words = {"!": "not", "&": "and", "*": "and", "|": "or", "+": "or", "(": "(", ")": ")", "0": "False", "1": "True"}
    expression = []
    for token in tokens:
        if token in words:
            expression.append(words[token])
        elif token in state:
            expression.append(str(bool(state[token])))
        else:
            raise ValueError(f"function {function!r}: unknown term {token!r}")
    return int(eval(" ".join(expression), {"__builtins__": {}}))


@dataclass(frozen=True)
class Arc:
    pin: str
    output: str
    sense: str  # positive_unate, negative_unate
    side: tuple  # ((pin, level), ...) of the other inputs


def output_edge(sense, edge):
    """Edge of the output that an input edge makes on a unate arc."""
    if sense == "positive_unate":
        return edge
    return {"rise": "fall", "fall": "rise"}[edge]


def arcs(cell):
    """Every input-to-output arc with each side state that lets the input switch the output."""
    found = []
    for output in cell.outputs:
        for pin in cell.inputs:
            others = [name for name in cell.inputs if name != pin]
            for levels in itertools.product((0, 1), repeat=len(others)):
                side = dict(zip(others, levels))
                low = cell.evaluate(output, {**side, pin: 0})
                high = cell.evaluate(output, {**side, pin: 1})
                if low != high:
                    sense = "positive_unate" if high > low else "negative_unate"
                    found.append(Arc(pin, output, sense, tuple(sorted(side.items()))))
    return found


def states(cell):
    """Every input state, for the leakage runs."""
    return [dict(zip(cell.inputs, levels)) for levels in itertools.product((0, 1), repeat=len(cell.inputs))]


def subckt_ports(text, name):
    """Port order of a subcircuit in a SPICE netlist."""
    match = re.search(rf"^\.subckt\s+{re.escape(name)}\s+([^\n]*)$", text, re.M | re.I)
    if not match:
        raise CharacteriseError(f"the netlist has no subcircuit {name}")
    return match.group(1).split()
