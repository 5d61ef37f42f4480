# ==============================================================================
# test_wiring.py  ring node wiring from the extracted block
# ==============================================================================

import pathlib

import pytest

from vernal_tick.sizing import design as sizes, wiring

CASES = pathlib.Path(__file__).resolve().parent / "cases"
CASE  = CASES / "wiring_extracted.spice"


def _nodes(text=None):
    return {node.node: node for node in wiring.split(*wiring.read_netlist(text or CASE.read_text()))}


# ==============================================================================
# netlist
# ==============================================================================

def test_node_sum_by_hand():
    # n1: VSS 20 + 1 fF, VDD 2.5 fF, own foot 4 fF, n2 1.5 + ring 0.5 + foot of
    # stage 2 0.25 fF; the ring line is continued on a '+' line
    n1 = _nodes()["n1"]
    assert n1.fingers == 2
    assert n1.vss_f == pytest.approx(21.0e-15, abs=1e-21)
    assert n1.vdd_f == pytest.approx(2.5e-15, abs=1e-21)
    assert n1.foot_f == pytest.approx(4.0e-15, abs=1e-21)
    assert n1.other_f == pytest.approx(2.25e-15, abs=1e-21)
    assert n1.total_f == pytest.approx(29.75e-15, abs=1e-21)
    assert n1.fixed_f == pytest.approx(25.75e-15, abs=1e-21)


def test_buffer_node_sum_by_hand():
    n5 = _nodes()["n5"]
    assert (n5.vss_f, n5.vdd_f, n5.foot_f, n5.other_f) == pytest.approx((30e-15, 10e-15, 4e-15, 0.5e-15), abs=1e-21)


def test_finger_count_ignores_other_devices():
    # the switching NMOS and the MIM share nets with node 1 but are no fingers
    assert {node.node: node.fingers for node in _nodes().values()} == {f"n{k}": 2 for k in range(1, 6)}


def _without(net):
    """The case without every line on net, continuation lines included."""
    kept, dropped = [], False
    for line in CASE.read_text().splitlines():
        if line.startswith("+"):
            if not dropped:
                kept.append(line)
            continue
        dropped = net in line.split()
        if not dropped:
            kept.append(line)
    return "\n".join(kept) + "\n"


@pytest.mark.parametrize("net, message", [("xring_n3", "n3"), ("ring", "n5")])
def test_missing_node_fails(net, message):
    with pytest.raises(wiring.WiringError, match=message):
        _nodes(_without(net))


def test_node_without_fingers_fails():
    text = "\n".join(line for line in CASE.read_text().splitlines() if not line.startswith(("X3 ", "X4 ")))
    with pytest.raises(wiring.WiringError, match="no starved finger"):
        _nodes(text)


@pytest.mark.parametrize("line, message", [
    ("Cw20 xring_n1 VSS 1.0e-1x",          "unreadable capacitance"),
    ("Cw20 xring_n1 VSS",                   "3 fields"),
    ("Cw20 xring_n1 VSS -1e-15",            "not a positive"),
    ("Cw20 xring_n1 VSS nan",               "not a positive"),
    ("R0 xring_n1 xring_n1_a 12.5",         "unparsed line"),
    ("X20 xring_n1 VSS xring_x1_foot VSS sky130_fd_pr__nfet_01v8 w10 l=0.5", "unreadable device field"),
])
def test_garbled_line_fails(line, message):
    text = CASE.read_text().replace(".ends wake_osc", f"{line}\n.ends wake_osc")
    with pytest.raises(wiring.WiringError, match=message):
        _nodes(text)


def test_empty_netlist_fails():
    with pytest.raises(wiring.WiringError, match="no capacitor"):
        wiring.read_netlist("* nothing\n.subckt wake_osc VDD VSS OUT\n.ends\n")


# ==============================================================================
# table
# ==============================================================================

def _table(tmp_path):
    path = tmp_path / "wiring.txt"
    wiring.write_table(path, list(_nodes().values()), "the case netlist")
    return path


def test_table_round_trip(tmp_path):
    nodes = wiring.read_table(_table(tmp_path))
    assert [node.node for node in nodes] == ["n1", "n2", "n3", "n4", "n5"]
    assert nodes[0].total_f == pytest.approx(29.75e-15, abs=1e-20)


def test_model_wiring_scales_the_finger_part(tmp_path):
    # ring nodes: fixed parts 25.75, 21.5 (1.5 fF to n1), 20 and 20 fF, 2 fF a finger each
    model = wiring.model_wiring(wiring.read_table(_table(tmp_path)))
    assert model.ring_fixed_f == pytest.approx(21.8125e-15, abs=1e-20)
    assert model.ring_finger_f == pytest.approx(2.0e-15, abs=1e-20)
    assert model.ring_f(2) == pytest.approx(25.8125e-15, abs=1e-20)
    assert model.ring_f(28) == pytest.approx(77.8125e-15, abs=1e-20)
    assert model.buffer_node_f(2) == pytest.approx(44.5e-15, abs=1e-20)


@pytest.mark.parametrize("change, message", [
    (lambda lines: [line for line in lines if not line.strip().startswith("n4")],        "no row for n4"),
    (lambda lines: lines + [next(line for line in lines if line.strip().startswith("n2"))], "twice"),
    (lambda lines: [line.replace("29.750", "29.950") for line in lines],                "do not add up"),
    (lambda lines: [line.replace("21.000", "21.0x0") for line in lines],                "unreadable"),
    (lambda lines: [line.replace("vss_ff", "gnd_ff") for line in lines],                "header"),
    (lambda lines: [line.replace("4.000", "0.000", 1) for line in lines],               "no figure"),
    (lambda lines: [line.rsplit(None, 1)[0] if line.strip().startswith("n3") else line for line in lines], "fields"),
])
def test_garbled_table_fails(tmp_path, change, message):
    path = _table(tmp_path)
    path.write_text("\n".join(change(path.read_text().splitlines())) + "\n")
    with pytest.raises(wiring.WiringError, match=message):
        wiring.read_table(path)


def test_missing_table_fails(tmp_path):
    with pytest.raises(wiring.WiringError, match="no wiring table"):
        wiring.read_table(tmp_path / "wiring.txt")


def test_committed_table_sets_the_model_wiring():
    nodes = wiring.read_table()
    ring = [node for node in nodes if node.node in wiring.RING_NODES]
    centred = sizes.centred()
    assert centred.ring_wiring_f() == pytest.approx(sum(node.total_f for node in ring) / len(ring), rel=1e-9)
    assert centred.buffer_wiring_f() == pytest.approx(nodes[-1].total_f, rel=1e-9)
    assert all(node.fingers == centred.starve.nf for node in nodes)
