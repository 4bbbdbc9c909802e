"""Model margin map bench."""

import time

from clune import margin_map, model, spice, training


def main():
    corner = spice.corner_params()
    folder = spice.run_dir()
    workers = model.worker_count()
    report = lambda text: print(text, flush=True)
    print(f"margin map bench at {corner['corner']}: {corner['vdd']} V, {corner['temp']} C; the model around the "
          "nominal die's codes, trained by the logic in Icarus on the model's windows", flush=True)
    delay_runs = {}

    # blocks, the nominal die's windows and training on them
    start = time.monotonic()
    measured = model.measure(folder, workers, report)
    model.evaluate(measured, folder, report=report, workers=workers, delay_runs=delay_runs)
    nominal = training.train(folder, folder / "logic", "nominal")
    if not nominal["trained"]:
        raise spice.SimulationError(f"training on the model's windows ended in {nominal['state']} at step "
                                    f"{nominal['step']}: {nominal['cause']}")
    codes = training.model_codes(nominal["codes"])
    report("trained codes: " + ", ".join(f"{name} {code}" for name, code in codes.items()))

    # map around the trained codes
    report(f"margin map: data codes moved together by {margin_map.OFFSETS[0]:+d} to {margin_map.OFFSETS[-1]:+d}, "
           f"strobe codes {margin_map.STROBES[0]} to {margin_map.STROBES[-1]} in steps of "
           f"{margin_map.STROBES[1] - margin_map.STROBES[0]}; a point passes above 0 mV with at least "
           f"{margin_map.TIMING_GUARD_PS} ps of timing margin")
    rows = margin_map.evaluate_rows(measured, folder, codes, report, workers, delay_runs)
    margin_map.write_points(folder / "margin_map.csv", margin_map.grid_points(rows))
    margin_map.write_points(folder / "margin_axes.csv", margin_map.axis_points(rows, codes))
    mapped = margin_map.summary(margin_map.read_points(folder / "margin_map.csv"),
                                margin_map.read_points(folder / "margin_axes.csv"))
    print(f"blocks, training and map took {time.monotonic() - start:.0f} s with {workers} workers", flush=True)
    print(f"map_timing_guard_ps = {margin_map.TIMING_GUARD_PS}")
    for name, value in mapped.items():
        print(f"{name} = {value:.4g}")


if __name__ == "__main__":
    spice.bench(main, "margin map")
