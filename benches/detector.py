# Edge-detector pair bench

import math
from concurrent.futures import ThreadPoolExecutor

from clune import detector, powerup, spice, supply_step, toggle, training

CODES = list(detector.CODES)

WEAK_PEAK_MV = 85.0
WEAK_THRESHOLD_MV = 53.0

# The supply step and the power-up are held at the slow corner, where the voltage margin is least and
# the hold charges slowest, and they cost more than the rest of the bench, so the other corners leave
# them out.
SLOW_CORNER = "ss"


def main():
    corner = spice.corner_params()["corner"]
    folder = spice.run_dir()
    print(f"detector bench at {corner}, all {len(CODES)} codes of each detector", flush=True)

    # signed thresholds with the channel's own pulse, negative where a code fires at rest, both detectors at once
    print("searching rise and fall thresholds", flush=True)
    with ThreadPoolExecutor(max_workers=2) as pool:
        jobs = {kind: pool.submit(detector.search, kind, CODES, folder / kind, beyond=True) for kind in detector.KINDS}
        found = {kind: jobs[kind].result() for kind in detector.KINDS}
    levels = {}
    for kind in detector.KINDS:
        levels[kind], pulses, _ = found[kind]
        for code, level in zip(CODES, levels[kind]):
            note = ", fires at rest" if level < 0 else ""
            print(f"  {kind} code {code:2d}: {level:6.1f} mV{note}", flush=True)
        print(f"  {pulses} pulses", flush=True)
    rows = detector.window_rows(CODES, levels["rise"], levels["fall"])

    # delays at the weakest pulse, each detector at the code nearest the planned threshold
    rise_code = detector.nearest_code(CODES, levels["rise"], WEAK_THRESHOLD_MV)
    fall_code = detector.nearest_code(CODES, levels["fall"], WEAK_THRESHOLD_MV)
    print(f"delays at {WEAK_PEAK_MV:g} mV, rise code {rise_code}, fall code {fall_code}", flush=True)
    timing = detector.delays(WEAK_PEAK_MV, rise_code, fall_code, folder)

    # toggle stages under a train of weak pulses, each threshold near half the peak
    step_mv = toggle.flat_step(folder)
    train_mv = toggle.STEP_FRACTION * step_mv
    target_mv = toggle.THRESHOLD_FRACTION * train_mv
    toggle_codes = {kind: detector.nearest_code(CODES, levels[kind], target_mv) for kind in detector.KINDS}
    print(f"toggle train: {toggle.PULSES} pulses each way at {train_mv:.1f} mV, {toggle.STEP_FRACTION:g} of the "
          f"{step_mv:.1f} mV step, rise code {toggle_codes['rise']}, fall code {toggle_codes['fall']}", flush=True)
    train = toggle.run(toggle_codes["rise"], toggle_codes["fall"], train_mv, folder / "toggle")
    for kind in detector.KINDS:
        print(f"  {kind}: {train[f'pulses_{kind}']} pulses, {train[f'toggles_{kind}']} toggles, "
              f"narrowest pulse {train[f'pulse_min_{kind}_ps']:.1f} ps", flush=True)

    # RX supply step at the data pair's trained codes
    stepped = {}
    if corner != SLOW_CORNER:
        print(f"RX supply step and power-up left out at {corner}, run at {SLOW_CORNER} only", flush=True)
    else:
        windows = spice.ROOT / "tests" / "cases" / "windows" / corner
        trained = training.train(windows, folder / "logic", "supply_step")
        if not trained["trained"]:
            raise spice.SimulationError(f"training on {windows} ended in {trained['state']}: {trained['cause']}")
        codes = training.model_codes(trained["codes"])
        step_codes = {"rise": codes["data_rise"], "fall": codes["data_fall"]}
        print(f"RX supply step of {supply_step.STEP_MV:g} mV down and up, {supply_step.STEP_EDGE * 1e12:g} ps edge, "
              f"trained data codes rise {step_codes['rise']}, fall {step_codes['fall']}", flush=True)
        _, shifts, alone, early = supply_step.measure(step_codes, folder / "supply_step",
                                                      report=lambda text: print(text, flush=True))
        (kind, direction, after), worst = supply_step.worst_shift(shifts)
        print(f"  worst shift {worst:+.2f} mV: {kind} detector, step {direction}, {after * 1e9:g} ns after", flush=True)
        stepped["supply_step_mv"] = abs(worst)
        for kind in detector.KINDS:
            stepped[f"supply_step_{kind}_mv"] = max(abs(shift) for case, shift in shifts.items() if case[0] == kind)
        stepped["supply_step_fires_alone"] = len(alone)
        stepped["supply_step_fired_by_step"] = len(early)
        stepped["supply_step_rise_code"] = step_codes["rise"]
        stepped["supply_step_fall_code"] = step_codes["fall"]

        # power-up, each detector at its first coarse code quiet at rest
        print(f"power-up in {powerup.RAMP * 1e9:g} ns with the hold from 0 V, threshold within "
              f"{powerup.LIMIT_MV:g} mV of rest", flush=True)
        settled = powerup.measure(levels, CODES, folder / "powerup", report=lambda text: print(text, flush=True))
        kind, count = powerup.worst(settled)
        print(f"  worst: {kind} detector, {count} word clocks after the supply", flush=True)
        stepped["powerup_words"] = count
        for kind in detector.KINDS:
            stepped[f"powerup_{kind}_words"] = settled[kind][2]
            stepped[f"powerup_{kind}_code"] = settled[kind][0]

    figures = dict(rows)
    for kind in detector.KINDS:
        figures[f"thr_{kind}_code0_mv"] = levels[kind][0]
        figures[f"thr_{kind}_code63_mv"] = levels[kind][-1]
    figures["delay_rise_ps"] = timing["delay_rise_ps"]
    figures["delay_fall_ps"] = timing["delay_fall_ps"]
    figures["delay_diff_ps"] = timing["delay_rise_ps"] - timing["delay_fall_ps"]
    figures["latch_set_ps"] = timing["latch_set_ps"]
    figures["latch_reset_ps"] = timing["latch_reset_ps"]
    figures["weak_peak_rise_mv"] = timing["peak_rise_mv"]
    figures["weak_peak_fall_mv"] = timing["peak_fall_mv"]
    figures["tau_ps"] = timing["tau_ps"]
    figures["pair_current_ua"] = timing["pair_ua"]
    figures["rise_code_53mv"] = rise_code
    figures["fall_code_53mv"] = fall_code
    figures["toggle_missed"] = train["missed"]
    figures["toggle_step_mv"] = step_mv
    figures["toggle_peak_mv"] = min(train["peak_rise_mv"], train["peak_fall_mv"])
    figures["toggle_pulse_min_ps"] = min(train["pulse_min_rise_ps"], train["pulse_min_fall_ps"])
    figures["toggle_charge_fc"] = train["charge_fc"]
    figures["toggle_load_ff"] = max(train["load_rise_ff"], train["load_fall_ff"])
    figures.update(stepped)
    for name, value in figures.items():
        if math.isfinite(value):
            print(f"{name} = {value:.4g}")
        else:
            print(f"{name}: beyond the largest pulse, not printed as a figure")


if __name__ == "__main__":
    spice.bench(main, "detector")
