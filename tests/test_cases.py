import importlib.util
import json
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

CASES = Path(__file__).resolve().parent / "cases"
GENERATOR = CASES / "generate.py"
SKY130_LEF = "sky130A/libs.ref/sky130_fd_sc_hd/techlef/sky130_fd_sc_hd__nom.tlef"
IHP_LEF = "ihp-sg13g2/libs.ref/sg13g2_stdcell/lef/sg13g2_tech.lef"
FF = 1e-15


def pdk_root() -> Path:
    if not os.environ.get("PDK_ROOT"):
        pytest.fail("PDK_ROOT is not set")
    return Path(os.environ["PDK_ROOT"])


def generate(*args: str, root: Path | None = None) -> subprocess.CompletedProcess:
    env = dict(os.environ)
    if root is None:
        pdk_root()
    else:
        env["PDK_ROOT"] = str(root)
    return subprocess.run([sys.executable, str(GENERATOR), *args], env=env,
                          capture_output=True, text=True, timeout=120)


def generator_module():
    spec = importlib.util.spec_from_file_location("case_generator", GENERATOR)
    module = importlib.util.module_from_spec(spec)
    sys.modules[spec.name] = module
    spec.loader.exec_module(module)
    return module


def manifest() -> dict:
    return json.loads((CASES / "cases.json").read_text())


def read_spef(path: Path) -> dict[str, dict]:
    c_units = {"PF": 1e-12, "FF": 1e-15}
    r_units = {"OHM": 1.0, "KOHM": 1e3}
    names: dict[str, str] = {}
    nets: dict[str, dict] = {}
    section = net = None
    c_unit = r_unit = None

    def plain(node: str) -> str:
        owner, colon, rest = node.partition(":")
        return names.get(owner, owner) + colon + rest

    for line in path.read_text().splitlines():
        words = line.split()
        if not words or line.startswith("//"):
            continue
        if words[0] == "*C_UNIT":
            c_unit = float(words[1]) * c_units[words[2]]
        elif words[0] == "*R_UNIT":
            r_unit = float(words[1]) * r_units[words[2]]
        elif words[0] == "*NAME_MAP":
            section = "map"
        elif words[0] == "*D_NET":
            net = {"total": float(words[2]) * c_unit, "caps": [], "resistors": []}
            nets[plain(words[1])] = net
            section = None
        elif words[0] in ("*CONN", "*CAP", "*RES", "*END"):
            section = words[0]
        elif section == "map":
            names[words[0]] = words[1]
        elif section == "*CAP":
            net["caps"].append(([plain(node) for node in words[1:-1]], float(words[-1]) * c_unit))
        elif section == "*RES":
            net["resistors"].append((plain(words[1]), plain(words[2]), float(words[3]) * r_unit))
    return nets


def read_spice(path: Path) -> dict[str, dict]:
    subckts: dict[str, dict] = {}
    for line in path.read_text().splitlines():
        words = line.split()
        if not words or words[0].startswith("*"):
            continue
        if words[0] == ".subckt":
            current = subckts[words[1]] = {"ports": words[2:], "resistors": [], "caps": []}
        elif words[0][0] in "Rr":
            current["resistors"].append((words[1], words[2], float(words[3])))
        elif words[0][0] in "Cc":
            assert words[2] == "0", line
            current["caps"].append((words[1], float(words[3])))
    return subckts


def lef_layer(path: Path, layer: str) -> dict[str, float]:
    body = re.search(rf"^LAYER {layer}\s*$(.*?)^END {layer}", path.read_text(), re.S | re.M).group(1)
    return {
        "width": float(re.search(r"^\s*WIDTH\s+([\d.]+)\s*;", body, re.M).group(1)),
        "rpersq": float(re.search(r"RESISTANCE RPERSQ\s+([\d.eE+-]+)", body).group(1)),
    }


# Committed files

def test_committed_files_match_the_generator():
    result = generate("--check")
    assert result.returncode == 0, result.stderr


def test_check_lists_an_edited_a_missing_and_a_stale_file(tmp_path):
    assert generate("--out", str(tmp_path)).returncode == 0
    with (tmp_path / "long.spef").open("a") as spef:
        spef.write("\n")
    (tmp_path / "long.sp").unlink()
    shutil.copy(tmp_path / "long.v", tmp_path / "old.v")

    result = generate("--check", "--out", str(tmp_path))
    assert result.returncode == 1
    assert "long.spef: differs" in result.stderr
    assert "long.sp: missing" in result.stderr
    assert "old.v: no longer generated" in result.stderr


# Hand figures

def test_two_load_total_capacitance_is_the_sum_of_table_3_2():
    table_3_2 = [0.5, 1, 1, 1, 1.2, 1, 1.2]
    case = next(case for case in manifest()["cases"] if case["name"] == "thesis_two_load")
    total = case["nets"][0]["hand"]["total_capacitance"]
    assert total == pytest.approx(sum(table_3_2) * FF, rel=1e-12)
    assert total == pytest.approx(6.9 * FF, rel=1e-12)


def test_elmore_of_two_segments_by_hand():
    gen = generator_module()
    net = gen.Net("n", gen.Pin("d", "Z", "sky130_fd_sc_hd__ebufn_8"))
    net.pi("d:Z", "n:2", 100.0, 1 * FF)
    net.pi("n:2", "s:A", 200.0, 2 * FF)
    net.sinks = [gen.Pin("s", "A", "sky130_fd_sc_hd__ebufn_1")]

    # node 2 holds 1.5 fF and the sink 1 fF: 100 * 2.5 fF + 200 * 1 fF
    hand = gen.hand_figures(net)
    assert hand["elmore"]["s/A"] == pytest.approx(450e-15, rel=1e-12)
    assert hand["shared_resistance"]["s/A"]["s/A"] == pytest.approx(300.0)
    assert hand["total_capacitance"] == pytest.approx(3 * FF)


def test_shared_resistance_of_a_fork_in_both_orders():
    gen = generator_module()
    net = gen.Net("n", gen.Pin("d", "Z", "sky130_fd_sc_hd__ebufn_8"))
    net.resistor("d:Z", "n:2", 50.0)
    net.resistor("n:2", "a:A", 70.0)
    net.resistor("n:2", "b:A", 300.0)
    net.cap("a:A", 1 * FF)
    net.cap("b:A", 4 * FF)
    net.sinks = [gen.Pin("a", "A", "sky130_fd_sc_hd__ebufn_1"), gen.Pin("b", "A", "sky130_fd_sc_hd__ebufn_1")]

    hand = gen.hand_figures(net)
    shared = hand["shared_resistance"]
    assert shared["a/A"]["b/A"] == shared["b/A"]["a/A"] == pytest.approx(50.0)
    assert shared["a/A"]["a/A"] == pytest.approx(120.0)
    assert shared["b/A"]["b/A"] == pytest.approx(350.0)
    assert hand["elmore"]["a/A"] == pytest.approx((120 * 1 + 50 * 4) * FF)
    assert hand["elmore"]["b/A"] == pytest.approx((50 * 1 + 350 * 4) * FF)


def test_hand_figures_refuse_a_loop():
    gen = generator_module()
    net = gen.Net("n", gen.Pin("d", "Z", "sky130_fd_sc_hd__ebufn_8"))
    net.resistor("d:Z", "n:2", 50.0)
    net.resistor("n:2", "n:3", 50.0)
    net.resistor("n:3", "d:Z", 50.0)
    with pytest.raises(gen.CaseError, match="not a tree"):
        gen.hand_figures(net)


def test_bus3_trunk_resistance_per_wire_follows_the_lef():
    met3 = lef_layer(pdk_root() / SKY130_LEF, "met3")
    resistors = read_spef(CASES / "bus3.spef")["bus0"]["resistors"]
    trunk = [ohms for a, b, ohms in resistors
             if a.startswith("bus0:") and b.startswith("bus0:") and int(b[5:]) <= 31]
    assert len(trunk) == 30
    assert sum(trunk) == pytest.approx(met3["rpersq"] * 800 / met3["width"], rel=1e-9)


def test_elmore_matches_the_inverse_conductance_of_the_spice_copy():
    for case in manifest()["cases"]:
        subckts = read_spice(CASES.parent.parent / case["spice"])
        for net in case["nets"]:
            subckt = subckts[net["subckt"]]
            root = net["driver"]["spice"]
            nodes = sorted({node for a, b, _ in subckt["resistors"] for node in (a, b)} - {root})
            index = {node: position for position, node in enumerate(nodes)}
            conductance = np.zeros((len(nodes), len(nodes)))
            for a, b, ohms in subckt["resistors"]:
                for this, other in ((a, b), (b, a)):
                    if this in index:
                        conductance[index[this], index[this]] += 1 / ohms
                        if other in index:
                            conductance[index[this], index[other]] -= 1 / ohms
            load = np.zeros(len(nodes))
            for node, farads in subckt["caps"]:
                if node in index:
                    load[index[node]] += farads
            delays = np.linalg.solve(conductance, load)
            for sink in net["sinks"]:
                assert delays[index[sink["spice"]]] == pytest.approx(
                    net["hand"]["elmore"][sink["pin"]], rel=1e-9), (case["name"], sink["pin"])


# SPEF and SPICE copies

def test_spice_and_spef_hold_the_same_totals():
    for case in manifest()["cases"]:
        spef = read_spef(CASES.parent.parent / case["spef"])
        spice = read_spice(CASES.parent.parent / case["spice"])
        for net in case["nets"]:
            ours, theirs = spef[net["net"]], spice[net["subckt"]]
            capacitance = sum(farads for _, farads in ours["caps"])
            where = (case["name"], net["net"])
            assert capacitance == pytest.approx(ours["total"], rel=1e-9), where
            assert capacitance == pytest.approx(sum(farads for _, farads in theirs["caps"]), rel=1e-9), where
            assert capacitance == pytest.approx(net["hand"]["total_capacitance"], rel=1e-9), where
            assert sum(ohms for *_, ohms in ours["resistors"]) == pytest.approx(
                sum(ohms for *_, ohms in theirs["resistors"]), rel=1e-9), where
            assert len(ours["resistors"]) == len(theirs["resistors"]) == net["segments"], where
            assert theirs["ports"] == [net["driver"]["spice"]] + [sink["spice"] for sink in net["sinks"]]


# Refused inputs

def copy_kit_lefs(root: Path) -> None:
    for lef in (SKY130_LEF, IHP_LEF):
        (root / lef).parent.mkdir(parents=True, exist_ok=True)
        shutil.copy(pdk_root() / lef, root / lef)


@pytest.mark.parametrize("lef", [SKY130_LEF, IHP_LEF])
def test_refuses_a_missing_lef(tmp_path, lef):
    copy_kit_lefs(tmp_path)
    (tmp_path / lef).unlink()

    result = generate("--out", str(tmp_path / "out"), root=tmp_path)
    assert result.returncode == 2
    assert f"missing tech LEF $PDK_ROOT/{lef}" in result.stderr
    assert not (tmp_path / "out").exists()


def test_refuses_an_unset_pdk_root(tmp_path):
    env = {key: value for key, value in os.environ.items() if key != "PDK_ROOT"}
    result = subprocess.run([sys.executable, str(GENERATOR), "--out", str(tmp_path / "out")],
                            env=env, capture_output=True, text=True, timeout=120)
    assert result.returncode == 2
    assert "PDK_ROOT is not set" in result.stderr


@pytest.mark.parametrize("lef, layer", [(SKY130_LEF, "met3"), (IHP_LEF, "Metal1")])
def test_refuses_a_layer_without_rpersq(tmp_path, lef, layer):
    copy_kit_lefs(tmp_path)
    text = (tmp_path / lef).read_text()
    body = re.search(rf"^LAYER {layer}\s*$.*?^END {layer}", text, re.S | re.M)
    garbled = re.sub(r"RESISTANCE\s+RPERSQ[^;]*;", "", body.group(0))
    (tmp_path / lef).write_text(text[:body.start()] + garbled + text[body.end():])

    result = generate("--out", str(tmp_path / "out"), root=tmp_path)
    assert result.returncode == 2
    assert f"layer {layer} has no RPERSQ" in result.stderr
    assert not (tmp_path / "out").exists()


def test_refuses_a_garbled_value(tmp_path):
    copy_kit_lefs(tmp_path)
    lef = tmp_path / SKY130_LEF
    lef.write_text(lef.read_text().replace("RESISTANCE RPERSQ 0.047 ;", "RESISTANCE RPERSQ 0.o47 ;", 1))

    result = generate("--check", root=tmp_path)
    assert result.returncode == 2
    assert "'0.o47' is not a number" in result.stderr


def test_refuses_a_capacitance_unit_other_than_picofarads(tmp_path):
    copy_kit_lefs(tmp_path)
    lef = tmp_path / SKY130_LEF
    lef.write_text(lef.read_text().replace("CAPACITANCE PICOFARADS 1 ;", "CAPACITANCE PICOFARADS 1000 ;", 1))

    result = generate("--check", root=tmp_path)
    assert result.returncode == 2
    assert "capacitance unit PICOFARADS 1000" in result.stderr


def test_refuses_a_zero_ohm_resistor_and_takes_a_milliohm():
    gen = generator_module()
    net = gen.Net("n", gen.Pin("d", "Z", "sky130_fd_sc_hd__ebufn_8"))
    net.resistor("d:Z", "n:1", 1e-3)
    with pytest.raises(gen.CaseError, match="0.0 ohm"):
        net.resistor("n:1", "s:A", 0.0)
