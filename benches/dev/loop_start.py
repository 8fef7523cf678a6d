#!/usr/bin/env python3
"""Pick the preset trim and the ring's starting phase from the free-running run."""
import argparse
import math
import re

parser = argparse.ArgumentParser()
parser.add_argument("freerun_log")
parser.add_argument("output")
parser.add_argument("--error", type=float, default=0.003, help="preset frequency error, fraction")
parser.add_argument("--phase", type=float, default=0.2, help="phase error at the first injection, UI")
parser.add_argument("--reference", type=float, default=500e6)
parser.add_argument("--ref-start", type=float, default=0.2e-9)
parser.add_argument("--vdd", type=float, default=0.7)
parser.add_argument("--auto-gear", action="store_true")
args = parser.parse_args()

# FREE-RUNNING FREQUENCY
found = dict(re.findall(r"FREERUN code=(\d+) f=([0-9.eE+-]+)", open(args.freerun_log).read()))
if set(found) != {"256", "320"}:
    raise SystemExit(f"free-running run incomplete: {found}")
f_low = float(found["256"])
f_high = float(found["320"])
gain = (f_high / f_low - 1) / 64

# PRESET
target = 8 * args.reference * (1 + args.error)
preset = round(256 + (target / f_low - 1) / gain)
f_preset = f_low * (1 + gain * (preset - 256))
error = f_preset / (8 * args.reference) - 1

# STARTING PHASE
# the ring's zero phase settles about 28 ps after the reference source crosses mid-rail
settled_zero = args.ref_start + 28e-12
angle = 2 * math.pi * (args.phase - f_preset * settled_zero)

# STARTING BIAS
# the bias stand-in maps the code to 0.15 + 0.4 code / 511 V; its operating point would
# otherwise hold the code the logic outputs read before reset, and the ring starts off-frequency
drive = 0.15 + 0.4 * preset / 511

with open(args.output, "w") as out:
    out.write(f"* preset {preset}, free-running error {error * 100:+.3f} %, trim gain {gain * 100:.4f} %/LSB\n")
    out.write(".param " + " ".join(f"pb{k}={args.vdd if preset >> k & 1 else 0}" for k in range(9)) + "\n")
    out.write(f".param ring_x={math.cos(angle):.9f} ring_y={math.sin(angle):.9f}\n")
    out.write(f".param drive_start={drive:.9f}\n")
    out.write(f".param auto_level={args.vdd if args.auto_gear else 0}\n")
print(f"preset {preset} error {error * 100:+.4f} % gain {gain * 100:.5f} %/LSB")
