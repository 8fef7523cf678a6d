"""Shared plumbing for the command benches: corner, decks, ngspice runs and logs."""
import contextlib
import fcntl
import math
import os
import re
import resource
import subprocess
import sys
import time
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[2]

# ngspice lines that void a run; measures are checked one by one by the caller
FATAL = re.compile(r"^\s*(error|fatal)\b|simulation\(s\) aborted|timestep too small|singular matrix|"
                   r"unable to open|no such vector|too (few|many) parameters|undefined parameter|"
                   r"could not find a valid modelname|unknown subckt", re.I | re.M)


class BenchError(RuntimeError):
    pass


# COST
STEPS_PER_CYCLE = 1000  # time steps of one reference cycle at 125 steps a ring period


def cpu_minutes():
    """CPU-minutes of every child process that has finished so far."""
    used = resource.getrusage(resource.RUSAGE_CHILDREN)
    return (used.ru_utime + used.ru_stime) / 60


def cycle_cost(cpu, units, per_cycle=STEPS_PER_CYCLE):
    """CPU-minutes of per_cycle units of work (time steps, or solves with per_cycle 1) at the mean rate of
    cpu minutes over units."""
    if not (math.isfinite(cpu) and cpu >= 0 and math.isfinite(units) and units > 0 and per_cycle > 0):
        raise BenchError(f"no cost a cycle from {cpu} CPU-minutes over {units} units")
    return cpu / units * per_cycle


class Corner:
    """What signoff tells a command bench through its environment."""

    def __init__(self, environ=os.environ):
        try:
            self.header = Path(environ["SIGNOFF_HEADER"])
            self.netlist = Path(environ["SIGNOFF_NETLIST"])
            self.folder = Path(environ["SIGNOFF_DIR"])
            self.name = environ["SIGNOFF_CORNER"]
            self.vdd = float(environ["SIGNOFF_VDD"])
            self.temp = float(environ["SIGNOFF_TEMP"])
        except KeyError as missing:
            raise BenchError(f"environment variable {missing} is not set: run this bench through signoff") from None
        for path in (self.header, self.netlist):
            if not path.is_file():
                raise BenchError(f"{path} does not exist")
        self.folder.mkdir(parents=True, exist_ok=True)

    def preamble(self, title):
        """Title line and the corner's models, parameters and cells."""
        return "\n".join([f"* {title}", f'.include "{self.header}"', f'.include "{self.netlist}"',
                          f'.include "{ROOT}/circuits/sumilo.sp"', f'.include "{ROOT}/benches/lib/fixtures.sp"', ""])


# PROCESS CAP
SLOTS = 8  # ngspice processes at once in the whole signoff run, one a core (the architecture's verification section)
SLOT_WAIT = 0.2  # seconds between looks for a free slot; it bounds no run


def slot_folder(environ=os.environ):
    """Folder of the slot lock files: SUMILO_SLOTS if set, else build/slots under the project root, which every
    bench of one signoff run shares."""
    return Path(environ.get("SUMILO_SLOTS") or ROOT / "build" / "slots")


@contextlib.contextmanager
def ngspice_slot(folder=None, slots=SLOTS):
    """Hold one of `slots` lock files for as long as one ngspice process runs. Every ngspice run of every bench
    takes a slot, so that signoff's -j times each bench's own pool never runs more than `slots` at once; a run
    that finds none free waits for one. The kernel drops a lock when its holder dies, so no slot is lost."""
    if slots < 1:
        raise BenchError(f"a cap of {slots} ngspice processes runs nothing")
    folder = Path(folder) if folder is not None else slot_folder()
    folder.mkdir(parents=True, exist_ok=True)
    while True:
        for number in range(slots):
            handle = open(folder / f"slot{number}", "a")
            try:
                fcntl.flock(handle, fcntl.LOCK_EX | fcntl.LOCK_NB)
            except BlockingIOError:
                handle.close()
                continue
            try:
                yield number
            finally:
                fcntl.flock(handle, fcntl.LOCK_UN)
                handle.close()
            return
        time.sleep(SLOT_WAIT)


def settled_warnings(text):
    """The log without the singular-matrix warnings that gmin or source stepping printed and then got past.
    Such warnings, with the notes that start the stepping between them, run up to the stepping's completion note
    before anything else is reported."""
    passed = r"(?:[ \t]*|Warning: singular matrix:.*|Note: Starting .*stepping)\n"
    return re.sub(r"(?mi)^Warning: singular matrix:.*\n(?:" + passed + r")*?(?=Note: (?:Dynamic gmin|True gmin|Source) stepping completed)",
                  "", text)


def run_ngspice(deck_text, folder, name):
    """Run one deck in batch mode. Any fatal line in the log fails the bench."""
    folder = Path(folder)
    deck = folder / f"{name}.sp"
    log = folder / f"{name}.log"
    deck.write_text(deck_text)
    with open(log, "w") as out, ngspice_slot():
        done = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, stdout=out, stderr=subprocess.STDOUT,
                              stdin=subprocess.DEVNULL)
    text = log.read_text(errors="replace")
    bad = FATAL.search(settled_warnings(text))
    if done.returncode != 0 or bad:
        reason = bad.group(0).strip() if bad else f"exit code {done.returncode}"
        raise BenchError(f"ngspice run {name} failed ({reason}); see {log}")
    return text


def read_wrdata(path):
    """Columns of an ngspice wrdata file: time and one value per vector (time repeated between vectors)."""
    path = Path(path)
    if not path.is_file() or path.stat().st_size == 0:
        raise BenchError(f"{path} is missing or empty")
    try:
        data = np.loadtxt(path, ndmin=2)
    except ValueError as error:
        raise BenchError(f"{path} could not be read: {error}") from None
    if data.shape[1] < 2 or data.shape[1] % 2 or not np.all(np.isfinite(data)):
        raise BenchError(f"{path} is not a wrdata table of finite values")
    return data[:, 0], [data[:, column] for column in range(1, data.shape[1], 2)]


def read_snapshot(text):
    """Node voltages of an ngspice wrnodev file, as a dict of node name to volts."""
    values = {}
    for line in text.splitlines():
        if not line.strip() or line.lstrip().startswith("*"):
            continue
        match = re.fullmatch(r"\s*\.ic\s+v\(([^()\s]+)\)\s*=\s*(\S+)\s*", line, re.I)
        if match is None:
            raise BenchError(f"snapshot line not understood: {line.strip()[:80]}")
        try:
            value = float(match.group(2))
        except ValueError:
            raise BenchError(f"snapshot value not a number: {line.strip()[:80]}") from None
        if not math.isfinite(value):
            raise BenchError(f"snapshot value not finite: {line.strip()[:80]}")
        values[match.group(1).lower()] = value
    if not values:
        raise BenchError("snapshot holds no node")
    return values


def echoed(text, key):
    """Values of lines 'key name = value' that a control block echoed, in order."""
    found = re.findall(rf"(?m)^{re.escape(key)}\s+(.*)$", text)
    return [line.split() for line in found]


def figure(name, value, digits=4):
    if value is None or not math.isfinite(value):
        raise BenchError(f"figure {name} has no finite value")
    print(f"{name} = {value:.{digits}g}")


def main(body):
    """Run a bench body; a failure prints nothing that looks like a figure and exits non-zero."""
    try:
        body(Corner())
    except BenchError as error:
        print(f"bench failed: {error}", file=sys.stderr)
        sys.exit(1)
