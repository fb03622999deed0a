import json
import math
from pathlib import Path

import pytest

from mebus import cli
from mebus.liberty.header import read_cell
from mebus.wire.report import format_report, net_report, parse_slew, run
from mebus.wire.tree import Resistor, WireError, build

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
LIBRARY = ROOT / "lib" / "sky130A" / "tt" / "mebus_sky130A_tt.lib"
DRIVER = "sky130_fd_sc_hd__ebufn_8"


def manifest_net(case, net):
    cases = json.loads((CASES / "cases.json").read_text())["cases"]
    entry = next(item for item in cases if item["name"] == case)
    return next(item for item in entry["nets"] if item["net"] == net)


@pytest.mark.parametrize("text", ["100ps", "0.1ns", "1e2ps", " 100 ps "])
def test_slew_forms(text):
    assert parse_slew(text) == pytest.approx(100e-12)


@pytest.mark.parametrize("text", ["fast", "100 fs", "0ps", "-5ps", "", "100", "1e-10", "100s"])
def test_garbled_slew_fails(text):
    with pytest.raises(WireError):
        parse_slew(text)


def test_wire_only_elmore_matches_the_generator_hand_sum():
    (report, _), = run(CASES / "long.spef", None, None, DRIVER, None)
    hand = manifest_net("long", "line")["hand"]
    assert report["wire_capacitance"] == pytest.approx(hand["total_capacitance"], rel=1e-9)
    for row in report["sinks"]:
        assert row["elmore_rise"] == pytest.approx(hand["elmore"][row["pin"]], rel=1e-9)
        assert row["scaled_elmore_fall"] == pytest.approx(math.log(2) * hand["elmore"][row["pin"]], rel=1e-9)


def test_pin_loads_from_the_library_match_a_hand_sum():
    # bus3's sinks are einvp_2 Z and ebufn_1 A, both in the committed tt sample
    reports = run(CASES / "bus3.spef", "bus0", None, DRIVER, LIBRARY)
    report = reports[0][0]
    net = manifest_net("bus3", "bus0")
    hand = net["hand"]
    caps = {}
    for sink in net["sinks"]:
        pin = read_cell(LIBRARY, sink["cell"]).pins[sink["pin"].split("/")[1]]
        caps[sink["pin"]] = (pin.rise_capacitance, pin.fall_capacitance)
    # einvp_2's Z capacitance differs by edge, so the two columns must differ
    assert caps["u_drv1/Z"][0] != caps["u_drv1/Z"][1]
    for row in report["sinks"]:
        shared = hand["shared_resistance"][row["pin"]]
        for index, edge in enumerate(("rise", "fall")):
            expected = hand["elmore"][row["pin"]] + sum(shared[other] * caps[other][index] for other in caps)
            assert row[f"elmore_{edge}"] == pytest.approx(expected, rel=1e-9)
    assert report["pin_capacitance_rise"] == pytest.approx(sum(rise for rise, _ in caps.values()))


def test_root_pi_model_of_a_lumped_node_and_of_the_net():
    (report, _), = run(CASES / "thesis_two_load.spef", None, None, DRIVER, None)
    root = report["nodes"][0]
    assert root["node"] == "u_drv0/Z"
    assert root["c_near"] + root["c_far"] == pytest.approx(root["y1"])
    assert root["c_far"] == pytest.approx(root["y2"] ** 2 / root["y3"])
    assert root["r_pi"] == pytest.approx(-root["y3"] ** 2 / root["y2"] ** 3)
    leaves = [row for row in report["nodes"] if row["y2"] == 0.0]
    assert leaves and all(row["r_pi"] == 0.0 and row["c_near"] == row["y1"] for row in leaves)


def test_pins_are_spelled_one_way_and_other_drivers_are_marked():
    (report, _), = run(CASES / "bus3.spef", "bus0", None, DRIVER, None)
    roles = {row["pin"]: row["role"] for row in report["sinks"]}
    assert roles == {"u_drv1/Z": "disabled driver", "u_rx1/A": "receiver", "u_drv2/Z": "disabled driver",
                     "u_rx2/A": "receiver", "u_drv3/Z": "disabled driver", "u_rx3/A": "receiver"}
    names = [row["node"] for row in report["nodes"]]
    assert set(roles) | {"u_drv0/Z"} <= set(names)
    assert not [name for name in names if name.startswith("u_")
                and "/" not in name], "an instance pin kept its SPEF spelling"
    assert "bus0:12" in names

    text = format_report(report, None, DRIVER)
    assert ":Z" not in text and ":A" not in text
    assert next(line for line in text.splitlines() if line.startswith("u_drv1/Z ")).endswith("disabled driver")
    assert next(line for line in text.splitlines() if line.startswith("u_rx1/A ")).endswith("receiver")


def test_two_nets_in_one_file_and_a_pin_that_names_one():
    assert [report["net"] for report, _ in run(CASES / "bus3.spef", None, None, DRIVER, None)] == ["bus0", "bus1"]
    assert [report["net"] for report, _ in run(CASES / "bus3.spef", None, "u_drv4/Z", None, None)] == ["bus1"]
    with pytest.raises(WireError, match="candidate driving pins"):
        run(CASES / "bus3.spef", None, None, None, None)


def test_missing_library_and_unknown_sink_cell_fail(tmp_path):
    with pytest.raises(WireError, match="is missing"):
        run(CASES / "bus3.spef", "bus0", None, DRIVER, tmp_path / "none.lib")
    with pytest.raises(WireError, match="no Liberty file holds cell sg13g2_einvn_2"):
        run(CASES / "ihp_bus3.spef", "bus0", None, "sg13g2_ebufn_2", LIBRARY)


def test_cli_prints_the_tables(capsys):
    assert cli.main(["net", str(CASES / "bus3.spef"), "--net", "bus0", "--driver", DRIVER, "--slew", "100ps"]) == 0
    out = capsys.readouterr().out
    assert "net bus0: driver u_drv0/Z (sky130_fd_sc_hd__ebufn_8), 6 sinks" in out
    assert "u_rx3/A" in out and "C_near (fF)" in out


def test_printed_node_table_keeps_a_small_stub():
    # a 0.0537537 fF stub printed to 0.0001 fF would read 0.09% high
    tree = build("n", "drv", [Resistor("drv", "a", 100.0), Resistor("a", "stub", 2e3), Resistor("a", "far", 500.0)],
                 {"a": 3.21987e-15, "stub": 0.0537537e-15, "far": 7.31234e-15},
                 pins={"drv": "u0/Z", "stub": "u2/A", "far": "u1/A"})
    report = net_report(tree, None)
    lines = format_report(report, None, None).splitlines()
    assert float(lines[0].split("wire ")[1].split()[0]) == pytest.approx(report["wire_capacitance"] * 1e15, rel=1e-5)

    table = lines[lines.index(next(line for line in lines if line.startswith("node "))) + 1:]
    assert len(table) == len(report["nodes"]) == 4
    scales = {"y1": 1e15, "y2": 1e27, "y3": 1e39, "c_near": 1e15, "c_far": 1e15}
    misses = []
    for line, row in zip(table, report["nodes"]):
        words = line.split()
        assert words[0] == row["node"]
        printed = dict(zip(("y1", "y2", "y3", "c_near", "r_pi", "c_far"), map(float, words[1:])))
        misses += [(row["node"], key, printed[key]) for key, scale in scales.items()
                   if printed[key] != pytest.approx(row[key] * scale, rel=1e-5, abs=0.0)]
    assert misses == []
    stub = next(row for row in report["nodes"] if row["node"] == "u2/A")
    assert stub["y1"] == stub["c_near"] == pytest.approx(0.0537537e-15)


def test_cli_stops_on_a_garbled_spef_and_prints_nothing(tmp_path, capsys):
    text = (CASES / "long.spef").read_text().replace("*C_UNIT 1 FF", "*C_UNIT 1 XF")
    bad = tmp_path / "bad.spef"
    bad.write_text(text)
    assert cli.main(["net", str(bad), "--driver", DRIVER]) == 2
    captured = capsys.readouterr()
    assert captured.out == ""
    assert "bad.spef:" in captured.err and "unknown unit XF" in captured.err


def test_cli_refuses_an_unknown_kit(capsys):
    assert cli.main(["net", str(CASES / "long.spef"), "--driver", DRIVER, "--kit", "nokit", "--corner", "tt"]) == 2
    assert "nokit" in capsys.readouterr().err
