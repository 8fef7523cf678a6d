"""Trim step and cold start of the bias with the loaded ring at one corner."""
import sys

import numpy as np

import bias_ring

corner, band, fguess = sys.argv[1], int(sys.argv[2]), float(sys.argv[3])
tolerance = 0.1e-3

for code_a, code_b in ((255, 256), (0, 511), (511, 0)):
    result, edges, freq = bias_ring.step_run(corner, band, code_a, code_b, fguess, tolerance, name=f"step{code_a}_{code_b}")
    late = freq[-4:].mean()
    text = " ".join(f"{node} {t * 1e9:.2f}ns final {v:.4f}" for node, (t, v) in result.items())
    print(f"step {code_a}->{code_b}: {text} f_end {late / 1e9:.4f} GHz", flush=True)

result, edges, freq = bias_ring.cold_run(corner, band, 256, tolerance)
text = " ".join(f"{node} {t * 1e9:.2f}ns final {v:.4f}" for node, (t, v) in result.items())
print(f"cold to 256: {text} f_first {freq[0] / 1e9:.4f} f_end {freq[-4:].mean() / 1e9:.4f} GHz", flush=True)
