# Strobe code change bench

import numpy as np

from clune import measure, spice, strobe

WORD = 1e-9
CLOCK_START = 1e-9
RESET_RELEASE = 2e-9
FIRST_CHANGE = 3e-9 + 0.37 * strobe.PERIOD
HOLD_WORDS = 4
SETTLE = 1e-9
TIME_STEP = 1e-12


def training_codes():
    """Codes of the training run: down one code a word across the range, then up again."""
    top = strobe.TOP_CODE
    return list(range(top, -1, -1)) + list(range(1, top + 1)) + [top] * HOLD_WORDS


def drop_codes():
    """Codes of the drop run: the whole range in one word clock."""
    return [strobe.TOP_CODE] * 2 + [0] * HOLD_WORDS


def change_times(codes):
    """Code change times, one a word clock at a fixed phase of the input clock.

    The line's delay moves by more than a clock period across the range, so
    the changes still meet every phase of the edges inside the line.
    """
    return [FIRST_CHANGE + index * WORD for index in range(len(codes) - 1)]


def deck(codes, title):
    stop = FIRST_CHANGE + (len(codes) - 1) * WORD
    period = strobe.PERIOD
    edge = strobe.EDGE
    return f"""* {title}
{spice.preamble()}.include {spice.ROOT}/netlist/rx_lane.spice

* supplies, the back end on its own, powered up from zero
vback vdd_back 0 pwl(0 0 100p {{vdd}})

* strobe code from the RX registers, one code a word clock
{strobe.code_pwl(codes, change_times(codes))}

* 4 GHz clock with real edges
vclk clk_src 0 pulse(0 {{vdd}} {CLOCK_START * 1e12:g}p {edge * 1e12:g}p {edge * 1e12:g}p {(period / 2 - edge) * 1e12:g}p {period * 1e12:g}p)
rclk clk_src clk_nrz {{100*r_scale}}

* quiet data into the samplers
vdata data_src 0 {{vdd}}
rdata data_src data_nrz {{200*r_scale}}
rdatab 0 data_nrzb {{200*r_scale}}

* divider reset
vrst rst_src 0 pwl(0 {{vdd}} {RESET_RELEASE * 1e12:.0f}p {{vdd}} {(RESET_RELEASE + edge) * 1e12:.0f}p 0)
rrst rst_src rst {{200*r_scale}}

xback data_nrz data_nrzb clk_nrz {strobe.code_ports()} rst
+ w0 w1 w2 w3 w4 w5 w6 w7 clk1g vdd_back vdd_back vdd_back 0 rx_back
cword clk1g 0 {{1f*c_scale}}

* Start from power-up, because at ff the latches' floating nodes leave the
* back end without an operating point.
.tran {TIME_STEP * 1e12:g}p {stop * 1e12:.0f}p 0 {2 * TIME_STEP * 1e12:g}p uic
.control
set wr_singlescale
set wr_vecnames
option numdgt=7
run
wrdata change.dat v(clk_nrz) v(xback.strobe) v(xback.strobe_b) v(xback.clk2g) v(clk1g)
quit
.endc
.end
"""


NAMES = ["v(clk_nrz)", "v(xback.strobe)", "v(xback.strobe_b)", "v(xback.clk2g)", "v(clk1g)"]


def analyse(codes, name, folder, vdd):
    """Slips and the shortest pulses of one run."""
    spice.run(deck(codes, f"strobe code change, {name}"), name, folder)
    return figures(codes, name, spice.read_wrdata(folder / "change.dat", NAMES), vdd)


def figures(codes, name, waves, vdd):
    time, source, target = waves["time"], waves["v(clk_nrz)"], waves["v(xback.strobe)"]
    level = vdd / 2
    start = RESET_RELEASE + SETTLE
    begin = CLOCK_START - strobe.PERIOD / 2
    sent = measure.crossings(time, source, level, 1)
    arrived = measure.crossings(time, target, level, 1)
    sent, arrived = sent[sent > begin], arrived[arrived > begin]
    if len(sent) < 2 or len(arrived) < 2:
        raise spice.SimulationError(f"{name}: the clock or the strobe does not run")

    # delay modulo the period over the settled final word
    final = arrived[arrived > time[-1] - WORD / 2]
    if len(final) < 2:
        raise spice.SimulationError(f"{name}: the strobe stops before the end of the run")
    delay = np.array([edge - sent[sent < edge][-1] for edge in final])
    if np.ptp(delay) > 2e-12:
        raise spice.SimulationError(f"{name}: the final delay is not settled ({np.ptp(delay) * 1e12:.1f} ps spread)")

    # whole periods in flight, from the first edge through the settled line or from code 0's short delay
    if codes[-1] == codes[0]:
        reference = arrived[0] - sent[0]
    elif codes[-1] == 0:
        reference = delay[-1]
    else:
        raise ValueError("a run must end at its first code or at code 0")
    whole = delay[-1] + round((reference - delay[-1]) / strobe.PERIOD) * strobe.PERIOD

    # count edges in and out, and the divider phases
    end = final[-1] + strobe.PERIOD / 2
    result = {
        "lost": strobe.lost_edges(time, source, target, level, whole, begin, end),
        "slips_2g": strobe.divider_slips(time, target, waves["v(xback.clk2g)"], level, start),
        "slips_1g": strobe.divider_slips(time, waves["v(xback.clk2g)"], waves["v(clk1g)"], level, start),
    }
    result["slips"] = abs(result["lost"]) + result["slips_2g"] + result["slips_1g"]

    # shortest pulses that the dividers see
    pulses = np.concatenate([strobe.pulse_widths(time, waves[net], level, start)
                             for net in ("v(xback.strobe)", "v(xback.strobe_b)")])
    result["min_pulse_ps"] = pulses.min() * 1e12
    result["min_pulse_2g_ps"] = strobe.pulse_widths(time, waves["v(xback.clk2g)"], level, start).min() * 1e12
    return result


def main():
    corner = spice.corner_params()
    vdd = corner["vdd"]
    folder = spice.run_dir()
    training = training_codes()
    print(f"strobe code change at {corner['corner']}: {len(training) - 1} word clocks, "
          f"codes {training[0]} down to 0 and back", flush=True)
    result = analyse(training, "training", folder / "training", vdd)
    for key, value in result.items():
        print(f"{key} = {value:.4g}", flush=True)

    # a drop of the whole range in one word, which training never makes
    print(f"drop from {strobe.TOP_CODE} to 0 in one word clock", flush=True)
    drop = analyse(drop_codes(), "drop", folder / "drop", vdd)
    for key, value in drop.items():
        print(f"drop_{key} = {value:.4g}", flush=True)


if __name__ == "__main__":
    spice.bench(main, "code_change")
