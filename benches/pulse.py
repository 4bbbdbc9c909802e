"""Channel pulse at the RX data node."""

import numpy as np

from clune import detector, measure, spice

STOP = 300e-12


def main():
    corner = spice.corner_params()
    folder = spice.run_dir()
    print(f"channel pulse at {corner['corner']}", flush=True)

    # one rising plate edge into the channel and the real RX front end
    circuit = spice.preamble() + f".include {spice.ROOT}/benches/channel.spice\nvdd vdd 0 {{vdd}}\n"
    circuit += detector.fixture("p", True, detector.QUIET_CODE, detector.QUIET_CODE)
    nodesets = detector.operating_point(circuit, "pulse_op", folder)
    deck = "* channel pulse\n" + circuit + nodesets + "\n".join([
        ".control",
        f"tran 0.5p {STOP * 1e12:g}p",
        "set wr_singlescale",
        "set wr_vecnames",
        "wrdata pulse.dat v(pad_p) v(rx_p)",
        ".endc",
        ".end",
    ]) + "\n"
    spice.run(deck, "pulse", folder)
    waves = spice.read_wrdata(folder / "pulse.dat", ["v(pad_p)", "v(rx_p)"])

    # peak, width above half the peak, and the decay
    t, node = waves["time"], waves["v(rx_p)"]
    baseline = node[0]
    pulse = node - baseline
    peak = float(np.max(pulse))
    above = measure.crossings(t, pulse, peak / 2)
    if len(above) < 2:
        raise spice.SimulationError("the pulse does not fall back below half its peak")
    edge = measure.crossings(t, waves["v(pad_p)"], corner["vdd"] / 2, direction=1)[0]
    step = float(np.max(waves["v(pad_p)"]) - waves["v(pad_p)"][0])

    np.savez(folder / "pulse.npz", t=t - edge, v=pulse,
             title=f"RX data node, one plate edge, {corner['corner']} corner")
    print(f"peak_mv = {peak * 1e3:.2f}")
    print(f"divider = {peak / step:.4f}")
    print(f"half_width_ps = {(above[1] - above[0]) * 1e12:.2f}")
    print(f"peak_delay_ps = {(t[np.argmax(pulse)] - edge) * 1e12:.2f}")


if __name__ == "__main__":
    spice.bench(main, "pulse")
