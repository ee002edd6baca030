from pathlib import Path

# DECK PIECES
HEAD = """* {title}
* Written by steering_standins.py.
* RAMP rises through half supply 1 ns after each odd VCMP edge and falls 1 ns after each even one.
* The source's drain sits at 2.26 V and moves by a 1 ns triangle just after the crossings of edges 3 to 6.
.subckt fvc_phases VDD VSS VCMP EN IBIAS VD50 RAMP RAMP_B XFER XFER_B RST WATCHDOG
vramp RAMP VSS pulse(0 {{vdd}} {{first_edge + 0.9n}} 0.2n 0.2n {{period - 0.2n}} {{2*period}})
vramp_b RAMP_B VSS pulse({{vdd}} 0 {{first_edge + 0.9n}} 0.2n 0.2n {{period - 0.2n}} {{2*period}})
vrst RST VSS 0
rbias VDD IBIAS 1meg
.ends
.subckt trim_dac VDD VSS IBIAS EN TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 TRIM5 RAMP RAMP_B IRP IBIAS_PHASES IBIAS_OTA
rbias VDD IBIAS 1meg
vsum SUM VSS pwl(0 2.26
{bumps})
.ends
* Loads of the bench, here as resistors.
.subckt sg13_hv_pmos d g s b w=1u l=1u ng=1 m=1
r1 d s 100k
.ends
.subckt sg13_hv_nmos d g s b w=1u l=1u ng=1 m=1
r1 d s 1g
.ends
"""
BUMP = ("+ {{first_edge + {offset}*period + 1.5n}} 2.26 {{first_edge + {offset}*period + 2n}} {top}"
        " {{first_edge + {offset}*period + 2.5n}} 2.26")


def bumps(heights):
    """PWL points for a triangle of each height (mV) after the crossings of edges 3 to 6."""
    return "\n".join(BUMP.format(offset=edge - 1, top=f"{2.26 + height / 1000:.3f}")
                     for edge, height in zip(range(3, 7), heights))


# CASES
# Heights in mV at edges 3, 4, 5 and 6: ramps start at the odd edges and stop at the even ones.
CASES = {
    "steering_a.sp": ("Steering stand-in: start kicks +30 then -51 mV, end kicks -20 then +40 mV.", (30, -20, -51, 40)),
    "steering_b.sp": ("Steering stand-in: start kicks -51 then +30 mV, end kicks +40 then -20 mV.", (-51, 40, 30, -20)),
}


def write(folder):
    for name, (title, heights) in CASES.items():
        (folder / name).write_text(HEAD.format(title=title, bumps=bumps(heights)))


if __name__ == "__main__":
    write(Path(__file__).resolve().parent)
