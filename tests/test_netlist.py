from pathlib import Path

import pytest

from erips import netlist
from erips.netlist import NetlistError

CASES = Path(__file__).resolve().parent / "cases" / "netlist"


def integrator(case):
    return netlist.flatten(netlist.read(CASES / case), "integrator")


def loops_of(case):
    cell = integrator(case)
    return cell, netlist.find_loops(cell, "STP", "STN")


def device_names(devices):
    return sorted(device.name for device in devices)


def gates(text):
    cell = netlist.parse(text)["integrator_loops"]
    return {words[0]: words[2] for _, words in cell.cards if words[0][0] in "Xx" and len(words) > 6}


# FINDING

def test_flat_extraction():
    cell, loops = loops_of("flat.spice")
    assert device_names(loops.pair_p) == ["X1", "X2"]
    assert device_names(loops.pair_n) == ["X3", "X4"]
    assert loops.tail == "n_tail"
    assert (loops.first_p, loops.first_n) == ("n_firstp", "n_firstn")
    assert (loops.out_p, loops.out_n) == ("out_a", "out_b")
    assert loops.bias_n == "n_bn"
    assert loops.control == "n_ctl"
    assert device_names(loops.control_devices) == ["X13", "X14", "X15"]
    assert len(cell.devices) == 35


def test_hierarchical_schematic():
    cell, loops = loops_of("hierarchical.spice")
    assert device_names(loops.pair_p) == ["Xxota_xcore_xmi1"]
    assert device_names(loops.pair_n) == ["Xxota_xcore_xmi2"]
    assert loops.tail == "xota_xcore_tail"
    assert (loops.out_p, loops.out_n) == ("outp", "outn")
    assert loops.bias_n == "xota_bn"
    assert loops.control == "xota_cmc"
    assert device_names(loops.control_devices) == ["Xxota_xcore_xmc1", "Xxota_xcore_xmx1", "Xxota_xcore_xmx2"]
    assert len(cell.devices) == 25


def test_flatten_names_nets_by_path():
    cell = integrator("hierarchical.spice")
    pair = next(device for device in cell.devices if device.name == "Xxota_xcore_xmi1")
    assert pair.nodes == ["xota_xcore_firstp", "stp", "xota_xcore_tail", "xota_xcore_tail"]
    assert pair.params == ["w=40u", "l=0.5u", "ng=2"]
    reset = next(device for device in cell.devices if device.name == "Xxnet_xm1")
    assert reset.nodes == ["stp", "rso", "vcm", "vss"]


def test_swapped_summing_nodes_swap_the_sides():
    cell = integrator("flat.spice")
    loops = netlist.find_loops(cell, "STN", "STP")
    assert device_names(loops.pair_p) == ["X3", "X4"]
    assert (loops.out_p, loops.out_n) == ("out_b", "out_a")


# CUTTING

def test_cut_moves_only_the_found_gates():
    cell, loops = loops_of("flat.spice")
    text = netlist.cut(cell, loops, "integrator_loops")
    cut = netlist.parse(text)["integrator_loops"]
    assert cut.ports == [*cell.ports, "out_a", "out_b", "n_bn", "n_ctl", "loop_gate_p", "loop_gate_n", "loop_gate_cm"]
    moved = gates(text)
    assert {name for name, gate in moved.items() if gate == "loop_gate_p"} == {"X1", "X2"}
    assert {name for name, gate in moved.items() if gate == "loop_gate_n"} == {"X3", "X4"}
    assert {name for name, gate in moved.items() if gate == "loop_gate_cm"} == {"X13", "X14", "X15"}
    assert moved["X5"] == "n_bn"
    assert moved["X18"] == "cm2"
    assert len(cut.cards) == len(cell.devices)
    assert "Cw0 stp n_tail 1.5e-14" in text.splitlines()
    assert "Cw2 n_ctl vss 2.0e-15" in text.splitlines()


def test_cut_of_the_schematic_leaves_other_cells():
    subcircuits = netlist.read(CASES / "hierarchical.spice")
    cell = netlist.flatten(subcircuits, "integrator")
    text = netlist.cut(cell, netlist.find_loops(cell, "STP", "STN"), "integrator_loops")
    assert set(netlist.parse(text)) == {"integrator_loops"}
    assert any(words[0] == "XMI1" and words[2] == "INP" for _, words in subcircuits["ota_core"].cards)


def test_cut_refuses_a_taken_net_name():
    cell, loops = loops_of("flat.spice")
    cell.devices[0].nodes[0] = "loop_gate_n"
    with pytest.raises(NetlistError, match="already has a net loop_gate_n"):
        netlist.cut(cell, loops, "integrator_loops")


# REFUSALS

@pytest.mark.parametrize("case, message", [
    ("pair_missing.spice", "no PMOS gate on stn: the input pair is missing"),
    ("pair_doubled.spice", "the input pair is doubled or split"),
    ("pair_unequal.spice", "the input pair is unequal: 60 um on stp against 40 um on stn"),
    ("control_undriven.spice", "no device has its gate on the control node n_ctl"),
])
def test_wrong_devices_fail(case, message):
    with pytest.raises(NetlistError, match=message):
        loops_of(case)


@pytest.mark.parametrize("case, message", [
    ("garbled.spice", "line 10: X8 is a n_firstp, which is neither a subcircuit"),
    ("garbled_value.spice", "line 32: '1.7x-14' is not a number"),
])
def test_garbled_line_fails(case, message):
    with pytest.raises(NetlistError, match=message):
        integrator(case)


@pytest.mark.parametrize("text, message", [
    ("+ w=1u\n", "continuation with no line before it"),
    (".subckt integrator A B\nX1 A B cap_cmim w=1u\n", "has no .ends"),
    (".subckt integrator A B\n.subckt inner A\n", r"\.subckt inside integrator"),
    (".ends integrator\n", r"\.ends with no \.subckt"),
    ("X1 A B cap_cmim\n", "stands outside any subcircuit"),
    (".subckt integrator A B\nV1 A B 1\n.ends\n", "no subcircuit, capacitor or resistor"),
    (".subckt integrator A B\nX1 A B sg13_hv_nmos w=1u\n.ends\n", "gives 2 nodes to sg13_hv_nmos, which has 4"),
    (".subckt integrator A B\nXA A B inner\n.ends\n.subckt inner A\n.ends\n", "gives 2 nodes to inner, which has 1"),
    (".subckt integrator A B\nXA A B inner\n.ends\n.subckt inner A B\nXB A B inner\n.ends\n", "contains itself"),
    (".subckt other A B\n.ends\n", "no subcircuit integrator"),
])
def test_malformed_netlist_fails(text, message):
    with pytest.raises(NetlistError, match=message):
        netlist.flatten(netlist.parse(text), "integrator")


def test_unreadable_file_fails(tmp_path):
    with pytest.raises(NetlistError, match="unreadable"):
        netlist.read(tmp_path / "none.spice")


def test_net_names_that_collide_fail():
    text = ".subckt integrator A B\nXA A B inner\nC1 xa_n A 1f\n.ends\n.subckt inner A B\nC1 A n 1f\n.ends\n"
    with pytest.raises(NetlistError, match="net xa_n arises twice"):
        netlist.flatten(netlist.parse(text), "integrator")


def test_spice_numbers():
    assert netlist.spice_number("11.205u", "") == pytest.approx(11.205e-6)
    assert netlist.spice_number("2.34e-15", "") == pytest.approx(2.34e-15)
    assert netlist.spice_number("1meg", "") == pytest.approx(1e6)
    assert netlist.spice_number("1m", "") == pytest.approx(1e-3)
    assert netlist.spice_number("5p", "") == pytest.approx(5e-12)
