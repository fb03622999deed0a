"""Write doc/results.md from the full build (`make`, then `make check signoff signoff-external signoff-early pending`).

Usage: python3 tools/results.py [--build DIR] [--out FILE] [--profiles DIR] ["a sentence about the run"]
"""

from __future__ import annotations

import argparse
import json
import math
import re
import subprocess
import sys
import tomllib
from dataclasses import dataclass, field
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from mebus.kits import KitError, get_kit  # noqa: E402
from mebus.liberty.header import LibertyError, read_cell  # noqa: E402

# kit name: title and signoff configuration
KITS = {"sky130A": ("sky130A", "sky130a"), "ihp-sg13g2": ("IHP SG13G2", "ihp_sg13g2")}
CORNERS = ["tt", "sleep", "sense"]
ARC_TYPES = {"comb": "combinational", "en": "three_state_enable", "dis": "three_state_disable"}
# The IHP kit puts the enable edge into some disable arcs' type
DISABLE_TYPES = ("three_state_disable", "three_state_disable_rise", "three_state_disable_fall")
DISABLE_TABLES = ("cell_rise", "cell_fall")
SIGNOFF_FIGURE = re.compile(r"kit_median_error_tt_(\w+)_pct")
PENDING_HEADER = re.compile(r"== pending gate, (\S+)\s*")
# first word of a check's result line in a signoff log
SIGNOFF_STATUSES = ("PASS", "OPEN", "FAIL", "ERROR", "N/A")
RENDERINGS = ("late", "early")
# held-back enable points from the table decks, or from a deck that runs the whole driven history
SOURCES = ("rows", "prefix")
# relative distance at which a kit slew counts as a point of our index
SLEW_MATCH = 1e-6


# Reading the build

def fail(message: str):
    raise SystemExit(f"results: {message}")


class Fields(dict):
    """A JSON object whose missing key fails with the file it came from."""

    def __init__(self, path: Path, pairs: dict):
        super().__init__(pairs)
        self.path = path

    def __missing__(self, key):
        fail(f"{self.path} has no {key!r}")


def load(path: Path) -> Fields:
    if not path.is_file():
        fail(f"{path} is missing, so the run is incomplete")
    try:
        data = json.loads(path.read_text(), object_hook=lambda pairs: Fields(path, pairs))
    except (OSError, UnicodeDecodeError, json.JSONDecodeError) as error:
        fail(f"{path} cannot be read as JSON ({error})")
    if not isinstance(data, Fields):
        fail(f"{path} does not hold a JSON object")
    return data


def number(value, path: Path, what: str) -> float:
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        fail(f"{path}: {what} is {value!r}, not a number")
    return value


def nonblank_lines(path: Path) -> list[str]:
    if not path.is_file():
        fail(f"{path} is missing, so the run is incomplete")
    return [line.strip() for line in path.read_text(errors="replace").splitlines() if line.strip()]


def last_line(path: Path) -> str:
    lines = nonblank_lines(path)
    if not lines:
        fail(f"{path} is empty")
    return lines[-1]


def pending_sections(path: Path) -> dict[str, list[str]]:
    """The lines of each gate run in build/pending.log, by configuration."""
    sections, current = {}, None
    for line in nonblank_lines(path):
        header = PENDING_HEADER.fullmatch(line)
        if header:
            current = header.group(1)
            if current in sections:
                fail(f"{path} holds two gate runs of {current}")
            sections[current] = []
        elif current is None:
            fail(f"{path} has output before its first '== pending gate' header")
        else:
            sections[current].append(line)
    return sections


def pending_verdict(path: Path, config: str) -> str:
    sections = pending_sections(path)
    if config not in sections:
        fail(f"{path} holds no gate run of {config}")
    if not sections[config]:
        fail(f"{path}: the gate run of {config} printed nothing")
    return sections[config][-1]


def check_lines(path: Path, check: str) -> list[str]:
    """The result lines of one signoff check in a log ("PASS  arcs  12 of 12 items passed, 40 s")."""
    lines = [" ".join(line.split()) for line in nonblank_lines(path)
             if line.split()[:2] in [[status, check] for status in SIGNOFF_STATUSES]]
    if not lines:
        fail(f"{path} holds no {check} verdict")
    return lines


def external_arcs(path: Path) -> str:
    return check_lines(path, "arcs")[0]


def early_liberty(path: Path) -> str:
    return check_lines(path, "liberty")[-1]


def signoff_figure(figures: dict, path: Path) -> tuple[str, float]:
    """The netlist kind and value of signoff's one kit median figure at tt."""
    found = [(match.group(1), key) for key in figures if (match := SIGNOFF_FIGURE.fullmatch(key))]
    if not found:
        fail(f"{path} gives no kit_median_error_tt_*_pct figure")
    if len(found) > 1:
        fail(f"{path} gives {len(found)} kit median figures at tt ({', '.join(key for _, key in found)})")
    kind, key = found[0]
    return kind, number(figures[key], path, key)


def signoff_limit(report: dict, kind: str, path: Path) -> float:
    """Signoff states its limit only in the text of the reference item, "(at most 10)"."""
    for item in report["checks"]["reference"]["items"]:
        if item.get("name") == f"tt/{kind}":
            match = re.search(r"\(at most ([0-9.]+)\)", item.get("text", ""))
            if match:
                return float(match.group(1))
    fail(f"{path}: the reference item tt/{kind} states no limit")


def run_name(build: Path) -> str:
    commit = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=ROOT, capture_output=True,
                            text=True).stdout.strip() or "unknown"
    dirty = subprocess.run(["git", "status", "--porcelain", "--untracked-files=no"], cwd=ROOT,
                           capture_output=True, text=True).stdout.strip()
    state = f"commit {commit}{' with local changes' if dirty else ''}"
    if build.resolve() != (ROOT / "build").resolve():
        return f"the build folder {build.name}/ given with --build, read by the checkout at {state}"
    return f"the full build at {state} (`make`, then `make check signoff signoff-external signoff-early pending`)"


def short(cell: str) -> str:
    return cell.split("__")[-1]


def listed(names: list[str]) -> str:
    names = [short(name) for name in names]
    return names[0] if len(names) == 1 else f"{', '.join(names[:-1])} and {names[-1]}"


def text(value) -> str:
    """A log line or reason as a table cell."""
    return str(value).replace("|", "\\|")


def verdict(report: dict) -> str:
    if report["passed"]:
        return "pass"
    return f"FAIL: {text(report['error'])}" if "error" in report else "FAIL"


def config_cells(name: str) -> list[str]:
    path = ROOT / "signoff" / f"{name}.toml"
    if not path.is_file():
        fail(f"{path} is missing")
    return tomllib.loads(path.read_text())["library"]["cells"]


# Verdicts

def sta_pair_verdict(report: Fields) -> str:
    if "error" in report:
        return verdict(report)
    worst = report["worst"]
    ratio = number(worst["ratio"], report.path, "worst.ratio")
    return (f"{verdict(report)}, worst {ratio:.2g} of the bound ({report['bound_pct']:g}% or "
            f"{report['bound_ps']:g} ps) at {short(worst['cell'])} {worst['arc']}, {worst['bound']}")


def verdict_rows(build: Path, kit_name: str) -> list[str]:
    config = KITS[kit_name][1]
    rows = []
    for corner in CORNERS:
        checks = ["heldout", "cpin_ac"] + (["kit-median"] if corner == "tt" else []) + ["early-release"]
        for check in checks:
            report = load(build / f"check/{kit_name}/{corner}/{check}.json")
            rows.append(f"| make check | {check} at {corner} | {verdict(report)} |")
        report = load(build / f"check/{kit_name}/{corner}/sta-pair.json")
        rows.append(f"| make check | sta-pair at {corner} | {text(sta_pair_verdict(report))} |")
    rows.append(f"| make signoff | signoff run signoff/{config}.toml | "
                f"{text(last_line(build / f'signoff.{config}.log'))} |")
    rows.append(f"| make signoff-external | arcs on the external rendering | "
                f"{text(external_arcs(build / f'signoff.{config}.external.log'))} |")
    rows.append(f"| make signoff-early | liberty on the early rendering | "
                f"{text(early_liberty(build / f'signoff.{config}.early.log'))} |")
    rows.append(f"| make pending | the gate on the rows of signoff/{config}.toml and our own | "
                f"{text(pending_verdict(build / 'pending.log', f'signoff/{config}.toml'))} |")
    return rows


# Against the kit at tt

def against_kit(build: Path, kit_name: str, kit) -> list[str]:
    config = KITS[kit_name][1]
    shipped = kit.nearest_liberty(kit.corner("tt")).name
    path = build / f"signoff/{config}-total/report.json"
    report = load(path)
    kind, median = signoff_figure(report["figures"], path)
    limit = signoff_limit(report, kind, path)
    outcome = report["verdict"]
    lines = ["### Against the kit at tt", "",
             f"Signoff's reference check simulates the {kind} netlists and puts the median error of our tt "
             f"delays and slews against the tables of {shipped} at {median:.2f}% (limit {limit:g}%), comparing "
             f"at equal index. Its verdict was SIGNOFF {outcome}"
             + (", so every failed item stands on signoff/pending." if outcome == "OPEN" else "."), ""]

    kit_median = load(build / f"check/{kit_name}/tt/kit-median.json")
    lines += ["Signoff compares the two libraries at equal index. Both index by total net capacitance, each "
              "with its own output capacitance."]
    if "median_external_pct" not in kit_median:
        return lines + ["", f"Our own check at equal external load did not run: {kit_median['error']}"]
    if kit_median["kit_library"] != shipped:
        fail(f"{kit_median.path} compared against {kit_median['kit_library']}, but the kit's Liberty "
             f"nearest to tt is {shipped}")
    capacitance = kit_median["pin_capacitance"]
    larger = all(ours > theirs for item in capacitance.values()
                 for ours, theirs in zip(item["ours_fF"], item["kit_fF"]))
    lines[-1] += (" Ours (measured with the driver off) is the larger for every cell and edge here, so equal "
                  "index means less external load in ours." if larger else
                  " The two differ (table below), so equal index means unequal external load.")
    lines[-1] += " Our own check compares at equal external load instead."
    lines += ["", f"The limit of {kit_median['limit_pct']:g}% holds the median over the entries of all cells "
              f"pooled, and each cell's own median is given beside it. Verdict: {verdict(kit_median)}.", "",
              "| cell | entries | median at equal external load | median at equal index | "
              "our C_pin rise/fall (fF) | kit C_pin rise/fall (fF) |",
              "|---|---|---|---|---|---|"]
    for name, item in sorted(kit_median["cells"].items()):
        ours, theirs = capacitance[name]["ours_fF"], capacitance[name]["kit_fF"]
        lines.append(f"| {short(name)} | {item['entries']} | {item['median_external_pct']:.2f}% | "
                     f"{item['median_index_pct']:.2f}% | {ours[0]:.2f} / {ours[1]:.2f} | "
                     f"{theirs[0]:.2f} / {theirs[1]:.2f} |")
    lines.append(f"| all, pooled | {kit_median['entries']} | {kit_median['median_external_pct']:.2f}% | "
                 f"{kit_median['median_index_pct']:.2f}% | | |")

    missing = kit_median["not_in_kit"]
    if not missing:
        lines += ["", "Every table of ours has its counterpart in the kit."]
    else:
        lines += ["", "These tables of ours have no counterpart in the kit, so they are not compared:", ""]
        for name, keys in sorted(missing.items()):
            tables = []
            for key in keys:
                related, arc, table = key.split("/")
                tables.append(f"{arc} {table} from {related}")
            lines.append(f"- {short(name)}: {', '.join(tables)}")
    return lines


# Disable tables at tt

@dataclass
class DisableComparison:
    rows: list[tuple[str, float, float, float]] = field(default_factory=list)   # table, slew, ours, kit
    unmatched: int = 0          # kit slews with no equal point in our index
    kit_slews: int = 0
    ours_only: list[str] = field(default_factory=list)
    kit_only: list[str] = field(default_factory=list)


def disable_tables(lib_cell) -> dict:
    """A cell's disable tables by name (cell_rise, cell_fall), whichever disable type carries them."""
    found = {}
    for pin in lib_cell.pins.values():
        for arc in pin.timing:
            if arc.timing_type not in DISABLE_TYPES:
                continue
            for name in DISABLE_TABLES:
                table = getattr(arc, name)
                if table is None:
                    continue
                if name in found:
                    fail(f"{lib_cell.name} has two disable {name} tables")
                found[name] = table
    return found


def compare_disable(ours: dict, theirs: dict) -> DisableComparison:
    """Our first load point against the kit's, at the kit's slews that our index holds."""
    result = DisableComparison(ours_only=sorted(set(ours) - set(theirs)),
                               kit_only=sorted(set(theirs) - set(ours)))
    for name in sorted(set(ours) & set(theirs)):
        table, reference = ours[name], theirs[name]
        for slew, row in zip(reference.index_1_si, reference.values_si):
            result.kit_slews += 1
            index = next((i for i, value in enumerate(table.index_1_si)
                          if math.isclose(value, slew, rel_tol=SLEW_MATCH)), None)
            if index is None:
                result.unmatched += 1
                continue
            result.rows.append((name, slew, table.values_si[index][0], row[0]))
    return result


def disable_section(build: Path, kit_name: str, kit) -> list[str]:
    shipped = kit.nearest_liberty(kit.corner("tt"))
    library = build / f"lib/{kit_name}/tt/mebus_{kit_name}_tt.lib"
    lines = ["### Disable tables at tt beside the kit's", "",
             "Our disable arcs are loaded by ten times the cell's own on-resistance, with no external "
             "capacitance, and timed to the last crossing of a 10% move toward the resistor's rail. The kit does not "
             "state its definition. Both columns are "
             "the first load point of their table, at the kit's slews that our own slew index holds.", "",
             "| cell | edge | slew (ps) | ours (ps) | kit (ps) |", "|---|---|---|---|---|"]
    notes, unmatched, kit_slews = [], 0, 0
    for cell in sorted(load(build / f"lib/{kit_name}/tt/char_summary.json")["cells"]):
        comparison = compare_disable(disable_tables(read_cell(library, cell)),
                                     disable_tables(read_cell(shipped, cell)))
        for name, slew, ours, theirs in comparison.rows:
            lines.append(f"| {short(cell)} | {name} | {slew * 1e12:.1f} | {ours * 1e12:.1f} | {theirs * 1e12:.1f} |")
        unmatched += comparison.unmatched
        kit_slews += comparison.kit_slews
        for name in comparison.ours_only:
            notes.append(f"The kit has no disable {name} table for {short(cell)}, so ours is not shown.")
        for name in comparison.kit_only:
            notes.append(f"Our {short(cell)} has no disable {name} table, so the kit's is not shown.")
    if kit_slews == 0:
        fail(f"no disable table of {library} has a counterpart in {shipped.name}")
    lines += ["", f"Of the kit's {kit_slews} table slews, {unmatched} have no equal point in our index and are "
              "not shown." if unmatched else f"All {kit_slews} of the kit's table slews are points of our index."]
    return lines + notes


# Held-back table check

def arc_key(key: str) -> tuple[str, str, str]:
    """Arc type, table and rendering of a per_arc key (cell/comb_rise/delay, cell/en_rise/slew/early)."""
    parts = key.split("/")
    kind = parts[1].split("_")[0] if len(parts) > 1 else ""
    if kind not in ARC_TYPES or len(parts) != (4 if kind == "en" else 3):
        fail(f"the per_arc key {key!r} is neither cell/kind/table nor cell/en_kind/table/rendering")
    rendering = parts[3] if kind == "en" else "both"
    if rendering not in ("both",) + RENDERINGS:
        fail(f"the per_arc key {key!r} names no rendering of {', '.join(RENDERINGS)}")
    return ARC_TYPES[kind], parts[2], rendering


def worst_per_type(per_arc: dict) -> dict:
    """The item of largest ratio to the bound for each arc type, table and rendering."""
    worst = {}
    for key, item in per_arc.items():
        group = arc_key(key)
        if group not in worst or item["ratio"] > worst[group]["ratio"]:
            worst[group] = item
    return worst


def group_order(group: tuple[str, str, str]) -> tuple[str, str, int]:
    arc, table, rendering = group
    return arc, table, (("both",) + RENDERINGS).index(rendering)


def rendering_text(rendering: str) -> str:
    return "both renderings" if rendering == "both" else f"{rendering} rendering"


def where(worst: dict) -> str:
    """Where a held-back worst lies, as a table cell."""
    rendering = "" if worst["rendering"] == "both" else f" ({worst['rendering']})"
    history = ", whole history" if worst["source"] == "prefix" else ""
    return (f"{short(worst['cell'])} {worst['kind']} {worst['key']}{rendering}, {worst['slew_ps']:.0f} ps, "
            f"{worst['load_fF']:.1f} fF{history}")


def source_of(item: dict, path: Path) -> str:
    if item["source"] not in SOURCES:
        fail(f"{path}: an enable point of {item['cell']} {item['kind']} has source {item['source']!r}, "
             f"not one of {', '.join(SOURCES)}")
    return item["source"]


def table_ratio(item: dict, rendering: str, path: Path) -> float:
    """An enable point's larger ratio to the bound in delay and slew, for one rendering's table."""
    return max(number(item[key][f"{rendering}_ratio"], path, f"{key}.{rendering}_ratio")
               for key in ("delay", "slew_out"))


def worse_table(item: dict, path: Path) -> tuple[float, str]:
    """The larger of the late and the early table's ratio to the bound, in delay or slew, and which."""
    found = [(number(item[key][f"{rendering}_ratio"], path, f"{key}.{rendering}_ratio"), f"{rendering} {label}")
             for key, label in (("delay", "delay"), ("slew_out", "slew")) for rendering in RENDERINGS]
    return max(found, key=lambda pair: pair[0])


def starts(figures: dict) -> str:
    return " / ".join(f"{figures[name] * 1e12:.2f}" for name in ("dc", "driven") + RENDERINGS)


def enable_rows(corner: str, held: Fields) -> tuple[list[str], str]:
    """A table row per point run with the whole driven history, and one row counting the table decks' points."""
    rows, deck_points = [], []
    for item in held["enable"]:
        if source_of(item, held.path) == "rows":
            deck_points.append(item)
            continue
        ratio, which = worse_table(item, held.path)
        rows.append(f"| {corner} | {short(item['cell'])} {item['kind']} | {item['slew'] * 1e12:.1f} | "
                    f"{item['load'] * 1e15:.3f} | {starts(item['delay'])} | {starts(item['slew_out'])} | "
                    f"{item['v_out_at_edge']:.3f} | {ratio:.2f} ({which}) |")
    if not deck_points:
        return rows, f"| {corner} | none | | |"
    late, early = (max(table_ratio(item, rendering, held.path) for item in deck_points) for rendering in RENDERINGS)
    return rows, f"| {corner} | {len(deck_points)} | {late:.2f} | {early:.2f} |"


def release_row(corner: str, item: dict) -> str:
    delay, slew = item["delay"], item["slew_out"]
    slower = [name for name, part in (("delay", delay), ("slew", slew)) if part["slower"]]
    flag = f"yes ({', '.join(slower)})" if item["slower"] else "no"
    return (f"| {corner} | {short(item['cell'])} {item['kind']} | {item['slew'] * 1e12:.1f} | "
            f"{item['load'] * 1e15:.3f} | {delay['at_ramp'] * 1e12:.2f} / {delay['early_release'] * 1e12:.2f} | "
            f"{slew['at_ramp'] * 1e12:.2f} / {slew['early_release'] * 1e12:.2f} | {flag} |")


def release_verdict(report: Fields) -> str:
    """The early-release check of one corner: its verdict, its misses and how signoff/pending lists them."""
    if "error" in report:
        return verdict(report)

    def arcs(pairs) -> str:
        return ", ".join(f"{short(cell)} {kind}" for cell, kind in pairs)

    line = f"{verdict(report)}, {len(report['misses'])} of {report['points']} points slower"
    if report["misses"]:
        line += f" ({arcs(report['misses'])})"
    if report["unlisted"]:
        line += f", not in signoff/pending: {arcs(report['unlisted'])}"
    if report["stale"]:
        line += f", listed in signoff/pending but not slower: {arcs(report['stale'])}"
    return text(line)


def left_out_row(corner: str, key: str, item: dict, path: Path) -> str:
    parts = key.split("/")
    if len(parts) != 2:
        fail(f"{path}: the left_out key {key!r} is not cell/kind")
    cell, kind = parts
    worst = item["worst"]
    table = (f"{worst['percent']:+.2f}% ({worst['key']}, {rendering_text(worst['rendering'])})" if worst
             else "no point")
    if kind.startswith("en_"):
        history = str(sum(1 for entry in item["enable"] if source_of(entry, path) == "prefix"))
    else:
        history = "not an enable arc"
    return f"| {corner} | {short(cell)} {kind} | {item['points']} | {table} | {history} |"


def held_back(build: Path, kit_name: str) -> list[str]:
    reports = {}
    for corner in CORNERS:
        folder = build / f"check/{kit_name}/{corner}"
        reports[corner] = (load(folder / "heldout.json"), load(folder / "cpin_ac.json"),
                           load(folder / "early-release.json"))
    bounds = sorted({held["bound"] for held, _, _ in reports.values() if "error" not in held})
    intro = ("Every output table at points off the grid in both axes and in the last interval, against direct "
             "ngspice runs of a fresh netlist.")
    if bounds:
        intro += f" The bound is {bounds[0]}." if len(bounds) == 1 else f" The bounds are {'; '.join(bounds)}."
    intro += (" Each rendering is judged on its own enable tables and on the tables it shares with the other, "
              "and its worst is given as a ratio to the bound beside the overall worst.")
    lines = ["### Held-back table check", "", intro, "",
             "| corner | points | worst error | at | ratio to bound | late rendering | early rendering | "
             "cpin_ac (charge against AC) |",
             "|---|---|---|---|---|---|---|---|"]
    per_arc_rows, limit_rows, history_rows, deck_rows, release_rows, release_verdicts, left_rows = \
        [], [], [], [], [], [], []
    aheads = set()
    for corner, (held, cpin, release) in reports.items():
        if "error" in cpin:
            capacitance = f"did not run: {text(cpin['error'])}"
        else:
            capacitance = ", ".join(
                f"{short(name)} {row['charge_fF']:.2f} fF against {row['ac_fF']:.2f} fF "
                f"({row['error_pct']:+.1f}%; mid-rail alone {row['mid_rail_fF']:.2f} fF)"
                for name, row in cpin["cells"].items())
        release_verdicts.append(f"| {corner} | {release_verdict(release)} |")
        if "error" in held:
            lines.append(f"| {corner} | did not run: {text(held['error'])} | | | | | | {capacitance} |")
            continue
        worst = held["worst"]
        renderings = [f"{held['renderings'][name]['ratio']:.2f} at {where(held['renderings'][name])}"
                      for name in RENDERINGS]
        lines.append(f"| {corner} | {held['points']} | {worst['percent']:+.2f}% ({worst['error_ps']:+.2f} ps) | "
                     f"{where(worst)} | {worst['ratio']:.2f} | {' | '.join(renderings)} | {capacitance} |")

        for group, item in sorted(worst_per_type(held["per_arc"]).items(), key=lambda pair: group_order(pair[0])):
            arc, table, rendering = group
            per_arc_rows.append(f"| {corner} | {arc} | {table} | {rendering} | {item['percent']:+.2f}% | "
                                f"{item['error_ps']:+.2f} ps |")

        for item in held["max_capacitance"]:
            kind, value = max(item["transitions"].items(), key=lambda pair: pair[1])
            rule = "slew reaches max_transition" if item["reached"] else "largest index point"
            limit_rows.append(f"| {corner} | {short(item['cell'])} | {rule} | {item['load'] * 1e15:.2f} | "
                              f"{item['slew'] * 1e12:.0f} | {kind} {value * 1e12:.1f} | "
                              f"{item['max_transition'] * 1e12:.0f} |")

        prefix_rows, deck_row = enable_rows(corner, held)
        history_rows += prefix_rows
        deck_rows.append(deck_row)

        release_rows += [release_row(corner, item) for item in held["early_release"]]
        aheads |= {number(item["ahead"], held.path, "early_release.ahead") for item in held["early_release"]}

        for key, item in sorted(held["left_out"].items()):
            left_rows.append(left_out_row(corner, key, item, held.path))

    lines += ["", "Worst held-back error per arc type. Enable tables differ between the renderings and are given "
              "once for each, every other table once for both.", "",
              "| corner | arc type | table | rendering | worst | in ps |", "|---|---|---|---|---|---|"] + per_arc_rows
    lines += ["", "#### max_capacitance", "",
              "max_transition is the largest slew of each corner's own index. max_capacitance is where the "
              "slowest output slew reaches it, or the largest index point where it never does. One held-back "
              "run at max_capacitance confirms it, at the input slew whose tables give the largest output "
              "slew there.", "",
              "| corner | cell | rule | external load (fF) | input slew (ps) | simulated slew (ps) | "
              "max_transition (ps) |", "|---|---|---|---|---|---|---|"] + limit_rows
    lines += ["", "#### Enable arcs from two starts", "",
              "Every enable point is characterised from two starts. The DC start is the operating point with the "
              "output held at the opposite rail. In the driven history the cell drives the opposite level, is "
              "disabled and sees its data pin move, while the output is held through the cell's own "
              "on-resistance until the enable ramp starts. The main library (late) takes the larger delay and "
              "the larger slew of the two starts at each point, and mebus_KIT_CORNER.early.lib (early) takes "
              "the smaller. Every other table is the same in both.", "",
              "The held-back check runs both starts at every enable point and judges each table against its "
              "own start, the late table against the larger figure and the early table against the smaller, "
              "to the bound of the check. In the table decks the driven start begins from the history's node "
              "voltages. The points below run the whole driven history instead, at four points of every enable "
              "table (three on its diagonal, and the slowest input slew with the smallest load) and at the "
              "points named in DISPUTED in mebus/check/heldout.py. Delay and slew are given as DC start / "
              "driven history / late table / early table, in ps, and the last column is the larger of the two "
              "tables' ratios to the bound.", "",
              "| corner | arc | input slew (ps) | external load (fF) | delay | slew | Z before the edge (V) | "
              "worst ratio to bound |", "|---|---|---|---|---|---|---|---|"]
    lines += history_rows or ["| none | | | | | | | |"]
    lines += ["", "The enable points of the table decks, with each table's worst ratio to the bound in delay or "
              "slew:", "", "| corner | points | late table | early table |", "|---|---|---|---|"] + deck_rows
    lead = " or ".join(f"{ahead * 1e9:g} ns" for ahead in sorted(aheads))
    lines += ["", "#### Hold released early", "",
              "The driven history releases its hold when the enable ramp starts. At the slowest input slew with "
              "the smallest load it is also run with the hold released "
              f"{lead + ' ' if lead else ''}ahead of the ramp. "
              "That must give no slower edge, or the ramp's start is not the slowest handover between two "
              "drivers. A release that is slower by more than 1% or 0.5 ps in delay or slew must stand in "
              "signoff/pending as mebus:early-release:KIT/CORNER/CELL/KIND, and the early-release check fails "
              "on any that does not, or on a row whose arc no longer misses.", "",
              "| corner | arc | input slew (ps) | external load (fF) | delay at the ramp / released early (ps) | "
              "slew at the ramp / released early (ps) | slower |", "|---|---|---|---|---|---|---|"]
    lines += release_rows or ["| none | | | | | | |"]
    lines += ["", "| corner | early-release |", "|---|---|"] + release_verdicts
    lines += ["", "#### Arcs left out", "",
              "The libraries leave out the arcs that signoff/pending names under mebus:omitted, each with its "
              "reason. The held-back check still measures them against the cells' JSON, an enable arc in both "
              "renderings, and keeps them out of the tables above. The last column counts the points run with "
              "the whole driven history.", "",
              "| corner | arc | held-back points | worst table error | whole-history points |",
              "|---|---|---|---|---|"] + (left_rows or ["| none | | | | |"])
    return lines


# Runs and time

def read_profiles(folder: Path) -> list[dict]:
    """The figures of every bench/profile JSON in the folder."""
    if not folder.is_dir():
        fail(f"{folder} is not a folder of profiles")
    paths = sorted(folder.glob("*.json"))
    if not paths:
        fail(f"{folder} holds no profile (*.json)")
    profiles = []
    for path in paths:
        data = load(path)
        if data["kit"] not in KITS:
            fail(f"{path}: kit {data['kit']!r} is not one of {', '.join(KITS)}")
        if data["corner"] not in CORNERS:
            fail(f"{path}: corner {data['corner']!r} is not one of {', '.join(CORNERS)}")
        total = data["total"]
        profiles.append({"kit": data["kit"], "cell": data["cell"], "corner": data["corner"],
                         "revision": str(data["revision"]),
                         "make_cpu_s": number(data["make_cpu_s"], path, "make_cpu_s"),
                         "ngspice_cpu_s": number(total["ngspice_cpu_s"], path, "total.ngspice_cpu_s"),
                         "transients": number(total["transients"], path, "total.transients"),
                         "model_loads": number(total["model_loads"], path, "total.model_loads")})
    return profiles


def runs_and_time(build: Path, kit_name: str, kit, profiles: list[dict] | None) -> list[str]:
    lines = ["### Runs and time", "",
             "One char call per corner characterises every cell of the kit, so these figures are for all "
             "cells together. A deck found in the cache counts as cached and adds no model load or transient.",
             "", "| corner | grid of each kind (slews x loads, slews of a disable kind) | decks | cached | model loads | transients | wall time (s) |",
             "|---|---|---|---|---|---|---|"]
    for corner in CORNERS:
        summary = load(build / f"lib/{kit_name}/{corner}/char_summary.json")
        grid = "; ".join(f"{short(name)} " + ", ".join(f"{kind} {slews}x{loads}" if loads else f"{kind} {slews}"
                                                        for kind, (slews, loads) in kinds.items())
                         for name, kinds in summary["grid"].items())
        lines.append(f"| {corner} | {grid} | {summary['decks']} | {summary['cached']} | "
                     f"{summary['model_loads']} | {summary['transients']} | {summary['wall_s']} |")

    lines += ["", "CPU per cell-corner comes from bench/profile, which runs `make check-KIT-CORNER` for one cell "
              "in its own copy of the project from an empty cache, so each row names the revision it ran. "
              "Transients and model loads count the characterisation and the check together, like the CPU."]
    rows = sorted((item for item in profiles or [] if item["kit"] == kit_name),
                  key=lambda item: (item["cell"], CORNERS.index(item["corner"]), item["revision"]))
    if not rows:
        lines += ["", f"{KITS[kit_name][0]} was not profiled in this run."]
    else:
        lines += ["", "| cell | corner | make CPU (min) | ngspice CPU (min) | transients | model loads | revision |",
                  "|---|---|---|---|---|---|---|"]
        for item in rows:
            revision = re.sub(r"\b([0-9a-f]{7})[0-9a-f]{33}\b", r"\1", item["revision"])
            lines.append(f"| {short(item['cell'])} | {item['corner']} | {item['make_cpu_s'] / 60:.1f} | "
                         f"{item['ngspice_cpu_s'] / 60:.1f} | {item['transients']} | {item['model_loads']} | "
                         f"{revision} |")

    lines += ["", "At each corner characterisation takes its thresholds and units from the kit's shipped Liberty "
              "nearest in supply and temperature, and at tt the kit comparison reads its tables:", "",
              "| corner | shipped Liberty |", "|---|---|"]
    for corner in CORNERS:
        lines.append(f"| {corner} | {kit.nearest_liberty(kit.corner(corner)).name} |")
    return lines


# One kit

def kit_section(build: Path, kit_name: str, profiles: list[dict] | None) -> list[str]:
    title, config = KITS[kit_name]
    kit = get_kit(kit_name)
    full, sample = config_cells(config), config_cells(f"{config}_sample")
    held = "which holds the same cells" if sorted(full) == sorted(sample) else f"which holds {listed(sample)} only"
    lines = [f"## {title}", "",
             f"The full configuration is signoff/{config}.toml, with {listed(full)}. "
             f"CI signs off the sample instead (signoff/{config}_sample.toml), {held}.", "",
             "### Verdicts", "", "| step | what | verdict |", "|---|---|---|"]
    lines += verdict_rows(build, kit_name)
    for part in (against_kit(build, kit_name, kit), disable_section(build, kit_name, kit),
                 held_back(build, kit_name), runs_and_time(build, kit_name, kit, profiles)):
        lines += [""] + part
    return lines + [""]


# Bus nets

def nets_section(build: Path) -> list[str]:
    ac = load(build / "check/nets/ac-moments.json")
    nets = load(build / "check/nets/net-check.json")
    lines = ["## Bus nets", "",
             "The case nets of tests/cases belong to no kit, and their checks need no library.", "",
             "| step | what | verdict |", "|---|---|---|",
             f"| make check | ac-moments | {verdict(ac)} |", f"| make check | net-check | {verdict(nets)} |"]

    if "nets" not in ac:
        fail(f"{ac.path}: the AC moment check did not run: {ac.get('error', 'no report')}")
    bounds = ac["bounds"]["error_pct"]
    lines += ["", "### Moments against ngspice AC", "",
              "y1, y2 and y3 at the driving pin of every case net, from our SPEF reader and recursion, against "
              "a least-squares fit to ngspice's AC admittance of the independent SPICE copy. The bounds are "
              f"{bounds['y1']:g}% (y1), {bounds['y2']:g}% (y2) and {bounds['y3']:g}% (y3). The errors are mebus "
              "against ngspice, in percent.", "",
              "| net | y1 (fF) | y1 error | y2 error | y3 error |", "|---|---|---|---|---|"]
    for name, row in ac["nets"].items():
        lines.append(f"| {name} | {row['y1']['mebus'] * 1e15:.3f} | {row['y1']['error_pct']:+.2g}% | "
                     f"{row['y2']['error_pct']:+.2g}% | {row['y3']['error_pct']:+.2g}% |")

    if "nets" not in nets or not nets["nets"]:
        fail(f"{nets.path}: the net check did not run: {nets.get('errors') or nets.get('error', 'no report')}")
    lines += ["", "### Capacitance and Elmore delays against OpenSTA", "",
              "Our total net capacitance and our Elmore delay from the driving pin to every sink (with the "
              "sink pins' capacitances from the kit's shipped Liberty) against OpenSTA reading the same SPEF "
              "(report_net and find_elmore), and against a hand sum by the path-resistance formula from the "
              f"case generator. The bound is {nets['bound_pct']:g}%. OpenSTA counts only input pins as loads "
              "of a bus net, so the disabled drivers' Z pins are held to the hand sum alone.", "",
              "| net | C (fF) | against OpenSTA | against hand | Elmore delays | worst Elmore error |",
              "|---|---|---|---|---|---|"]
    for name, row in nets["nets"].items():
        cap = row["capacitance"]
        errors = [abs(value) for item in row["elmore"].values() for value in item["error_pct"].values()]
        if not errors:
            fail(f"{nets.path}: net {name} has no Elmore delay")
        lines.append(f"| {name} | {cap['mebus'] * 1e15:.3f} | {cap['error_pct']['opensta']:+.2g}% | "
                     f"{cap['error_pct']['hand']:+.2g}% | {len(row['elmore'])} | {max(errors):.2g}% |")
    return lines


def main(argv: list[str]) -> int:
    parser = argparse.ArgumentParser(prog="tools/results.py", description="Write doc/results.md from a full build.")
    parser.add_argument("note", nargs="?", help="a sentence about the run, placed after its name")
    parser.add_argument("--build", type=Path, default=ROOT / "build", help="the build folder to read")
    parser.add_argument("--out", type=Path, default=ROOT / "doc" / "results.md")
    parser.add_argument("--profiles", type=Path, help="a folder of bench/profile --json files")
    args = parser.parse_args(argv)

    profiles = read_profiles(args.profiles) if args.profiles else None
    note = f" {args.note}" if args.note else ""
    titles = " and ".join(title for title, _ in KITS.values())
    lines = ["# Results", "",
             f"Generated by tools/results.py from {run_name(args.build)}.{note} The tri-state drivers of "
             f"{titles} were characterised at {', '.join(CORNERS[:-1])} and {CORNERS[-1]}. Every figure below "
             "comes from that run" + (", except the CPU profiles, which name their own." if profiles else "."), ""]
    try:
        for kit_name in KITS:
            lines += kit_section(args.build, kit_name, profiles)
    except (KitError, LibertyError) as error:
        fail(str(error))
    lines += nets_section(args.build)

    args.out.write_text("\n".join(lines) + "\n")
    print(f"wrote {args.out}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
