"""Major-carry steps of vtn and vtp against their mean step, and the bias with bias_en low."""
import sys

import dc_codes
import spice

corner = sys.argv[1]
bias = sys.argv[2] if len(sys.argv) > 2 else f"{spice.ROOT}/circuits/bias.sp"
codes = [0, 1, 2, 63, 64, 127, 128, 255, 256, 383, 384, 509, 510, 511]
vn, vp, idd = dc_codes.sweep(corner, {}, codes, name="checks", trim_fins=54, bias_file=bias)
at = dict(zip(codes, zip(vn, vp)))
mean_n = (at[511][0] - at[0][0]) / 511
mean_p = (at[0][1] - at[511][1]) / 511
print(f"{corner} mean step vtn {mean_n * 1e6:.1f} uV vtp {mean_p * 1e6:.1f} uV, bias current {idd[0] * 1e6:.1f} uA")
for a, b in ((0, 1), (1, 2), (63, 64), (127, 128), (255, 256), (383, 384), (509, 510), (510, 511)):
    dn = (at[b][0] - at[a][0]) / mean_n
    dp = (at[a][1] - at[b][1]) / mean_p
    print(f"  {a}->{b}: vtn step {dn:.3f} vtp step {dp:.3f} of the mean")

text = dc_codes.deck(corner, {}, [0], trim_fins=54, bias_file=bias).replace("Ven ensrc 0 {vdd}", "Ven ensrc 0 0")
spice.run(text, f"disabled_{corner}")
for line in open(f"{spice.RUN}/disabled_{corner}.log"):
    if line.startswith("RESULT"):
        v = [float(x) for x in line.split()[1:4]]
        print(f"  disabled: vtn {v[0] * 1e3:.2f} mV vtp {v[1]:.4f} V bias current {v[2] * 1e9:.2f} nA")
