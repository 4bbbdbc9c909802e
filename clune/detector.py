"""Edge-detector pair measurements."""

import re

from clune import spice

KINDS = ("rise", "fall")
CODES = range(64)

# bench edge and windows
EDGE_AT = 10e-12
EDGE = 12e-12
STOP = 100e-12
REST_AT = 9e-12

# amplitude search in units of the coupling scale k
K_MAX = 2.0
WIDE_STEPS = 10
NARROW_STEPS = 5
NARROW_HALF_WIDTH = 0.025

# a code that never fires at rest, for the settling run and the idle detector
QUIET_CODE = 32

CHANNEL_CC = 21e-15
CHANNEL_CR = 56e-15

# sampler input and wire beside each latch output
LATCH_LOAD = "0.5f"

# threshold window of the step row
WINDOW_MV = (30.0, 90.0)


def code_bits(code):
    if not 0 <= code < 64:
        raise ValueError(f"code {code} is outside 0 to 63")
    return [(code >> bit) & 1 for bit in range(6)]


def fixture(name, rising, rise_code, fall_code, supply="vdd"):
    """One plate driver, the data path of the channel, bias, detector pair and NRZ latch."""
    start, end = EDGE_AT * 1e12, (EDGE_AT + EDGE) * 1e12
    low, high = ("0", "{vdd}") if rising else ("{vdd}", "0")
    rise_bits = " ".join(f"tr{bit}_{name}" for bit in range(6))
    fall_bits = " ".join(f"tf{bit}_{name}" for bit in range(6))
    vdd = spice.corner_params()["vdd"]
    q_start, qb_start = (0, vdd) if rising else (vdd, 0)
    lines = [f"* fixture {name}"]

    # code bits
    for bit, level in enumerate(code_bits(rise_code)):
        lines.append(f"vtr{bit}_{name} tr{bit}_{name} 0 {{{level}*vdd}}")
    for bit, level in enumerate(code_bits(fall_code)):
        lines.append(f"vtf{bit}_{name} tf{bit}_{name} 0 {{{level}*vdd}}")

    # plate drive and channel, neighbours quiet
    lines += [
        f"vsrc_{name} src_{name} 0 pwl(0 {low} {start:g}p {low} {end:g}p {high})",
        f"rsrc_{name} src_{name} in_{name} {{100*r_scale}}",
        f"xdrv_{name} in_{name} pad_{name} vdd 0 plate_driver",
        f"xch_{name} pad_{name} 0 0 0 0 rx_{name} rxclk_{name} rxa_{name} rxb_{name} rxc_{name} channel",
        f"rclk_{name} rxclk_{name} 0 1meg",
        f"cg_{name} rx_{name} 0 1e-18",
    ]

    # receiver, with clr held high so the overlap flag has no metastable DC solution
    lines += [
        f"xbias_{name} rx_{name} ibias_{name} {supply} 0 rx_bias",
        f"xrise_{name} rx_{name} {rise_bits} ibias_{name} set_{name} {supply} 0 det_rise",
        f"xfall_{name} rx_{name} {fall_bits} ibias_{name} reset_{name} {supply} 0 det_fall",
        f"xnrz_{name} set_{name} reset_{name} vdd q_{name} qb_{name} ov_{name} vdd 0 nrz_latch",
        f"cq_{name} q_{name} 0 {LATCH_LOAD}",
        f"cqb_{name} qb_{name} 0 {LATCH_LOAD}",
        f".nodeset v(q_{name})={q_start} v(qb_{name})={qb_start}",
    ]
    return "\n".join(lines) + "\n"


def scale_lines(name, k):
    """Control lines that set the coupling to k x 21 fF and keep the node's total capacitance."""
    corner = spice.corner_params()
    cc, cs = corner["cc_scale"], corner["c_scale"]
    return [
        f"let cc_{name} = {k}*{CHANNEL_CC}*{cc}",
        f"let cg_{name} = 1e-18 + (1-{k})*{CHANNEL_CC}*{cc}*({k} lt 1)",
        f"let cr_{name} = {CHANNEL_CR}*{cs} - ({k}-1)*{CHANNEL_CC}*{cc}*({k} gt 1)",
        f"alter c.xch_{name}.cc_data = $&cc_{name}",
        f"alter cg_{name} = $&cg_{name}",
        f"alter c.xch_{name}.cr_data = $&cr_{name}",
    ]


def operating_point(circuit, name, folder):
    """Node voltages of the circuit at rest, as .nodeset lines for the decks that follow."""
    deck = f"* {name} operating point\n{circuit}.control\nop\nprint all\n.endc\n.end\n"
    log = spice.run(deck, name, folder)
    lines = []
    for match in re.finditer(r"^\s*([A-Za-z_][\w.]*)\s*=\s*([-+0-9.eE]+)\s*$", log, re.M):
        node = match.group(1)
        if "#" in node or node.startswith(("q_", "qb_")) or re.search(r"\.(t\d|pg|ng)$", node):
            continue
        lines.append(f".nodeset v({node})={float(match.group(2)):.6g}")
    if not lines:
        raise spice.SimulationError(f"{name}: no node voltages in the operating point")
    return "\n".join(lines) + "\n"


def bisect_lines(name, rising, steps):
    """Control lines of one bisection on k between lo and hi."""
    vdd = spice.corner_params()["vdd"]
    fired = f"m_q gt {vdd / 2}" if rising else f"m_q lt {vdd / 2}"
    peak = "m_top - m_base" if rising else "m_base - m_bottom"
    lines = ["let n = 0", f"while n lt {steps}", "let k = (lo+hi)/2"]
    lines += scale_lines(name, "k")
    lines += [
        f"tran 1p {STOP * 1e12:g}p",
        f"meas tran m_base find v(rx_{name}) at={REST_AT * 1e12:g}p",
        f"meas tran m_top max v(rx_{name})",
        f"meas tran m_bottom min v(rx_{name})",
        f"meas tran m_q find v(q_{name}) at={REST_AT * 1e12:g}p",
        f"if {fired}",
        "let rest = 1",
        "let lo = 0",
        "let hi = k",
        f"let n = {steps}",
        "end",
        f"meas tran m_q find v(q_{name}) at={(STOP - 1e-12) * 1e12:g}p",
        f"if {fired}",
        "let hi = k",
        f"let peak_hi = {peak}",
        "else",
        "let lo = k",
        f"let peak_lo = {peak}",
        "end",
        "let n = n + 1",
        "end",
    ]
    return lines


def search_deck(kind, codes, nodesets):
    """One ngspice run that finds the threshold of every code, each from a bracket predicted by the two before."""
    rising = kind == "rise"
    vdd = spice.corner_params()["vdd"]
    name = "s"
    circuit = spice.preamble() + f".include {spice.ROOT}/benches/channel.spice\nvdd vdd 0 {{vdd}}\n"
    circuit += fixture(name, rising, QUIET_CODE, QUIET_CODE) + nodesets
    control = [".control"]

    # vectors made before the first analysis outlive every plot
    for vector in ("rest", "lo", "hi", "lo0", "hi0", "k", "n", "peak_lo", "peak_hi", "k_last", "k_prior", "c_last", "c_prior"):
        control.append(f"let {vector} = 0")

    for index, code in enumerate(codes):
        bits = code_bits(code)
        own = "tr" if rising else "tf"
        control += [f"alter v{own}{bit}_{name} = {level * vdd}" for bit, level in enumerate(bits)]
        control += ["let peak_lo = 0", "let peak_hi = 0", "let rest = 0"]
        if index < 2:
            control += ["let lo = 0", f"let hi = {K_MAX}"]
            control += bisect_lines(name, rising, WIDE_STEPS)
        else:
            control += [
                f"let k_guess = k_last + (k_last-k_prior)*({code}-c_last)/(c_last-c_prior)",
                f"let lo = k_guess - {NARROW_HALF_WIDTH}",
                "let lo = lo*(lo gt 0)",
                f"let hi = k_guess + {NARROW_HALF_WIDTH}",
                f"let hi = hi*(hi gt lo + {NARROW_HALF_WIDTH}) + (lo + {2 * NARROW_HALF_WIDTH})*(hi le lo + {NARROW_HALF_WIDTH})",
                f"let hi = hi*(hi lt {K_MAX}) + {K_MAX}*(hi ge {K_MAX})",
                "let lo0 = lo",
                "let hi0 = hi",
            ]
            control += bisect_lines(name, rising, NARROW_STEPS)

            # reopen the whole range when the bracket missed
            control += ["if ((lo eq lo0) or (hi eq hi0)) and (rest eq 0)", "let peak_lo = 0", "let peak_hi = 0", "let lo = 0", f"let hi = {K_MAX}"]
            control += bisect_lines(name, rising, WIDE_STEPS)
            control.append("end")
        control += [
            f"echo SEARCH {code} $&rest $&lo $&hi $&peak_lo $&peak_hi",
            "let k_prior = k_last",
            "let c_prior = c_last",
            "let k_last = (lo+hi)/2",
            f"let c_last = {code}",
        ]
    control += [".endc", ".end"]
    return f"* {kind} detector threshold search\n" + circuit + "\n".join(control) + "\n"


def parse_search(log, codes):
    """Thresholds in mV from the SEARCH lines of a log, one for every code asked for."""
    found = {}
    for line in log.splitlines():
        words = line.split()
        if not words or words[0] != "SEARCH":
            continue
        if len(words) != 7:
            raise spice.SimulationError(f"garbled search line: {line!r}")
        try:
            code, rest = int(words[1]), float(words[2])
            lo, hi, peak_lo, peak_hi = (float(word) for word in words[3:])
        except ValueError:
            raise spice.SimulationError(f"garbled search line: {line!r}") from None
        found[code] = threshold_from_bracket(lo, hi, peak_lo, peak_hi, rest > 0)
    missing = [code for code in codes if code not in found]
    if missing:
        raise spice.SimulationError(f"no threshold for codes {missing}")
    return [found[code] for code in codes]


def threshold_from_bracket(lo, hi, peak_lo, peak_hi, fired_at_rest=False):
    """Received peak in mV halfway between the last pulse that missed and the first that set the latch.

    A code that sets the latch with no pulse at all has its threshold at or below zero, and 0 is returned.
    """
    if fired_at_rest:
        if lo > 0:
            raise spice.SimulationError(f"the latch toggled at rest, yet k = {lo} did not set it")
        return 0.0
    if not 0 <= lo < hi:
        raise spice.SimulationError(f"bracket {lo} to {hi} is not a search result")
    if hi >= K_MAX:
        raise spice.SimulationError(f"no pulse up to k = {K_MAX} set the latch")
    if peak_hi <= 0 or peak_lo < 0 or (lo > 0 and peak_lo == 0):
        raise spice.SimulationError(f"bracket peaks {peak_lo} and {peak_hi} are not pulse peaks")
    return 0.5 * (peak_lo + peak_hi) * 1e3


def thresholds(kind, codes, folder=None):
    """Threshold in mV of each code at the signoff corner, found with the channel's own pulse."""
    if kind not in KINDS:
        raise ValueError(f"kind must be one of {KINDS}, not {kind!r}")
    codes = list(codes)
    folder = folder or spice.run_dir()
    rising = kind == "rise"
    name = f"thr_{kind}"

    # settle every node once at a quiet code so each search step starts from a close guess
    circuit = spice.preamble() + f".include {spice.ROOT}/benches/channel.spice\nvdd vdd 0 {{vdd}}\n"
    circuit += fixture("s", rising, QUIET_CODE, QUIET_CODE)
    nodesets = operating_point(circuit, f"{name}_op", folder)

    log = spice.run(search_deck(kind, codes, nodesets), name, folder)
    return parse_search(log, codes)


def code_for(kind, target_mv, folder=None):
    """The code whose threshold lies nearest the target."""
    coarse = [0, 16, 32, 48, 63]
    levels = thresholds(kind, coarse, folder)
    guess = coarse[-1]
    for (code_a, level_a), (code_b, level_b) in zip(zip(coarse, levels), zip(coarse[1:], levels[1:])):
        if level_a <= target_mv <= level_b and level_b > level_a:
            guess = round(code_a + (target_mv - level_a) * (code_b - code_a) / (level_b - level_a))
            break
    else:
        if target_mv < levels[0]:
            guess = 0
    near = [code for code in (guess - 1, guess, guess + 1) if 0 <= code < 64]
    levels = thresholds(kind, near, folder)
    return min(zip(near, levels), key=lambda pair: abs(pair[1] - target_mv))[0]


def delays(peak_mv, rise_code, fall_code, folder=None):
    """Delays, node time constant, latch delays and pair current at a received peak of peak_mv."""
    folder = folder or spice.run_dir()
    vdd = spice.corner_params()["vdd"]
    half = vdd / 2
    circuit = spice.preamble() + f".include {spice.ROOT}/benches/channel.spice\n"
    circuit += "vdd vdd 0 {vdd}\nvdet vdet 0 {vdd}\n"
    circuit += fixture("r", True, rise_code, fall_code, supply="vdet") + fixture("f", False, rise_code, fall_code)
    nodesets = operating_point(circuit, "delay_op", folder)

    control = [".control"]
    for vector in ("k_r", "k_f", "base_r", "base_f"):
        control.append(f"let {vector} = 1")
    control += scale_lines("r", "k_r") + scale_lines("f", "k_f")

    # scale each edge to the asked peak from a full-swing run
    control += [
        f"tran 1p {STOP * 1e12:g}p",
        f"meas tran m_base_r find v(rx_r) at={REST_AT * 1e12:g}p",
        f"meas tran m_base_f find v(rx_f) at={REST_AT * 1e12:g}p",
        "meas tran m_top max v(rx_r)",
        "meas tran m_bottom min v(rx_f)",
        f"let k_r = {peak_mv * 1e-3}/(m_top-m_base_r)",
        f"let k_f = {peak_mv * 1e-3}/(m_base_f-m_bottom)",
    ]
    control += scale_lines("r", "k_r") + scale_lines("f", "k_f")
    control += [
        f"tran 0.5p {2 * STOP * 1e12:g}p",
        f"meas tran base_r find v(rx_r) at={REST_AT * 1e12:g}p",
        f"meas tran base_f find v(rx_f) at={REST_AT * 1e12:g}p",
        "meas tran peak_r max v(rx_r)",
        "meas tran peak_f min v(rx_f)",
        f"meas tran pad_r when v(pad_r)={half} rise=1",
        f"meas tran pad_f when v(pad_f)={half} fall=1",
        f"meas tran out_r when v(set_r)={half} rise=1",
        f"meas tran out_f when v(reset_f)={half} rise=1",
        f"meas tran q_set when v(q_r)={half} rise=1",
        f"meas tran q_reset when v(q_f)={half} fall=1",
        "let level_half = base_r + 0.5*(peak_r-base_r)",
        "let level_quarter = base_r + 0.25*(peak_r-base_r)",
        "meas tran t_half when v(rx_r)=level_half fall=1",
        "meas tran t_quarter when v(rx_r)=level_quarter fall=1",
        f"meas tran i_pair find i(vdet) at={REST_AT * 1e12:g}p",
        "let delay_rise_ps = (out_r-pad_r)*1e12",
        "let delay_fall_ps = (out_f-pad_f)*1e12",
        "let latch_set_ps = (q_set-out_r)*1e12",
        "let latch_reset_ps = (q_reset-out_f)*1e12",
        "let tau_ps = (t_quarter-t_half)*1e12/ln(2)",
        "let peak_rise_mv = (peak_r-base_r)*1e3",
        "let peak_fall_mv = (base_f-peak_f)*1e3",
        "let pair_ua = -i_pair*1e6",
    ]
    names = ["delay_rise_ps", "delay_fall_ps", "latch_set_ps", "latch_reset_ps", "tau_ps", "peak_rise_mv", "peak_fall_mv", "pair_ua"]
    control += [f"echo {vector} = $&{vector}" for vector in names]
    control += [".endc", ".end"]
    deck = "* detector delays at one pulse\n" + circuit + nodesets + "\n".join(control) + "\n"
    log = spice.run(deck, "delay", folder)
    return spice.measures(log, names)


def window_rows(codes, rise, fall):
    """thr_low, thr_high, thr_step and thr_monotonic over both detectors."""
    codes = list(codes)
    if len(codes) < 2 or sorted(set(codes)) != codes:
        raise ValueError("codes must rise and hold at least two entries")
    if len(rise) != len(codes) or len(fall) != len(codes):
        raise ValueError("one threshold per code is needed for each detector")
    if codes[0] != 0 or codes[-1] != 63:
        raise ValueError("the lowest and highest codes must be measured")
    low = max(rise[0], fall[0])
    high = min(rise[-1], fall[-1])
    monotonic = all(b > a for levels in (rise, fall) for a, b in zip(levels, levels[1:]))
    steps = []
    for levels in (rise, fall):
        for (code_a, a), (code_b, b) in zip(zip(codes, levels), zip(codes[1:], levels[1:])):
            if code_b == code_a + 1 and max(a, b) >= WINDOW_MV[0] and min(a, b) <= WINDOW_MV[1]:
                steps.append(abs(b - a))
    if not steps:
        raise ValueError(f"no adjacent codes measured across {WINDOW_MV[0]:g} to {WINDOW_MV[1]:g} mV")
    return {"thr_low_mv": low, "thr_high_mv": high, "thr_step_mv": max(steps), "thr_monotonic": int(monotonic)}


def nearest_code(codes, levels, target_mv):
    """Code nearest the target by linear interpolation between measured codes."""
    pairs = list(zip(codes, levels))
    for (code_a, a), (code_b, b) in zip(pairs, pairs[1:]):
        if a <= target_mv <= b and b > a:
            return round(code_a + (target_mv - a) * (code_b - code_a) / (b - a))
    return min(pairs, key=lambda pair: abs(pair[1] - target_mv))[0]
