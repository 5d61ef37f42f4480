# ==============================================================================
# wiring.py  ring node wiring from the extracted block
# ==============================================================================

import argparse
import dataclasses
import pathlib
import sys

NETLIST = pathlib.Path("build/signoff/wake_osc/netlists/wake_osc.spice")
TABLE   = pathlib.Path(__file__).with_name("wiring.txt")

# Ring node and the foot of the stage that drives it, as the block names them;
# node 5 drives the buffer.
NODES = (
    ("n1", "xring_n1", "xring_x1_foot"),
    ("n2", "xring_n2", "xring_x2_foot"),
    ("n3", "xring_n3", "xring_x3_foot"),
    ("n4", "xring_n4", "xring_x4_foot"),
    ("n5", "ring",     "xring_x5_foot"),
)
RING_NODES  = ("n1", "n2", "n3", "n4")
BUFFER_NODE = "n5"
GROUND      = "VSS"
SUPPLY      = "VDD"

# starved finger: nfet_01v8 of 10/0.5 um with its gate on VSS
FINGER_MODEL = "sky130_fd_pr__nfet_01v8"
FINGER_W_UM  = 10.0
FINGER_L_UM  = 0.5

COLUMNS = ("node", "fingers", "vss_ff", "vdd_ff", "foot_ff", "other_ff", "total_ff")

# five figures rounded to 1 aF each
ROUNDING_F = 0.005e-15


class WiringError(ValueError):
    pass


@dataclasses.dataclass(frozen=True)
class NodeWiring:
    """Extracted capacitance of one ring node, split as the model takes it."""
    node: str
    fingers: int
    vss_f: float
    vdd_f: float
    foot_f: float
    other_f: float

    @property
    def total_f(self):
        return self.vss_f + self.vdd_f + self.foot_f + self.other_f

    @property
    def fixed_f(self):
        return self.total_f - self.foot_f

    @property
    def per_finger_f(self):
        return self.foot_f / self.fingers


@dataclasses.dataclass(frozen=True)
class Wiring:
    """Wiring of a ring node and of the buffer input node at any starved finger count.

    The part between the starved device's drain and source fingers scales with
    its finger count, and the rest stays as extracted.
    """
    ring_fixed_f: float
    ring_finger_f: float
    buffer_fixed_f: float
    buffer_finger_f: float

    def ring_f(self, fingers):
        return self.ring_fixed_f + fingers * self.ring_finger_f

    def buffer_node_f(self, fingers):
        return self.buffer_fixed_f + fingers * self.buffer_finger_f


def uniform(capacitance_f):
    """The same fixed wiring on every node, whatever the finger count."""
    return Wiring(capacitance_f, 0.0, capacitance_f, 0.0)


# ==============================================================================
# extracted netlist
# ==============================================================================

def _logical_lines(text):
    lines = []
    for number, line in enumerate(text.splitlines(), 1):
        if line.startswith("+"):
            if not lines:
                raise WiringError(f"line {number}: continuation with nothing before it")
            lines[-1] = (lines[-1][0], lines[-1][1] + " " + line[1:])
        else:
            lines.append((number, line))
    return lines


def _value(field, number):
    try:
        value = float(field)
    except ValueError:
        raise WiringError(f"line {number}: unreadable capacitance {field!r}") from None
    if not value > 0 or value == float("inf"):
        raise WiringError(f"line {number}: capacitance {field!r} is not a positive figure")
    return value


def _parameters(fields, number):
    found = {}
    for field in fields:
        key, equals, value = field.partition("=")
        if not equals:
            raise WiringError(f"line {number}: unreadable device field {field!r}")
        found[key.lower()] = value
    return found


def read_netlist(text):
    """Capacitors as (net, net, F) and starved fingers as (drain or source nets)."""
    capacitors, fingers = [], []
    for number, line in _logical_lines(text):
        fields = line.split()
        if not fields or fields[0].startswith("*") or fields[0].lower() in (".subckt", ".ends"):
            continue
        kind = fields[0][0].upper()
        if kind == "C":
            if len(fields) != 4:
                raise WiringError(f"line {number}: capacitor with {len(fields)} fields: {line.strip()!r}")
            capacitors.append((fields[1], fields[2], _value(fields[3], number)))
        elif kind == "X":
            if len(fields) < 6:
                raise WiringError(f"line {number}: device with {len(fields)} fields: {line.strip()!r}")
            if fields[5] == FINGER_MODEL and fields[2] == GROUND:
                size = _parameters(fields[6:], number)
                try:
                    w, l = float(size["w"]), float(size["l"])
                except (KeyError, ValueError):
                    raise WiringError(f"line {number}: device without a readable W and L") from None
                if abs(w - FINGER_W_UM) < 1e-6 and abs(l - FINGER_L_UM) < 1e-6:
                    fingers.append(frozenset((fields[1], fields[3])))
        else:
            raise WiringError(f"line {number}: unparsed line {line.strip()!r}")
    if not capacitors:
        raise WiringError("no capacitor in the netlist")
    return capacitors, fingers


def split(capacitors, fingers):
    """Wiring of every node of NODES, or WiringError for a node that is missing."""
    found = []
    for name, net, foot in NODES:
        parts = {"vss": 0.0, "vdd": 0.0, "foot": 0.0, "other": 0.0}
        seen = False
        for first, second, value in capacitors:
            if net not in (first, second) or first == second:
                continue
            seen = True
            other = second if first == net else first
            key = {GROUND: "vss", SUPPLY: "vdd", foot: "foot"}.get(other, "other")
            parts[key] += value
        if not seen:
            raise WiringError(f"node {name} ({net}) has no capacitor in the netlist")
        count = sum(1 for nets in fingers if nets == frozenset((net, foot)))
        if count == 0:
            raise WiringError(f"node {name} ({net}) has no starved finger to {foot}")
        found.append(NodeWiring(name, count, parts["vss"], parts["vdd"], parts["foot"], parts["other"]))
    return found


# ==============================================================================
# table
# ==============================================================================

def write_table(path, nodes, source):
    lines = ["# written by python3 -m vernal_tick.sizing.wiring (make sizing-wiring); do not edit",
             f"# from {source}",
             "# capacitance of each ring node in fF, to VSS, to VDD, to the foot of its own stage",
             "# (between the starved drain and source fingers), to other nets, and in all",
             "  ".join(f"{column:>9}" for column in COLUMNS)]
    for node in nodes:
        values = [node.node, str(node.fingers)] + [f"{value * 1e15:.3f}" for value in
                                                   (node.vss_f, node.vdd_f, node.foot_f, node.other_f, node.total_f)]
        lines.append("  ".join(f"{value:>9}" for value in values))
    pathlib.Path(path).write_text("\n".join(lines) + "\n")


def read_table(path=TABLE):
    """Nodes of the committed table, or WiringError naming the fault."""
    path = pathlib.Path(path)
    if not path.is_file():
        raise WiringError(f"no wiring table {path}")
    rows = [line.split() for line in path.read_text().splitlines() if line.strip() and not line.startswith("#")]
    if not rows or tuple(rows[0]) != COLUMNS:
        raise WiringError(f"{path.name}: header is not {' '.join(COLUMNS)}")
    nodes = {}
    for row in rows[1:]:
        if len(row) != len(COLUMNS):
            raise WiringError(f"{path.name}: row {' '.join(row)!r} has {len(row)} fields")
        try:
            fingers = int(row[1])
            values = [float(value) * 1e-15 for value in row[2:]]
        except ValueError:
            raise WiringError(f"{path.name}: unreadable row {' '.join(row)!r}") from None
        if fingers <= 0 or any(not value >= 0 for value in values) or values[2] <= 0:
            raise WiringError(f"{path.name}: row {' '.join(row)!r} holds no figure")
        node = NodeWiring(row[0], fingers, *values[:4])
        if abs(node.total_f - values[4]) > ROUNDING_F:
            raise WiringError(f"{path.name}: node {row[0]} parts do not add up to its total")
        if row[0] in nodes:
            raise WiringError(f"{path.name}: node {row[0]} listed twice")
        nodes[row[0]] = node
    missing = [name for name, _, _ in NODES if name not in nodes]
    if missing:
        raise WiringError(f"{path.name}: no row for {', '.join(missing)}")
    return [nodes[name] for name, _, _ in NODES]


def model_wiring(nodes):
    """The model's wiring: ring nodes 1 to 4 averaged, node 5 on its own."""
    ring = [node for node in nodes if node.node in RING_NODES]
    buffer, = [node for node in nodes if node.node == BUFFER_NODE]
    return Wiring(ring_fixed_f=sum(node.fixed_f for node in ring) / len(ring),
                  ring_finger_f=sum(node.per_finger_f for node in ring) / len(ring),
                  buffer_fixed_f=buffer.fixed_f, buffer_finger_f=buffer.per_finger_f)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m vernal_tick.sizing.wiring")
    parser.add_argument("--netlist", default=NETLIST, type=pathlib.Path)
    parser.add_argument("--table", default=TABLE, type=pathlib.Path)
    parser.add_argument("--source", required=True, help="the signoff run named in the table")
    args = parser.parse_args(argv)

    if not args.netlist.is_file():
        raise WiringError(f"no {args.netlist}: run signoff first")
    nodes = split(*read_netlist(args.netlist.read_text()))
    write_table(args.table, nodes, f"{args.netlist} of {args.source}")
    for node in nodes:
        print(f"{node.node}: {node.fingers} fingers, {node.total_f * 1e15:.2f} fF in all, "
              f"{node.foot_f * 1e15:.2f} fF between the starved fingers")
    wiring = model_wiring(read_table(args.table))
    print(f"model: ring node {wiring.ring_fixed_f * 1e15:.2f} fF + {wiring.ring_finger_f * 1e15:.4f} fF a finger, "
          f"buffer node {wiring.buffer_fixed_f * 1e15:.2f} fF + {wiring.buffer_finger_f * 1e15:.4f} fF a finger")
    print(f"wrote {args.table}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
