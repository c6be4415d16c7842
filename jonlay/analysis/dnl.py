"""DNL of the rppd ladder from a netlist's resistor values, solved by nodal analysis without a simulator."""

import argparse
import ast
import operator
import re
import sys
from dataclasses import dataclass, field
from functools import lru_cache
from pathlib import Path

import numpy as np

from jonlay.sizing import kit

CELL = "ladder_dac"
TAPS = 15
BOTTOM = "vss"
TOP = "vref"
GROUND = "0"
RES_SECTION = "res_typ"

# No DC current flows from these into the ladder while dac is unloaded, so they are left out.
IGNORED_DEVICES = ("sg13_lv_nmos", "sg13_lv_pmos", "sg13_hv_nmos", "sg13_hv_pmos", "cap_cmim", "cap_rfcmim")
KNOWN = ("R (a plain resistor with a value), X (rppd, a .subckt of the same file, or one of "
         f"{', '.join(IGNORED_DEVICES)}, which are left out), C and M (left out)")

SCALES = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15}
NUMBER = re.compile(r"^([+-]?(?:\d+\.?\d*|\.\d+)(?:e[+-]?\d+)?)(meg|[tgkmunpf])?$")
SUFFIXED = re.compile(r"(?<![\w.])((?:\d+\.?\d*|\.\d+)(?:e[+-]?\d+)?)(meg|[tgkmunpf])(?!\w)")


class NetlistError(ValueError):
    pass


def number(text, where):
    match = NUMBER.match(text.lower())
    if match is None:
        raise NetlistError(f"{where}: cannot read {text!r} as a number")
    return float(match.group(1)) * SCALES.get(match.group(2), 1.0)


# SPICE lines

@dataclass
class Line:
    number: int
    text: str


def logical_lines(text, where):
    """Lines with comments stripped and '+' continuations joined, each with the number where it starts."""
    lines = []
    for index, raw in enumerate(text.splitlines(), 1):
        body = re.split(r";|\s\$", raw, maxsplit=1)[0].strip()
        if not body or body.startswith("*"):
            continue
        if body.startswith("+"):
            if not lines:
                raise NetlistError(f"{where}, line {index}: continuation with no line before it")
            lines[-1].text += " " + body[1:].strip()
            continue
        lines.append(Line(index, body))
    for line in lines:
        line.text = re.sub(r"\s*=\s*", "=", line.text.lower())
    return lines


def assignments(tokens, where):
    found = {}
    for token in tokens:
        name, equals, value = token.partition("=")
        if not equals or not name or not value:
            raise NetlistError(f"{where}: {token!r} is not a name=value pair")
        found[name] = value
    return found


# kit rppd model

ARITHMETIC = {ast.Add: operator.add, ast.Sub: operator.sub, ast.Mult: operator.mul, ast.Div: operator.truediv,
              ast.Pow: operator.pow, ast.USub: operator.neg, ast.UAdd: operator.pos, ast.Gt: operator.gt,
              ast.Lt: operator.lt, ast.GtE: operator.ge, ast.LtE: operator.le, ast.Eq: operator.eq,
              ast.NotEq: operator.ne}


def evaluate(expression, scope, where):
    """A kit parameter expression: numbers, names, arithmetic and single comparisons, which give 0 or 1."""
    text = SUFFIXED.sub(lambda match: repr(number(match.group(0), where)), expression)

    def value(node):
        if isinstance(node, ast.Constant) and isinstance(node.value, (int, float)):
            return float(node.value)
        if isinstance(node, ast.Name):
            if node.id not in scope:
                raise NetlistError(f"{where}: {expression!r} uses {node.id}, which is not defined before it")
            return scope[node.id]
        if isinstance(node, ast.BinOp) and type(node.op) in ARITHMETIC:
            return ARITHMETIC[type(node.op)](value(node.left), value(node.right))
        if isinstance(node, ast.UnaryOp) and type(node.op) in ARITHMETIC:
            return ARITHMETIC[type(node.op)](value(node.operand))
        if isinstance(node, ast.Compare) and len(node.ops) == 1 and type(node.ops[0]) in ARITHMETIC:
            return float(ARITHMETIC[type(node.ops[0])](value(node.left), value(node.comparators[0])))
        raise NetlistError(f"{where}: cannot evaluate {expression!r}")

    try:
        return value(ast.parse(text, mode="eval").body)
    except (SyntaxError, ZeroDivisionError) as error:
        raise NetlistError(f"{where}: cannot evaluate {expression!r} ({error})") from None


@dataclass(frozen=True)
class Rppd:
    """The kit's rppd subcircuit and its r3_cmc card, as expressions."""
    where: str
    params: tuple
    element: dict
    card: dict
    corner: dict

    def ohms(self, given, where="rppd"):
        """DC resistance of one device; given holds the instance's parameters in SI units."""
        unknown = sorted(set(given) - {name for name, _expression in self.params})
        if unknown:
            raise NetlistError(f"{where}: rppd has no parameter {', '.join(unknown)} in {self.where}")
        scope = dict(self.corner)
        for name, expression in self.params:
            scope[name] = given[name] if name in given else evaluate(expression, scope, self.where)

        def element(name, default=None):
            if name not in self.element:
                if default is None:
                    raise NetlistError(f"{self.where}: the rppd resistor line gives no {name}")
                return default
            return evaluate(self.element[name], scope, self.where)

        def card(name, default=None):
            if name not in self.card:
                if default is None:
                    raise NetlistError(f"{self.where}: the rppd r3_cmc card gives no {name}")
                return default
            return evaluate(self.card[name], scope, self.where)

        # r3_cmc at low field and its nominal temperature: rsh, the xw and xl offsets (in um), and rc at each
        # end over its contact count c1, c2. The field and depletion terms (ecrit, dp, dfinf) are left out,
        # because they moved a unit by 1.4e-6 between the bottom and the top of the ladder (ngspice op at tt).
        length_um = element("l") * 1e6 + card("xl", 0.0)
        width_um = element("w") * 1e6 + card("xw", 0.0)
        body = card("rsh") * length_um / width_um
        heads = card("rc", 0.0) / element("c1", 1.0) + card("rc", 0.0) / element("c2", 1.0)
        return (body + heads) / element("m", 1.0)


@lru_cache(maxsize=None)
def rppd_model(section=RES_SECTION):
    folder = kit.models_folder()

    # sheet resistance of the corner
    corner_path = folder / "cornerRES.lib"
    if not corner_path.is_file():
        raise kit.KitFileError(f"model file {corner_path} does not exist")
    text = corner_path.read_text()
    match = re.search(rf"(?ims)^\s*\.lib\s+{re.escape(section)}\s*$(.*?)^\s*\.endl\s+{re.escape(section)}\b", text)
    if match is None:
        raise kit.KitFileError(f"{corner_path} has no section {section}")
    corner = {}
    for line in logical_lines(match.group(1), str(corner_path)):
        tokens = line.text.split()
        if tokens[0] == ".param":
            for name, expression in assignments(tokens[1:], f"{corner_path}, {section}").items():
                corner[name] = evaluate(expression, corner, f"{corner_path}, {section}")
    if "rsh_rppd" not in corner:
        raise kit.KitFileError(f"{corner_path}: section {section} gives no rsh_rppd")

    # subcircuit parameters, its r3_cmc element and card
    path = folder / "resistors_mod.lib"
    if not path.is_file():
        raise kit.KitFileError(f"model file {path} does not exist")
    block = re.search(r"(?ims)^\.subckt\s+rppd\b.*?^\.ends\s+rppd\b", path.read_text())
    if block is None:
        raise kit.KitFileError(f"{path} has no rppd subcircuit")
    where = f"{path}, rppd"
    lines = [line.text.split() for line in logical_lines(block.group(0), where)]
    params, card_name, card = [], None, None
    for tokens in lines:
        if tokens[0] == ".param":
            params += list(assignments(tokens[1:], where).items())
        elif tokens[0] == ".model" and len(tokens) >= 3 and tokens[2] == "r3_cmc":
            card_name, card = tokens[1], assignments(tokens[3:], where)
    element = [tokens for tokens in lines if not tokens[0].startswith(".") and card_name in tokens]
    if card is None or len(element) != 1:
        raise kit.KitFileError(f"{where}: expected one r3_cmc card and one element that uses it")
    tokens = element[0]
    values = assignments([token for token in tokens[tokens.index(card_name) + 1:]], where)
    return Rppd(where, tuple(params), values, card, corner)


# netlist

@dataclass
class Element:
    line: int
    name: str
    nodes: list
    model: str = ""
    params: dict = field(default_factory=dict)
    ohms: float | None = None


@dataclass
class Subcircuit:
    name: str
    ports: list
    line: int
    elements: list = field(default_factory=list)


def element(line, where):
    tokens = line.text.split()
    name = tokens[0]
    here = f"{where}, line {line.number} ({name})"
    kind = name[0]

    if kind == "r":
        positional = [token for token in tokens[1:] if "=" not in token]
        params = assignments([token for token in tokens[1:] if "=" in token], here)
        unknown = sorted(set(params) - {"r", "m"})
        if unknown:
            raise NetlistError(f"{here}: resistor parameter {', '.join(unknown)} is not understood")
        if len(positional) == 3 and "r" not in params:
            value = positional.pop()
        elif len(positional) == 2 and "r" in params:
            value = params["r"]
        else:
            raise NetlistError(f"{here}: a resistor needs two nodes and one value, not {line.text!r}")
        ohms = number(value, here) / number(params.get("m", "1"), here)
        if ohms < 0:
            raise NetlistError(f"{here}: negative resistance {value}")
        return Element(line.number, name, positional, ohms=ohms)

    if kind in "cm":
        if len(tokens) < (4 if kind == "c" else 5):
            raise NetlistError(f"{here}: too few fields in {line.text!r}")
        return None

    if kind == "x":
        split = next((index for index, token in enumerate(tokens) if "=" in token), len(tokens))
        positional = tokens[1:split]
        params = assignments(tokens[split:], here)
        if len(positional) < 2:
            raise NetlistError(f"{here}: an instance needs nodes and a subcircuit name, not {line.text!r}")
        return Element(line.number, name, positional[:-1], positional[-1], params)

    raise NetlistError(f"{here}: element kind {kind.upper()} is not understood; the DNL script knows {KNOWN}")


def read_netlist(text, where):
    subcircuits = {}
    current = None
    for line in logical_lines(text, where):
        tokens = line.text.split()
        here = f"{where}, line {line.number}"
        if tokens[0] == ".subckt":
            if current is not None:
                raise NetlistError(f"{here}: .subckt inside .subckt {current.name}")
            if len(tokens) < 2 or any("=" in token or token == "params:" for token in tokens):
                raise NetlistError(f"{here}: cannot read {line.text!r}; subcircuit parameters are not understood")
            if tokens[1] in subcircuits:
                raise NetlistError(f"{here}: subcircuit {tokens[1]} is defined twice")
            current = Subcircuit(tokens[1], tokens[2:], line.number)
        elif tokens[0] == ".ends":
            if current is None or (len(tokens) > 1 and tokens[1] != current.name):
                raise NetlistError(f"{here}: {line.text!r} closes no open subcircuit")
            subcircuits[current.name] = current
            current = None
        elif tokens[0] == ".end":
            break
        elif tokens[0].startswith("."):
            raise NetlistError(f"{here}: {tokens[0]} is not understood; the DNL script knows .subckt, .ends and .end")
        elif current is None:
            raise NetlistError(f"{here}: {tokens[0]} stands outside any .subckt")
        else:
            found = element(line, where)
            if found is not None:
                current.elements.append(found)
    if current is not None:
        raise NetlistError(f"{where}: subcircuit {current.name} has no .ends")
    return subcircuits


@dataclass
class Network:
    cell: str
    nets: set
    resistors: list
    rppd_count: int = 0
    plain_count: int = 0


def flatten(subcircuits, cell, where):
    """Every resistor of the cell as (node, node, ohms), with inner nets named by their instance path."""
    if cell not in subcircuits:
        raise NetlistError(f"{where} has no .subckt {cell} (it has {', '.join(subcircuits) or 'none'})")
    top = subcircuits[cell]
    network = Network(cell, set(top.ports), [])
    model = None

    def walk(subcircuit, mapping, prefix, path):
        nonlocal model
        if subcircuit.name in path:
            raise NetlistError(f"{where}: subcircuit {subcircuit.name} instantiates itself")

        def net(name):
            return GROUND if name == GROUND else mapping.get(name, prefix + name)

        for part in subcircuit.elements:
            here = f"{where}, line {part.line} ({part.name})"
            nodes = [net(node) for node in part.nodes]
            if not prefix:
                network.nets.update(nodes)
            if part.ohms is not None:
                network.resistors.append((nodes[0], nodes[1], part.ohms, here))
                network.plain_count += 1
            elif part.model in subcircuits:
                inner = subcircuits[part.model]
                if len(nodes) != len(inner.ports):
                    raise NetlistError(f"{here}: {len(nodes)} nodes for the {len(inner.ports)} ports of {inner.name}")
                walk(inner, dict(zip(inner.ports, nodes)), f"{prefix}{part.name}/", path | {subcircuit.name})
            elif part.model == "rppd":
                if len(nodes) != 3:
                    raise NetlistError(f"{here}: an rppd has three nodes, not {len(nodes)}")
                missing = [name for name in ("w", "l") if name not in part.params]
                if missing:
                    raise NetlistError(f"{here}: rppd without {' or '.join(missing)}")
                model = model or rppd_model()
                given = {name: number(value, here) for name, value in part.params.items()}
                network.resistors.append((nodes[0], nodes[1], model.ohms(given, here), here))
                network.rppd_count += 1
            elif part.model not in IGNORED_DEVICES:
                raise NetlistError(f"{here}: {part.model} is neither a subcircuit of the file nor a device the DNL "
                                   f"script knows; it knows {KNOWN}")

    walk(top, {}, "", frozenset())
    return network


# nodal analysis

@dataclass
class Result:
    cell: str
    voltages: list
    lsb: float
    dnl: list
    dnl_max: float
    dnl_worst: float
    worst_code: int
    rppd_count: int
    plain_count: int
    nodes: int


def solve(network, taps=TAPS):
    for name in (BOTTOM, TOP):
        if name not in network.nets:
            raise NetlistError(f"{network.cell} has no net {name}")

    # zero-ohm elements join their nodes
    parent = {}

    def find(node):
        parent.setdefault(node, node)
        while parent[node] != node:
            parent[node] = parent[parent[node]]
            node = parent[node]
        return node

    for first, second, ohms, _here in network.resistors:
        if ohms == 0:
            parent[find(first)] = find(second)
    bottom, top = find(BOTTOM), find(TOP)
    if bottom == top:
        raise NetlistError(f"{TOP} and {BOTTOM} of {network.cell} are shorted")

    edges = {}
    for first, second, ohms, _here in network.resistors:
        a, b = find(first), find(second)
        if ohms > 0 and a != b:
            edges.setdefault(a, []).append((b, 1 / ohms))
            edges.setdefault(b, []).append((a, 1 / ohms))

    # the resistor network that holds vss
    joined = {bottom}
    queue = [bottom]
    while queue:
        for neighbour, _conductance in edges.get(queue.pop(), []):
            if neighbour not in joined:
                joined.add(neighbour)
                queue.append(neighbour)
    if top not in joined:
        raise NetlistError(f"{TOP} of {network.cell} is not joined to {BOTTOM} through resistors")

    tap_nodes = []
    for tap in range(1, taps + 1):
        name = f"t{tap}"
        if name not in network.nets:
            raise NetlistError(f"{network.cell} has no tap net {name}")
        if find(name) not in joined:
            raise NetlistError(f"tap {name} of {network.cell} is not joined to the resistor chain between "
                               f"{BOTTOM} and {TOP}")
        tap_nodes.append(find(name))

    fixed = {bottom: 0.0, top: 1.0}
    free = sorted(joined - set(fixed))
    index = {node: position for position, node in enumerate(free)}
    matrix = np.zeros((len(free), len(free)))
    rhs = np.zeros(len(free))
    for node in free:
        row = index[node]
        for neighbour, conductance in edges[node]:
            matrix[row, row] += conductance
            if neighbour in fixed:
                rhs[row] += conductance * fixed[neighbour]
            else:
                matrix[row, index[neighbour]] -= conductance
    try:
        solution = np.linalg.solve(matrix, rhs) if free else np.zeros(0)
    except np.linalg.LinAlgError as error:
        raise NetlistError(f"the resistor network of {network.cell} cannot be solved ({error})") from None
    if not np.all(np.isfinite(solution)):
        raise NetlistError(f"the resistor network of {network.cell} gives non-finite voltages")

    def voltage(node):
        return fixed[node] if node in fixed else float(solution[index[node]])

    # end-point LSB, V0 at vss
    voltages = [0.0] + [voltage(node) for node in tap_nodes]
    lsb = (voltages[taps] - voltages[0]) / taps
    if not lsb > 0:
        raise NetlistError(f"t{taps} of {network.cell} is not above {BOTTOM} (LSB {lsb:g})")
    dnl = [(voltages[code] - voltages[code - 1]) / lsb - 1 for code in range(1, taps + 1)]
    worst_code, dnl_max, dnl_worst = 0, 0.0, 0.0
    for code, value in enumerate(dnl, 1):
        if abs(value) > dnl_max:
            worst_code, dnl_max, dnl_worst = code, abs(value), value
    return Result(network.cell, voltages, lsb, dnl, dnl_max, dnl_worst, worst_code, network.rppd_count,
                  network.plain_count, len(joined))


def analyse(path, cell=CELL, taps=TAPS):
    path = Path(path)
    if not path.is_file():
        raise NetlistError(f"{path}: no such netlist")
    where = str(path)
    return solve(flatten(read_netlist(path.read_text(), where), cell.lower(), where), taps)


def report(result, path):
    lines = [f"{result.cell} in {path}: {result.rppd_count} rppd ({RES_SECTION}) and {result.plain_count} plain "
             f"resistors, {result.nodes} nodes in the chain",
             "code  V/(vref - vss)  DNL (LSB)"]
    for code, value in enumerate(result.dnl, 1):
        lines.append(f"{code:4d}  {result.voltages[code]:14.6f}  {value:+9.5f}")
    lines += [f"lsb = {result.lsb:.6g}", f"dnl_max = {result.dnl_max:.6g}", f"dnl_worst = {result.dnl_worst:.6g}",
              f"dnl_code = {result.worst_code}"]
    return "\n".join(lines)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("netlist", type=Path)
    parser.add_argument("--cell", default=CELL)
    parser.add_argument("--taps", type=int, default=TAPS, help="taps t1 to tN; the LSB is V(tN)/N")
    args = parser.parse_args(argv)
    if args.taps < 1:
        parser.error(f"--taps {args.taps} must be at least 1")
    try:
        result = analyse(args.netlist, args.cell, args.taps)
    except (NetlistError, kit.KitFileError) as error:
        print(f"dnl: {error}", file=sys.stderr)
        return 1
    print(report(result, args.netlist))
    return 0


if __name__ == "__main__":
    sys.exit(main())
