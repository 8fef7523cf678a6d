"""Write circuits/bias.sp from a tuned parameter set."""
import json
import sys

import bias_gen


def dev(name, d, g, s, b, kind, nfin, length, reason=""):
    text = (f"{name} {d} {g} {s} {b} {kind} nfin={nfin} l={length} asej={{{nfin}*27n*44n}} adej={{{nfin}*27n*44n}} "
            f"psej={{2*({nfin}*27n+44n)}} pdej={{2*({nfin}*27n+44n)}}")
    return text + (f" $ {reason}" if reason else "")


def netlist(q):
    n, p = "nmos_lvt", "pmos_lvt"
    ls = q["lsrc"]
    out = ["* bias: starving bias for the ring's trim devices, set by a 9-bit current DAC",
           "* Written by benches/bias_dev/write_bias.py from benches/bias_dev/sizes.json; edit those, not this file.", "",
           ".subckt bias bias_en trim0 trim1 trim2 trim3 trim4 trim5 trim6 trim7 trim8 vtn vtp vdd vss", ""]

    out += ["* ENABLE",
            "* small inverters, they only drive gates",
            dev("Nenable_bn", "en_b", "bias_en", "vss", "vss", n, 2, "21n"),
            dev("Nenable_bp", "en_b", "bias_en", "vdd", "vdd", p, 2, "21n"),
            dev("Nenable_n", "en", "en_b", "vss", "vss", n, 2, "21n"),
            dev("Nenable_p", "en", "en_b", "vdd", "vdd", p, 2, "21n"), ""]

    out += ["* TRIM BIT COMPLEMENTS", "* one fin each, the load is a few switch gates"]
    for k in range(9):
        out += [dev(f"Ntrim_bn{k}", f"trimb{k}", f"trim{k}", "vss", "vss", n, 1, "21n"),
                dev(f"Ntrim_bp{k}", f"trimb{k}", f"trim{k}", "vdd", "vdd", p, 1, "21n")]
    out += [""]

    kk, nref, pref = q["k"], q["nref"], q["pref"]
    out += ["* BETA MULTIPLIER REFERENCE",
            "* The one-fin diode keeps the loop in moderate inversion, so its current moves less over the corners",
            "* than the footer replica's. It supplies part of the DAC unit current.",
            dev("Nref_mirror", "pa", "pb", "vdd", "vdd", p, pref, ls, "PMOS mirror, 1:1"),
            dev("Nref_diode", "pa", "pa", "vss", "vss", n, nref, ls, "one fin keeps pa near 0.28 V, well above the start-up threshold"),
            dev("Nref_load", "pb", "pb", "vdd", "vdd", p, pref, ls, "PMOS mirror, 1:1"),
            dev("Nref_wide", "pb", "pa", "ps", "vss", n, nref * kk, ls, f"{kk} times the diode, about 0.3 uA with Rref"),
            f"Rref ps vss {{{q['rref'] / 1e3:g}k*res_scale}}",
            dev("Nref_off_p", "pb", "en", "vdd", "vdd", p, 2, "21n", "holds the mirror off while disabled"),
            dev("Nref_off_n", "pa", "en_b", "vss", "vss", n, 1, "21n", "holds the diode off while disabled"), "",
            "* START-UP",
            "* The kick pulls the mirror gate down while pa is still at ground. The sense inverter is skewed",
            "* (three stacked PMOS against eight NMOS fins) so that it lets go well below the running pa.",
            dev("Nstart_p1", "st", "pa", "sx", "vdd", p, 1, "30n", "weak pull-up, part of the stack"),
            dev("Nstart_p2", "sx", "pa", "sy", "vdd", p, 1, "30n", "weak pull-up, part of the stack"),
            dev("Nstart_p3", "sy", "pa", "en", "vdd", p, 1, "30n", "weak pull-up, powered from en so it is off while disabled"),
            dev("Nstart_n", "st", "pa", "vss", "vss", n, 8, "21n", "strong pull-down once pa runs"),
            dev("Nstart_kick", "pb", "st", "vss", "vss", n, 1, "21n", "one fin is enough to start the loop"), ""]

    out += ["* FOOTER REPLICA",
            "* One fin copy of the ring's fixed footer at full gate drive. The offset currents and part of the",
            "* DAC unit follow its drive, which moves the trim window with the ring over the corners.",
            dev("Nreplica", "ra", "en", "vss", "vss", n, q["rep"], "30n", "same device and length as Nfixn"),
            dev("Nreplica_load", "ra", "ra", "vdd", "vdd", p, q["pra"], ls, "about 1 uA per fin at tt"),
            dev("Nreplica_off", "ra", "en", "vdd", "vdd", p, 1, "21n", "holds ra at vdd while disabled"),
            dev("Nsplit_leg", "n1", "ra", "vdd", "vdd", p, q["pl1"], ls, "one fin of the replica current"),
            dev("Nsplit_diode", "n1", "n1", "vss", "vss", n, q["nd1"], ls, "divides the density for the unit share"),
            dev("Noffset_leg", "n3", "ra", "vdd", "vdd", p, q["pl3"], ls, "replica current for the vtp offset"),
            dev("Noffset_diode", "n3", "n3", "vss", "vss", n, q["nd3"], ls, "same density as the replica load"), ""]

    out += ["* UNIT CURRENT",
            f"* The unit diode takes {q['nlrep']} fins of replica share and {q['nlp']} fins of PTAT current. That mix follows",
            "* the width of the ring's linear trim window from ss to ff.",
            dev("Nunit_replica", "rb", "n1", "vss", "vss", n, q["nlrep"], ls, "replica share"),
            dev("Nunit_ptat", "rb", "pa", "vss", "vss", n, q["nlp"], ls, "PTAT share"),
            dev("Nunit_diode", "rb", "rb", "vdd", "vdd", p, q["pd2"], ls, "each fin is one PMOS DAC unit; the width speeds up the cold start"),
            dev("Nunit_off", "rb", "en", "vdd", "vdd", p, 1, "21n", "holds the units off while disabled"),
            dev("Nunit_leg", "nb", "rb", "vdd", "vdd", p, q["pl2"], ls, "copies the unit current to the NMOS side"),
            dev("Nunit_ndiode", "nb", "nb", "vss", "vss", n, q["nbd"], ls, "each fin is one NMOS DAC unit"),
            dev("Nunit_noff", "nb", "en_b", "vss", "vss", n, 1, "21n", "holds the NMOS units off while disabled"), ""]

    out += ["* VTN DAC",
            "* Binary units steered to vtn or to ground, so every source keeps running and the switch",
            "* drop is equal for all bits. Switches scale with the unit above four fins."]
    for k in range(9):
        w = 2 ** k
        sw = max(1, w // 4)
        out += [dev(f"Nn_unit{k}", f"xn{k}", "rb", "vdd", "vdd", p, w, ls, "one unit" if w == 1 else f"{w} units"),
                dev(f"Nn_on{k}", "vtn", f"trimb{k}", f"xn{k}", "vdd", p, sw, "21n"),
                dev(f"Nn_dump{k}", "vss", f"trim{k}", f"xn{k}", "vdd", p, sw, "21n")]
    out += ["",
            "* VTN OUTPUT",
            "* vtn = Vgs of a copy of the trim device plus the DAC current across Rtrim_n. The offset current",
            "* enters below the resistor so that only the DAC current sets the slope.",
            dev("Nn_offset", "dn", "ra", "vdd", "vdd", p, q["noff"], ls, "offset current, sets vtn at code 0"),
            f"Rtrim_n vtn dn {{{q['rn'] / 1e3:g}k*res_scale}}",
            dev("Nn_replica", "dn", "dn", "vss", "vss", n, q["dn"], "30n", "trim device copy, its Vgs follows the trim threshold"),
            f"Cfilter_n vtn vss {{{q['cn'] * 1e15:g}f*cap_scale}}",
            dev("Nn_disable", "vtn", "en_b", "vss", "vss", n, 1, "21n", "vtn to ground while disabled"), ""]

    out += ["* VTP DAC", "* NMOS copy of the vtn DAC, pulling vtp down as the code rises"]
    for k in range(9):
        w = 2 ** k
        sw = max(1, w // 4)
        out += [dev(f"Np_unit{k}", f"xp{k}", "nb", "vss", "vss", n, w, ls, "one unit" if w == 1 else f"{w} units"),
                dev(f"Np_on{k}", "vtp", f"trim{k}", f"xp{k}", "vss", n, sw, "21n"),
                dev(f"Np_dump{k}", "vdd", f"trimb{k}", f"xp{k}", "vss", n, sw, "21n")]
    out += ["",
            "* VTP OUTPUT",
            dev("Np_offset", "dp", "n3", "vss", "vss", n, q["poff"], ls, "offset current, sets vtp at code 0"),
            f"Rtrim_p dp vtp {{{q['rp'] / 1e3:g}k*res_scale}}",
            dev("Np_replica", "dp", "dp", "vdd", "vdd", p, q["dp"], "30n", "trim device copy, its Vgs follows the trim threshold"),
            f"Cfilter_p vtp vdd {{{q['cp'] * 1e15:g}f*cap_scale}}",
            dev("Np_disable", "vtp", "en", "vdd", "vdd", p, 1, "21n", "vtp to vdd while disabled"), ""]

    nets = ["en_b", "en", "pa", "pb", "ps", "st", "sx", "sy", "ra", "n1", "n3", "rb", "nb", "dn", "dp"] + \
        [f"trimb{k}" for k in range(9)] + [f"xn{k}" for k in range(9)] + [f"xp{k}" for k in range(9)]
    out += ["* LOCAL WIRING"] + [f"Cw_{net} {net} vss {{cwire}}" for net in nets]
    out += [".ends"]
    return "\n".join(out) + "\n"


if __name__ == "__main__":
    q = dict(bias_gen.DEFAULT)
    q.update(json.load(open(sys.argv[1])))
    open(sys.argv[2], "w").write(netlist(q))
