"""CLUNE lane bench."""

import argparse
import os
import time
from concurrent.futures import ThreadPoolExecutor

import numpy as np

from clune import lane, measure, model, spice, training

BITS = 328
SETTLE = 6e-9


def set_wire_scale_det(value):
    """Set the detector pair's wire scale for every deck of this run, model and training included."""
    if value is None:
        return
    given = os.environ.get("SIGNOFF_WIRE_SCALE_DET")
    if given is not None and float(given) != value:
        raise spice.SimulationError(f"the run sets wire_scale_det={given} and the bench {value:g}")
    os.environ["SIGNOFF_WIRE_SCALE_DET"] = f"{value:g}"


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--wire-scale-det", type=float)
    set_wire_scale_det(parser.parse_args().wire_scale_det)

    corner = spice.corner_params()
    vdd = corner["vdd"]
    scales = spice.wire_scales()
    folder = spice.run_dir()
    workers = model.worker_count()
    report = lambda text: print(text, flush=True)
    print(f"lane bench at {corner['corner']}: {vdd} V, {corner['temp']} C, detector pair wire loads "
          f"x{scales['wire_scale_det']:g}; the codes come from the training logic in Icarus on the model's "
          "windows at this corner", flush=True)

    # model blocks, the nominal windows and training on them
    start = time.monotonic()
    delay_runs = {}
    measured = model.measure(folder / "model", workers, report)
    model.evaluate(measured, folder / "model", report=report, workers=workers, delay_runs=delay_runs)
    result = training.train(folder / "model", folder / "logic", "lane")
    if not result["trained"]:
        raise spice.SimulationError(f"training on the model's windows ended in {result['state']} at step "
                                    f"{result['step']}: {result['cause']}")
    codes = training.model_codes(result["codes"])
    print(f"trained in {result['train_words']} word clocks: "
          + ", ".join(f"{name} {code}" for name, code in codes.items()), flush=True)

    # the transistor lane and the model at the trained codes, side by side
    middle = time.monotonic()
    with ThreadPoolExecutor(max_workers=2) as pool:
        lane_job = pool.submit(lane.simulate, lane.Codes(**codes), BITS, "lane")
        model_job = pool.submit(model.evaluate, measured, folder / "model_trained", codes, report=report,
                                workers=workers, delay_runs=delay_runs)
        modelled = model_job.result()
        waves, bits, stop = lane_job.result()
    print(f"model blocks and training took {middle - start:.0f} s, the lane {time.monotonic() - middle:.0f} s",
          flush=True)

    # bits, eye and margins of the lane
    received, reads = lane.recover(waves, vdd, SETTLE)
    max_shift = len(bits) - len(received)
    if max_shift < 8:
        raise spice.SimulationError("fewer bits sent than the alignment needs")
    shift, errors, compared = measure.align(bits, received, max_shift)
    t0, t1 = reads[0] - lane.WORD, reads[-1]
    widths, _ = lane.eye(waves, vdd, t0, t1)
    sampling = lane.sampling_margins(waves, vdd, t0, t1)
    margins = lane.capture_margins(waves, vdd, t0, t1)
    energy = lane.supply_energy(waves, vdd, t0, t1)
    groups = lane.group_energy(waves, vdd, t0, t1)
    np.savez(folder / "eye.npz", t=waves["time"],
             v=waves["v(xrx.data_nrz)"] - waves["v(xrx.data_nrzb)"],
             edges=measure.crossings(waves["time"], waves["v(xrx.xback.strobe)"], vdd / 2, direction=1),
             ui=lane.UI)

    # strobe against the lane's eye centre, for comparison with the model's strobe window
    try:
        offsets = lane.strobe_offsets(waves, vdd, t0, t1)
        report("strobe against the lane's eye centre (positive late): "
               + ", ".join(f"{family} {value * 1e12:+.1f} ps" for family, value in offsets.items()))
    except ValueError as error:
        report(f"strobe against the lane's eye centre not found: {error}")
    report("sampling margin on the lane: " + ", ".join(f"{family} {value * 1e12:.1f} ps"
                                                       for family, value in sampling.items()))

    name, eye_ui = measure.worst(widths, "min")
    print(f"alignment shift {shift} bits; worst eye family {name}", flush=True)
    print(f"bits = {compared}")
    print(f"errors = {errors}")
    print(f"eye_ui = {eye_ui:.4f}")
    print(f"eye_even_ui = {widths['even']:.4f}")
    print(f"eye_odd_ui = {widths['odd']:.4f}")
    print(f"energy_pj = {energy:.4f}")
    for group, value in groups.items():
        print(f"energy_{group}_pj = {value:.4f}")
    summed = lane.check_groups(groups, energy)
    report(f"block groups add up to {summed:.4f} pJ/bit, {(summed - energy) / energy * 100:+.2f} % of the IP supplies")
    for key, value in margins.items():
        print(f"{key} = {value:.2f}")
    print(f"sampling_margin_ps = {min(sampling.values()) * 1e12:.2f}")
    print(f"train_words = {result['train_words']}")
    for key, code in codes.items():
        print(f"code_{key} = {code}")

    # the model at the same codes
    if modelled["eye_closed"]:
        raise spice.SimulationError("the model's eye is closed at the trained codes")
    model_eye = modelled["eye_ui"]
    print(f"model_margin_mv = {modelled['margin_mv']:.2f}")
    print(f"model_eye_ui = {model_eye:.4f}")
    print(f"model_sampling_margin_ps = {modelled['sampling_margin_ps']:.2f}")
    print(f"eye_agreement_pct = {abs(model_eye - eye_ui) / eye_ui * 100:.2f}")


if __name__ == "__main__":
    spice.bench(main, "lane")
