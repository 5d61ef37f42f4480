# ==============================================================================
# test_netlists.py  committed netlists of the xschem cells
# ==============================================================================

import dataclasses
import pathlib
import re

import pytest

from vernal_tick.sizing.design import LOAD, LOADED_NODES, MIM_MODEL, STAGES

ROOT = pathlib.Path(__file__).resolve().parent.parent
NETLISTS = ROOT / "netlist"
CASES = pathlib.Path(__file__).parent / "cases"

TOKEN = re.compile(r"\S+?='[^']*'|\S+")


# ==============================================================================
# netlist reader
# ==============================================================================

@dataclasses.dataclass
class Instance:
    name: str
    nets: list
    cell: str
    params: dict


@dataclasses.dataclass
class Subckt:
    name: str
    ports: list
    instances: list


def statements(text):
    joined = []
    for line in text.splitlines():
        line = line.strip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+"):
            if not joined:
                raise ValueError("continuation line with nothing to continue")
            joined[-1] += " " + line[1:].strip()
        else:
            joined.append(line)
    return joined


def instance(line):
    tokens = TOKEN.findall(line)
    positional = [token for token in tokens if "=" not in token]
    params = dict(token.split("=", 1) for token in tokens if "=" in token)
    params = {key.lower(): value.strip("'") for key, value in params.items()}
    if tokens[0][0] in "xX":
        return Instance(tokens[0], positional[1:-1], positional[-1], params)
    return Instance(tokens[0], positional[1:], None, params)


def read(path):
    """Every subcircuit of a SPICE file, by name."""
    cells = {}
    current = None
    for line in statements(pathlib.Path(path).read_text()):
        keyword = line.split()[0].lower()
        if keyword == ".subckt":
            if current is not None:
                raise ValueError(f"{path}: .subckt inside {current.name}")
            words = [word for word in line.split()[1:] if "=" not in word]
            current = Subckt(words[0], words[1:], [])
            if current.name in cells:
                raise ValueError(f"{path}: {current.name} is defined twice")
            cells[current.name] = current
        elif keyword == ".ends":
            if current is None:
                raise ValueError(f"{path}: .ends outside a subckt")
            current = None
        elif keyword.startswith("."):
            continue
        elif current is None:
            raise ValueError(f"{path}: element outside a subckt: {line}")
        else:
            current.instances.append(instance(line))
    if current is not None:
        raise ValueError(f"{path}: {current.name} has no .ends")
    return cells


def first_subckt(path):
    for line in statements(pathlib.Path(path).read_text()):
        if line.lower().startswith(".subckt"):
            return line.split()[1]
    raise ValueError(f"{path}: no subckt")


def pins(cells, item):
    """Instance nets by the port names of its cell."""
    if item.cell not in cells:
        raise ValueError(f"{item.name}: no definition of {item.cell}")
    ports = cells[item.cell].ports
    if len(ports) != len(item.nets):
        raise ValueError(f"{item.name}: {len(item.nets)} nets for the {len(ports)} ports of {item.cell}")
    return dict(zip(ports, item.nets))


def subcircuit_instances(cell):
    ideal = [item.name for item in cell.instances if item.cell is None]
    if ideal:
        raise ValueError(f"{cell.name} holds elements that are not subcircuits: {ideal}")
    return cell.instances


# ==============================================================================
# cell checks
# ==============================================================================

def check_mim_tile(cells):
    cell = cells["mim_tile"]
    assert cell.ports == ["TOP", "VSS"]
    assert len(cell.instances) == 1
    mim = cell.instances[0]
    assert mim.cell == MIM_MODEL

    # Magic and the LVS deck take the top plate as the first terminal.
    assert mim.nets == ["TOP", "VSS"], f"MIM terminals {mim.nets}, top plate first"

    assert float(mim.params["w"]) == pytest.approx(LOAD.w)
    assert float(mim.params["l"]) == pytest.approx(LOAD.l)
    assert float(mim.params.get("m", 1)) == 1
    assert float(mim.params.get("mf", 1)) == 1


def check_osc_a(cells):
    cell = cells["osc_a"]
    assert cell.ports == ["OUT", "VDD", "VSS"]
    instances = subcircuit_instances(cell)
    stages = [pins(cells, item) for item in instances if item.cell == "osc_a_stage"]
    loads = [pins(cells, item) for item in instances if item.cell == "mim_tile"]
    others = [item.name for item in instances if item.cell not in ("osc_a_stage", "mim_tile")]
    assert not others, f"unexpected instances {others}"
    assert len(stages) == STAGES
    assert len(loads) == LOADED_NODES

    # supplies
    for stage in stages:
        assert (stage["VDD"], stage["VSS"]) == ("VDD", "VSS")

    # one ring through OUT
    outputs = [stage["OUT"] for stage in stages]
    inputs = [stage["IN"] for stage in stages]
    assert len(set(outputs)) == STAGES, f"a ring node is driven twice: {outputs}"
    assert len(set(inputs)) == STAGES, f"a ring node feeds two stages: {inputs}"
    assert set(inputs) == set(outputs), "a ring node is not both driven and used"
    assert "OUT" in outputs
    following = {stage["IN"]: stage["OUT"] for stage in stages}
    node, visited = "OUT", []
    while True:
        node = following[node]
        visited.append(node)
        if node == "OUT":
            break
    assert len(visited) == STAGES, f"the stages form more than one loop: {visited}"

    # loads
    tops = [load["TOP"] for load in loads]
    assert "OUT" not in tops, "a MIM loads OUT, the buffer input"
    assert len(set(tops)) == LOADED_NODES, f"a node carries two MIMs: {tops}"
    assert set(tops) <= set(outputs), f"a MIM is off the ring: {tops}"
    assert all(load["VSS"] == "VSS" for load in loads)


def check_wake_osc(cells):
    cell = cells["wake_osc"]
    assert cell.ports == ["VDD", "VSS", "OUT"]
    instances = subcircuit_instances(cell)
    assert sorted(item.cell for item in instances) == ["long_buffer", "osc_a"]
    ring = pins(cells, next(item for item in instances if item.cell == "osc_a"))
    buffer = pins(cells, next(item for item in instances if item.cell == "long_buffer"))
    assert ring["OUT"] == buffer["IN"], "the buffer is not fed from the ring"
    assert ring["OUT"] not in cell.ports
    assert buffer["OUT"] == "OUT"
    for part in (ring, buffer):
        assert (part["VDD"], part["VSS"]) == ("VDD", "VSS")


CHECKS = {"mim_tile": check_mim_tile, "osc_a": check_osc_a, "wake_osc": check_wake_osc}


# ==============================================================================
# committed netlists
# ==============================================================================

@pytest.mark.parametrize("name", CHECKS)
def test_committed_netlist(name):
    path = NETLISTS / f"{name}.spice"
    assert first_subckt(path) == name
    CHECKS[name](read(path))


@pytest.mark.parametrize("parent", ["osc_a", "wake_osc"])
def test_child_copies_equal_their_own_netlists(parent):
    # ngspice keeps the first definition of a repeated subckt, so a stale copy
    # inside a parent would hide the child's own netlist.
    cells = read(NETLISTS / f"{parent}.spice")
    for name, cell in cells.items():
        if name != parent:
            assert cell == read(NETLISTS / f"{name}.spice")[name]


# ==============================================================================
# faulty netlists
# ==============================================================================

@pytest.mark.parametrize("case, cell, message", [
    ("netlist_osc_a_mim_on_out.spice",        "osc_a",    "loads OUT"),
    ("netlist_osc_a_two_loops.spice",         "osc_a",    "more than one loop"),
    ("netlist_osc_a_ideal_cap.spice",         "osc_a",    "not subcircuits"),
    ("netlist_mim_tile_plates_swapped.spice", "mim_tile", "top plate first"),
    ("netlist_wake_osc_buffer_open.spice",    "wake_osc", "not fed from the ring"),
])
def test_faulty_netlist_is_refused(case, cell, message):
    with pytest.raises((AssertionError, ValueError), match=message):
        CHECKS[cell](read(CASES / case))


def test_missing_netlist_fails(tmp_path):
    with pytest.raises(FileNotFoundError):
        read(tmp_path / "osc_a.spice")


def test_unclosed_subckt_fails(tmp_path):
    path = tmp_path / "open.spice"
    path.write_text(".subckt mim_tile TOP VSS\nXC1 TOP VSS sky130_fd_pr__cap_mim_m3_1 W=9.1 L=9.1\n")
    with pytest.raises(ValueError, match="no .ends"):
        read(path)
