# Transmitter lane bench

import numpy as np

from clune import measure, prbs, spice

UI = 125e-12
PERIOD = 2 * UI
WORD = 8 * UI
EDGE = 12e-12
WORDS = 13
FIRST_EDGE = 100e-12
RESET_EDGES = 4
SETTLE_WORDS = 3
MIN_BITS = 64
LAUNCH_DELAY = 200e-12
LEVELS = {
    "level1": ("v(clk1g)", [f"v(d{line})" for line in range(8)]),
    "level2": ("v(xtx.clk2)", ["v(xtx.s04)", "v(xtx.s26)", "v(xtx.s15)", "v(xtx.s37)"]),
    "level3": ("v(xtx.clk4)", ["v(xtx.s0246)", "v(xtx.s1357)"]),
}
LEVEL_NETS = [net for _, inputs in LEVELS.values() for net in inputs]


def pwl(times, levels, vdd):
    """Square steps with linear edges of EDGE, starting from the first level."""
    points = [(0.0, levels[0])]
    for time, level in zip(times, levels[1:]):
        if level != points[-1][1]:
            points += [(time, points[-1][1]), (time + EDGE, level)]
    return " ".join(f"{t * 1e12:.3f}p {v * vdd:.4f}" for t, v in points)


def edge_times(time, wave, vdd, start, stop):
    """10-90 % times of every full edge whose mid crossing lies in the window."""
    result = []
    for direction in (1, -1):
        low = measure.crossings(time, wave, 0.1 * vdd, direction)
        high = measure.crossings(time, wave, 0.9 * vdd, direction)
        first, last = (low, high) if direction > 0 else (high, low)
        for mid in measure.crossings(time, wave, 0.5 * vdd, direction):
            if not start <= mid <= stop:
                continue
            before, after = first[first < mid], last[last > mid]
            if len(before) == 0 or len(after) == 0:
                raise spice.SimulationError(f"edge at {mid * 1e9:.3f} ns never reaches 10 % or 90 %")
            result.append(after[0] - before[-1])
    return np.array(result)


def main():
    corner = spice.corner_params()
    vdd = corner["vdd"]
    folder = spice.run_dir()
    print(f"tx bench at {corner['corner']}, vdd {vdd} V", flush=True)

    # place the reset release and the word clock
    release = FIRST_EDGE + (RESET_EDGES + 0.25) * PERIOD
    start_edge = FIRST_EDGE + (RESET_EDGES + 1) * PERIOD
    change = [start_edge + LAUNCH_DELAY + WORD * (k - 1) for k in range(1, WORDS)]
    stop = start_edge + WORD * (WORDS - 1) + 2 * PERIOD

    # build the PRBS7 words
    bits = prbs.prbs(7, 8 * WORDS)
    words = bits.reshape(WORDS, 8)
    print(f"  {WORDS} words of PRBS7, lines change {LAUNCH_DELAY * 1e12:.0f} ps after each word-clock launch edge", flush=True)

    # write the deck
    sources = []
    for line in range(8):
        sources.append(f"vd{line} src{line} 0 pwl({pwl(change, words[:, line], vdd)})")
        sources.append(f"rd{line} src{line} d{line} {{100*r_scale}}")
    deck = f"""* transmitter lane bench
{spice.preamble()}
.include {spice.ROOT / 'netlist' / 'tx_lane.spice'}
.include {spice.ROOT / 'benches' / 'channel.spice'}

* supplies
vtx vdd_tx 0 {{vdd}}

* 4 GHz clock and reset
vclk clksrc 0 pulse(0 {{vdd}} {FIRST_EDGE * 1e12 - EDGE * 0.5e12:.3f}p {EDGE * 1e12:.1f}p {EDGE * 1e12:.1f}p {(UI - EDGE) * 1e12:.3f}p {PERIOD * 1e12:.1f}p)
rclk clksrc clk4g {{50*r_scale}}
vrst rstsrc 0 pwl(0 {{vdd}} {release * 1e12:.3f}p {{vdd}} {(release + EDGE) * 1e12:.3f}p 0)
rrst rstsrc rst {{100*r_scale}}

* data lines
{chr(10).join(sources)}

* lane, with the word clock loaded by the logic's clock pins
xtx clk4g rst d0 d1 d2 d3 d4 d5 d6 d7 pad_data pad_clk clk1g vdd_tx 0 tx_lane
cword clk1g 0 {{2f*c_scale}}

* channel, with the receiver nodes held near their bias
xch pad_data pad_clk 0 0 0 rx_data rx_clk rx_a rx_b rx_c channel
rrxd rx_data rxbias {{500*r_scale}}
rrxc rx_clk rxbias {{500*r_scale}}
vrxbias rxbias 0 0.3

* Start from power-up with uic, because the serializer and divider latches
* are dynamic and ngspice finds no operating point for them at ss and -20 C.
.tran 0.5p {stop * 1e12:.1f}p 0 1p uic
.control
set wr_singlescale
set wr_vecnames
run
wrdata tx_waves.txt v(pad_data) v(pad_clk) v(xtx.clk4) v(xtx.clk2) v(clk1g) {" ".join(LEVEL_NETS)} i(vtx)
.endc
.end
"""
    print("  simulating the lane", flush=True)
    spice.run(deck, "tx", folder)
    names = ["v(pad_data)", "v(pad_clk)", "v(xtx.clk4)", "v(xtx.clk2)", "v(clk1g)", *LEVEL_NETS, "i(vtx)"]
    waves = spice.read_wrdata(folder / "tx_waves.txt", names)
    time = waves["time"]
    if time[-1] < stop * 0.999:
        raise spice.SimulationError(f"simulation stopped at {time[-1] * 1e9:.3f} ns")
    data, clock = waves["v(pad_data)"], waves["v(pad_clk)"]

    # check each level's inputs against its capturing edge
    print("  checking capture margins at each level", flush=True)
    window = (start_edge + SETTLE_WORDS * WORD, stop - PERIOD)
    margins = {}
    for level, (clock_net, inputs) in LEVELS.items():
        falls = measure.crossings(time, waves[clock_net], 0.5 * vdd, -1)
        setup, hold = [], []
        for net in inputs:
            wave = waves[net]
            for moment in np.concatenate([measure.crossings(time, wave, 0.5 * vdd, d) for d in (1, -1)]):
                if window[0] - WORD < moment < window[1] and np.any(falls < moment) and np.any(falls > moment):
                    hold.append(moment - falls[falls < moment][-1])
                    setup.append(falls[falls > moment][0] - moment)
        if not setup:
            raise spice.SimulationError(f"no input changes at {level}")
        margins[f"setup_{level}_ps"] = min(setup) * 1e12
        margins[f"hold_{level}_ps"] = min(hold) * 1e12

    # sample pad_data at mid-UI, placed from its own edges
    print("  sampling pad_data at mid-UI", flush=True)
    data_mid = np.sort(np.concatenate([measure.crossings(time, data, 0.5 * vdd, d) for d in (1, -1)]))
    data_mid = data_mid[(data_mid > window[0]) & (data_mid < window[1])]
    if len(data_mid) < 2:
        raise spice.SimulationError("pad_data does not toggle")
    phase = np.angle(np.mean(np.exp(2j * np.pi * data_mid / UI))) / (2 * np.pi) * UI
    first = phase + UI * np.ceil((window[0] - phase) / UI)
    bit_starts = np.arange(first, window[1] - UI, UI)
    received = (np.interp(bit_starts + UI / 2, time, data) > 0.5 * vdd).astype(int)
    if len(received) < MIN_BITS:
        raise spice.SimulationError(f"only {len(received)} bits sampled")

    # align with the sent stream
    lag, errors, _ = measure.align(bits, received, len(bits) - len(received))
    word = lag // 8
    launch = change[word - 1] if word > 0 else 0.0
    latency = bit_starts[0] - launch - (lag % 8) * UI
    print(f"  best alignment at sent bit {lag}, {errors} errors in {len(received)} bits", flush=True)

    # measure edges, skew and duty
    print("  measuring edges, skew, duty and energy", flush=True)
    data_edges = edge_times(time, data, vdd, *window)
    clock_edge_times = edge_times(time, clock, vdd, *window)
    clock_mid = np.concatenate([measure.crossings(time, clock, 0.5 * vdd, d) for d in (1, -1)])
    clock_mid = clock_mid[(clock_mid > window[0] - UI) & (clock_mid < window[1] + UI)]
    if len(clock_mid) == 0:
        raise spice.SimulationError("pad_clk does not toggle")
    skew = [np.min(np.abs(clock_mid - moment)) for moment in data_mid]
    clk4 = waves["v(xtx.clk4)"]
    rise4, fall4 = measure.crossings(time, clk4, 0.5 * vdd, 1), measure.crossings(time, clk4, 0.5 * vdd, -1)
    rise4 = rise4[(rise4 > window[0]) & (rise4 < window[1])]
    high = [fall4[fall4 > moment][0] - moment for moment in rise4 if np.any(fall4 > moment)]
    duty_error = np.max(np.abs(np.array(high) - PERIOD / 2))
    energy = measure.energy(time, -waves["i(vtx)"], vdd, *window) / ((window[1] - window[0]) / UI)
    if len(data_edges) == 0 or len(skew) == 0 or len(high) == 0:
        raise spice.SimulationError("no edges in the measurement window")

    figures = {
        "errors": errors,
        "bits": len(received),
        "latency_ps": latency * 1e12,
        "edge_ps": np.max(data_edges) * 1e12,
        "clk_edge_ps": np.max(clock_edge_times) * 1e12,
        "skew_ps": np.max(skew) * 1e12,
        "clk_duty_err_ps": duty_error * 1e12,
        "energy_pj": energy * 1e12,
        **margins,
    }
    for name, value in figures.items():
        print(f"{name} = {value:.4g}")

    # fail on errors or on an input that changes at its capturing edge
    if errors > 0 or min(margins.values()) <= 0:
        raise spice.SimulationError(f"{errors} errors, worst level margin {min(margins.values()):.1f} ps")


if __name__ == "__main__":
    spice.bench(main, "tx")
