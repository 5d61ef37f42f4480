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
    return read_text(pathlib.Path(path).read_text(), path)


def read_text(text, path="text"):
    cells = {}
    current = None
    for line in statements(text):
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


def check_osc_a(cells, name="osc_a", stage_cell="osc_a_stage"):
    cell = cells[name]
    assert cell.ports == ["OUT", "VDD", "VSS"]
    stages, loads = check_ring(cells, cell, stage_cell)
    tops = [load["TOP"] for load in loads]
    assert len(set(tops)) == LOADED_NODES, f"a node carries two MIMs: {tops}"


def check_ring(cells, cell, stage_cell):
    """Stages in one ring through OUT, and MIM tiles on its nodes other than OUT, as pin maps."""
    instances = subcircuit_instances(cell)
    stages = [pins(cells, item) for item in instances if item.cell == stage_cell]
    loads = [pins(cells, item) for item in instances if item.cell == "mim_tile"]
    others = [item.name for item in instances if item.cell not in (stage_cell, "mim_tile")]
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
    assert set(tops) <= set(outputs), f"a MIM is off the ring: {tops}"
    assert all(load["VSS"] == "VSS" for load in loads)
    return stages, loads


def check_osc_latch(cells, name="osc_latch"):
    """The Osc A ring with nodes 1 to 4 as ports, the tile of node 3 moved to node 2."""
    cell = cells[name]
    assert cell.ports == ["n1", "n2", "n3", "n4", "OUT", "VDD", "VSS"]
    stages, loads = check_ring(cells, cell, "osc_a_stage")
    following = {stage["IN"]: stage["OUT"] for stage in stages}
    assert [following[node] for node in ("OUT", "n1", "n2", "n3", "n4")] == ["n1", "n2", "n3", "n4", "OUT"], \
        "the node ports are not nodes 1 to 4 in ring order"
    tops = sorted(load["TOP"] for load in loads)
    assert tops == ["n1", "n2", "n2", "n4"], f"tiles on {tops}, not on nodes 1, 2, 2 and 4"


def check_wake_osc(cells, name="wake_osc", ring_cell="osc_a", buffer_cell="long_buffer"):
    cell = cells[name]
    assert cell.ports == ["VDD", "VSS", "OUT"]
    instances = subcircuit_instances(cell)
    placed = sorted(item.cell for item in instances)
    assert placed == sorted([buffer_cell, ring_cell]), f"{name} places {placed}, not {ring_cell} and {buffer_cell}"
    ring = pins(cells, next(item for item in instances if item.cell == ring_cell))
    buffer = pins(cells, next(item for item in instances if item.cell == buffer_cell))
    assert ring["OUT"] == buffer["IN"], "the buffer is not fed from the ring"
    assert ring["OUT"] not in cell.ports
    assert buffer["OUT"] == "OUT"
    for part in (ring, buffer):
        assert (part["VDD"], part["VSS"]) == ("VDD", "VSS")


def devices(cell):
    return {item.name: item for item in cell.instances}


def check_stage(cells, name, starved_at, header):
    """A stage's devices, wired for Osc A or Osc B, with or without the header, at the Osc A sizes."""
    own = devices(cells[name])
    reference = devices(read(NETLISTS / "osc_a_stage.spice")["osc_a_stage"])
    assert cells[name].ports == ["IN", "OUT", "VDD", "VSS"]
    assert sorted(own) == sorted(reference) if header else sorted(own) == sorted(set(reference) - {"XMHEAD"})
    for device in own:
        assert own[device].cell == reference[device].cell, device
        assert own[device].params == reference[device].params, f"{device} is not sized as in osc_a_stage"

    # terminals in the order drain, gate, source, body
    pull_up_source = "headp" if header else "VDD"
    assert own["XMPSW"].nets == ["OUT", "IN", pull_up_source, "VDD"]
    if header:
        assert own["XMHEAD"].nets == ["headp", "VSS", "VDD", "VDD"]
    if starved_at == "output":
        assert own["XMSTARVE"].nets == ["OUT", "VSS", "foot", "VSS"]
        assert own["XMNSW"].nets == ["foot", "IN", "VSS", "VSS"]
    else:
        assert own["XMNSW"].nets == ["OUT", "IN", "foot", "VSS"], "the switching NMOS is not at the output"
        assert own["XMSTARVE"].nets == ["foot", "VSS", "VSS", "VSS"], "the starved NMOS is not at VSS"


# ------------------------------------------------------------------------------
# Schmitt trigger buffer
# ------------------------------------------------------------------------------

NFET = "sky130_fd_pr__nfet_01v8"
PFET = "sky130_fd_pr__pfet_01v8"

# each device of the Schmitt trigger: model, the nets at its two ends, gate
SCHMITT = {
    "XMP1": (PFET, "pmid", "VDD",  "IN"),
    "XMP2": (PFET, "OUT",  "pmid", "IN"),
    "XMN2": (NFET, "OUT",  "nmid", "IN"),
    "XMN1": (NFET, "nmid", "VSS",  "IN"),
    "XMPF": (PFET, "VSS",  "pmid", "OUT"),
    "XMNF": (NFET, "VDD",  "nmid", "OUT"),
}


def gate_area(cell, net):
    """Sum of W * L, in um2, of the devices gated by net."""
    return sum(float(item.params["w"]) * float(item.params["l"]) for item in cell.instances if item.nets[1] == net)


def column(own, name):
    """A device drawn alone, or as a column name_1 on with its dummies name_D1 and name_D2."""
    if name in own:
        return [own[name]], []
    numbered = sorted((int(match.group(1)), key) for key in own if (match := re.fullmatch(rf"{name}_(\d+)", key)))
    assert numbered, f"{name} is missing"
    assert [index for index, _ in numbered] == list(range(1, len(numbered) + 1)), f"{name} has a gap in its column"
    dummies = sorted(key for key in own if re.fullmatch(rf"{name}_D\d+", key))
    assert dummies == [f"{name}_D1", f"{name}_D2"], f"the column of {name} has dummies {dummies}, not one at each end"
    return [own[key] for _, key in numbered], [own[key] for key in dummies]


def check_schmitt_buffer(cells, name="schmitt_buffer"):
    cell = cells[name]
    assert cell.ports == ["IN", "OUT", "VDD", "VSS"]
    own = {item.name: item for item in subcircuit_instances(cell)}

    found, chained = set(), {}
    for device, (model, top, bottom, gate) in SCHMITT.items():
        active, dummies = column(own, device)
        rail = "VDD" if model == PFET else "VSS"
        found |= {item.name for item in active + dummies}
        for item in active:
            assert item.cell == model, f"{item.name} is a {item.cell}"
            assert item.nets[1] == gate, f"{item.name} has its gate at {item.nets[1]}, not {gate}"
            assert item.nets[3] == rail, f"{item.name} has its body at {item.nets[3]}"

        # source and drain from one end to the other, in either orientation
        node = top
        for item in active:
            ends = [item.nets[0], item.nets[2]]
            assert node in ends, f"{item.name} does not continue {device} from {node}"
            ends.remove(node)
            node = ends[0]
            if item is not active[-1]:
                chained[node] = device
        assert node == bottom, f"{device} ends at {node}, not {bottom}"

        for item in dummies:
            assert item.cell == model and item.nets == [rail] * 4, f"{item.name} is not a dummy on {rail}"
            assert (item.params["w"], item.params["l"]) == (active[0].params["w"], active[0].params["l"]), \
                f"{item.name} is not sized as {device}"

    assert found == set(own), f"unexpected devices {sorted(set(own) - found)}"
    for node, device in chained.items():
        touching = [item.name for item in cell.instances if node in item.nets]
        assert len(touching) == 2, f"{node} inside {device} also reaches {touching}"

    # the ring sees no more input gate than with the long buffer
    area = gate_area(cell, "IN")
    reference = gate_area(read(NETLISTS / "long_buffer.spice")["long_buffer"], "IN")
    assert area <= reference + 1e-9, f"input gate area {area:.2f} um2 is over the long buffer's {reference:.2f} um2"


# ------------------------------------------------------------------------------
# Rise latch
# ------------------------------------------------------------------------------

def canonical(cell):
    """Active devices as (model, {drain, source}, gate, W, L), each inner net named by the gates beside it.

    Dummies (every terminal on one net) are left out, so that the cell can be
    compared with the schematic study's latch, which has none.
    """
    named = set(cell.ports) | {"set_b", "reset_b", "out_b", "hold"}
    active = [item for item in cell.instances if len(set(item.nets)) > 1]
    beside = {}
    for item in active:
        for net in (item.nets[0], item.nets[2]):
            if net not in named:
                beside.setdefault(net, []).append(item.nets[1])
    rename = lambda net: net if net in named else "mid(" + ",".join(sorted(beside[net])) + ")"
    return sorted((item.cell, tuple(sorted((rename(item.nets[0]), rename(item.nets[2])))), item.nets[1],
                   item.nets[3], float(item.params["w"]), float(item.params["l"])) for item in active)


def check_rise_latch(cells, name="rise_latch"):
    from vernal_tick.studies import duty

    cell = cells[name]
    assert cell.ports == ["N1", "N2", "N3", "N4", "N5", "OUT", "VDD", "VSS"]
    own = subcircuit_instances(cell)
    study = read_text(duty.rise_latch(17.5, 17.5, 1))["rise_latch"]
    assert canonical(cell) == canonical(study), "the cell is not the schematic study's latch"

    # every device of 2 um or longer has a dummy of its size on its rail at each end of its column
    long = [item for item in own if float(item.params["l"]) >= 2 and len(set(item.nets)) > 1]
    dummies = [item for item in own if len(set(item.nets)) == 1]
    for item in dummies:
        rail = "VDD" if item.cell == PFET else "VSS"
        assert item.nets == [rail] * 4, f"{item.name} is a dummy off its rail"
    columns = [item for item in long if item.cell == PFET or item.nets[0] in ("set_b", "reset_b")]
    assert len(dummies) == 2 * len(columns), f"{len(dummies)} dummies for the ends of {len(columns)} columns"


def check_wake_osc_latch(cells, name="wake_osc_latch"):
    cell = cells[name]
    assert cell.ports == ["VDD", "VSS", "OUT"]
    instances = subcircuit_instances(cell)
    placed = sorted(item.cell for item in instances)
    assert placed == ["osc_latch", "rise_latch"], f"{name} places {placed}, not osc_latch and rise_latch"
    ring = pins(cells, next(item for item in instances if item.cell == "osc_latch"))
    latch = pins(cells, next(item for item in instances if item.cell == "rise_latch"))
    for node, port in (("n1", "N1"), ("n2", "N2"), ("n3", "N3"), ("n4", "N4"), ("OUT", "N5")):
        assert ring[node] == latch[port], f"latch input {port} is not ring node {node}"
    assert ring["OUT"] == "ring", "node 5 is not the net ring that the benches probe"
    assert latch["OUT"] == "OUT"
    for part in (ring, latch):
        assert (part["VDD"], part["VSS"]) == ("VDD", "VSS")


CHECKS = {
    "mim_tile":          check_mim_tile,
    "osc_a_stage":       lambda cells: check_stage(cells, "osc_a_stage", "output", True),
    "osc_b_stage":       lambda cells: check_stage(cells, "osc_b_stage", "vss", True),
    "noheader_stage":    lambda cells: check_stage(cells, "noheader_stage", "output", False),
    "osc_a":             check_osc_a,
    "osc_b":             lambda cells: check_osc_a(cells, "osc_b", "osc_b_stage"),
    "osc_noheader":      lambda cells: check_osc_a(cells, "osc_noheader", "noheader_stage"),
    "wake_osc":          check_wake_osc,
    "wake_osc_b":        lambda cells: check_wake_osc(cells, "wake_osc_b", "osc_b"),
    "wake_osc_noheader": lambda cells: check_wake_osc(cells, "wake_osc_noheader", "osc_noheader"),
    "schmitt_buffer":    check_schmitt_buffer,
    "wake_osc_schmitt":  lambda cells: check_wake_osc(cells, "wake_osc_schmitt", "osc_a", "schmitt_buffer"),
    "rise_latch":        check_rise_latch,
    "osc_latch":         check_osc_latch,
    "wake_osc_latch":    check_wake_osc_latch,
}


# ==============================================================================
# committed netlists
# ==============================================================================

@pytest.mark.parametrize("name", CHECKS)
def test_committed_netlist(name):
    path = NETLISTS / f"{name}.spice"
    assert first_subckt(path) == name
    CHECKS[name](read(path))


@pytest.mark.parametrize("parent", ["osc_a", "wake_osc", "osc_b", "wake_osc_b", "osc_noheader", "wake_osc_noheader",
                                    "wake_osc_schmitt", "osc_latch", "wake_osc_latch"])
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
    ("netlist_osc_b_stage_starved_at_output.spice", "osc_b_stage", "not at the output"),
    ("netlist_noheader_stage_resized.spice",  "noheader_stage", "not sized as in osc_a_stage"),
    ("netlist_schmitt_buffer_feedback_at_in.spice", "schmitt_buffer", "gate at IN, not OUT"),
    ("netlist_schmitt_buffer_input_area.spice", "schmitt_buffer", "over the long buffer"),
    ("netlist_wake_osc_schmitt_long_buffer.spice", "wake_osc_schmitt", "not osc_a and schmitt_buffer"),
    ("netlist_rise_latch_reset_reads_n1.spice", "rise_latch", "not the schematic study's latch"),
    ("netlist_rise_latch_dummy_missing.spice", "rise_latch", "dummies for the ends"),
    ("netlist_osc_latch_tile_on_n3.spice", "osc_latch", "not on nodes 1, 2, 2 and 4"),
    ("netlist_wake_osc_latch_swapped.spice", "wake_osc_latch", "latch input N1 is not ring node n1"),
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
