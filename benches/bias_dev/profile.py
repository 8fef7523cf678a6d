"""LSB profile over the codes for one parameter set, against the ring's vtn = vdd - vtp curve."""
import json
import sys
import time

import numpy as np

import tune

variant, corners, trim_fins = sys.argv[1], sys.argv[2].split(","), int(sys.argv[3])
params = dict(tune.dc_codes.bias_gen.DEFAULT)
params.update(json.load(open(sys.argv[4])))
table = tune.curves(variant, corners)
for corner in corners:
    start = time.time()
    vn, vp, idd = tune.dc_codes.sweep(corner, params, tune.CODES, name="prof", trim_fins=trim_fins)
    vn, vp = np.array(vn), np.array(vp)
    veff = (vn + tune.VDD[corner] - vp) / 2
    for (c, band), lf in table.items():
        if c != corner:
            continue
        lsb = np.diff(lf(veff)) / np.diff(tune.CODES) * 100
        print(corner, band, f"{time.time() - start:.0f}s", " ".join(f"{x:.4f}" for x in lsb[::2]))
    print(corner, "skew mV", " ".join(f"{(a - (tune.VDD[corner] - b)) * 1e3:.0f}" for a, b in zip(vn[::4], vp[::4])))
