import textwrap
from pathlib import Path

# DECK PIECES
# Times count from each VD50 period's VCMP edge at first_edge + 2 (n - 1) periods.
HEAD = """* Written by make_standins.py beside this file.
{title}
.subckt fvc VDD VSS VCMP EN TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 TRIM5 IBIAS VPK IBIAS_OTA
"""
PRESET_NODES = """* the nodes that the decks preset
rq xphases_q VSS 1meg
rqn xphases_qn VSS 1meg
rmaster xphases_xdivider_master VSS 1meg
rmaster_b xphases_xdivider_master_b VSS 1meg
rmaster_hold xphases_xdivider_master_hold VSS 1meg
rslave xphases_xdivider_slave VSS 1meg
rslave_hold xphases_xdivider_slave_hold VSS 1meg
rtimer xphases_xwatchdog_low_x VSS 1meg
rota VDD IBIAS_OTA 1meg
"""
TAIL = """.ends
"""
PERIOD = """* RAMP: half way up 3 ns after the edge, half way down 0.5 ns short of one period later
vramp RAMP VSS pulse(0 {{vdd}} {{first_edge + 2.8n}} 0.4n 0.4n {{period - 0.9n}} {{2*period}})
* XFER: rising 6 ns after the edge one period on, with 1 ns edges
vxfer XFER VSS pulse(0 {{vdd}} {{first_edge + period + 6n}} 1n 1n 10n {{2*period}})
vrst RST VSS 0
{c1}* VPK: the level at the period's end, a dip of 40 mV for 20 ns after XFER, and {step_pct}% less before the
* last period
.param level={{8.6e6*(period - 3.5n) - 10.1m - 20m - 26.2m}}
.param last_mean={{level - 40m*20n/(2*period)}}
vlevel VPK_LEVEL VSS {{level}}
vdip VPK_DIP VPK_LEVEL pulse(0 -40m {{first_edge + period + 20n}} 1n 1n 19n {{2*period}})
vstep VPK_STEP VPK_DIP pwl(0 {{-{step}*last_mean}} {{first_edge + 2*(periods - 1)*period + 2.95n}} {{-{step}*last_mean}}
+ {{first_edge + 2*(periods - 1)*period + 3.05n}} 0)
rvpk VPK_STEP VPK 1
* IBIAS: 2.45 V with the bench's 1 uA drawn, and 20 mV higher for 30 ns from 10 ns after each edge
vtop BIAS_TOP VSS pulse(2.55 2.57 {{first_edge + 9.5n}} 1n 1n 29n {{2*period}})
rbias BIAS_TOP IBIAS 100k
"""
C1_RAMP = """* C1: from -10.1 mV, up at 8.6 V/us for one period less 3.5 ns from 5.5 ns after the edge, less 20 mV lost
* evenly over the first 34.5 ns, held until 20 ns after the period, and down again in 3 ns
vc1 C1_SOURCE VSS pulse(-10.1m {8.6e6*(period - 3.5n) - 10.1m} {first_edge + 5.5n} {period - 3.5n} 3n 18n
+ {2*period})
vc1_start C1_LOST C1_SOURCE pulse(0 -20m {first_edge + 5.5n} 34.5n 3n {period - 20n} {2*period})
rc1 C1_LOST C1 1
"""
JUNCTION = """* C1: 1000 fF and 6 fF more per volt, RAMP, XFER and RST low
cjunction C1 VSS C='1e-12 + 6e-15*v(C1)'
rramp RAMP VSS 1meg
rxfer XFER VSS 1meg
rrst RST VSS 1meg
rvpk VPK VSS 1meg
rbias VDD IBIAS 1meg
"""

# CASES
# Each title says what the decks must read from it.
CASES = {
    "converter.spice": (
        "Period stand-in: C1 starts at -10.1 mV, rises at 8.6 V/us for T less 3.5 ns and loses 20 mV over the"
        " first 34.5 ns, and RAMP is 0.5 ns short of T. VPK ends each period 26.2 mV under C1's peak, averages"
        " 4.8 mV less at 12 MHz, and was 0.06% lower in the period before the last. IBIAS averages 2.4536 V at"
        " 12 MHz.",
        PERIOD.format(c1=C1_RAMP, step="6e-4", step_pct="0.06")),
    "no_c1.spice": (
        "Period stand-in without C1, which must give no reading.",
        PERIOD.format(c1="", step="6e-4", step_pct="0.06")),
    "junction.spice": (
        "Junction stand-in: C1 is 1000 fF and 6 fF more per volt, so a ramp to 4/3, 0.842 and 2/3 V sees 1004,"
        " 1002.5263 and 1002 fF.",
        JUNCTION),
    "garbled.spice": (
        "Garbled stand-in: a device of no known model, which ngspice must refuse.",
        "xbroken C1 VSS no_such_model w=1u\nrvpk VPK VSS 1meg\n"),
}


def write(folder):
    for name, (title, body) in CASES.items():
        title = "\n".join(textwrap.wrap(title, 108, initial_indent="* ", subsequent_indent="* "))
        (folder / name).write_text(HEAD.format(title=title) + body + PRESET_NODES + TAIL)


if __name__ == "__main__":
    write(Path(__file__).resolve().parent)
