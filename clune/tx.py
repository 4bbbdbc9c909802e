"""Transmitter lane fixture and plate timing."""

import numpy as np

from clune import measure, prbs, spice

UI = 125e-12
PERIOD = 2 * UI
WORD = 8 * UI
EDGE = 12e-12
FIRST_EDGE = 100e-12
RESET_EDGES = 4
SETTLE_WORDS = 3
LAUNCH_DELAY = 200e-12

# a short run for the plate skew alone: three settling words and three measured ones
SKEW_WORDS = 7

LEVELS = {
    "level1": ("v(clk1g)", [f"v(d{line})" for line in range(8)]),
    "level2": ("v(xtx.clk2)", ["v(xtx.s04)", "v(xtx.s26)", "v(xtx.s15)", "v(xtx.s37)"]),
    "level3": ("v(xtx.clk4)", ["v(xtx.s0246)", "v(xtx.s1357)"]),
}
LEVEL_NETS = [net for _, inputs in LEVELS.values() for net in inputs]
PROBES = ["v(pad_data)", "v(pad_clk)", "v(xtx.clk4)", "v(xtx.clk2)", "v(clk1g)", *LEVEL_NETS, "i(vtx)"]


def pwl(times, levels, vdd):
    """Square steps with linear edges of EDGE, starting from the first level."""
    points = [(0.0, levels[0])]
    for time, level in zip(times, levels[1:]):
        if level != points[-1][1]:
            points += [(time, points[-1][1]), (time + EDGE, level)]
    return " ".join(f"{t * 1e12:.3f}p {v * vdd:.4f}" for t, v in points)


def timing(words):
    """Reset release, first word-clock edge, word changes, stop and the settled window of a run of words."""
    release = FIRST_EDGE + (RESET_EDGES + 0.25) * PERIOD
    start_edge = FIRST_EDGE + (RESET_EDGES + 1) * PERIOD
    change = [start_edge + LAUNCH_DELAY + WORD * (k - 1) for k in range(1, words)]
    stop = start_edge + WORD * (words - 1) + 2 * PERIOD
    window = (start_edge + SETTLE_WORDS * WORD, stop - PERIOD)
    return {"release": release, "start_edge": start_edge, "change": change, "stop": stop, "window": window}


def deck(words, vdd):
    """The TX lane with its channel, fed words of PRBS7; returns the deck and the bits sent."""
    if words <= SETTLE_WORDS + 1:
        raise ValueError(f"{words} words leave nothing to measure after {SETTLE_WORDS} settling words")
    times = timing(words)
    bits = prbs.prbs(7, 8 * words)
    lines = bits.reshape(words, 8)
    sources = []
    for line in range(8):
        sources.append(f"vd{line} src{line} 0 pwl({pwl(times['change'], lines[:, line], vdd)})")
        sources.append(f"rd{line} src{line} d{line} {{100*r_scale}}")
    text = f"""* transmitter lane bench
{spice.preamble()}
.include {spice.ROOT / 'netlist' / 'tx_lane.spice'}
.include {spice.ROOT / 'benches' / 'channel.spice'}

* supplies
vtx vdd_tx 0 {{vdd}}

* 4 GHz clock and reset
vclk clksrc 0 pulse(0 {{vdd}} {FIRST_EDGE * 1e12 - EDGE * 0.5e12:.3f}p {EDGE * 1e12:.1f}p {EDGE * 1e12:.1f}p {(UI - EDGE) * 1e12:.3f}p {PERIOD * 1e12:.1f}p)
rclk clksrc clk4g {{50*r_scale}}
vrst rstsrc 0 pwl(0 {{vdd}} {times['release'] * 1e12:.3f}p {{vdd}} {(times['release'] + EDGE) * 1e12:.3f}p 0)
rrst rstsrc rst {{100*r_scale}}

* data lines
{chr(10).join(sources)}

* lane, with the word clock loaded by the logic's clock pins
xtx clk4g rst d0 d1 d2 d3 d4 d5 d6 d7 pad_data pad_clk clk1g vdd_tx vdd_tx 0 tx_lane
cword clk1g 0 {{2f*c_scale}}

* channel, with the receiver nodes held near their bias
xch pad_data pad_clk 0 0 0 rx_data rx_clk rx_a rx_b rx_c channel
rrxd rx_data rxbias {{500*r_scale}}
rrxc rx_clk rxbias {{500*r_scale}}
vrxbias rxbias 0 0.3

* Start from power-up with uic, because the serializer and divider latches
* are dynamic and ngspice finds no operating point for them at ss and -20 C.
.tran 0.5p {times['stop'] * 1e12:.1f}p 0 1p uic
.control
set wr_singlescale
set wr_vecnames
run
wrdata tx_waves.txt {" ".join(PROBES)}
.endc
.end
"""
    return text, bits


def simulate(words, folder, name="tx"):
    """Run the TX lane for words of PRBS7; returns its waves, the bits sent and its timing."""
    vdd = spice.corner_params()["vdd"]
    text, bits = deck(words, vdd)
    spice.run(text, name, folder)
    waves = spice.read_wrdata(folder / "tx_waves.txt", PROBES)
    times = timing(words)
    if waves["time"][-1] < times["stop"] * 0.999:
        raise spice.SimulationError(f"simulation stopped at {waves['time'][-1] * 1e9:.3f} ns")
    return waves, bits, times


def plate_skew(time, data, clock, vdd, window):
    """Clock plate crossing less the nearest data plate crossing, for every data crossing in the window.

    Returns the differences in s and, for each, whether that clock crossing rises.
    """
    data_mid = np.sort(np.concatenate([measure.crossings(time, data, 0.5 * vdd, d) for d in (1, -1)]))
    data_mid = data_mid[(data_mid > window[0]) & (data_mid < window[1])]
    rises = measure.crossings(time, clock, 0.5 * vdd, 1)
    falls = measure.crossings(time, clock, 0.5 * vdd, -1)
    clock_mid = np.concatenate([rises, falls])
    rising = np.concatenate([np.ones(len(rises), bool), np.zeros(len(falls), bool)])
    keep = (clock_mid > window[0] - UI) & (clock_mid < window[1] + UI)
    clock_mid, rising = clock_mid[keep], rising[keep]
    if len(data_mid) == 0:
        raise spice.SimulationError("pad_data does not toggle in the window")
    if len(clock_mid) == 0:
        raise spice.SimulationError("pad_clk does not toggle in the window")
    nearest = np.argmin(np.abs(clock_mid[None, :] - data_mid[:, None]), axis=1)
    skew = clock_mid[nearest] - data_mid
    if np.any(np.abs(skew) > UI / 2):
        raise spice.SimulationError("a data crossing has no clock crossing within half a UI")
    return skew, rising[nearest]


def skew_by_edge(skew, rising):
    """Mean skew toward rising and toward falling clock crossings, in s."""
    skew, rising = np.asarray(skew, float), np.asarray(rising, bool)
    found = {}
    for name, mask in (("rise", rising), ("fall", ~rising)):
        if not mask.any():
            raise spice.SimulationError(f"no data crossing lies next to a {name} of the clock")
        found[name] = float(np.mean(skew[mask]))
    return found


def clock_skew(folder):
    """Clock-to-data plate skew of the TX from a short run: mean by clock edge, and the spread, in s."""
    waves, _, times = simulate(SKEW_WORDS, folder, "tx_skew")
    vdd = spice.corner_params()["vdd"]
    skew, rising = plate_skew(waves["time"], waves["v(pad_data)"], waves["v(pad_clk)"], vdd, times["window"])
    found = skew_by_edge(skew, rising)
    found["spread"] = float(np.ptp(skew))
    found["count"] = len(skew)
    return found
