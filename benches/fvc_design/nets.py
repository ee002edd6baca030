import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "phases_design"))

from charge_sum import ChargeError, kit_constants, node_capacitance, number  # noqa: E402

# the kit's cap_cmim of 7.795 um a side at tt, 1.5 fF/um2 and 0.04 fF/um of edge (doc/fvc_caps.md)
UNIT_FF = 92.39
NETS = {"c1": "C1", "vpk": "VPK"}


def wiring(netlist, net):
    """Extracted capacitance from net to every other net, in F, by net."""
    found = {}
    for line in Path(netlist).read_text().splitlines():
        words = line.split()
        if len(words) < 4 or not words[0].lower().startswith("c"):
            continue
        ends = [word.lower() for word in words[1:3]]
        if net in ends:
            other = ends[1 - ends.index(net)]
            found[other] = found.get(other, 0.0) + number(words[3])
    return found


def units(netlist, net):
    """cap_cmim units whose top plate is net."""
    return sum(1 for line in Path(netlist).read_text().splitlines()
               if line.split()[:1] and line.split()[0].lower().startswith("x") and "cap_cmim" in line.lower()
               and line.split()[1].lower() == net)


def main(argv):
    if len(argv) != 3:
        print("usage: nets.py EXTRACTED_NETLIST MODEL_FILE", file=sys.stderr)
        return 2
    netlist, model_file = argv[1], argv[2]
    try:
        every = node_capacitance(netlist, kit_constants(model_file))
        for net, label in NETS.items():
            count = units(netlist, net)
            # node_capacitance names a port by itself and an inner net under xdut
            key = next((name for name in (net, f"xdut.{net}") if name in every), None)
            if count == 0 or key is None:
                raise ChargeError(f"{netlist} has no units or devices on {net}")
            lines = wiring(netlist, net)
            wire = sum(lines.values())
            devices = every[key] - wire
            total = count * UNIT_FF + 1e15 * every[key]
            print(f"{label}: {count} units {count * UNIT_FF:.2f} fF, wiring {1e15 * wire:.2f} fF, "
                  f"junctions and overlaps {1e15 * devices:.2f} fF, total {total:.2f} fF")
            largest = sorted(lines.items(), key=lambda item: -item[1])[:8]
            print(f"{label} wiring by net: " + ", ".join(f"{other} {1e15 * value:.2f}" for other, value in largest))
    except ChargeError as error:
        print(f"nets.py: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
