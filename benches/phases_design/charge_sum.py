import argparse
import re
import sys
from pathlib import Path

EPSILON_0 = 8.8542e-12
SUPPLIES = {"0", "vdd", "vss", "gnd"}
MODELS = {"sg13_hv_nmos": "sg13g2_hv_nmos", "sg13_hv_pmos": "sg13g2_hv_pmos"}
SCALE = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "a": 1e-18}


class ChargeError(Exception):
    pass


# NUMBERS

def number(text):
    match = re.fullmatch(r"([-+]?[0-9.]+(?:[eE][-+]?[0-9]+)?)(meg|[fpnuma])?", text.strip().lower())
    if not match:
        raise ChargeError(f"not a number: {text!r}")
    value = float(match.group(1))
    unit = match.group(2)
    return value * (1e6 if unit == "meg" else SCALE.get(unit, 1.0))


# KIT CONSTANTS

def kit_constants(model_file):
    """Oxide, overlap and junction capacitance of each HV model at tt, from the kit's parameter file."""
    text = Path(model_file).read_text()
    constants = {}
    for model, prefix in MODELS.items():
        oxide = re.search(rf"toxo\s*=\s*'([0-9.eE+-]+)\*{prefix}_toxo'", text)
        if not oxide:
            raise ChargeError(f"{model_file} gives no toxo for {prefix}")
        rest = text[oxide.end():]
        found = {}
        for name, pattern in (("overlap", r"\blov\s*=\s*'?([0-9.eE+-]+)"),
                              ("bottom", rf"cjorbot\s*=\s*'([0-9.eE+-]+)\*{prefix}_cjorbot'"),
                              ("side", rf"cjorsti\s*=\s*'([0-9.eE+-]+)\*{prefix}_cjorsti'")):
            match = re.search(pattern, rest)
            if not match:
                raise ChargeError(f"{model_file} gives no {name} capacitance for {prefix}")
            found[name] = float(match.group(1))
        cox = 3.9 * EPSILON_0 / float(oxide.group(1))
        constants[model] = {"cox": cox, "overlap": cox * found["overlap"], "bottom": found["bottom"],
                            "side": found["side"]}
    return constants


# NETLISTS

def node_capacitance(netlist, constants, top_nets=None):
    """Capacitance to anything of each node of a flat subcircuit: wiring, gates, overlaps and junctions.

    top_nets maps the subcircuit's ports to the nets that the deck connects them to.
    """
    lines = Path(netlist).read_text().splitlines()
    joined = []
    for line in lines:
        if line.startswith("+") and joined:
            joined[-1] += " " + line[1:]
        else:
            joined.append(line)
    ports, capacitance, devices = None, {}, 0

    def name(node):
        node = node.lower()
        if ports is not None and node in ports:
            return top_nets[ports.index(node)] if top_nets else node
        return node if ports is None else f"xdut.{node}"

    def add(node, value):
        node = name(node)
        if node.split(".")[-1] not in SUPPLIES:
            capacitance[node] = capacitance.get(node, 0.0) + value

    for line in joined:
        words = line.split()
        if not words or words[0].startswith("*"):
            continue
        head = words[0].lower()
        if head == ".subckt":
            ports = [word.lower() for word in words[2:]]
            if top_nets is not None and len(top_nets) != len(ports):
                raise ChargeError(f"{netlist}: {len(ports)} ports against {len(top_nets)} nets")
        elif head == ".ends":
            ports = None
        elif head[0] == "c":
            if len(words) < 4:
                raise ChargeError(f"{netlist}: capacitor line without a value: {line}")
            value = number(words[3])
            add(words[1], value)
            add(words[2], value)
        elif head[0] == "x" and ports is not None:
            model = next((word for word in words[1:] if word.lower() in MODELS), None)
            if model is None:
                continue
            drain, gate, source = words[1:4]
            values = dict(word.lower().split("=", 1) for word in words if "=" in word)
            try:
                width, length = number(values["w"]), number(values["l"])
                drain_area, drain_edge = number(values.get("ad", "0")), number(values.get("pd", "0"))
                source_area, source_edge = number(values.get("as", "0")), number(values.get("ps", "0"))
                multiple = number(values.get("m", "1"))
                drain_area, drain_edge = drain_area * multiple, drain_edge * multiple
                source_area, source_edge = source_area * multiple, source_edge * multiple
            except KeyError as missing:
                raise ChargeError(f"{netlist}: device without {missing}: {line}") from None
            kit = constants[model.lower()]
            width *= number(values.get("m", "1"))
            overlap = kit["overlap"] * width
            add(gate, kit["cox"] * width * length + 2 * overlap)
            add(drain, kit["bottom"] * drain_area + kit["side"] * drain_edge + overlap)
            add(source, kit["bottom"] * source_area + kit["side"] * source_edge + overlap)
            devices += 1
    if devices == 0:
        raise ChargeError(f"{netlist}: no HV device found")
    return capacitance


def deck_loads(deck):
    """Top-level capacitors of a deck, and the nets of its xdut instance."""
    loads, nets = {}, None
    for line in Path(deck).read_text().splitlines():
        words = line.split()
        if not words:
            continue
        head = words[0].lower()
        if head == "xdut":
            nets = [word.lower() for word in words[1:-1]]
        elif head[0] == "c" and len(words) >= 4:
            for node in words[1:3]:
                if node.lower() not in SUPPLIES:
                    loads[node.lower()] = loads.get(node.lower(), 0.0) + number(words[3])
    if nets is None:
        raise ChargeError(f"{deck}: no xdut instance")
    return loads, nets


# WAVEFORMS

def read_raw(path):
    """Time and node voltages of an ASCII rawfile."""
    lines = Path(path).read_text().splitlines()
    try:
        count = int(next(line for line in lines if line.startswith("No. Variables:")).split(":")[1])
        start = lines.index("Variables:") + 1
        values_at = lines.index("Values:") + 1
    except (StopIteration, ValueError):
        raise ChargeError(f"{path} is not an ASCII rawfile") from None
    names = [lines[start + index].split()[1].lower() for index in range(count)]
    numbers = " ".join(lines[values_at:]).split()
    if len(numbers) % (count + 1):
        raise ChargeError(f"{path}: values do not fill whole points")
    columns = {name: [] for name in names}
    for point in range(len(numbers) // (count + 1)):
        row = numbers[point * (count + 1) + 1:(point + 1) * (count + 1)]
        for name, value in zip(names, row):
            columns[name].append(float(value))
    if "time" not in columns or not columns["time"]:
        raise ChargeError(f"{path}: no time points")
    return columns


def rises(times, volts, start, stop):
    """Sum of the upward steps of a node between start and stop, volts."""
    total = 0.0
    for index in range(1, len(times)):
        if start <= times[index - 1] and times[index] <= stop:
            total += max(0.0, volts[index] - volts[index - 1])
    return total


# SUM

def charge(netlist, deck, raw, model_file, start, stop, static_current, driven=()):
    constants = kit_constants(model_file)
    loads, nets = deck_loads(deck)
    capacitance = node_capacitance(netlist, constants, nets)
    for node, value in loads.items():
        capacitance[node] = capacitance.get(node, 0.0) + value
    wave = read_raw(raw)
    if start >= stop or wave["time"][0] > start or wave["time"][-1] < stop:
        raise ChargeError(f"the waveform does not cover {start} to {stop} s")
    parts = {}
    for node, value in capacitance.items():
        if node in driven:
            continue
        key = node if node in wave else f"v({node})"
        if key not in wave:
            raise ChargeError(f"the waveform has no node {node}")
        parts[node] = value * rises(wave["time"], wave[key], start, stop)
    return sum(parts.values()) + static_current * (stop - start), parts


def main(argv):
    parser = argparse.ArgumentParser(prog="charge_sum.py")
    parser.add_argument("netlist")
    parser.add_argument("deck")
    parser.add_argument("raw")
    parser.add_argument("--models", required=True)
    parser.add_argument("--start", type=float, required=True)
    parser.add_argument("--stop", type=float, required=True)
    parser.add_argument("--static", type=float, default=0.0, help="current drawn all the time, A")
    parser.add_argument("--driven", nargs="*", default=[], help="nets that the bench drives, left out")
    parser.add_argument("--largest", type=int, default=12)
    arguments = parser.parse_args(argv[1:])
    try:
        total, parts = charge(arguments.netlist, arguments.deck, arguments.raw, arguments.models,
                              arguments.start, arguments.stop, arguments.static,
                              {net.lower() for net in arguments.driven})
    except (ChargeError, OSError) as error:
        print(f"charge_sum: {error}", file=sys.stderr)
        return 1
    for node, value in sorted(parts.items(), key=lambda item: -item[1])[:arguments.largest]:
        print(f"{node} {value * 1e12:.4f} pC")
    print(f"cv_charge_pc = {total * 1e12:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
