"""Bias netlist from a parameter set, so the sizes can be tuned before they are written into circuits/bias.sp."""

DEFAULT = {
    "rep": 1,          # footer replica fins
    "pra": 32,         # replica load diode fins
    "pl1": 1,          # leg from ra into the first NMOS diode
    "nd1": 10,
    "nlrep": 3,        # replica share of the unit diode current
    "nlp": 3,          # PTAT share of the unit diode current
    "k": 8,
    "nref": 1,
    "pref": 4,
    "rref": 70e3,
    "pd2": 100,        # DAC unit diode (PMOS units)
    "pl2": 100,        # leg from rb into the NMOS unit diode
    "nbd": 100,        # NMOS unit diode
    "pl3": 4,          # leg from ra into the offset NMOS diode
    "nd3": 4,
    "noff": 10,        # vtn offset source fins, off ra
    "poff": 10,        # vtp offset sink fins, off nd3
    "lsrc": "30n",
    "rn": 15e3,
    "dn": 12,
    "rp": 15e3,
    "dp": 16,
    "cn": 20e-15,
    "cp": 20e-15,
}


def dev(name, d, g, s, b, kind, nfin, length):
    if name[0] == "P":
        name = "Np" + name[1:]
    return (f"{name} {d} {g} {s} {b} {kind} nfin={nfin} l={length} asej={{{nfin}*27n*44n}} adej={{{nfin}*27n*44n}} "
            f"psej={{2*({nfin}*27n+44n)}} pdej={{2*({nfin}*27n+44n)}}")


def netlist(p=None):
    q = dict(DEFAULT)
    q.update(p or {})
    n, pm = "nmos_lvt", "pmos_lvt"
    ls = q["lsrc"]
    lines = [".subckt bias bias_en trim0 trim1 trim2 trim3 trim4 trim5 trim6 trim7 trim8 vtn vtp vdd vss"]
    lines += [dev("Nenb", "en_b", "bias_en", "vss", "vss", n, 2, "21n"), dev("Penb", "en_b", "bias_en", "vdd", "vdd", pm, 2, "21n"),
              dev("Nen", "en", "en_b", "vss", "vss", n, 2, "21n"), dev("Pen", "en", "en_b", "vdd", "vdd", pm, 2, "21n")]
    for k in range(9):
        lines += [dev(f"Ntb{k}", f"trimb{k}", f"trim{k}", "vss", "vss", n, 1, "21n"),
                  dev(f"Ptb{k}", f"trimb{k}", f"trim{k}", "vdd", "vdd", pm, 1, "21n")]
    # reference
    lines += [dev("Nrep", "ra", "en", "vss", "vss", n, q["rep"], "30n"),
              dev("Pra", "ra", "ra", "vdd", "vdd", pm, q["pra"], ls),
              dev("Pl1", "n1", "ra", "vdd", "vdd", pm, q["pl1"], ls),
              dev("Nd1", "n1", "n1", "vss", "vss", n, q["nd1"], ls),
              dev("Nl1", "rb", "n1", "vss", "vss", n, q["nlrep"], ls),
              dev("Nlp", "rb", "pa", "vss", "vss", n, q["nlp"], ls),
              dev("Pr1", "pa", "pb", "vdd", "vdd", pm, q["pref"], ls),
              dev("Nr1", "pa", "pa", "vss", "vss", n, q["nref"], ls),
              dev("Pr2", "pb", "pb", "vdd", "vdd", pm, q["pref"], ls),
              dev("Nr2", "pb", "pa", "ps", "vss", n, q["nref"] * q["k"], ls),
              f"Rref ps vss {{{q['rref']}*res_scale}}",
              dev("Poffr", "pb", "en", "vdd", "vdd", pm, 2, "21n"),
              dev("Noffr", "pa", "en_b", "vss", "vss", n, 1, "21n"),
              dev("Pst1", "st", "pa", "sx", "vdd", pm, 1, "30n"),
              dev("Pst2", "sx", "pa", "sy", "vdd", pm, 1, "30n"),
              dev("Pst3", "sy", "pa", "en", "vdd", pm, 1, "30n"),
              dev("Nst", "st", "pa", "vss", "vss", n, 8, "21n"),
              dev("Nkick", "pb", "st", "vss", "vss", n, 1, "21n"),
              dev("Pd2", "rb", "rb", "vdd", "vdd", pm, q["pd2"], ls),
              dev("Pl2", "nb", "rb", "vdd", "vdd", pm, q["pl2"], ls),
              dev("Nbd", "nb", "nb", "vss", "vss", n, q["nbd"], ls),
              dev("Pl3", "n3", "ra", "vdd", "vdd", pm, q["pl3"], ls),
              dev("Nd3", "n3", "n3", "vss", "vss", n, q["nd3"], ls),
              dev("Poff", "dn", "ra", "vdd", "vdd", pm, q["noff"], ls),
              dev("Noff", "dp", "n3", "vss", "vss", n, q["poff"], ls)]
    # vtn DAC
    for k in range(9):
        w = 2 ** k
        sw = max(1, w // 4)
        lines += [dev(f"Pu{k}", f"xn{k}", "rb", "vdd", "vdd", pm, w, ls),
                  dev(f"Psw{k}", "vtn", f"trimb{k}", f"xn{k}", "vdd", pm, sw, "21n"),
                  dev(f"Pdm{k}", "vss", f"trim{k}", f"xn{k}", "vdd", pm, sw, "21n")]
    lines += [f"Rn vtn dn {{{q['rn']}*res_scale}}",
              dev("Ndn", "dn", "dn", "vss", "vss", n, q["dn"], "30n"),
              dev("Npd", "vtn", "en_b", "vss", "vss", n, 1, "21n"),
              f"Cn vtn vss {{{q['cn']}*cap_scale}}"]
    # vtp DAC
    for k in range(9):
        w = 2 ** k
        sw = max(1, w // 4)
        lines += [dev(f"Nu{k}", f"xp{k}", "nb", "vss", "vss", n, w, ls),
                  dev(f"Nsw{k}", "vtp", f"trim{k}", f"xp{k}", "vss", n, sw, "21n"),
                  dev(f"Ndm{k}", "vdd", f"trimb{k}", f"xp{k}", "vss", n, sw, "21n")]
    lines += [f"Rp dp vtp {{{q['rp']}*res_scale}}",
              dev("Pdp", "dp", "dp", "vdd", "vdd", pm, q["dp"], "30n"),
              dev("Ppu", "vtp", "en", "vdd", "vdd", pm, 1, "21n"),
              f"Cp vtp vdd {{{q['cp']}*cap_scale}}"]
    nets = ["en_b", "en", "ra", "n1", "rb", "nb", "n3", "dn", "dp", "pa", "pb", "ps", "st", "sx", "sy"] + [f"trimb{k}" for k in range(9)] + \
        [f"xn{k}" for k in range(9)] + [f"xp{k}" for k in range(9)]
    lines += [f"Cw_{net} {net} vss {{cwire}}" for net in nets]
    lines += [".ends"]
    return "\n".join(lines) + "\n"
