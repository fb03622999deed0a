"""CPU profile of one cell at one corner, characterised and checked from an empty cache."""

from __future__ import annotations

import argparse
import json
import os
import re
import resource
import shlex
import shutil
import subprocess
import sys
import tempfile
import time
from dataclasses import asdict, dataclass
from pathlib import Path

REPOSITORY = Path(__file__).resolve().parents[1]
TIME = Path("/usr/bin/time")
CHARACTERISATION, CHECK = "characterisation", "check"

OTHER_TITLES = {
    "* mebus dc operating points:": "dc",
    "* mebus leakage operating point:": "leakage",
    "* mebus output capacitance by AC admittance:": "cpin_ac",
}
TRANSIENT_TITLE = re.compile(r"\* mebus (\S+) transients:")
# A driven-history state deck is named after the phase that asked for it (state-refine2.0).
TRANSIENT_PHASE = re.compile(r"(grid|refine\d+|fill\d+|disable\d+|heldout|history|history-early|check-state|state)"
                             r"(?:-(?:grid|refine|fill|disable)\d*)?(?:-rerun\d+)?\.\d+")
CHECK_PHASES = {"heldout", "history", "history-early", "check-state", "cpin_ac"}
ANALYSES = {"tran", "op", "ac", "dc"}

INSTANCE = re.compile(r"x\d", re.IGNORECASE)
INCLUDE = re.compile(r'\.include\s+"?([^"\s]+)"?', re.IGNORECASE)
DATA_ROWS = re.compile(r"No\. of Data Rows\s*:\s*(.*)")
DONE = re.compile(r"ngspice-\d+ done")
RUSAGE = {
    "timepoints": re.compile(r"Transient timepoints\s*=\s*(.*)"),
    "analysis": re.compile(r"Transient analysis time\s*=\s*(.*)"),
    "loading": re.compile(r"Netlist loading time\s*=\s*(.*)"),
    "parsing": re.compile(r"Netlist parsing time\s*=\s*(.*)"),
}

WRAPPER = """#!/bin/sh
# ngspice in a run folder is timed into ngspice.time, anything else runs as it is
if [ -f deck.sp ]; then
    exec {time} -f '%U %S %e' -o ngspice.time {real} "$@"
fi
exec {real} "$@"
"""


class ProfileError(Exception):
    pass


@dataclass
class Run:
    folder: str
    phase: str
    stage: str
    transients: int
    instances: int
    time_points: int
    user_s: float
    system_s: float
    wall_s: float
    load_s: float | None = None
    analysis_s: float | None = None
    transient_timepoints: int | None = None

    @property
    def cpu_s(self) -> float:
        return self.user_s + self.system_s


# One run folder

def _number(text: str, kind, where: Path, what: str):
    try:
        value = kind(text.strip())
    except ValueError:
        raise ProfileError(f"{where}: {what} {text.strip()!r} is not a number") from None
    if value < 0:
        raise ProfileError(f"{where}: {what} {value} is negative")
    return value


def phase_of(title: str, where: Path) -> str:
    for start, phase in OTHER_TITLES.items():
        if title.startswith(start):
            return phase
    match = TRANSIENT_TITLE.match(title)
    if match:
        name = TRANSIENT_PHASE.fullmatch(match.group(1))
        if name:
            return name.group(1)
    raise ProfileError(f"{where}: unknown deck title {title!r}")


def read_deck(path: Path) -> tuple[str, list[str], list[str]]:
    """Title, the lines of the netlist and the lines of the .control block."""
    lines = [line.strip() for line in path.read_text().splitlines()]
    if not lines:
        raise ProfileError(f"{path}: empty deck")
    netlist, control, inside = [], [], False
    for line in lines[1:]:
        lower = line.lower()
        if lower == ".control":
            inside = True
        elif lower == ".endc":
            inside = False
        elif inside:
            control.append(line)
        else:
            netlist.append(line)
    return lines[0], netlist, control


def fresh_netlist(path: Path, build: Path) -> bool:
    """A netlist under a check/netlists folder of the build, wherever the check writes its results."""
    if not path.is_relative_to(build):
        return False
    parts = path.relative_to(build).parts
    return any(parts[index:index + 2] == ("check", "netlists") for index in range(len(parts)))


def stage_of(phase: str, netlist: list[str], folder: Path, project: Path) -> str:
    """The check's own dc deck reads the fresh netlists, the characterisation's dc deck the kept ones."""
    if phase in CHECK_PHASES:
        return CHECK
    if phase != "dc":
        return CHARACTERISATION
    build = (project / "build").resolve()
    includes = [(folder / match.group(1)).resolve()
                for match in (INCLUDE.match(line) for line in netlist) if match]
    if not includes:
        raise ProfileError(f"{folder / 'deck.sp'}: a dc deck with no .include line")
    return CHECK if any(fresh_netlist(path, build) for path in includes) else CHARACTERISATION


def read_time(path: Path) -> tuple[float, float, float]:
    if not path.is_file():
        raise ProfileError(f"{path.parent}: no ngspice.time")
    lines = [line for line in path.read_text().splitlines() if line.strip()]
    if len(lines) != 1 or len(lines[0].split()) != 3:
        raise ProfileError(f"{path}: expected one line of user, system and wall seconds")
    user, system, wall = (_number(field, float, path, "time") for field in lines[0].split())
    return user, system, wall


def read_log(path: Path, analyses: int, transient: bool) -> tuple[int, dict]:
    """Time points over the written plots and ngspice's rusage figures, if it printed them."""
    if not path.is_file():
        raise ProfileError(f"{path.parent}: no deck.log")
    lines = [line.strip() for line in path.read_text(errors="replace").splitlines()]
    if not any(DONE.fullmatch(line) for line in lines):
        raise ProfileError(f"{path}: no 'ngspice-NN done' line, so the run did not finish")
    rows = [_number(match.group(1), int, path, "data rows")
            for match in (DATA_ROWS.fullmatch(line) for line in lines) if match]
    if len(rows) != analyses:
        kind = "transients" if transient else "analyses"
        raise ProfileError(f"{path}: {len(rows)} 'No. of Data Rows' lines for {analyses} {kind}")

    # ngspice's counters run over the whole deck, so the last report holds its totals
    found = {}
    for key, pattern in RUSAGE.items():
        values = [match.group(1) for match in (pattern.fullmatch(line) for line in lines) if match]
        if values:
            found[key] = _number(values[-1], int if key == "timepoints" else float, path, key)
    if ("loading" in found) != ("parsing" in found):
        raise ProfileError(f"{path}: rusage prints the netlist loading time without the parsing time, "
                           "or the other way round")
    return sum(rows), found


def read_run(folder: Path, project: Path) -> Run:
    deck = folder / "deck.sp"
    if not deck.is_file():
        raise ProfileError(f"{folder}: a run folder with no deck.sp")
    title, netlist, control = read_deck(deck)
    phase = phase_of(title, deck)
    transient = TRANSIENT_TITLE.match(title) is not None
    words = [line.split()[0].lower() for line in control if line.split()]
    transients = words.count("tran")
    if transient and transients == 0:
        raise ProfileError(f"{deck}: a transient deck with no tran line")
    instances = sum(1 for line in netlist if INSTANCE.match(line))
    if transient and instances == 0:
        raise ProfileError(f"{deck}: a transient deck with no cell instance")
    analyses = transients if transient else sum(1 for word in words if word in ANALYSES)

    user, system, wall = read_time(folder / "ngspice.time")
    points, usage = read_log(folder / "deck.log", analyses, transient)
    run = Run(folder.name, phase, stage_of(phase, netlist, folder, project), transients, instances,
              points, user, system, wall)
    if "loading" in usage:
        run.load_s = usage["loading"] + usage["parsing"]
    run.analysis_s = usage.get("analysis")
    run.transient_timepoints = usage.get("timepoints")
    return run


def read_runs(project: Path) -> list[Run]:
    runs_dir = project / "build" / "runs"
    if not runs_dir.is_dir():
        raise ProfileError(f"{runs_dir} is missing")
    runs = [read_run(folder, project) for folder in sorted(runs_dir.iterdir()) if folder.is_dir()]
    if not runs:
        raise ProfileError(f"{runs_dir} holds no run folder")
    return runs


# Tables

def phase_order(phase: str) -> tuple:
    simple = {"dc": 0, "leakage": 1, "state": 1.5, "grid": 2, "check-state": 4.5, "heldout": 5, "history": 6,
              "history-early": 6.5, "cpin_ac": 7}
    if phase in simple:
        return (simple[phase],)
    match = re.fullmatch(r"(refine|fill|disable)(\d+)", phase)
    if not match:
        raise ProfileError(f"no place in the run order for phase {phase}")
    kind, number = match.groups()
    return (4, int(number)) if kind == "disable" else (3, int(number), kind == "fill")


def _total(runs: list[Run], name: str):
    """The sum of a rusage figure, or None unless every run printed it."""
    values = [getattr(run, name) for run in runs]
    if not values or None in values:
        return None
    return sum(values)


def summarise(runs: list[Run]) -> dict:
    transients = sum(run.transients for run in runs)
    timed = [run for run in runs if run.transients]
    return {
        "decks": len(runs),
        "model_loads": len(runs),
        "transients": transients,
        "instances_mean": sum(run.transients * run.instances for run in timed) / transients if transients else None,
        "instances_max": max(run.instances for run in timed) if timed else None,
        "time_points": sum(run.time_points for run in runs),
        "ngspice_cpu_s": sum((run.cpu_s for run in runs), 0.0),
        "ngspice_wall_s": sum((run.wall_s for run in runs), 0.0),
        "load_s": _total(runs, "load_s"),
        "analysis_s": _total(timed, "analysis_s"),
        "transient_timepoints": _total(timed, "transient_timepoints"),
    }


def profile(runs: list[Run], make_cpu: float, make_wall: float) -> dict:
    stages = {CHARACTERISATION: 0, CHECK: 1}
    keys = sorted({(run.stage, run.phase) for run in runs},
                  key=lambda key: (stages[key[0]], phase_order(key[1])))
    phases = [{"stage": stage, "phase": phase,
               **summarise([run for run in runs if (run.stage, run.phase) == (stage, phase)])}
              for stage, phase in keys]
    total = summarise(runs)
    outside = make_cpu - total["ngspice_cpu_s"]
    return {
        "phases": phases,
        CHARACTERISATION: summarise([run for run in runs if run.stage == CHARACTERISATION]),
        CHECK: summarise([run for run in runs if run.stage == CHECK]),
        "total": total,
        "make_cpu_s": make_cpu,
        "make_wall_s": make_wall,
        "outside_ngspice_cpu_s": outside,
        "outside_ngspice_share": outside / make_cpu if make_cpu > 0 else None,
        "runs": [asdict(run) | {"cpu_s": run.cpu_s} for run in runs],
    }


def _cell(value, digits: int = 1) -> str:
    if value is None:
        return ""
    if isinstance(value, int):
        return str(value)
    return f"{value:.{digits}f}"


def table(result: dict) -> str:
    heading = ("stage", "phase", "decks", "loads", "trans", "inst mean", "inst max", "points",
               "CPU s", "of make", "load s", "analysis s")
    make_cpu = result["make_cpu_s"]

    def row(stage: str, phase: str, item: dict) -> tuple:
        share = f"{100 * item['ngspice_cpu_s'] / make_cpu:.1f}%" if make_cpu > 0 else ""
        return (stage, phase, _cell(item["decks"]), _cell(item["model_loads"]), _cell(item["transients"]),
                _cell(item["instances_mean"]), _cell(item["instances_max"]), _cell(item["time_points"]),
                _cell(item["ngspice_cpu_s"]), share, _cell(item["load_s"], 2), _cell(item["analysis_s"], 1))

    rows, stage = [], None
    for item in result["phases"]:
        rows.append(row(item["stage"] if item["stage"] != stage else "", item["phase"], item))
        stage = item["stage"]
    rows += [row("", CHARACTERISATION, result[CHARACTERISATION]), row("", CHECK, result[CHECK]),
             row("", "total", result["total"])]
    widths = [max(len(line[column]) for line in [heading] + rows) for column in range(len(heading))]
    text = []
    for index, line in enumerate([heading] + rows):
        if index in (1, len(rows) - 2):
            text.append("  ".join("-" * width for width in widths))
        text.append("  ".join(value.ljust(width) if column < 2 else value.rjust(width)
                              for column, (value, width) in enumerate(zip(line, widths))).rstrip())
    share = result["outside_ngspice_share"]
    text.append("")
    text.append(f"make: {make_cpu:.1f} s CPU ({make_cpu / 60:.1f} min), {result['make_wall_s']:.1f} s wall")
    text.append(f"outside ngspice: {result['outside_ngspice_cpu_s']:.1f} s CPU"
                + (f" ({100 * share:.1f}% of make)" if share is not None else ""))
    return "\n".join(text)


# Scratch copy, ngspice wrapper and the make run

def git(*args: str, **options) -> subprocess.CompletedProcess:
    return subprocess.run(["git", "-C", str(REPOSITORY), *args], check=True, **options)


def copy_commit(commit: str, target: Path) -> str:
    full = git("rev-parse", "--verify", f"{commit}^{{commit}}", capture_output=True, text=True).stdout.strip()
    archive = subprocess.Popen(["git", "-C", str(REPOSITORY), "archive", full], stdout=subprocess.PIPE)
    unpack = subprocess.run(["tar", "-x", "-C", str(target)], stdin=archive.stdout)
    archive.stdout.close()
    if archive.wait() != 0 or unpack.returncode != 0:
        raise ProfileError(f"git archive {full} | tar -x failed")
    return full


def copy_worktree(target: Path) -> str:
    listed = git("ls-files", "-z", "--cached", "--others", "--exclude-standard", capture_output=True).stdout
    for name in sorted(set(listed.decode().split("\0")) - {""}):
        if name == "build" or name.startswith("build/"):
            continue
        source = REPOSITORY / name
        # a tracked file deleted in the working tree stays deleted in the copy
        if not os.path.lexists(source):
            continue
        destination = target / name
        destination.parent.mkdir(parents=True, exist_ok=True)
        if source.is_symlink():
            os.symlink(os.readlink(source), destination)
        else:
            shutil.copy2(source, destination)
    head = git("rev-parse", "HEAD", capture_output=True, text=True).stdout.strip()
    return f"working tree on {head}"


def write_wrapper(folder: Path, real: str) -> None:
    folder.mkdir(parents=True, exist_ok=True)
    wrapper = folder / "ngspice"
    wrapper.write_text(WRAPPER.format(time=shlex.quote(str(TIME)), real=shlex.quote(real)))
    wrapper.chmod(0o755)


def run_make(project: Path, wrapper: Path, command: list[str], log: Path) -> tuple[float, float]:
    """Run make; its CPU (every reaped descendant, user and system) and wall seconds."""
    env = dict(os.environ, PATH=f"{wrapper}{os.pathsep}{os.environ.get('PATH', '')}", OMP_NUM_THREADS="1")
    # a make above us must not pass its flags down
    for name in ("MAKEFLAGS", "MFLAGS", "MAKELEVEL", "MAKEOVERRIDES"):
        env.pop(name, None)
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    started = time.monotonic()
    with open(log, "w") as out:
        code = subprocess.run(command, cwd=project, env=env, stdout=out, stderr=subprocess.STDOUT).returncode
    wall = time.monotonic() - started
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    if code != 0:
        tail = "\n".join(log.read_text(errors="replace").splitlines()[-40:])
        raise ProfileError(f"{' '.join(command)} exited with {code} (log {log}):\n{tail}")
    return (after.ru_utime - before.ru_utime) + (after.ru_stime - before.ru_stime), wall


def prepare_workdir(path: str | None) -> Path:
    if path is None:
        return Path(tempfile.mkdtemp(prefix="mebus-profile-"))
    workdir = Path(path).resolve()
    if workdir.exists() and any(workdir.iterdir()):
        raise ProfileError(f"{workdir} is not empty")
    workdir.mkdir(parents=True, exist_ok=True)
    return workdir


def main(argv: list[str] | None = None) -> int:
    parser = argparse.ArgumentParser(description="CPU profile of one cell at one corner from an empty cache: "
                                                 "make check-KIT-CORNER in a scratch copy, ngspice timed per deck.")
    parser.add_argument("--kit", default="sky130A")
    parser.add_argument("--cell", required=True)
    parser.add_argument("--corner", required=True)
    source = parser.add_mutually_exclusive_group()
    source.add_argument("--commit", default="HEAD")
    source.add_argument("--worktree", action="store_true", help="copy the working tree instead of a commit")
    parser.add_argument("--workdir", help="empty or new folder for the copy (default: a new temporary folder)")
    parser.add_argument("--jobs", type=int, default=len(os.sched_getaffinity(0)),
                        help="ngspice processes at a time (default: the cores this process may use)")
    parser.add_argument("--json", type=Path, help="write the numbers to this file")
    args = parser.parse_args(argv)

    try:
        real = shutil.which("ngspice")
        if real is None:
            raise ProfileError("ngspice is not on PATH")
        if not os.access(TIME, os.X_OK):
            raise ProfileError(f"{TIME} is missing")
        if args.jobs < 1:
            raise ProfileError("--jobs must be 1 or more")

        workdir = prepare_workdir(args.workdir)
        print(f"workdir: {workdir}", flush=True)
        project, wrapper, log = workdir / "project", workdir / "bin", workdir / "make.log"
        project.mkdir()
        revision = copy_worktree(project) if args.worktree else copy_commit(args.commit, project)
        # the profile starts from an empty cache, whatever the copy holds
        shutil.rmtree(project / "build", ignore_errors=True)
        write_wrapper(wrapper, real)
        version = subprocess.run([real, "--version"], capture_output=True, text=True).stdout
        version = next((line.strip("* ").strip() for line in version.splitlines() if "ngspice-" in line), "")

        command = ["make", f"JOBS={3 * args.jobs}", f"KITS={args.kit}", f"CELLS_{args.kit}={args.cell}",
                   f"CORNERS={args.corner}", f"check-{args.kit}-{args.corner}"]
        print(f"{revision}: {' '.join(command)} (log {log})", flush=True)
        make_cpu, make_wall = run_make(project, wrapper, command, log)
        result = profile(read_runs(project), make_cpu, make_wall)
    except ProfileError as error:
        print(f"profile: FAIL: {error}", file=sys.stderr)
        return 1

    result = {"kit": args.kit, "cell": args.cell, "corner": args.corner, "revision": revision, "jobs": args.jobs,
              "command": command, "cores": sorted(os.sched_getaffinity(0)), "ngspice": version,
              "workdir": str(workdir)} | result
    print(f"{args.cell} {args.corner}, {revision}, {args.jobs} jobs on cores "
          f"{','.join(map(str, result['cores']))}, {version}")
    print(table(result))
    if args.json:
        args.json.write_text(json.dumps(result, indent=1) + "\n")
    return 0
