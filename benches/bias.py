"""Bias bench: DC transfer of the trim DAC over every code, nominal and under threshold mismatch."""
import re
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor

import numpy as np

import lib  # noqa: F401  puts benches/lib, the shared measurement code, on the import path
from benchlib import (FATAL, ROOT, BenchError, cpu_minutes, cycle_cost, figure, main, ngspice_slot, read_snapshot,
                      read_wrdata, run_ngspice, settled_warnings)
import lockstate

CODES = 512
BITS = 9
SEEDS = range(1, 9)
# One ngspice process at a time, because signoff's run starts 8 bench runs at once (the Makefile's -j 8) and
# the whole run must keep to 8 processes on the 8 cores.
WORKERS = 1
# Plain Newton from zero fails on this circuit, so a code that has no first guess goes straight to gmin stepping.
SCRATCH = "noopiter"
# At the default tolerance Newton from the guess stopped up to 3 uV away from the gmin-stepping answer.
GUESSED = "reltol=1e-6"
# ngspice slows a little with every circuit it has held, even with each one's plots destroyed, so a session
# starts a fresh process after this many solves.
SESSION_SOLVES = 128


# FIGURES
# The DNL is taken on the trim gate drive, vtn - vtp. Both trim devices see it, and the frequency follows
# it nearly in proportion inside the window, whereas the trim devices' current would add the ring's own
# curvature near threshold.
def transfer(values, name):
    """One run's gate drive over the codes, checked for length, finite values and a rising end."""
    try:
        values = np.asarray(values, dtype=float)
    except (TypeError, ValueError):
        raise BenchError(f"{name}: transfer holds a value that is not a number") from None
    if values.shape != (CODES,) or not np.all(np.isfinite(values)):
        raise BenchError(f"{name}: transfer is not {CODES} finite values")
    if values[-1] <= values[0]:
        raise BenchError(f"{name}: gate drive does not rise from code 0 to code {CODES - 1}")
    return values


def steps_lsb(values):
    """Every code step over the run's own mean step."""
    return np.diff(values) / ((values[-1] - values[0]) / (CODES - 1))


def step_extremes(values):
    """Largest and smallest step of one run in LSB, each with the code that the step enters."""
    values = np.asarray(values, dtype=float)
    if values.shape != (CODES,) or not np.all(np.isfinite(values)):
        raise BenchError(f"transfer is not {CODES} finite values")
    steps = steps_lsb(values)
    return steps.max(), int(steps.argmax()) + 1, steps.min(), int(steps.argmin()) + 1


def dac_figures(nominal, seeds):
    """Nominal DNL, worst DNL over the seeds and the smallest step of any run, in LSB.

    DNL is the largest step over the mean step, minus one. A seed that is missing or unreadable fails."""
    if not seeds:
        raise BenchError("no mismatch run")
    runs = {"nominal": transfer(nominal, "nominal")}
    for seed, values in seeds.items():
        if values is None:
            raise BenchError(f"seed {seed}: no transfer")
        runs[f"seed {seed}"] = transfer(values, f"seed {seed}")
    steps = {name: steps_lsb(values) for name, values in runs.items()}
    return {
        "dnl_lsb": float(steps["nominal"].max() - 1),
        "dnl_worst_lsb": float(max(step.max() for name, step in steps.items() if name != "nominal") - 1),
        "step_min_lsb": float(min(step.min() for step in steps.values())),
    }


# LOAD
def loaded_stages(cells):
    """Ring stages whose trim gates hang on vtn and vtp: the ring's own and the injector replica's."""
    count = 0
    for parent in ("ring", "injector_replica"):
        if parent not in cells:
            raise BenchError(f"{parent} not found in the schematic")
        count += sum(1 for line in cells[parent].lines
                     if line.split()[0].lower().startswith("x") and line.split()[-1].lower() == "ring_stage")
    if count == 0:
        raise BenchError("no ring stage hangs on the trim gates")
    return count


def trim_load(cells):
    """Gate load of every stage on vtn and vtp: the trim devices beside their fixed devices. Their gates
    draw nothing from the bias at DC. A resistor feeds each rail, because a device left with no current
    on both terminals gives a singular matrix."""
    stage = cells.get("ring_stage")
    if stage is None:
        raise BenchError("ring_stage not found in the schematic")
    stages = loaded_stages(cells)
    fins = {}
    for line in stage.lines:
        words = line.split()
        if not lockstate.is_device(line) or len(words) < 6:
            continue
        match = re.search(r"(?i)\bnfin=(\d+)", line)
        if match is None:
            raise BenchError(f"ring_stage device without fins: {line[:60]}")
        fins[(words[2].lower(), words[5].lower())] = int(match.group(1)) * stages
    wanted = {"trimn": ("vtn", "nmos_lvt"), "trimp": ("vtp", "pmos_lvt"),
              "fixn": ("vdd", "nmos_lvt"), "fixp": ("vss", "pmos_lvt")}
    missing = [name for name, key in wanted.items() if key not in fins]
    if missing:
        raise BenchError(f"ring_stage lacks {', '.join(missing)}")

    def device(name, drain, gate, source, kind, count):
        return (f"{name} {drain} {gate} {source} {source} {kind} nfin={count} l=30n asej={{{count}*27n*44n}} "
                f"adej={{{count}*27n*44n}} psej={{2*({count}*27n+44n)}} pdej={{2*({count}*27n+44n)}}")

    return "\n".join([
        ".subckt trim_load vtn vtp vdd vss",
        device("Ntrimn", "vsn", "vtn", "vss", "nmos_lvt", fins[wanted["trimn"]]),
        device("Nfixn", "vsn", "vdd", "vss", "nmos_lvt", fins[wanted["fixn"]]),
        device("Ntrimp", "vsp", "vtp", "vdd", "pmos_lvt", fins[wanted["trimp"]]),
        device("Nfixp", "vsp", "vss", "vdd", "pmos_lvt", fins[wanted["fixp"]]),
        "Rfeedn vdd vsn 1k",
        "Rfeedp vsp vss 1k",
        "Cwvsn vsn vss {cwire}",
        "Cwvsp vsp vss {cwire}",
        ".ends",
    ])


# CODE ORDER
def gray_order():
    """Every code once, in an order that changes one bit a step."""
    return [position ^ (position >> 1) for position in range(CODES)]


def changed_bit(previous, code):
    """The one bit in which two neighbouring codes of the Gray order differ."""
    change = previous ^ code
    if change == 0 or change & (change - 1):
        raise BenchError(f"codes {previous} and {code} do not differ in exactly one bit")
    return change.bit_length() - 1


# SOLVER ROUTE
def node_change(before, after):
    """What a bit flip did to every node that both solutions hold."""
    return {node: after[node] - before[node] for node in before if node in after}


def first_guess(previous, last_change):
    """Starting point for a code: the previous code's solution with the last change of the same bit taken back.
    In Gray order every bit flips in alternate directions, so that change, reversed, moves the bit's own
    unit and switch nodes to where they now belong. A bit that has not flipped before gives no guess."""
    if previous is None or last_change is None:
        return None
    return {node: value - last_change.get(node, 0.0) for node, value in previous.items()}


ROUTE_NAMES = {"guess": "the guess", "scratch": "scratch"}


def routes(guess):
    """Solver routes for one code, in the order they are tried: Newton from the guess when there is one, then
    gmin stepping from scratch."""
    tried = [("scratch", None, SCRATCH)]
    if guess is not None:
        tried.insert(0, ("guess", guess, GUESSED))
    return tried


def solver_steps(log):
    """How ngspice reached the operating point: Newton alone, or gmin or source stepping. The transient operating
    point is not accepted, because it holds whatever its fixed run length reached."""
    if re.search(r"(?mi)^Note: Transient op started", log):
        raise BenchError("only the transient operating point converged")
    if re.search(r"(?mi)^Note: Source stepping completed", log):
        return "source stepping"
    if re.search(r"(?mi)^Note: (Dynamic|True) gmin stepping completed", log):
        return "gmin stepping"
    if re.search(r"(?mi)^Note: Starting", log):
        raise BenchError("a stepping started and did not complete")
    return "Newton"


# DECK
def driven_nodes():
    """Nodes that the deck holds with sources, which take no nodeset."""
    return {"0", "vdd", "code", *(f"trim{index}" for index in range(BITS))}


def deck(corner, subckt, cells_text, load_text, code, table, snapshot, guess=None, options=SCRATCH):
    """One operating point of one code, the register's outputs as static levels at the rails. A marker source
    carries the code into the table, and the node voltages go to a snapshot for the next code's guess."""
    trims = " ".join(f"trim{index}" for index in range(BITS))
    lines = [corner.preamble("bias bench"), cells_text, load_text, "",
             "Vdd vdd 0 {vdd}",
             "Xen vdd bias_en vdd 0 logic_out",
             "Xbypass 0 bypass vdd 0 logic_out",
             f"Vcode code 0 {code}"]
    for index in range(BITS):
        lines += [f"Vtrim{index} trim{index} 0 {{{(code >> index) & 1}*vdd}}",
                  f"Cwtrim{index} trim{index} 0 {{cwire}}"]
    lines += [f"Xbias bias_en bypass {trims} vtn vtp vdd 0 {subckt}", "Xload vtn vtp vdd 0 trim_load"]
    if guess is not None:
        lines += [f".nodeset v({node})={value:.9e}" for node, value in sorted(guess.items())
                  if node not in driven_nodes()]
    lines += [f".options {options}", ".control", "op", f"wrdata {table} v(code) v(vtn) v(vtp)",
              f"wrnodev {snapshot}", "echo point run done", ".endc", ".end"]
    return "\n".join(lines)


def read_transfer(codes, vtn, vtp, name):
    """Gate drive by code from the table's columns, which hold every code exactly once in any order."""
    codes = np.asarray(codes, dtype=float)
    whole = np.rint(codes).astype(int)
    if codes.shape != (CODES,) or np.abs(codes - whole).max() > 1e-6 or not np.array_equal(np.sort(whole), np.arange(CODES)):
        raise BenchError(f"{name}: the table does not hold every code exactly once")
    order = np.argsort(whole)
    return (np.asarray(vtn, dtype=float) - np.asarray(vtp, dtype=float))[order]


# NGSPICE SESSION
class Session:
    """One ngspice process that solves the codes of one run one after another, so that the process starts and
    loads its device models once. Each code's deck is still sourced whole and removed after its solve, so its
    nodesets and options are those of a run of its own. The session holds one ngspice slot while it lives."""

    def __init__(self, folder):
        self.folder = folder
        self.process = None
        self.slot = None
        self.solves = 0
        self.held = 0

    def __enter__(self):
        return self

    def __exit__(self, *error):
        self.close()

    def close(self):
        if self.process is not None:
            try:
                self.process.stdin.write("quit\n")
                self.process.stdin.close()
            except OSError:
                pass
            self.process.stdout.read()
            self.process.wait()
            self.process = None
        if self.slot is not None:
            self.slot.__exit__(None, None, None)
            self.slot = None

    def open(self):
        self.slot = ngspice_slot()
        self.slot.__enter__()
        self.process = subprocess.Popen(["ngspice", "-p"], cwd=self.folder, stdin=subprocess.PIPE,
                                        stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True)
        self.held = 0

    def run(self, deck_text, folder, name):
        """Source one deck, as run_ngspice runs it, and return its part of the session's output. A fatal line
        fails the solve, and a session that ends before the solve's marker is closed, so the next solve
        starts a new one."""
        deck = self.folder / f"{name}.sp"
        log = self.folder / f"{name}.log"
        deck.write_text(deck_text)
        if self.held >= SESSION_SOLVES:
            self.close()
        if self.process is None:
            self.open()
        self.solves += 1
        self.held += 1
        marker = f"session solve {self.solves} finished"
        lines = []
        try:
            # the plots of every solve stay in memory until destroyed, and each one slows the next solve
            self.process.stdin.write(f"source {deck.name}\nremcirc\ndestroy all\necho {marker}\n")
            self.process.stdin.flush()
            for line in self.process.stdout:
                if line.strip() == marker:
                    break
                lines.append(line)
            else:
                raise OSError("ngspice ended")
        except OSError as error:
            log.write_text("".join(lines))
            self.close()
            raise BenchError(f"ngspice session ended during {name} ({error}); see {log}") from None
        text = "".join(lines)
        log.write_text(text)
        bad = FATAL.search(settled_warnings(text))
        if bad:
            raise BenchError(f"ngspice run {name} failed ({bad.group(0).strip()}); see {log}")
        return text


def solve_code(corner, name, run_deck, code, guess, run=None):
    """Operating point of one code by the first route that reaches one: the table row, the node voltages and
    the route. run takes a deck, a folder and a name, as run_ngspice does."""
    run = run_ngspice if run is None else run
    table = corner.folder / f"{name}_point.txt"
    snapshot = corner.folder / f"{name}_nodes.txt"
    failures = []
    for route, start, options in routes(guess):
        table.unlink(missing_ok=True)
        snapshot.unlink(missing_ok=True)
        try:
            log = run(run_deck(code, table.name, snapshot.name, start, options), corner.folder, name)
            if not re.search(r"(?m)^point run done\s*$", log):
                raise BenchError("the run did not finish")
            steps = solver_steps(log)
            _, columns = read_wrdata(table)
            if len(columns) != 3 or columns[0].shape != (1,):
                raise BenchError(f"{table.name} does not hold one row of code, vtn and vtp")
            nodes = read_snapshot(snapshot.read_text() if snapshot.is_file() else "")
        except BenchError as error:
            log = corner.folder / f"{name}.log"
            if log.is_file():
                log.replace(corner.folder / f"{name}_code{code}_{route}.log")
            failures.append(f"{route}: {error}")
            continue
        return [column[0] for column in columns], nodes, f"{steps} from {ROUTE_NAMES[route]}"
    raise BenchError(f"{name}: no operating point at code {code} ({'; '.join(failures)})")


def one_run(corner, cells, load_text, seed):
    """Every code of one run in Gray order, each from the guess that the codes before it give."""
    name = "nominal" if seed is None else f"seed{seed}"
    if seed is None:
        subckt, text = "bias", ""
    else:
        subckt, text = lockstate.with_mismatch(cells, "bias", seed)

    solves = 0

    def run_deck(code, table, snapshot, guess, options):
        nonlocal solves
        solves += 1
        return deck(corner, subckt, text, load_text, code, table, snapshot, guess, options)

    rows, used = [], {}
    previous_code, previous, changes = None, None, {}
    with Session(corner.folder) as session:
        for code in gray_order():
            bit = None if previous_code is None else changed_bit(previous_code, code)
            guess = first_guess(previous, changes.get(bit))
            row, nodes, route = solve_code(corner, name, run_deck, code, guess, session.run)
            if bit is not None:
                changes[bit] = node_change(previous, nodes)
            previous_code, previous = code, nodes
            rows.append(row)
            used[route] = used.get(route, 0) + 1

    table = corner.folder / f"{name}_codes.txt"
    np.savetxt(table, rows, header="code vtn vtp")
    codes, vtn, vtp = np.array(rows).T
    return read_transfer(codes, vtn, vtp, name), used, solves


def bench(corner):
    cells = lockstate.parse_subckts(lockstate.netlist_text(corner.netlist))
    if "bias" not in cells:
        raise BenchError("bias not found in the netlist")
    # the ring is not a cell of this bench, so its stages come from the schematic
    ring_cells = lockstate.parse_subckts(lockstate.netlist_text(ROOT / "circuits" / "ring.sp") + "\n"
                                         + lockstate.netlist_text(ROOT / "circuits" / "injector.sp"))
    load_text = trim_load(ring_cells)
    runs = [None, *SEEDS]
    with ThreadPoolExecutor(max_workers=WORKERS) as pool:
        pending = [pool.submit(one_run, corner, cells, load_text, seed) for seed in runs]
    done, routes_used, solves, failures = {}, {}, 0, []
    for seed, job in zip(runs, pending):
        try:
            done[seed], routes_used[seed], count = job.result()
            solves += count
        except BenchError as error:
            failures.append(str(error))

    # every finished run is shown before a failed one fails the bench
    for seed, values in done.items():
        largest, largest_code, smallest, smallest_code = step_extremes(values)
        label = "nominal" if seed is None else f"seed {seed}"
        print(f"{label}: vtn - vtp {values[0]:.4f} to {values[-1]:.4f} V, largest step {largest:.3f} LSB "
              f"at code {largest_code}, smallest {smallest:.3f} LSB at code {smallest_code}")
        print(f"{label} codes by route: " + ", ".join(f"{route} {count}" for route, count in sorted(routes_used[seed].items())))
    if failures:
        raise BenchError("; ".join(failures))
    results = dac_figures(done[None], {seed: done[seed] for seed in SEEDS})
    for name, value in results.items():
        figure(name, value)
    cpu = cpu_minutes()
    figure("cpu_min", cpu)
    figure("cpu_cycle_min", cycle_cost(cpu, solves, 1))
    print(f"cpu_cycle_min: CPU-minutes of one DC code solve, over the {solves} solves of this run (failed first "
          "routes included)", file=sys.stderr)


if __name__ == "__main__":
    main(bench)
