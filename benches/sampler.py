# Sampler and demux bench

import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from clune import spice  # noqa: E402

UI = 125e-12
EDGE = 12e-12
START = 200e-12
RESET_END = 1.0e-9
WORD = 8 * UI
SETTLE_WORDS = 4
FULL_WORDS = 36
SWEEP_CODES = [0, 13, 26, 39, 52, 63]
SEGMENT_WORDS = 5
SEGMENT_SKIP = 2
WORD_LOAD_FF = 0.5


def prbs7(count, seed=0x7F):
    """PRBS7 (x^7 + x^6 + 1) bits, first bit first."""
    state = seed
    bits = []
    for _ in range(count):
        new = ((state >> 6) ^ (state >> 5)) & 1
        bits.append(state >> 6 & 1)
        state = ((state << 1) | new) & 0x7F
    return np.array(bits, dtype=int)


def nrz_pwl(bits, invert=False):
    """PWL points of an NRZ wave with linear edges centred on the bit boundaries."""
    level = [int(b) ^ int(invert) for b in bits]
    points = [(0.0, level[0])]
    for n in range(1, len(level)):
        if level[n] != level[n - 1]:
            boundary = START + n * UI
            points += [(boundary - EDGE / 2, level[n - 1]), (boundary + EDGE / 2, level[n])]
    return " ".join(f"{t * 1e12:.1f}p {{{v}*vdd}}" for t, v in points)


def probes():
    back = ["even_q", "even", "odd", "strobe", "clk2g", "d2_0", "d2_1", "d2_2", "d2_3"]
    return [f"v(xback.{net})" for net in back] + ["v(clk1g)"] + [f"v(w{k})" for k in range(8)] + ["i(vback)"]


def segment_start(index):
    return RESET_END + WORD + index * SEGMENT_WORDS * WORD


def code_pwl(codes, bit):
    """Code bit levels, one code per segment; a single code holds for the whole run."""
    points = [(0.0, codes[0] >> bit & 1)]
    for index in range(1, len(codes)):
        level = codes[index] >> bit & 1
        if level != points[-1][1]:
            start = segment_start(index)
            points += [(start, points[-1][1]), (start + 20e-12, level)]
    return " ".join(f"{t * 1e12:.1f}p {{{level}*vdd}}" for t, level in points)


def deck(root, codes, bits, stop):
    code_lines = "\n".join(
        f"vs{k} s{k} 0 pwl({code_pwl(codes, k)})\nrs{k} s{k} s{k}_in {{200*r_scale}}" for k in range(6))
    # the first data bit starts at START, and the clock rises with every even bit boundary
    clock_start = (START - EDGE / 2) * 1e12
    word_loads = "\n".join(f"cw{k} w{k} 0 {{{WORD_LOAD_FF}f*c_scale}}" for k in range(8))
    return f"""* sampler, retiming and demux
{spice.preamble()}.include {root}/netlist/rx_lane.spice

* ramp the supply so that the run starts from an all-zero state, which
* converges at ff where the latches leak too little to settle a DC point
vback vdd_back 0 pwl(0 0 100p {{vdd}})

* strobe code
{code_lines}

* reset of the word clock dividers
vrst rst_src 0 pwl(0 {{vdd}} {RESET_END * 1e12:.0f}p {{vdd}} {RESET_END * 1e12 + 15:.0f}p 0)
rrst rst_src rst {{200*r_scale}}

* PRBS7 at 8 Gb/s, complementary, as the data NRZ latch gives it
vdata data_src 0 pwl({nrz_pwl(bits)})
vdatab datab_src 0 pwl({nrz_pwl(bits, invert=True)})
rdata data_src data_nrz {{100*r_scale}}
rdatab datab_src data_nrzb {{100*r_scale}}

* 4 GHz clock edges on the even bit boundaries, as the clock NRZ latch gives them
vclk clk_src 0 pulse(0 {{vdd}} {clock_start:.1f}p {EDGE * 1e12:g}p {EDGE * 1e12:g}p {(UI - EDGE) * 1e12:g}p {2 * UI * 1e12:g}p)
rclk clk_src clk_nrz {{100*r_scale}}

xback data_nrz data_nrzb clk_nrz s0_in s1_in s2_in s3_in s4_in s5_in rst
+ w0 w1 w2 w3 w4 w5 w6 w7 clk1g vdd_back 0 rx_back

* word register inputs
{word_loads}

.tran 1p {stop * 1e12:.0f}p 0 2p
.control
set wr_singlescale
set wr_vecnames
run
wrdata sampler.dat {" ".join(probes())}
.endc
.end
"""


def crossings(time, wave, level, rising=None):
    """Interpolated crossing times of level; rising True, False or None for both."""
    above = wave > level
    up = ~above[:-1] & above[1:]
    down = above[:-1] & ~above[1:]
    index = np.nonzero({True: up, False: down, None: up | down}[rising])[0]
    t0, t1 = time[index], time[index + 1]
    v0, v1 = wave[index], wave[index + 1]
    return t0 + (level - v0) * (t1 - t0) / (v1 - v0)


def capture_margin(events, edges):
    """Smallest distance from a capture edge to a data change on either side."""
    events = np.sort(events)
    margin = np.inf
    for edge in edges:
        before = events[events <= edge]
        after = events[events > edge]
        if len(before):
            margin = min(margin, edge - before[-1])
        if len(after):
            margin = min(margin, after[0] - edge)
    if not np.isfinite(margin):
        raise spice.SimulationError("no data change next to any capture edge")
    return margin


def words(wave, level, start, stop):
    """Words on w0..w7 at the clk1g rising edges in [start, stop), as one bit stream."""
    time = wave["time"]
    edges = crossings(time, wave["v(clk1g)"], level, rising=True)
    edges = edges[(edges >= start) & (edges < stop)]
    stream = [int(np.interp(edge, time, wave[f"v(w{k})"]) > level) for edge in edges for k in range(8)]
    return np.array(stream, dtype=int)


def align(received, sent):
    """Errors and offset of the best match of received against the periodic PRBS7."""
    period = 127
    pattern = sent[:period]
    best = None
    for offset in range(period):
        expected = pattern[(offset + np.arange(len(received))) % period]
        errors = int(np.sum(expected != received))
        if best is None or errors < best[0]:
            best = (errors, offset)
    return best


def simulate(root, folder, name, codes, words_after_reset):
    """One transient; the data runs past the end so every word read holds sent bits."""
    stop = segment_start(0) + words_after_reset * WORD + 0.5e-9
    bits = prbs7(int((stop - START) / UI) + 8)
    spice.run(deck(root, codes, bits, stop), name, folder)
    (folder / "sampler.dat").rename(folder / f"{name}.dat")
    return spice.read_wrdata(folder / f"{name}.dat", probes()), bits


def margins(wave, level, start):
    time = wave["time"]

    def changes(name):
        found = crossings(time, wave[f"v({name})"], level)
        return found[found > start]

    def clock(name, rising=None):
        found = crossings(time, wave[f"v({name})"], level, rising)
        return found[found > start + 1e-9]

    first = np.concatenate([changes("xback.even"), changes("xback.odd")])
    second = np.concatenate([changes(f"xback.d2_{k}") for k in range(4)])
    word = np.concatenate([changes(f"w{k}") for k in range(8)])
    return {
        "capture_l1_ps": capture_margin(first, clock("xback.clk2g")) * 1e12,
        "capture_l2_ps": capture_margin(second, clock("clk1g")) * 1e12,
        "capture_word_ps": capture_margin(word, clock("clk1g", rising=True)) * 1e12,
    }


def main():
    corner = spice.corner_params()
    folder = spice.run_dir()
    level = corner["vdd"] / 2

    # sweep the strobe code upwards, one segment per code
    print(f"strobe code sweep at {corner['corner']}: codes {SWEEP_CODES}", flush=True)
    wave, bits = simulate(spice.ROOT, folder, "sweep", SWEEP_CODES, len(SWEEP_CODES) * SEGMENT_WORDS)
    passing = []
    phases = []
    strobe_edges = crossings(wave["time"], wave["v(xback.strobe)"], level, rising=True)
    for index, code in enumerate(SWEEP_CODES):
        start = segment_start(index) + SEGMENT_SKIP * WORD
        received = words(wave, level, start, segment_start(index + 1))
        if len(received) == 0:
            raise spice.SimulationError(f"code {code}: no words read")
        errors, offset = align(received, bits)
        edges = strobe_edges[(strobe_edges > start) & (strobe_edges < segment_start(index + 1))]
        phase = np.median((edges - START) % (2 * UI))
        phases.append(phase)
        print(f"  code {code}: strobe {phase * 1e12:.1f} ps after the clock edge, "
              f"{errors} errors in {len(received)} bits, PRBS offset {offset}", flush=True)
        if errors == 0:
            passing.append(code)

    # run the code that puts the strobe nearest the middle of a bit for the full count
    codes = np.arange(64)
    phase = np.interp(codes, SWEEP_CODES, np.unwrap(phases, period=2 * UI))
    nominal = int(codes[np.argmin(np.abs(phase % UI - UI / 2))])
    print(f"strobe code {nominal}, {FULL_WORDS} words", flush=True)
    wave, bits = simulate(spice.ROOT, folder, f"code{nominal}", [nominal], FULL_WORDS)
    start = segment_start(0) + SETTLE_WORDS * WORD
    received = words(wave, level, start, np.inf)
    errors, offset = align(received, bits)
    print(f"  {errors} errors in {len(received)} bits, PRBS offset {offset}", flush=True)
    result = {"errors": errors, "bits": len(received), "strobe_code": nominal}
    result.update(margins(wave, level, start))

    # energy per bit of the whole back end, after reset
    time = wave["time"]
    span = time > start
    power = -np.trapezoid(wave["i(vback)"][span], time[span]) / (time[span][-1] - time[span][0]) * corner["vdd"]
    result["energy_pj"] = power / 8e9 * 1e12
    result["strobe_pass_codes"] = len(passing)
    print("passing codes: " + " ".join(str(code) for code in passing))

    for name, value in result.items():
        print(f"{name} = {value:.4g}")


if __name__ == "__main__":
    try:
        main()
    except spice.SimulationError as error:
        print(f"sampler bench failed: {error}", file=sys.stderr)
        sys.exit(1)
