"""Peak-distortion model of the CLUNE lane."""

import multiprocessing
import os
from concurrent.futures import ProcessPoolExecutor, ThreadPoolExecutor
from pathlib import Path

import numpy as np
from scipy import optimize, signal, special

from clune import blocks, detector, lane, prbs, spice, tx

UI = lane.UI
HISTORY = 6
AGGRESSOR_HISTORY = 2
TAU_MAX = 60e-12

# the window for an edge opens where the wanted pulse reaches this share of its peak
WINDOW_OPEN = 0.02


# detector equation

def mirror_threshold(n, ut, ratio):
    """Detector threshold n UT ln(X) in the units of ut."""
    values = np.asarray([n, ut, ratio], dtype=float)
    if np.isnan(values).any() or n <= 0 or ut <= 0 or ratio <= 0:
        raise ValueError(f"n, UT and X must be positive numbers, not {n}, {ut}, {ratio}")
    return n * ut * np.log(ratio)


def mirror_ratio(threshold, n, ut):
    """Mirror ratio X whose threshold n UT ln(X) is the given one."""
    values = np.asarray([threshold, n, ut], dtype=float)
    if np.isnan(values).any() or n <= 0 or ut <= 0:
        raise ValueError(f"n and UT must be positive numbers, not {n}, {ut}")
    return float(np.exp(threshold / (n * ut)))


# input checks

def waveform(time, values, what="waveform"):
    time = np.asarray(time, dtype=float)
    values = np.asarray(values, dtype=float)
    if time.ndim != 1 or values.shape != time.shape or len(time) < 4:
        raise ValueError(f"{what}: time and values must be 1-D of one length, at least 4 samples")
    if np.isnan(time).any() or np.isnan(values).any():
        raise ValueError(f"{what} holds a NaN")
    steps = np.diff(time)
    if np.any(steps <= 0) or np.ptp(steps) > 1e-6 * steps[0]:
        raise ValueError(f"{what}: time must rise on a uniform grid")
    return time, values


def responses_checked(responses):
    """Edge responses at the RX node: wanted and aggressor, rising and falling, on one grid."""
    keys = ("rise", "fall", "aggressor_rise", "aggressor_fall")
    missing = [key for key in ("time",) + keys if key not in responses]
    if missing:
        raise ValueError(f"responses lack {missing}")
    time = responses["time"]
    checked = {"time": np.asarray(time, dtype=float)}
    for key in keys:
        checked[key] = waveform(time, responses[key], key)[1]
    if checked["rise"].max() <= 0 or checked["fall"].min() >= 0:
        raise ValueError("a rising edge must give a positive pulse and a falling edge a negative one")
    return checked


def pick_worst(values, sense):
    """(index, value) of the least value (sense 'min') or the greatest ('max')."""
    if sense not in ("min", "max"):
        raise ValueError(f"sense must be 'min' or 'max', not {sense!r}")
    values = np.asarray(values, dtype=float).ravel()
    if values.size == 0:
        raise ValueError("no values to pick from")
    if np.isnan(values).any():
        raise ValueError("values hold a NaN")
    index = int(np.argmin(values) if sense == "min" else np.argmax(values))
    return index, float(values[index])


# detector response

def low_pass(time, values, tau):
    """First-order low-pass of a waveform that starts at rest; tau 0 passes it unchanged."""
    time, values = waveform(time, values)
    if not tau >= 0:
        raise ValueError(f"tau must be 0 or more, not {tau}")
    if tau == 0:
        return values.copy()
    decay = np.exp(-(time[1] - time[0]) / tau)
    return signal.lfilter([1 - decay], [1, -decay], values)


def filter_gain(time, pulse, tau):
    """Peak of the filtered pulse over the peak of the pulse."""
    return float(np.max(low_pass(time, pulse, tau)) / np.max(pulse))


def fit_tau(time, pulse_a, pulse_b, levels_a, levels_b):
    """Detector time constant that makes two pulse shapes fire at the same filtered peak.

    levels_a and levels_b are the measured thresholds (pulse peaks) of the same
    codes with shapes a and b. The fit finds tau so that the ratio of their
    filter gains equals the measured ratio levels_b / levels_a, least squares
    over the codes.
    """
    time, pulse_a = waveform(time, pulse_a, "pulse a")
    pulse_b = waveform(time, pulse_b, "pulse b")[1]
    levels_a, levels_b = np.asarray(levels_a, float), np.asarray(levels_b, float)
    if levels_a.shape != levels_b.shape or levels_a.size < 1:
        raise ValueError("one threshold of each shape per code is needed")
    if np.isnan(levels_a).any() or np.isnan(levels_b).any() or np.any(levels_a <= 0) or np.any(levels_b <= 0):
        raise ValueError("thresholds for the fit must be positive numbers")
    measured = levels_b / levels_a

    def error(tau):
        ratio = filter_gain(time, pulse_a, tau) / filter_gain(time, pulse_b, tau)
        return float(np.sum((ratio - measured) ** 2))

    result = optimize.minimize_scalar(error, bounds=(0.0, TAU_MAX), method="bounded",
                                      options={"xatol": 1e-14, "maxiter": 200})
    tau = float(result.x)
    if error(0.0) <= result.fun:
        tau = 0.0
    ratio = filter_gain(time, pulse_a, tau) / filter_gain(time, pulse_b, tau)
    return {"tau": tau, "ratio_model": ratio, "ratio_measured": measured,
            "rms_error": float(np.sqrt(np.mean((ratio - measured) ** 2)))}


# channel and node

def bit_patterns(length):
    """Every bit sequence of the given length, one row each."""
    if length < 1 or length > 16:
        raise ValueError(f"pattern length {length} is outside 1 to 16")
    rows = np.arange(1 << length)
    return (rows[:, None] >> np.arange(length)[::-1]) & 1


def edge_signs(bits):
    """Transitions of each bit row: +1 rising, -1 falling, 0 none, one per boundary."""
    bits = np.asarray(bits)
    return np.diff(bits, axis=1)


class Node:
    """The RX node and one detector kind's view of it.

    Bits run from b[-history] to b[+1], and boundary j sits between b[j-1] and
    b[j] at j UI after the edge under test. Every response is timed from its
    plate crossing, and edges of the data, the clock and the aggressors fall on
    one grid, as the lane's sources place them. The record must reach the end
    of the window from the oldest edge of the history.
    """

    def __init__(self, responses, tau, history=HISTORY, aggressor_history=AGGRESSOR_HISTORY):
        self.responses = responses_checked(responses)
        time = self.responses["time"]
        self.tau = tau
        self.history = history
        self.aggressor_history = aggressor_history
        self.step = time[1] - time[0]
        self.filtered = {key: low_pass(time, value, tau) for key, value in self.responses.items() if key != "time"}

        # window of one UI from the start of the wanted pulse
        pulse = self.responses["rise"]
        start = time[np.argmax(pulse >= WINDOW_OPEN * pulse.max())]
        self.window = start + self.step * np.arange(int(round(UI / self.step)))
        need = self.window[-1] + (max(history, aggressor_history) - 1) * UI
        if time[-1] < need:
            raise ValueError(f"the response record ends at {time[-1] * 1e12:.0f} ps, but {history} UI of history "
                             f"and a window of one UI need it to reach {need * 1e12:.0f} ps")

        # A quiet UI that begins with the partner's edge is judged from that pulse's
        # peak on, because until then the latch still holds the old level.
        self.settle = max(start, time[np.argmax(pulse)])

        # equivalent peak: the filtered peak scaled back to the channel's own pulse
        self.gain = {"rise": filter_gain(time, pulse, tau), "fall": filter_gain(time, -self.responses["fall"], tau)}

    def shifted(self, key, boundaries, filtered):
        source = self.filtered[key] if filtered else self.responses[key]
        time = self.responses["time"]
        return np.stack([np.interp(self.window - j * UI, time, source, left=0.0, right=0.0) for j in boundaries])

    def composite(self, signs, prefix, filtered):
        """Node waveforms in the window for rows of edge signs at boundaries -len+2 .. +1."""
        signs = np.asarray(signs)
        boundaries = np.arange(2 - signs.shape[1], 2)
        rise = self.shifted(prefix + "rise", boundaries, filtered)
        fall = self.shifted(prefix + "fall", boundaries, filtered)
        return (signs > 0) @ rise + (signs < 0) @ fall

    def data(self, filtered=True):
        bits = bit_patterns(self.history + 2)
        return bits, self.composite(edge_signs(bits), "", filtered)

    def clock(self, rising, filtered=True):
        """The forwarded clock toggles at every boundary, so its waveform is fixed."""
        count = self.history + 2
        now = 1 if rising else 0
        bits = np.array([now ^ ((count - 2 - i) % 2) for i in range(count)])[None, :]
        return bits, self.composite(edge_signs(bits), "", filtered)

    def clocks(self, filtered=True):
        """Both clock patterns, rising then falling at the edge under test."""
        rising, falling = self.clock(True, filtered), self.clock(False, filtered)
        return np.vstack([rising[0], falling[0]]), np.vstack([rising[1], falling[1]])

    def aggressor(self, filtered=True):
        bits = bit_patterns(self.aggressor_history + 2)
        return self.composite(edge_signs(bits), "aggressor_", filtered)


def peaks_over_aggressors(waves, aggressor, sign, skip=None):
    """Signed peak in the window of every wave with every pair of aggressor patterns, (waves, patterns, patterns).

    skip marks, per wave, the window samples left out of its peak.
    """
    waves = np.asarray(waves)
    skip = np.zeros(waves.shape, bool) if skip is None else np.asarray(skip, bool)
    out = []
    for wave, left_out in zip(waves, skip):
        total = sign * (wave + aggressor[:, None, :] + aggressor[None, :, :])
        out.append(np.where(left_out, -np.inf, total).max(axis=-1))
    return np.array(out)


def excursions(node, bits, waves, kind, filtered=True, wander=(0.0, 0.0)):
    """Worst wanted peak, strongest wanted peak and worst unwanted excursion in V, for one detector kind.

    Filtered results are scaled back by the detector's gain, so they read as the
    peak of the channel's own pulse that gives the same filtered peak. wander
    is the (low, high) range in V that edges before the history add at the
    node. It is slow, so it passes the detector whole, and it counts against
    the threshold on both sides.
    """
    rising = kind == "rise"
    sign = 1 if rising else -1
    aggressor = node.aggressor(filtered)
    before, now = bits[:, -3], bits[:, -2]
    wanted = (before == (0 if rising else 1)) & (now == (1 if rising else 0))
    quiet = now == (0 if rising else 1)
    if not wanted.any() or not quiet.any():
        raise ValueError("the patterns hold no wanted edge or no quiet UI for this detector")
    scale = node.gain[kind] if filtered else 1.0
    slow = [sign * value for value in wander]
    wanted_peaks = (peaks_over_aggressors(waves[wanted], aggressor, sign) + min(slow)) / scale
    settling = (before != now)[quiet][:, None] & (node.window < node.settle)[None, :]
    unwanted_peaks = (peaks_over_aggressors(waves[quiet], aggressor, sign, settling) + max(slow)) / scale
    return {
        "wanted": pick_worst(wanted_peaks, "min")[1],
        "strongest": pick_worst(wanted_peaks, "max")[1],
        "unwanted": pick_worst(unwanted_peaks, "max")[1],
    }


# slow tail beyond the history

def wander(time, rise, fall, window, first, sequence):
    """Least and greatest sum, in the window, of the tails of every edge first or more UIs before the edge under test.

    The data repeats sequence, and every position in it is taken as the edge
    under test. rise and fall are the responses to one edge, long enough to
    reach well past the history. Only their odd part, half of rise less fall,
    is summed. The even part comes from the bias diode's curvature, and summed
    edge by edge over a long run it would build up to a shift of several mV,
    while traffic that moves equal charge each way shifts the bias line's mean
    by a fraction of a millivolt (a hand estimate from the diode's curvature).
    """
    time, rise = waveform(time, rise, "rising tail")
    fall = waveform(time, fall, "falling tail")[1]
    odd = (rise - fall) / 2
    window = np.asarray(window, float)
    bits = np.asarray(sequence)
    if bits.ndim != 1 or len(bits) < 2 or not np.isin(bits, (0, 1)).all():
        raise ValueError("the sequence must be a row of at least two bits")
    bits = bits.astype(int)
    last = int((time[-1] - window.max()) // UI)
    if last < first:
        raise ValueError(f"the tail record ends at {time[-1] * 1e12:.0f} ps, inside the history")

    # signs of the older edges at every position of the repeating sequence
    ages = np.arange(first, last + 1)
    stream = np.tile(bits, -(-(last + 2) // len(bits)) + 1)
    positions = np.arange(len(stream) - len(bits), len(stream))
    signs = stream[positions[:, None] - ages] - stream[positions[:, None] - ages - 1]

    # sums over the window
    sums = signs @ np.interp(window[None, :] + ages[:, None] * UI, time, odd)

    # Edges older than the record alternate in direction and their tails decay,
    # so together they add at most one tail at the record's end.
    rest = abs(odd[-1])
    return float(sums.min() - rest), float(sums.max() + rest)


def aggressor_wander(time, rise, fall, window, first):
    """Bound on what one aggressor's edges first or more UIs back add in the window, over any pattern.

    The edges alternate in direction and their tails decay, so no pattern adds
    more than the largest tail of either direction beyond the history.
    """
    time, rise = waveform(time, rise, "rising aggressor tail")
    fall = waveform(time, fall, "falling aggressor tail")[1]
    beyond = time >= np.min(window) + first * UI
    if not beyond.any():
        raise ValueError("the aggressor tail record ends inside its history")
    bound = float(max(np.abs(rise[beyond]).max(), np.abs(fall[beyond]).max()))
    return -bound, bound


def pair_wander(tails, window, scale=1.0):
    """Wander of the data and the clock pair as (low, high) in V, and the bound of one aggressor.

    The data repeats PRBS7 and the clock toggles every UI. scale multiplies
    the wanted tails, as a scaled received step does.
    """
    missing = [key for key in ("time", "wr", "wf", "ar", "af") if key not in tails]
    if missing:
        raise ValueError(f"tails lack {missing}")
    reach = aggressor_wander(tails["time"], tails["ar"], tails["af"], window, AGGRESSOR_HISTORY)[1]
    ranges = {}
    for pair, sequence in (("data", prbs.prbs(7, 127)), ("clock", [0, 1])):
        ranges[pair] = wander(tails["time"], tails["wr"] * scale, tails["wf"] * scale, window, HISTORY, sequence)
    return ranges, reach


def with_aggressors(span, reach):
    """A pair's wander widened on both sides by two aggressors of any pattern."""
    return span[0] - 2 * reach, span[1] + 2 * reach


def data_needs(responses, taus, tails, scale=1.0):
    """Largest unwanted and weakest wanted excursion of the data pair in V, the worse of the two detectors.

    Both are equivalent peaks of each detector's response with the wander of
    the edges before the history, so they read in the units of a threshold.
    taus holds each detector kind's time constant, and scale multiplies the
    wanted responses and tails. Also returns each detector's excursions, the
    pairs' wander and the aggressor bound.
    """
    missing = [kind for kind in KINDS if kind not in taus]
    if missing:
        raise ValueError(f"no detector time constant for {missing}")
    responses = responses_checked(responses)
    responses = {**responses, "rise": responses["rise"] * scale, "fall": responses["fall"] * scale}
    nodes = {kind: Node(responses, taus[kind]) for kind in KINDS}
    ranges, reach = pair_wander(tails, nodes["rise"].window, scale)
    slow = with_aggressors(ranges["data"], reach)
    found = {kind: excursions(nodes[kind], *nodes[kind].data(), kind, wander=slow) for kind in KINDS}
    return {
        "unwanted": pick_worst([found[kind]["unwanted"] for kind in KINDS], "max")[1],
        "wanted": pick_worst([found[kind]["wanted"] for kind in KINDS], "min")[1],
        "detectors": found,
        "wander": ranges,
        "reach": reach,
    }


# code windows

def every_code(codes, levels, count):
    """Thresholds of codes 0 to count-1, linear between the measured codes."""
    codes = np.asarray(codes)
    levels = np.asarray(levels, dtype=float)
    if codes.shape != levels.shape or codes.size < 2:
        raise ValueError("one threshold per measured code, at least two codes")
    if np.isnan(levels).any() or np.any(np.diff(codes) <= 0):
        raise ValueError("measured codes must rise and thresholds be numbers")
    if codes[0] != 0 or codes[-1] != count - 1:
        raise ValueError(f"the first and last of {count} codes must be measured")

    # every code measured, some of them beyond the largest pulse as -inf or +inf
    if codes.size == count:
        return levels
    if not np.isfinite(levels).all():
        raise ValueError("only finite thresholds can be interpolated")
    return np.interp(np.arange(count), codes, levels)


def code_windows(levels_mv, wanted_mv, unwanted_mv):
    """Voltage margin of every code and whether it passes: above the unwanted, below the wanted."""
    levels = np.asarray(levels_mv, dtype=float)
    if np.isnan(levels).any() or np.isnan(wanted_mv) or np.isnan(unwanted_mv):
        raise ValueError("thresholds and excursions must be numbers")
    margins = np.minimum(wanted_mv - levels, levels - unwanted_mv)
    return margins, margins > 0


def code_status(levels_mv, wanted_mv, unwanted_mv):
    """Status of every code for the logic bench: 0 passes, 1 fires on unwanted excursions, 2 misses wanted edges."""
    levels = np.asarray(levels_mv, dtype=float)
    margins, passes = code_windows(levels, wanted_mv, unwanted_mv)
    low = levels - unwanted_mv < wanted_mv - levels
    return np.where(passes, 0, np.where(low, 1, 2))


def best_code(margins):
    """Code with the largest margin; of equal margins the lowest code."""
    return pick_worst(margins, "max")


# detector delay

def first_crossing(window, waves, level):
    """Time where each wave first rises through level inside the window, NaN where it never does."""
    waves = np.atleast_2d(waves)
    above = waves >= level
    index = np.argmax(above, axis=-1)
    found = above.any(axis=-1) & (index > 0)
    index = np.clip(index, 1, None)
    before = np.take_along_axis(waves, (index - 1)[..., None], -1)[..., 0]
    after = np.take_along_axis(waves, index[..., None], -1)[..., 0]
    fraction = (level - before) / np.where(after > before, after - before, 1.0)
    times = window[index - 1] + fraction * (window[1] - window[0])
    return np.where(found, times, np.nan)


def delay_residual(node, kind, level_mv, measured):
    """Measured detector delay less the filtered pulse's crossing time, against overdrive.

    measured holds (peak_mv, delay_s) pairs from the block bench, each a
    channel-shaped pulse. Returns overdrive in mV and residual in s, sorted.
    """
    measured = np.asarray(measured, dtype=float)
    if measured.ndim != 2 or measured.shape[1] != 2 or len(measured) < 1 or np.isnan(measured).any():
        raise ValueError("measured delays must be (peak_mv, delay_s) pairs")
    time = node.responses["time"]
    pulse = node.responses["rise"] if kind == "rise" else -node.responses["fall"]
    level = level_mv * 1e-3 * node.gain[kind]
    overdrive, residual, short = [], [], []
    for peak_mv, delay in measured:
        filtered = low_pass(time, pulse * peak_mv * 1e-3 / pulse.max(), node.tau)
        crossing = first_crossing(time, filtered, level)[0]
        if np.isnan(crossing):
            short.append(peak_mv)
            continue
        overdrive.append(peak_mv - level_mv)
        residual.append(delay - crossing)

    # A pulse within a few millivolts of the threshold can fire the transistor fixture while its filtered
    # copy stays under the level. It has no crossing to take a residual from, so it is left out.
    if not overdrive:
        raise ValueError(f"no measured pulse ({', '.join(f'{peak:.1f}' for peak in short)} mV) reaches the "
                         f"{level_mv:.1f} mV threshold")
    order = np.argsort(overdrive)
    return np.array(overdrive)[order], np.array(residual)[order]


def fire_times(node, waves, kind, level_mv, residual, latch, wander=(0.0, 0.0)):
    """Sampler-input crossing time of every wave with every pair of aggressor patterns, at both ends of the wander."""
    sign = 1 if kind == "rise" else -1
    aggressor = node.aggressor(True)
    level = level_mv * 1e-3 * node.gain[kind]
    overdrive, extra = residual
    slow = sorted({sign * value for value in wander})
    times = []
    for wave in np.atleast_2d(waves):
        total = sign * (wave + aggressor[:, None, :] + aggressor[None, :, :])
        total = total.reshape(-1, total.shape[-1])
        for shift in slow:
            crossing = first_crossing(node.window, total + shift, level)
            if np.isnan(crossing).any():
                raise ValueError(f"a wanted {kind} edge never crosses the {level_mv:.1f} mV threshold")
            peaks = (total.max(axis=-1) + shift) / node.gain[kind] * 1e3
            times.append(crossing + np.interp(peaks - level_mv, overdrive, extra) + latch)
    return np.concatenate(times)


def wanted_rows(bits, kind):
    rising = kind == "rise"
    return (bits[:, -3] == (0 if rising else 1)) & (bits[:, -2] == (1 if rising else 0))


# eye and strobe

def eye_widths(data_times, clock_rise_times, clock_fall_times):
    """Eye width in s at the sampler input for the strobes made from rising and from falling clock edges."""
    groups = [np.asarray(group, float).ravel() for group in (data_times, clock_rise_times, clock_fall_times)]
    if any(group.size == 0 or np.isnan(group).any() for group in groups):
        raise ValueError("crossing times must be numbers, at least one each")
    data, rise, fall = groups
    spread = np.ptp(data)
    return {"even": float(np.clip(UI - spread - np.ptp(rise), 0, UI)),
            "odd": float(np.clip(UI - spread - np.ptp(fall), 0, UI))}


def edge_pair(value):
    """(rise, fall) from one value for both edges, a pair, or a dict with rise and fall."""
    if isinstance(value, dict):
        value = (value["rise"], value["fall"])
    pair = np.broadcast_to(np.asarray(value, float), (2,))
    if np.isnan(pair).any():
        raise ValueError(f"{value} is not a number for each edge")
    return float(pair[0]), float(pair[1])


def strobe_windows(delay_rise, delay_fall, data_times, clock_rise_times, clock_fall_times, aperture, skew=0.0,
                   decision=0.0):
    """Setup and hold of both samplers at every strobe code, and whether each code passes.

    skew is the clock plate's edge less the data plate's, one value or one for
    the rising and one for the falling clock edge. decision is the sampler's
    decision point, data less strobe at the flip, which moves the sampling
    instant from the strobe edge. A code passes when both samplers see at least
    half the aperture of setup and of hold.
    """
    data = np.asarray(data_times, float)
    results = []
    for delays, clock, shift in zip((delay_rise, delay_fall), (clock_rise_times, clock_fall_times), edge_pair(skew)):
        delays, clock = np.asarray(delays, float), np.asarray(clock, float)
        if np.isnan(delays).any() or np.isnan(clock).any() or np.isnan(data).any() or np.isnan(decision):
            raise ValueError("strobe delays, crossing times and the decision point must be numbers")
        early = shift + clock.min() + delays + decision
        setup = np.mod(early - data.max(), UI)
        hold = UI - setup - np.ptp(clock) - np.ptp(data)
        results.append(np.minimum(setup, hold) - aperture / 2)
    margin = np.minimum(*results)
    return margin, margin >= 0


def sampling_margins(delay_rise, delay_fall, data_times, clock_rise_times, clock_fall_times, skew=0.0, decision=0.0):
    """Least time from either sampler's sampling instant to the nearest data crossing, at every strobe code.

    The sampling instant is the strobe edge moved by the decision point; skew
    and decision are as for strobe_windows.
    """
    data = np.asarray(data_times, float).ravel()
    if data.size == 0 or np.isnan(data).any() or np.isnan(decision):
        raise ValueError("data crossing times and the decision point must be numbers, at least one time")

    # data crossings as phases in one UI, with the wrap on either side
    phases = np.sort(np.mod(data, UI))
    phases = np.concatenate([[phases[-1] - UI], phases, [phases[0] + UI]])
    results = []
    for delays, clock, shift in zip((delay_rise, delay_fall), (clock_rise_times, clock_fall_times), edge_pair(skew)):
        delays, clock = np.asarray(delays, float), np.unique(np.asarray(clock, float))
        if np.isnan(delays).any() or np.isnan(clock).any() or clock.size == 0:
            raise ValueError("strobe delays and clock crossing times must be numbers, at least one each")
        instants = np.mod(shift + clock[None, :] + delays[:, None] + decision, UI)
        after = np.searchsorted(phases, instants)
        distance = np.minimum(instants - phases[after - 1], phases[after] - instants)
        results.append(distance.min(axis=1))
    return np.minimum(*results)


# error rate

def ber_estimate(voltage_margin, voltage_noise, timing_margin, jitter):
    """Error rate estimate from Gaussian voltage noise and Gaussian random jitter, as log10.

    timing_margin is the distance from the strobe to the nearer eye edge, and
    jitter the rms of the strobe against the data.
    """
    values = np.array([voltage_margin, voltage_noise, timing_margin, jitter], dtype=float)
    if np.isnan(values).any() or voltage_noise <= 0 or jitter <= 0:
        raise ValueError("noise and jitter must be positive numbers")
    log_v = special.log_ndtr(-voltage_margin / voltage_noise)
    log_t = special.log_ndtr(-timing_margin / jitter)
    return float(np.logaddexp(log_v, log_t) / np.log(10))


# tables for the logic bench

def write_table(folder, name, rows, columns):
    """Write name.hex (one status digit a line for $readmemh, 0 where the code passes) and name.csv beside it."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    status = np.asarray(rows["status"]).astype(int)
    (folder / f"{name}.hex").write_text("".join(f"{value:x}\n" for value in status))
    lines = [",".join(["code"] + list(columns))]
    for code in range(len(status)):
        cells = [str(code)]
        for column in columns:
            value = rows[column][code]
            cells.append(f"{value:.3f}" if isinstance(value, (float, np.floating)) else str(int(value)))
        lines.append(",".join(cells))
    (folder / f"{name}.csv").write_text("\n".join(lines) + "\n")


def window_codes(passes):
    """Count of passing codes and the longest run of them."""
    passes = np.asarray(passes, bool)
    longest = run = 0
    for value in passes:
        run = run + 1 if value else 0
        longest = max(longest, run)
    return int(passes.sum()), longest


# the model at one corner

KINDS = ("rise", "fall")
PAIRS = ("data", "clock")
DETECTORS = ("data_rise", "data_fall", "clock_rise", "clock_fall")
CODE_NAMES = DETECTORS + ("strobe",)
BOLTZMANN_OVER_Q = 8.617333e-5
SLOPE_FACTOR = 1.5
STEP_SPAN_MV = (30.0, 90.0)
FIT_CODES = 4
FIT_SPAN = (0.2, 0.8)
DELAY_PEAKS = 3
DEFAULT_WORKERS = 3

# stated, not measured: random jitter of each path
RANDOM_JITTER = 1e-12


def fit_codes(levels_mv, peak_mv):
    """Codes for the shape fit, spread over thresholds from 20 to 80 % of the channel's pulse."""
    levels_mv = np.asarray(levels_mv, float)
    eligible = np.flatnonzero((levels_mv > FIT_SPAN[0] * peak_mv) & (levels_mv < FIT_SPAN[1] * peak_mv))
    if len(eligible) < 2:
        raise ValueError(f"fewer than 2 codes between {FIT_SPAN[0]:.0%} and {FIT_SPAN[1]:.0%} of the {peak_mv:.1f} mV pulse")
    picks = np.linspace(0, len(eligible) - 1, min(FIT_CODES, len(eligible))).round().astype(int)
    return [int(eligible[pick]) for pick in sorted(set(picks))]


def worker_count(environ=None):
    """Block runs at once, from MODEL_WORKERS."""
    environ = os.environ if environ is None else environ
    text = environ.get("MODEL_WORKERS", str(DEFAULT_WORKERS))
    try:
        count = int(text)
    except ValueError:
        raise ValueError(f"MODEL_WORKERS = {text!r} is not a whole number") from None
    if count < 1:
        raise ValueError(f"MODEL_WORKERS = {count} leaves no worker")
    return count


def code_choice(codes, count, strobe_count):
    """Codes asked for by name, checked against their ranges; a name left out takes the best code."""
    codes = dict(codes or {})
    unknown = sorted(set(codes) - set(CODE_NAMES))
    if unknown:
        raise ValueError(f"unknown codes {unknown}; the names are {list(CODE_NAMES)}")
    for name, code in codes.items():
        top = strobe_count if name == "strobe" else count
        if isinstance(code, bool) or not isinstance(code, (int, np.integer)) or not 0 <= code < top:
            raise ValueError(f"code {name} = {code!r} is not a whole number from 0 to {top - 1}")
    return {name: int(code) for name, code in codes.items()}


def offset_choice(offsets_mv):
    """Threshold offset of each detector in mV, 0 where none is given."""
    offsets_mv = dict(offsets_mv or {})
    unknown = sorted(set(offsets_mv) - set(DETECTORS))
    if unknown:
        raise ValueError(f"unknown detectors {unknown}; the names are {list(DETECTORS)}")
    found = {name: float(offsets_mv.get(name, 0.0)) for name in DETECTORS}
    if not all(np.isfinite(value) for value in found.values()):
        raise ValueError(f"offsets must be numbers, not {offsets_mv}")
    return found


def die_offsets(count, sigmas_mv, seed):
    """Threshold offsets in mV of count dies, every detector of a die drawn on its own at its kind's sigma."""
    if count < 1:
        raise ValueError(f"{count} dies")
    sigmas = {kind: float(sigmas_mv[kind]) for kind in KINDS}
    if not all(np.isfinite(value) and value >= 0 for value in sigmas.values()):
        raise ValueError(f"sigmas must be numbers of 0 or more, not {sigmas_mv}")
    draws = np.random.default_rng(seed).standard_normal((count, len(DETECTORS)))
    scale = np.array([sigmas[name.split("_")[1]] for name in DETECTORS])
    return [dict(zip(DETECTORS, (row * scale).tolist())) for row in draws]


def wanted_scale(responses, step_mv):
    """Factor on the wanted responses that makes the larger of the two edges' peaks step_mv; 1 without a step."""
    responses = responses_checked(responses)
    if step_mv is None:
        return 1.0
    if not np.isfinite(step_mv) or step_mv <= 0:
        raise ValueError(f"the received step must be a positive number of mV, not {step_mv}")
    return step_mv * 1e-3 / max(responses["rise"].max(), -responses["fall"].min())


def threshold_chain(kind, table, responses, folder):
    """Thresholds of one detector kind at every code, then its shape fit at codes across the channel's pulse.

    responses is the edge-response job, whose pulse sets the fit's codes.
    """
    levels = detector.thresholds(kind, table, folder / f"thresholds_{kind}", None, True)
    levels = every_code(table, np.asarray(levels, float), len(table))
    pulse_mv = float(responses.result()["wr"].max() * 1e3)
    codes = fit_codes(levels, pulse_mv)
    shape_levels, pulses = blocks.shape_thresholds(kind, codes, folder / f"shape_{kind}")
    fit = fit_tau(pulses["time"], pulses["driver"], pulses["ramp"], shape_levels["driver"], shape_levels["ramp"])
    return {"levels": levels, "fit_codes": codes, "shape_levels": shape_levels, "fit": fit}


def window_jobs(pool, folder):
    """Submit the runs that the detector windows need: edge responses, threshold chains and tails.

    The edge responses go first, because each threshold chain waits for them before its shape fit.
    """
    table = list(detector.CODES)
    responses = pool.submit(blocks.edge_responses, folder / "responses")
    chains = {kind: pool.submit(threshold_chain, kind, table, responses, folder) for kind in KINDS}
    tails = pool.submit(blocks.edge_tails, folder / "tail")
    return responses, chains, tails


def node_parts(edges, chains, tails):
    """Responses, thresholds, detector time constants and tails from the window runs."""
    responses = {"time": edges["time"], "rise": edges["wr"], "fall": edges["wf"],
                 "aggressor_rise": edges["ar"], "aggressor_fall": edges["af"]}
    return {"responses": responses, "levels": {kind: chains[kind]["levels"] for kind in KINDS},
            "taus": {kind: chains[kind]["fit"]["tau"] for kind in KINDS}, "tails": tails}


def measure_windows(folder, workers=None):
    """Only the runs that the detector windows need, for evaluate(..., timing=False) over a full measure's timing."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    workers = worker_count() if workers is None else workers
    with ThreadPoolExecutor(max_workers=workers) as pool:
        responses_job, chain_jobs, tails_job = window_jobs(pool, folder)
        chains = {kind: chain_jobs[kind].result() for kind in KINDS}
        return node_parts(responses_job.result(), chains, tails_job.result())


def set_environment(changes):
    os.environ.update(changes)


def measure_windows_away(folder, workers=None, temp=None, vdd=None):
    """measure_windows on a copy of the corner header with temp or vdd changed, in a process of its own.

    The corner reaches every run through the environment, so each change needs its own process.
    """
    changes = spice.away_from_corner(folder, temp, vdd)
    context = multiprocessing.get_context("spawn")
    with ProcessPoolExecutor(max_workers=1, mp_context=context, initializer=set_environment,
                             initargs=(changes,)) as pool:
        return pool.submit(measure_windows, folder, workers).result()


def measure(folder, workers=None, report=print):
    """Run every block simulation that the codes do not change, up to workers at once, each in its own subfolder.

    workers defaults to MODEL_WORKERS. Returns what evaluate needs.
    """
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    workers = worker_count() if workers is None else workers
    if workers < 1:
        raise ValueError(f"{workers} workers")
    table = list(detector.CODES)
    figures = {}

    with ThreadPoolExecutor(max_workers=workers) as pool:
        responses_job, chain_jobs, tails_job = window_jobs(pool, folder)
        sampler_job = pool.submit(blocks.sampler_aperture, folder / "sampler")
        strobe_job = pool.submit(blocks.strobe_delays, folder / "strobe")
        noise_job = pool.submit(blocks.node_noise, folder / "noise")
        skew_job = pool.submit(tx.clock_skew, folder / "tx")
        edges = responses_job.result()
        chains = {kind: chain_jobs[kind].result() for kind in KINDS}
        aperture, sampler_delay, decision = sampler_job.result()
        strobe = strobe_job.result()
        noise = noise_job.result()
        skew = skew_job.result()
        tails = tails_job.result()

    # channel and node
    responses = node_parts(edges, chains, tails)["responses"]
    figures["pulse_rise_mv"] = float(edges["wr"].max() * 1e3)
    figures["pulse_fall_mv"] = float(-edges["wf"].min() * 1e3)
    figures["aggressor_rise_mv"] = float(edges["ar"].max() * 1e3)
    figures["aggressor_fall_mv"] = float(-edges["af"].min() * 1e3)
    report("RX node, one plate edge: {pulse_rise_mv:.1f} / -{pulse_fall_mv:.1f} mV wanted, "
           "{aggressor_rise_mv:.2f} / -{aggressor_fall_mv:.2f} mV through 1.5 fF from neighbour A".format(**figures))

    # detector thresholds against code
    count = len(table)
    ut = BOLTZMANN_OVER_Q * (spice.corner_params()["temp"] + 273.15) * 1e3
    levels = {kind: chains[kind]["levels"] for kind in KINDS}
    for kind in KINDS:
        inside = (levels[kind] >= STEP_SPAN_MV[0]) & (levels[kind] <= STEP_SPAN_MV[1])
        pairs = inside[1:] & inside[:-1]
        step = float(np.mean(levels[kind][1:][pairs] - levels[kind][:-1][pairs]))
        figures[f"ratio_step_{kind}"] = mirror_ratio(step, SLOPE_FACTOR, ut)
        report(f"{kind} thresholds, codes 0 to {count - 1}: {levels[kind][0]:.1f} to {levels[kind][-1]:.1f} mV, "
               f"{step:.2f} mV a code across {STEP_SPAN_MV[0]:g} to {STEP_SPAN_MV[1]:g} mV, a mirror ratio step of "
               f"{figures[f'ratio_step_{kind}']:.4f} with n = {SLOPE_FACTOR} (stated) and UT = {ut:.2f} mV")

    # detector response fitted from two pulse shapes
    taus = {}
    for kind in KINDS:
        fit, shape_levels = chains[kind]["fit"], chains[kind]["shape_levels"]
        report(f"{kind} detector fit at codes {chains[kind]['fit_codes']}: driver {np.round(shape_levels['driver'], 1)} mV, "
               f"ramp {np.round(shape_levels['ramp'], 1)} mV, ratio {np.round(fit['ratio_measured'], 3)}; "
               f"tau {fit['tau'] * 1e12:.2f} ps gives {fit['ratio_model']:.3f} (rms error {fit['rms_error']:.3f})")
        figures[f"tau_{kind}_ps"] = fit["tau"] * 1e12
        figures[f"shape_ratio_{kind}"] = float(np.mean(fit["ratio_measured"]))
        figures[f"shape_fit_error_{kind}"] = fit["rms_error"]
        taus[kind] = fit["tau"]

    # sampler, strobe line and noise
    figures["aperture_ps"] = aperture * 1e12
    figures["sampler_delay_ps"] = sampler_delay * 1e12
    report(f"sampler: aperture {aperture * 1e12:.2f} ps at {blocks.PUSH_OUT:.0%} push-out, fastest decision "
           f"{sampler_delay * 1e12:.2f} ps, decision point {decision * 1e12:+.2f} ps from the strobe")
    step = float(np.max(np.abs(np.diff((strobe["rise_measured"] + strobe["fall_measured"]) / 2))
                        / np.diff(strobe["measured"])))
    figures["strobe_mean_step_ps"] = step * 1e12
    figures["strobe_range_ps"] = float((strobe["rise"][-1] - strobe["rise"][0]) * 1e12)
    figures["noise_uv"] = noise * 1e6
    figures["decision_ps"] = decision * 1e12

    # slow return of the node after one edge
    for kind, case in zip(KINDS, ("wr", "wf")):
        figures[f"tail_{kind}_mv"] = float(np.interp(HISTORY * UI, tails["time"], tails[case])) * 1e3
    report(f"RX node {HISTORY * UI * 1e12:.0f} ps after one wanted edge, the end of the history: "
           f"{figures['tail_rise_mv']:+.2f} / {figures['tail_fall_mv']:+.2f} mV, "
           f"{tails['wr'][-1] * 1e3:+.3f} / {tails['wf'][-1] * 1e3:+.3f} mV after {blocks.TAIL_STOP * 1e9:g} ns")

    # TX clock-to-data skew at the plates
    figures["tx_skew_rise_ps"] = skew["rise"] * 1e12
    figures["tx_skew_fall_ps"] = skew["fall"] * 1e12
    figures["tx_skew_spread_ps"] = skew["spread"] * 1e12
    report(f"TX plates: clock less data {skew['rise'] * 1e12:+.2f} ps at rising and {skew['fall'] * 1e12:+.2f} ps at "
           f"falling clock edges, spread {skew['spread'] * 1e12:.2f} ps over {skew['count']} data crossings")
    return {"responses": responses, "levels": levels, "taus": taus, "aperture": aperture, "decision": decision,
            "strobe": strobe, "strobe_step": step, "noise": noise, "skew": {"rise": skew["rise"], "fall": skew["fall"]},
            "tails": tails, "figures": figures}


def crossing_times(nodes, waves, levels_mv, residual, latch, wander):
    """Sampler-input crossing times of the wanted edges of every detector, by detector name.

    waves holds each detector's (bits, node waves), levels_mv its threshold,
    residual its kind's delay residual and latch its latch delay in s. wander
    holds the (low, high) range of each pair.
    """
    times = {}
    for name in DETECTORS:
        pair, kind = name.split("_")
        bits, wave = waves[name]
        times[name] = fire_times(nodes[kind], wave[wanted_rows(bits, kind)], kind, levels_mv[name],
                                 residual[kind], latch[name], wander[pair])
    return times


def sampler_eye(times):
    """Data crossings of both directions, and the eye widths of both samplers, from crossing_times."""
    data = np.concatenate([times["data_rise"], times["data_fall"]])
    return data, eye_widths(data, times["clock_rise"], times["clock_fall"])


def delay_peaks(excursion, nominal_mv, shifted_mv):
    """Received peaks for the delay runs, spanning every detector's overdrive from its weakest wanted edge to its strongest."""
    low, high = [], []
    for name in DETECTORS:
        kind = name.split("_")[1]
        low.append(nominal_mv[kind] + excursion[name]["wanted"] * 1e3 - shifted_mv[name])
        high.append(nominal_mv[kind] + excursion[name]["strongest"] * 1e3 - shifted_mv[name])
    return np.linspace(min(low), max(high), DELAY_PEAKS)


def delay_timings(peaks, rise_code, fall_code, folder, workers, delay_runs=None, report=print):
    """Detector delay runs at each received peak and the data codes, taking those already in delay_runs."""
    delay_runs = {} if delay_runs is None else delay_runs
    keys = [(round(float(peak), 9), int(rise_code), int(fall_code)) for peak in peaks]
    missing = [index for index, key in enumerate(keys) if key not in delay_runs]
    if len(missing) < len(keys):
        report(f"delay runs: {len(keys) - len(missing)} of {len(keys)} taken from an earlier evaluation")
    with ThreadPoolExecutor(max_workers=workers) as pool:
        jobs = {index: pool.submit(detector.delays, keys[index][0], rise_code, fall_code, Path(folder) / f"delay_{index}",
                                   allow_missed=True)
                for index in missing}
        for index, job in jobs.items():
            delay_runs[keys[index]] = job.result()
    return [delay_runs[key] for key in keys]


def close_eye(folder, strobe, figures, tables, report, why):
    """Record an eye that no strobe code opens, for the reason why: every strobe code fails and no timing is given."""
    report(f"eye closed: {why}")
    figures["eye_closed"] = 1
    write_table(folder, "window_strobe", {"status": np.ones(len(strobe["codes"]), int)}, ["status"])
    figures["window_strobe_codes"], figures["window_strobe_run"] = 0, 0
    if tables is not None:
        tables["strobe_margin"] = np.full(len(strobe["codes"]), np.nan)
    return figures


def evaluate(measured, folder, codes=None, offsets_mv=None, step_mv=None, report=print, workers=None, timing=True,
             delay_runs=None, tables=None):
    """Margins, eye and window tables from measured blocks, at the given codes.

    codes names any of the five codes (data_rise, data_fall, clock_rise,
    clock_fall, strobe); the rest take their best code. offsets_mv shifts each
    detector's threshold by its own offset in mV. step_mv scales the wanted
    responses of data and clock so that the received step, the larger of the
    two edges' peaks, is that many mV, with the aggressors at full swing. The
    only simulations are the detector delays at the data pair's codes. Writes
    the pass-window tables into folder.

    Without timing, evaluate stops after the detector windows and the voltage
    margin, and runs nothing. delay_runs, a dict kept by the caller, holds the
    delay runs by received peak and data codes, so that a later evaluation
    asking for the same run takes it from there. tables, a dict kept by the
    caller, receives the strobe margin in s of every strobe code (NaN for all
    of them when the eye is closed).
    """
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    workers = worker_count() if workers is None else workers
    levels = measured["levels"]
    count = len(levels["rise"])
    strobe = measured["strobe"]
    asked = code_choice(codes, count, len(strobe["codes"]))
    offsets = offset_choice(offsets_mv)
    figures = dict(measured["figures"])
    responses = measured["responses"]
    scale = wanted_scale(responses, step_mv)
    responses = {**responses, "rise": responses["rise"] * scale, "fall": responses["fall"] * scale}
    if step_mv is not None:
        figures["step_mv"] = float(step_mv)
        report(f"wanted responses scaled by {scale:.3f} to a received step of {step_mv:g} mV, aggressors at full swing")
    for name in DETECTORS:
        figures[f"offset_{name}_mv"] = offsets[name]

    # data pair's needs with the wander from edges before the history, and the clock pair's wander
    need = data_needs(measured["responses"], measured["taus"], measured["tails"], scale)
    nodes = {kind: Node(responses, measured["taus"][kind]) for kind in KINDS}
    reach = need["reach"]
    figures["wander_aggressor_mv"] = reach * 1e3
    slow = {}
    for pair in PAIRS:
        low, high = need["wander"][pair]
        slow[pair] = with_aggressors((low, high), reach)
        figures[f"wander_{pair}_low_mv"] = low * 1e3
        figures[f"wander_{pair}_high_mv"] = high * 1e3
        report(f"wander beyond the history, {pair}: {low * 1e3:+.2f} to {high * 1e3:+.2f} mV, and up to "
               f"{reach * 1e3:.2f} mV from each aggressor")
    figures["need_unwanted_eq_mv"] = need["unwanted"] * 1e3
    figures["need_wanted_eq_mv"] = need["wanted"] * 1e3

    # worst excursions of every detector
    waves, excursion = {}, {}
    for name in DETECTORS:
        pair, kind = name.split("_")
        node = nodes[kind]
        source = node.data if pair == "data" else node.clocks
        bits, filtered = source()
        waves[name] = (bits, filtered)
        if pair == "data":
            excursion[name] = need["detectors"][kind]
        else:
            excursion[name] = excursions(node, bits, filtered, kind, wander=slow[pair])
        plain = excursions(node, bits, source(False)[1], kind, filtered=False, wander=slow[pair])
        still = excursions(node, bits, filtered, kind)
        figures[f"{pair}_wanted_{kind}_mv"] = plain["wanted"] * 1e3
        figures[f"{pair}_unwanted_{kind}_mv"] = plain["unwanted"] * 1e3
        figures[f"{pair}_wanted_{kind}_eq_mv"] = excursion[name]["wanted"] * 1e3
        figures[f"{pair}_unwanted_{kind}_eq_mv"] = excursion[name]["unwanted"] * 1e3
        report(f"{name}: wander moves the weakest wanted equivalent peak by "
               f"{(excursion[name]['wanted'] - still['wanted']) * 1e3:+.2f} mV and the largest unwanted by "
               f"{(excursion[name]['unwanted'] - still['unwanted']) * 1e3:+.2f} mV")
    figures["wanted_mv"] = min(figures[f"data_wanted_{kind}_mv"] for kind in KINDS)
    figures["unwanted_mv"] = max(figures[f"data_unwanted_{kind}_mv"] for kind in KINDS)

    # pass window of every detector code
    chosen, shifted = {}, {}
    for name in DETECTORS:
        kind = name.split("_")[1]
        table = levels[kind] + offsets[name]
        wanted, unwanted = excursion[name]["wanted"] * 1e3, excursion[name]["unwanted"] * 1e3
        margins, passes = code_windows(table, wanted, unwanted)
        best, best_margin = best_code(margins)
        code = asked.get(name, best)
        chosen[name] = code
        shifted[name] = float(table[code])
        write_table(folder, f"window_{name}", {"status": code_status(table, wanted, unwanted), "threshold_mv": table,
                                                "margin_mv": margins}, ["threshold_mv", "margin_mv", "status"])
        figures[f"window_{name}_codes"] = window_codes(passes)[0]
        figures[f"code_{name}"] = code
        figures[f"threshold_{name}_mv"] = shifted[name]
        figures[f"margin_{name}_mv"] = float(margins[code])
        report(f"{name}: {window_codes(passes)[0]} passing codes, best {best} ({best_margin:.1f} mV), "
               f"at code {code} {margins[code]:.1f} mV")
    figures["margin_mv"] = min(figures[f"margin_{name}_mv"] for name in DETECTORS)
    if not timing:
        return figures

    # A detector whose wanted edges stay under its threshold has no crossing to time,
    # so no strobe code can pass and the timing figures are left out.
    missed = [name for name in DETECTORS if excursion[name]["wanted"] * 1e3 <= shifted[name]]
    figures["eye_closed"] = 0
    if missed:
        return close_eye(folder, strobe, figures, tables, report,
                         f"the wanted edges of {', '.join(missed)} never reach the threshold at the code")

    # detector delay against overdrive, at the data pair's codes
    nominal = {kind: float(levels[kind][chosen[f"data_{kind}"]]) for kind in KINDS}
    peaks = delay_peaks(excursion, nominal, shifted)
    timings = delay_timings(peaks, chosen["data_rise"], chosen["data_fall"], folder, workers, delay_runs, report)

    # A received peak that leaves the transistor fixture under its threshold at the data code, though
    # the threshold table puts it above, is a wanted edge that the lane misses, so the eye is closed.
    unfired = [(kind, float(peak)) for peak, timing in zip(peaks, timings) for kind in KINDS
               if not timing[f"fired_{kind}"] > 0.5]
    if unfired:
        return close_eye(folder, strobe, figures, tables, report,
                         f"the delay fixture at codes {chosen['data_rise']} and {chosen['data_fall']} did not fire on "
                         + ", ".join(f"the {peak:.1f} mV {kind} pulse" for kind, peak in unfired)
                         + ", which the threshold tables put above their thresholds")
    points = {kind: [] for kind in KINDS}
    for peak, timing in zip(peaks, timings):
        points["rise"].append((timing["peak_rise_mv"], timing["delay_rise_ps"] * 1e-12))
        points["fall"].append((timing["peak_fall_mv"], timing["delay_fall_ps"] * 1e-12))
        report(f"delays at {peak:.1f} mV: rise {timing['delay_rise_ps']:.2f} ps, fall {timing['delay_fall_ps']:.2f} ps, "
               f"latch set {timing['latch_set_ps']:.2f} ps, reset {timing['latch_reset_ps']:.2f} ps at the q and qb "
               f"crossing, {timing['q_set_ps']:.2f} and {timing['q_reset_ps']:.2f} ps on q alone")
    residual = {kind: delay_residual(nodes[kind], kind, nominal[kind], points[kind]) for kind in KINDS}
    for kind in KINDS:
        figures[f"delay_{kind}_weak_ps"] = points[kind][0][1] * 1e12
        figures[f"delay_{kind}_strong_ps"] = points[kind][-1][1] * 1e12

    # The samplers compare data_nrz with data_nrzb, so the data pair is timed at the crossing of q and qb.
    # The strobe line reads clk_nrz alone, so the clock pair is timed on q.
    latch = {}
    for name, (kind, column) in {"data_rise": ("set", "latch_set_ps"), "data_fall": ("reset", "latch_reset_ps"),
                                 "clock_rise": ("set", "q_set_ps"), "clock_fall": ("reset", "q_reset_ps")}.items():
        latch[name] = float(np.mean([timing[column] for timing in timings])) * 1e-12
        figures[f"latch_{name}_ps"] = latch[name] * 1e12

    # crossing times at the sampler input
    times = crossing_times(nodes, waves, shifted, residual, latch, slow)
    data_times, widths = sampler_eye(times)
    figures["eye_even_ui"] = widths["even"] / UI
    figures["eye_odd_ui"] = widths["odd"] / UI
    figures["eye_ui"] = min(widths.values()) / UI
    figures["data_spread_ps"] = float(np.ptp(data_times)) * 1e12
    figures["data_rise_spread_ps"] = float(np.ptp(times["data_rise"])) * 1e12
    figures["data_fall_spread_ps"] = float(np.ptp(times["data_fall"])) * 1e12
    figures["rise_fall_offset_ps"] = float(np.mean(times["data_rise"]) - np.mean(times["data_fall"])) * 1e12
    figures["clock_jitter_rise_ps"] = float(np.ptp(times["clock_rise"])) * 1e12
    figures["clock_jitter_fall_ps"] = float(np.ptp(times["clock_fall"])) * 1e12

    # pass window of every strobe code
    aperture, skew, decision = measured["aperture"], measured["skew"], measured["decision"]
    margin, passes = strobe_windows(strobe["rise"], strobe["fall"], data_times, times["clock_rise"],
                                    times["clock_fall"], aperture, skew, decision)
    measured_codes = np.isin(strobe["codes"], strobe["measured"])
    write_table(folder, "window_strobe", {"status": np.where(passes, 0, 1), "delay_rise_ps": strobe["rise"] * 1e12,
                                          "delay_fall_ps": strobe["fall"] * 1e12, "margin_ps": margin * 1e12,
                                          "measured": measured_codes},
                ["delay_rise_ps", "delay_fall_ps", "margin_ps", "measured", "status"])
    figures["window_strobe_codes"], figures["window_strobe_run"] = window_codes(passes)
    if tables is not None:
        tables["strobe_margin"] = np.asarray(margin, float)

    # sampling margin at the strobe code
    best_strobe = best_code(margin)[0]
    strobe_code = asked.get("strobe", best_strobe)
    sampling = sampling_margins(strobe["rise"], strobe["fall"], data_times, times["clock_rise"],
                                times["clock_fall"], skew, decision)
    figures["code_strobe"] = strobe_code
    figures["strobe_margin_ps"] = float(margin[strobe_code]) * 1e12
    figures["sampling_margin_ps"] = float(sampling[strobe_code]) * 1e12
    report(f"strobe: {figures['window_strobe_codes']} passing codes, best {best_strobe}, at code {strobe_code} "
           f"{figures['sampling_margin_ps']:.1f} ps from the nearest data crossing")

    # timing budget and error rate estimate
    step = measured["strobe_step"]
    timing_margin = min(widths.values()) / 2 - aperture / 2 - step / 2
    figures["timing_margin_ps"] = timing_margin * 1e12
    figures["random_jitter_ps"] = RANDOM_JITTER * 1e12
    figures["ber_log10_estimate"] = ber_estimate(figures["margin_mv"] * 1e-3, measured["noise"], timing_margin,
                                                 np.sqrt(2) * RANDOM_JITTER)
    return figures


def run(folder, codes=None, report=print):
    """Measure the blocks at the signoff corner, then evaluate the model at the given codes (best codes by default)."""
    measured = measure(folder, report=report)
    return evaluate(measured, folder, codes, report=report)
