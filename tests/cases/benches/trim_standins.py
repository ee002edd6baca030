from pathlib import Path

# DECK PIECES
HEAD = """* {title}
* Written by trim_standins.py.
* The code is read from TRIM0 to TRIM5, and IRP = 6 uA + 62.5 nA x (code + small at or above
* code_small + large at or above code_large), times (1 - slope x V(IRP)), while EN and RAMP are high.
.subckt trim_dac VDD VSS IBIAS EN TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 TRIM5 RAMP RAMP_B IRP IBIAS_PHASES IBIAS_OTA
rbias VDD IBIAS 1meg
bcode CODE VSS v = u(v(TRIM0) - 1.65) + 2*u(v(TRIM1) - 1.65) + 4*u(v(TRIM2) - 1.65)
+ + 8*u(v(TRIM3) - 1.65) + 16*u(v(TRIM4) - 1.65) + 32*u(v(TRIM5) - 1.65)
bon ON VSS v = u(v(EN) - 1.65)*u(v(RAMP) - 1.65)
bslope SLOPE VSS v = {slope_0} + ({slope_63} - {slope_0})*v(CODE)/63
birp VDD IRP i = v(ON)*({base} + 62.5e-9*(v(CODE) + {small}*u(v(CODE) - {code_small} + 0.5)
+ + {large}*u(v(CODE) - {code_large} + 0.5)))*(1 - v(SLOPE)*v(IRP))
* the copies follow the reference, which flows in rbias
bphases IBIAS_PHASES VSS i = u(v(EN) - 1.65)*{phases}*0.5*(v(VDD) - v(IBIAS))/1meg
bota IBIAS_OTA VSS i = u(v(EN) - 1.65)*{ota}*(v(VDD) - v(IBIAS))/1meg
boff VDD VSS i = (1 - u(v(EN) - 1.65))*{off}
.ends
* Diode loads of the bench, here as resistors.
.subckt sg13_hv_pmos d g s b w=1u l=1u ng=1 m=1
r1 d s 100k
.ends
"""
# CASES
# Each case's title says what the bench must read from it. small and large are extra steps in
# LSB, slope_0 and slope_63 the output's relative slope per volt at codes 0 and 63.
LINEAR = dict(base=6e-6, small=0, code_small=10, large=0, code_large=40, slope_0=0, slope_63=0,
              phases=1.0, ota=1.0, off=0)
CASES = {
    "trim_linear.sp": ("Trim stand-in: IRP 6 + 0.0625 x code uA, steps of 1 LSB, 8 uA at code 32.", {}),
    "trim_steps_a.sp": ("Trim stand-in: a step of 0.49 LSB into code 10 and of 1.51 LSB into code 40.",
                        dict(small=-0.51, code_small=10, large=0.51, code_large=40)),
    "trim_steps_b.sp": ("Trim stand-in: a step of 1.51 LSB into code 10 and of 0.49 LSB into code 40.",
                        dict(small=-0.51, code_small=40, large=0.51, code_large=10)),
    "trim_carry.sp": ("Trim stand-in: a step of 0.7 LSB into code 32, the carry, and of 1.3 LSB into code 33.",
                      dict(small=-0.3, code_small=32, large=0.3, code_large=33)),
    "trim_nearest_above.sp": ("Trim stand-in: 20 nA added, 8 uA at code 31.68, the nearest code 32.",
                              dict(base=6.02e-6)),
    "trim_nearest_below.sp": ("Trim stand-in: 40 nA added, 8 uA at code 31.36, the nearest code 31.",
                              dict(base=6.04e-6)),
    "trim_output_a.sp": ("Trim stand-in: IRP falls by 0.101% from 0 to 1.5 V at code 63 and 0.05% at code 0.",
                         dict(slope_0=0.05e-2/1.5, slope_63=0.101e-2/1.5)),
    "trim_output_b.sp": ("Trim stand-in: IRP falls by 0.101% from 0 to 1.5 V at code 0 and 0.05% at code 63.",
                         dict(slope_0=0.101e-2/1.5, slope_63=0.05e-2/1.5)),
    "trim_copies.sp": ("Trim stand-in: copies at 0.89 and 1.11 of their shares, 0.11 uA drawn with EN low.",
                       dict(phases=0.89, ota=1.11, off=0.11e-6)),
    "trim_reversed_first.sp": ("Trim stand-in: IRP reversed at code 0, which must leave the steps without a figure.",
                               dict(base=-6e-6, large=192, code_large=1)),
    "trim_reversed_later.sp": ("Trim stand-in: IRP reversed at code 20, which must leave the steps without a figure.",
                               dict(small=-212, code_small=20, large=212, code_large=21)),
}


def write(folder):
    for name, (title, changes) in CASES.items():
        values = {**LINEAR, **changes}
        (folder / name).write_text(HEAD.format(title=title, **values))


if __name__ == "__main__":
    write(Path(__file__).resolve().parent)
