from pathlib import Path

from watchdog_standins import PRESET_NETS

# DECK PIECES
HEAD = """* {title}
* Written by transfer_standins.py.
* VPK settles to (I0 + I1 x code + I2 x code^2)/(C1 x F) x (1 + E), with E set for 6, 9.5 and 12 MHz apart.
* Until RAMP's fourth rise it sits a fraction D below that, at the codes named. Where RATIO is above 0, VPK
* starts at the bench's preset and closes on its final value by RATIO each VD50 period.
.subckt fvc VDD VSS VCMP EN TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 TRIM5 IBIAS VPK IBIAS_OTA
xphases VSS phases
rc1 C1 VSS 1meg
vramp RAMP VSS {ramp}
vstep STEP VSS pwl(0 0 {{first_edge + 6*period}} 0 {{first_edge + 6*period + 1n}} 1)
bcode CODE VSS v = u(v(TRIM0) - {{vdd/2}}) + 2*u(v(TRIM1) - {{vdd/2}}) + 4*u(v(TRIM2) - {{vdd/2}})
+ + 8*u(v(TRIM3) - {{vdd/2}}) + 16*u(v(TRIM4) - {{vdd/2}}) + 32*u(v(TRIM5) - {{vdd/2}})
bfinal FINAL VSS v = ({i0} + {i1}*v(CODE) + {i2}*v(CODE)*v(CODE))/({c1}*{{fcmp}})
+ *(1 + ({{fcmp < 7e6 ? {e6} : (fcmp < 11e6 ? {e95} : {e12})}}))
bshort SHORT VSS v = ({{fcmp < 7e6 ? {d6} : (fcmp < 11e6 ? {d95} : {d12})}})*{short_codes}
bvpk VPK VSS v = v(FINAL)*(1 - v(SHORT)*(1 - v(STEP))){approach}
rbias VDD IBIAS 1meg
rota IBIAS_OTA VSS 1meg
.ends
.subckt phases VSS
rq Q VSS 1meg
rqn QN VSS 1meg
xdivider VSS divider
xwatchdog_low VSS watchdog_timer
.ends
"""
RAMP_PULSE = "pulse(0 {vdd} {first_edge} 1n 1n {period - 1n} {2*period})"
APPROACH = "\n+ + ({vpk_start} - v(FINAL))*exp(ln(%s)*max(time - {first_edge}, 0)/(2*{period}))"
TARGET = 8e-6


def c1_for(estimate, i0=6e-6, i1=62.5e-9, error=0.0):
    # C1 that puts the target at the given code: (I0 + I1 x code)(1 + E) = 8 uA x C1 / 1 pF.
    return (i0 + i1 * estimate) * (1 + error) / TARGET * 1e-12


# CASES
# Each case gives the code at which VPK at 9.5 MHz meets the target. The title says what the bench must read.
ALL_CODES = "1"
LOW_CODES = "u(32.5 - v(CODE))"
HIGH_CODES = "u(v(CODE) - 32.5)"
DEFAULTS = dict(estimate=32.0, i0=6e-6, i1=62.5e-9, i2=0.0, e6=0.0, e95=0.0, e12=0.0, d6=0.0, d95=0.0, d12=0.0,
                short_codes=ALL_CODES, ratio=0.0, ramp=RAMP_PULSE)
CASES = {
    "transfer_below_code.sp": ("Transfer stand-in: the target at code 39.9, just below code 40's VPK, which the"
                               " bench must choose.", dict(estimate=39.9)),
    "transfer_above_code.sp": ("Transfer stand-in: the target at code 40.1, just above code 40's VPK, which the"
                               " bench must choose.", dict(estimate=40.1)),
    "transfer_past_half.sp": ("Transfer stand-in: the target at code 40.6, nearer code 41.", dict(estimate=40.6)),
    "transfer_falling.sp": ("Transfer stand-in: VPK falls as the code rises, which must leave no code.",
                            dict(estimate=40.0, i0=10e-6, i1=-62.5e-9)),
    "transfer_below_range.sp": ("Transfer stand-in: the target below code 0, so code 0 with no margin.",
                                dict(estimate=-3.0)),
    "transfer_above_range.sp": ("Transfer stand-in: the target above code 63, so code 63 with no margin.",
                                dict(estimate=70.0)),
    "transfer_margin_7_low.sp": ("Transfer stand-in: the target at code 7, a margin of 7.", dict(estimate=7.0)),
    "transfer_margin_8_low.sp": ("Transfer stand-in: the target at code 8, a margin of 8.", dict(estimate=8.0)),
    "transfer_margin_8_high.sp": ("Transfer stand-in: the target at code 55, a margin of 8.", dict(estimate=55.0)),
    "transfer_margin_7_high.sp": ("Transfer stand-in: the target at code 56, a margin of 7.", dict(estimate=56.0)),
    "transfer_worst_12mhz.sp": ("Transfer stand-in: code 32, VPK 2% high at 6 MHz and 3.01% low at 12 MHz, so"
                                " the worst is -3.01%.", dict(e6=0.02, e12=-0.0301)),
    "transfer_worst_6mhz.sp": ("Transfer stand-in: code 32, VPK 3.01% high at 6 MHz and 2% low at 12 MHz, so"
                               " the worst is +3.01%.", dict(e6=0.0301, e12=-0.02)),
    "transfer_worst_9p5mhz.sp": ("Transfer stand-in: the target at code 32.45, so code 32 leaves VPK 0.351% low at"
                                 " 9.5 MHz, and VPK 0.2% and 0.3% higher at 6 and 12 MHz, so the worst is -0.351%"
                                 " at 9.5 MHz.", dict(estimate=32.45, e6=0.002, e12=0.003)),
    "transfer_unsettled_pair.sp": ("Transfer stand-in: at 9.5 MHz the third VD50 period reads 0.051% under the"
                                   " fourth, which must leave no code.", dict(d95=0.00051)),
    "transfer_settled_pair.sp": ("Transfer stand-in: at 9.5 MHz the third VD50 period reads 0.049% under the"
                                 " fourth, which must still give the code.", dict(d95=0.00049)),
    "transfer_unsettled_low.sp": ("Transfer stand-in: at 9.5 MHz and code 32, the lower of the pair, the third VD50"
                                  " period reads 0.051% under the fourth, which must leave no code.",
                                  dict(estimate=32.3, d95=0.00051, short_codes=LOW_CODES)),
    "transfer_unsettled_high.sp": ("Transfer stand-in: at 9.5 MHz and code 33, the higher of the pair, the third"
                                   " VD50 period reads 0.051% under the fourth, which must leave no code.",
                                   dict(estimate=32.3, d95=0.00051, short_codes=HIGH_CODES)),
    "transfer_unsettled_6mhz.sp": ("Transfer stand-in: at 6 MHz the third VD50 period reads 0.051% under the"
                                   " fourth, which must leave the code and no error.", dict(d6=0.00051)),
    "transfer_unsettled_12mhz.sp": ("Transfer stand-in: at 12 MHz the third VD50 period reads 0.051% under the"
                                    " fourth, which must leave the code and no error.", dict(d12=0.00051)),
    "transfer_slow_search.sp": ("Transfer stand-in: VPK closes on its final value by 0.3 each VD50 period from the"
                                " preset, and the target is at code 44.3, which the bench must still find.",
                                dict(estimate=44.3, ratio=0.3)),
    "transfer_bowed.sp": ("Transfer stand-in: VPK bows up with the code, so the search's line puts the target at"
                          " 22.99 against 24.39, and the pair must move up twice to choose code 24.",
                          dict(estimate=None, i2=0.8e-9)),
    "transfer_bowed_far.sp": ("Transfer stand-in: VPK bows so far that the search's line puts the target at 12.93"
                              " against 8.56, and the pair would move down three times, which must leave no code.",
                              dict(estimate=None, i2=2e-8)),
    "transfer_no_ramp.sp": ("Transfer stand-in: RAMP never rises, which must leave no figure.", dict(ramp="0")),
}
# Bowed cases keep C1 at 1 pF, so their target falls where 6 uA + 62.5 nA x code + I2 x code^2 = 8 uA.
BOWED_C1 = 1e-12


def values(changes):
    case = {**DEFAULTS, **changes}
    if case["estimate"] is None:
        case["c1"] = BOWED_C1
    else:
        case["c1"] = c1_for(case["estimate"], case["i0"], case["i1"], case["e95"])
    case["approach"] = APPROACH % case["ratio"] if case["ratio"] else ""
    return case


def write(folder):
    for name, (title, changes) in CASES.items():
        case = values(changes)
        (folder / name).write_text(HEAD.format(title=title, **case) + PRESET_NETS)


if __name__ == "__main__":
    write(Path(__file__).resolve().parent)
