import math
import re
import sys
from pathlib import Path

FIGURE = re.compile(r"^(\w+) = (\S+)$")
DECK = re.compile(r"^period_(\w+?)_(\d+(?:p\d+)?)mhz$")
CORNERS = ("tt", "ss_hot", "ff_cold", "sf_hot", "fs_cold")
TRIM_DOC = Path(__file__).resolve().parents[2] / "doc" / "trim_dac.md"
PERIOD_FIGURES = ("trim_code", "frequency_mhz", "c1_start_mv", "slope_v_per_us", "ramp_skew_ns",
                  "crossing_loss_mv", "c1_peak_v", "vpk_mean_v", "transfer_loss_mv", "mean_offset_mv",
                  "ibias_mean_v", "settle_pct", "peak_settle_pct")

# VPK at 9.5 MHz, 8 uA/(1 pF x 9.5 MHz), where the code is set
TRIM_MHZ = 9.5
TRIM_VPK = 8e-6 / (1e-12 * TRIM_MHZ * 1e6)
# the trim DAC's base and step, uA
BASE_UA = 6.0
STEP_UA = 0.0625
# trim_dac's output change is IRP's span over 0 to 1.5 V
OUTPUT_SPAN_V = 1.5
SETTLE_LIMIT_PCT = 0.05

# THE PLAN'S BUDGET
# error after the trim, worst case, %
ERROR_BUDGET_PCT = {"trim_step": 0.4, "skew": 0.1, "junction": 0.6, "transfer": 0.3, "output_resistance": 0.1,
                    "reset": 0.1, "total": 1.6}
# The fixed part b, mV. The transfer line joins XFER, XFER_B and RST onto VPK (2 mV) and the transfer gate's
# own charge (4 mV), which one run cannot tell apart.
FIXED_BUDGET_MV = {"reset": 2.0, "steering": 4.0, "transfer": 6.0, "total": 15.0}


class BudgetError(Exception):
    pass


def figures(log, names):
    """The figures that an ngspice log prints as name = number, all of names present and finite."""
    if not log.is_file():
        raise BudgetError(f"missing {log}")
    found = {}
    for line in log.read_text(errors="replace").splitlines():
        match = FIGURE.match(line.strip())
        if match and match.group(1) in names:
            try:
                value = float(match.group(2))
            except ValueError:
                raise BudgetError(f"{log.name}: unreadable {match.group(1)} = {match.group(2)}") from None
            if not math.isfinite(value):
                raise BudgetError(f"{log.name}: {match.group(1)} is {match.group(2)}")
            found[match.group(1)] = value
    lacking = [name for name in names if name not in found]
    if lacking:
        raise BudgetError(f"{log.name} lacks {', '.join(lacking)}")
    return found


def output_change(doc):
    """trim_output_change, %, by corner, from the sign-off table of doc/trim_dac.md."""
    if not doc.is_file():
        raise BudgetError(f"missing {doc}")
    header = None
    for line in doc.read_text().splitlines():
        cells = [cell.strip() for cell in line.strip().strip("|").split("|")]
        if cells[:2] == ["Row", "Limit"]:
            header = cells
        if header and cells[0] == "trim_output_change, %":
            try:
                return {corner: float(cells[header.index(corner)]) for corner in CORNERS if corner in header}
            except (ValueError, IndexError):
                raise BudgetError(f"{doc.name}: unreadable trim_output_change row") from None
    raise BudgetError(f"{doc.name} has no trim_output_change row under a Row and Limit header")


def fixed_parts(run):
    """VPK's fixed parts in a run, mV. Each is what VPK loses, so a positive part lowers VPK."""
    skew = -run["slope_v_per_us"] * run["ramp_skew_ns"]
    fixed = {"reset": -run["c1_start_mv"],
             "skew": skew,
             "steering": run["crossing_loss_mv"] - skew,
             "transfer": -(run["transfer_loss_mv"] + run["mean_offset_mv"])}
    fixed["total"] = sum(fixed.values())
    return fixed


def after_trim(fixed_mv, mhz):
    """Error after the trim at 9.5 MHz, %, of a fixed part of VPK read at mhz."""
    return fixed_mv / (1000 * TRIM_VPK) * (1 - mhz / TRIM_MHZ) * 100


def tag(mhz):
    return f"{mhz:g}".replace(".", "p") + "mhz"


def budget(folder, doc=TRIM_DOC):
    """Lines of name = number, and the readings past the plan's budget or the settle limit."""
    runs = {}
    for log in sorted(folder.glob("period_*.log")):
        match = DECK.match(log.stem)
        if not match or match.group(1) not in CORNERS:
            raise BudgetError(f"unexpected log {log.name}")
        run = figures(log, PERIOD_FIGURES)
        runs[(match.group(1), run["frequency_mhz"])] = run
    if not runs:
        raise BudgetError(f"no period logs in {folder}")
    change = output_change(doc)
    lines, notes = [], []
    worst = {}

    def put(name, value):
        lines.append(f"{name} = {value:.7g}")

    for (corner, mhz), run in sorted(runs.items()):
        put(f"{corner}_{tag(mhz)}_vpk_v", run["vpk_mean_v"])
        put(f"{corner}_{tag(mhz)}_settle_pct", run["settle_pct"])
        for name in ("settle_pct", "peak_settle_pct"):
            if run[name] > SETTLE_LIMIT_PCT:
                notes.append(f"not settled: {corner} {mhz:g} MHz {name} {run[name]:.4g} over {SETTLE_LIMIT_PCT}")
    for (corner, mhz), run in sorted(runs.items()):
        if mhz == TRIM_MHZ:
            continue
        if corner not in change:
            raise BudgetError(f"no trim_output_change for {corner}")
        junction = figures(folder / f"junction_{corner}.log", (f"junction_{tag(mhz)}_pct",))
        name = f"{corner}_{tag(mhz)}"
        fixed = fixed_parts(run)
        # ERRORS AFTER THE TRIM
        error = {part: after_trim(value, mhz) for part, value in fixed.items() if part != "total"}
        error["junction"] = junction[f"junction_{tag(mhz)}_pct"]
        # IRP linear in the output, averaged over a ramp from 0 V to VPK, against the ramp to 0.842 V
        vpk = TRIM_VPK * TRIM_MHZ / mhz
        error["output_resistance"] = change[corner] / OUTPUT_SPAN_V * abs(vpk - TRIM_VPK) / 2
        error["trim_step"] = 0.5 * STEP_UA / (BASE_UA + STEP_UA * run["trim_code"]) * 100
        signed = sum(value for part, value in error.items() if part not in ("output_resistance", "trim_step"))
        error["total"] = sum(abs(value) for value in error.values())
        for part, value in fixed.items():
            put(f"{name}_{part}_mv", value)
            if part in FIXED_BUDGET_MV and value > FIXED_BUDGET_MV[part]:
                notes.append(f"over budget: {corner} {mhz:g} MHz fixed {part} {value:.3g} mV against "
                             f"{FIXED_BUDGET_MV[part]:g} mV")
        for part, value in error.items():
            put(f"{name}_{part}_pct", value)
            if part in ERROR_BUDGET_PCT and abs(value) > ERROR_BUDGET_PCT[part]:
                notes.append(f"over budget: {corner} {mhz:g} MHz {part} {value:+.3g} % against "
                             f"{ERROR_BUDGET_PCT[part]:g} %")
            if abs(value) > abs(worst.get(part, (0.0, ""))[0]):
                worst[part] = (value, f"{corner} {mhz:g} MHz")
        put(f"{name}_signed_pct", signed)
        # MEASURED
        # VPK against the run at 9.5 MHz at the same corner and code, as a trim without a step would leave it.
        # With VPK = slope x T - b, it splits exactly into each part's change from 9.5 MHz and the slope's.
        centre = runs.get((corner, TRIM_MHZ))
        if centre and centre["trim_code"] == run["trim_code"]:
            put(f"{name}_measured_pct", (run["vpk_mean_v"] * mhz / (centre["vpk_mean_v"] * TRIM_MHZ) - 1) * 100)
            centre_fixed = fixed_parts(centre)
            for part, value in fixed.items():
                if part != "total":
                    put(f"{name}_{part}_exact_pct",
                        (centre_fixed[part] - value * mhz / TRIM_MHZ) / (1000 * centre["vpk_mean_v"]) * 100)
            put(f"{name}_slope_pct", (run["slope_v_per_us"] - centre["slope_v_per_us"])
                / (TRIM_MHZ * centre["vpk_mean_v"]) * 100)
    for part, (value, where) in sorted(worst.items()):
        put(f"worst_{part}_pct", value)
        notes.append(f"worst {part}: {where}")
    return lines, notes


def main(argv):
    if len(argv) not in (2, 3):
        print("usage: budget.py RUNDIR [TRIM_DOC]", file=sys.stderr)
        return 2
    try:
        lines, notes = budget(Path(argv[1]), Path(argv[2]) if len(argv) == 3 else TRIM_DOC)
    except BudgetError as error:
        print(f"budget.py: {error}", file=sys.stderr)
        return 1
    print("\n".join(lines + notes))
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
