"""ngspice runs"""

import math
import os
import re
import shutil
import subprocess
import sys
import time
from concurrent.futures import ThreadPoolExecutor, as_completed
from dataclasses import dataclass, field
from pathlib import Path

from . import kit
from .corners import PROCESSES

SEEDS = tuple(range(7001, 7001 + 520))
LIMIT_S = 1800

VALUE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*(\S+)\s*$")
TRAILING = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*\S+\s+\S")
ERROR = re.compile(r"^\s*(error|fatal)\b|simulation\(s\) aborted|timestep too small|no such command|"
                   r"unable to open|could not find|undefined parameter|too (few|many) parameters|"
                   r"singular matrix|no convergence|can't find|is not a valid|transient op started", re.I)


class SpiceError(Exception):
    """An ngspice run failed or printed what cannot be read as a figure."""


@dataclass(frozen=True)
class Job:
    """One deck to run in a folder of its own; expected lists the names it must print."""

    name: str
    deck: str
    expected: tuple = field(default=())


def seed_slice(first, samples, most):
    """Seeds first .. first + samples - 1 of SEEDS, for a user whose slice holds `most` seeds."""
    if isinstance(samples, bool) or not isinstance(samples, int) or not 1 <= samples <= most:
        raise SpiceError(f"sample count {samples!r} is not a whole number from 1 to {most}")
    chosen = SEEDS[first:first + samples]
    if len(chosen) != samples:
        raise SpiceError(f"SEEDS holds {len(SEEDS)} seeds, too few for index {first} + {samples}")
    return chosen


def subcircuit_file(path, cell, ports):
    """Absolute path of a netlist whose subcircuit `cell` has exactly these ports in order."""
    path = Path(path)
    try:
        text = path.read_text()
    except FileNotFoundError as error:
        raise SpiceError(f"{path}: netlist is missing") from error
    match = re.search(rf"(?im)^\.subckt\s+{cell}\s+([^\n]*)$", text)
    if not match:
        raise SpiceError(f"{path}: no .subckt {cell}")
    found = [port.upper() for port in match.group(1).split()]
    if found != [port.upper() for port in ports]:
        raise SpiceError(f"{path}: {cell} has ports {' '.join(found)}, the bench expects {' '.join(ports)}")
    return path.resolve()


def models(process, mismatch, kit_name=kit.KIT):
    """.lib line of the kit's hv MOS models for a process corner, with or without mismatch."""
    if process not in PROCESSES:
        raise SpiceError(f"process corner {process!r} is not one of the kit's")
    path = kit.kit_file("libs.tech", "ngspice", "models", "cornerMOShv.lib", kit=kit_name)
    section = f"mos_{process}_mismatch" if mismatch else f"mos_{process}"
    if not re.search(rf"(?im)^\.lib\s+{section}\s*$", path.read_text()):
        raise SpiceError(f"{path} has no section {section}")
    return f".lib {path} {section}"


def parse(text, expected=()):
    """Figures of an ngspice log: only 'name = number' lines count; an error line, a garbled or
    non-finite value, a name printed twice or an expected name missing is an error."""
    found = {}
    for number, line in enumerate(text.splitlines(), 1):
        if ERROR.search(line):
            raise SpiceError(f"ngspice error at log line {number}: {line.strip()}")
        match = VALUE.match(line)
        if not match:
            if TRAILING.match(line):
                raise SpiceError(f"log line {number}: {line.strip()!r} holds more than a number")
            continue
        name, text_value = match.groups()
        try:
            value = float(text_value)
        except ValueError as error:
            raise SpiceError(f"log line {number}: {name} = {text_value!r} is not a number") from error
        if not math.isfinite(value):
            raise SpiceError(f"log line {number}: {name} = {text_value} is not finite")
        if name in found:
            raise SpiceError(f"log line {number}: {name} printed twice")
        found[name] = value
    missing = [name for name in expected if name not in found]
    if missing:
        raise SpiceError(f"figures missing from the log: {', '.join(missing[:5])}" + (" ..." if len(missing) > 5 else ""))
    return found


def run(job, folder, kit_name=kit.KIT, limit_s=LIMIT_S):
    """Run one job in its folder with the kit's .spiceinit and one thread; returns its figures."""
    ngspice = shutil.which("ngspice")
    if not ngspice:
        raise SpiceError("ngspice is not on PATH")
    spiceinit = kit.kit_file("libs.tech", "ngspice", ".spiceinit", kit=kit_name)
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)

    # Write the start-up file for one thread, and the deck
    (folder / ".spiceinit").write_text(spiceinit.read_text() + "\nset num_threads=1\n")
    (folder / "deck.sp").write_text(job.deck)
    environment = {**os.environ, "PDK": kit_name, "PDK_ROOT": str(kit.root(kit_name).parent)}
    try:
        result = subprocess.run([ngspice, "-b", "deck.sp"], cwd=folder, env=environment, capture_output=True,
                                text=True, timeout=limit_s)
    except subprocess.TimeoutExpired as error:
        raise SpiceError(f"{job.name}: ngspice ran past {limit_s} s") from error
    log = result.stdout + result.stderr
    (folder / "run.log").write_text(log)
    if result.returncode != 0:
        reason = next((line.strip() for line in log.splitlines() if ERROR.search(line)), "no error line")
        raise SpiceError(f"{job.name}: ngspice exited with {result.returncode} ({reason}); see {folder / 'run.log'}")
    try:
        return parse(log, job.expected)
    except SpiceError as error:
        raise SpiceError(f"{job.name}: {error}") from error


def available_workers():
    """CPUs this process may run on; unlike os.cpu_count this follows taskset and cgroup limits."""
    return len(os.sched_getaffinity(0))


def progress_line(command):
    """Progress callback that prints 'temper COMMAND: done of total runs done, elapsed s' to stderr."""
    started = time.monotonic()

    def report(done, total):
        print(f"temper {command}: {done} of {total} runs done, {time.monotonic() - started:.1f} s", file=sys.stderr,
              flush=True)

    return report


def run_all(jobs, folder, workers=None, kit_name=kit.KIT, progress=None):
    """Run jobs in parallel, one folder and one ngspice thread each; figures in the jobs' order.

    progress is a command name, whose progress line goes to stderr as each job finishes, or a
    callable taking (done, total); None prints nothing.
    """
    folder = Path(folder)
    workers = available_workers() if workers is None else workers
    if isinstance(workers, bool) or not isinstance(workers, int) or workers < 1:
        raise SpiceError(f"worker count {workers!r} is not a whole number of at least 1")
    names = [job.name for job in jobs]
    if len(set(names)) != len(names):
        raise SpiceError("two jobs share a name, so they would share a folder")
    if isinstance(progress, str):
        progress = progress_line(progress)
    with ThreadPoolExecutor(max_workers=workers) as pool:
        futures = [pool.submit(run, job, folder / job.name, kit_name) for job in jobs]

        # Count finished runs, failed ones too, and raise the first failure in job order
        for done, _ in enumerate(as_completed(futures), 1):
            if progress:
                progress(done, len(futures))
        return [future.result() for future in futures]
