"""Edge-detector pair measurements."""

import math
import re

from clune import spice

KINDS = ("rise", "fall")
CODES = range(64)

# bench edge and windows
EDGE_AT = 10e-12
EDGE = 12e-12
STOP = 100e-12
REST_AT = 9e-12

# An eighth of the plate edge as the largest step of a search pulse. Against 1 ps it moved 31 searches at
# ss by 0.06 mV typically and 0.4 mV at most (three of them by one bisection step), and saves 40 % of the
# trim and threshold benches.
SEARCH_MAX_STEP = 1.5e-12

# signed amplitude search in units of the coupling scale k, where a negative k is the opposite plate edge
# Keep k at most 3 because the RX electrode's own capacitance, lowered as k rises, reaches zero at k = 3.18 at ff.
K_MAX = 3.0
RESOLUTION = 0.0031
BISECT_STEPS = 14
WIDEN_STEPS = 8
HALF_WIDTH = 0.010
HALF_WIDTH_PER_CODE = 0.002
FIRST_GUESS = 0.3
FIRST_HALF_WIDTH = 0.15
SLOPE_GUESS = 0.015

# Mismatch runs park the idle detector at its top code, the least likely to fire at rest, because an idle
# detector that fires at rest holds the latch and hides the other detector's threshold.
MISMATCH_SIGMA_MV = 15
MISMATCH_SIGMA = f"{MISMATCH_SIGMA_MV}m"
IDLE_CODE_MISMATCH = 63

# a code that never fires at rest, for the settling run and the idle detector
QUIET_CODE = 32

CHANNEL_CC = 21e-15
CHANNEL_CR = 59e-15

# sampler input and wire beside each latch output
LATCH_LOAD = "0.5f"

# the NRZ latch's set or reset input, for fixtures whose detector fires at rest
LATCH_INPUT = "0.8f"

# clock pin of the flop that reads a toggle stage
FLOP_CLOCK_PIN = "0.5f"

# every code moves the code lines, so search nodesets leave them free
SEARCH_FREE = ("tr", "tf")

# Even from node sets of its own code, a search trial's operating point went through gmin stepping
# without a shunt on every node. With 1 Tohm it converges directly, and the operating point and a pulse
# read the same to seven digits at tt. The model's fixtures go without it, because there it made a cold
# operating point at ss fail by every method.
SHUNT = ".option rshunt=1e12\n"

# threshold window of the step row
WINDOW_MV = (30.0, 90.0)


def code_bits(code):
    if not 0 <= code < 64:
        raise ValueError(f"code {code} is outside 0 to 63")
    return [(code >> bit) & 1 for bit in range(6)]


def fixture(name, rising, rise_code, fall_code, supply="vdd", latch=True, opposite=False, toggle=None):
    """One plate driver, the data path of the channel, bias, detector pair and NRZ latch.

    Without the latch, each detector output carries the latch's input capacitance instead. An opposite
    fixture drives the other plate edge. toggle names the supply of a toggle stage on each detector
    output, reset by rst_NAME, as the lane has them.
    """
    start, end = EDGE_AT * 1e12, (EDGE_AT + EDGE) * 1e12
    low, high = ("0", "{vdd}") if rising != opposite else ("{vdd}", "0")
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
    ]
    if latch:
        lines += [
            f"xnrz_{name} set_{name} reset_{name} vdd q_{name} qb_{name} ov_{name} vdd 0 nrz_latch",
            f"cq_{name} q_{name} 0 {LATCH_LOAD}",
            f"cqb_{name} qb_{name} 0 {LATCH_LOAD}",
            f".ic v(q_{name})={q_start} v(qb_{name})={qb_start}",
        ]
    else:
        lines += [f"cset_{name} set_{name} 0 {LATCH_INPUT}", f"creset_{name} reset_{name} 0 {LATCH_INPUT}"]
    if toggle:
        lines += toggle_lines(name, toggle)
    return "\n".join(lines) + "\n"


def toggle_lines(name, supply):
    """Stretcher, buffer and divider on each detector output, as in the lane, each fed through a 0 V source.

    The sources vin_set_NAME and vin_reset_NAME read the charge the stage draws from its detector.
    """
    lines = []
    for output in ("set", "reset"):
        node = f"{output}_{name}"
        lines += [
            f"vin_{node} {node} tin_{node} 0",
            f"xtstr_{node} tin_{node} tstr_{node} {supply} 0 pulse_stretch",
            f"xtbuf_{node} tstr_{node} tclk_{node} tclkb_{node} {supply} 0 clk_buffer",
            f"xtdiv_{node} tclk_{node} tclkb_{node} rst_{name} tog_{node} togb_{node} {supply} 0 div2",
            f"ctog_{node} tog_{node} 0 {{{FLOP_CLOCK_PIN}*c_scale}}",
        ]
    return lines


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


NODE_VALUE = re.compile(r"^\s*([A-Za-z_][\w.#]*)\s*=\s*([-+0-9.eE]+)\s*$")


def point_values(circuit, name, folder):
    """Every node voltage of the circuit's operating point, by node name."""
    deck = f"* {name} operating point\n{circuit}.control\nop\nprint all\n.endc\n.end\n"
    log = spice.run(deck, name, folder)
    values = {}
    for line in log.splitlines():
        match = NODE_VALUE.match(line)
        if match and "#" not in match.group(1):
            values[match.group(1)] = float(match.group(2))
    if not values:
        raise spice.SimulationError(f"{name}: no node voltages in the operating point")
    return values


def rest_nodesets(values, free=()):
    """.nodeset lines of the node voltages, leaving out the free prefixes and the latch's state."""
    kept = {node: value for node, value in values.items()
            if not node.startswith(("q_", "qb_")) and not node.startswith(tuple(free))}
    if not kept:
        raise spice.SimulationError("no node voltages left for the nodesets")
    return nodeset_lines(kept)


def operating_point(circuit, name, folder, free=()):
    """Node voltages of the circuit at rest, as .nodeset lines for the decks that follow.

    Nodes whose names start with one of the free prefixes are left out, and so is the latch's state,
    which a fixture holds as an initial condition.
    """
    return rest_nodesets(point_values(circuit, name, folder), free)


INITIAL = re.compile(r"v\(([\w.]+)\)=(\S+)")


def held_states(circuit):
    """Node voltages that the circuit's .ic lines hold, by node name."""
    held = {}
    for line in circuit.splitlines():
        if line.startswith(".ic "):
            found = INITIAL.findall(line)
            if not found:
                raise spice.SimulationError(f"garbled initial condition: {line!r}")
            for node, value in found:
                held[node] = float(value)
    return held


def pinned_point(circuit, name, folder, free=()):
    """operating_point with the latch's initial conditions replaced by 1 kohm pins to the same voltages.

    A fixture whose latch is held by .ic can have no operating point that ngspice finds, and left free
    its latch can settle in the other state. Pinned, the latch takes the held state with every inner
    node consistent, and the nodesets serve the held decks that follow. A held node more than a quarter
    of the supply from its value fails.
    """
    held = held_states(circuit)
    if not held:
        raise spice.SimulationError(f"{name}: no initial condition to pin")
    pinned = "".join(line + "\n" for line in circuit.splitlines() if not line.startswith(".ic "))
    for index, (node, value) in enumerate(held.items()):
        pinned += f"rpin{index} {node} pin{index} 1k\nvpin{index} pin{index} 0 {value}\n"
    values = point_values(pinned, name, folder)
    vdd = spice.corner_params()["vdd"]
    for node, value in held.items():
        if node not in values:
            raise spice.SimulationError(f"{name}: no voltage for the held node {node}")
        if abs(values[node] - value) > vdd / 4:
            raise spice.SimulationError(f"{name}: {node} settled at {values[node]:.3f} V against the "
                                        f"{value:.3f} V it is held at")
    return rest_nodesets({node: value for node, value in values.items() if not node.startswith("pin")}, free)


def settled_point(circuit, name, folder, free=()):
    """operating_point of one fixture, retried with the 1 Tohm shunt added or taken out, and then with the
    latch pinned to its held state, when it finds none.

    Neither shunt setting converges everywhere. At ss a rising fixture at code 16 found its point only with
    the shunt, and at ss and -20 C a rising fixture at code 32 found its point only without it. With the
    graded tap trees, delay fixtures at ff found none either way while the latch was held, and left free
    the latch could settle in the other state; pinned to the held state they converge, and the held decks
    that follow converge from those nodesets.
    """
    try:
        return operating_point(circuit, name, folder, free)
    except spice.SimulationError as error:
        other, label, suffix = toggled_shunt(circuit)
        print(f"  {name}: {str(error).splitlines()[0]}; retrying {label}", flush=True)
    try:
        return operating_point(other, f"{name}_{suffix}", folder, free)
    except spice.SimulationError as error:
        print(f"  {name}_{suffix}: {str(error).splitlines()[0]}; retrying with the latch pinned", flush=True)
    return pinned_point(circuit, f"{name}_pinned", folder, free)


def toggled_shunt(circuit):
    """The circuit with the 1 Tohm shunt taken out if it has one, else added, with a label and a run suffix."""
    if SHUNT in circuit:
        return circuit.replace(SHUNT, ""), "without the shunt", "plain"
    return circuit + SHUNT, "with the shunt", "shunt"


def nodeset_lines(values):
    return "".join(f".nodeset v({node})={value:.6g}\n" for node, value in values.items())


def parse_nodesets(text):
    """Node voltages from .nodeset lines."""
    values = {}
    for line in text.splitlines():
        match = re.fullmatch(r"\.nodeset v\(([\w.]+)\)=([-+0-9.eE]+)", line.strip())
        if not match:
            raise spice.SimulationError(f"garbled nodeset line: {line!r}")
        values[match.group(1)] = float(match.group(2))
    return values


# signed coupling each search deck may try: every pulse, wanted pulses only, opposite pulses only
BOUNDS = {"both": (-K_MAX, K_MAX), "quiet": (0.0, K_MAX), "fired": (-K_MAX, 0.0)}


def clip_lines(vector, mode="both"):
    low, high = BOUNDS[mode]
    return [f"let {vector} = {vector}*({vector} gt {low})*({vector} lt {high}) "
            f"+ {high}*({vector} ge {high}) + {low}*({vector} le {low})"]


def trial_lines(name, rising, latch=True, mode="both"):
    """Control lines of one pulse at the signed coupling k; they set hit and the signed peak.

    Without the latch, a detector that fires at rest hits when its output stays high through an
    opposite pulse.
    """
    vdd = spice.corner_params()["vdd"]
    start, end = EDGE_AT * 1e12, (EDGE_AT + EDGE) * 1e12
    low, high = (0, vdd) if rising else (vdd, 0)
    wanted = f"alter @vsrc_{name}[pwl] = [ 0 {low} {start:g}p {low} {end:g}p {high} ]"
    opposite = f"alter @vsrc_{name}[pwl] = [ 0 {high} {start:g}p {high} {end:g}p {low} ]"
    output = f"set_{name}" if rising else f"reset_{name}"
    lines = ["let ka = abs(k)"] + scale_lines(name, "ka")
    lines += [opposite] if mode == "fired" else ["if k lt 0", opposite, "else", wanted, "end"]
    lines += [
        f"tran 1p {STOP * 1e12:g}p 0 {SEARCH_MAX_STEP * 1e12:g}p",
        f"meas tran m_base find v(rx_{name}) at={REST_AT * 1e12:g}p",
        f"meas tran m_top max v(rx_{name})",
        f"meas tran m_bottom min v(rx_{name})",
        f"meas tran m_out min v({output}) from={REST_AT * 1e12:g}p to={STOP * 1e12:g}p",
        "let trials = trials + 1",
    ]

    if not latch and mode == "fired":
        return lines + [f"let hit = m_out gt {vdd / 2}",
                        "let peak = m_bottom - m_base" if rising else "let peak = m_base - m_top"]
    if not latch:
        raise ValueError("only codes that fire at rest are searched without the latch")

    # an opposite edge must turn the detector's own output off, since the latch stays set
    lines += [f"meas tran m_q find v(q_{name}) at={(STOP - 1e-12) * 1e12:g}p"]
    lines += [
        "if k lt 0",
        f"let hit = m_out gt {vdd / 2}",
        "let peak = m_bottom - m_base" if rising else "let peak = m_base - m_top",
        "else",
        f"let hit = m_q gt {vdd / 2}" if rising else f"let hit = m_q lt {vdd / 2}",
        "let peak = m_top - m_base" if rising else "let peak = m_base - m_bottom",
        "end",
    ]
    return lines


def bisect_lines(name, rising, latch=True, mode="both"):
    """Halve the bracket lo to hi until it is narrower than the resolution."""
    lines = ["let n = 0", f"while ((hi-lo) gt {RESOLUTION}) and (n lt {BISECT_STEPS})", "let k = (lo+hi)/2"]
    lines += trial_lines(name, rising, latch, mode)
    lines += [
        "if hit",
        "let hi = k", "let peak_hi = peak", "let hi_tried = 1",
        "else",
        "let lo = k", "let peak_lo = peak", "let lo_tried = 1",
        "end",
        "let n = n + 1",
        "end",
    ]
    return lines


def widen_lines(name, rising, end, latch=True, mode="both"):
    """Try an end of the bracket never pulsed, and move it out while it is on the wrong side."""
    other = "hi" if end == "lo" else "lo"
    sign = "-" if end == "lo" else "+"
    wrong = "hit" if end == "lo" else "not hit"
    lines = ["let g = 0", "let span = 2*w", f"while ({end}_tried eq 0) and (g lt {WIDEN_STEPS})", f"let k = {end}"]
    lines += trial_lines(name, rising, latch, mode)
    lines += [
        f"if {wrong}",
        f"let {other} = {end}", f"let peak_{other} = peak", f"let {other}_tried = 1",
        f"let {end} = {end} {sign} span",
    ]
    lines += clip_lines(end, mode)
    lines += [
        "let span = 2*span",
        "else",
        f"let {end}_tried = 1", f"let peak_{end} = peak",
        "end",
        "let g = g + 1",
        "end",
    ]
    return lines


def twin_code(code, before):
    """The last code before this one whose step from the code under it flips the same bits, if measured.

    A step from c - 1 to c flips bits 0 to j, where j counts the trailing zeros of c, and the step from
    c - 2^(j+1) flips the same bits. A trim whose code bits add up repeats that step, so it predicts
    this one even at a carry. The twin needs the code under it measured, and this code's own
    neighbour must be the code measured last.
    """
    if code < 1 or not before or before[-1] != code - 1:
        return None
    trailing = (code & -code).bit_length() - 1
    twin = code - (2 << trailing)
    if twin >= 1 and twin in before and twin - 1 in before:
        return twin
    return None


def search_deck(kind, codes, circuit, first_guess=FIRST_GUESS, first_width=FIRST_HALF_WIDTH, latch=True, mode="both"):
    """One ngspice run that finds the signed threshold of every code, each from a bracket predicted by the codes before."""
    rising = kind == "rise"
    vdd = spice.corner_params()["vdd"]
    name = "s"
    control = [".control"]

    # vectors made before the first analysis outlive every plot
    for vector in ("lo", "hi", "k", "ka", "n", "g", "w", "span", "hit", "peak", "peak_lo", "peak_hi",
                   "lo_tried", "hi_tried", "trials", "kg", "k_last", "k_prior", "c_last", "c_prior"):
        control.append(f"let {vector} = 0")
    control += [f"let kc_{code} = 0" for code in codes]

    for index, code in enumerate(codes):
        own = "tr" if rising else "tf"
        control += [f"alter v{own}{bit}_{name} = {level * vdd}" for bit, level in enumerate(code_bits(code))]

        # predict the bracket from the codes before
        if index == 0:
            control += [f"let kg = {first_guess}", f"let w = {first_width}"]
        elif index == 1:
            control += [f"let kg = k_last + {SLOPE_GUESS}*({code}-c_last)",
                        f"let w = {HALF_WIDTH} + {HALF_WIDTH_PER_CODE}*abs({code}-c_last)"]
        elif twin_code(code, codes[:index]) is not None:
            twin = twin_code(code, codes[:index])
            control += [f"let kg = k_last + kc_{twin} - kc_{twin - 1}", f"let w = {HALF_WIDTH}"]
        else:
            control += [f"let kg = k_last + (k_last-k_prior)*({code}-c_last)/(c_last-c_prior)",
                        f"let w = {HALF_WIDTH} + {HALF_WIDTH_PER_CODE}*abs({code}-c_last)"]
        control += ["let lo = kg - w", "let hi = kg + w"] + clip_lines("lo", mode) + clip_lines("hi", mode)
        control += ["let lo_tried = 0", "let hi_tried = 0", "let peak_lo = 0", "let peak_hi = 0", "let trials = 0"]

        # bisect, move an end that was never pulsed, and bisect again if it moved
        control += bisect_lines(name, rising, latch, mode)
        control += widen_lines(name, rising, "lo", latch, mode) + widen_lines(name, rising, "hi", latch, mode)
        control += bisect_lines(name, rising, latch, mode)
        control += [
            f"echo SEARCH {code} $&lo $&hi $&peak_lo $&peak_hi $&lo_tried $&hi_tried $&trials",
            "let k_prior = k_last",
            "let c_prior = c_last",
            "let k_last = (lo+hi)/2",
            f"let c_last = {code}",
            f"let kc_{code} = k_last",
        ]
    idle = "reset" if rising else "set"
    control += [f"meas tran m_idle find v({idle}_{name}) at={REST_AT * 1e12:g}p", "echo IDLE $&m_idle"]
    control += [".endc", ".end"]
    return f"* {kind} detector threshold search\n" + circuit + "\n".join(control) + "\n"


def parse_search(log, codes, beyond=False):
    """(signed thresholds in mV, pulses, received mV per unit k) from the SEARCH lines of a log.

    There is one threshold for every code asked for. The scale is None when no bracket lay above k = 0.
    A code beyond the largest pulse of either polarity raises OutOfRange or, with beyond, reads as
    -inf or +inf.
    """
    found = {}
    trials = 0
    scales = []
    for line in log.splitlines():
        words = line.split()
        if not words or words[0] != "SEARCH":
            continue
        if len(words) != 9:
            raise spice.SimulationError(f"garbled search line: {line!r}")
        try:
            code = int(words[1])
            lo, hi, peak_lo, peak_hi, lo_tried, hi_tried, count = (float(word) for word in words[2:])
        except ValueError:
            raise spice.SimulationError(f"garbled search line: {line!r}") from None
        try:
            found[code] = threshold_from_bracket(lo, hi, peak_lo, peak_hi, lo_tried > 0, hi_tried > 0)
        except OutOfRange as error:
            if not beyond:
                raise OutOfRange(f"code {code}: {error}") from None
            found[code] = beyond_bound(code, lo_tried > 0, hi_tried > 0, peak_lo, peak_hi)
        except spice.SimulationError as error:
            raise type(error)(f"code {code}: {error}") from None
        trials += int(count)
        if lo > 0:
            scales.append(peak_lo / lo * 1e3)
    missing = [code for code in codes if code not in found]
    if missing:
        raise spice.SimulationError(f"no threshold for codes {missing}")
    idle = [line.split() for line in log.splitlines() if line.startswith("IDLE")]
    if len(idle) != 1 or len(idle[0]) != 2:
        raise spice.SimulationError("no reading of the idle detector at rest")
    try:
        idle_level = float(idle[0][1])
    except ValueError:
        raise spice.SimulationError(f"garbled idle line: {' '.join(idle[0])!r}") from None
    if idle_level > spice.corner_params()["vdd"] / 2:
        raise OutOfRange("the idle detector fires at rest and holds the latch")
    scale = sorted(scales)[len(scales) // 2] if scales else None
    return [found[code] for code in codes], trials, scale


class OutOfRange(spice.SimulationError):
    """A code whose threshold lies beyond the largest pulse of either polarity."""


def beyond_bound(code, lo_tried, hi_tried, peak_lo, peak_hi):
    """-inf for a code that stayed on through the largest opposite pulse, +inf for one that no pulse fired.

    The pulse that bounds the threshold is printed, since the infinity carries only its side.
    """
    if hi_tried and not lo_tried:
        print(f"  code {code}: below {peak_hi * 1e3:.1f} mV, the largest opposite pulse tried", flush=True)
        return -math.inf
    if lo_tried and not hi_tried:
        print(f"  code {code}: above {peak_lo * 1e3:.1f} mV, the largest pulse tried", flush=True)
        return math.inf
    raise spice.SimulationError(f"code {code}: no pulse of either polarity was tried")


def threshold_from_bracket(lo, hi, peak_lo, peak_hi, lo_tried=True, hi_tried=True):
    """Signed received peak in mV halfway between the last pulse that missed and the first that fired.

    A code that fires at rest has a negative threshold, the dip of the opposite plate edge that
    turns its detector off.
    """
    if not hi_tried:
        raise OutOfRange(f"no pulse up to k = {K_MAX} fired the detector")
    if not lo_tried:
        raise OutOfRange(f"the detector stayed on through an opposite pulse of k = {K_MAX}")
    if not -K_MAX <= lo < hi <= K_MAX:
        raise spice.SimulationError(f"bracket {lo} to {hi} is not a search result")
    if peak_hi <= peak_lo or (lo > 0 and peak_lo <= 0) or (hi < 0 and peak_hi >= 0):
        raise spice.SimulationError(f"bracket peaks {peak_lo} and {peak_hi} do not match the bracket {lo} to {hi}")
    return 0.5 * (peak_lo + peak_hi) * 1e3


def search_circuit(kind, seed=None, idle=None, latch=True, codes=None, opposite=False, cells=None, extra=""):
    """Preamble and fixture of a search, with mismatch drawn from the seed when one is given.

    codes, when given, sets the searched detector's code in place of the idle one. cells replaces
    signoff's cell netlist, and extra lines follow the fixture.
    """
    params = {} if seed is None else {"mm_sigma": MISMATCH_SIGMA}
    circuit = spice.preamble(params, cells) + SHUNT

    # signoff's header sets its own seed and ngspice keeps the first one it reads, so this one goes first
    if seed is not None:
        circuit = f".option seed={int(seed)}\n" + circuit
    circuit += f".include {spice.ROOT}/benches/channel.spice\nvdd vdd 0 {{vdd}}\n"
    if idle is None:
        idle = QUIET_CODE if seed is None else IDLE_CODE_MISMATCH
    rise_code, fall_code = idle, idle
    if codes is not None:
        rise_code, fall_code = (codes, idle) if kind == "rise" else (idle, codes)
    return circuit + fixture("s", kind == "rise", rise_code, fall_code, latch=latch, opposite=opposite) + extra


def rest_points(kind, codes, folder, seed=None, name=None, cells=None, idle=None, extra=""):
    """(codes at which the detector fires at rest, receiver node voltages by code), one operating point a code.

    The fixture has no latch, because a latch held set by a detector behind the tap trees makes the
    operating point fail, while the detector with the latch's input load alone converges.
    """
    vdd = spice.corner_params()["vdd"]
    name = name or f"rest_{kind}"
    own = "tr" if kind == "rise" else "tf"
    output = "set_s" if kind == "rise" else "reset_s"
    circuit = search_circuit(kind, seed, idle, latch=False, cells=cells, extra=extra)

    def deck(text, chosen):
        control = [".control"]
        for code in chosen:
            control += [f"alter v{own}{bit}_s = {level * vdd}" for bit, level in enumerate(code_bits(code))]
            control += ["op", f"echo REST {code} $&v({output})", f"echo POINT {code}", "print all"]
        control += [".endc", ".end"]
        return f"* {kind} detector at rest\n" + text + "\n".join(control) + "\n"

    try:
        log = spice.run(deck(circuit, codes), name, folder)
        return parse_rest(log, codes, vdd), parse_points(log, codes)
    except spice.SimulationError as error:
        print(f"  {name}: {str(error).splitlines()[0]}; solving each code alone", flush=True)

    # Solve each code in a deck of its own, and without the shunt where it fails with it. At ss and -20 C
    # the rising detector's deck of all codes stopped at code 59, and alone code 60 needed the shunt out.
    fired, points = set(), {}
    for code in codes:
        try:
            log = spice.run(deck(circuit, [code]), f"{name}_{code:02d}", folder)
        except spice.SimulationError as error:
            other, label, suffix = toggled_shunt(circuit)
            print(f"  {name}_{code:02d}: {str(error).splitlines()[0]}; retrying {label}", flush=True)
            log = spice.run(deck(other, [code]), f"{name}_{code:02d}_{suffix}", folder)
        fired |= parse_rest(log, [code], vdd)
        points.update(parse_points(log, [code]))
    return fired, points


def parse_rest(log, codes, vdd):
    """Codes whose REST line reads the detector output above half the supply."""
    found = {}
    for line in log.splitlines():
        words = line.split()
        if words and words[0] == "REST":
            try:
                if len(words) != 3:
                    raise ValueError
                found[int(words[1])] = float(words[2])
            except ValueError:
                raise spice.SimulationError(f"garbled rest line: {line!r}") from None
    missing = [code for code in codes if code not in found]
    if missing:
        raise spice.SimulationError(f"no operating point at rest for codes {missing}")
    return {code for code in codes if found[code] > vdd / 2}


# receiver nodes, whose voltages at rest move with the code
RX_CELLS = ("xrise_s.", "xfall_s.", "xbias_s.")
RX_NETS = ("rx_s", "ibias_s", "set_s", "reset_s")


def parse_points(log, codes):
    """Receiver node voltages printed after each POINT line, by code."""
    points, current = {}, None
    for line in log.splitlines():
        words = line.split()
        if words[:1] == ["POINT"]:
            try:
                if len(words) != 2:
                    raise ValueError
                current = int(words[1])
            except ValueError:
                raise spice.SimulationError(f"garbled point line: {line!r}") from None
            points[current] = {}
            continue
        match = NODE_VALUE.match(line)
        if match and current is not None and "#" not in match.group(1):
            node = match.group(1)
            if node.startswith(RX_CELLS) or node in RX_NETS:
                points[current][node] = float(match.group(2))
    missing = [code for code in codes if not points.get(code)]
    if missing:
        raise spice.SimulationError(f"no receiver node voltages at rest for codes {missing}")
    return points


def predict(code, done, first_guess, first_width):
    """Centre and half width of the next code's bracket from the codes searched before it, as (code, k).

    The first code takes the first guess, the second a typical slope, a code at a carry the step of its
    twin, and any other the line through the last two codes.
    """
    if not done:
        return first_guess, first_width
    c_last, k_last = done[-1]
    width = HALF_WIDTH + HALF_WIDTH_PER_CODE * abs(code - c_last)
    if len(done) == 1:
        return k_last + SLOPE_GUESS * (code - c_last), width
    before = [c for c, _ in done]
    twin = twin_code(code, before)
    if twin is not None:
        ks = dict(done)
        return k_last + ks[twin] - ks[twin - 1], HALF_WIDTH
    c_prior, k_prior = done[-2]
    return k_last + (k_last - k_prior) * (code - c_last) / (c_last - c_prior), width


def search_midpoint(log, code):
    """Coupling k halfway across the final bracket of a code."""
    for line in log.splitlines():
        words = line.split()
        if words[:2] == ["SEARCH", str(code)] and len(words) == 9:
            try:
                return 0.5 * (float(words[2]) + float(words[3]))
            except ValueError:
                break
    raise spice.SimulationError(f"no search line for code {code}")


def search_codes(kind, codes, circuit, base, points, folder, name, guess, width, latch, mode, beyond):
    """Search codes one deck a code, each deck starting from its own code's operating point.

    Nodesets from another code leave the receiver's gate nodes far off, and every pulse's operating
    point then went through gmin stepping, five times the cost of a pulse.
    """
    levels, trials, scales, done = [], 0, [], []
    for code in codes:
        centre, half = predict(code, done, guess, width)
        sets = nodeset_lines({**base, **points[code]})
        deck = search_deck(kind, [code], circuit + sets, centre, half, latch=latch, mode=mode)
        log = spice.run(deck, f"{name}_{code:02d}", folder)
        found, count, scale = parse_search(log, [code], beyond)
        levels += found
        trials += count
        scales += [scale] if scale is not None else []
        done.append((code, search_midpoint(log, code)))
    return levels, trials, scales


def search(kind, codes, folder=None, seed=None, name=None, first_guess=FIRST_GUESS, first_width=FIRST_HALF_WIDTH,
           nodesets=None, beyond=False, cells=None, idle=None, extra=""):
    """(signed thresholds in mV, pulses run, received mV per unit k) of the codes, in the order given.

    Without nodesets, the fixture's own operating point at rest supplies those of the plate driver and
    latch; the receiver's come from each code's own operating point. Codes at which the detector fires
    at rest are searched in a fixture without the latch, on the detector's output. With beyond, a code
    past the largest pulse of either polarity reads as -inf or +inf. cells replaces signoff's cell netlist,
    idle sets the other detector's code, and extra lines follow the fixture.
    """
    if kind not in KINDS:
        raise ValueError(f"kind must be one of {KINDS}, not {kind!r}")
    codes = list(codes)
    if not codes or len(set(codes)) != len(codes):
        raise ValueError("codes must be distinct and at least one")
    folder = folder or spice.run_dir()
    name = name or f"thr_{kind}"
    fired, points = rest_points(kind, codes, folder, seed, f"{name}_rest", cells, idle, extra)
    quiet = [code for code in codes if code not in fired]
    found, trials, scales = {}, 0, []

    # quiet codes: wanted pulses, the latch in place
    if quiet:
        circuit = search_circuit(kind, seed, idle, cells=cells, extra=extra)
        sets = nodesets if nodesets is not None else settled_point(circuit, f"{name}_op", folder, SEARCH_FREE)
        levels, count, scales = search_codes(kind, quiet, circuit, parse_nodesets(sets), points, folder, name,
                                             first_guess, first_width, True, "quiet", beyond)
        found.update(zip(quiet, levels))
        trials += count

    # codes that fire at rest: opposite pulses, highest code first
    if fired:
        order = sorted(fired, reverse=True)
        circuit = search_circuit(kind, seed, idle, latch=False, codes=order[0], opposite=True, cells=cells,
                                 extra=extra)
        base = fired_point(circuit, points[order[0]], f"{name}_fired_op", folder)
        levels, count, _ = search_codes(kind, order, circuit, base, points, folder, f"{name}_fired",
                                        -first_width, first_width, False, "fired", beyond)
        found.update(zip(order, levels))
        trials += count
    scale = sorted(scales)[len(scales) // 2] if scales else None
    return [found[code] for code in codes], trials, scale


def fired_point(circuit, rest, name, folder):
    """Rest nodesets of the fixture without the latch, retried from the receiver's own rest point if it has none
    alone, with or without the shunt.

    At ff one mismatch die (seed 19, falling detector at code 0) found no operating point from scratch by
    gmin or source stepping, while the rest run of the same die and code had converged. The plate side
    differs from the rest run only in its source's level, which the RX node sees through capacitors alone.
    """
    try:
        return parse_nodesets(settled_point(circuit, name, folder, SEARCH_FREE))
    except OutOfRange:
        raise
    except spice.SimulationError as error:
        print(f"  {str(error).splitlines()[0]}; retrying from the receiver's rest point", flush=True)
    return parse_nodesets(settled_point(circuit + nodeset_lines(rest), f"{name}_from_rest", folder, SEARCH_FREE))


def thresholds(kind, codes, folder=None, seed=None, beyond=False):
    """Signed threshold in mV of each code at the signoff corner, found with the channel's own pulse.

    With beyond, a code past the largest pulse of either polarity reads as -inf or +inf.
    """
    return search(kind, codes, folder, seed, beyond=beyond)[0]


def code_for(kind, target_mv, folder=None):
    """The code whose threshold lies nearest the target."""
    coarse = [0, 16, 32, 48, 63]
    guess = nearest_code(coarse, thresholds(kind, coarse, folder), target_mv)
    near = [code for code in (guess - 1, guess, guess + 1) if 0 <= code < 64]
    levels = thresholds(kind, near, folder)
    return min(zip(near, levels), key=lambda pair: abs(pair[1] - target_mv))[0]


def delays(peak_mv, rise_code, fall_code, folder=None, allow_missed=False):
    """Delays, node time constant, latch delays and pair current at a received peak of peak_mv.

    The latch's set and reset delays run to the crossing of q and qb, which the samplers compare.
    q_set_ps and q_reset_ps run to q alone crossing half the supply, which is what the strobe line reads.
    fired_rise and fired_fall are 1 where the detector's output crossed half the supply. A detector
    that stays under its threshold is an error, or with allow_missed its timings read NaN.
    """
    folder = folder or spice.run_dir()
    vdd = spice.corner_params()["vdd"]
    half = vdd / 2
    head = spice.preamble() + f".include {spice.ROOT}/benches/channel.spice\n"
    head += "vdd vdd 0 {vdd}\nvdet vdet 0 {vdd}\n"
    fixtures = {"r": fixture("r", True, rise_code, fall_code, supply="vdet"),
                "f": fixture("f", False, rise_code, fall_code)}
    circuit = head + SHUNT + "".join(fixtures.values())

    # Find each fixture's operating point on its own: at tt the pair in one deck found
    # none at codes 20 and 25, where each fixture alone converges.
    values = {}
    for key, text in fixtures.items():
        values.update(parse_nodesets(settled_point(head + text, f"delay_op_{key}", folder)))
    nodesets = nodeset_lines(values)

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
        "let level_half = base_r + 0.5*(peak_r-base_r)",
        "let level_quarter = base_r + 0.25*(peak_r-base_r)",
        "meas tran t_half when v(rx_r)=level_half fall=1",
        "meas tran t_quarter when v(rx_r)=level_quarter fall=1",
        f"meas tran i_pair find i(vdet) at={REST_AT * 1e12:g}p",
        "let tau_ps = (t_quarter-t_half)*1e12/ln(2)",
        "let peak_rise_mv = (peak_r-base_r)*1e3",
        "let peak_fall_mv = (base_f-peak_f)*1e3",
        "let pair_ua = -i_pair*1e6",
        "let pair_r = v(q_r) - v(qb_r)",
        "let pair_f = v(q_f) - v(qb_f)",
    ]
    common = ["tau_ps", "peak_rise_mv", "peak_fall_mv", "pair_ua"]
    control += [f"echo {vector} = $&{vector}" for vector in common]

    # Time each side only once its output has crossed, because a failed measure aborts the deck.
    # The control language reads > as an output redirection, so the comparison is gt.
    sides = {
        "rise": ("set_r", [("out_r", f"v(set_r)={half} rise=1"), ("q_set", f"v(q_r)={half} rise=1"),
                            ("pair_set", "pair_r=0 rise=1")],
                 {"delay_rise_ps": "out_r-pad_r", "latch_set_ps": "pair_set-out_r", "q_set_ps": "q_set-out_r"}),
        "fall": ("reset_f", [("out_f", f"v(reset_f)={half} rise=1"), ("q_reset", f"v(q_f)={half} fall=1"),
                              ("pair_reset", "pair_f=0 fall=1")],
                 {"delay_fall_ps": "out_f-pad_f", "latch_reset_ps": "pair_reset-out_f", "q_reset_ps": "q_reset-out_f"}),
    }
    for kind, (output, crossings, timings) in sides.items():
        control += [f"meas tran top_{output} max v({output})",
                    f"let fired_{kind} = top_{output} gt {half}",
                    f"echo fired_{kind} = $&fired_{kind}",
                    f"if fired_{kind}"]
        control += [f"meas tran {name} when {condition}" for name, condition in crossings]
        control += [f"let {name} = ({difference})*1e12" for name, difference in timings.items()]
        control += [f"echo {name} = $&{name}" for name in timings]
        control.append("end")
    control += [".endc", ".end"]
    deck = "* detector delays at one pulse\n" + circuit + nodesets + "\n".join(control) + "\n"
    log = spice.run(deck, "delay", folder)

    found = spice.measures(log, common + [f"fired_{kind}" for kind in sides])
    for kind, (_, _, timings) in sides.items():
        if found[f"fired_{kind}"] > 0.5:
            found.update(spice.measures(log, list(timings)))
        elif allow_missed:
            found.update({name: math.nan for name in timings})
        else:
            raise spice.SimulationError(f"delay: the {kind} detector did not fire on the {peak_mv:.1f} mV pulse "
                                        f"at codes {rise_code} and {fall_code}, see {folder}")
    return found


def window_rows(codes, rise, fall):
    """Threshold range, step and monotonic rows over both detectors.

    A code that fires at rest has a negative threshold, and signoff fails a figure that meets a lone
    max only by being negative. thr_low_mv is therefore the lowest threshold at or above 0 mV that a
    code gives, and the signed lowest threshold is thr_floor_mv. Each is the worse of the two detectors.
    Codes beyond the largest pulse read as -inf or +inf, and a run of them at an end of the range
    counts as rising, since their order is not measured.
    """
    codes = list(codes)
    if len(codes) < 2 or sorted(set(codes)) != codes:
        raise ValueError("codes must rise and hold at least two entries")
    if len(rise) != len(codes) or len(fall) != len(codes):
        raise ValueError("one threshold per code is needed for each detector")
    if codes[0] != 0 or codes[-1] != 63:
        raise ValueError("the lowest and highest codes must be measured")

    # range ends, the worse detector each
    lows = []
    for kind, levels in zip(KINDS, (rise, fall)):
        positive = [level for level in levels if level >= 0]
        if not positive:
            raise ValueError(f"every {kind} code fires at rest, so no threshold lies at or above 0 mV")
        lows.append(min(positive))
    low = max(lows)
    floor = max(min(rise), min(fall))
    high = min(max(rise), max(fall))

    # steps and order
    monotonic = rises(rise) and rises(fall)
    steps = []
    for levels in (rise, fall):
        steps += window_steps(codes, levels)
    if not steps:
        raise ValueError(f"no adjacent codes measured across {WINDOW_MV[0]:g} to {WINDOW_MV[1]:g} mV")
    return {"thr_low_mv": low, "thr_floor_mv": floor, "thr_high_mv": high,
            "thr_step_mv": max(steps), "thr_monotonic": int(monotonic)}


def rises(levels):
    """True when every threshold is above the one before it.

    Codes beyond the largest pulse read as -inf or +inf, and their order among themselves is not
    measured, so a run of equal infinities at an end of the range counts as rising.
    """
    return all(b > a or (a == b and math.isinf(a)) for a, b in zip(levels, levels[1:]))


def window_steps(codes, levels):
    """Size of every step between adjacent codes that reaches into the step row's window."""
    steps = []
    for (code_a, a), (code_b, b) in zip(zip(codes, levels), zip(codes[1:], levels[1:])):
        if code_b == code_a + 1 and max(a, b) >= WINDOW_MV[0] and min(a, b) <= WINDOW_MV[1]:
            steps.append(abs(b - a))
    return steps


def node_figures(values, corner):
    """Flat divider and RX node capacitances in fF from the AC readings of the pulse bench.

    values holds flat_divider and the capacitance of the node with its channel (node), of the front end
    alone (front_end), without one detector (no_rise, no_fall) and of the bias alone (bias_only).
    """
    names = ("flat_divider", "node", "front_end", "no_rise", "no_fall", "bias_only")
    for name in names:
        value = values.get(name)
        if value is None or not value > 0:
            raise ValueError(f"AC reading {name} = {value}, which is no capacitance or divider")
    coupling = 21 * corner["cc_scale"] + 3 * corner["c_scale"]
    return {
        "flat_divider": values["flat_divider"],
        "node_cap_ff": values["node"],
        "node_load_ff": values["node"] - coupling,
        "rx_cap_ff": values["front_end"],
        "rx_cap_rise_ff": values["front_end"] - values["no_rise"],
        "rx_cap_fall_ff": values["front_end"] - values["no_fall"],
        "rx_cap_bias_ff": values["bias_only"],
    }


def nearest_code(codes, levels, target_mv):
    """Code nearest the target by linear interpolation between measured codes."""
    pairs = [(code, level) for code, level in zip(codes, levels) if math.isfinite(level)]
    if not pairs:
        raise ValueError("no code has a threshold within the largest pulses")
    for (code_a, a), (code_b, b) in zip(pairs, pairs[1:]):
        if a <= target_mv <= b and b > a:
            return round(code_a + (target_mv - a) * (code_b - code_a) / (b - a))
    return min(pairs, key=lambda pair: abs(pair[1] - target_mv))[0]
