"""Bias bench: DC transfer of the trim DAC over every code, nominal and under threshold mismatch."""
import re
import resource
from concurrent.futures import ThreadPoolExecutor

import numpy as np

from benchlib import ROOT, BenchError, figure, main, read_wrdata, run_ngspice
import lockstate

CODES = 512
BITS = 9
SEEDS = range(1, 9)
WORKERS = 9  # every run side by side, one thread each
# The plain Newton start fails at nearly every code, so the operating point goes straight to gmin stepping.
# Source stepping alone is four times cheaper at tt but fails at ff.
SOLVER = "noopiter"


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


# DECK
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


def gray_order():
    """Every code once, in an order that changes one bit a step."""
    return [position ^ (position >> 1) for position in range(CODES)]


def deck(corner, subckt, cells_text, load_text, table, options=SOLVER):
    """One operating point per code from the bit levels alone, so that no code starts from another's solution.
    The register's outputs stand as static levels at the rails, and a marker source carries the code into the table."""
    trims = " ".join(f"trim{index}" for index in range(BITS))
    lines = [corner.preamble("bias bench"), cells_text, load_text, "",
             "Vdd vdd 0 {vdd}",
             "Xen vdd bias_en vdd 0 logic_out",
             "Xbypass 0 bypass vdd 0 logic_out",
             "Vcode code 0 0"]
    for index in range(BITS):
        lines += [f"Vselect{index} select{index} 0 0",
                  f"Btrim{index} trim{index} 0 V={{vdd}}*v(select{index})",
                  f"Cwtrim{index} trim{index} 0 {{cwire}}"]
    lines += [f"Xbias bias_en bypass {trims} vtn vtp vdd 0 {subckt}", "Xload vtn vtp vdd 0 trim_load",
              f".options {options}", ".control", "set appendwrite"]
    previous = 0
    for code in gray_order():
        lines += [f"alter Vselect{index} dc={(code >> index) & 1}" for index in range(BITS)
                  if (code ^ previous) >> index & 1]
        lines += [f"alter Vcode dc={code}", "op", f"wrdata {table} v(code) v(vtn) v(vtp)", "destroy all"]
        previous = code
    lines += ["echo point run done", ".endc", ".end"]
    return "\n".join(lines)


def read_transfer(codes, vtn, vtp, name):
    """Gate drive by code from the table's columns, which hold every code exactly once in any order."""
    codes = np.asarray(codes, dtype=float)
    whole = np.rint(codes).astype(int)
    if codes.shape != (CODES,) or np.abs(codes - whole).max() > 1e-6 or not np.array_equal(np.sort(whole), np.arange(CODES)):
        raise BenchError(f"{name}: the table does not hold every code exactly once")
    order = np.argsort(whole)
    return (np.asarray(vtn, dtype=float) - np.asarray(vtp, dtype=float))[order]


def one_run(corner, cells, load_text, seed):
    name = "nominal" if seed is None else f"seed{seed}"
    if seed is None:
        subckt, text = "bias", ""
    else:
        subckt, text = lockstate.with_mismatch(cells, "bias", seed)
    table = corner.folder / f"{name}_codes.txt"
    table.unlink(missing_ok=True)
    log = run_ngspice(deck(corner, subckt, text, load_text, table.name), corner.folder, name)
    if not re.search(r"(?m)^point run done\s*$", log):
        raise BenchError(f"run {name} did not finish")
    _, columns = read_wrdata(table)
    if len(columns) != 3:
        raise BenchError(f"{name}: {table.name} does not hold code, vtn and vtp")
    return read_transfer(*columns, name)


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
    done, failures = {}, []
    for seed, job in zip(runs, pending):
        try:
            done[seed] = job.result()
        except BenchError as error:
            failures.append(str(error))

    # every finished run is shown before a failed one fails the bench
    for seed, values in done.items():
        steps = steps_lsb(values)
        label = "nominal" if seed is None else f"seed {seed}"
        print(f"{label}: vtn - vtp {values[0]:.4f} to {values[-1]:.4f} V, largest step {steps.max():.3f} LSB "
              f"at code {steps.argmax() + 1}, smallest {steps.min():.3f} LSB at code {steps.argmin() + 1}")
    if failures:
        raise BenchError("; ".join(failures))
    results = dac_figures(done[None], {seed: done[seed] for seed in SEEDS})
    for name, value in results.items():
        figure(name, value)
    used = resource.getrusage(resource.RUSAGE_CHILDREN)
    figure("cpu_min", (used.ru_utime + used.ru_stime) / 60)


if __name__ == "__main__":
    main(bench)
