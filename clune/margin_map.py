"""BIST margin map on the model."""

import math
from pathlib import Path

import numpy as np

from clune import model, spice

OFFSETS = tuple(range(-16, 15, 2))
STROBES = tuple(range(0, 121, 8))
CODE_TOP = 63
STROBE_TOP = 127
CODE_COLUMNS = ("data_rise", "data_fall", "clock_rise", "clock_fall", "strobe")
COLUMNS = ("offset",) + CODE_COLUMNS + ("voltage_margin_mv", "timing_margin_ps", "pass")

# The lane bench gives the eye width and the strobe's distance to the nearer data crossing, but not where each
# eye edge lies, so one edge of the model's eye can be off the lane's by the sum of both differences. The largest
# sum is at tt in the lane bench of the clean-clone .ci/run of d93daa6 (schematic lane against the model at the
# trained codes): eye 0.921 UI against 0.904 UI, 2.1 ps at 125 ps a UI, and sampling margin 53.2 ps against
# 53.5 ps, 0.3 ps. The lane gives no voltage margin to hold the model's against, so there is no voltage guard.
TIMING_GUARD_PS = 2.4


def row_codes(trained, offset):
    """The trained codes with both data codes moved by offset, clipped to 0 to 63."""
    missing = [name for name in CODE_COLUMNS if name not in trained]
    if missing:
        raise ValueError(f"trained codes lack {', '.join(missing)}")
    codes = {name: int(trained[name]) for name in CODE_COLUMNS}
    for name in ("data_rise", "data_fall"):
        codes[name] = min(max(codes[name] + int(offset), 0), CODE_TOP)
    return codes


def passes(voltage_mv, timing_ps):
    """A point passes with a positive voltage margin and at least the guard of timing margin; NaN fails."""
    voltage, timing = float(voltage_mv), float(timing_ps)
    return bool(voltage > 0 and timing >= TIMING_GUARD_PS)


def point(offset, codes, strobe, voltage_mv, timing_ps):
    return {"offset": int(offset), **{name: int(codes[name]) for name in CODE_COLUMNS[:4]}, "strobe": int(strobe),
            "voltage_margin_mv": float(voltage_mv), "timing_margin_ps": float(timing_ps),
            "pass": int(passes(voltage_mv, timing_ps))}


def evaluate_rows(measured, folder, trained, report=print, workers=None, delay_runs=None):
    """Voltage margin and the timing margin of every strobe code, for each offset row of the map.

    One evaluation serves a whole row, because the strobe code moves only the
    sampling instant. Rows whose codes clip to the same pair take their delay
    runs from delay_runs.
    """
    folder = Path(folder)
    delay_runs = {} if delay_runs is None else delay_runs
    rows = []
    for offset in OFFSETS:
        codes = row_codes(trained, offset)
        tables = {}
        place = folder / f"map_{offset:+d}"
        quiet = lambda text: None

        # A data code just under its weakest wanted peak leaves the delay runs almost no overdrive,
        # and a run whose detector never fires cannot be timed. Such a row keeps its voltage margin
        # and has no timing margin, so every point of it fails.
        try:
            figures = model.evaluate(measured, place, codes, report=quiet, workers=workers, delay_runs=delay_runs,
                                     tables=tables)
            timing = tables["strobe_margin"] * 1e12
        except (spice.SimulationError, ValueError) as error:
            report(f"map offset {offset:+d}: not timed, {str(error).splitlines()[0]}")
            figures = model.evaluate(measured, place, codes, report=quiet, workers=workers, timing=False)
            timing = np.full(STROBE_TOP + 1, np.nan)
        rows.append({"offset": offset, "codes": codes, "voltage_margin_mv": figures["margin_mv"], "timing_ps": timing})
        open_codes = int(np.count_nonzero(timing >= TIMING_GUARD_PS))
        report(f"map offset {offset:+d}: data codes {codes['data_rise']}/{codes['data_fall']}, voltage margin "
               f"{figures['margin_mv']:.1f} mV, {open_codes} of {len(timing)} strobe codes with "
               f"{TIMING_GUARD_PS} ps of timing margin or more")
    return rows


def grid_points(rows):
    """The BIST grid: every strobe column of every offset row."""
    points = []
    for row in rows:
        for strobe in STROBES:
            points.append(point(row["offset"], row["codes"], strobe, row["voltage_margin_mv"], row["timing_ps"][strobe]))
    return points


def axis_points(rows, trained):
    """The trained point, then the offset 0 row at every strobe code, then every offset at the trained strobe."""
    by_offset = {row["offset"]: row for row in rows}
    if 0 not in by_offset:
        raise ValueError("the map has no offset 0 row")
    strobe = int(trained["strobe"])
    centre = by_offset[0]
    points = [point(0, centre["codes"], strobe, centre["voltage_margin_mv"], centre["timing_ps"][strobe])]
    for code, timing in enumerate(centre["timing_ps"]):
        points.append(point(0, centre["codes"], code, centre["voltage_margin_mv"], timing))
    for row in rows:
        points.append(point(row["offset"], row["codes"], strobe, row["voltage_margin_mv"], row["timing_ps"][strobe]))
    return points


def pass_run(passing, index):
    """(first, last) index of the run of passing entries that holds index, or None where index fails."""
    passing = np.asarray(passing, bool)
    if not 0 <= index < len(passing):
        raise ValueError(f"index {index} is outside 0 to {len(passing) - 1}")
    if not passing[index]:
        return None
    first = last = index
    while first > 0 and passing[first - 1]:
        first -= 1
    while last < len(passing) - 1 and passing[last + 1]:
        last += 1
    return first, last


def split_axes(axes):
    """Trained point, the offset 0 row by strobe code and the trained strobe column by offset."""
    strobe_count = STROBE_TOP + 1
    if len(axes) != 1 + strobe_count + len(OFFSETS):
        raise ValueError(f"{len(axes)} axis points, expected {1 + strobe_count + len(OFFSETS)}")
    trained = axes[0]
    row = axes[1:1 + strobe_count]
    column = axes[1 + strobe_count:]
    if trained["offset"] != 0 or any(entry["offset"] != 0 for entry in row):
        raise ValueError("the trained point and the strobe axis must be at offset 0")
    if [entry["strobe"] for entry in row] != list(range(strobe_count)):
        raise ValueError("the strobe axis must hold every strobe code in order")
    if [entry["offset"] for entry in column] != list(OFFSETS):
        raise ValueError("the offset axis must hold every offset of the map in order")
    if any(entry["strobe"] != trained["strobe"] for entry in column):
        raise ValueError("the offset axis must sit at the trained strobe code")
    return trained, row, column


def summary(grid, axes):
    """Pass count of the grid, and the passing runs through the trained point along both axes."""
    if len(grid) != len(OFFSETS) * len(STROBES):
        raise ValueError(f"{len(grid)} grid points, expected {len(OFFSETS) * len(STROBES)}")
    trained, row, column = split_axes(axes)
    figures = {
        "map_points": len(grid),
        "map_pass_points": sum(entry["pass"] for entry in grid),
        "map_trained_pass": trained["pass"],
        "map_trained_voltage_mv": trained["voltage_margin_mv"],
        "map_trained_timing_ps": trained["timing_margin_ps"],
        "map_untimed_points": sum(entry["voltage_margin_mv"] > 0 and math.isnan(entry["timing_margin_ps"])
                                  for entry in grid),
    }
    strobe_run = pass_run([entry["pass"] for entry in row], trained["strobe"])
    offset_run = pass_run([entry["pass"] for entry in column], OFFSETS.index(0))
    if strobe_run is None or offset_run is None:
        figures["map_strobe_width_codes"] = 0
        return figures
    figures["map_strobe_low"], figures["map_strobe_high"] = strobe_run
    figures["map_strobe_width_codes"] = strobe_run[1] - strobe_run[0] + 1
    figures["map_offset_low"] = OFFSETS[offset_run[0]]
    figures["map_offset_high"] = OFFSETS[offset_run[1]]
    return figures


def boundary(passing, index):
    """(inside, outside) indices at the nearer end of the passing run through index.

    An end that reaches the first or last entry has no outside, so the other
    end serves. Of two ends at equal distance the upper is taken.
    """
    run = pass_run(passing, index)
    if run is None:
        raise ValueError(f"index {index} fails, so it has no passing run")
    first, last = run
    ends = []
    if last < len(passing) - 1:
        ends.append((last - index, last, last + 1))
    if first > 0:
        ends.append((index - first, first, first - 1))
    if not ends:
        raise ValueError("the passing run holds every entry, so it has no boundary")
    _, inside, outside = min(ends, key=lambda end: end[0])
    return inside, outside


def check_points(axes):
    """Cross-check points: the trained point, and just inside and just outside the pass region along each axis."""
    trained, row, column = split_axes(axes)
    if not trained["pass"]:
        raise ValueError("the model fails the trained point, so the map has no pass region to check")
    inside, outside = boundary([entry["pass"] for entry in row], trained["strobe"])
    offset_inside, offset_outside = boundary([entry["pass"] for entry in column], OFFSETS.index(0))
    return [("trained", trained),
            ("offset_inside", column[offset_inside]), ("offset_outside", column[offset_outside]),
            ("strobe_inside", row[inside]), ("strobe_outside", row[outside])]


def write_points(path, points):
    """One CSV line a point, in the order given."""
    lines = [",".join(COLUMNS)]
    for entry in points:
        cells = []
        for name in COLUMNS:
            value = entry[name]
            cells.append(f"{value:.3f}" if isinstance(value, float) else str(int(value)))
        lines.append(",".join(cells))
    Path(path).write_text("\n".join(lines) + "\n")


def read_points(path):
    """Points of a map CSV, each checked: codes in range, margins numbers or NaN, pass as the margins give it."""
    path = Path(path)
    if not path.is_file():
        raise ValueError(f"no map file {path}")
    lines = [line for line in path.read_text().splitlines() if line.strip()]
    if not lines or lines[0].strip() != ",".join(COLUMNS):
        raise ValueError(f"{path}: the header is not {','.join(COLUMNS)}")
    if len(lines) < 2:
        raise ValueError(f"{path} holds no point")
    points = []
    for number, line in enumerate(lines[1:], 2):
        cells = line.split(",")
        if len(cells) != len(COLUMNS):
            raise ValueError(f"{path} line {number}: {len(cells)} cells, expected {len(COLUMNS)}")
        try:
            entry = {name: int(cell) for name, cell in zip(COLUMNS, cells) if not name.endswith(("_mv", "_ps"))}
            entry["voltage_margin_mv"] = float(cells[COLUMNS.index("voltage_margin_mv")])
            entry["timing_margin_ps"] = float(cells[COLUMNS.index("timing_margin_ps")])
        except ValueError:
            raise ValueError(f"{path} line {number} is garbled: {line!r}") from None
        tops = {name: STROBE_TOP if name == "strobe" else CODE_TOP for name in CODE_COLUMNS}
        if any(not 0 <= entry[name] <= tops[name] for name in CODE_COLUMNS):
            raise ValueError(f"{path} line {number}: a code is out of range")
        if math.isinf(entry["voltage_margin_mv"]) or math.isnan(entry["voltage_margin_mv"]):
            raise ValueError(f"{path} line {number}: the voltage margin must be a number")
        if entry["pass"] != int(passes(entry["voltage_margin_mv"], entry["timing_margin_ps"])):
            raise ValueError(f"{path} line {number}: pass {entry['pass']} disagrees with its margins")
        points.append(entry)
    return points


def logic_table(folder, origin, corner="ss"):
    """Text of the BIST table for the logic bench: the trained codes, then 1 or 0 for every grid point.

    The rows follow the offsets and the columns the strobe codes of the BIST
    grid. The logic bench reads it with $readmemh, so every value is hex and
    the header lines are comments.
    """
    folder = Path(folder)
    log = folder / "command.log"
    if not log.is_file() or f"margin map bench at {corner}:" not in log.read_text(errors="replace"):
        raise ValueError(f"{folder} holds no margin map bench run at {corner}")
    grid = read_points(folder / "margin_map.csv")
    trained, _, _ = split_axes(read_points(folder / "margin_axes.csv"))
    expected = [(offset, strobe) for offset in OFFSETS for strobe in STROBES]
    if [(entry["offset"], entry["strobe"]) for entry in grid] != expected:
        raise ValueError(f"{folder / 'margin_map.csv'} does not hold the BIST grid in row order")

    # Offsets count from the trained data codes, which the logic bench checks against its own training.
    lines = [f"// generated by make logic-map from {origin}, timing guard {TIMING_GUARD_PS} ps",
             "// trained data rise, data fall and strobe codes",
             f"{trained['data_rise']:02x} {trained['data_fall']:02x} {trained['strobe']:02x}",
             f"// pass 1 or fail 0, a row an offset from {OFFSETS[0]} to {OFFSETS[-1]}, "
             f"strobe codes {STROBES[0]} to {STROBES[-1]} across"]
    for row, offset in enumerate(OFFSETS):
        verdicts = [grid[row * len(STROBES) + column]["pass"] for column in range(len(STROBES))]
        lines.append(" ".join(str(verdict) for verdict in verdicts) + f"  // {offset:+d}")
    return "\n".join(lines) + "\n"


def main(argv):
    """Write the logic bench's BIST table of a map run folder: folder, table path, origin text."""
    folder, table, origin = argv
    text = logic_table(folder, origin)
    Path(table).parent.mkdir(parents=True, exist_ok=True)
    Path(table).write_text(text)
    passing = sum(line.split("//")[0].split().count("1") for line in text.splitlines()[4:])
    print(f"{table}: {passing} of {len(OFFSETS) * len(STROBES)} grid points pass")


if __name__ == "__main__":
    import sys
    main(sys.argv[1:])
