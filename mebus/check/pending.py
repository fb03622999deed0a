"""Gate on signoff/pending: no accuracy check may stand on the list."""

from __future__ import annotations

import argparse
import json
import re
import sys
import tomllib
from dataclasses import dataclass
from pathlib import Path

CORNERS = ("tt", "sleep", "sense")
TABLE_KINDS = ("delay", "slew")

# The project's own accuracy gates, each named as its results JSON names it ("check")
GATES = ("heldout", "kit-median", "cpin_ac", "ac-moments", "net-check",
         "timed-paths", "stage-check", "pi-driver", "stage-two-pole")

# Checks that mebus check runs and writes results for (mebus/check/run.py). A row
# never lists one of them as not built, whatever a results folder holds.
BUILT = ("heldout", "cpin_ac", "kit-median", "early-release", "sta-pair", "ac-moments", "net-check")
UNBUILT = "unbuilt"

# The one own check that may stand in for each kind of signoff check
STAND_INS = {"reference": "kit-median", "arcs": "heldout"}
KINDS = {"reference": "signoff's reference check", "arcs": "signoff's arcs delay and slew items"}

SEGMENT = object()
ANY = object()
STAND_IN = re.compile(r"stand-in:\s*([A-Za-z0-9_-]+)")


class PendingError(Exception):
    pass


@dataclass(frozen=True)
class Row:
    line: int
    key: str
    name: str
    check: str
    item: str
    reason: str


@dataclass(frozen=True)
class Verdict:
    row: Row
    covers: str
    passed: bool
    text: str
    unbuilt: bool = False
    judged: bool = True


def read_rows(path: Path) -> list[Row]:
    path = Path(path)
    if not path.is_file():
        raise PendingError(f"{path}: no such file")
    try:
        lines = path.read_text().splitlines()
    except (OSError, UnicodeDecodeError) as error:
        raise PendingError(f"{path} cannot be read ({error})") from error

    rows, problems, seen = [], [], {}
    for number, text in enumerate(lines, start=1):
        stripped = text.strip()
        if not stripped or stripped.startswith("#"):
            continue
        key, reason = (stripped.split(None, 1) + [""])[:2]
        fields = key.split(":", 2)
        if len(fields) < 2 or not fields[0] or not fields[1]:
            problems.append(f"line {number}: '{key}' is not NAME:CHECK or NAME:CHECK:ITEM")
            continue
        if len(reason.split()) < 3:
            problems.append(f"line {number}: {key} needs a reason of three words or more")
            continue
        if key in seen:
            problems.append(f"line {number}: {key} is listed again (first on line {seen[key]})")
            continue
        seen[key] = number
        name, check, item = (fields + [""])[:3]
        rows.append(Row(number, key, name, check, item, reason))

    if problems:
        raise PendingError(f"{path}: " + "; ".join(problems))
    return rows


def glob_matches(pattern: str, text: str) -> bool:
    """Only * is special, and it may span slashes, as in signoff's own keys."""
    return re.fullmatch(".*".join(map(re.escape, pattern.split("*"))), text) is not None


def may_name_table(item: str) -> bool:
    """True when some arcs item CELL/CORNER/KIND/... with KIND delay or slew fits the pattern."""
    if not item:
        return True
    return any(_overlaps(item, [SEGMENT, "/", SEGMENT, "/", *kind, "/", ANY]) for kind in TABLE_KINDS)


def _overlaps(pattern: str, shape: list) -> bool:
    # Walk both patterns at once. A character taken by two wildcards together can be
    # dropped from the common string, so each wildcard only ever takes literals.
    tokens = [ANY if char == "*" else char for char in pattern]
    seen, frontier = set(), [(0, 0)]
    while frontier:
        i, j = frontier.pop()
        if (i, j) in seen:
            continue
        seen.add((i, j))
        if i == len(tokens) and j == len(shape):
            return True
        left = tokens[i] if i < len(tokens) else None
        right = shape[j] if j < len(shape) else None
        if left is ANY:
            frontier.append((i + 1, j))
            if isinstance(right, str):
                frontier.append((i, j + 1))
        if right is ANY or right is SEGMENT:
            frontier.append((i, j + 1))
            if isinstance(left, str) and (right is ANY or left != "/"):
                frontier.append((i + 1, j))
        if isinstance(left, str) and left == right:
            frontier.append((i + 1, j + 1))
    return False


def fold(name: str) -> str:
    return name.lower().replace("-", "_")


def signoff_kinds(row: Row) -> list[str]:
    kinds = []
    if glob_matches(row.check, "reference"):
        kinds.append("reference")
    if glob_matches(row.check, "arcs") and may_name_table(row.item):
        kinds.append("arcs")
    return kinds


def named_in(row: Row, names: tuple[str, ...]) -> list[str]:
    # A bare * in a signoff key ranges over cells, corners and arcs, so it names
    # our checks only in our own keys, where it can mean nothing else.
    own = glob_matches(fold(row.name), "mebus")
    words = [row.name, row.check, *row.item.split("/")]
    named = []
    for name in names:
        for word in words:
            if not word or (word == "*" and not own):
                continue
            if glob_matches(fold(word), fold(name)):
                named.append(name)
                break
    return named


def gates_named(row: Row) -> list[str]:
    return named_in(row, GATES)


def built_named(row: Row) -> list[str]:
    """Built checks that a row lists as not built. Rows such as mebus:early-release:...
    name a built check without claiming it is missing, so only unbuilt rows count."""
    if not glob_matches(fold(row.check), UNBUILT):
        return []
    return named_in(row, BUILT)


def covered(row: Row) -> list[str]:
    """What a row covers among the accuracy checks and built checks; empty for any other row."""
    gates = gates_named(row)
    return ([KINDS[kind] for kind in signoff_kinds(row)] + [f"own gate {name}" for name in gates]
            + [f"built check {name}" for name in built_named(row) if name not in gates])


def corners_of(row: Row) -> tuple[str, ...]:
    named = tuple(corner for corner in CORNERS if corner in row.item.split("/"))
    return named or CORNERS


def own_key(row: Row) -> bool:
    return fold(row.name) == "mebus" or fold(row.name) in map(fold, GATES)


def kit_of(row: Row) -> str | None:
    """The signoff configuration a key names, folded; None for our own keys, a wildcard or a gate's name."""
    if own_key(row) or "*" in row.name:
        return None
    return fold(row.name)


# Configurations

def read_config(path: Path) -> str:
    """The configuration's file name, which signoff matches against the NAME of a row."""
    path = Path(path)
    if not path.is_file():
        raise PendingError(f"{path}: no such configuration")
    try:
        data = tomllib.loads(path.read_text())
    except (OSError, UnicodeDecodeError, tomllib.TOMLDecodeError) as error:
        raise PendingError(f"{path} cannot be read ({error})") from error
    stem = path.name.removesuffix(".toml")
    # signoff gives a row NAME-VARIANT to the run whose name is exactly that, so the
    # variants must carry the file's name for rows to be sorted by file.
    name = data.get("name", stem)
    if not isinstance(name, str) or not (name == stem or name.startswith(stem + "-")):
        raise PendingError(f"{path}: its name {name!r} does not start with '{stem}-', "
                           "so its rows cannot be told from another configuration's")
    return stem


def configurations(folder: Path) -> list[str]:
    """The configurations in a folder. Limits files are only ever included, so they are left out."""
    return sorted(path.name.removesuffix(".toml") for path in Path(folder).glob("*.toml")
                  if not path.name.endswith(".limits.toml"))


def config_of(name: str, configs: list[str]) -> str | None:
    """The configuration whose run sees a row. As in signoff, the file's name covers every
    variant (sky130a covers sky130a-total), and case matters."""
    for config in sorted(configs, key=len, reverse=True):
        if name == config or name.startswith(config + "-"):
            return config
    return None


def kit_folder(path: Path) -> str | None:
    """KIT of KIT/CORNER/NAME.json; None for results that belong to no kit (nets/NAME.json)."""
    if path.parent.name in CORNERS:
        return path.parent.parent.name
    return None


def for_kit(folder: str | None, kit: str | None) -> bool:
    if kit is None or folder is None:
        return True
    # A configuration may carry a variant (sky130a-total), so the kit folder is a prefix.
    return kit == fold(folder) or kit.startswith(fold(folder) + "_")


def result_files(results: Path, stand_in: str, corner: str, kit: str) -> list[Path]:
    found = sorted(results.glob(f"**/{corner}/{stand_in}.json"))
    return [path for path in found if for_kit(path.parent.parent.name, kit)]


def gate_results(results: Path, name: str, kit: str | None) -> list[Path]:
    found = sorted(path for path in results.rglob("*.json") if fold(path.stem) == fold(name))
    return [path for path in found if for_kit(kit_folder(path), kit)]


def read_result(path: Path, stand_in: str) -> str | None:
    """None when the file says the check passed, else why not."""
    try:
        data = json.loads(path.read_text())
    except (OSError, ValueError) as error:
        return f"{path} cannot be read ({error})"
    if not isinstance(data, dict):
        return f"{path} holds no JSON object"
    if data.get("check") != stand_in:
        return f"{path} is the result of check {data.get('check')!r}, not {stand_in!r}"
    if "passed" not in data or not isinstance(data["passed"], bool):
        return f"{path} has no boolean 'passed'"
    if not data["passed"]:
        return f"{path} says the check failed"
    return None


def judge_kind(row: Row, kind: str, results: Path) -> tuple[bool, str]:
    wanted = STAND_INS[kind]
    kit = kit_of(row)
    if kit is None:
        return False, f"'{row.name}' names no signoff configuration, so no kit's {wanted} results can stand in"
    if not row.reason.startswith("tool:"):
        return False, "an accuracy check can stand here only under a 'tool:' reason"

    names = STAND_IN.findall(row.reason)
    if not names:
        return False, "the reason names no 'stand-in: NAME'"
    for name in names:
        if name != wanted:
            return False, f"the stand-in for {KINDS[kind]} is {wanted}, never {name}"

    seen = []
    for corner in corners_of(row):
        files = result_files(results, wanted, corner, kit)
        if not files:
            return False, f"stand-in {wanted} has no result for {kit} at {corner} under {results}"
        for path in files:
            problem = read_result(path, wanted)
            if problem:
                return False, problem
            seen.append(str(path.relative_to(results).with_suffix("")))
    return True, "stand-in passed: " + ", ".join(seen)


def judge_gate(row: Row, name: str, results: Path) -> tuple[bool, str]:
    kit = kit_of(row)
    files = gate_results(results, name, kit)
    if files:
        shown = ", ".join(str(path.relative_to(results)) for path in files)
        return False, f"gate {name} exists and writes results ({shown}), so it cannot stand on the list"
    if name in BUILT:
        return False, f"gate {name} is built and run by mebus check, so it cannot stand on the list"
    if fold(row.check) != UNBUILT:
        return False, f"gate {name} writes no results, so it can stand on the list only as mebus:unbuilt:{name}"
    where = f" for {kit}" if kit else ""
    return True, f"not built: no {name} results{where} under {results}"


def judge(row: Row, results: Path, config: str, configs: list[str]) -> Verdict:
    kinds, gates = signoff_kinds(row), gates_named(row)
    covers = ", ".join(covered(row))
    if "*" in row.name:
        return Verdict(row, covers, False, "an accuracy row must not have '*' in its NAME, "
                                           "since another kit's results would then count")

    # The code alone decides this, so every configuration's run fails the row, even
    # with no results at all for its kit.
    built = built_named(row)
    if built:
        them = "it" if len(built) == 1 else "each"
        return Verdict(row, covers, False, f"{row.key} lists {', '.join(built)} as not built, but mebus check "
                                           f"runs {them}, so the row cannot stand on the list")

    if not own_key(row):
        owner = config_of(row.name, configs)
        if owner is None:
            return Verdict(row, covers, False, f"'{row.name}' names no signoff configuration "
                                               f"({', '.join(configs)}), so no run judges it")
        if owner != config:
            return Verdict(row, covers, True, f"a row of {owner}, judged by the gate after that "
                                              f"configuration's own run", judged=False)

    texts = []
    for kind in kinds:
        passed, text = judge_kind(row, kind, results)
        if not passed:
            return Verdict(row, covers, False, text)
        texts.append(text)
    for name in gates:
        passed, text = judge_gate(row, name, results)
        if not passed:
            return Verdict(row, covers, False, text)
        texts.append(text)
    return Verdict(row, covers, True, "; ".join(texts), unbuilt=not kinds)


def gate(path: Path, results: Path, config: Path) -> list[Verdict]:
    """Judge the accuracy rows of one configuration, and our own, on that configuration's results."""
    rows = [row for row in read_rows(path) if covered(row)]
    name = read_config(config)
    configs = configurations(Path(config).parent)
    results = Path(results)
    if not results.is_dir():
        raise PendingError(f"{results}: no results folder, so no accuracy row can be judged")
    return [judge(row, results, name, configs) for row in rows]


def main(argv: list[str] | None = None) -> int:
    parser = argparse.ArgumentParser(prog="python3 -m mebus.check.pending")
    parser.add_argument("pending", type=Path)
    parser.add_argument("--config", type=Path, required=True,
                        help="the signoff configuration whose rows are judged, as signoff/sky130a_sample.toml")
    parser.add_argument("--results", type=Path, default=Path("build/check"),
                        help="the results folder of that configuration's checks")
    args = parser.parse_args(argv)

    # The list is shown as written. read_rows reports a file it cannot read.
    print(f"== {args.pending}")
    try:
        print(args.pending.read_text().rstrip("\n") + "\n")
    except (OSError, UnicodeDecodeError):
        pass

    try:
        verdicts = gate(args.pending, args.results, args.config)
    except PendingError as error:
        print(f"pending gate FAIL: {error}")
        return 1

    print(f"== accuracy rows of {args.config} and the project's own, on {args.results}")
    for verdict in verdicts:
        mark = "not judged" if not verdict.judged else "pass" if verdict.passed else "FAIL"
        print(f"{mark}  {verdict.row.key}  covers {verdict.covers}: {verdict.text}")
    judged = [verdict for verdict in verdicts if verdict.judged]
    others = len(verdicts) - len(judged)
    skipped = f"; {others} rows of other configurations not judged in this run" if others else ""
    failed = sum(not verdict.passed for verdict in judged)
    if failed:
        print(f"pending gate FAIL: {failed} of {len(judged)} accuracy rows cannot stand on the list{skipped}")
        return 1
    unbuilt = sum(verdict.unbuilt for verdict in judged)
    print(f"pending gate PASS: {len(judged)} accuracy rows, {len(judged) - unbuilt} on a passing "
          f"stand-in and {unbuilt} for gates not built yet{skipped}")
    return 0


if __name__ == "__main__":
    sys.exit(main())


# Arcs left out of the written library

OMITTED_AREA = "omitted"
OMITTABLE = ("en_rise", "en_fall", "dis_high", "dis_low")


def omitted_arcs(path: Path, kit: str, corner: str, cells: list[str] | None = None) -> dict[str, set[str]]:
    """Cell -> edge kinds that rows mebus:omitted:KIT/CORNER/CELL/KIND leave out at one corner,
    for the given cells only when they are named (rows of other cells belong to another set)."""
    found: dict[str, set[str]] = {}
    for row in read_rows(path):
        if row.name != "mebus" or row.check != OMITTED_AREA:
            continue
        parts = row.item.split("/")
        if len(parts) != 4 or not all(parts) or "*" in row.item:
            raise PendingError(f"{path}: line {row.line}: {row.key} is not mebus:omitted:KIT/CORNER/CELL/KIND")
        row_kit, row_corner, cell, kind = parts
        if kind not in OMITTABLE:
            raise PendingError(f"{path}: line {row.line}: {kind} is not one of {', '.join(OMITTABLE)}")
        if row_corner not in CORNERS:
            raise PendingError(f"{path}: line {row.line}: {row_corner} is not a corner")
        if row_kit == kit and row_corner == corner and (cells is None or cell in cells):
            found.setdefault(cell, set()).add(kind)
    return found


# Enable edges that a hold released early made slower

EARLY_RELEASE_AREA = "early-release"


def early_release_rows(path: Path, kit: str, corner: str) -> set[tuple[str, str]]:
    """(cell, kind) of the rows mebus:early-release:KIT/CORNER/CELL/KIND at one corner."""
    found = set()
    for row in read_rows(path):
        if row.name != "mebus" or row.check != EARLY_RELEASE_AREA:
            continue
        parts = row.item.split("/")
        if len(parts) != 4 or not all(parts) or "*" in row.item or parts[3] not in ("en_rise", "en_fall"):
            raise PendingError(f"{path}: line {row.line}: {row.key} is not "
                               "mebus:early-release:KIT/CORNER/CELL/en_rise or en_fall")
        if parts[1] not in CORNERS:
            raise PendingError(f"{path}: line {row.line}: {parts[1]} is not a corner")
        if parts[0] == kit and parts[1] == corner:
            found.add((parts[2], parts[3]))
    return found
