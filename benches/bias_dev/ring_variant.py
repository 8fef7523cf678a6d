"""Trim law of a ring whose fixed and trimmed footers are resized: f along vtn = vdd - vtp."""
import os
import re
import sys

VDD = {"tt": 0.70, "ss": 0.665, "ff": 0.735}


def variant(fixed, trimmed, length="30n"):
    here = os.path.dirname(os.path.abspath(__file__))
    text = open(os.path.join(here, "..", "..", "circuits", "ring.sp")).read()
    out = []
    for line in text.split("\n"):
        if line.startswith(("Nfixn", "Nfixp")):
            line = re.sub(r"nfin=\d+", f"nfin={fixed}", line).replace(re.search(r"\{(\d+)\*27n", line).group(1) + "*27n", f"{fixed}*27n")
        if line.startswith(("Ntrimn", "Ntrimp")):
            line = re.sub(r"nfin=\d+", f"nfin={trimmed}", line).replace(re.search(r"\{(\d+)\*27n", line).group(1) + "*27n", f"{trimmed}*27n").replace("l=30n", f"l={length}")
        out.append(line)
    path = os.path.join(os.environ.get("BIAS_RUN", "/tmp"), f"ring_f{fixed}_t{trimmed}_{length}.sp")
    open(path, "w").write("\n".join(out))
    return path


if __name__ == "__main__":
    corner, band, fixed, trimmed, fguess = sys.argv[1], int(sys.argv[2]), int(sys.argv[3]), int(sys.argv[4]), float(sys.argv[5])
    length = sys.argv[6] if len(sys.argv) > 6 else "30n"
    os.environ["BIAS_RING"] = variant(fixed, trimmed, length)
    import ring_curve
    vdd = VDD[corner]
    grid = [0.0] + [round(0.15 + 0.025 * k, 3) for k in range(25) if 0.15 + 0.025 * k < vdd - 0.01] + [vdd]
    step = f"{min(3.0, 1000 / fguess / 100):.2f}p"
    points = [(v, round(vdd - v, 4)) for v in grid]
    freq = ring_curve.measure(corner, band, points, f"var_{corner}_b{band}_f{fixed}_t{trimmed}_{length}", fguess=fguess, step=step)
    for v, f in zip(grid, freq):
        print(f"{v:.4f} {f:.5f}")
