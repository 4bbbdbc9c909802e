"""Detector trim under mismatch."""

import math
import re
from concurrent.futures import ThreadPoolExecutor

from clune import blocks, detector, model

CODES = range(64)

# local search for the trim code: both ends, then the codes around the interpolated one
SEARCH_RUNS = 6
FIRST_CODES = (0, 63)
NEAR = 2

# every device that drives the far end of a detector's trim string feeds it
FEED_NET = "ctap7"
FEED_CELLS = ("det_rise", "det_fall")
# The falling detector's input, bias copy and feed sit on its local supply vloc, which counts as a rail.
RAILS = ("vdd", "vss", "vloc")

# the chain that sets the string current ends in the bias cell's diode
BIAS_CELL = "rx_bias"
BIAS_NET = "ibias"
CHAIN_LEVELS = 4
DELVTRAND = re.compile(r"delvtrand=(\{[^}]*\}|\S+)", re.I)

DRAW = re.compile(r"^\s*@(\w)\.([\w.]+)\[delvtrand\]\s*=\s*([-+0-9.eE]+)\s*$", re.M)


def _levels(measured):
    if not measured:
        raise ValueError("no codes measured")
    for code, level in measured.items():
        if not 0 <= code < 64:
            raise ValueError(f"code {code} is outside 0 to 63")
        if level is None or math.isnan(level):
            raise ValueError(f"code {code} has no threshold")
    return measured


def nearest(measured, target_mv):
    """(code, threshold) nearest the target among the measured codes, the lower code on a tie."""
    measured = _levels(measured)
    code = min(measured, key=lambda c: (abs(measured[c] - target_mv), c))
    return code, measured[code]


def next_codes(measured, target_mv):
    """Codes to measure next in the search for the code nearest the target; empty when it is found.

    The search is done when the nearest measured code has both neighbours measured, or sits at an end
    of the range. Before that, the code interpolated between the measured codes that straddle the target
    is asked for with NEAR codes each side or, once that is the nearest code, its missing neighbours.
    Next to a code beyond the largest pulse there is nothing to interpolate, so the code halfway
    between is asked for instead.
    """
    measured = _levels(measured)
    code, _ = nearest(measured, target_mv)
    around = [c for c in (code - 1, code + 1) if 0 <= c < 64 and c not in measured]
    if not around:
        return []

    # interpolate between the nearest measured codes below and above the target
    ordered = sorted(measured.items())
    guess = code
    for (code_a, level_a), (code_b, level_b) in zip(ordered, ordered[1:]):
        if level_a <= target_mv <= level_b and level_b > level_a:
            if math.isfinite(level_a) and math.isfinite(level_b):
                guess = round(code_a + (target_mv - level_a) * (code_b - code_a) / (level_b - level_a))
            else:
                guess = (code_a + code_b) // 2
            break
    if guess == code:
        return around
    wanted = {c for c in range(guess - NEAR, guess + NEAR + 1) if 0 <= c < 64 and c not in measured}
    return sorted(wanted) or around


def residual(measured, target_mv):
    """(code, |threshold - target|) of the trimmed code."""
    code, level = nearest(measured, target_mv)
    return code, abs(level - target_mv)


def sweep_rows(levels):
    """(worst step across the window, 1 if monotonic) of one detector swept over all 64 codes.

    Codes beyond the largest pulse read as -inf below the range and +inf above it. Their order among
    themselves is not measured, so a run of them at an end of the range counts as rising.
    """
    if len(levels) != 64:
        raise ValueError(f"a sweep needs 64 thresholds, not {len(levels)}")
    if any(math.isnan(level) for level in levels):
        raise ValueError("a threshold is NaN")
    steps = detector.window_steps(list(CODES), levels)
    if not steps:
        raise ValueError("no adjacent codes of the sweep reach into the step window")
    return max(steps), int(detector.rises(levels))


def span_margin(measured, lower_need_mv, upper_need_mv):
    """Margin of the code range against the need: code 0 under the lower need, code 63 over the upper."""
    measured = _levels(measured)
    if 0 not in measured or 63 not in measured:
        raise ValueError("codes 0 and 63 must be measured")
    return min(lower_need_mv - measured[0], measured[63] - upper_need_mv)


def model_needs(folder, levels, report=print):
    """(largest unwanted, weakest wanted) excursion of the data pair at the corner in mV, from the model.

    levels holds each detector kind's thresholds of the nominal die at all 64 codes, which pick the
    codes of the shape fit. The needs are model.data_needs of the edge responses, the fitted detector
    time constants and the 40 ns tails that bound the wander.
    """
    measured = blocks.edge_responses(folder)
    responses = {"time": measured["time"], "rise": measured["wr"], "fall": measured["wf"],
                 "aggressor_rise": measured["ar"], "aggressor_fall": measured["af"]}
    pulse_mv = float(measured["wr"].max() * 1e3)
    chosen = {kind: model.fit_codes(levels[kind], pulse_mv) for kind in detector.KINDS}
    with ThreadPoolExecutor(max_workers=len(detector.KINDS) + 1) as pool:
        jobs = {kind: pool.submit(blocks.shape_thresholds, kind, chosen[kind], folder) for kind in detector.KINDS}
        tails_job = pool.submit(blocks.edge_tails, folder / "tail")
        shapes = {kind: jobs[kind].result() for kind in detector.KINDS}
        tails = tails_job.result()
    taus = {}
    for kind in detector.KINDS:
        shape_levels, pulses = shapes[kind]
        fit = model.fit_tau(pulses["time"], pulses["driver"], pulses["ramp"], shape_levels["driver"], shape_levels["ramp"])
        taus[kind] = fit["tau"]
        report(f"model, {kind} detector: tau {fit['tau'] * 1e12:.2f} ps from codes {chosen[kind]} (rms error "
               f"{fit['rms_error']:.3f})")
    need = model.data_needs(responses, taus, tails)
    low, high = need["wander"]["data"]
    report(f"model, wander of the data pair {low * 1e3:+.2f} to {high * 1e3:+.2f} mV, and up to "
           f"{need['reach'] * 1e3:.2f} mV from each aggressor")
    for kind in detector.KINDS:
        found = need["detectors"][kind]
        report(f"model, {kind} detector: data pair unwanted {found['unwanted'] * 1e3:.1f} mV, weakest wanted "
               f"{found['wanted'] * 1e3:.1f} mV, with the wander")
    return need["unwanted"] * 1e3, need["wanted"] * 1e3


def chosen_seeds(text, seeds):
    """The seeds of a comma-separated list, in the order of seeds; every seed when the list is empty."""
    if not text.strip():
        return list(seeds)
    try:
        chosen = {int(word) for word in text.split(",")}
    except ValueError:
        raise ValueError(f"seed list {text!r} is not whole numbers separated by commas") from None
    unknown = sorted(chosen - set(seeds))
    if unknown:
        raise ValueError(f"seeds {unknown} are not among the bench's seeds")
    return [seed for seed in seeds if seed in chosen]


def mean_less_sigmas(values, count=4):
    """Mean less count sample sigmas of finite values."""
    values = [float(value) for value in values]
    if not all(math.isfinite(value) for value in values):
        raise ValueError("a value is infinite or NaN, so the values have no spread")
    spread = sigma(values)
    return sum(values) / len(values) - count * spread


def seed_worst(values):
    """The least value of each seed over its detectors, in seed order, from values keyed by (seed, kind)."""
    if not values:
        raise ValueError("no values")
    seeds = sorted({seed for seed, _ in values})
    return [worst([value for (owner, _), value in values.items() if owner == seed], "min") for seed in seeds]


def sigma(values):
    """Sample standard deviation."""
    values = [float(value) for value in values]
    if len(values) < 2:
        raise ValueError("a sigma needs at least two values")
    if any(math.isnan(value) for value in values):
        raise ValueError("a value is NaN")
    mean = sum(values) / len(values)
    return math.sqrt(sum((value - mean) ** 2 for value in values) / (len(values) - 1))


def worst(values, sense):
    """The largest (sense 'max') or least ('min') value."""
    values = list(values)
    if not values:
        raise ValueError("no values")
    if any(value is None or math.isnan(value) for value in values):
        raise ValueError("a value is missing or NaN")
    if sense not in ("min", "max"):
        raise ValueError(f"sense must be 'min' or 'max', not {sense!r}")
    return max(values) if sense == "max" else min(values)


def cell_lines(netlist_text, cells):
    """(cell, words) of every MOS device line with a mismatch draw inside the given cells."""
    current = None
    for line in netlist_text.splitlines():
        words = line.split()
        if not words:
            continue
        head = words[0].lower()
        if head == ".subckt" and len(words) > 1:
            current = words[1] if words[1] in cells else None
        elif head == ".ends":
            current = None
        elif current and head[0] in "nm" and "delvtrand" in line.lower():
            yield current, words


def cell_devices(netlist_text, cells):
    """Names of the MOS devices of each cell, as signoff writes them (N first)."""
    devices = {cell: [] for cell in cells}
    for cell, words in cell_lines(netlist_text, cells):
        devices[cell].append(words[0].lower())
    missing = [cell for cell in cells if not devices.get(cell)]
    if missing:
        raise ValueError(f"no MOS devices found for {', '.join(missing)}")
    return devices


def parse_draws(log):
    """delvtrand in V of every device printed in a log, by its full name."""
    draws = {f"{match.group(1).lower()}.{match.group(2).lower()}": float(match.group(3))
             for match in DRAW.finditer(log)}
    if not draws:
        raise ValueError("no delvtrand values in the log")
    return draws


def feed_devices(netlist_text):
    """Names of the MOS devices from a rail into the trim string's far end, by detector cell.

    Pass devices of a tap tree can have their drain there too, but never their source on a rail.
    """
    devices = {cell: [] for cell in FEED_CELLS}
    for cell, words in cell_lines(netlist_text, FEED_CELLS):
        if len(words) > 5 and words[1] == FEED_NET and words[3] in RAILS:
            devices[cell].append(words[0])
    missing = [cell for cell in FEED_CELLS if not devices.get(cell)]
    if missing:
        raise ValueError(f"no device drives {FEED_NET} in {', '.join(missing)}")
    return devices


def chain_groups(netlist_text):
    """Device groups that set each detector's string current, as (cell, names, direction).

    The walk starts at the feed and goes back through each copy's gate net: a diode on that net
    (drain and gate on it, source on a rail) and the copy into it (drain on it, source on a rail)
    form the next groups, and the walk ends at the bias cell's diode on its bias port. direction is
    +1 for a copy or feed, which weakens the string when its delvtrand falls, and -1 for a diode,
    which weakens it when its delvtrand rises.
    """
    lines = list(cell_lines(netlist_text, (BIAS_CELL,) + FEED_CELLS))
    groups = []
    for cell, feeds in feed_devices(netlist_text).items():
        words = {line[0]: line for owner, line in lines if owner == cell}
        group, net = feeds, None
        for _ in range(CHAIN_LEVELS):
            gates = {words[name][2] for name in group}
            if len(gates) != 1:
                raise ValueError(f"{cell}: the devices of {', '.join(group)} have gates on {sorted(gates)}")
            groups.append((cell, group, 1))
            net = gates.pop()
            diodes = [name for name, line in words.items()
                      if line[1] == net and line[2] == net and line[3] in RAILS]
            if diodes:
                groups.append((cell, diodes, -1))
            group = [name for name, line in words.items()
                     if line[1] == net and line[2] != net and line[3] in RAILS]
            if not group:
                break
        else:
            raise ValueError(f"{cell}: the chain from the feed is longer than {CHAIN_LEVELS} groups")
        if net != BIAS_NET:
            raise ValueError(f"{cell}: the chain ends on {net}, not on the bias port {BIAS_NET}")

    # the bias diode, shared by both detectors
    diodes = [line[0] for owner, line in lines
              if owner == BIAS_CELL and line[1] == BIAS_NET and line[2] == BIAS_NET and line[3] in RAILS]
    if not diodes:
        raise ValueError(f"no diode on {BIAS_NET} in {BIAS_CELL}")
    return [(BIAS_CELL, diodes, -1)] + groups


def kind_groups(groups, kind):
    """The groups of chain_groups that set one detector kind's string current: the bias diode and its own."""
    own = [group for group in groups if group[0] in (BIAS_CELL, f"det_{kind}")]
    if not any(group[0] == f"det_{kind}" for group in own):
        raise ValueError(f"no chain group in det_{kind}")
    return own


def group_name(group):
    """Short name of a chain group: its cell and first device."""
    cell, names, _ = group[:3]
    return f"{cell}_{names[0].lower()}"


def sensitivities(base, moved, sign):
    """Change of a threshold against its need for each group moved, sign -1 where a fall hurts; None if a reading lies beyond the pulses."""
    if sign not in (-1, 1):
        raise ValueError(f"sign must be -1 or 1, not {sign}")
    values = [float(base)] + [float(level) for level in moved]
    if any(math.isnan(value) for value in values):
        raise ValueError("a threshold is NaN")
    if not moved:
        raise ValueError("no group moved")
    if not all(math.isfinite(value) for value in values):
        return None
    return [sign * (level - values[0]) for level in values[1:]]


def chain_point(sensitivities, sigmas):
    """Shift of each group, in sigmas of its own mean, at the chain's point sigmas away, linearised.

    sensitivities holds each group's change of a threshold against its need for one sigma of the
    group's mean. The groups draw independently, so the point on the chain's sigmas sphere that moves
    the threshold most shifts group i by sigmas s_i / sqrt(sum of s_j^2). A group whose shift helps
    the threshold goes the other way.
    """
    values = [float(value) for value in sensitivities]
    if not values:
        raise ValueError("no sensitivities")
    if not all(math.isfinite(value) for value in values):
        raise ValueError("a sensitivity is infinite or NaN")
    norm = math.sqrt(sum(value ** 2 for value in values))
    if norm == 0:
        raise ValueError("no group moves the threshold")
    return [sigmas * value / norm for value in values]


def shift_groups(netlist_text, shifts, sigma_mv):
    """The netlist with each group of shifts, (cell, names, direction, sigmas), shifted by sigmas times the sigma of its mean.

    A negative shift weakens the string current: copies and feeds weak, diodes strong. Every other
    line is returned unchanged.
    """
    wanted = {}
    for cell, names, direction, sigmas in shifts:
        for name in names:
            wanted[cell, name] = direction * sigmas * sigma_mv * 1e-3 / math.sqrt(len(names))
    lines, current, done = [], None, set()
    for line in netlist_text.splitlines():
        words = line.split()
        head = words[0].lower() if words else ""
        if head == ".subckt" and len(words) > 1:
            current = words[1]
        elif head == ".ends":
            current = None
        elif (current, words[0] if words else "") in wanted:
            line, count = DELVTRAND.subn(f"delvtrand={wanted[current, words[0]]:.6g}", line)
            if count != 1:
                raise ValueError(f"no single delvtrand on {words[0]}")
            done.add((current, words[0]))
        lines.append(line)
    missing = sorted(set(wanted) - done)
    if missing:
        raise ValueError(f"devices to shift not found: {missing}")
    return "\n".join(lines) + "\n"


def shift_chain(netlist_text, sigmas, sigma_mv):
    """The netlist with every group of the string-current chain shifted by sigmas times the sigma of its mean."""
    groups = chain_groups(netlist_text)
    return shift_groups(netlist_text, [(*group, sigmas) for group in groups], sigma_mv)
