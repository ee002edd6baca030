import re
from pathlib import Path

HERE = Path(__file__).resolve().parent

out = []
w = out.append
w("v {xschem version=3.4.7 file_version=1.2}\nG {}\nK {}\nV {}\nS {}\nE {}")
w("T {Written by draw_fvc.py.} -400 -100 0 0 0.3 0.3 {}")
ports = [("iopin", "VDD"), ("iopin", "VSS"), ("ipin", "VCMP"), ("ipin", "EN")] + \
        [("ipin", f"TRIM{b}") for b in range(6)] + [("iopin", "IBIAS"), ("opin", "VPK"), ("iopin", "IBIAS_OTA")]
for index, (kind, name) in enumerate(ports):
    w(f"C {{{kind}.sym}} -400 {40 * index} 0 0 {{name=p{index + 1} lab={name}}}")

def pin(x, y, net, flip):
    w(f"C {{lab_pin.sym}} {x} {y} 0 {flip} {{name=l_{x}_{y} sig_type=std_logic lab={net}}}")

def mos(kind, name, x, y, d, g, s, b, wid, length):
    w(f"C {{sg13g2_pr/sg13_hv_{kind}.sym}} {x} {y} 0 0 {{name={name}\nl={length}\nw={wid}\nng=1\nm=1\n"
      f"model=sg13_hv_{kind}\nspiceprefix=X\n}}")
    top, bottom = (s, d) if kind == "pmos" else (d, s)
    w(f"N {x - 20} {y} {x - 60} {y} {{lab={g}}}"); pin(x - 60, y, g, 0)
    w(f"N {x + 20} {y - 30} {x + 20} {y - 60} {{lab={top}}}"); pin(x + 20, y - 60, top, 1)
    w(f"N {x + 20} {y + 30} {x + 20} {y + 60} {{lab={bottom}}}"); pin(x + 20, y + 60, bottom, 1)
    w(f"N {x + 20} {y} {x + 60} {y} {{lab={b}}}"); pin(x + 60, y, b, 1)

def symbol_pins(sym):
    found = []
    for line in (HERE / f"{sym}.sym").read_text().splitlines():
        box = re.match(r"B 5 (\S+) (\S+) (\S+) (\S+) \{.*sim_pinnumber=(\d+)", line)
        if box:
            x = round((float(box[1]) + float(box[3])) / 2)
            y = round((float(box[2]) + float(box[4])) / 2)
            found.append((int(box[5]), x, y, "left" if x < 0 else "right"))
    return [(dx, dy, side) for _, dx, dy, side in sorted(found)]

def cell(sym, name, x, y, nets):
    pins = symbol_pins(sym)
    assert len(pins) == len(nets), f"{sym} has {len(pins)} pins, {len(nets)} nets given"
    w(f"C {{{sym}.sym}} {x} {y} 0 0 {{name={name}}}")
    for (dx, dy, side), net in zip(pins, nets):
        if side == "left":
            w(f"N {x + dx} {y + dy} {x + dx - 40} {y + dy} {{lab={net}}}"); pin(x + dx - 40, y + dy, net, 0)
        else:
            w(f"N {x + dx} {y + dy} {x + dx + 40} {y + dy} {{lab={net}}}"); pin(x + dx + 40, y + dy, net, 1)

# PHASE GENERATOR
cell("fvc_phases", "Xphases", 0, 0, ["VDD", "VSS", "VCMP", "EN", "IBIAS_PHASES", "VD50", "RAMP", "RAMP_B",
                                    "XFER", "XFER_B", "RST", "WATCHDOG"])
# RAMP CURRENT
cell("trim_dac", "Xdac", 600, 0, ["VDD", "VSS", "IBIAS", "EN"] + [f"TRIM{b}" for b in range(6)] +
     ["RAMP", "RAMP_B", "C1", "IBIAS_PHASES", "IBIAS_OTA"])
# CAPACITORS AND TRANSFER
cell("fvc_caps", "Xcaps", 1100, 0, ["C1", "VPK", "VSS"])
cell("hv_transmission_gate", "Xtransfer", 1100, 300, ["VDD", "VSS", "C1", "VPK", "XFER", "XFER_B"])
mos("nmos", "Mreset", 1600, 0, "C1", "RST", "VSS", "VSS", "1u", "0.45u")
# PRECHARGE
cell("hv_inverter", "Xprecharge_driver", 0, 400, ["VDD", "VSS", "WATCHDOG", "PRECHARGE_B"])
mos("pmos", "Mprecharge", 400, 400, "VPK", "PRECHARGE_B", "VDD", "VDD", "0.6u", "0.4u")
# The schematic goes to stdout, and xschem/fvc.sch holds it.
print("\n".join(out))
