"""vtn, vtp and supply current of the bias at every trim code, with the ring's trim gates as the load."""
import sys

import bias_gen
import spice

VDD = {"tt": 0.70, "ss": 0.665, "ff": 0.735}


def deck(corner, params, codes, trim_fins=18, bias_file=None):
    vdd = VDD[corner]
    body = bias_gen.netlist(params) if bias_file is None else f".include {bias_file}"
    lines = [
        "bias trim codes",
        f".include @HERE@/corner_{corner}.sp",
        f".include {spice.ROOT}/benches/lib/fixtures.sp",
        body,
        "Vdd vdd 0 {vdd}",
        ".options rshunt=1e12 itl1=500",
        "Ven ensrc 0 {vdd}",
        "Xen ensrc bias_en vdd 0 logic_out",
    ]
    for k in range(9):
        lines += [f"Vt{k} tsrc{k} 0 0", f"Xt{k} tsrc{k} trim{k} vdd 0 logic_out"]
    lines += [
        "Xbias bias_en trim0 trim1 trim2 trim3 trim4 trim5 trim6 trim7 trim8 vtn vtp vdd 0 bias",
        "Vsn sn 0 0.1",
        "Vsp sp 0 {vdd-0.1}",
        "Vddl vddl 0 {vdd}",
        f"Ntrimn sn vtn 0 0 nmos_lvt nfin={8 * trim_fins} l=30n asej={{{8 * trim_fins}*27n*44n}} adej={{{8 * trim_fins}*27n*44n}} psej={{2*({8 * trim_fins}*27n+44n)}} pdej={{2*({8 * trim_fins}*27n+44n)}}",
        f"Ntrimp sp vtp vddl vddl pmos_lvt nfin={8 * trim_fins} l=30n asej={{{8 * trim_fins}*27n*44n}} adej={{{8 * trim_fins}*27n*44n}} psej={{2*({8 * trim_fins}*27n+44n)}} pdej={{2*({8 * trim_fins}*27n+44n)}}",
        ".control",
    ]
    for code in codes:
        for k in range(9):
            lines.append(f"alter vt{k} dc={vdd * ((code >> k) & 1)}")
        lines += ["op", "let vn = v(vtn)", "let vp = v(vtp)", "let idd = -i(vdd)", "echo RESULT $&vn $&vp $&idd"]
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


def sweep(corner, params, codes=range(512), name="codes", **kw):
    values, failed = spice.run(deck(corner, params, codes, **kw), f"{name}_{corner}")
    if failed:
        raise RuntimeError(failed[:3])
    rows = []
    for line in open(f"{spice.RUN}/{name}_{corner}.log"):
        if line.startswith("RESULT"):
            rows.append([float(x) for x in line.split()[1:4]])
    if len(rows) != len(list(codes)):
        raise RuntimeError(f"{len(rows)} results for {len(list(codes))} codes")
    vn, vp, idd = zip(*rows)
    return list(vn), list(vp), list(idd)


if __name__ == "__main__":
    corner = sys.argv[1]
    vn, vp, idd = sweep(corner, {}, codes=range(0, 512, 32))
    for a, b, c in zip(vn, vp, idd):
        print(f"{a:.4f} {b:.4f} {c * 1e6:.2f}")
