import math

import pytest

from mebus.wire.moments import Moments, across_segment, elmore, moments, pi_model, scaled_elmore
from mebus.wire.spef import parse_spef
from mebus.wire.tree import Resistor, WireError, build

R = 1e3
C = 100e-15


def close(a, b, rel=1e-12):
    return a == pytest.approx(b, rel=rel, abs=0.0)


def single(resistance, edge_capacitance=0.0, load=0.0):
    return build("n", "drv", [Resistor("drv", "far", resistance, edge_capacitance)], {"far": load},
                 pins={"drv": "u0/Z", "far": "u1/A"})


# hand moments

def test_pure_capacitance():
    tree = build("n", "drv", [], {"drv": C}, pins={"drv": "u0/Z"}, sinks=[])
    m = moments(tree)["drv"]
    assert (m.y1, m.y2, m.y3) == (C, 0.0, 0.0)
    pi = pi_model(m)
    assert (pi.c_near, pi.r_pi, pi.c_far) == (C, 0.0, 0.0)
    assert pi.lumped


def test_lumped_rc():
    # Y = sC / (1 + sRC) = sC - s^2 R C^2 + s^3 R^2 C^3
    m = moments(single(R, load=C))["drv"]
    assert close(m.y1, C)
    assert close(m.y2, -R * C ** 2)
    assert close(m.y3, R ** 2 * C ** 3)
    pi = pi_model(m)
    # one pole: all of C is far, behind all of R
    assert close(pi.c_far, C) and close(pi.r_pi, R)
    assert abs(pi.c_near) < 1e-12 * C


def test_distributed_segment():
    # Y = sC tanh(x)/x with x^2 = sRC: C, -RC^2/3, 2R^2C^3/15
    m = moments(single(R, edge_capacitance=C))["drv"]
    assert close(m.y1, C)
    assert close(m.y2, -R * C ** 2 / 3)
    assert close(m.y3, 2 * R ** 2 * C ** 3 / 15)
    pi = pi_model(m)
    assert close(pi.c_far, 5 * C / 6)
    assert close(pi.r_pi, 12 * R / 25)
    assert close(pi.c_near, C / 6)


def test_distributed_segment_into_load():
    # series of the line's admittance ABCD form, worked out to third order
    load = 2 * C
    m = across_segment(Moments(load, 0.0, 0.0), R, C)
    assert close(m.y1, 3 * C)
    assert close(m.y2, -R * (load ** 2 + C * load + C ** 2 / 3))
    assert close(m.y3, R ** 2 * (load ** 3 + 4 / 3 * C * load ** 2 + 2 / 3 * C ** 2 * load + 2 / 15 * C ** 3))


def test_many_lumped_sections_tend_to_the_line():
    sections = 400
    resistors = [Resistor(f"n{k}", f"n{k + 1}", R / sections) for k in range(sections)]
    caps = {f"n{k}": C / sections for k in range(1, sections + 1)}
    m = moments(build("n", "n0", resistors, caps))["n0"]
    assert m.y2 == pytest.approx(-R * C ** 2 / 3, rel=5e-3)
    assert m.y3 == pytest.approx(2 * R ** 2 * C ** 3 / 15, rel=5e-3)


def test_parallel_branches_add():
    c1, c2, r1, r2 = 10e-15, 30e-15, 2e3, 500.0
    tree = build("n", "drv", [Resistor("drv", "a", r1), Resistor("drv", "b", r2)], {"a": c1, "b": c2})
    m = moments(tree)["drv"]
    assert close(m.y1, c1 + c2)
    assert close(m.y2, -(r1 * c1 ** 2 + r2 * c2 ** 2))
    assert close(m.y3, r1 ** 2 * c1 ** 3 + r2 ** 2 * c2 ** 3)
    pi = pi_model(m)
    assert close(pi.c_far, m.y2 ** 2 / m.y3) and close(pi.r_pi, -m.y3 ** 2 / m.y2 ** 3)
    assert close(pi.c_near + pi.c_far, c1 + c2)


def test_parallel_branches_in_both_orders():
    first = build("n", "drv", [Resistor("drv", "a", 2e3), Resistor("drv", "b", 500.0)], {"a": 1e-14, "b": 3e-14})
    second = build("n", "drv", [Resistor("drv", "b", 500.0), Resistor("drv", "a", 2e3)], {"b": 3e-14, "a": 1e-14})
    assert moments(first)["drv"] == pytest.approx(moments(second)["drv"])
    assert elmore(first) == pytest.approx(elmore(second))


def test_minus_y2_is_the_capacitance_weighted_elmore_sum():
    tree = build("n", "drv", [Resistor("drv", "a", 100.0), Resistor("a", "b", 1e3), Resistor("a", "c", 300.0)],
                 {"a": 10e-15, "b": 20e-15, "c": 5e-15})
    delays = elmore(tree)
    weighted = sum(node.capacitance * delays[name] for name, node in tree.nodes.items())
    assert close(-moments(tree)["drv"].y2, weighted)


def test_pi_model_refuses_non_passive_moments():
    with pytest.raises(WireError):
        pi_model(Moments(C, +R * C ** 2, R ** 2 * C ** 3))


@pytest.mark.parametrize("y3", [0.0, -1e-30 * R ** 2 * C ** 3, -R ** 2 * C ** 3])
def test_pi_model_refuses_y3_not_above_zero(y3):
    with pytest.raises(WireError, match="y2 < 0 < y3"):
        pi_model(Moments(C, -R * C ** 2, y3))


@pytest.mark.parametrize("y3", [R ** 2 * C ** 3, -R ** 2 * C ** 3, 1e-30 * R ** 2 * C ** 3])
def test_pi_model_refuses_y2_zero_with_y3(y3):
    with pytest.raises(WireError, match="y2 < 0 < y3"):
        pi_model(Moments(C, 0.0, y3))


def test_pi_model_takes_y3_just_above_zero():
    y2, y3 = -R * C ** 2, 1e-30 * R ** 2 * C ** 3
    pi = pi_model(Moments(C, y2, y3))
    assert close(pi.c_far, y2 * y2 / y3)


# Elmore

def test_elmore_hand_sum():
    # driver pin, 100 ohm, 10 fF, 1 kohm, 20 fF, 10 ohm, load pin of 2 fF
    tree = build("n", "drv", [Resistor("drv", "a", 100.0), Resistor("a", "b", 1e3), Resistor("b", "pin", 10.0)],
                 {"a": 10e-15, "b": 20e-15, "pin": 2e-15})
    delays = elmore(tree)
    assert close(delays["pin"], 100 * 32e-15 + 1e3 * 22e-15 + 10 * 2e-15)
    assert close(scaled_elmore(delays)["pin"], math.log(2) * delays["pin"])
    assert close(elmore(tree, source_resistance=50.0)["pin"], delays["pin"] + 50 * 32e-15)


def test_elmore_of_a_distributed_segment_counts_half_its_capacitance():
    assert close(elmore(single(R, edge_capacitance=C, load=C))["far"], R * (C / 2 + C))


def test_pin_capacitance_is_added_at_its_node():
    tree = single(R, load=C).add_pin_capacitance({"u1/A": 2e-15})
    assert close(elmore(tree)["far"], R * (C + 2e-15))
    with pytest.raises(WireError):
        single(R, load=C).add_pin_capacitance({"u9/A": 1e-15})


# tree errors

def test_loop_is_refused():
    with pytest.raises(WireError, match="loop"):
        build("n", "a", [Resistor("a", "b", 1.0), Resistor("b", "c", 1.0), Resistor("c", "a", 1.0, where="f:7")], {})


def test_parallel_resistors_are_a_loop():
    with pytest.raises(WireError, match="loop"):
        build("n", "a", [Resistor("a", "b", 1.0), Resistor("a", "b", 2.0)], {})


def test_floating_node_is_refused():
    with pytest.raises(WireError, match="no resistive path"):
        build("n", "a", [Resistor("a", "b", 1.0)], {"b": 1e-15, "c": 1e-15})


def test_negative_value_is_refused():
    with pytest.raises(WireError, match="negative"):
        build("n", "a", [Resistor("a", "b", -1.0)], {})
    with pytest.raises(WireError, match="negative"):
        build("n", "a", [Resistor("a", "b", 1.0)], {"b": -1e-15})


# SPEF

HEADER = """*SPEF "IEEE 1481-1998"
*DESIGN "t"
*DATE ""
*VENDOR "x"
*PROGRAM "x"
*VERSION "1"
*DESIGN_FLOW "NAME_SCOPE LOCAL"
*DIVIDER /
*DELIMITER :
*BUS_DELIMITER [ ]
*T_UNIT 1 NS
*C_UNIT 1 {cap}
*R_UNIT 1 {res}
*L_UNIT 1 HENRY

*NAME_MAP
*1 bus
*2 u_drv
*3 u_rx
*4 other
"""

NET = """
*D_NET *1 30.5
*CONN
*I *2:Z O *D sky130_fd_sc_hd__ebufn_8
*I *3:A I *C 1.0 2.0 *L 0.001 *D sky130_fd_sc_hd__ebufn_1
*CAP
1 *1:1 10
2 *1:2 20
3 *1:2 *4:7 0.5
*RES
1 *2:Z *1:1 100
2 *1:1 *1:2 1000
3 *1:2 *3:A 10
*END
"""


def spef(net=NET, cap="FF", res="OHM"):
    return HEADER.format(cap=cap, res=res) + net


def test_spef_reads_units_name_map_conn_and_coupling():
    parsed = parse_spef(spef(), "t.spef")
    tree = parsed.tree()
    assert tree.root.name == "u_drv:Z" and tree.root.pin == "u_drv/Z"
    assert [node.pin for node in tree.sinks] == ["u_rx/A"]
    # the coupling capacitor is grounded once, at this net's node
    assert close(tree.total_capacitance(), 30.5e-15)
    assert close(tree.nodes["bus:2"].capacitance, 20.5e-15)
    assert close(elmore(tree)["u_rx:A"], 100 * 30.5e-15 + 1000 * 20.5e-15)


def test_spef_units_scale():
    small = parse_spef(spef(), "t.spef").tree()
    large = parse_spef(spef(cap="PF", res="KOHM"), "t.spef").tree()
    assert close(large.total_capacitance(), 1000 * small.total_capacitance())
    assert close(large.nodes["bus:2"].resistance, 1000 * small.nodes["bus:2"].resistance)


def test_spef_driver_by_name_and_by_cell():
    parsed = parse_spef(spef(), "t.spef")
    assert parsed.tree(driver="u_drv/Z").root.name == "u_drv:Z"
    assert parsed.tree(cell="sky130_fd_sc_hd__ebufn_8").root.name == "u_drv:Z"
    with pytest.raises(WireError, match="not a"):
        parsed.tree(cell="sky130_fd_sc_hd__einvp_2")
    # a receiver can be named as the root too, which turns the tree round
    assert parsed.tree(driver="u_rx/A").sinks[0].pin == "u_drv/Z"


def test_spef_two_outputs_need_a_choice():
    text = spef(NET.replace("*I *3:A I", "*I *3:A O"))
    with pytest.raises(WireError, match="2 candidate driving pins"):
        parse_spef(text, "t.spef").tree()
    assert parse_spef(text, "t.spef").tree(cell="sky130_fd_sc_hd__ebufn_1").root.pin == "u_rx/A"


@pytest.mark.parametrize("old, new, reason", [
    ("*C_UNIT 1 FF", "*C_UNIT 1 NF", "unknown unit NF"),
    ("*R_UNIT 1 OHM", "*R_UNIT 1 MOHMS", "unknown unit MOHMS"),
    ("*C_UNIT 1 FF\n", "", "before the header.s \\*C_UNIT"),
    ("2 *1:2 20", "2 *1:2 -20", "negative capacitance"),
    ("2 *1:1 *1:2 1000", "2 *1:1 *1:2 -1000", "negative resistance"),
    ("2 *1:1 *1:2 1000", "2 *1:1 *1:2 1k", "cannot read resistance"),
    ("2 *1:2 20", "2 *1:2 20 21 22", "cannot parse"),
    ("2 *1:2 20", "2 *1:2 1:2:3", "min:typ:max"),
    ("*CAP", "*CAPS", "cannot parse"),
    ("*I *3:A I", "*I *3:A X", "cannot parse connection"),
    ("*I *3:A I *C 1.0 2.0", "*I *3:A I *Q 1.0 2.0", "cannot parse '\\*Q'"),
    ("3 *1:2 *3:A 10", "3 *1:2 *9:A 10", "\\*9 is not in the name map"),
    ("*END\n", "", "no \\*END"),
    ("*D_NET *1 30.5", "*R_NET *1 30.5", "not supported"),
])
def test_spef_garbled_lines_stop_with_file_and_line(old, new, reason):
    text = spef()
    assert old in text
    with pytest.raises(WireError, match=reason) as error:
        parse_spef(text.replace(old, new, 1), "bad.spef").tree()
    assert "bad.spef" in str(error.value)


def test_spef_error_names_the_line():
    text = spef().replace("2 *1:2 20", "2 *1:2 -20")
    line = text.splitlines().index("2 *1:2 -20") + 1
    with pytest.raises(WireError, match=f"bad.spef:{line}: negative capacitance"):
        parse_spef(text, "bad.spef")


def test_spef_resistor_loop_names_the_line():
    text = spef(NET.replace("3 *1:2 *3:A 10", "3 *1:2 *3:A 10\n4 *3:A *2:Z 5"))
    # the walk meets the loop at one of its two last resistors
    line = text.splitlines().index("4 *3:A *2:Z 5") + 1
    with pytest.raises(WireError, match=f"bad.spef:({line - 1}|{line}): .*loop"):
        parse_spef(text, "bad.spef").tree()


def test_spef_floating_node():
    text = spef(NET.replace("3 *1:2 *3:A 10\n", ""))
    with pytest.raises(WireError, match="no resistive path from u_drv:Z to u_rx:A"):
        parse_spef(text, "bad.spef").tree()


def test_spef_coupling_inside_one_net_is_refused():
    text = spef(NET.replace("3 *1:2 *4:7 0.5", "3 *1:2 *1:1 0.5"))
    with pytest.raises(WireError, match="both of net bus"):
        parse_spef(text, "bad.spef").tree()


def test_spef_missing_and_not_spef(tmp_path):
    from mebus.wire.spef import read_spef
    with pytest.raises(WireError, match="cannot read"):
        read_spef(tmp_path / "none.spef")
    with pytest.raises(WireError, match="does not start with"):
        parse_spef("garbage\n", "bad.spef")
    with pytest.raises(WireError, match="no \\*D_NET"):
        parse_spef(HEADER.format(cap="FF", res="OHM"), "bad.spef")


def test_spef_ports_section_and_a_port_as_sink():
    text = spef(NET.replace("*I *3:A I *C 1.0 2.0 *L 0.001 *D sky130_fd_sc_hd__ebufn_1", "*P bus_out O")
                .replace("3 *1:2 *3:A 10", "3 *1:2 bus_out 10"))
    text = text.replace("*NAME_MAP", "*POWER_NETS VPWR\n*GROUND_NETS VGND\n\n*PORTS\nbus_out O\n\n*NAME_MAP")
    tree = parse_spef(text, "t.spef").tree(driver="u_drv/Z")
    assert [node.pin for node in tree.sinks] == ["bus_out"]
    assert close(elmore(tree)["bus_out"], 100 * 30.5e-15 + 1000 * 20.5e-15)
