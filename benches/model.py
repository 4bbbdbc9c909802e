"""CLUNE lane model bench."""

import os
import shutil
import time
from concurrent.futures import ThreadPoolExecutor

from clune import model, spice, training

# Offset sigma of one detector at the RX node, the larger of the trim bench's ss and ff figures on the
# graded tap trees (rise 10.5 and 14.4 mV, fall 13.4 and 14.2 mV, trim runs g4_trim_ss and g4_trim_ff).
OFFSET_SIGMA_MV = {"rise": 14.4, "fall": 14.2}
DIES = 8
DIE_SEED = 7

WEAK_STEP_MV = 28

# Dies and the weak step trained at once, each with its own Icarus run and up to MODEL_WORKERS delay
# runs, so MODEL_TRIAL_WORKERS=1 keeps the bench within MODEL_WORKERS ngspice runs at a time.
TRIAL_WORKERS = int(os.environ.get("MODEL_TRIAL_WORKERS", "3"))

# Retrain at the other end of a range, at ss only, when MODEL_RETRAIN=1 (make retrain). It measures
# the threshold tables and excursions twice more, about 40 CPU-minutes, so CI leaves it out.
RETRAIN_CORNER = "ss"
RETRAIN = os.environ.get("MODEL_RETRAIN", "0") == "1"
RETRAIN_CASES = {"cold": {"temp": -20.0}, "supply": {"vdd": 0.735}}


def trial(measured, folder, logic, name, report, workers, delay_runs, offsets=None, step_mv=None):
    """Windows of one die at its best codes, training on them, and the die's figures at the trained codes."""
    found = model.evaluate(measured, folder / name, offsets_mv=offsets, step_mv=step_mv, report=report,
                           workers=workers, delay_runs=delay_runs)
    result = training.train(folder / name, logic, name)
    result["best_margin_mv"] = found["margin_mv"]

    # A die that timed out is judged at the codes its registers hold.
    codes = training.model_codes(result["codes"])
    at_codes = model.evaluate(measured, folder / f"{name}_trained", codes, offsets, step_mv, report=report,
                              workers=workers, timing=False)
    result["margin_mv"] = at_codes["margin_mv"]
    return result


def describe(name, result):
    codes = " ".join(f"{key} {value}" for key, value in training.model_codes(result["codes"]).items())
    return (f"{name}: trained {result['trained']} in {result['train_words']} word clocks, ended in {result['state']} "
            f"(cause: {result['cause']}), codes {codes}, margin {result['margin_mv']:.1f} mV at the trained codes "
            f"against {result['best_margin_mv']:.1f} mV at the best")


def retrain(measured, parts, folder, logic, case, change, report, workers):
    """Train on windows measured away from the corner; return whether it trained and the margin its codes leave at the corner."""
    away = folder / f"retrain_{case}"

    # The strobe line, sampler and detector delays are not measured again, so the corner's strobe window serves.
    shifted = {**measured, **parts}
    found = model.evaluate(shifted, away, report=report, workers=workers, timing=False)
    shutil.copy(folder / "window_strobe.hex", away / "window_strobe.hex")
    result = training.train(away, logic, f"retrain_{case}")
    codes = training.model_codes(result["codes"])
    back = model.evaluate(measured, folder / f"retrain_{case}_back", codes, report=report, workers=workers,
                          timing=False)
    report(f"retrain {case}: at {change} the best codes leave {found['margin_mv']:.1f} mV; training ended in "
           f"{result['state']} ({result['cause']}) with codes {codes}, which leave {back['margin_mv']:.1f} mV "
           "at the corner")
    return result["trained"], back["margin_mv"]


def main():
    corner = spice.corner_params()
    folder = spice.run_dir()
    logic = folder / "logic"
    workers = model.worker_count()
    print(f"model bench at {corner['corner']}: {corner['vdd']} V, {corner['temp']} C; "
          "every figure below is from the model, fed by block runs at this corner, and the training logic in Icarus",
          flush=True)
    print(f"stated, not measured: random jitter {model.RANDOM_JITTER * 1e12:g} ps rms on each of the data and "
          "clock paths", flush=True)
    report = lambda text: print(text, flush=True)
    delay_runs = {}

    # blocks, then the nominal die's windows at its best codes in the run folder
    start = time.monotonic()
    measured = model.measure(folder, workers, report)
    middle = time.monotonic()
    best = model.evaluate(measured, folder, report=report, workers=workers, delay_runs=delay_runs)
    nominal = training.train(folder, logic, "nominal")
    codes = training.model_codes(nominal["codes"])
    figures = model.evaluate(measured, folder / "trained", codes, report=report, workers=workers,
                             delay_runs=delay_runs)
    nominal["margin_mv"] = figures["margin_mv"]
    nominal["best_margin_mv"] = best["margin_mv"]
    report(describe("nominal die", nominal))
    results = [nominal]

    # dies with unequal detector offsets and the weak step, each trained on its own windows, side by side
    report(f"{DIES} dies of offsets drawn with seed {DIE_SEED} at {OFFSET_SIGMA_MV['rise']:g} mV (rise) and "
           f"{OFFSET_SIGMA_MV['fall']:g} mV (fall) sigma, from the trim bench")
    draws = list(enumerate(model.die_offsets(DIES, OFFSET_SIGMA_MV, DIE_SEED), 1))
    for index, offsets in draws:
        text = ", ".join(f"{name} {value:+.1f}" for name, value in offsets.items())
        report(f"die {index}: offsets {text} mV")
    labelled = lambda label: (lambda text: report(f"{label}: {text}"))
    with ThreadPoolExecutor(max_workers=TRIAL_WORKERS) as pool:
        jobs = [pool.submit(trial, measured, folder, logic, f"die_{index}", labelled(f"die {index}"), workers,
                            delay_runs, offsets) for index, offsets in draws]
        weak_job = pool.submit(trial, measured, folder, logic, "weak", labelled("weak step"), workers, delay_runs,
                               step_mv=WEAK_STEP_MV)
        for (index, _), job in zip(draws, jobs):
            result = job.result()
            report(describe(f"die {index}", result))
            results.append(result)
        weak = weak_job.result()
    worst = training.worst(results)
    report(f"weak step of {WEAK_STEP_MV} mV: ended in {weak['state']} at step {weak['step']}, cause: {weak['cause']}")
    weak_timeout = int(weak["state"] == "TIMEOUT" and not weak["trained"])

    # retraining at the other end of the temperature and supply ranges, both measured at once
    retrained = {}
    if corner["corner"] == RETRAIN_CORNER and RETRAIN:
        begin = time.monotonic()
        share = max(1, workers // len(RETRAIN_CASES))
        with ThreadPoolExecutor(max_workers=len(RETRAIN_CASES)) as pool:
            jobs = {case: pool.submit(model.measure_windows_away, folder / f"retrain_{case}", share, **change)
                    for case, change in RETRAIN_CASES.items()}
            parts = {case: job.result() for case, job in jobs.items()}
        report(f"threshold tables and excursions at {list(RETRAIN_CASES.values())} took "
               f"{time.monotonic() - begin:.0f} s with {share} workers each")
        for case, change in RETRAIN_CASES.items():
            retrained[case] = retrain(measured, parts[case], folder, logic, case, change, report, workers)

    print(f"block runs took {middle - start:.0f} s and the model and training {time.monotonic() - middle:.0f} s "
          f"with {workers} workers", flush=True)
    for name, value in figures.items():
        print(f"{name} = {value:.4g}")
    print(f"best_margin_mv = {best['margin_mv']:.4g}")
    print(f"trained = {worst['trained']}")
    print(f"train_words = {worst['train_words']}")
    print(f"train_margin_mv = {worst['train_margin_mv']:.4g}")
    print(f"nominal_train_words = {nominal['train_words']}")
    print(f"weak_timeout = {weak_timeout}")
    for case, (trained, margin) in retrained.items():
        print(f"retrain_{case}_trained = {trained}")
        print(f"retrain_{case}_margin_mv = {margin:.4g}")


if __name__ == "__main__":
    spice.bench(main, "model")
