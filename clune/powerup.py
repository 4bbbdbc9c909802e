"""Detector thresholds while the bias hold charges after power-up."""

import math
import re
from concurrent.futures import ThreadPoolExecutor

import numpy as np

from clune import detector, spice

# Bring the supply up in 1 ns, a fast edge, so the hold has charged least when the supply is up. The
# settling time counts from the end of the edge, which stands for reset release.
RAMP_START = 100e-12
RAMP = 1e-9
UP = RAMP_START + RAMP
STOP = UP + 400e-9

# Take at most 5 ps. At ss and -20 degC a 10 ps limit stopped on "timestep too small" where a detector
# that fires at rest while the line is low flips the latch (2.9 ns and 74 ns after the edge), and
# neither Gear integration nor a 7 times tighter truncation error got past those points.
TIME_STEP = 1e-12
MAX_STEP = 5e-12

# Read the threshold off the recorded bias line through searches with the line held at these offsets
# from its rest value (mV). Those searches judge a pulse by the latch, as every threshold of the bench
# does. A probe train from power-up would have to read the detector's output, since nothing resets the
# latch between probes, and at ss a pulse 1 mV under the latch threshold of rising code 4 already takes
# that output to 0.59 V. Every other node that sets the threshold settles within about 10 ns (the
# falling detector's local supply in 9 ns, its gate in 1 ns), while the line's last millivolts take a
# time constant of about 30 ns, so the threshold follows the line.
OFFSETS_MV = (1.0, 0.0, -0.5, -1.0, -1.5, -2.0, -3.0, -4.0, -8.0, -16.0)
LIMIT_MV = 1.0

# agreement of the held threshold with the bench's search, and of the line's end with its rest value
REST_MATCH_MV = 0.5
END_MATCH_MV = 0.2

# settled stretch the run must end with
SETTLED_TAIL = 50e-9

WORD = 2e-9
COARSE_STEP = 4

NAME = "p"
WAVES = "powerup.txt"


def first_code(codes, levels, step=COARSE_STEP):
    """(code, threshold) of the lowest code of the grid 0, step, 2 step, ... that is quiet at rest.

    A code that fires at rest has a negative threshold, and a code that no pulse fires reads +inf.
    """
    codes, levels = list(codes), list(levels)
    if not codes or len(codes) != len(levels) or len(set(codes)) != len(codes):
        raise ValueError("one threshold per distinct code is needed")
    found = dict(zip(codes, levels))
    grid = [code for code in sorted(found) if code % step == 0]
    if not grid:
        raise ValueError(f"no code of the grid of {step} was measured")
    for code in grid:
        level = found[code]
        if math.isnan(level):
            raise ValueError(f"threshold of code {code} is not a number")
        if level > 0:
            if math.isinf(level):
                raise ValueError(f"code {code}, the first quiet code of the grid, fires at no pulse")
            return code, level
    raise ValueError(f"every code of the grid of {step} fires at rest")


def fixture_text(codes):
    """The detector fixture on the ramped supply vdd, each detector at its code, from 0 V everywhere.

    The plate rests low. A plate resting high rises with the supply and kicks the hold up, which at ss
    put the line 1.4 mV ahead early on and 0.04 mV ahead where the threshold settles.
    """
    text = detector.fixture(NAME, True, codes["rise"], codes["fall"])

    # code lines at 1 follow the supply, as the registers do
    text = re.sub(rf"^(vt[rf]\d_{NAME} t[rf]\d_{NAME}) 0 \{{1\*vdd\}}$", r"\1 vdd 0", text, flags=re.M)

    # latch from 0 V as well
    text, count = re.subn(r"^\.ic .*\n", "", text, flags=re.M)
    if count != 1:
        raise spice.SimulationError(f"the detector fixture holds {count} initial conditions, expected one")

    source = f"vsrc_{NAME} src_{NAME} 0 0"
    text, count = re.subn(rf"^vsrc_{NAME} .*$", source, text, flags=re.M)
    if count != 1:
        raise spice.SimulationError(f"the detector fixture holds {count} plate sources, expected one")
    return text


def deck(codes):
    vdd = spice.corner_params()["vdd"]
    lines = [
        "* detector fixture from power-up",
        spice.preamble().rstrip(),
        f".include {spice.ROOT}/benches/channel.spice",
        # Add the 1 Tohm shunt, since without an operating point the falling detector's MOS capacitor
        # leaves a singular matrix at the first step.
        detector.SHUNT.rstrip(),
        f"vdd vdd 0 pwl(0 0 {RAMP_START * 1e12:g}p 0 {UP * 1e12:g}p {vdd:g})",
        fixture_text(codes).rstrip(),
        ".control",
        "set wr_singlescale",
        "set wr_vecnames",
        f"tran {TIME_STEP * 1e12:g}p {STOP * 1e12:g}p 0 {MAX_STEP * 1e12:g}p uic",
        f"wrdata {WAVES} v(ibias_{NAME}) v(vdd)",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def bias_line(codes, folder):
    """(times, bias line volts) of the fixture from power-up, checked for a whole run on a full supply."""
    vdd = spice.corner_params()["vdd"]
    spice.run(deck(codes), "powerup", folder)
    waves = spice.read_wrdata(folder / WAVES, [f"v(ibias_{NAME})", "v(vdd)"])
    times = waves["time"]
    if times[-1] < STOP * 0.999:
        raise spice.SimulationError(f"the power-up stopped at {times[-1] * 1e9:.1f} ns")
    supply = waves["v(vdd)"][times >= UP]
    if supply.size == 0 or np.max(np.abs(supply - vdd)) > 1e-3:
        raise spice.SimulationError(f"the supply of the power-up is not at {vdd:.4f} V after the edge")
    return times, waves[f"v(ibias_{NAME})"]


def rest_point(kind, code, folder):
    """(bias line in volts, nodesets) at the operating point of the search fixture."""
    # Solve the fixture at the idle code, as the search itself does: the bias line draws no current that
    # depends on the code, and the searched code's own nodes come from its rest point in the search. With
    # the graded tap trees the fixture at rising code 4 at ss found no operating point with its latch held.
    circuit = detector.search_circuit(kind)
    sets = detector.settled_point(circuit, f"{kind}_rest_op", folder, detector.SEARCH_FREE)
    values = detector.parse_nodesets(sets)
    if "ibias_s" not in values:
        raise spice.SimulationError(f"{kind}: no bias line in the operating point")
    return values["ibias_s"], sets


def held_levels(kind, code, rest, nodesets, folder, offsets=OFFSETS_MV):
    """Threshold of the code in mV with the bias line held at each offset from rest.

    Every search starts from the free fixture's operating point, since the receiver's own nodes come
    from each held rest point anyway.
    """
    levels = []
    for offset in offsets:
        hold = f"vhold ibias_s 0 {rest + offset * 1e-3:.6f}\n"
        found, _, _ = detector.search(kind, [code], folder, name=f"held_{kind}_{offset:+g}mv", nodesets=nodesets,
                                      extra=hold)
        if not math.isfinite(found[0]):
            raise spice.SimulationError(f"{kind} code {code} with the line {offset:+g} mV: no threshold")
        levels.append(found[0])
    return levels


def unsettled(deviations_mv, offsets, shifts, limit=LIMIT_MV):
    """True where the line's deviation from rest puts the threshold more than limit from its rest value.

    shifts are the threshold's moves at the held offsets, read by linear interpolation. A deviation
    beyond an end of the offsets counts as unsettled when the threshold there is already past the limit;
    otherwise the offsets do not reach far enough, which is an error.
    """
    if len(offsets) < 2 or len(offsets) != len(shifts):
        raise ValueError("at least two held offsets with one shift each are needed")
    order = np.argsort(offsets)
    offsets = np.asarray(offsets, dtype=float)[order]
    shifts = np.asarray(shifts, dtype=float)[order]
    if not np.all(np.isfinite(shifts)) or len(set(offsets)) != len(offsets):
        raise ValueError("held offsets must be distinct and every shift a number")
    deviations = np.asarray(deviations_mv, dtype=float)
    if deviations.size == 0 or not np.all(np.isfinite(deviations)):
        raise ValueError("the bias line holds no samples or a value that is not a number")
    flags = np.abs(np.interp(deviations, offsets, shifts)) > limit

    # beyond the held range
    for beyond, end, shift in ((deviations < offsets[0], offsets[0], shifts[0]),
                               (deviations > offsets[-1], offsets[-1], shifts[-1])):
        if not beyond.any():
            continue
        if abs(shift) <= limit:
            worst = deviations[beyond].min() if end < 0 else deviations[beyond].max()
            raise spice.SimulationError(f"the bias line reaches {worst:+.2f} mV, past the held offset of {end:+g} mV "
                                        f"where the threshold is still within {limit:g} mV")
        flags[beyond] = True
    return flags


def settled_after(times, flags, start=UP, tail=SETTLED_TAIL):
    """Time from start to the first sample after the last unsettled one.

    The run must end with at least tail of settled samples, or it has not shown the settled state.
    """
    times = np.asarray(times, dtype=float)
    flags = np.asarray(flags, dtype=bool)
    if times.size == 0 or times.shape != flags.shape:
        raise ValueError("one flag per sample is needed")
    if np.any(np.diff(times) <= 0):
        raise ValueError("sample times must rise")
    after = times >= start
    if not after.any():
        raise ValueError(f"no sample after {start * 1e9:g} ns")
    late = np.nonzero(after & flags)[0]
    settled = times[late[-1] + 1] if late.size and late[-1] + 1 < times.size else None
    if late.size == 0:
        settled = times[after][0]
    if settled is None or times[-1] - settled < tail:
        raise spice.SimulationError(f"the threshold has not stayed settled for {tail * 1e9:g} ns before the end "
                                    f"of the run at {times[-1] * 1e9:.0f} ns")
    return settled - start


def words(seconds, word=WORD):
    """Whole word clocks from reset release, rounded up."""
    if not (math.isfinite(seconds) and seconds >= 0):
        raise ValueError(f"settling time {seconds} is no time after reset release")
    return math.ceil(seconds / word - 1e-9)


def held_map(kind, code, level, folder, report):
    """(bias line at rest in volts, threshold shifts in mV at OFFSETS_MV) of one detector at one code."""
    rest, nodesets = rest_point(kind, code, folder)
    levels = held_levels(kind, code, rest, nodesets, folder)
    zero = levels[OFFSETS_MV.index(0.0)]
    if abs(zero - level) > REST_MATCH_MV:
        raise spice.SimulationError(f"{kind} code {code}: {zero:.2f} mV with the line held at rest, "
                                    f"{level:.2f} mV in the search")
    shifts = [found - zero for found in levels]
    report(f"  {kind} code {code}, line at rest {rest * 1e3:.1f} mV, threshold {zero:.2f} mV, moved by: "
           + ", ".join(f"{shift:+.2f} at {offset:+g}" for offset, shift in zip(OFFSETS_MV, shifts)))
    return rest, shifts


def settling(times, line, rest, shifts):
    """Seconds from reset release until the threshold stays within LIMIT_MV, from the line and its map."""
    end_mv = (line[-1] - rest) * 1e3
    if abs(end_mv) > END_MATCH_MV:
        raise spice.SimulationError(f"the bias line ends {end_mv:+.2f} mV from its rest value {rest * 1e3:.1f} mV")
    return settled_after(times, unsettled((line - rest) * 1e3, OFFSETS_MV, shifts))


def measure(levels, codes, folder, workers=2, report=print):
    """Settling of each detector's first coarse code after power-up.

    levels maps each detector to its signed thresholds in mV over codes. Returns (code, seconds after
    reset release, word clocks) by detector.
    """
    chosen = {}
    for kind in detector.KINDS:
        if kind not in levels:
            raise ValueError(f"no thresholds for the {kind} detector")
        chosen[kind] = first_code(codes, levels[kind])
        report(f"  {kind}: first coarse code {chosen[kind][0]}, {chosen[kind][1]:.1f} mV")

    # the line from power-up beside each detector's held searches
    with ThreadPoolExecutor(max_workers=workers) as pool:
        line = pool.submit(bias_line, {kind: code for kind, (code, _) in chosen.items()}, folder)
        maps = {kind: pool.submit(held_map, kind, code, level, folder / kind, report)
                for kind, (code, level) in chosen.items()}
        times, volts = line.result()
        maps = {kind: job.result() for kind, job in maps.items()}

    found = {}
    for kind in detector.KINDS:
        rest, shifts = maps[kind]
        seconds = settling(times, volts, rest, shifts)
        at = np.searchsorted(times, UP + seconds)
        report(f"  {kind}: within {LIMIT_MV:g} mV {seconds * 1e9:.1f} ns after the supply, "
               f"line then {(volts[at] - rest) * 1e3:+.2f} mV from rest")
        found[kind] = (chosen[kind][0], seconds, words(seconds))
    return found


def worst(found):
    """(detector, word clocks) of the detector that settles last."""
    if not found:
        raise ValueError("no settling times")
    kind = max(found, key=lambda name: found[name][2])
    return kind, found[kind][2]
