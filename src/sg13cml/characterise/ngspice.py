# ngspice runs
import math
import os
import re
import subprocess
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

from .corners import spiceinit_lines

NAMED = re.compile(r"^\s*([a-z_][a-z0-9_]*)\s*=", re.I)
VALUE = re.compile(r"^\s*([a-z_][a-z0-9_]*)\s*=\s*([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?|[-+]?nan|[-+]?inf)(?=\s|$)",
                   re.I)
FAILURE = re.compile(r"\berror\b|\bfailed\b|aborted|timestep too small|no convergence", re.I)
TIMEOUT_SECONDS = 900


class SimulationError(RuntimeError):
    pass


@dataclass
class Run:
    folder: Path
    deck: str
    expected: tuple


def parse(text, expected, source="ngspice output", tolerated=None):
    """Values printed as 'name = number'; each expected name must be there, finite and unique.
    Lines that the regular expression tolerated matches are not taken as failures."""
    for line in text.splitlines():
        if tolerated is not None and tolerated.search(line):
            continue
        if FAILURE.search(line):
            raise SimulationError(f"{source}: {line.strip()}")
    expected = [name.lower() for name in expected]
    values = {}
    for line in text.splitlines():
        named = NAMED.match(line)
        if not named or named.group(1).lower() not in expected:
            continue
        match = VALUE.match(line)
        if not match:
            raise SimulationError(f"{source}: cannot read a number in {line.strip()!r}")
        name, number = match.group(1).lower(), float(match.group(2))
        if name in values:
            raise SimulationError(f"{source}: {name} printed twice")
        values[name] = number
    missing = [name for name in expected if name not in values]
    if missing:
        raise SimulationError(f"{source}: no line for {', '.join(missing[:5])}" + (" and more" if len(missing) > 5 else ""))
    bad = [name for name in expected if not math.isfinite(values[name])]
    if bad:
        raise SimulationError(f"{source}: {', '.join(bad)} is not a finite number")
    return {name: values[name] for name in expected}


def run(job, timeout=TIMEOUT_SECONDS, program="ngspice", tolerated=None):
    folder = job.folder
    folder.mkdir(parents=True, exist_ok=True)
    for stale in ("run.log", "run.sp"):
        (folder / stale).unlink(missing_ok=True)
    (folder / ".spiceinit").write_text("\n".join(spiceinit_lines()) + "\n")
    (folder / "run.sp").write_text(job.deck)
    environment = dict(os.environ, OMP_NUM_THREADS="1")
    with open(folder / "run.log", "w") as log:
        try:
            process = subprocess.run([program, "-b", "run.sp"], cwd=folder, stdout=log, stderr=subprocess.STDOUT,
                                     env=environment, timeout=timeout)
        except subprocess.TimeoutExpired:
            raise SimulationError(f"{folder}: ngspice ran past the time-out of {timeout} s") from None
        except FileNotFoundError:
            raise SimulationError(f"cannot start {program}") from None
    text = (folder / "run.log").read_text(errors="replace")
    if process.returncode != 0:
        raise SimulationError(f"{folder}: ngspice exited with {process.returncode}")
    return parse(text, job.expected, source=str(folder / "run.log"), tolerated=tolerated)


def run_all(jobs, workers=2, timeout=TIMEOUT_SECONDS, program="ngspice", report=print, tolerated=None):
    """Runs each job in its own folder, at most workers at once; the first failure raises."""
    if workers < 1:
        raise ValueError("workers must be at least 1")
    folders = [job.folder.resolve() for job in jobs]
    if len(set(folders)) != len(folders):
        raise ValueError("two runs share a folder")
    results = []
    with ThreadPoolExecutor(max_workers=workers) as pool:
        futures = {pool.submit(run, job, timeout, program, tolerated): job for job in jobs}
        try:
            for number, (future, job) in enumerate(futures.items(), 1):
                results.append(future.result())
                report(f"  run {number} of {len(jobs)}: {job.folder}")
        except BaseException:
            pool.shutdown(cancel_futures=True)
            raise
    return results
