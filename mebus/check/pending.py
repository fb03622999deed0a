"""Gate on signoff/pending: a row that covers an accuracy check needs a passing stand-in."""

from __future__ import annotations

import argparse
import json
import re
import sys
from dataclasses import dataclass
from pathlib import Path

CORNERS = ("tt", "sleep", "sense")
TABLE_KINDS = ("delay", "slew")
OWN_ACCURACY = ("heldout", "paths", "stage", "kit-median", "ac-moments", "net-check")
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


def accuracy_check(row: Row) -> str | None:
    if glob_matches(row.check, "reference"):
        return "kit median (reference)"
    if glob_matches(row.check, "arcs") and may_name_table(row.item):
        return "delay or slew table (arcs)"
    if glob_matches(row.name, "mebus"):
        for area in OWN_ACCURACY:
            if glob_matches(row.check, area):
                return f"own gate ({area})"
    return None


def corners_of(row: Row) -> tuple[str, ...]:
    named = tuple(corner for corner in CORNERS if corner in row.item.split("/"))
    return named or CORNERS


def fold(name: str) -> str:
    return name.lower().replace("-", "_")


def kit_of(row: Row) -> str | None:
    """The signoff configuration a key names, folded; None for the project's own keys or a wildcard."""
    if row.name == "mebus" or "*" in row.name:
        return None
    return fold(row.name)


def result_files(results: Path, stand_in: str, corner: str, kit: str | None) -> list[Path]:
    found = sorted(results.glob(f"**/{corner}/{stand_in}.json"))
    if kit is None:
        return found
    # A configuration may carry a variant (sky130a-dense), so the kit folder is a prefix.
    return [path for path in found if kit == fold(path.parent.parent.name) or kit.startswith(fold(path.parent.parent.name) + "_")]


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


def judge(row: Row, covers: str, results: Path) -> Verdict:
    if not row.reason.startswith("tool:"):
        return Verdict(row, covers, False, "an accuracy check can stand here only under a 'tool:' reason")

    names = STAND_IN.findall(row.reason)
    if not names:
        return Verdict(row, covers, False, "the reason names no 'stand-in: NAME'")

    kit = kit_of(row)
    seen = []
    for name in names:
        for corner in corners_of(row):
            files = result_files(results, name, corner, kit)
            if not files:
                where = f"{kit} at {corner}" if kit else corner
                return Verdict(row, covers, False, f"stand-in {name} has no result for {where} under {results}")
            for path in files:
                problem = read_result(path, name)
                if problem:
                    return Verdict(row, covers, False, problem)
                seen.append(str(path.relative_to(results).with_suffix("")))
    return Verdict(row, covers, True, "stand-in passed: " + ", ".join(seen))


def gate(path: Path, results: Path) -> list[Verdict]:
    verdicts = []
    for row in read_rows(path):
        covers = accuracy_check(row)
        if covers:
            verdicts.append(judge(row, covers, Path(results)))
    return verdicts


def main(argv: list[str] | None = None) -> int:
    parser = argparse.ArgumentParser(prog="python3 -m mebus.check.pending")
    parser.add_argument("pending", type=Path)
    parser.add_argument("--results", type=Path, default=Path("build/check"))
    args = parser.parse_args(argv)

    # The list is shown as written. read_rows reports a file it cannot read.
    print(f"== {args.pending}")
    try:
        print(args.pending.read_text().rstrip("\n") + "\n")
    except (OSError, UnicodeDecodeError):
        pass

    try:
        verdicts = gate(args.pending, args.results)
    except PendingError as error:
        print(f"pending gate FAIL: {error}")
        return 1

    for verdict in verdicts:
        mark = "pass" if verdict.passed else "FAIL"
        print(f"{mark}  {verdict.row.key}  covers {verdict.covers}: {verdict.text}")
    failed = sum(not verdict.passed for verdict in verdicts)
    if failed:
        print(f"pending gate FAIL: {failed} of {len(verdicts)} accuracy rows lack a passing stand-in")
        return 1
    print(f"pending gate PASS: {len(verdicts)} accuracy rows, each with a passing stand-in")
    return 0


if __name__ == "__main__":
    sys.exit(main())
