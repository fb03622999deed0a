"""Driving-point admittance moments of the case nets, mebus against ngspice AC runs.

Each net's admittance Y(j omega) is fitted at omega T from 1e-3 to 0.3, where T is the
largest hand Elmore delay in the manifest. T bounds the net's slowest time constant from
above, so the sweep stays well inside the radius of convergence of the moment series.
"""

from __future__ import annotations

import functools
import json
import math
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from mebus.check.heldout import CheckError
from mebus.progress import Progress
from mebus.spice.raw import read_raw
from mebus.spice.runner import Deck, deck_path, render, run_many
from mebus.wire.moments import Moments, moments
from mebus.wire.spef import read_spef

BOUNDS = {"y1": 1e-3, "y2": 1e-3, "y3": 1e-2}
STABILITY = 0.1             # fraction of a bound a moment may move from TERMS to TERMS + 1
Y0_BOUND = 1e-6             # |y0| T / y1
OMEGA_LOW = 1e-3            # omega T
OMEGA_HIGH = 0.3
POINTS_PER_DECADE = 20
TERMS = 6
CURRENT = "i(vdrive)"


@dataclass(frozen=True)
class Fit:
    y0: float
    y1: float
    y2: float
    y3: float
    terms: int


# deck

def sweep(time_constant: float) -> tuple[float, float]:
    if not (math.isfinite(time_constant) and time_constant > 0):
        raise CheckError(f"time constant {time_constant} s is not positive")
    low, high = (float(f"{omega / (2 * math.pi * time_constant):.9e}") for omega in (OMEGA_LOW, OMEGA_HIGH))
    return low, high


def net_deck(case: str, net: str, spice: Path, subckt: str, sinks: list[str],
             time_constant: float) -> tuple[Deck, functools.partial]:
    if not sinks or len(set(sinks)) != len(sinks) or {"drive", "0"} & {name.lower() for name in sinks}:
        raise CheckError(f"{case}/{net}: sink nodes {sinks} must be distinct, other than drive and 0")
    low, high = sweep(time_constant)
    text = render("wire_ac.sp.j2", case=case, net=net, spice=deck_path(spice), subckt=subckt, sinks=sinks,
                  points_per_decade=POINTS_PER_DECADE, low=f"{low:.9e}", high=f"{high:.9e}")
    deck = Deck(f"ac-moments-{case}-{net}", text, includes=[Path(spice)])
    return deck, functools.partial(measure_admittance, low, high)


def measure_admittance(low: float, high: float, run_dir: Path) -> dict:
    """Frequencies and Y = -I(Vdrive), because ngspice counts a source's current into its + node."""
    plots = read_raw(run_dir / "deck.raw")
    if len(plots) != 1 or plots[0].flags != "complex" or plots[0].names[0] != "frequency":
        raise ValueError(f"expected one complex AC plot, found {[(p.plotname, p.flags) for p in plots]}")
    plot = plots[0]
    frequency = plot.scale.real
    admittance = -plot[CURRENT]

    # sweep as the deck asked for it
    if len(frequency) < POINTS_PER_DECADE * math.log10(high / low):
        raise ValueError(f"{len(frequency)} frequencies, too few for {low:g} to {high:g} Hz")
    if not (np.all(np.isfinite(frequency)) and np.all(np.isfinite(admittance))):
        raise ValueError("the AC plot holds a value that is not finite")
    if not np.all(np.diff(frequency) > 0):
        raise ValueError("the frequencies do not rise")
    if abs(frequency[0] / low - 1) > 1e-6 or abs(math.log10(frequency[-1] / high)) > 1 / POINTS_PER_DECADE:
        raise ValueError(f"the sweep runs {frequency[0]:g} to {frequency[-1]:g} Hz, not {low:g} to {high:g} Hz")
    return {"frequency_hz": frequency.tolist(), "real": admittance.real.tolist(),
            "imag": admittance.imag.tolist()}


# fit

def _solve(columns: list[np.ndarray], values: np.ndarray) -> np.ndarray:
    # Equal column norms keep the scaled powers of (omega T)^2 from spoiling the solve.
    matrix = np.stack(columns, axis=1)
    norms = np.linalg.norm(matrix, axis=0)
    solution, _, rank, _ = np.linalg.lstsq(matrix / norms, values, rcond=None)
    if rank < matrix.shape[1]:
        raise CheckError(f"the fit has rank {rank} for {matrix.shape[1]} terms")
    return solution / norms


def fit(frequencies, admittance, time_constant: float, terms: int) -> Fit:
    """Least squares on Im Y / omega = y1 - y3 omega^2 + ... and Re Y = y0 - y2 omega^2 + ...

    Both parts carry an error proportional to |Y|, about omega y1, so the real part is
    divided by omega T to weigh the frequencies alike."""
    frequencies = np.asarray(frequencies, dtype=float)
    admittance = np.asarray(admittance, dtype=complex)
    if terms < 2 or len(frequencies) != len(admittance) or len(frequencies) < 2 * (terms + 1):
        raise CheckError(f"{len(frequencies)} points cannot fix {terms} terms per part")
    omega = 2 * math.pi * frequencies
    scaled = omega * time_constant
    x = scaled ** 2
    imag = _solve([x ** k for k in range(terms)], admittance.imag / omega)
    real = _solve([x ** k / scaled for k in range(terms + 1)], admittance.real / scaled)
    square = time_constant ** 2
    return Fit(float(real[0]), float(imag[0]), float(-real[1] * square), float(-imag[1] * square), terms)


# comparison

def compare(mebus: float, ngspice: float, bound: float) -> dict:
    if not (math.isfinite(mebus) and math.isfinite(ngspice)) or ngspice == 0:
        raise CheckError(f"cannot compare mebus {mebus} with ngspice {ngspice}")
    error = mebus / ngspice - 1
    return {"mebus": mebus, "ngspice": ngspice, "error_pct": 100 * error, "passed": abs(error) <= bound}


def judge(mebus: Moments, coarse: Fit, fine: Fit, time_constant: float) -> dict:
    """One net's row. `coarse` is the reported fit, `fine` has one term more per part."""
    row, reasons, changes = {}, [], {}
    for name, bound in BOUNDS.items():
        row[name] = compare(getattr(mebus, name), getattr(coarse, name), bound)
        if not row[name]["passed"]:
            reasons.append(f"{name} outside {100 * bound:g}%")
        change = getattr(fine, name) / getattr(coarse, name) - 1
        changes[name] = 100 * change
        if not abs(change) <= STABILITY * bound:
            reasons.append(f"undecided fit, {name} moves {100 * change:+.3g}% with {fine.terms} terms")

    if not (coarse.y1 > 0 and coarse.y2 < 0 and coarse.y3 > 0):
        reasons.append("ngspice moments do not have the signs of an RC net (y1 > 0, y2 < 0, y3 > 0)")
    leak = abs(coarse.y0) * time_constant / abs(coarse.y1)
    if not leak <= Y0_BOUND:
        reasons.append(f"DC path to ground, y0 = {coarse.y0:.3g} S")

    row.update(y0=coarse.y0, terms=coarse.terms, fit_change_pct=changes, passed=not reasons)
    if reasons:
        row["reasons"] = reasons
    return row


def evaluate(mebus: Moments, result: dict, time_constant: float) -> dict:
    frequencies = np.array(result["frequency_hz"], dtype=float)
    admittance = np.array(result["real"], dtype=float) + 1j * np.array(result["imag"], dtype=float)
    coarse = fit(frequencies, admittance, time_constant, TERMS)
    fine = fit(frequencies, admittance, time_constant, TERMS + 1)
    row = judge(mebus, coarse, fine, time_constant)
    row["frequencies_hz"] = [float(frequencies[0]), float(frequencies[-1]), len(frequencies)]
    row["deck"] = result.get("_deck_path", "")
    return row


def worst(nets: dict) -> dict:
    if not nets:
        raise CheckError("no net to report")
    picked = {}
    for name in BOUNDS:
        key = max(nets, key=lambda net: abs(nets[net][name]["error_pct"]))
        picked[name] = {"net": key, "error_pct": nets[key][name]["error_pct"]}
    return picked


# manifest

def _hand_time_constant(label: str, net: dict) -> float:
    delays = list(net["hand"]["elmore"].values())
    if not delays:
        raise CheckError(f"{label}: the manifest gives no hand Elmore delay")
    return max(delays)


def check(cases_json: Path, jobs: int) -> dict:
    cases_json = Path(cases_json)
    if not cases_json.is_file():
        raise CheckError(f"{cases_json} is missing")
    manifest = json.loads(cases_json.read_text())

    # manifest paths are relative to the repository holding tests/cases/
    repository = cases_json.resolve().parents[2]
    plan = []
    for case in manifest.get("cases", []):
        spice = repository / case["spice"]
        for net in case["nets"]:
            label = f"{case['name']}/{net['net']}"
            time_constant = _hand_time_constant(label, net)
            deck, measure = net_deck(case["name"], net["net"], spice, net["subckt"],
                                     [sink["spice"] for sink in net["sinks"]], time_constant)
            plan.append((label, case, net, time_constant, deck, measure))
    if not plan:
        raise CheckError(f"{cases_json} lists no net")

    progress = Progress("check nets", "ac-moments", [label for label, *_ in plan])
    results = run_many([(deck, measure) for *_, deck, measure in plan], jobs, progress=progress)

    spefs, rows = {}, {}
    for (label, case, net, time_constant, _, _), result in zip(plan, results):
        if case["name"] not in spefs:
            spefs[case["name"]] = read_spef(repository / case["spef"])
        tree = spefs[case["name"]].tree(net["net"], driver=net["driver"]["pin"])
        rows[label] = evaluate(moments(tree)[tree.root.name], result, time_constant)

    return {"check": "ac-moments", "passed": all(row["passed"] for row in rows.values()),
            "bounds": {"error_pct": {name: 100 * bound for name, bound in BOUNDS.items()},
                       "fit_change_pct": {name: 100 * STABILITY * bound for name, bound in BOUNDS.items()},
                       "y0_times_t_over_y1": Y0_BOUND, "omega_t": [OMEGA_LOW, OMEGA_HIGH]},
            "nets": rows, "worst": worst(rows)}


def print_report(report: dict) -> None:
    nets = report["nets"]
    for label, row in nets.items():
        errors = " ".join(f"{name} {row[name]['error_pct']:+.3g}%" for name in BOUNDS)
        verdict = "pass" if row["passed"] else "FAIL (" + "; ".join(row.get("reasons", [])) + ")"
        print(f"ac-moments {label}: {errors}: {verdict}")
    failed = sum(not row["passed"] for row in nets.values())
    if report["passed"] and not failed:
        print(f"ac-moments: pass ({len(nets)} nets)")
    else:
        print(f"ac-moments: FAIL ({failed} of {len(nets)} nets outside the bounds)")
