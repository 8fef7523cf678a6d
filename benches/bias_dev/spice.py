"""Run one ngspice deck in the bias run folder and read back its printed values."""
import os
import re
import subprocess

RUN = os.environ.get("BIAS_RUN", "build/bias")
ROOT = os.path.dirname(os.path.dirname(os.path.dirname(os.path.abspath(__file__))))
HERE = os.path.dirname(os.path.abspath(__file__))

NUMBER = re.compile(r"^\s*([A-Za-z_][\w\[\]\.]*)\s*=\s*([-+0-9.eE]+)\s*$")


def run(deck_text, name):
    deck = os.path.join(RUN, name + ".sp")
    log = os.path.join(RUN, name + ".log")
    with open(deck, "w") as handle:
        handle.write(deck_text.replace("@HERE@", HERE))
    with open(log, "w") as handle, open(log + ".err", "w") as errors:
        subprocess.run(["ngspice", "-b", deck], cwd=RUN, stdout=handle, stderr=errors, check=False)
    values = {}
    failed = []
    with open(log) as handle, open(log + ".err") as errors:
        for line in list(handle) + list(errors):
            if "failed" in line and "meas" in line:
                failed.append(line.strip())
            if "aborted" in line or "Error" in line:
                failed.append(line.strip())
            match = NUMBER.match(line)
            if match:
                values.setdefault(match.group(1), []).append(float(match.group(2)))
    return values, failed


def read_raw(path):
    """Read an ASCII rawfile into {name: list of floats} for its first plot."""
    with open(path) as handle:
        text = handle.read()
    header, body = text.split("Values:\n", 1)
    body = body.split("Title:", 1)[0]
    lines = header.split("\n")
    count = 0
    names = []
    for k, line in enumerate(lines):
        if line.startswith("No. Variables:"):
            count = int(line.split(":")[1])
        if line.startswith("Variables:"):
            names = [lines[k + 1 + j].split()[1] for j in range(count)]
    tokens = body.split()
    width = count + 1
    points = len(tokens) // width
    data = {}
    for j, name in enumerate(names):
        data[name] = [float(tokens[p * width + 1 + j]) for p in range(points)]
    return data


def crossings(time, wave, level, rising=True):
    """Interpolated crossing times of wave through level."""
    result = []
    for k in range(1, len(time)):
        a, b = wave[k - 1] - level, wave[k] - level
        if (rising and a < 0 <= b) or (not rising and a > 0 >= b):
            result.append(time[k - 1] + (time[k] - time[k - 1]) * a / (a - b))
    return result
