"""Locked-ring deck, mismatch, trim search and lock runs for the spacing and reference-stop benches."""
import math
import re
import resource
import sys
import zlib
from pathlib import Path

import numpy as np

from benchlib import ROOT, BenchError, echoed, read_snapshot, read_wrdata, run_ngspice
import injection
import settings
import measure

# TOP-LEVEL ASSUMPTIONS
# The divider, sampler and monitor front end switch nothing that reaches a ring node except through
# the auxiliary taps and refb, so each is replaced by the gate load that its pins put on those nets.
LEFT_OUT = ("div8", "sampler", "monitor_counter")
TOP = "sumilo"
REFERENCE = 500e6
EDGE = 20e-12
SOURCE_OHMS = 50
# 125 steps a period, as the architecture plans for timing runs. Every search and the lock run that
# uses its result take this same step.
STEP = "2p"
BAND_PERIODS = 2  # enough to place the band; the trim runs take three
BAND_8_LONGEST = 2.0  # band 8 at mid-trim runs at 1.48 target periods at ss
LANE_LOAD = "lane_load"
# every control pin of the top level and its level in lock; a pin missing here stops the bench
CONTROL_LEVELS = {"inj_en": 1, "bias_en": 1, "bypass": 0, "div_rst": 1, "cnt_en": 0, "cnt_clr": 1}
# TSPC blocks, whose dynamic nodes have no DC operating point; a cold start holds their inner nets low
DYNAMIC = ("div8", "sampler", "monitor_counter")
# outputs of a kept divider and sampler, each read by one logic input
READ_OUTPUTS = re.compile(r"bb_sample|bb_early|bb_late|div_state\d+")
SUPPLIES = ("vdd", "vss")
SIGMA_TWO_FINS = 0.015
PLACE_AFTER = 0.3e-9  # the placing run's first edges still carry its cold start


def target_period():
    return 1 / (8 * REFERENCE)


# NETLIST READING
class Subckt:
    def __init__(self, name, ports, params, lines):
        self.name = name
        self.ports = ports
        self.params = params
        self.lines = lines


def logical_lines(text):
    """Lines with continuations joined and comments dropped."""
    lines = []
    for raw in text.splitlines():
        line = raw.split(" $ ")[0].split("\t$")[0].rstrip()
        if not line.strip() or line.lstrip().startswith("*"):
            continue
        if line.startswith("+"):
            if not lines:
                raise BenchError("netlist starts with a continuation line")
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line.strip())
    return lines


INCLUDE = re.compile(r"""(?im)^\s*\.include\s+["']?([^"'\s]+)["']?\s*$""")


def netlist_text(path, depth=0):
    """A netlist with the files that it includes put in place of their .include lines. A cell netlist
    may name a block's own file rather than copy it, and that block must still get its mismatch."""
    path = Path(path)
    if depth > 4:
        raise BenchError(f"includes nest too deep at {path}")
    if not path.is_file():
        raise BenchError(f"netlist {path} does not exist")
    text = path.read_text()

    def inline(match):
        name = Path(match.group(1))
        return netlist_text(name if name.is_absolute() else path.parent / name, depth + 1)

    return INCLUDE.sub(inline, text)


def parse_subckts(text):
    found = {}
    current = None
    for line in logical_lines(text):
        words = line.split()
        keyword = words[0].lower()
        if keyword == ".subckt":
            if current is not None:
                raise BenchError(f"subcircuit {words[1]} opens inside {current.name}")
            ports = [word for word in words[2:] if "=" not in word]
            params = " ".join(word for word in words[2:] if "=" in word)
            current = Subckt(words[1].lower(), [port.lower() for port in ports], params, [])
        elif keyword == ".ends":
            if current is None:
                raise BenchError(".ends without .subckt")
            found[current.name] = current
            current = None
        elif current is not None:
            current.lines.append(line)
    if current is not None:
        raise BenchError(f"subcircuit {current.name} is not closed")
    return found


def instance_parts(line):
    """Nodes, subcircuit name and parameters of an X line."""
    words = line.split()
    plain = [word for word in words[1:] if "=" not in word]
    if len(plain) < 2:
        raise BenchError(f"instance line not understood: {line[:80]}")
    return [node.lower() for node in plain[:-1]], plain[-1].lower(), [word for word in words[1:] if "=" in word]


def is_device(line):
    return line[0] in "NnMm"


def spice_number(text):
    match = re.fullmatch(r"([-+]?[0-9.]+(?:e[-+]?\d+)?)(meg|[fpnumkg])?", text.strip().lower())
    if match is None:
        raise ValueError(text)
    scale = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6, "g": 1e9}
    return float(match.group(1)) * scale.get(match.group(2), 1.0)


def evaluate(text, params):
    """Value of a literal or a {expression} over numeric parameters."""
    text = text.strip()
    if text.startswith("{") and text.endswith("}"):
        expression = re.sub(r"(?<![\w.])([0-9.]+(?:e[-+]?\d+)?)(meg|[fpnumkg])(?![\w])",
                            lambda match: repr(spice_number(match.group(0))), text[1:-1].lower())
        try:
            return float(eval(expression, {"__builtins__": {}, "sqrt": math.sqrt}, dict(params)))
        except Exception:
            raise BenchError(f"expression {text} cannot be evaluated") from None
    try:
        return spice_number(text)
    except ValueError:
        raise BenchError(f"value {text} is not a number") from None


def default_params(subckt):
    values = {}
    for word in subckt.params.split():
        name, value = word.split("=", 1)
        values[name.lower()] = value
    return values


def gate_load(subckts, cell, pin, params=None, depth=0):
    """NMOS and PMOS fins whose gates hang on a pin, and the capacitance on it, through the hierarchy."""
    if depth > 8:
        raise BenchError(f"{cell} nests too deep")
    if cell not in subckts:
        raise BenchError(f"cell {cell} is not in the netlist")
    subckt = subckts[cell]
    values = {name: evaluate(value, {}) for name, value in default_params(subckt).items()}
    values.update(params or {})
    nfins = pfins = 0.0
    capacitance = 0.0
    for line in subckt.lines:
        words = line.split()
        nodes = [word.lower() for word in words[1:] if "=" not in word]
        if is_device(line):
            drain, gate, source, bulk, model = nodes[:5]
            keys = dict(word.lower().split("=", 1) for word in words[1:] if "=" in word)
            if pin in (drain, source) and not (drain == source == bulk):
                raise BenchError(f"{cell} pin {pin} reaches a channel, not a gate, at {words[0]}")
            if gate == pin:
                fins = evaluate(keys.get("nfin", "1"), values)
                if "pmos" in model:
                    pfins += fins
                elif "nmos" in model:
                    nfins += fins
                else:
                    raise BenchError(f"device model {model} is neither nmos nor pmos")
        elif words[0][0] in "Xx":
            ports, child, assignments = instance_parts(line)
            if pin in ports:
                overrides = {}
                for word in assignments:
                    name, value = word.split("=", 1)
                    overrides[name.lower()] = evaluate(value, values)
                for index, node in enumerate(ports):
                    if node == pin:
                        more = gate_load(subckts, child, subckts[child].ports[index], overrides, depth + 1)
                        nfins += more[0]
                        pfins += more[1]
                        capacitance += more[2]
        elif words[0][0] in "Cc" and pin in nodes[:2]:
            capacitance += evaluate(words[3], values | {"cap_scale": 1.0, "cwire": 0.15e-15})
        elif pin in nodes:
            raise BenchError(f"{cell} pin {pin} meets {words[0]}, which is not a gate or capacitor")
    return nfins, pfins, capacitance


def reduced_top(subckts, top_text, left_out=LEFT_OUT):
    """The top level with the left-out blocks replaced by their gate loads, as subcircuit text, and its ports.

    Ports that only the left-out blocks used are dropped."""
    tops = parse_subckts(top_text)
    if TOP not in tops:
        raise BenchError(f"subcircuit {TOP} not found in the top level")
    top = tops[TOP]
    kept, removed = [], []
    for line in top.lines:
        if line[0] in "Xx" and instance_parts(line)[1] in left_out:
            removed.append(line)
        else:
            kept.append(line)
    if len(removed) != len(left_out):
        raise BenchError(f"expected one instance each of {', '.join(left_out)} in the top level")
    touched = set()
    for line in kept:
        if line[0] in "Xx":
            touched.update(instance_parts(line)[0])
    # wire capacitors of nets that only the left-out blocks used go with them
    kept = [line for line in kept if line[0] in "Xx" or set(word.lower() for word in line.split()[1:3]) <= touched | {"vss"}]
    stubs, lines = [], list(kept)
    for line in removed:
        ports, cell, _ = instance_parts(line)
        for index, node in enumerate(ports):
            if node in SUPPLIES or node not in touched:
                continue
            nfins, pfins, capacitance = gate_load(subckts, cell, subckts[cell].ports[index])
            if nfins == 0 and pfins == 0 and capacitance == 0:
                continue
            name = f"load_{cell}_{subckts[cell].ports[index]}"
            stub = [f".subckt {name} in vdd vss"]
            if nfins:
                stub.append(f"Nn out in vss vss nmos_lvt nfin={nfins:g} l=21n asej={{{nfins:g}*27n*44n}} adej={{{nfins:g}*27n*44n}} "
                            f"psej={{2*({nfins:g}*27n+44n)}} pdej={{2*({nfins:g}*27n+44n)}}")
            if pfins:
                stub.append(f"Np out in vdd vdd pmos_lvt nfin={pfins:g} l=21n asej={{{pfins:g}*27n*44n}} adej={{{pfins:g}*27n*44n}} "
                            f"psej={{2*({pfins:g}*27n+44n)}} pdej={{2*({pfins:g}*27n+44n)}}")
            if capacitance:
                stub.append(f"Cin in vss {capacitance:.4g}")
            stub += ["Cout out vss {cwire}", ".ends"]
            stubs.append("\n".join(stub))
            lines.append(f"X{name} {node} vdd vss {name}")
    ports = [port for port in top.ports if port in touched]
    subckt_text = "\n".join([f".subckt {TOP}_core {' '.join(ports)}", *lines, ".ends"])
    others = {name: subckt for name, subckt in tops.items() if name != TOP}
    return ports, "\n\n".join(stubs + [subckt_text]), others


def inner_nets(subckts, cell, prefix):
    """Every net inside an instance of cell, its children's included, as hierarchical names; its ports
    belong to the level above."""
    if cell not in subckts:
        raise BenchError(f"cell {cell} is not in the netlist")
    subckt = subckts[cell]
    nets = []
    for line in subckt.lines:
        words = line.split()
        kind = words[0][0].lower()
        if kind == "x":
            ports, child, _ = instance_parts(line)
            if child in subckts:
                nets += inner_nets(subckts, child, f"{prefix}.{words[0].lower()}")
        elif kind in "nm":
            ports = [word.lower() for word in words[1:5]]
        elif kind in "cr":
            ports = [word.lower() for word in words[1:3]]
        else:
            continue
        nets += [f"{prefix}.{net}" for net in ports if net not in subckt.ports and net not in ("0", "gnd")]
    return list(dict.fromkeys(nets))


# MISMATCH
def offset(seed, path):
    """Standard normal draw for one device, fixed by the seed and the device's path."""
    generator = np.random.default_rng([seed, zlib.crc32(path.encode())])
    return float(generator.standard_normal())


def with_mismatch(subckts, root, seed):
    """Subcircuit text with one copy of every subcircuit per instance path, each device carrying its own
    threshold offset (sigma 15 mV at two fins, over the square root of fins/2)."""
    copies = []
    counter = [0]

    def copy(name, path):
        subckt = subckts[name]
        counter[0] += 1
        unique = f"{name}__{counter[0]}"
        body = []
        for line in subckt.lines:
            first = line.split()[0].lower()
            if is_device(line):
                keys = dict(word.split("=", 1) for word in line.split()[1:] if "=" in word)
                fins = keys.get("nfin", keys.get("NFIN", "1")).strip("{}")
                draw = offset(seed, f"{path}.{first}")
                body.append(f"{line} delvtrand={{{SIGMA_TWO_FINS}*({draw:.6f})/sqrt(({fins})/2)}}")
            elif first[0] == "x":
                _, child, _ = instance_parts(line)
                if child in subckts:
                    words = line.split()
                    at = max(index for index, word in enumerate(words) if word.lower() == child)
                    words[at] = copy(child, f"{path}.{first}")
                    body.append(" ".join(words))
                else:
                    body.append(line)
            else:
                body.append(line)
        ports = " ".join(subckt.ports)
        copies.append("\n".join([f".subckt {unique} {ports} {subckt.params}".rstrip(), *body, ".ends"]))
        return unique

    top = copy(root, "xip")
    return top, "\n\n".join(copies)


# DECK
class Design:
    """Cells, reduced top level and ports, read once per bench run."""

    def __init__(self, corner, left_out=LEFT_OUT):
        self.corner = corner
        cells = parse_subckts(netlist_text(corner.netlist))
        top_text = (ROOT / "circuits" / f"{TOP}.sp").read_text()
        self.ports, core, others = reduced_top(cells, top_text, left_out)
        self.subckts = dict(cells) | others | parse_subckts(core)
        self.nominal_text = core + "\n\n" + "\n\n".join(
            f".subckt {sub.name} {' '.join(sub.ports)} {sub.params}\n" + "\n".join(sub.lines) + "\n.ends"
            for sub in others.values())
        reset = settings.reset_settings()
        self.strength = reset["strength"]
        self.sample_delay = reset["sample_delay"]
        biases = [instance_parts(line)[0] for line in self.subckts[f"{TOP}_core"].lines
                  if line[0] in "Xx" and instance_parts(line)[1] == "bias"]
        if len(biases) != 1:
            raise BenchError("expected one bias instance in the top level")
        self.bias_nets = {f"xip.{net}" for net in biases[0]
                          if net not in SUPPLIES and net not in CONTROL_LEVELS and not re.fullmatch(r"trim\d+", net)}
        unknown = [port for port in self.ports if not self.role(port)]
        if unknown:
            raise BenchError(f"top-level pins with no known role: {', '.join(unknown)}")

    def cold_start(self):
        """Ring nodes on a travelling edge, and the inner nets of every kept TSPC block held low, so that the
        operating point has a value for their dynamic nodes."""
        levels = travelling_start(self.corner.vdd)
        for line in self.subckts[f"{TOP}_core"].lines:
            if line[0] in "Xx" and instance_parts(line)[1] in DYNAMIC:
                for net in inner_nets(self.subckts, instance_parts(line)[1], f"xip.{line.split()[0].lower()}"):
                    levels[net] = 0.0
        return levels

    @staticmethod
    def role(port):
        if port in SUPPLIES or port in ("ref", "refb") or port in CONTROL_LEVELS or READ_OUTPUTS.fullmatch(port):
            return True
        return bool(re.fullmatch(r"(band|trim|str|dly)\d+|ph\d+", port))

    def circuit(self, seed):
        """Cell text and the subcircuit name to instantiate, nominal for seed None."""
        if seed is None:
            return f"{TOP}_core", self.nominal_text
        return with_mismatch(self.subckts, f"{TOP}_core", seed)

    def levels(self, band, code, inject=True):
        """Logic level of every control pin."""
        levels = {}
        for port in self.ports:
            if port in CONTROL_LEVELS:
                levels[port] = CONTROL_LEVELS[port]
            match = re.fullmatch(r"(band|trim|str|dly)(\d+)", port)
            if match:
                value = {"band": band, "trim": code, "str": self.strength, "dly": self.sample_delay}[match.group(1)]
                levels[port] = (value >> int(match.group(2))) & 1
        levels["inj_en"] = int(inject)
        return levels

    def deck(self, title, band, code, reference, control, start=None, seed=None, inject=True, sources=None):
        """A whole deck: reference through its source resistance, controls through logic drivers,
        every phase output loaded by its lane samplers, refb by nothing beyond the stubs. sources replaces
        the level of a control pin by a source of its own (the divider's reset release)."""
        vdd = self.corner.vdd
        name, cells = self.circuit(seed)
        levels = self.levels(band, code, inject)
        lines = [self.corner.preamble(title).replace(f'.include "{ROOT}/circuits/sumilo.sp"\n', ""),
                 cells, "", ".options method=trap", "Vdd vdd 0 {vdd}", "Vlogic vddl 0 {vdd}",
                 f"Vref refsrc 0 {reference}", f"Rref refsrc ref {SOURCE_OHMS}"]
        sources = sources or {}
        unknown = set(sources) - set(levels)
        if unknown:
            raise BenchError(f"no control pin {', '.join(sorted(unknown))} in the deck")
        for port, bit in levels.items():
            value = sources.get(port, vdd if bit else 0)
            lines += [f"V{port} {port}_src 0 {value}", f"X{port} {port}_src {port} vddl 0 logic_out"]
        lines += [f"Xread_{port} {port} vddl 0 logic_in" for port in self.ports if READ_OUTPUTS.fullmatch(port)]
        nodes = [{"vss": "0"}.get(port, port) for port in self.ports]
        lines.append(f"Xip {' '.join(nodes)} {name}")
        lines += [f"Xlane{port[2:]} {port} 0 {LANE_LOAD}" for port in self.ports if re.fullmatch(r"ph\d+", port)]
        if start:
            lines.append(".ic " + " ".join(f"v({node})={value:.6g}" for node, value in start.items()))
        lines += [".control", *control, "echo point run done", ".endc", ".end"]
        return "\n".join(lines)

    def run(self, name, *args, **kwargs):
        text = run_ngspice(self.deck(name, *args, **kwargs), self.corner.folder, name)
        if ["run", "done"] not in echoed(text, "point"):
            raise BenchError(f"run {name} did not finish")
        return text


def travelling_start(vdd):
    """Ring nodes on a travelling edge at stage 0, so a cold run is near its steady oscillation."""
    levels = {"xip.n0": 0.0, "xip.p0": vdd}
    for stage in range(1, 8):
        levels[f"xip.p{stage}"] = vdd * (stage % 2)
        levels[f"xip.n{stage}"] = vdd * ((stage + 1) % 2)
    return levels


def restart_levels(snapshot_text, bias_nets):
    """Start levels from a written snapshot. The bench's own sources and drivers set their nodes, and
    the bias and its outputs are left to the operating point, so that a trim or mismatch change
    starts from the bias's own solution."""
    values = read_snapshot(snapshot_text)
    kept = {node: value for node, value in values.items()
            if node.startswith("xip.") and not node.startswith("xip.xbias.") and node not in bias_nets
            and "#" not in node}
    if not any(node.startswith("xip.xring.") for node in kept):
        raise BenchError("snapshot holds no ring node")
    return kept


def transient(stop, probes):
    """Control lines of a transient that keeps only the probed vectors. A snapshot written after it
    still holds every node, because wrnodev reads the circuit's own solution."""
    return [f"save {' '.join(probes)}", f"tran {STEP} {stop:.6e}"]


# FREE-RUNNING FREQUENCY AND TRIM
def free_frequency(design, name, band, code, start=None, seed=None, periods=3, longest=1.15):
    """Free-running frequency with injection off, from a snapshot or a travelling edge. The run is long
    enough for the periods at up to `longest` times the target period."""
    lead = 0.15e-9 if start else 0.35e-9
    stop = lead + (periods + 1.3) * target_period() * longest
    control = transient(stop, ["v(ph0)"]) + [f"wrdata {name}.txt v(ph0)"]
    design.run(name, band, code, "0", control, start or design.cold_start(), seed, inject=False)
    time, (phase,) = read_wrdata(design.corner.folder / f"{name}.txt")
    edges = measure.crossings(time, phase, design.corner.vdd / 2)
    edges = edges[edges > lead]
    if edges.size < periods + 1:
        raise BenchError(f"{name}: {edges.size} rising edges, too few for {periods} periods")
    return measure.mean_frequency(edges[:periods + 1], periods)


def choose_band(design):
    """Band whose mid-code free-running frequency is nearest 8 fref, from the period's straight line."""
    goal = 1 / target_period()
    seen = {0: free_frequency(design, "band_0", 0, 256, periods=BAND_PERIODS)}
    seen[8] = free_frequency(design, "band_8", 8, 256, periods=BAND_PERIODS, longest=BAND_8_LONGEST)
    step = (1 / seen[8] - 1 / seen[0]) / 8
    if step <= 0:
        raise BenchError("period does not grow with the band code")
    band = int(min(max(round((1 / goal - 1 / seen[0]) / step), 0), 31))
    for attempt in range(3):
        if band not in seen:
            seen[band] = free_frequency(design, f"band_{band}", band, 256, periods=BAND_PERIODS)
        neighbour = band + 1 if seen[band] > goal else band - 1
        if not 0 <= neighbour <= 31:
            break
        if neighbour not in seen:
            seen[neighbour] = free_frequency(design, f"band_{neighbour}", neighbour, 256, periods=BAND_PERIODS)
        if abs(seen[neighbour] - goal) >= abs(seen[band] - goal):
            break
        band = neighbour
    return band, seen[band]


def trim_for(design, name, band, code, frequency, slope, start=None, seed=None, runs=1, periods=3):
    """Trim code whose free-running frequency is nearest 8 fref, by secant steps from a measured
    code. The tracking loop leaves the ring there once the sampler's offset is within its budget."""
    goal = 1 / target_period()
    codes = {code: frequency}
    for attempt in range(runs):
        change = int(round((goal - codes[code]) / slope))
        following = min(max(code + change, 0), 511)
        if change == 0 or following in codes:
            break
        codes[following] = free_frequency(design, f"{name}_{following}", band, following, start, seed, periods)
        if codes[following] != codes[code]:
            measured = (codes[following] - codes[code]) / (following - code)
            if measured <= 0:
                raise BenchError(f"frequency does not rise with the trim code in band {band}")
            slope = measured
        code = following
    best = min(codes, key=lambda one: abs(codes[one] - goal))
    return best, codes[best], slope


# LOCK RUN
def reference_source(first_edge, stop_after=None):
    """PULSE or PWL text of the reference: 50 % duty, real edges, stopped low after the falling edge
    that follows stop_after when given."""
    period = 1 / REFERENCE
    width = period / 2 - EDGE
    if stop_after is None:
        return f"PULSE(0 {{vdd}} {first_edge - EDGE / 2:.6e} {EDGE:.3e} {EDGE:.3e} {width:.6e} {period:.6e})"
    points = ["0 0"]
    for cycle in range(int(round((stop_after - first_edge) / period)) + 1):
        rise = first_edge + cycle * period - EDGE / 2
        fall = rise + period / 2
        points += [f"{rise:.6e} 0", f"{rise + EDGE:.6e} {{vdd}}", f"{fall:.6e} {{vdd}}", f"{fall + EDGE:.6e} 0"]
    return "PWL(" + " ".join(points) + ")"


def lock_point(corner):
    """Lock point of the phase response at the logic's reset strength, in UI, from the injection bench run in
    this bench's own folder."""
    folder = corner.folder / "injection"
    folder.mkdir(exist_ok=True)
    try:
        response = injection.run(corner.header, corner.netlist, folder, corner.name, corner.vdd,
                                 lambda text: print(text, file=sys.stderr))
    except injection.MeasureError as error:
        raise BenchError(f"phase response failed: {error}") from None
    return response["lock_point_ui"]


def placed_edge(anchor, lock_point_ui, period):
    """Reference edge (the middle of its ramp) that puts a free-running n0 edge at anchor on the lock point.
    The phase response times the reference from the start of its ramp, half an edge earlier."""
    if not (math.isfinite(anchor) and math.isfinite(lock_point_ui) and period > 0):
        raise BenchError("anchor, lock point or period is not finite")
    if not -0.5 <= lock_point_ui <= 0.5:
        raise BenchError(f"lock point {lock_point_ui} UI lies outside half a period")
    return anchor - lock_point_ui * period + EDGE / 2


def first_reference_edge(design, band, code, start, lock_point_ui, seed=None):
    """Reference edge that lands on the ring's lock point, from a short free-running run from the same start,
    and the free-running period; the lock run settles the few ps that the placement misses."""
    name = "place" if seed is None else f"place_{seed}"
    stop = 0.9e-9
    control = transient(stop, ["v(xip.n0)"]) + [f"wrdata {name}.txt v(xip.n0)"]
    # injection stays enabled with the reference low, so the deck is the lock run's up to its first edge
    design.run(name, band, code, "0", control, start, seed)
    time, (node,) = read_wrdata(design.corner.folder / f"{name}.txt")
    edges = measure.crossings(time, node, design.corner.vdd / 2)
    edges = edges[edges > PLACE_AFTER]
    if edges.size < 2:
        raise BenchError("ring did not run in the placing run")
    period = float(np.mean(np.diff(edges)))
    return placed_edge(float(edges[0]), lock_point_ui, period), period


def phase_probes(design):
    return [f"v({port})" for port in design.ports if re.fullmatch(r"ph\d+", port)]


def phase_columns(design, columns):
    """Output waveforms keyed by phase index, in the order phase_probes wrote them."""
    names = [port for port in design.ports if re.fullmatch(r"ph\d+", port)]
    if len(names) != 16 or len(columns) < 16:
        raise BenchError(f"expected 16 phase outputs, found {len(names)} ports and {len(columns)} columns")
    return {int(name[2:]): column for name, column in zip(names, columns)}


def nominal_codes(design):
    """Band and trim of the mismatch-free ring for 8 fref, and the trim slope in Hz a code."""
    band, frequency = choose_band(design)
    code, frequency, slope = trim_for(design, "trim", band, 256, frequency, 0.00026 * frequency, runs=3)
    return band, code, frequency, slope


def lock_run(design, name, band, code, reference, stop, probes, start, seed=None, snapshot=True):
    """A run with the reference on, its waveforms and, when asked, a snapshot of its last point."""
    control = transient(stop, probes) + [f"wrdata {name}.txt {' '.join(probes)}"]
    if snapshot:
        control.append(f"wrnodev {name}.ic")
    design.run(name, band, code, reference, control, start, seed)
    time, columns = read_wrdata(design.corner.folder / f"{name}.txt")
    if not snapshot:
        return time, columns, None
    levels = restart_levels((design.corner.folder / f"{name}.ic").read_text(), design.bias_nets)
    return time, columns, levels


# SETTLED LOCK RUN
SETTLE_CAP = 20  # reference cycles a lock run may take before the settle rule holds


def cpu_minutes():
    used = resource.getrusage(resource.RUSAGE_CHILDREN)
    return (used.ru_utime + used.ru_stime) / 60


def settle_control(first_edge, probes, after, park, cap, name, snapshot, half):
    """Control lines of a lock run that pauses after every reference edge, echoes the injection-instant phase
    (reference edge to the next ph0 edge) and applies the settle rule to its last measure.RATIO_MOVES moves. It
    runs on for `after` reference edges once the rule holds, or stops at cap, and ends `park` of a
    reference period after its last reference edge."""
    period = 1 / REFERENCE
    ring_period = target_period()
    lines = [
        f"let mark = {first_edge - 0.25 * period:.6e}",
        "let cycle = 0", "let lag = 0", "let move = 0", "let moves = 0", "let left = 1", "let settled = -1",
        *[f"let size{index} = 0" for index in range(measure.RATIO_MOVES)],
        f"stop when time > {first_edge + 0.3 * period:.6e}",
        "save " + " ".join(probes),
        f"tran {STEP} {first_edge + (cap + after + 3) * period:.6e} 0 {STEP}",
        f"while cycle le {cap + after + 1}",
        *measure.settle_rule_lines(half, ring_period),
        # seven digits of a measure are 10 fs at 30 ns, so the lag goes out as whole femtoseconds and a fraction
        "  let whole = floor(lag * 1e15)",
        "  let part = lag * 1e15 - whole",
        "  echo settle $&cycle $&refedge $&whole $&part",
        f"  if settled lt 0 and left lt {measure.SETTLE_LEFT:.6e}",
        "    let settled = cycle",
        "  end",
        f"  if settled ge 0 and cycle ge settled + {after}",
        "    break",
        "  end",
        f"  if settled lt 0 and cycle ge {cap}",
        "    break",
        "  end",
        "  let cycle = cycle + 1",
        f"  let mark = mark + {period:.6e}",
        f"  let next = mark + {0.55 * period:.6e}",
        "  delete all",
        "  stop when time > $&next",
        "  resume",
        "end",
        f"let park = refedge + {park * period:.6e}",
        "delete all",
        "stop when time > $&park",
        "resume",
        "echo park $&park"]
    if snapshot:
        lines.append(f"wrnodev {name}.ic")
    lines.append(f"wrdata {name}.txt {' '.join(probes)}")
    return lines


def settle_trace(text, reference_period, ring_period):
    """Reference edges and injection-instant phases that a lock run echoed, cycle by cycle. A cut or
    unparsed line, a skipped cycle, an edge out of step or a phase outside one ring period means a measure
    failed, and the trace is refused."""
    rows = echoed(text, "settle")
    if not rows or any(len(row) != 4 for row in rows):
        raise measure.MeasureError("the lock run echoed no settle line, or one cut short or too long")
    try:
        values = np.array([[float(value) for value in row] for row in rows])
    except ValueError:
        raise measure.MeasureError("a settle line of the lock run does not parse") from None
    if not np.all(np.isfinite(values)):
        raise measure.MeasureError("a settle line holds a non-finite value")
    if not np.array_equal(values[:, 0], np.arange(len(rows))):
        raise measure.MeasureError("the settle trace skips or repeats a cycle")
    references = values[:, 1]
    lags = (values[:, 2] + values[:, 3]) * 1e-15
    if np.any(np.abs(np.diff(references) - reference_period) > 0.05 * reference_period):
        raise measure.MeasureError("a reference edge of the settle trace is out of step")
    if np.any(lags < 0) or np.any(lags > 1.05 * ring_period):
        raise measure.MeasureError("a phase of the settle trace lies outside one ring period")
    return references, lags


def settled_cycle(lags, ring_period, limit=measure.SETTLE_LEFT, count=measure.RATIO_MOVES):
    """First cycle at which the movement still to come (measure.remaining_movement over the moves of the
    injection-instant phase so far) is under limit, and that movement; None for the cycle when the rule
    never holds. A phase measured past the next ring edge wraps by a ring period."""
    lags = np.asarray(lags, dtype=float)
    if lags.ndim != 1 or lags.size == 0 or not np.all(np.isfinite(lags)) or not ring_period > 0:
        raise measure.MeasureError("injection-instant phases must be a finite 1-D trace")
    moves = (np.diff(lags) + ring_period / 2) % ring_period - ring_period / 2
    left = math.inf
    for cycle in range(1, lags.size):
        left = measure.remaining_movement(moves[:cycle], count)
        if left < limit:
            return cycle, left
    return None, left


def window_edges(references, settled, cycles):
    """Reference edges of a measured window of the given cycles. It opens at the first reference edge after
    the cycle at which the settle rule held, so no injection before it is still pulling in."""
    references = np.asarray(references, dtype=float)
    if settled is None:
        raise measure.MeasureError("the settle rule never held, so no window opens")
    if references.ndim != 1 or not np.all(np.isfinite(references)) or np.any(np.diff(references) <= 0):
        raise measure.MeasureError("reference edges must be increasing finite times")
    if not 0 <= settled < references.size or cycles < 1:
        raise measure.MeasureError(f"settled cycle {settled} or window of {cycles} cycles does not fit the trace")
    window = references[settled + 1:settled + cycles + 2]
    if window.size != cycles + 1:
        raise measure.MeasureError(f"the run ended {cycles + 1 - window.size} reference edges short of its window")
    return window


def lock_held(ring_edges, references, ratio=8):
    """True when every reference interval holds exactly ratio ring cycles."""
    counts = measure.cycles_per_interval(ring_edges, references)
    if counts.size == 0:
        raise measure.MeasureError("no whole reference interval to count")
    return bool(np.all(counts == ratio)), counts


class SettledRun:
    """Waveforms, settle trace and cost of one lock run."""

    def __init__(self, name, time, columns, references, lags, settled, left, levels, cpu, cycles):
        self.name = name
        self.time = time
        self.columns = columns
        self.references = references
        self.lags = lags
        self.settled = settled
        self.left = left
        self.levels = levels
        self.cpu = cpu
        self.cycles = cycles

    def cost_line(self):
        return (f"cpu_cycle_min from lock run {self.name} (deck {self.name}.sp, {self.cycles:.2f} reference cycles, "
                f"{self.cpu:.2f} CPU-minutes)")


def settled_lock_run(design, name, band, code, first_edge, probes, start, after, park, seed=None, snapshot=True,
                     cap=SETTLE_CAP, sources=None):
    """A lock run from a placed first reference edge, settled by count. probes must hold v(ref) and v(ph0),
    which the settle rule reads. The settled cycle is read again from the echoed trace with the bench's own
    rule; None means the cap stopped the run."""
    if "v(ref)" not in probes or "v(ph0)" not in probes:
        raise BenchError("a settled lock run must save v(ref) and v(ph0)")
    control = settle_control(first_edge, probes, after, park, cap, name, snapshot, design.corner.vdd / 2)
    before = cpu_minutes()
    text = design.run(name, band, code, reference_source(first_edge), control, start, seed, sources=sources)
    cpu = cpu_minutes() - before
    parked = echoed(text, "park")
    if not parked:
        raise BenchError(f"lock run {name} did not reach its park point")
    echoed_edges, lags = settle_trace(text, 1 / REFERENCE, target_period())
    settled, left = settled_cycle(lags, target_period())
    time, columns = read_wrdata(design.corner.folder / f"{name}.txt")
    # the echo keeps six digits, so the windows take the reference edges from the waveform
    references = measure.crossings(time, columns[probes.index("v(ref)")], design.corner.vdd / 2)
    if references.size != echoed_edges.size or np.any(np.abs(references - echoed_edges) > 1e-12):
        raise measure.MeasureError(f"lock run {name}: the reference edges of the waveform and the settle trace differ")
    levels = None
    if snapshot:
        levels = restart_levels((design.corner.folder / f"{name}.ic").read_text(), design.bias_nets)
    return SettledRun(name, time, columns, references, lags, settled, left, levels, cpu,
                      float(parked[-1][0]) * REFERENCE)
