"""Bias driving the loaded ring: frequency at fixed codes, a trim step and the cold start."""
import os
import sys

import numpy as np

import spice

VDD = {"tt": 0.70, "ss": 0.665, "ff": 0.735}
RING = os.environ.get("BIAS_RING", os.path.join(spice.HERE, "..", "..", "circuits", "ring.sp"))
BIAS = os.environ.get("BIAS_FILE", os.path.join(spice.HERE, "..", "..", "circuits", "bias.sp"))
START = ".ic v(xdut.n0)=0 v(xdut.p0)={vdd} " + " ".join(
    f"v(xdut.p{k})={{vdd*{k % 2}}} v(xdut.n{k})={{vdd*{(k + 1) % 2}}}" for k in range(1, 8))


def bits(code):
    return [(code >> k) & 1 for k in range(9)]


def pwl(levels, times, vdd, edge=20e-12):
    """PWL text for a bit that takes levels[i] from times[i] on."""
    points = [f"0 {levels[0] * vdd}"]
    for k in range(1, len(levels)):
        points.append(f"{times[k]:.4g} {levels[k - 1] * vdd}")
        points.append(f"{times[k] + edge:.4g} {levels[k] * vdd}")
    return "PWL(" + " ".join(points) + ")"


def deck(corner, band, codes, times, enable, body):
    vdd = VDD[corner]
    lines = [
        "bias with ring",
        f".include @HERE@/corner_{corner}.sp",
        f".include {spice.ROOT}/benches/lib/fixtures.sp",
        f".include {RING}",
        ".include @HERE@/ring_load.sp",
        f".include {BIAS}",
        ".options method=trap",
        "Vdd vdd 0 {vdd}",
        "Vddb vddb 0 {vdd}",
        f"Ven ensrc 0 {enable}",
        "Ren ensrc ensrc_r 50",
        "Xen ensrc_r bias_en vdd 0 logic_out",
    ]
    band_bits = [(band >> k) & 1 for k in range(5)]
    for k in range(5):
        lines += [f"Vb{k} bsrc{k} 0 {band_bits[k] * vdd}", f"Xb{k} bsrc{k} band{k} vdd 0 logic_out"]
    code_bits = [bits(c) for c in codes]
    for k in range(9):
        levels = [b[k] for b in code_bits]
        source = pwl(levels, times, vdd) if len(codes) > 1 else f"{levels[0] * vdd}"
        lines += [f"Vt{k} tsrc{k} 0 {source}", f"Rt{k} tsrc{k} tsrc_r{k} 50",
                  f"Xt{k} tsrc_r{k} trim{k} vdd 0 logic_out"]
    lines += [
        "Xbias bias_en trim0 trim1 trim2 trim3 trim4 trim5 trim6 trim7 trim8 vtn vtp vddb 0 bias",
        "Xdut band0 band1 band2 band3 band4 vtn vtp vdd 0 loaded_ring",
        START,
        body,
        ".end",
    ]
    return "\n".join(lines) + "\n"


def run_wave(corner, band, codes, times, enable, stop, step, name):
    body = "\n".join([".control", "set filetype=ascii", f"tran {step} {stop:.4g}",
                      f"write {name}.raw v(xdut.p0) v(xdut.n0) v(vtn) v(vtp) i(vddb)", ".endc"])
    values, failed = spice.run(deck(corner, band, codes, times, enable, body), name)
    if failed:
        raise RuntimeError(f"{name}: {failed[:3]}")
    return spice.read_raw(f"{spice.RUN}/{name}.raw")


def periods(data, vdd):
    t = np.array(data["time"])
    edges = np.array(spice.crossings(t, np.array(data["v(xdut.p0)"]), vdd / 2))
    return edges


def static(corner, band, codes, cycles=8, warm=3, fguess=5.0, step="2p", name="static"):
    """Frequency at each code, each from its own transient started at the operating point."""
    vdd = VDD[corner]
    stop = (warm + cycles + 2) / (fguess * 1e9)
    lines = [".control"]
    for code in codes:
        for k, b in enumerate(bits(code)):
            lines.append(f"alter vt{k} dc={b * vdd}")
        lines += [f"tran {step} {stop:.4g}",
                  f"meas tran ta when v(xdut.p0)={vdd / 2} rise={warm}",
                  f"meas tran tb when v(xdut.p0)={vdd / 2} rise={warm + cycles}",
                  f"let fghz = {cycles}/(tb-ta)/1e9", "let vn = v(vtn)[length(v(vtn))-1]",
                  "let vp = v(vtp)[length(v(vtp))-1]", "let ib = -avg(i(vddb))[length(time)-1]",
                  "echo RESULT $&fghz $&vn $&vp $&ib"]
    lines += [".endc"]
    text = deck(corner, band, [0], [0], vdd, "\n".join(lines))
    text = text.replace(START, START)
    values, failed = spice.run(text, f"{name}_{corner}_b{band}")
    if failed:
        raise RuntimeError(f"{name}: {failed[:3]}")
    rows = [[float(x) for x in line.split()[1:5]] for line in open(f"{spice.RUN}/{name}_{corner}_b{band}.log")
            if line.startswith("RESULT")]
    if len(rows) != len(codes):
        raise RuntimeError(f"{name}: {len(rows)} results for {len(codes)} codes")
    return rows


if __name__ == "__main__":
    corner, band, fguess = sys.argv[1], int(sys.argv[2]), float(sys.argv[3])
    codes = [int(c) for c in sys.argv[4].split(",")]
    rows = static(corner, band, codes, fguess=fguess)
    for code, row in zip(codes, rows):
        print(code, " ".join(f"{x:.6g}" for x in row))


def settle(data, start, vdd, tolerance):
    """Time after start at which the period-averaged vtn and vtp stay within tolerance of their final values."""
    t = np.array(data["time"])
    edges = periods(data, vdd)
    result = {}
    for node in ("v(vtn)", "v(vtp)"):
        v = np.array(data[node])
        means = []
        for a, b in zip(edges[:-1], edges[1:]):
            grid = np.linspace(a, b, 64)
            means.append(np.interp(grid, t, v).mean())
        means = np.array(means)
        mid = (edges[:-1] + edges[1:]) / 2
        final = means[-3:].mean()
        outside = np.nonzero(np.abs(means - final) > tolerance)[0]
        last = mid[outside[-1]] if outside.size else start
        result[node] = (max(0.0, last - start), final)
    freq = 1 / np.diff(edges)
    return result, edges, freq


def step_run(corner, band, code_a, code_b, fguess, tolerance, at=3e-9, stop=26e-9, step="2p", name="step"):
    vdd = VDD[corner]
    data = run_wave(corner, band, [code_a, code_b], [0, at], vdd, stop, step, f"{name}_{corner}_b{band}")
    return settle(data, at, vdd, tolerance)


def cold_run(corner, band, code, tolerance, at=2e-9, stop=60e-9, step="2p", name="cold"):
    vdd = VDD[corner]
    enable = f"PWL(0 0 {at:.4g} 0 {at + 20e-12:.4g} {vdd})"
    data = run_wave(corner, band, [code], [0], enable, stop, step, f"{name}_{corner}_b{band}")
    return settle(data, at, vdd, tolerance)
