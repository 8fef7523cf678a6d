"""Free-running ring frequency at a list of (vtn, vtp) points, one band and corner per ngspice session."""
import os
import sys

import spice

RING = os.environ.get("BIAS_RING", os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", "..", "circuits", "ring.sp"))
START = ".ic v(xdut.n0)=0 v(xdut.p0)={vdd} " + " ".join(
    f"v(xdut.p{k})={{vdd*{k % 2}}} v(xdut.n{k})={{vdd*{(k + 1) % 2}}}" for k in range(1, 8))

VDD = {"tt": 0.70, "ss": 0.665, "ff": 0.735}


def deck(corner, band, points, cycles=8, warm=2, step="1p", fguess=4.0):
    bits = [(band >> k) & 1 for k in range(5)]
    vdd = VDD[corner]
    stop = (warm + cycles + 3) / (fguess * 1e9)
    lines = [
        "ring frequency against trim voltages",
        f".include @HERE@/corner_{corner}.sp",
        f".include {RING}",
        ".include @HERE@/ring_load.sp",
        "Vdd vdd 0 {vdd}",
        "Vtn vtn 0 0",
        "Vtp vtp 0 {vdd}",
    ]
    lines += [f"Vb{k} band{k} 0 {bits[k] * vdd}" for k in range(5)]
    lines += [
        "Xdut band0 band1 band2 band3 band4 vtn vtp vdd 0 loaded_ring",
        START,
        ".options method=trap",
        ".control",
    ]
    for vn, vp in points:
        lines += [
            f"alter vtn dc={vn}",
            f"alter vtp dc={vp}",
            f"tran {step} {stop:.4g}",
            f"meas tran ta when v(xdut.p0)={vdd / 2} rise={warm}",
            f"meas tran tb when v(xdut.p0)={vdd / 2} rise={warm + cycles}",
            f"let fghz = {cycles}/(tb-ta)/1e9",
            "print fghz",
        ]
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


def measure(corner, band, points, name, **kw):
    values, failed = spice.run(deck(corner, band, points, **kw), name)
    if failed:
        raise RuntimeError(f"{name}: {failed[:3]}")
    freqs = values.get("fghz", [])
    if len(freqs) != len(points):
        raise RuntimeError(f"{name}: {len(freqs)} results for {len(points)} points")
    return freqs


if __name__ == "__main__":
    corner, band = sys.argv[1], int(sys.argv[2])
    vdd = VDD[corner]
    grid = [0.0] + [round(0.2 + k * 0.05, 3) for k in range(20) if 0.2 + k * 0.05 < vdd - 0.01] + [vdd]
    fguess = float(sys.argv[3])
    step = f"{min(3.0, 1000 / fguess / 100):.2f}p"
    curves = {
        "n": [(v, vdd) for v in grid],
        "p": [(0.0, round(vdd - v, 4)) for v in grid],
        "np": [(v, round(vdd - v, 4)) for v in grid],
    }
    result = {}
    for key, points in curves.items():
        result[key] = measure(corner, band, points, f"curve_{corner}_b{band}_{key}", fguess=fguess, step=step)
    print("v n p np")
    for k, v in enumerate(grid):
        print(f"{v:.4f} {result['n'][k]:.5f} {result['p'][k]:.5f} {result['np'][k]:.5f}")
