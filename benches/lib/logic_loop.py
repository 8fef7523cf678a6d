import json
import math
import re
import shutil
import sys
import xml.etree.ElementTree as ElementTree
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
CASE_DIR = ROOT / "tests" / "cocotb"
MISSES = CASE_DIR / "misses.txt"
SIMULATORS = ("icarus", "verilator")
TOP = "sumilo_logic"
CASE_MODULE = "logic_cases"

# every case of the bench, in the order they run
CASES = (
    "cold_start_400",
    "cold_start_450",
    "cold_start_500",
    "calibration_failure",
    "band_edge",
    "handover_largest_error",
    "misalignment_k1",
    "misalignment_k2",
    "misalignment_k3",
    "misalignment_k4",
    "misalignment_k5",
    "misalignment_k6",
    "misalignment_k7",
    "reference_gap_5ns",
    "reference_stop_50ns",
    "long_stop_ring_drift",
    "long_stop_reference_change",
    "reset_every_state",
    "registers",
    "monitor_latency",
    "monitor_locked",
    "reference_step_up_0p5pct_400mhz",
    "reference_step_down_0p5pct_400mhz",
    "reference_step_up_0p12pct_400mhz",
    "reference_step_down_0p13pct_400mhz",
    "reference_step_up_1pct_400mhz",
    "reference_step_down_1pct_400mhz",
    "reference_step_up_1p5pct_400mhz",
    "reference_step_down_1p5pct_400mhz",
    "reference_step_up_0p5pct_500mhz",
    "reference_step_down_0p5pct_500mhz",
    "reference_step_up_0p16pct_500mhz",
    "reference_step_down_0p16pct_500mhz",
    "reference_step_up_1pct_500mhz",
    "reference_step_down_1pct_500mhz",
    "reference_step_up_1p5pct_500mhz",
    "reference_step_down_1p5pct_500mhz",
    "ring_thermal_ramp",
)


class LoopError(RuntimeError):
    pass


# RESULTS FILE
def read_results(path, cases):
    """Pass or fail of each named case from cocotb's results.xml. A case that is absent failed."""
    path = Path(path)
    if not path.is_file():
        raise LoopError(f"{path} was not written")
    try:
        tree = ElementTree.parse(path)
    except ElementTree.ParseError as error:
        raise LoopError(f"{path} cannot be parsed: {error}") from None
    if tree.getroot().tag not in ("testsuites", "testsuite"):
        raise LoopError(f"{path} is not a test report (root element {tree.getroot().tag})")

    found = {}
    for testcase in tree.iter("testcase"):
        name = testcase.get("name")
        if not name:
            raise LoopError(f"{path} has a testcase without a name")
        reasons = []
        for child in testcase:
            if child.tag in ("failure", "error"):
                reasons.append(child.get("message") or child.text or child.tag)
            elif child.tag == "skipped":
                reasons.append("skipped")
        if name in found:
            reasons.append("reported twice")
            reasons.extend(found[name]["reasons"])
        found[name] = {"passed": not reasons, "reasons": reasons}

    verdicts = {}
    for case in cases:
        if case in found:
            entry = found[case]
            verdicts[case] = {"passed": entry["passed"], "reason": "; ".join(entry["reasons"])}
        else:
            verdicts[case] = {"passed": False, "reason": "not in the results file (the simulator stopped early)"}
    return verdicts


# LISTED MISSES
def read_misses(path=MISSES):
    """Known failing cases: one a line, 'case simulator reason', where simulator is icarus, verilator or both."""
    misses = {}
    for number, line in enumerate(Path(path).read_text().splitlines(), 1):
        line = line.strip()
        if not line or line.startswith("#"):
            continue
        fields = line.split(None, 2)
        if len(fields) < 3:
            raise LoopError(f"{path}:{number}: a miss needs a case, a simulator and a reason")
        case, simulator, reason = fields
        if case not in CASES:
            raise LoopError(f"{path}:{number}: unknown case {case}")
        names = SIMULATORS if simulator == "both" else (simulator,)
        for name in names:
            if name not in SIMULATORS:
                raise LoopError(f"{path}:{number}: unknown simulator {simulator}")
            misses[(case, name)] = reason
    return misses


# BUILD AND RUN
def search_path():
    """This process's sys.path with the case folder and the project root ahead of benches/ and benches/lib/, so that the
    model package is found first, both here and inside the simulator, which takes its PYTHONPATH from this
    list."""
    benches = (str(ROOT / "benches"), str(ROOT / "benches" / "lib"))
    return [str(CASE_DIR), str(ROOT)] + [path for path in sys.path
                                          if path not in benches + (str(CASE_DIR), str(ROOT), "")]


def aligned_state():
    saved = sys.path[:]
    sys.path[:] = search_path()
    try:
        loaded = sys.modules.get("model")
        if loaded is not None and getattr(loaded, "__file__", None) != str(ROOT / "model" / "__init__.py"):
            del sys.modules["model"]
        import model
    finally:
        sys.path[:] = saved
    if not hasattr(model, "ALIGNED_STATE"):
        raise LoopError(f"{model.__file__} has no ALIGNED_STATE")
    return int(model.ALIGNED_STATE)


def sources():
    files = sorted((ROOT / "rtl").glob("*.sv"))
    if not any(path.stem == TOP for path in files):
        raise LoopError(f"rtl/{TOP}.sv does not exist")
    return files


def exact(cases):
    """cocotb's filter for exactly these test names; its own testcase list matches any name that ends alike."""
    return r"\.(" + "|".join(re.escape(case) for case in cases) + r")$"


def run(params_path, cases, simulator, folder, settings=None):
    """Build the logic under one simulator, run the named cases around the model and return their results.

    settings go to the cases through the environment (for example {"windows": 1000}). Every case that fails
    or errors in results.xml, or is missing from it, is a failure, and so is a build or simulator that fails.
    """
    from cocotb_tools.runner import get_runner

    folder = Path(folder).resolve()
    params_path = Path(params_path).resolve()
    cases = list(cases)
    unknown = [case for case in cases if case not in CASES]
    if unknown:
        raise LoopError(f"unknown cases: {', '.join(unknown)}")
    if simulator not in SIMULATORS:
        raise LoopError(f"unknown simulator {simulator}")
    if not params_path.is_file():
        raise LoopError(f"{params_path} does not exist")
    tool = "iverilog" if simulator == "icarus" else "verilator"
    if shutil.which(tool) is None:
        raise LoopError(f"{tool} is not installed")

    build_dir = folder / simulator
    figures_dir = build_dir / "figures"
    if build_dir.exists():
        shutil.rmtree(build_dir)
    figures_dir.mkdir(parents=True)
    results_file = build_dir / "results.xml"

    environment = {"LOGIC_PARAMS": str(params_path), "LOGIC_FIGURES": str(figures_dir)}
    for key, value in (settings or {}).items():
        environment[f"LOGIC_{key.upper()}"] = str(value)

    # the logic has no timed code, so Verilator needs no --timing; its lint is run with the logic's own tests
    build_args = ["-Wno-fatal"] if simulator == "verilator" else []
    log = build_dir / "run.log"
    saved = sys.path[:]
    sys.path[:] = search_path()
    try:
        runner = get_runner(simulator)
        runner.build(sources=sources(), hdl_toplevel=TOP, parameters={"ALIGNED_STATE": aligned_state()},
                     build_dir=build_dir, build_args=build_args, always=True, log_file=build_dir / "build.log")
        runner.test(test_module=CASE_MODULE, hdl_toplevel=TOP, test_filter=exact(cases), build_dir=build_dir,
                    test_dir=build_dir, results_xml=str(results_file), extra_env=environment, log_file=log)
    except SystemExit as stop:
        # the runner exits on a simulator that fails; what it wrote is still read below
        if not results_file.is_file():
            raise LoopError(f"{simulator} run stopped ({stop.code}); see {log}") from None
    except Exception as error:
        raise LoopError(f"{simulator} build or run failed: {error}; see {build_dir}") from None
    finally:
        sys.path[:] = saved

    verdicts = read_results(results_file, cases)
    for case, verdict in verdicts.items():
        figure_file = figures_dir / f"{case}.json"
        verdict["figures"] = json.loads(figure_file.read_text()) if figure_file.is_file() else {}
        if verdict["passed"] and not figure_file.is_file():
            verdict["passed"] = False
            verdict["reason"] = "passed without writing its figures"
    return {"simulator": simulator, "params": str(params_path), "cases": verdicts,
            "failures": sum(not verdict["passed"] for verdict in verdicts.values())}


# FIGURES FOR THE MODEL BENCH
def model_rows(params_path, folder, windows=1000):
    """cold_start_us (worst of 400 and 500 MHz), monitor_latency_windows and monitor_false_flags under Icarus.

    A case that wrote no figures, or a figure that is missing, raises LoopError, so a corner row never reads a
    default. A case that ran and failed still gives its figure, which then fails its row.
    """
    cases = ["cold_start_400", "cold_start_500", "monitor_latency", "monitor_locked"]
    results = run(params_path, cases, "icarus", folder, settings={"windows": windows})
    figures = {}
    for case in cases:
        verdict = results["cases"][case]
        figures[case] = verdict["figures"]
        if not verdict["figures"]:
            raise LoopError(f"{case} wrote no figures: {verdict['reason']}")

    # a start that never locked, or an error that was never flagged, reads infinite
    try:
        latency = figures["monitor_latency"]["latency_windows"]
        rows = {
            "cold_start_us": worst_cold_start(figures["cold_start_400"]["lock_us"],
                                              figures["cold_start_500"]["lock_us"]),
            "monitor_latency_windows": latency_windows(latency),
            "monitor_readout_cycles": figures["monitor_latency"]["readout_cycles"],
            "monitor_false_flags": figures["monitor_locked"]["flags"],
            "monitor_windows": figures["monitor_locked"]["windows"],
        }
    except KeyError as missing:
        raise LoopError(f"a figure is missing: {missing}") from None
    if rows["monitor_windows"] < windows:
        raise LoopError(f"monitor_locked ran {rows['monitor_windows']} windows, fewer than {windows}")
    return rows


def worst_cold_start(*lock_us):
    """Worst cold start; a start that never locked (None) is infinite."""
    if not lock_us:
        raise LoopError("no cold start was run")
    times = []
    for value in lock_us:
        if value is None:
            times.append(float("inf"))
        elif isinstance(value, (int, float)) and not isinstance(value, bool) and math.isfinite(value) and value >= 0:
            times.append(float(value))
        else:
            raise LoopError(f"cold start time {value!r} is not a time")
    return max(times)


def latency_windows(value):
    """Monitor latency in whole windows; an error that was never flagged (None) is infinite."""
    if value is None:
        return float("inf")
    if isinstance(value, bool) or not isinstance(value, int) or value < 0:
        raise LoopError(f"monitor latency {value!r} is not a count of windows")
    return value


if __name__ == "__main__":
    import argparse

    parser = argparse.ArgumentParser()
    parser.add_argument("params")
    parser.add_argument("--simulator", default="icarus", choices=SIMULATORS)
    parser.add_argument("--folder", default=str(ROOT / "build" / "logic_loop"))
    parser.add_argument("cases", nargs="*", default=list(CASES))
    arguments = parser.parse_intermixed_args()
    outcome = run(arguments.params, arguments.cases, arguments.simulator, arguments.folder)
    for case, verdict in outcome["cases"].items():
        print(f"{case:28s} {'pass' if verdict['passed'] else 'FAIL'} {verdict['reason']} {verdict['figures']}")
    sys.exit(1 if outcome["failures"] else 0)
