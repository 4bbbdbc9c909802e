# Strobe delay line bench

import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from clune import spice  # noqa: E402

PERIOD = 250e-12
FIRST_EDGE = 100e-12
EDGE = 12e-12
SETTLE_CYCLES = 2

# Hold each code three cycles and measure the second, so that no measured edge
# is inside the line while the code changes.
CYCLES_PER_CODE = 3
CODES = list(range(64))
TRACK_WINDOW = 60e-12

# Load the buffer with the charge that its real loads draw at tt (StrongARM clock,
# retiming latch and div2 clk on strobe, StrongARM clock and div2 clkb on strobe_b),
# since this bench holds only the line and the buffer.
LOAD_STROBE_FF = 0.8
LOAD_STROBE_B_FF = 0.65


def code_change(index):
    """Time at which code CODES[index] is applied, just before its first clock cycle."""
    return FIRST_EDGE + (SETTLE_CYCLES + index * CYCLES_PER_CODE) * PERIOD - 40e-12


def measured_edges(index):
    """Input rising and falling edge times of the second cycle that a code holds."""
    cycle = SETTLE_CYCLES + index * CYCLES_PER_CODE + 1
    rise = FIRST_EDGE + cycle * PERIOD + EDGE / 2
    return rise, rise + PERIOD / 2


def code_sources():
    lines = []
    for bit in range(6):
        points = [(0.0, CODES[0] >> bit & 1)]
        for index in range(1, len(CODES)):
            level = CODES[index] >> bit & 1
            if level != points[-1][1]:
                start = code_change(index)
                points += [(start, points[-1][1]), (start + 20e-12, level)]
        pwl = " ".join(f"{t * 1e12:.1f}p {{{level}*vdd}}" for t, level in points)
        lines.append(f"vcode{bit} code{bit} 0 pwl({pwl})")
        lines.append(f"rcode{bit} code{bit} s{bit} {{200*r_scale}}")
    return "\n".join(lines)


def deck(root):
    stop = measured_edges(len(CODES) - 1)[1] + 3 * PERIOD
    return f"""* strobe delay line sweep
{spice.preamble()}.include {root}/netlist/rx_lane.spice

* supplies, the line on its own
vline vdd_line 0 {{vdd}}
vbuf vdd_buf 0 {{vdd}}

* strobe code, one code every {CYCLES_PER_CODE} clock cycles
{code_sources()}

* 4 GHz clock with real edges
vclk clk_src 0 pulse(0 {{vdd}} {FIRST_EDGE * 1e12:g}p {EDGE * 1e12:g}p {EDGE * 1e12:g}p {(PERIOD / 2 - EDGE) * 1e12:g}p {PERIOD * 1e12:g}p)
rclk clk_src clk_nrz {{100*r_scale}}

* line and buffer
xline clk_nrz s0 s1 s2 s3 s4 s5 line_out vdd_line 0 strobe_line
xbuf line_out strobe strobe_b vdd_buf 0 clk_buffer
cstrobe strobe 0 {{{LOAD_STROBE_FF}f*c_scale}}
cstrobe_b strobe_b 0 {{{LOAD_STROBE_B_FF}f*c_scale}}

.tran 1p {stop * 1e12:.0f}p 0 2p
.control
set wr_singlescale
set wr_vecnames
run
wrdata delay.dat v(clk_nrz) v(line_out) v(strobe) i(vline)
.endc
.end
"""


def crossings(time, wave, level, rising):
    """Linear-interpolated times at which wave crosses level in one direction."""
    above = wave > level
    if rising:
        index = np.nonzero(~above[:-1] & above[1:])[0]
    else:
        index = np.nonzero(above[:-1] & ~above[1:])[0]
    t0, t1 = time[index], time[index + 1]
    v0, v1 = wave[index], wave[index + 1]
    return t0 + (level - v0) * (t1 - t0) / (v1 - v0)


def edge_delays(time, source, target, level):
    """Rising and falling delays from source to target for every code, tracked code to code."""
    delays = {True: [], False: []}
    for rising in (True, False):
        source_edges = crossings(time, source, level, rising)
        target_edges = crossings(time, target, level, rising)
        expected = None
        for index in range(len(CODES)):
            nominal = measured_edges(index)[0 if rising else 1]
            near = source_edges[np.abs(source_edges - nominal) < PERIOD / 4]
            if len(near) != 1:
                raise spice.SimulationError(f"code {CODES[index]}: no clean input edge near {nominal * 1e12:.0f} ps")
            start = near[0]
            if expected is None:
                after = target_edges[target_edges > start]
                if len(after) == 0:
                    raise spice.SimulationError("no output edge for the first code")
                found = after[0]
            else:
                distance = np.abs(target_edges - (start + expected))
                if len(distance) == 0 or distance.min() > TRACK_WINDOW:
                    raise spice.SimulationError(f"code {CODES[index]}: lost the output edge")
                found = target_edges[np.argmin(distance)]
            expected = found - start
            if index + 1 < len(CODES) and found > code_change(index + 1):
                raise spice.SimulationError(f"code {CODES[index]}: the edge leaves the line after the next code is set")
            delays[rising].append(expected)
    return np.array(delays[True]), np.array(delays[False])


def figures(delay_rise, delay_fall):
    delay = (delay_rise + delay_fall) / 2
    steps = np.diff(delay)
    return {
        "step_ps": np.abs(steps).max() * 1e12,
        "range_ps": (delay[-1] - delay[0]) * 1e12,
        "monotonic": int(np.all(steps > 0)),
        "insertion_ps": delay[0] * 1e12,
        "duty_err_ps": np.abs(delay_rise - delay_fall).max() * 1e12,
    }


def main():
    corner = spice.corner_params()
    folder = spice.run_dir()
    print(f"delay line sweep at {corner['corner']}, codes {CODES[0]} to {CODES[-1]}", flush=True)
    spice.run(deck(spice.ROOT), "delay", folder)

    print("reading waveforms", flush=True)
    wave = spice.read_wrdata(folder / "delay.dat", ["v(clk_nrz)", "v(line_out)", "v(strobe)", "i(vline)"])
    time = wave["time"]
    level = corner["vdd"] / 2
    delay_rise, delay_fall = edge_delays(time, wave["v(clk_nrz)"], wave["v(line_out)"], level)
    result = figures(delay_rise, delay_fall)

    # check the buffered strobe against the line output
    strobe_rise, strobe_fall = edge_delays(time, wave["v(clk_nrz)"], wave["v(strobe)"], level)
    result["strobe_duty_err_ps"] = np.abs(strobe_rise - strobe_fall).max() * 1e12

    # average the line power over the sweep, per bit at 8 Gb/s
    span = (time > code_change(0)) & (time < measured_edges(len(CODES) - 1)[1])
    power = -np.trapezoid(wave["i(vline)"][span], time[span]) / (time[span][-1] - time[span][0]) * corner["vdd"]
    result["energy_pj"] = power / 8e9 * 1e12

    print("code  rise_ps  fall_ps")
    for code, rise, fall in zip(CODES, delay_rise, delay_fall):
        print(f"{code:4d}  {rise * 1e12:7.2f}  {fall * 1e12:7.2f}")
    for name, value in result.items():
        print(f"{name} = {value:.4g}")


if __name__ == "__main__":
    try:
        main()
    except spice.SimulationError as error:
        print(f"delay bench failed: {error}", file=sys.stderr)
        sys.exit(1)
