"""Total net capacitance and Elmore delays of the case nets, mebus against OpenSTA and the hand sums."""

from __future__ import annotations

import json
import math
import os
import re
import shutil
import subprocess
from dataclasses import dataclass, field
from pathlib import Path

from mebus import ROOT
from mebus.check.heldout import CheckError
from mebus.wire.moments import elmore, moments, pi_model
from mebus.wire.spef import read_spef

BOUND_PCT = 1
SCRIPT = ROOT / "sta" / "net_report.tcl"

# OpenSTA keeps capacitances as single-precision floats
CAP_TOLERANCE = 1e-6

EDGES = ("rise", "fall")
_PROBLEM = re.compile(r"\b(error|warning)\b", re.IGNORECASE)


@dataclass
class StaPin:
    direction: str
    driver: bool
    load: bool
    rise: float
    fall: float
    sta_max: float

    def capacitance(self, edge: str) -> float:
        return self.rise if edge == "rise" else self.fall


@dataclass
class StaNet:
    net: str
    driver: str
    wire: float | None = None
    pins: dict[str, StaPin] = field(default_factory=dict)
    elmore: dict[tuple[str, str], float] = field(default_factory=dict)
    pi: dict[str, tuple[float, float, float] | None] = field(default_factory=dict)


# OpenSTA log

def log_problems(text: str) -> list[str]:
    return [line.strip() for line in text.splitlines() if _PROBLEM.search(line)]


def log_float(text: str, what: str, number: int) -> float:
    try:
        value = float(text)
    except ValueError:
        raise CheckError(f"line {number}: {what} '{text}' is not a number") from None
    if not math.isfinite(value):
        raise CheckError(f"line {number}: {what} {text} is not finite")
    return value


def parse_log(text: str, nets: list[tuple[str, str]]) -> dict[str, StaNet]:
    """The NETCHECK lines of one OpenSTA run; a garbled, missing or extra line is an error."""
    wanted = dict(nets)
    found: dict[str, StaNet] = {}
    ended = False
    for number, line in enumerate(text.splitlines(), start=1):
        if "NETCHECK" not in line:
            continue
        words = line.split()
        if words[0] != "NETCHECK" or len(words) < 2:
            raise CheckError(f"line {number}: cannot parse '{line}'")
        if ended:
            raise CheckError(f"line {number}: '{line}' follows the end line")
        kind, rest = words[1], words[2:]
        shape = {"net": 2, "wire": 2, "pin": 8, "elmore": 5, "end": 1}
        if kind == "pi":
            if len(rest) not in (4, 6):
                raise CheckError(f"line {number}: cannot parse '{line}'")
        elif kind not in shape or len(rest) != shape[kind]:
            raise CheckError(f"line {number}: cannot parse '{line}'")

        if kind == "end":
            if log_float(rest[0], "net count", number) != len(nets):
                raise CheckError(f"line {number}: the end line counts {rest[0]} nets, not {len(nets)}")
            ended = True
            continue

        name = rest[0]
        if kind == "net":
            if name not in wanted or wanted[name] != rest[1]:
                raise CheckError(f"line {number}: net {name} driven from {rest[1]} was not asked for")
            if name in found:
                raise CheckError(f"line {number}: net {name} appears twice")
            found[name] = StaNet(name, rest[1])
            continue
        if name not in found:
            raise CheckError(f"line {number}: '{line}' comes before its net line")
        net = found[name]
        if kind in ("elmore", "pi") and rest[1] != net.driver:
            raise CheckError(f"line {number}: driver {rest[1]} is not {net.driver}")

        if kind == "wire":
            if net.wire is not None:
                raise CheckError(f"line {number}: a second wire capacitance for {name}")
            net.wire = log_float(rest[1], "wire capacitance", number)
        elif kind == "pin":
            pin, direction, driver, load = rest[1:5]
            if driver not in ("0", "1") or load not in ("0", "1"):
                raise CheckError(f"line {number}: cannot parse '{line}'")
            if pin in net.pins:
                raise CheckError(f"line {number}: pin {pin} appears twice on {name}")
            caps = [log_float(value, "pin capacitance", number) for value in rest[5:8]]
            if min(caps) < 0:
                raise CheckError(f"line {number}: negative pin capacitance in '{line}'")
            net.pins[pin] = StaPin(direction, driver == "1", load == "1", *caps)
        elif kind == "elmore":
            load, edge = rest[2], rest[3]
            if edge not in EDGES or (load, edge) in net.elmore:
                raise CheckError(f"line {number}: cannot parse '{line}'")
            # find_elmore answers 0 when it holds no delay for the pair
            value = log_float(rest[4], "Elmore delay", number)
            if not value > 0:
                raise CheckError(f"line {number}: OpenSTA holds no Elmore delay from {net.driver} to {load} ({edge})")
            net.elmore[(load, edge)] = value
        else:
            edge = rest[2]
            if edge not in EDGES or edge in net.pi:
                raise CheckError(f"line {number}: cannot parse '{line}'")
            if rest[3:] == ["none"]:
                raise CheckError(f"line {number}: OpenSTA holds no pi model for {net.driver} ({edge})")
            if len(rest) != 6:
                raise CheckError(f"line {number}: cannot parse '{line}'")
            net.pi[edge] = tuple(log_float(value, "pi model value", number) for value in rest[3:6])

    # everything asked for
    if not ended:
        raise CheckError("the log has no end line, so OpenSTA stopped early")
    for name, driver in nets:
        if name not in found:
            raise CheckError(f"the log has no lines for net {name}")
        net = found[name]
        if net.wire is None:
            raise CheckError(f"net {name}: no wire capacitance line")
        if driver not in net.pins:
            raise CheckError(f"net {name}: no pin line for the driver {driver}")
        missing = [f"{pin} {edge}" for pin, item in net.pins.items() if item.load for edge in EDGES
                   if (pin, edge) not in net.elmore]
        extra = [f"{pin} {edge}" for pin, edge in net.elmore if not (pin in net.pins and net.pins[pin].load)]
        if missing:
            raise CheckError(f"net {name}: no Elmore line for {', '.join(missing)}")
        if extra:
            raise CheckError(f"net {name}: Elmore lines for {', '.join(extra)}, which OpenSTA takes for no load")
        if set(net.pi) != set(EDGES):
            raise CheckError(f"net {name}: pi model lines for {sorted(net.pi)}, not rise and fall")
    return found


# comparisons

def compare(ours: float, reference: float) -> dict:
    """Signed error of ours against the reference in percent; past BOUND_PCT either way fails."""
    if not (math.isfinite(ours) and math.isfinite(reference) and reference > 0):
        raise CheckError(f"cannot compare {ours} against {reference}")
    error = 100 * (ours / reference - 1)
    return {"error_pct": error, "passed": abs(error) <= BOUND_PCT}


def worst(rows: list[dict]) -> dict | None:
    """The row of largest absolute error, the first one on a tie."""
    best = None
    for row in rows:
        if best is None or abs(row["error_pct"]) > abs(best["error_pct"]):
            best = row
    return best


def hand_elmore(hand: dict, sink: str, pin_caps: dict[str, float]) -> float:
    """Wire-only Elmore delay plus every sink pin's capacitance through the shared resistance."""
    shared = hand["shared_resistance"][sink]
    return hand["elmore"][sink] + sum(shared[other] * pin_caps[other] for other in hand["shared_resistance"])


def _close(a: float, b: float) -> bool:
    return abs(a - b) <= CAP_TOLERANCE * max(abs(a), abs(b))


def check_pins(label: str, net: dict, sta: StaNet) -> None:
    """OpenSTA's pins on the net are exactly the manifest's, with the capacitances it used."""
    driver = net["driver"]["pin"]
    sinks = [sink["pin"] for sink in net["sinks"]]
    if set(sta.pins) != {driver, *sinks}:
        raise CheckError(f"{label}: OpenSTA has pins {sorted(sta.pins)}, the manifest {sorted([driver, *sinks])}")
    if not sta.pins[driver].driver:
        raise CheckError(f"{label}: OpenSTA does not take {driver} for a driver")
    for pin in sinks:
        if not (sta.pins[pin].load or sta.pins[pin].driver):
            raise CheckError(f"{label}: OpenSTA takes sink {pin} for neither a load nor a driver")

    # The fall figure is read from the Liberty text by the script, so it is held against
    # the two figures OpenSTA gives out: its largest pin capacitance and the pi model's total.
    for pin, item in sta.pins.items():
        if not _close(max(item.rise, item.fall), item.sta_max):
            raise CheckError(f"{label}: pin {pin} has {item.rise:.6g}/{item.fall:.6g} F in the Liberty text, "
                             f"but {item.sta_max:.6g} F in OpenSTA")
    for edge in EDGES:
        total = sta.wire + sum(item.capacitance(edge) for item in sta.pins.values())
        c_near, _, c_far = sta.pi[edge]
        if not _close(total, c_near + c_far):
            raise CheckError(f"{label}: wire and pin capacitance add up to {total:.6g} F ({edge}), "
                             f"OpenSTA's pi model to {c_near + c_far:.6g} F")


def check_net(label: str, net: dict, sta: StaNet, spef) -> dict:
    driver = net["driver"]["pin"]
    sinks = [sink["pin"] for sink in net["sinks"]]
    hand = net["hand"]
    shared = hand["shared_resistance"]
    covered = [set(hand["elmore"]), set(shared)] + [set(row) for row in shared.values()]
    if any(keys != set(sinks) for keys in covered):
        raise CheckError(f"{label}: the hand Elmore delays and shared resistances do not cover exactly the sinks")
    check_pins(label, net, sta)
    tree = spef.tree(net["net"], driver=driver)
    rows = []

    # total capacitance
    total = tree.total_capacitance()
    capacitance = {"mebus": total, "opensta": sta.wire, "hand": hand["total_capacitance"], "error_pct": {}}
    for against in ("opensta", "hand"):
        result = compare(total, capacitance[against])
        capacitance["error_pct"][against] = result["error_pct"]
        rows.append({"quantity": "capacitance", "against": against, **result})
    capacitance["passed"] = all(row["passed"] for row in rows)

    # Elmore delays with the pin loads OpenSTA counts
    #
    # OpenSTA adds the Liberty capacitance of every pin on the net at its node: the
    # receivers, the other tri-state drivers (Z pins) and the driving pin itself, which
    # sits at the root and so moves the pi model but no delay. The other drivers are no
    # loads to OpenSTA, so it holds no Elmore delay for them and they are compared
    # against the hand sum only.
    delays, pis = {}, {}
    for edge in EDGES:
        pin_caps = {pin: item.capacitance(edge) for pin, item in sta.pins.items()}
        loaded = tree.add_pin_capacitance(pin_caps)
        downstream = moments(loaded)
        ours = elmore(loaded, downstream=downstream)
        pi = pi_model(downstream[loaded.root.name])
        c_near, r_pi, c_far = sta.pi[edge]
        pis[edge] = {"opensta": {"c_near": c_near, "r_pi": r_pi, "c_far": c_far},
                     "mebus": {"c_near": pi.c_near, "r_pi": pi.r_pi, "c_far": pi.c_far}}
        for sink in sinks:
            key = f"{sink} {edge}"
            entry = {"mebus": ours[tree.sink(sink).name], "opensta": sta.elmore.get((sink, edge)),
                     "hand": hand_elmore(hand, sink, pin_caps), "pin_capacitance": pin_caps[sink], "error_pct": {}}
            if entry["opensta"] is None:
                entry["note"] = "a driver, not a load, in OpenSTA"
            results = []
            for against in ("opensta", "hand"):
                if entry[against] is None:
                    continue
                result = compare(entry["mebus"], entry[against])
                entry["error_pct"][against] = result["error_pct"]
                results.append(result)
                rows.append({"quantity": f"elmore {key}", "against": against, **result})
            entry["passed"] = all(result["passed"] for result in results)
            delays[key] = entry

    return {"driver": driver,
            "pins": {pin: {"direction": item.direction, "driver": item.driver, "load": item.load,
                           "rise": item.rise, "fall": item.fall} for pin, item in sta.pins.items()},
            "capacitance": capacitance, "elmore": delays, "pi_opensta": {edge: pis[edge]["opensta"] for edge in EDGES},
            "pi_mebus": {edge: pis[edge]["mebus"] for edge in EDGES},
            "worst": worst(rows), "passed": all(row["passed"] for row in rows)}


# cases

def read_manifest(cases_json: Path) -> list[dict]:
    try:
        manifest = json.loads(Path(cases_json).read_text())
    except (OSError, ValueError) as error:
        raise CheckError(f"{cases_json}: cannot read ({error})") from None
    cases = manifest.get("cases") if isinstance(manifest, dict) else None
    if not isinstance(cases, list) or not cases:
        raise CheckError(f"{cases_json}: holds no cases")
    names = set()
    for index, case in enumerate(cases):
        name = case.get("name") if isinstance(case, dict) else None
        if not isinstance(name, str) or not name or name in names:
            raise CheckError(f"{cases_json}: case {index} has no name of its own")
        names.add(name)
        for key in ("liberty", "spef", "verilog", "top"):
            if not isinstance(case.get(key), str) or not case[key]:
                raise CheckError(f"{cases_json}: case {name} has no {key}")
        nets = case.get("nets")
        if not isinstance(nets, list) or not nets:
            raise CheckError(f"{cases_json}: case {name} has no nets")
        for net in nets:
            if not (isinstance(net, dict) and isinstance(net.get("net"), str) and net["net"]):
                raise CheckError(f"{cases_json}: case {name} has a net without a name")
            words = [net["net"], net.get("driver", {}).get("pin", "")]
            if any(not word or re.search(r"[\s{}\"\\]", word) for word in words):
                raise CheckError(f"{cases_json}: {name}/{net['net']} has a net or driver name OpenSTA's "
                                 f"script cannot take: {words}")
    return cases


def liberty_path(case: dict) -> Path:
    if not os.environ.get("PDK_ROOT") and "PDK_ROOT" in case["liberty"]:
        raise CheckError(f"PDK_ROOT is not set, so the Liberty {case['liberty']} cannot be found")
    path = Path(os.path.expandvars(case["liberty"]))
    if "$" in str(path):
        raise CheckError(f"cannot expand {case['liberty']}")
    if not path.is_file():
        raise CheckError(f"the Liberty {case['liberty']} is missing")
    return path


def run_sta(case: dict, root: Path, log_path: Path, program: str = "sta") -> str:
    """One OpenSTA run on every net of the case; the whole log is kept at log_path."""
    executable = shutil.which(program)
    if executable is None:
        raise CheckError(f"OpenSTA ({program}) is not on PATH")
    if not SCRIPT.is_file():
        raise CheckError(f"{SCRIPT} is missing")
    files = {key: root / case[key] for key in ("verilog", "spef")}
    for key, path in files.items():
        if not path.is_file():
            raise CheckError(f"the {key} file {case[key]} is missing")
    nets = " ".join(f"{{{net['net']} {net['driver']['pin']}}}" for net in case["nets"])
    env = dict(os.environ, MEBUS_LIBERTY=str(liberty_path(case)), MEBUS_VERILOG=str(files["verilog"]),
               MEBUS_TOP=case["top"], MEBUS_SPEF=str(files["spef"]), MEBUS_NETS=nets)

    log_path.parent.mkdir(parents=True, exist_ok=True)
    command = [executable, "-no_init", "-no_splash", "-exit", str(SCRIPT)]
    result = subprocess.run(command, env=env, cwd=root, stdout=subprocess.PIPE, stderr=subprocess.STDOUT,
                            text=True)
    return sta_output(result, log_path)


def sta_output(result: subprocess.CompletedProcess, log_path: Path) -> str:
    """An OpenSTA run's log, kept at log_path; a non-zero exit or any error or warning fails."""
    log_path.write_text(result.stdout)
    if result.returncode != 0:
        raise CheckError(f"OpenSTA exited with {result.returncode}, see {log_path}")
    problems = log_problems(result.stdout)
    if problems:
        raise CheckError(f"the OpenSTA log holds {len(problems)} error or warning lines, the first: {problems[0]}")
    return result.stdout


def check(cases_json: Path, root: Path = ROOT, log_dir: Path | None = None, program: str = "sta") -> dict:
    log_dir = log_dir or root / "build" / "check" / "nets"
    report = {"check": "net-check", "passed": False, "bound_pct": BOUND_PCT, "nets": {}, "worst": None,
              "logs": {}, "errors": []}
    try:
        cases = read_manifest(cases_json)
    except CheckError as error:
        report["errors"].append(str(error))
        return report

    for case in cases:
        labels = {net["net"]: f"{case['name']}/{net['net']}" for net in case["nets"]}
        log_path = log_dir / f"{case['name']}.sta.log"
        # any failure, a crash included, fails the nets it touches
        try:
            text = run_sta(case, root, log_path, program)
            report["logs"][case["name"]] = str(log_path)
            found = parse_log(text, [(net["net"], net["driver"]["pin"]) for net in case["nets"]])
            spef = read_spef(root / case["spef"])
        except Exception as error:
            if log_path.is_file():
                report["logs"][case["name"]] = str(log_path)
            for label in labels.values():
                report["nets"][label] = {"passed": False, "error": f"{type(error).__name__}: {error}"}
            continue
        for net in case["nets"]:
            label = labels[net["net"]]
            try:
                report["nets"][label] = check_net(label, net, found[net["net"]], spef)
            except Exception as error:
                report["nets"][label] = {"passed": False, "error": f"{type(error).__name__}: {error}"}

    rows = [{"net": label, **item["worst"]} for label, item in report["nets"].items() if item.get("worst")]
    report["worst"] = worst(rows)
    report["passed"] = bool(report["nets"]) and all(item["passed"] for item in report["nets"].values())
    return report


def print_report(report: dict) -> None:
    for error in report.get("errors", []):
        print(f"net-check: {error}")
    nets = report["nets"]
    for label, item in nets.items():
        if "error" in item:
            print(f"net-check {label}: FAIL ({item['error']})")
            continue
        capacitance = item["capacitance"]
        errors = capacitance["error_pct"]
        worst_row = item["worst"]
        pi, ours = item["pi_opensta"]["rise"], item["pi_mebus"]["rise"]
        print(f"net-check {label}: C {capacitance['mebus'] * 1e15:.3f} fF ({errors['opensta']:+.1e}% OpenSTA, "
              f"{errors['hand']:+.1e}% hand), {len(item['elmore'])} Elmore delays, worst {worst_row['error_pct']:+.1e}% "
              f"({worst_row['quantity']} against {worst_row['against']}), rise pi OpenSTA "
              f"{pi['c_near'] * 1e15:.3f} fF {pi['r_pi']:.2f} ohm {pi['c_far'] * 1e15:.3f} fF, mebus "
              f"{ours['c_near'] * 1e15:.3f} fF {ours['r_pi']:.2f} ohm {ours['c_far'] * 1e15:.3f} fF: "
              f"{'pass' if item['passed'] else 'FAIL'}")
    failed = sum(not item["passed"] for item in nets.values())
    if report["passed"]:
        print(f"net-check: pass ({len(nets)} nets)")
    else:
        print(f"net-check: FAIL ({failed} of {len(nets)} nets)")
