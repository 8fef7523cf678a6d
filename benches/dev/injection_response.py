#!/usr/bin/env python3
"""Phase response P(e) of the behavioural ring and injector: one injection into a free-running ring."""
import argparse
import math
import os
import pathlib
import subprocess

import numpy as np

from loop_report import crossings, read_raw

HERE = pathlib.Path(__file__).resolve().parent

DECK = """* one injection into the free-running behavioural ring
.include {kit}/asap7/models/ngspice/7nm_TT.pm
.param vdd=0.7 cwire=0.15e-15 cap_scale=1 res_scale=1
.param inj_level=0 ref_start=0.2n div_release=1n count_start=30n count_stop=31n
.temp 25
.options method=trap
.include {here}/behavioural.sp
.include {here}/loop_core.sp

* TRIM
* code 256 from DC levels
Vtrim0 trim0 0 0
Vtrim1 trim1 0 0
Vtrim2 trim2 0 0
Vtrim3 trim3 0 0
Vtrim4 trim4 0 0
Vtrim5 trim5 0 0
Vtrim6 trim6 0 0
Vtrim7 trim7 0 0
Vtrim8 trim8 0 {{vdd}}

* ONE INJECTION
* inj_en is high around the reference edge at 4.2 ns only
Vinj_window inj_window 0 PWL(0 0 3.5n 0 3.52n {{vdd}} 4.9n {{vdd}} 4.92n 0)
.ic v(xring.x)={x:.9f} v(xring.y)={y:.9f}

.control
save v(ph0) v(ref) v(xinjector.pulse)
tran 1p 9n 0 1p
write {raw}
.endc
.end
"""

parser = argparse.ArgumentParser()
parser.add_argument("run_dir")
parser.add_argument("--points", type=int, default=16)
args = parser.parse_args()
run = pathlib.Path(args.run_dir).resolve()
run.mkdir(parents=True, exist_ok=True)
kit = os.environ.get("PDK_ROOT")
if not kit:
    raise SystemExit("PDK_ROOT is not set")
(run / ".spiceinit").write_text("set num_threads=1\nset ng_nomodcheck\nset norefvalue\n"
                                f"osdi {kit}/asap7/models/osdi/bsimcmg.osdi\n")

results = []
for point in range(args.points):
    start = point / args.points
    raw = run / f"response_{point}.raw"
    deck = DECK.format(here=HERE, kit=kit, x=math.cos(2 * math.pi * start), y=math.sin(2 * math.pi * start), raw=raw.name)
    # the loop core drives inj_en from inj_level, so the window replaces that source
    deck = deck.replace(".include {}/loop_core.sp".format(HERE),
                        ".include loop_core_window.sp")
    core = (HERE / "loop_core.sp").read_text().replace("Vinj_en inj_en 0 {inj_level}", "Rinj_en inj_window inj_en 1")
    (run / "loop_core_window.sp").write_text(core)
    (run / f"response_{point}.sp").write_text(deck)
    log = run / f"response_{point}.log"
    with open(log, "w") as handle:
        subprocess.run(["ngspice", "-b", f"response_{point}.sp"], cwd=run, stdout=handle, stderr=subprocess.STDOUT, check=True)
    text = log.read_text()
    if "aborted" in text or "too small" in text:
        raise SystemExit(f"{log} reports an aborted run")

    wave = read_raw(raw)
    time = wave["time"]
    edges = crossings(time, wave["v(ph0)"], 0.35)
    pulse = wave["v(xinjector.pulse)"]
    centroid = np.sum(pulse[1:] * time[1:] * np.diff(time)) / np.sum(pulse[1:] * np.diff(time))
    before = edges[(edges > 1.0e-9) & (edges < centroid - 0.3e-9)]
    after = edges[(edges > centroid + 1.0e-9)]
    period = np.polyfit(np.arange(len(before)), before, 1)[0]
    # phase of the last edge before the pulse, extended past it, against the edges after it
    fit_before = np.polyfit(np.arange(len(before)), before, 1)
    index_after = np.arange(len(after)) + len(before) + np.rint((after[0] - before[-1]) / period) - 1
    shift = np.mean(after - np.polyval(fit_before, index_after))
    error = ((centroid - before[-1]) / period) % 1.0
    error = error - 1 if error >= 0.5 else error
    results.append((error, -shift / period))
    print(f"start {start:.4f}: edge-to-pulse {error:+.4f} UI, correction {-shift / period:+.4f} UI")

# the phase response pulls the edge toward the pulse; fit it in edge-to-pulse terms
results.sort()
errors = np.array([r[0] for r in results])
correction = np.array([r[1] for r in results])
zero = np.nonzero(np.diff(np.sign(correction)) != 0)[0]
print(f"peak correction {correction.max():+.4f} UI, {correction.min():+.4f} UI")
for k in zero:
    slope = (correction[k + 1] - correction[k]) / (errors[k + 1] - errors[k])
    crossing = errors[k] - correction[k] / slope
    print(f"zero at edge-to-pulse {crossing:+.4f} UI, slope {slope:+.3f}")
