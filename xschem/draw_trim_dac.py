out = []
w = out.append
w("v {xschem version=3.4.7 file_version=1.2}\nG {}\nK {}\nV {}\nS {}\nE {}")
w("T {Written by draw_trim_dac.py.} -400 -100 0 0 0.3 0.3 {}")
ports = [("iopin", "VDD"), ("iopin", "VSS"), ("iopin", "IBIAS"), ("ipin", "EN")] + \
        [("ipin", f"TRIM{b}") for b in range(6)] + [("ipin", "RAMP"), ("ipin", "RAMP_B"), ("opin", "IRP"),
        ("iopin", "IBIAS_PHASES"), ("iopin", "IBIAS_OTA")]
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

def cell(sym, name, x, y, nets, pins):
    w(f"C {{{sym}.sym}} {x} {y} 0 0 {{name={name}}}")
    for (dx, dy, side), net in zip(pins, nets):
        if side == "left":
            w(f"N {x + dx} {y + dy} {x + dx - 40} {y + dy} {{lab={net}}}"); pin(x + dx - 40, y + dy, net, 0)
        else:
            w(f"N {x + dx} {y + dy} {x + dx + 40} {y + dy} {{lab={net}}}"); pin(x + dx + 40, y + dy, net, 1)

INVERTER = [(-120, -30, "left"), (-120, 0, "left"), (-120, 30, "left"), (120, 0, "right")]
NAND = [(-100, -60, "left"), (-100, -30, "left"), (-100, 0, "left"), (-100, 30, "left"), (100, 0, "right")]

def vec(name, count):
    return name if count == 1 else f"{name}[{count - 1}:0]"

# UNIT ARRAY
col = 0
units = [("Mdiode", 16, "IBIAS", "IBIAS"), ("Mbase", 96, "SUM", "IBIAS")] + \
        [(f"Mbit{b}", 2 ** b, f"BIT{b}", "IBIAS") for b in range(6)] + \
        [("Mcopy", 8, "COPY", "IBIAS"), ("Mbias_top", 8, "BIAS_TOP", "BIAS_TOP")]
for index, (name, count, drain, gate) in enumerate(units):
    mos("pmos", vec(name, count), 0 + 240 * index, 0, drain, gate, "VDD", "VDD", "1u", "10u")
# TRIM SWITCHES
for b in range(6):
    mos("pmos", f"Mout{b}", 240 * b, 300, "SUM", f"TRIM_B{b}", f"BIT{b}", "VDD", "1u", "0.4u")
    mos("pmos", f"Mdump{b}", 240 * b, 500, "SUM_DUMP", f"TRIM{b}", f"BIT{b}", "VDD", "1u", "0.4u")
# STEERING PAIR AND DUMP CASCODE
mos("pmos", "Mramp_switch[1:0]", 1600, 300, "IRP", "GATE_RAMP", "SUM", "VDD", "2u", "0.5u")
mos("pmos", "Mdump_switch[1:0]", 1840, 300, "VSS", "GATE_DUMP", "SUM", "VDD", "2u", "0.5u")
mos("pmos", "Mdump_cascode", 2080, 300, "VSS", "VCG", "SUM_DUMP", "VDD", "2u", "0.5u")
# CASCODE BIAS
mos("pmos", "Mbias_cascode", 1600, 500, "VCG", "VCG", "BIAS_TOP", "VDD", "1u", "0.5u")
mos("pmos", "Mbias_decouple[1:0]", 1840, 500, "VDD", "VCG", "VDD", "VDD", "10u", "10u")
mos("pmos", "Mbias_off", 2080, 500, "VCG", "EN", "VDD", "VDD", "0.6u", "0.4u")
mos("nmos", "Mbias_sink[7:0]", 2320, 500, "VCG", "BIAS_N", "VSS", "VSS", "1u", "10u")
# NMOS COPIES
mos("nmos", "Mcopy_diode[1:0]", 0, 800, "BIAS_N", "BIAS_N", "VSS", "VSS", "1u", "10u")
mos("nmos", "Mcopy_phases[1:0]", 240, 800, "IBIAS_PHASES", "BIAS_N", "VSS", "VSS", "1u", "10u")
mos("nmos", "Mcopy_ota[3:0]", 480, 800, "IBIAS_OTA", "BIAS_N", "VSS", "VSS", "1u", "10u")
mos("nmos", "Mcopy_enable", 720, 800, "COPY", "EN", "BIAS_N", "VSS", "0.5u", "0.45u")
mos("nmos", "Mcopy_off", 960, 800, "BIAS_N", "EN_B", "VSS", "VSS", "0.3u", "0.45u")
# STEERING DRIVER
cell("hv_nand2", "Xdrive_ramp", 1700, 1100, ["VDD", "VSS", "RAMP_B", "DRIVE_DUMP", "DRIVE_RAMP"], NAND)
cell("hv_nand2", "Xdrive_dump", 1700, 1400, ["VDD", "VSS", "RAMP", "DRIVE_RAMP", "DRIVE_DUMP"], NAND)
mos("pmos", "Mgate_ramp_up", 2100, 1050, "GATE_RAMP", "DRIVE_RAMP", "VDD", "VDD", "0.6u", "0.4u")
mos("nmos", "Mgate_ramp_down", 2100, 1250, "GATE_RAMP", "DRIVE_RAMP", "VCG", "VSS", "0.6u", "0.45u")
mos("pmos", "Mgate_dump_up", 2400, 1050, "GATE_DUMP", "DRIVE_DUMP", "VDD", "VDD", "0.6u", "0.4u")
mos("nmos", "Mgate_dump_down", 2400, 1250, "GATE_DUMP", "DRIVE_DUMP", "VCG", "VSS", "0.6u", "0.45u")
# with EN low VCG sits at VDD and would leave a gate whose driver pulls low floating
mos("pmos", "Mgate_ramp_off", 2700, 1050, "GATE_RAMP", "EN", "VDD", "VDD", "0.3u", "0.4u")
mos("pmos", "Mgate_dump_off", 2950, 1050, "GATE_DUMP", "EN", "VDD", "VDD", "0.3u", "0.4u")
# TRIM AND EN INVERTERS
for b in range(6):
    cell("hv_inverter", f"Xtrim_inverter{b}", 400 * b, 1700, ["VDD", "VSS", f"TRIM{b}", f"TRIM_B{b}"], INVERTER)
cell("hv_inverter", "Xenable_inverter", 2400, 1700, ["VDD", "VSS", "EN", "EN_B"], INVERTER)
# The schematic goes to stdout, and xschem/trim_dac.sch holds it.
print("\n".join(out))
