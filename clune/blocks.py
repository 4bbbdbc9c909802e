"""Block measurements for the lane model."""

import re

import numpy as np

from clune import detector, measure, spice, strobe

CHANNEL_CC = detector.CHANNEL_CC
CHANNEL_CR = detector.CHANNEL_CR

# edge responses
RESPONSE_STOP = 900e-12
RESPONSE_STEP = 0.25e-12

# long record of the same responses
TAIL_STOP = 40e-9
TAIL_STEP = 5e-12
TAIL_MAX_STEP = 5e-12

# second pulse shape for the detector fit: a ramp on the plate through a small source resistance
RAMP_EDGE = 11e-12
RAMP_START = 10e-12
RAMP_SOURCE_OHMS = 10

# threshold search on the coupling scale k
K_MAX = 2.5
SEARCH_STEPS = 11
SEARCH_STOP = 100e-12
REST_AT = 9e-12

# strobe line, every 4th code and the last
STROBE_BITS = strobe.BITS
STROBE_STRIDE = 8

# noise band at the RX node
NOISE_START = 1e6
NOISE_STOP = 1e12

SHAPES = ("driver", "ramp")

# plate-side nets of a fixture, which differ between its driver and ramp versions
PLATE_SIDE = ("xdrv_", "pad_", "in_", "src_")


def front_end(circuit_lines):
    """Deck head with the corner, the cells and the channel."""
    return spice.preamble() + f".include {spice.ROOT}/benches/channel.spice\nvdd vdd 0 {{vdd}}\n" + circuit_lines


def replace_once(text, pattern, replacement, what):
    """Substitute one line of a fixture; any other count means the fixture changed shape."""
    new, count = re.subn(pattern, replacement, text, flags=re.M)
    if count != 1:
        raise spice.SimulationError(f"{what}: expected one match of {pattern!r} in the fixture, found {count}")
    return new


def aggressor_fixture(name, rising):
    """The detector fixture with its driver on neighbour A and the data plate at ground.

    A quiet plate driver on the data plate would be closer to the lane, but the
    operating point then fails to converge, and its output resistance is small
    against the 77 fF on the plate.
    """
    text = detector.fixture(name, rising, detector.QUIET_CODE, detector.QUIET_CODE)
    return replace_once(text, rf"^xch_{name} pad_{name} 0 0 0 0 ", f"xch_{name} 0 0 pad_{name} 0 0 ", "aggressor")


def ramp_fixture(name, rising, rise_code, fall_code):
    """The detector fixture with its plate driven by an 11 ps ramp in place of the plate driver."""
    text = detector.fixture(name, rising, rise_code, fall_code)
    low, high = ("0", "{vdd}") if rising else ("{vdd}", "0")
    start, end = RAMP_START * 1e12, (RAMP_START + RAMP_EDGE) * 1e12
    ramp = (f"vramp_{name} ramp_{name} 0 pwl(0 {low} {start:g}p {low} {end:g}p {high})\n"
            f"rramp_{name} ramp_{name} pad_{name} {{{RAMP_SOURCE_OHMS}*r_scale}}")
    return replace_once(text, rf"^xdrv_{name} .*plate_driver\s*$", ramp, "ramp")


EDGE_CASES = {"wr": (True, False), "wf": (False, False), "ar": (True, True), "af": (False, True)}


def edge_run(folder, name, analysis, stop, step):
    """RX node after one plate edge, wanted and through neighbour A, both directions.

    Each response is baseline-free and timed from the 50 % crossing of the plate
    that drives it, on a uniform grid of the given step up to stop.
    """
    fixtures = {}
    for case, (rising, aggressor) in EDGE_CASES.items():
        if aggressor:
            fixtures[case] = aggressor_fixture(case, rising)
        else:
            fixtures[case] = detector.fixture(case, rising, detector.QUIET_CODE, detector.QUIET_CODE)
    circuit = front_end("".join(fixtures.values()))
    nodesets = operating_points(fixtures, name, folder)

    probes = " ".join(f"v(pad_{case}) v(rx_{case})" for case in EDGE_CASES)
    deck = f"* {name} at the RX node\n" + circuit + nodesets + "\n".join([
        ".control",
        analysis,
        "set wr_singlescale",
        "set wr_vecnames",
        f"wrdata {name}.dat {probes}",
        ".endc",
        ".end",
    ]) + "\n"
    spice.run(deck, name, folder)
    names = [f"v({kind}_{case})" for case in EDGE_CASES for kind in ("pad", "rx")]
    waves = spice.read_wrdata(folder / f"{name}.dat", names)

    # align each response on its own plate crossing
    vdd = spice.corner_params()["vdd"]
    grid = np.arange(-40e-12, stop - 60e-12, step)
    responses = {"time": grid}
    for case, (rising, _) in EDGE_CASES.items():
        t = waves["time"]
        edge = crossing_time(t, waves[f"v(pad_{case})"], vdd / 2, 1 if rising else -1, case)
        node = waves[f"v(rx_{case})"]
        baseline = float(np.interp(edge - 20e-12, t, node))
        responses[case] = np.interp(grid + edge, t, node - baseline, left=0.0)
    return responses


def edge_responses(folder):
    """RX node response to one plate edge, wanted and through neighbour A, both directions, over 900 ps."""
    return edge_run(folder, "response", f"tran 0.5p {RESPONSE_STOP * 1e12:g}p", RESPONSE_STOP, RESPONSE_STEP)


def edge_tails(folder):
    """The same responses over 40 ns, for the bias line's slow return.

    The step may grow to 5 ps once the edge has passed. With 10 ps the run stopped on a time step
    too small at ff, and against a run held to 1 ps a 10 ps step moved no reading from 300 ps to
    2 ns by more than 2 uV at tt.
    """
    analysis = f"tran 1p {TAIL_STOP * 1e9:g}n 0 {TAIL_MAX_STEP * 1e12:g}p"
    return edge_run(folder, "tail", analysis, TAIL_STOP, TAIL_STEP)


def operating_points(fixtures, name, folder, twins=None):
    """Nodesets of several fixtures, each fixture's operating point found on its own.

    A deck of several fixtures often fails to find one operating point at ss,
    while every fixture alone converges. A fixture that twins maps to an earlier
    fixture with the same receiver starts from that fixture's receiver voltages.
    """
    twins = twins or {}
    found = {}
    for key, text in fixtures.items():
        start = receiver_start(found[twins[key]], twins[key], key) if key in twins else ""
        circuit = front_end(text + start)
        found[key] = detector.settled_point(circuit, f"{name}_op_{key}", folder)
    return "".join(found.values())


def receiver_start(nodesets, source, target):
    """Nodesets of one fixture's receiver renamed for another fixture; the plate side and shared nets are left out."""
    lines = []
    for line in nodesets.splitlines():
        match = re.fullmatch(r"\.nodeset v\(([\w.]+)\)=(\S+)", line.strip())
        if not match:
            raise spice.SimulationError(f"garbled nodeset line: {line!r}")
        node, value = match.groups()
        if node.startswith(PLATE_SIDE):
            continue
        renamed, count = re.subn(rf"_{source}(?=\.|$)", f"_{target}", node)
        if count == 1:
            lines.append(f".nodeset v({renamed})={value}")
    if not lines:
        raise spice.SimulationError(f"fixture {source} has no receiver nodesets")
    return "\n".join(lines) + "\n"


def crossing_time(t, v, level, direction, what):
    found = measure.crossings(t, v, level, direction)
    if len(found) != 1:
        raise spice.SimulationError(f"{what}: {len(found)} plate crossings, expected one")
    return float(found[0])


# codes tried in turn for one shape-fit code whose fixture has no operating point
SHAPE_CODE_TRIES = 3


def shape_search_deck(kind, codes, nodesets_circuit):
    """One run that bisects every fixture's coupling at once, one fixture per code and shape."""
    circuit, nodesets = nodesets_circuit
    rising = kind == "rise"
    vdd = spice.corner_params()["vdd"]
    corner = spice.corner_params()
    names = [fixture_name(code, shape) for code in codes for shape in SHAPES]
    fired = (lambda n: f"(m_q_{n} gt {vdd / 2})") if rising else (lambda n: f"(m_q_{n} lt {vdd / 2})")
    peak = (lambda n: f"(m_top_{n} - m_base_{n})") if rising else (lambda n: f"(m_base_{n} - m_bottom_{n})")
    control = [".control"]

    # vectors made before the first analysis outlive every plot
    for n in names:
        control += [f"let lo_{n} = 0", f"let hi_{n} = {K_MAX}", f"let plo_{n} = 0", f"let phi_{n} = 0",
                    f"let rest_{n} = 0", f"let k_{n} = 1", f"let f_{n} = 0"]
    control += ["let step = 0"]

    # full-scale shapes first
    control += [f"tran 0.5p {SEARCH_STOP * 1e12:g}p", "set wr_singlescale", "set wr_vecnames"]
    first = codes[0]
    control.append(f"wrdata shapes_{kind}.dat " + " ".join(
        f"v(pad_{fixture_name(first, shape)}) v(rx_{fixture_name(first, shape)})" for shape in SHAPES))

    control += [f"while step lt {SEARCH_STEPS}"]
    for n in names:
        control += [
            f"let k_{n} = (lo_{n} + hi_{n})/2",
            f"let cc_{n} = k_{n}*{CHANNEL_CC}*{corner['cc_scale']}",
            f"let cr_{n} = {CHANNEL_CR}*{corner['c_scale']} + (1 - k_{n})*{CHANNEL_CC}*{corner['cc_scale']}",
            f"alter c.xch_{n}.cc_data = $&cc_{n}",
            f"alter c.xch_{n}.cr_data = $&cr_{n}",
        ]
    control.append(f"tran 1p {SEARCH_STOP * 1e12:g}p")
    for n in names:
        control += [
            f"meas tran m_base_{n} find v(rx_{n}) at={REST_AT * 1e12:g}p",
            f"meas tran m_top_{n} max v(rx_{n})",
            f"meas tran m_bottom_{n} min v(rx_{n})",
            f"meas tran m_q_{n} find v(q_{n}) at={REST_AT * 1e12:g}p",
            f"let rest_{n} = rest_{n} + {fired(n)}",
            f"meas tran m_q_{n} find v(q_{n}) at={(SEARCH_STOP - 1e-12) * 1e12:g}p",
            f"let f_{n} = {fired(n)}",
            f"let hi_{n} = f_{n}*k_{n} + (1 - f_{n})*hi_{n}",
            f"let lo_{n} = (1 - f_{n})*k_{n} + f_{n}*lo_{n}",
            f"let phi_{n} = f_{n}*{peak(n)} + (1 - f_{n})*phi_{n}",
            f"let plo_{n} = (1 - f_{n})*{peak(n)} + f_{n}*plo_{n}",
        ]
    control += ["let step = step + 1", "end"]
    for code in codes:
        for shape in SHAPES:
            n = fixture_name(code, shape)
            control.append(f"echo SHAPE {code} {shape} $&rest_{n} $&lo_{n} $&hi_{n} $&plo_{n} $&phi_{n}")
    control += [".endc", ".end"]
    return f"* {kind} detector thresholds with two pulse shapes\n" + circuit + nodesets + "\n".join(control) + "\n"


def fixture_name(code, shape):
    return f"{shape[0]}{code}"


def parse_shapes(log, codes):
    """Thresholds in mV per code and shape from the SHAPE lines of a log."""
    found = {}
    for line in log.splitlines():
        words = line.split()
        if not words or words[0] != "SHAPE":
            continue
        if len(words) != 8 or words[2] not in SHAPES:
            raise spice.SimulationError(f"garbled shape line: {line!r}")
        try:
            code = int(words[1])
            rest, lo, hi, peak_lo, peak_hi = (float(word) for word in words[3:])
        except ValueError:
            raise spice.SimulationError(f"garbled shape line: {line!r}") from None
        if rest > 0:
            raise spice.SimulationError(f"code {code} ({words[2]}) fires at rest, so it has no threshold to fit")
        found[(code, words[2])] = detector.threshold_from_bracket(lo, hi, peak_lo, peak_hi)
        if hi >= K_MAX:
            raise spice.SimulationError(f"code {code} ({words[2]}): no pulse up to k = {K_MAX} fired")
    missing = [(code, shape) for code in codes for shape in SHAPES if (code, shape) not in found]
    if missing:
        raise spice.SimulationError(f"no threshold for {missing}")
    return {shape: np.array([found[(code, shape)] for code in codes]) for shape in SHAPES}


def shape_fixtures(kind, code):
    """Driver and ramp fixtures of one code, the other detector quiet."""
    rising = kind == "rise"
    rise_code, fall_code = (code, detector.QUIET_CODE) if rising else (detector.QUIET_CODE, code)
    return {fixture_name(code, "driver"): detector.fixture(fixture_name(code, "driver"), rising, rise_code, fall_code),
            fixture_name(code, "ramp"): ramp_fixture(fixture_name(code, "ramp"), rising, rise_code, fall_code)}


def settled_shape_codes(kind, codes, folder):
    """(codes, fixtures, nodesets) of the shape fit, a code whose fixtures find no operating point replaced
    by the next code up.

    Near the code that first stops firing at rest the detector's output rests close to its first
    inverter's trip, and the fixture with its latch can have no DC solution that ngspice finds: at ss
    codes 2 to 4 of the graded rising string failed by every method while code 5 converged. The fit
    only needs codes spread over the pulse, so the next code serves.
    """
    used, fixtures, nodesets = [], {}, []
    for code in codes:
        for trial in range(code, min(code + SHAPE_CODE_TRIES, 64)):
            if trial in used:
                continue
            pair = shape_fixtures(kind, trial)

            # Start the ramp fixture from its driver twin, because its own operating point can fail from a
            # cold start (ss with cc_scale=1.1, c_scale=0.9, r_scale=0.9) while the receiver is the same.
            twins = {fixture_name(trial, "ramp"): fixture_name(trial, "driver")}
            try:
                nodesets.append(operating_points(pair, f"shape_{kind}", folder, twins))
            except spice.SimulationError as error:
                print(f"  shape fit, {kind} code {trial}: {str(error).splitlines()[0]}; trying the next code", flush=True)
                continue
            used.append(trial)
            fixtures.update(pair)
            break
        else:
            raise spice.SimulationError(f"shape fit, {kind} detector: no operating point at codes {code} to "
                                        f"{code + SHAPE_CODE_TRIES - 1}")
    if used != list(codes):
        print(f"  shape fit, {kind} detector: codes {list(codes)} taken as {used}", flush=True)
    return used, fixtures, "".join(nodesets)


def shape_thresholds(kind, codes, folder):
    """Thresholds of the given codes with the plate driver's edge and with the ramp, and both pulse shapes."""
    rising = kind == "rise"
    codes, fixtures, nodesets = settled_shape_codes(kind, codes, folder)
    circuit = front_end("".join(fixtures.values()))
    log = spice.run(shape_search_deck(kind, codes, (circuit, nodesets)), f"shape_{kind}", folder)
    levels = parse_shapes(log, codes)

    # full-scale pulses of both shapes, each timed from its plate crossing
    names = []
    for shape in SHAPES:
        n = fixture_name(codes[0], shape)
        names += [f"v(pad_{n})", f"v(rx_{n})"]
    waves = spice.read_wrdata(folder / f"shapes_{kind}.dat", names)
    vdd = spice.corner_params()["vdd"]
    grid = np.arange(-40e-12, SEARCH_STOP - 30e-12, RESPONSE_STEP)
    pulses = {"time": grid}
    for shape in SHAPES:
        n = fixture_name(codes[0], shape)
        t = waves["time"]
        edge = crossing_time(t, waves[f"v(pad_{n})"], vdd / 2, 1 if rising else -1, n)
        node = waves[f"v(rx_{n})"]
        baseline = float(np.interp(edge - 20e-12, t, node))
        pulse = np.interp(grid + edge, t, node - baseline, left=0.0)
        pulses[shape] = pulse if rising else -pulse
    return levels, pulses


def parse_noise(log):
    """Integrated output noise in V rms from a noise run's print."""
    match = re.search(r"^\s*onoise_total\s*=\s*([-+0-9.eE]+)\s*$", log, re.M)
    if not match:
        raise spice.SimulationError("no onoise_total in the noise run")
    value = float(match.group(1))
    if not np.isfinite(value) or value <= 0:
        raise spice.SimulationError(f"onoise_total {value} is not a noise figure")
    return value


def node_noise(folder):
    """RX data node noise in V rms, integrated over 1 MHz to 1 THz at the operating point."""
    circuit = front_end(detector.fixture("n", True, detector.QUIET_CODE, detector.QUIET_CODE))

    # give the analysis an input of its own; only the output noise is used
    circuit += "vac_n ac_n 0 dc 0 ac 1\nrac_n ac_n 0 {1k*r_scale}\n"
    try:
        return parse_noise(spice.run(noise_deck(circuit), "noise", folder))
    except spice.SimulationError as error:
        print(f"  noise: {str(error).splitlines()[0]}; retrying with the shunt", flush=True)

    # With the graded string trims the fixture at ss found no operating point without the 1 Tohm shunt.
    # Its current noise, about 0.1 fA/sqrt(Hz) a node, is far below the front end's own.
    return parse_noise(spice.run(noise_deck(circuit + detector.SHUNT), "noise_shunt", folder))


def noise_deck(circuit):
    """Output noise of the RX data node over the fixture's input source."""
    return "* RX node noise\n" + circuit + "\n".join([
        ".control",
        f"noise v(rx_n) vac_n dec 20 {NOISE_START:g} {NOISE_STOP:g}",
        "setplot noise2",
        "print onoise_total",
        ".endc",
        ".end",
    ]) + "\n"


def strobe_codes():
    last = (1 << STROBE_BITS) - 1
    return sorted(set(range(0, last + 1, STROBE_STRIDE)) | {last})


def strobe_delays(folder):
    """Buffered strobe delay in s against code, rising and falling, every code interpolated."""
    measured = strobe_codes()
    _, (rise, fall), _ = strobe.sweep(measured, folder)
    every = np.arange(1 << STROBE_BITS)
    return {
        "codes": every,
        "measured": np.array(measured),
        "rise": np.interp(every, measured, rise),
        "fall": np.interp(every, measured, fall),
        "rise_measured": np.asarray(rise),
        "fall_measured": np.asarray(fall),
    }


# sampler aperture: many copies of the sampler in one run, each with its data edge at its own time
SAMPLER_CLOCK_AT = 200e-12
SAMPLER_EDGE = 12e-12
SAMPLER_STOP = 320e-12
COARSE_OFFSETS = np.arange(-12e-12, 24.5e-12, 4e-12)
FINE_SPAN = 10e-12
FINE_STEP = 1e-12
# Settled copies scatter by about 1.2 ps around 9 to 10 ps at tt, so a 10 % push-out
# would read that scatter; 25 % clears it.
PUSH_OUT = 0.25


def sampler_deck(offsets):
    """StrongARM copies with SR latch loads, a buffered clock each, and a data edge per copy at its offset."""
    vdd = "{vdd}"
    clock = SAMPLER_CLOCK_AT * 1e12
    edge = SAMPLER_EDGE * 1e12
    lines = [f"vclk clk_src 0 pwl(0 0 {clock - edge / 2:g}p 0 {clock + edge / 2:g}p {vdd})"]
    for index, offset in enumerate(offsets):
        at = clock + offset * 1e12
        lines += [
            f"vp{index} dp{index} 0 pwl(0 0 {at - edge / 2:.3f}p 0 {at + edge / 2:.3f}p {vdd})",
            f"vn{index} dn{index} 0 pwl(0 {vdd} {at - edge / 2:.3f}p {vdd} {at + edge / 2:.3f}p 0)",
            f"rp{index} dp{index} inp{index} {{200*r_scale}}",
            f"rn{index} dn{index} inn{index} {{200*r_scale}}",
            f"rc{index} clk_src clk{index} {{100*r_scale}}",
            f"xbuf{index} clk{index} strobe{index} strobe_b{index} vdd 0 clk_buffer",
            f"xsa{index} inp{index} inn{index} strobe{index} outp{index} outn{index} vdd 0 strongarm",
            f"xsr{index} outn{index} outp{index} q{index} qb{index} vdd 0 sr_latch",
        ]
    probes = " ".join(f"v(strobe{i}) v(inp{i}) v(inn{i}) v(outp{i}) v(outn{i})" for i in range(len(offsets)))
    return ("* sampler aperture\n" + spice.preamble() + "vdd vdd 0 {vdd}\n" + "\n".join(lines) + "\n" + "\n".join([
        ".control",
        f"tran 0.25p {SAMPLER_STOP * 1e12:g}p 0 0.25p",
        "set wr_singlescale",
        "set wr_vecnames",
        f"wrdata sampler.dat {probes}",
        ".endc",
        ".end",
    ]) + "\n")


def sampler_timing(waves, count, vdd):
    """Data-to-clock time, decision and clock-to-decision delay of every copy.

    The decision is +1 when outp stays high (the new, high data sampled), -1 for
    the old data and 0 when the outputs never part by half the supply, whose
    delay is then infinite. The delay runs from the clock's crossing to that
    parting.
    """
    t = waves["time"]
    rows = []
    for index in range(count):
        clock = crossing_time(t, waves[f"v(strobe{index})"], vdd / 2, 1, f"sampler {index} clock")
        data = crossing_time(t, waves[f"v(inp{index})"] - waves[f"v(inn{index})"], 0.0, 1, f"sampler {index} data")
        split = waves[f"v(outp{index})"] - waves[f"v(outn{index})"]
        after = t > clock
        parted = []
        for sign in (1, -1):
            found = measure.crossings(t[after], sign * split[after], vdd / 2, 1)
            if len(found):
                parted.append((found[0], sign))
        if not parted:
            rows.append((data - clock, 0, np.inf))
            continue
        decided, sign = min(parted)
        rows.append((data - clock, sign, decided - clock))
    return np.array(rows)


def aperture_from(rows):
    """Width of the data-to-clock span where the decision delay exceeds the fastest one by PUSH_OUT.

    Returns the aperture, the fastest delay and the decision point, in s. The
    earliest copies must take the new value and the latest the old one.
    """
    rows = np.asarray(rows, float)
    if rows.ndim != 2 or rows.shape[1] != 3 or len(rows) < 6 or np.isnan(rows).any():
        raise spice.SimulationError("sampler rows must be (offset, decision, delay) triples, at least six")
    rows = rows[np.argsort(rows[:, 0])]
    offset, decision, delay = rows.T
    if decision[0] != 1 or decision[-1] != -1:
        raise spice.SimulationError("the earliest data edge must be sampled new and the latest old")
    resolved = decision != 0
    flips = np.flatnonzero(np.diff(decision[resolved]) != 0)
    if len(flips) != 1:
        raise spice.SimulationError(f"the decision changes {len(flips)} times across the offsets")
    flip = float(offset[resolved][flips[0]:flips[0] + 2].mean())
    fastest = float(np.min(delay))
    slow = delay > fastest * (1 + PUSH_OUT)
    if slow[0] or slow[-1]:
        raise spice.SimulationError("the offsets do not reach settled data on both sides")
    inside = np.flatnonzero(slow)
    if len(inside) == 0:
        return 0.0, fastest, flip
    return float(offset[inside[-1]] - offset[inside[0]]), fastest, flip


def sampler_aperture(folder):
    """Aperture, fastest clock-to-decision delay and decision point of the StrongARM, in s."""
    vdd = spice.corner_params()["vdd"]

    # coarse sweep for the decision point, then a fine one around it
    centre = None
    for name, offsets in (("coarse", COARSE_OFFSETS), ("fine", None)):
        if offsets is None:
            offsets = centre + np.arange(-FINE_SPAN, FINE_SPAN + FINE_STEP / 2, FINE_STEP)
        spice.run(sampler_deck(offsets), f"sampler_{name}", folder)
        names = [f"v({net}{i})" for i in range(len(offsets)) for net in ("strobe", "inp", "inn", "outp", "outn")]
        rows = sampler_timing(spice.read_wrdata(folder / "sampler.dat", names), len(offsets), vdd)

        # the clock buffer's delay sits between the source offsets and the measured ones
        centre = coarse_flip(rows) - float(np.mean(rows[:, 0] - offsets))
    return aperture_from(rows)


def coarse_flip(rows):
    """Decision point between the last copy sampled new and the first sampled old."""
    rows = np.asarray(rows, float)
    rows = rows[np.argsort(rows[:, 0])]
    new = np.flatnonzero(rows[:, 1] == 1)
    old = np.flatnonzero(rows[:, 1] == -1)
    if len(new) == 0 or len(old) == 0 or new[-1] > old[0]:
        raise spice.SimulationError("the coarse sampler sweep does not bracket one decision point")
    return float((rows[new[-1], 0] + rows[old[0], 0]) / 2)
