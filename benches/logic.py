import os
import re
import resource
import shutil
import subprocess
import sys
from pathlib import Path

import lib  # noqa: F401  puts benches/lib, the shared measurement code, on the import path
import logic_loop
from logic_loop import CASES, SIMULATORS, LoopError

ROOT = Path(__file__).resolve().parents[1]
PARAMS = ROOT / "tests" / "cases" / "model_params_tt.json"
RESET_BENCH = "sumilo_logic_reset_tb"
RESET_COUNT = re.compile(r"^reset_unknown_outputs (\d+)$", re.M)
RESET_SUMMARY = re.compile(r"^(\d+) passed, (\d+) failed$", re.M)


# RESET TEST
def read_reset_log(text):
    """Unknown outputs counted by the whole-logic reset test. A log without its count and summary fails."""
    counts = RESET_COUNT.findall(text)
    if not counts:
        raise LoopError("the reset test printed no reset_unknown_outputs line")
    if not RESET_SUMMARY.search(text):
        raise LoopError("the reset test printed no summary line; it stopped early")
    return int(counts[-1])


def reset_test(folder):
    folder = Path(folder).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    for tool in ("iverilog", "vvp"):
        if shutil.which(tool) is None:
            raise LoopError(f"{tool} is not installed")
    bench = ROOT / "tests" / "rtl" / f"{RESET_BENCH}.sv"
    standin = ROOT / "tests" / "rtl" / "loop_standin.sv"
    for path in (bench, standin):
        if not path.is_file():
            raise LoopError(f"{path.relative_to(ROOT)} does not exist")
    binary = folder / f"{RESET_BENCH}.vvp"
    compiled = subprocess.run(["iverilog", "-g2012", "-s", RESET_BENCH, "-o", str(binary),
                               *map(str, logic_loop.sources()), str(standin), str(bench)],
                              capture_output=True, text=True)
    if compiled.returncode != 0:
        raise LoopError(f"the reset test does not compile:\n{compiled.stderr}")
    ran = subprocess.run(["vvp", "-n", str(binary)], capture_output=True, text=True, cwd=folder)
    (folder / f"{RESET_BENCH}.log").write_text(ran.stdout + ran.stderr)
    if ran.returncode != 0:
        raise LoopError(f"the reset test exited with {ran.returncode}")
    return read_reset_log(ran.stdout)


# CASE VERDICTS
def tally(results, misses):
    """Failed cases over every simulator run, and the listed misses that now pass."""
    failures, stale, lines = 0, [], []
    for simulator, outcome in results.items():
        for case, verdict in outcome["cases"].items():
            listed = misses.get((case, simulator))
            if not verdict["passed"]:
                failures += 1
                note = f"listed miss: {listed}" if listed else verdict["reason"].splitlines()[0]
                lines.append(f"{simulator:9s} {case:28s} FAIL  {note}")
            elif listed:
                stale.append((case, simulator))
                lines.append(f"{simulator:9s} {case:28s} pass  (listed as a miss, which no longer holds)")
            else:
                lines.append(f"{simulator:9s} {case:28s} pass")
    return failures, stale, lines


# FIGURES PRINTED
COLD_STARTS = ("cold_start_400", "cold_start_450", "cold_start_500")
STEPS = tuple(case for case in CASES if case.startswith("reference_step_"))


def shown(value, unit, digits=3):
    return "never" if value is None else f"{value:.{digits}f} {unit}"


def figure_lines(results):
    """Cold-start and reference-step figures of every simulator; a figure that a case did not write reads never."""
    lines = []
    for simulator, outcome in results.items():
        for case in COLD_STARTS:
            figures = outcome["cases"].get(case, {}).get("figures", {})
            lines.append(f"{simulator} {case}: lock {shown(figures.get('lock_us'), 'us')}, "
                         f"frequency hold {shown(figures.get('frequency_hold_pct'), '%')}")
        for case in STEPS:
            figures = outcome["cases"].get(case, {}).get("figures", {})
            search = figures.get("band_search")
            lines.append(f"{simulator} {case}: lock low {shown(figures.get('lock_fall_cycles'), 'cycles', 0)} "
                         f"after the ring left 0.1 %, "
                         f"flag {shown(figures.get('flag_cycles'), 'cycles', 0)} after the step, "
                         f"relock {shown(figures.get('relock_us'), 'us')}, "
                         f"locked error after it {shown(figures.get('locked_error_after_relock_pct'), '%')}, "
                         f"band search {'unknown' if search is None else 'yes' if search else 'no'}, "
                         f"windows {figures.get('window_counts', [])[:6]}")
    return lines


# SIMULATION COST
def cpu_per_cycle(cpu_min, results):
    """CPU-minutes per simulated reference cycle, over the cycles that every case of every simulator ran."""
    total = 0
    for simulator, outcome in results.items():
        for case, verdict in outcome["cases"].items():
            cycles = verdict.get("figures", {}).get("reference_cycles")
            if not isinstance(cycles, int) or isinstance(cycles, bool) or cycles < 0:
                raise LoopError(f"{simulator} {case} wrote no count of reference cycles")
            total += cycles
    if total == 0:
        raise LoopError("no reference cycle was simulated")
    return cpu_min / total


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", ROOT / "build" / "logic")).resolve()
    problems = []
    try:
        misses = logic_loop.read_misses()
    except (OSError, LoopError) as error:
        problems.append(f"misses list: {error}")
        misses = {}

    results = {}
    for simulator in SIMULATORS:
        try:
            results[simulator] = logic_loop.run(PARAMS, CASES, simulator, folder / "loop")
        except LoopError as error:
            problems.append(f"{simulator}: {error}")
            # every case of a simulator that could not run counts as failed
            results[simulator] = {"cases": {case: {"passed": False, "reason": str(error), "figures": {}}
                                            for case in CASES}}

    failures, stale, lines = tally(results, misses)
    print("\n".join(lines))
    print("\n".join(figure_lines(results)))

    try:
        unknown = reset_test(folder / "reset")
    except LoopError as error:
        problems.append(f"reset test: {error}")
        unknown = None

    print(f"failures = {failures}")
    if unknown is not None:
        print(f"reset_unknown_outputs = {unknown}")
    print(f"stale_misses = {len(stale)}")
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    mine = resource.getrusage(resource.RUSAGE_SELF)
    cpu_min = (usage.ru_utime + usage.ru_stime + mine.ru_utime + mine.ru_stime) / 60
    print(f"cpu_min = {cpu_min:.2f}")
    try:
        print(f"cpu_cycle_min = {cpu_per_cycle(cpu_min, results):.3e}")
        print("cpu_cycle_min: CPU-minutes of the whole bench over the reference cycles that the cases simulated "
              "under both simulators", file=sys.stderr)
    except LoopError as error:
        problems.append(f"cpu_cycle_min: {error}")
    for problem in problems:
        print(f"error: {problem}", file=sys.stderr)
    return 1 if problems else 0


if __name__ == "__main__":
    sys.exit(main())
