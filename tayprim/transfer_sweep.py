import argparse
import re
import sys
from pathlib import Path

FREQUENCIES_MHZ = [6.0 + 0.5 * step for step in range(13)]
SWEEP_LINE = re.compile(r"^sweep (\S+) Hz: VPK (\S+) V error (\S+) % last two periods (\S+) % apart$")
FIGURE_LINE = re.compile(r"^(code|code_estimate|settle_code_pct) = (\S+)$")
SETTLE_LIMIT_PCT = 0.05
COLOURS = ["#1f77b4", "#d62728", "#2ca02c", "#9467bd", "#ff7f0e", "#8c564b"]


class SweepError(Exception):
    pass


def number(text, line):
    try:
        return float(text)
    except ValueError:
        raise SweepError(f"not a number in: {line}") from None


def read_log(path):
    if not path.is_file():
        raise SweepError(f"missing {path}")
    points = {}
    figures = {}
    for line in path.read_text(errors="replace").splitlines():
        line = line.strip()
        if line.startswith("sweep "):
            match = SWEEP_LINE.match(line)
            if not match:
                raise SweepError(f"unparsed sweep line in {path}: {line}")
            mhz = round(number(match.group(1), line) / 1e6, 3)
            if mhz in points:
                raise SweepError(f"{mhz} MHz twice in {path}")
            points[mhz] = tuple(number(match.group(index), line) for index in (2, 3, 4))
        match = FIGURE_LINE.match(line)
        if match:
            figures[match.group(1)] = number(match.group(2), line)
    if sorted(points) != FREQUENCIES_MHZ:
        raise SweepError(f"{path} holds {len(points)} sweep points, not the 13 from 6 to 12 MHz")
    return points, figures


def worst(points):
    # the largest error by size, with its sign and frequency
    mhz = max(points, key=lambda key: abs(points[key][1]))
    return points[mhz][1], mhz


def table(corners):
    names = list(corners)
    lines = ["# fvc_transfer from 6 to 12 MHz", "",
             "Written by tayprim/transfer_sweep.py from fvc_transfer's sweep runs, which doc/fvc_transfer.md names.",
             "Each figure is VPK's error in % against 8 uA/(1 pF x F), read over a run's last VD50 period at the",
             f"corner's code. A star marks a run whose last two periods differ by more than {SETTLE_LIMIT_PCT}%.", "",
             "| MHz | " + " | ".join(names) + " |", "|---" * (len(names) + 1) + "|"]
    for mhz in FREQUENCIES_MHZ:
        cells = []
        for name in names:
            _, error, settle = corners[name][0][mhz]
            cells.append(f"{error:+.3f}" + ("*" if settle > SETTLE_LIMIT_PCT else ""))
        lines.append(f"| {mhz:g} | " + " | ".join(cells) + " |")
    codes = []
    worsts = []
    for name in names:
        points, figures = corners[name]
        code = figures.get("code")
        if code is None:
            estimate = figures.get("code_estimate")
            codes.append("none" if estimate is None else f"none, estimate {estimate:.2f}")
        else:
            codes.append(f"{code:.0f}")
        error, mhz = worst(points)
        worsts.append(f"{error:+.3f} at {mhz:g}")
    lines.append("| code | " + " | ".join(codes) + " |")
    lines.append("| worst | " + " | ".join(worsts) + " |")
    return "\n".join(lines) + "\n"


def plot(corners):
    # error against frequency, one line a corner
    width, height, left, right, top, bottom = 640, 400, 70, 130, 20, 50
    errors = [point[1] for points, _ in corners.values() for point in points.values()]
    low = min(-3.0, min(errors))
    high = max(3.0, max(errors))

    def x(mhz):
        return left + (mhz - 6.0) / 6.0 * (width - left - right)

    def y(error):
        return top + (high - error) / (high - low) * (height - top - bottom)

    parts = [f'<svg xmlns="http://www.w3.org/2000/svg" width="{width}" height="{height}" font-family="sans-serif"'
             ' font-size="12">',
             "<!-- Written by tayprim/transfer_sweep.py from fvc_transfer's sweep runs,"
             " which doc/fvc_transfer.md names. -->",
             f'<rect x="{left}" y="{top}" width="{width - left - right}" height="{height - top - bottom}"'
             ' fill="none" stroke="black"/>']
    for mhz in range(6, 13):
        parts.append(f'<text x="{x(mhz):.1f}" y="{height - bottom + 16}" text-anchor="middle">{mhz}</text>')
    parts.append(f'<text x="{(left + width - right) / 2:.1f}" y="{height - 12}" text-anchor="middle">'
                 "VCMP frequency, MHz</text>")
    step = 1.0 if high - low <= 10 else 2.0
    tick = step * int(low / step)
    while tick <= high:
        parts.append(f'<line x1="{left}" x2="{width - right}" y1="{y(tick):.1f}" y2="{y(tick):.1f}"'
                     ' stroke="#dddddd"/>')
        parts.append(f'<text x="{left - 6}" y="{y(tick) + 4:.1f}" text-anchor="end">{tick:+g}</text>')
        tick += step
    for limit in (-3.0, 3.0):
        parts.append(f'<line x1="{left}" x2="{width - right}" y1="{y(limit):.1f}" y2="{y(limit):.1f}"'
                     ' stroke="black" stroke-dasharray="6 4"/>')
    parts.append(f'<text x="16" y="{(top + height - bottom) / 2:.1f}" text-anchor="middle"'
                 f' transform="rotate(-90 16 {(top + height - bottom) / 2:.1f})">VPK error, %</text>')
    for index, (name, (points, _)) in enumerate(corners.items()):
        colour = COLOURS[index % len(COLOURS)]
        path = " ".join(f"{x(mhz):.1f},{y(points[mhz][1]):.1f}" for mhz in FREQUENCIES_MHZ)
        parts.append(f'<polyline points="{path}" fill="none" stroke="{colour}" stroke-width="2"/>')
        parts.append(f'<text x="{width - right + 10}" y="{top + 16 + 18 * index}" fill="{colour}">{name}</text>')
    parts.append("</svg>")
    return "\n".join(parts) + "\n"


def main(arguments=None):
    parser = argparse.ArgumentParser(description="Table and plot of fvc_transfer's sweep")
    parser.add_argument("folder", type=Path)
    parser.add_argument("corners", nargs="+")
    parser.add_argument("--table", type=Path, required=True)
    parser.add_argument("--plot", type=Path, required=True)
    options = parser.parse_args(arguments)
    try:
        corners = {name: read_log(options.folder / name / "spec" / "fvc_transfer" / name / "run.log")
                   for name in options.corners}
    except SweepError as error:
        print(f"transfer_sweep: {error}", file=sys.stderr)
        return 1
    options.table.write_text(table(corners))
    options.plot.write_text(plot(corners))
    return 0


if __name__ == "__main__":
    sys.exit(main())
