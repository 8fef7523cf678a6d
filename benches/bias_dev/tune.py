"""Coordinate search of the bias sizes against the ring's measured frequency along vtn = vdd - vtp."""
import json
import sys

import numpy as np

import dc_codes

VDD = dc_codes.VDD
CODES = list(range(0, 512, 16)) + [511]


def pchip(x, y):
    h = np.diff(x)
    d = np.diff(y) / h
    m = np.zeros_like(y)
    for k in range(1, len(x) - 1):
        if d[k - 1] * d[k] > 0:
            w1, w2 = 2 * h[k] + h[k - 1], h[k] + 2 * h[k - 1]
            m[k] = (w1 + w2) / (w1 / d[k - 1] + w2 / d[k])
    m[0], m[-1] = d[0], d[-1]

    def f(xq):
        k = np.clip(np.searchsorted(x, xq) - 1, 0, len(x) - 2)
        t = (xq - x[k]) / h[k]
        return ((2 * t**3 - 3 * t**2 + 1) * y[k] + (t**3 - 2 * t**2 + t) * h[k] * m[k]
                + (-2 * t**3 + 3 * t**2) * y[k + 1] + (t**3 - t**2) * h[k] * m[k + 1])
    return f


def curves(variant, corners):
    out = {}
    for corner in corners:
        for band in (0, 31):
            try:
                raw = np.loadtxt(f"{dc_codes.spice.RUN}/var_{corner}_{band}_{variant}.txt")
            except (OSError, ValueError):
                continue
            if raw.ndim != 2 or len(raw) < 10:
                continue
            d = raw[raw[:, 0] > 0.1]
            out[corner, band] = pchip(d[:, 0], np.log(d[:, 1]))
    return out


def evaluate(params, table, corners, trim_fins):
    report = {}
    worst = 0.0
    for corner in corners:
        try:
            vn, vp, idd = dc_codes.sweep(corner, params, CODES, name="tune", trim_fins=trim_fins)
        except RuntimeError:
            return 9.0, {}
        vn, vp = np.array(vn), np.array(vp)
        veff = (vn + VDD[corner] - vp) / 2
        skew = np.abs(vn - (VDD[corner] - vp)).max()
        for (c, band), lf in table.items():
            if c != corner:
                continue
            y = lf(veff)
            lsb = np.diff(y) / np.diff(CODES) * 100
            lo, hi = lsb.min(), lsb.max()
            cost = max(np.log(0.0245 / lo) if lo > 0 else 9, np.log(hi / 0.0245))
            worst = max(worst, cost)
            report[f"{corner}{band}"] = (round(lo, 4), round(hi, 4), round((np.exp(y[-1] - y[0]) - 1) * 100, 2))
        worst += 0.5 * max(0.0, skew - 0.01)
        report[f"{corner}_v"] = (round(vn[0], 3), round(vn[-1], 3), round(VDD[corner] - vp[0], 3),
                                 round(VDD[corner] - vp[-1], 3), round(idd[0] * 1e6, 1))
    return worst, report


if __name__ == "__main__":
    variant, corners = sys.argv[1], sys.argv[2].split(",")
    trim_fins = int(sys.argv[3])
    params = json.load(open(sys.argv[4])) if len(sys.argv) > 4 else {}
    table = curves(variant, corners)
    steps = {"rn": 1.08, "rp": 1.08, "nlp": 1.2, "nlrep": 1.2, "dn": 1.15, "dp": 1.15, "noff": 1.15, "poff": 1.15, "nbd": 1.1}
    integer = {"dn", "dp", "noff", "poff", "pd2", "nbd", "nlp", "nlrep"}
    base = dict(dc_codes.bias_gen.DEFAULT)
    base.update(params)
    best, rep = evaluate(base, table, corners, trim_fins)
    print("start", round(best, 4), rep, flush=True)
    for sweep in range(int(sys.argv[5]) if len(sys.argv) > 5 else 3):
        improved = False
        for key, factor in steps.items():
            for direction in (factor, 1 / factor):
                trial = dict(base)
                value = base[key] * direction
                if key in integer:
                    value = max(1, int(round(value)))
                    if value == base[key]:
                        value = base[key] + (1 if direction > 1 else -1)
                        if value < 1:
                            continue
                trial[key] = value
                cost, rep = evaluate(trial, table, corners, trim_fins)
                if cost < best:
                    best, base, improved = cost, trial, True
                    print(key, value, round(best, 4), rep, flush=True)
                    break
        if not improved:
            break
    json.dump(base, open(f"{dc_codes.spice.RUN}/tuned.json", "w"), indent=1)
    print("final", round(best, 4), evaluate(base, table, corners, trim_fins)[1])
