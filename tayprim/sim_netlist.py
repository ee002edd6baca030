import argparse
import sys
from pathlib import Path

# A device is taken as a MOS when its model name ends so, as the kit's sg13_hv_nmos and sg13_hv_pmos do.
MOS_ENDINGS = ("nmos", "pmos")


class NetlistError(Exception):
    pass


# READING
def logical_lines(text):
    """Joins continuation lines, keeping each statement's first line number."""
    lines = []
    for number, raw in enumerate(text.splitlines(), 1):
        if raw.startswith("+"):
            if not lines or lines[-1][1].startswith("*"):
                raise NetlistError(f"line {number}: continuation with nothing to continue")
            lines[-1] = (lines[-1][0], lines[-1][1] + " " + raw[1:].strip())
        else:
            lines.append((number, raw.rstrip()))
    return lines


def parse_mos(number, line):
    """Returns (name, nets, model, parameters) for a MOS line, None for any other line."""
    fields = line.split()
    if not fields or fields[0][0] not in "XxMm":
        return None
    positional = [field for field in fields[1:] if "=" not in field]
    if not positional:
        raise NetlistError(f"line {number}: device without nets or model: {line}")
    model = positional[-1]
    if not model.lower().endswith(MOS_ENDINGS):
        return None
    if len(positional) != 5:
        raise NetlistError(f"line {number}: MOS with {len(positional) - 1} nets, not 4: {line}")
    if fields[1:6] != positional:
        raise NetlistError(f"line {number}: parameter among the nets: {line}")
    parameters = {}
    for field in fields[6:]:
        key, equals, value = field.partition("=")
        if not equals or not key or not value or key.lower() in parameters:
            raise NetlistError(f"line {number}: garbled parameter {field!r}: {line}")
        parameters[key.lower()] = value
    return fields[0], positional[:4], model, parameters


# MERGING
def merge_key(nets, model, parameters):
    """Devices with equal keys are parallel copies. m is left out, since it is what merging adds."""
    # SPICE reads names and values without case.
    drain, gate, source, bulk = (net.lower() for net in nets)
    others = {key: value.lower() for key, value in parameters.items()}
    others.pop("m", None)
    symmetric = others.get("as") == others.get("ad") and others.get("ps") == others.get("pd")
    if symmetric and source < drain:
        drain, source = source, drain
    return (model.lower(), drain, gate, source, bulk, tuple(sorted(others.items())))


def simulation_netlist(text):
    """Returns the merged netlist and a count of MOS read, kept and dropped."""
    output = []
    groups = {}
    read = dropped = 0
    for number, line in logical_lines(text):
        device = parse_mos(number, line)
        if device is None:
            output.append(line)
            continue
        read += 1
        name, nets, model, parameters = device
        if len({net.lower() for net in nets}) == 1:
            dropped += 1
            continue
        try:
            copies = float(parameters.get("m", "1"))
        except ValueError:
            copies = 0
        if copies <= 0 or copies != int(copies):
            raise NetlistError(f"line {number}: m is not a whole number above 0: {line}")
        key = merge_key(nets, model, parameters)
        if key in groups:
            groups[key][1] += int(copies)
        else:
            groups[key] = [len(output), int(copies), name, nets, model, parameters]
            output.append(None)
    if read == 0:
        raise NetlistError("no MOS device in the netlist")
    for index, copies, name, nets, model, parameters in groups.values():
        fields = [name, *nets, model]
        fields += [f"{key}={value}" for key, value in parameters.items() if key != "m"]
        if copies > 1 or "m" in parameters:
            fields.append(f"m={copies}")
        output[index] = " ".join(fields)
    return "\n".join(output) + "\n", (read, len(groups), dropped)


def main(arguments=None):
    parser = argparse.ArgumentParser(
        description="merge parallel MOS of an extracted netlist into one device with m, for simulation")
    parser.add_argument("extracted", type=Path)
    parser.add_argument("output", type=Path)
    options = parser.parse_args(arguments)
    try:
        text = options.extracted.read_text()
        merged, (read, kept, dropped) = simulation_netlist(text)
    except (OSError, NetlistError, ValueError) as error:
        print(f"sim_netlist: {options.extracted}: {error}", file=sys.stderr)
        return 1
    header = (f"* Written by tayprim/sim_netlist.py from {options.extracted}: {read} MOS merged into {kept}, "
              f"{dropped} on one net dropped\n")
    options.output.parent.mkdir(parents=True, exist_ok=True)
    options.output.write_text(header + merged)
    print(f"sim_netlist: {options.output}: {read} MOS into {kept}, {dropped} dropped")
    return 0


if __name__ == "__main__":
    sys.exit(main())
