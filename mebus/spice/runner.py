"""Deck rendering, ngspice batch runs and the result cache."""

from __future__ import annotations

import fcntl
import functools
import hashlib
import json
import os
import shutil
import subprocess
from concurrent.futures import ProcessPoolExecutor, as_completed
from dataclasses import dataclass, field
from pathlib import Path
from typing import Callable

import jinja2

from mebus import MEASURE_VERSION, ROOT
from mebus.progress import Progress

DECKS = ROOT / "decks"

# ngspice prints these on a run that must not be trusted
_FATAL = ("error", "singular matrix", "timestep too small", "simulation interrupted",
          "could not find a valid modelname", "unknown subckt", "unable to find definition")


class SpiceError(Exception):
    pass


@dataclass
class Deck:
    name: str
    text: str
    includes: list[Path] = field(default_factory=list)
    spiceinit: Path | None = None
    copies: dict[str, Path] = field(default_factory=dict)     # run-folder name -> file
    env: dict[str, str] = field(default_factory=dict)


@dataclass
class Stats:
    decks: int = 0
    cached: int = 0
    transients: int = 0
    loads: int = 0


@functools.lru_cache(maxsize=1)
def ngspice_version() -> str:
    if shutil.which("ngspice") is None:
        raise SpiceError("ngspice is not on PATH")
    out = subprocess.run(["ngspice", "--version"], capture_output=True, text=True).stdout
    lines = [line.strip("* ").strip() for line in out.splitlines() if "ngspice" in line.lower()]
    if not lines:
        raise SpiceError("ngspice --version printed no version")
    return lines[0]


@functools.lru_cache(maxsize=1)
def _environment() -> jinja2.Environment:
    return jinja2.Environment(loader=jinja2.FileSystemLoader(str(DECKS)),
                              undefined=jinja2.StrictUndefined, keep_trailing_newline=True,
                              trim_blocks=True, lstrip_blocks=True)


def deck_path(path: Path, root: Path = ROOT) -> str:
    """A file as a deck in build/runs/KEY/ names it: relative inside the project, so a copy
    of the project (as signoff makes for a fault) hits the same cache."""
    path = Path(path).resolve()
    try:
        path.relative_to(root)
    except ValueError:
        return str(path)
    return os.path.relpath(path, root / "build" / "runs" / "key")


def render(template: str, **values) -> str:
    return _environment().get_template(template).render(**values)


def deck_key(deck: Deck, measure_id: str) -> str:
    digest = hashlib.sha256()
    digest.update(deck.text.encode())
    for path in sorted(set(deck.includes)) + ([deck.spiceinit] if deck.spiceinit else []):
        if not path.is_file():
            raise SpiceError(f"deck {deck.name} includes {path}, which is missing")
        digest.update(deck_path(path).encode())
        digest.update(path.read_bytes())
    for name, path in sorted(deck.copies.items()):
        if not path.is_file():
            raise SpiceError(f"deck {deck.name} copies {path}, which is missing")
        digest.update(name.encode())
        digest.update(path.read_bytes())
    for name, value in sorted(deck.env.items()):
        digest.update(f"{name}={value}\0".encode())
    digest.update(ngspice_version().encode())
    digest.update(MEASURE_VERSION.encode())
    digest.update(measure_id.encode())
    return digest.hexdigest()


def measure_name(measure: Callable) -> str:
    """Name and arguments of a measurement, part of the cache key."""
    if isinstance(measure, functools.partial):
        args = json.dumps([measure.args, measure.keywords], sort_keys=True, default=str)
        return measure_name(measure.func) + args
    return f"{measure.__module__}.{measure.__qualname__}"


def _check_log(run_dir: Path, log: str, code: int) -> None:
    where = run_dir / "deck.sp"
    if code != 0:
        raise SpiceError(f"{where}: ngspice exited with {code}\n{log[-2000:]}")
    for line in log.splitlines():
        lower = line.lower()
        if any(word in lower for word in _FATAL) and "no error" not in lower:
            raise SpiceError(f"{where}: {line.strip()}")
    if not (run_dir / "deck.raw").is_file():
        raise SpiceError(f"{where}: ngspice wrote no raw file")


def run_one(deck: Deck, measure: Callable, root: Path = ROOT, keep_raw: bool = False) -> dict:
    """Run one deck, measure its raw file, and cache the numbers (never a failed run)."""
    key = deck_key(deck, measure_name(measure))
    lock_path = root / "build" / "runs" / f"{key}.lock"
    lock_path.parent.mkdir(parents=True, exist_ok=True)

    # Two processes asking for the same deck would share one run folder, so the
    # second waits here and then reads the first one's cached numbers.
    with open(lock_path, "w") as lock:
        fcntl.flock(lock, fcntl.LOCK_EX)
        return _run_locked(deck, measure, root, key, keep_raw)


def _run_locked(deck: Deck, measure: Callable, root: Path, key: str, keep_raw: bool) -> dict:
    cache = root / "build" / "cache" / f"{key}.json"
    if cache.is_file():
        result = json.loads(cache.read_text())
        result["_cached"] = True
        return result

    run_dir = root / "build" / "runs" / key
    if run_dir.exists():
        shutil.rmtree(run_dir)
    run_dir.mkdir(parents=True)
    (run_dir / "deck.sp").write_text(deck.text)
    if deck.spiceinit:
        shutil.copyfile(deck.spiceinit, run_dir / ".spiceinit")
    for name, path in deck.copies.items():
        shutil.copyfile(path, run_dir / name)
    env = {**os.environ, **deck.env, "OMP_NUM_THREADS": "1"}
    proc = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=run_dir, env=env,
                          capture_output=True, text=True)
    log = proc.stdout + proc.stderr
    (run_dir / "deck.log").write_text(log)
    _check_log(run_dir, log, proc.returncode)

    try:
        result = measure(run_dir)
    except Exception as error:
        raise SpiceError(f"{run_dir / 'deck.sp'}: {error}") from error
    result["_deck"] = deck.name
    result["_deck_path"] = str(run_dir / "deck.sp")
    cache.parent.mkdir(parents=True, exist_ok=True)
    cache.write_text(json.dumps(result))
    if not keep_raw:
        for raw in run_dir.glob("*.raw"):
            raw.unlink()
        for name in deck.copies:
            (run_dir / name).unlink()
    result["_cached"] = False
    return result


def run_many(jobs: list[tuple[Deck, Callable]], workers: int, keep_raw: bool = False,
             root: Path = ROOT, progress: Progress | None = None) -> list[dict]:
    """Results in the order of `jobs`; `progress` names the cell of every deck."""
    if progress is None:
        return _run_all(jobs, workers, keep_raw, root, None)
    if progress.total != len(jobs):
        raise ValueError(f"{progress.phase}: {progress.total} cells named for {len(jobs)} decks")
    with progress:
        return _run_all(jobs, workers, keep_raw, root, progress)


def _run_all(jobs, workers: int, keep_raw: bool, root: Path, progress: Progress | None) -> list[dict]:
    if workers <= 1 or len(jobs) <= 1:
        results = []
        for index, (deck, measure) in enumerate(jobs):
            results.append(run_one(deck, measure, root, keep_raw))
            if progress is not None:
                progress.advance(index, results[-1])
        return results
    with ProcessPoolExecutor(max_workers=min(workers, len(jobs))) as pool:
        futures = [pool.submit(run_one, deck, measure, root, keep_raw) for deck, measure in jobs]
        if progress is not None:
            index_of = {future: index for index, future in enumerate(futures)}
            for future in as_completed(futures):
                progress.advance(index_of[future], future.result())
        return [future.result() for future in futures]
