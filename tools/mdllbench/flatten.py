import math
import re
from dataclasses import dataclass, field

from .blocks import BenchError


@dataclass
class Subckt:
    name: str
    ports: list
    body: list = field(default_factory=list)


def parse(text, source="netlist"):
    """Subcircuits of a netlist by name; comments and blank lines are dropped."""
    cells, current = {}, None
    for number, raw in enumerate(text.splitlines(), start=1):
        line = raw.strip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+"):
            raise BenchError(f"{source}:{number}: continuation lines are not read")
        words = line.split()
        keyword = words[0].lower()
        if keyword == ".subckt":
            if current is not None:
                raise BenchError(f"{source}:{number}: .subckt inside {current.name}")
            current = Subckt(words[1].lower(), [word.lower() for word in words[2:]])
        elif keyword == ".ends":
            if current is None:
                raise BenchError(f"{source}:{number}: .ends outside a subcircuit")
            cells[current.name] = current
            current = None
        elif current is not None:
            current.body.append(words)
    if current is not None:
        raise BenchError(f"{source}: {current.name} has no .ends")
    return cells


NODES = {"n": 4, "c": 2, "r": 2}


def fins(words):
    for word in words:
        match = re.fullmatch(r"nfin=(\d+)", word, re.IGNORECASE)
        if match:
            return int(match[1])
    raise BenchError(f"device {words[0]} has no nfin")


class Flattener:
    """Expands an instance into plain elements, node and element names carrying the instance
    path (xline.xs3.mid). offset, when given, takes the element name and fin count of each
    transistor and returns its threshold offset in volts."""

    def __init__(self, cells):
        self.cells = cells
        self.lines = []
        self.devices = []

    def expand(self, words, prefix, nets, offset=None):
        # words: the instance line, nets: its nodes already in the caller's names
        name = words[0].lower()
        cell = self.cells.get(words[-1].lower())
        if cell is None:
            raise BenchError(f"instance {name} places {words[-1]}, which is not in the netlist")
        if len(nets) != len(cell.ports):
            raise BenchError(f"instance {name} gives {len(nets)} nodes to {cell.name}'s {len(cell.ports)}")
        path = f"{prefix}.{name}" if prefix else name
        mapping = dict(zip(cell.ports, nets))

        def node(net):
            net = net.lower()
            if net in mapping:
                return mapping[net]
            return "0" if net == "0" else f"{path}.{net}"

        for element in cell.body:
            kind = element[0][0].lower()
            if kind == "x":
                inner = [node(net) for net in element[1:1 + len(self.cells_of(element).ports)]]
                self.expand(element, path, inner, offset)
            elif kind in NODES:
                count = NODES[kind]
                ends = [node(net) for net in element[1:1 + count]]
                label = f"{kind}.{path}.{element[0].lower()}"
                rest = element[1 + count:]
                if kind != "n" and ends[0] == ends[1]:
                    continue
                if kind == "n" and offset is not None:
                    shift = offset(label, fins(element))
                    rest = rest + [f"delvtrand={shift:.6g}"]
                    self.devices.append((label, fins(element), shift))
                self.lines.append(" ".join([label, *ends, *rest]))
            else:
                raise BenchError(f"{cell.name}: element {element[0]} of an unread kind")

    def cells_of(self, element):
        cell = self.cells.get(element[-1].lower())
        if cell is None:
            raise BenchError(f"instance {element[0]} places {element[-1]}, which is not in the netlist")
        return cell


def sigma_v(fin_count, one_fin=0.015):
    return one_fin / math.sqrt(fin_count)
