"""Operating point of the bias at one code: every internal node and the reference current."""
import sys

import dc_codes
import spice

NODES = ["en", "ra", "n1", "rb", "nb", "n3", "dn", "dp", "pa", "pb", "ps", "st"]


def probe(corner, params, code, **kw):
    text = dc_codes.deck(corner, params, [code], **kw)
    extra = "print " + " ".join(f"v(xbias.{n})" for n in NODES) + " i(vdd)\n"
    extra += "print @n.xbias.nnrep[id]\n"
    text = text.replace(".endc", extra + ".endc")
    spice.run(text, f"probe_{corner}")
    return open(f"{spice.RUN}/probe_{corner}.log").read()


if __name__ == "__main__":
    log = probe(sys.argv[1], {}, int(sys.argv[2]))
    print("\n".join(l for l in log.split("\n") if "=" in l and "Model" not in l and "unrecog" not in l))
