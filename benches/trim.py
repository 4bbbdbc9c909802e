# Detector trim bench with mismatch

import math
import os
from concurrent.futures import ThreadPoolExecutor

from clune import detector, spice, trim

SEEDS = [1, 2, 3, 4, 5, 6, 7, 8, 9, 10, 11, 12, 13, 14, 15, 16, 17, 18, 19, 20]
TARGET_MV = 60.0

# the step row's limit, for the step margin
STEP_LIMIT_MV = 8.0

# yield figures: the mean less this many sigmas over the seeds
YIELD_SIGMAS = 4

# Sweep all 64 codes on the first 3 seeds only, because the sweeps are most of the bench's cost and
# three trim benches share CI with the lanes. Every seed is trimmed and has codes 0 and 63 and the
# offset code measured. TRIM_SWEEP_SEEDS=20 sweeps every seed (make trim-sweep).
SWEEP_SEEDS = int(os.environ.get("TRIM_SWEEP_SEEDS", "3"))

# The chain that sets the string current is stressed at its own three-sigma point, weak for code 63
# and strong for code 0: each group moves by its share of three sigma, weighted by its sensitivity
# measured one sigma of its mean away, with the rest of the die at nominal. That is harsher than the
# stress of the feed alone that the row was first met with. Every group at three sigma of its own
# mean at once is printed for information only, since for four equal groups that is about a
# six-sigma event.
FEED_SIGMAS = 3

# the corners of the chain stress row; at tt the stress is left out
FEED_CORNERS = ("ss", "ff")

# code 55 at the weak point, to show where the jump into the last segment starts
TOP_JUMP_CODE = 55

# ngspice workers, one run folder and one thread each
WORKERS = int(os.environ.get("TRIM_WORKERS", "3"))

# A development run can trim a chosen list of seeds (TRIM_ONLY_SEEDS=4,5,18) and leave out the chain
# stress, which no seed changes. Its seeds figure counts those seeds only, so the row fails there.
ONLY_SEEDS = os.environ.get("TRIM_ONLY_SEEDS", "")

# The draw check covers the RX front end. The plate driver draws too, which only moves the pulse
# that each threshold is read against at the RX node.
RX_INSTANCES = {"rx_bias": "xbias", "det_rise": "xrise", "det_fall": "xfall", "nrz_latch": "xnrz"}


def draws(seed, name, devices, folder):
    """delvtrand of every RX front-end device in two fixtures drawn from one seed, simulated afresh."""
    circuit = f".option seed={seed}\n" + spice.preamble({"mm_sigma": detector.MISMATCH_SIGMA})
    circuit += f".include {spice.ROOT}/benches/channel.spice\nvdd vdd 0 {{vdd}}\n"
    circuit += detector.fixture("a", True, detector.QUIET_CODE, detector.QUIET_CODE)
    circuit += detector.fixture("b", True, detector.QUIET_CODE, detector.QUIET_CODE)
    prints = [f"print @{device[0]}.{instance}_{copy}.{device}[delvtrand]"
              for copy in "ab" for cell, instance in RX_INSTANCES.items() for device in devices[cell]]
    control = "\n".join([".control", "op", *prints, ".endc", ".end"]) + "\n"

    # Retry with the 1 Tohm shunt when the fixtures find no operating point from scratch. The draws are
    # instance parameters, which the shunt leaves alone; at ss seed 1 found none without it.
    try:
        log = spice.run(f"* mismatch draws, seed {seed}\n" + circuit + control, name, folder, fresh=True)
    except spice.SimulationError as error:
        print(f"  {str(error).splitlines()[0]}; retrying with the shunt", flush=True)
        log = spice.run(f"* mismatch draws, seed {seed}\n" + circuit + detector.SHUNT + control, f"{name}_shunt",
                        folder, fresh=True)
    return trim.parse_draws(log)


def draw_check(folder):
    """Figures that show the draws differ between instances and between seeds, and repeat with a seed."""
    _, netlist = spice.signoff_files()
    devices = trim.cell_devices(netlist.read_text(), list(RX_INSTANCES))
    first = draws(SEEDS[0], "draws_first", devices, folder)
    again = draws(SEEDS[0], "draws_again", devices, folder)
    other = draws(SEEDS[1], "draws_other", devices, folder)
    count = sum(len(names) for names in devices.values())
    if len(first) != 2 * count or set(first) != set(again) or set(first) != set(other):
        raise spice.SimulationError(f"expected {2 * count} draws in each run, found {len(first)}")

    # compare each device of fixture a with its copy in fixture b
    pairs = [(name, name.replace("_a.", "_b.", 1)) for name in first if "_a." in name]
    return {
        "draw_repeat": int(all(first[name] == again[name] for name in first)),
        "draw_instances_differ": int(all(first[a] != first[b] for a, b in pairs)),
        "draw_seeds_differ": int(all(first[name] != other[name] for name in first)),
        "draw_sigma_mv": trim.sigma(first.values()) * 1e3,
    }


def local_trim(kind, seed, first_codes, folder, name, nodesets=None):
    """Thresholds of the first codes and of the codes around the target, and the pulses they took.

    A search still open after its last run keeps the nearest code measured, which can only
    overstate the residual.
    """
    measured, pulses = {}, 0
    codes = sorted(set(first_codes))
    guess, width = detector.FIRST_GUESS, detector.FIRST_HALF_WIDTH
    for run in range(trim.SEARCH_RUNS):
        levels, count, scale = searched(kind, codes, folder, seed, f"{name}_{run}", guess, width, nodesets)
        measured.update(zip(codes, levels))
        pulses += count
        codes = trim.next_codes(measured, TARGET_MV)
        if not codes:
            return measured, pulses

        # start the next run from the nearest measured code's threshold
        finite = [code for code in measured if math.isfinite(measured[code])]
        if scale and finite:
            near = min(finite, key=lambda code: (abs(code - codes[0]), code))
            guess, width = measured[near] / scale, detector.HALF_WIDTH + detector.HALF_WIDTH_PER_CODE * abs(near - codes[0])
    print(f"  {name}: trim search still open after {trim.SEARCH_RUNS} runs, nearest measured code kept", flush=True)
    return measured, pulses


def searched(kind, codes, folder, seed, name, guess=detector.FIRST_GUESS, width=detector.FIRST_HALF_WIDTH, nodesets=None):
    """detector.search from shared rest nodesets, retried once from the die's own operating point."""
    try:
        return detector.search(kind, codes, folder, seed, name, guess, width, nodesets, beyond=True)
    except detector.OutOfRange:
        raise
    except spice.SimulationError as error:
        if nodesets is None:
            raise
        print(f"  {name}: {str(error).splitlines()[0]}; retrying from the die's own operating point", flush=True)
        return detector.search(kind, codes, folder, seed, f"{name}_own", guess, width, beyond=True)


def die(seed, kind, offset_code, nodesets, folder):
    """One detector of one seed: (thresholds by code, pulses, swept), or the reason it is out of range."""
    name = f"seed{seed:02d}_{kind}"
    folder = folder / name
    try:
        if seed in SEEDS[:SWEEP_SEEDS]:
            levels, pulses, _ = searched(kind, trim.CODES, folder, seed, name, nodesets=nodesets)
            result = dict(zip(trim.CODES, levels)), pulses, True
        else:
            first = [*trim.FIRST_CODES, offset_code]
            result = (*local_trim(kind, seed, first, folder, name, nodesets), False)
    except spice.SimulationError as error:
        return str(error).splitlines()[0]
    measured, pulses, swept = result
    code, level = trim.nearest(measured, TARGET_MV)
    print(f"  seed {seed:2d} {kind}: code 0 {measured[0]:6.1f} mV, code 63 {measured[63]:6.1f} mV, "
          f"trim code {code} at {level:.1f} mV, {len(measured)} codes, {pulses} pulses", flush=True)
    return result


def chain_read(kind, codes, shifts, text, folder, name):
    """Thresholds of the codes of one detector, with the chain groups of shifts moved and the rest of the die at nominal."""
    cells = folder / f"cells_{name}.spice"
    cells.write_text(trim.shift_groups(text, shifts, detector.MISMATCH_SIGMA_MV))
    levels = detector.search(kind, codes, folder / name, name=name, beyond=True, cells=cells,
                             idle=detector.IDLE_CODE_MISMATCH)[0]
    return dict(zip(codes, levels))


def feed_check(lower_need, upper_need, folder):
    """Code 63 at the chain's three-sigma weak point and code 0 at its strong point, both detectors, and the least margin to the need.

    Each group's sensitivity is read one sigma of its mean weak for code 63 and strong for code 0.
    A reading beyond the pulses has no sensitivity, and the code is then read with every group at
    three sigma of its mean, a point further out. The idle detector sits at code 63, because at ff
    with the chain weak the falling detector fired at rest at code 32 and held the latch.
    """
    _, netlist = spice.signoff_files()
    text = netlist.read_text()
    groups = trim.chain_groups(text)
    for cell, names, direction in groups:
        print(f"  chain: {cell} {len(names)} devices from {names[0]}, {'diode' if direction < 0 else 'copy or feed'}",
              flush=True)
    own = {kind: trim.kind_groups(groups, kind) for kind in detector.KINDS}
    weak_codes = [TOP_JUMP_CODE, 63]
    all_groups = {label: [(*group, sigmas) for group in groups]
                  for label, sigmas in (("weak", -FEED_SIGMAS), ("strong", FEED_SIGMAS))}

    # nominal, each group alone one sigma weak and strong, and every group at three sigma
    with ThreadPoolExecutor(max_workers=WORKERS) as pool:
        jobs = {}
        for kind in detector.KINDS:
            jobs[kind, "base"] = pool.submit(chain_read, kind, [0, 63], [], text, folder, f"chain_base_{kind}")
            for index, group in enumerate(own[kind]):
                label = trim.group_name(group)
                jobs[kind, "weak", index] = pool.submit(chain_read, kind, [63], [(*group, -1)], text, folder,
                                                        f"chain_{kind}_{label}_weak")
                jobs[kind, "strong", index] = pool.submit(chain_read, kind, [0], [(*group, 1)], text, folder,
                                                          f"chain_{kind}_{label}_strong")
            jobs[kind, "all_weak"] = pool.submit(chain_read, kind, weak_codes, all_groups["weak"], text, folder,
                                                 f"chain_all_weak_{kind}")
            jobs[kind, "all_strong"] = pool.submit(chain_read, kind, [0], all_groups["strong"], text, folder,
                                                   f"chain_all_strong_{kind}")
        found = {key: job.result() for key, job in jobs.items()}

    # sensitivities and the chain's three-sigma points
    figures, margins, all_margins, points = {}, [], [], {}
    for kind in detector.KINDS:
        base = found[kind, "base"]
        count = len(own[kind])
        for label, code, sign in (("weak", 63, -1), ("strong", 0, 1)):
            moved = [found[kind, label, index][code] for index in range(count)]
            for group, level in zip(own[kind], moved):
                figures[f"chain_{label}_1sigma_{kind}_{trim.group_name(group)}_code{code}_mv"] = level
            sensitivities = trim.sensitivities(base[code], moved, sign)
            if sensitivities is None:
                print(f"  chain {label} {kind}: code {code} lies beyond the pulses at nominal or one sigma away, so it is "
                      f"read with every group at three sigma", flush=True)
                points[kind, label] = None
                continue
            shares = trim.chain_point(sensitivities, FEED_SIGMAS)
            points[kind, label] = [(*group, share if label == "strong" else -share)
                                   for group, share in zip(own[kind], shares)]
            print(f"  chain {label} {kind}: code {code} at {base[code]:.1f} mV nominal, "
                  + ", ".join(f"{trim.group_name(group)} {value:+.2f} mV a sigma, shifted {share:+.2f} sigma"
                              for group, value, share in zip(own[kind], sensitivities, shares)), flush=True)

    # readings at the points
    with ThreadPoolExecutor(max_workers=WORKERS) as pool:
        jobs = {key: pool.submit(chain_read, key[0], weak_codes if key[1] == "weak" else [0], shifts, text, folder,
                                 f"feed_{key[1]}_{key[0]}")
                for key, shifts in points.items() if shifts is not None}
        for key, job in jobs.items():
            found[key] = job.result()
    for kind in detector.KINDS:
        for label, code in (("weak", 63), ("strong", 0)):
            reading = found[kind, label] if points[kind, label] is not None else found[kind, f"all_{label}"]
            level = reading[code]
            figures[f"feed_{label}_{kind}_code{code}_mv"] = level
            margins.append(level - upper_need if code == 63 else lower_need - level)
            print(f"  chain {label} {kind}: code {code} at {level:.1f} mV", flush=True)
        figures[f"feed_weak_{kind}_code{TOP_JUMP_CODE}_mv"] = (found[kind, "weak"] if points[kind, "weak"] is not None
                                                               else found[kind, "all_weak"])[TOP_JUMP_CODE]
        figures[f"chain_all_weak_{kind}_code{TOP_JUMP_CODE}_mv"] = found[kind, "all_weak"][TOP_JUMP_CODE]
        figures[f"chain_all_weak_{kind}_code63_mv"] = found[kind, "all_weak"][63]
        figures[f"chain_all_strong_{kind}_code0_mv"] = found[kind, "all_strong"][0]
        all_margins += [found[kind, "all_weak"][63] - upper_need, lower_need - found[kind, "all_strong"][0]]
    figures["feed_margin_mv"] = trim.worst(margins, "min")

    # every group at three sigma of its own mean at once, about a six-sigma event for four equal groups
    figures["chain_all_3sigma_margin_mv"] = trim.worst(all_margins, "min")
    return figures


def main():
    corner = spice.corner_params()["corner"]
    # the step margin's sigma needs two swept seeds
    if not 2 <= SWEEP_SEEDS <= len(SEEDS) or not 1 <= WORKERS <= 3:
        raise ValueError(f"TRIM_SWEEP_SEEDS must be 2 to {len(SEEDS)} and TRIM_WORKERS 1 to 3")
    folder = spice.run_dir()
    seeds = trim.chosen_seeds(ONLY_SEEDS, SEEDS)
    print(f"trim bench at {corner}: {len(seeds)} seeds of {detector.MISMATCH_SIGMA}V delvtrand, "
          f"all 64 codes on seeds {[seed for seed in seeds if seed in SEEDS[:SWEEP_SEEDS]]}, {WORKERS} workers",
          flush=True)
    if seeds != SEEDS:
        print(f"development run: seeds {seeds} only, without the chain stress", flush=True)

    # mismatch draws
    figures = draw_check(folder)
    print("draws: " + ", ".join(f"{key} {value:.4g}" for key, value in figures.items()), flush=True)
    if not (figures["draw_repeat"] and figures["draw_instances_differ"] and figures["draw_seeds_differ"]):
        for key, value in figures.items():
            print(f"{key} = {value:.4g}")
        raise spice.SimulationError("the mismatch draws do not repeat with their seed or do not differ")

    # nominal die over every code, for the offset code and the model's shape fit
    nominal = {}
    with ThreadPoolExecutor(max_workers=min(WORKERS, 2)) as pool:
        jobs = {kind: pool.submit(searched, kind, trim.CODES, folder / f"nominal_{kind}", None, f"nominal_{kind}")
                for kind in detector.KINDS}
        for kind in detector.KINDS:
            nominal[kind] = dict(zip(trim.CODES, jobs[kind].result()[0]))
    offset_codes = {kind: trim.nearest(nominal[kind], TARGET_MV)[0] for kind in detector.KINDS}
    for kind in detector.KINDS:
        code = offset_codes[kind]
        print(f"nominal {kind}: code 0 {nominal[kind][0]:.1f} mV, code 63 {nominal[kind][63]:.1f} mV, "
              f"code {code} at {nominal[kind][code]:.1f} mV", flush=True)

    # needs from the model's data-pair excursions at this corner
    print("model: edge responses and detector shape fits of the nominal die", flush=True)
    lower_need, upper_need = trim.model_needs(folder / "model", {kind: [nominal[kind][code] for code in trim.CODES]
                                                                  for kind in detector.KINDS},
                                              report=lambda text: print(text, flush=True))
    figures["need_unwanted_mv"], figures["need_wanted_mv"] = lower_need, upper_need
    print(f"needs at {corner}: code 0 below {lower_need:.1f} mV and code 63 above {upper_need:.1f} mV, the model's "
          f"largest unwanted and weakest wanted excursions of the data pair", flush=True)

    # string-current chain at its three-sigma points
    if seeds == SEEDS and corner in FEED_CORNERS:
        figures.update(feed_check(lower_need, upper_need, folder))
    elif seeds == SEEDS:
        print(f"chain stress left out at {corner}, which its row does not hold", flush=True)

    # Start every die from the rest nodesets of the mismatch-free fixture, because a die's own operating
    # point run alone sometimes fails to converge where a transient from close nodesets does not.
    nodesets = {}
    for kind in detector.KINDS:
        circuit = detector.search_circuit(kind, idle=detector.IDLE_CODE_MISMATCH)
        nodesets[kind] = detector.operating_point(circuit, f"rest_{kind}", folder, detector.SEARCH_FREE)

    # every seed, sweeps first
    order = sorted(((seed, kind) for seed in seeds for kind in detector.KINDS),
                   key=lambda pair: (pair[0] not in SEEDS[:SWEEP_SEEDS], pair[0]))
    with ThreadPoolExecutor(max_workers=WORKERS) as pool:
        jobs = {pair: pool.submit(die, *pair, offset_codes[pair[1]], nodesets[pair[1]], folder) for pair in order}
        results = {pair: job.result() for pair, job in jobs.items()}

    # seeds whose both detectors were measured
    done = [seed for seed in seeds if all(not isinstance(results[seed, kind], str) for kind in detector.KINDS)]
    for seed in seeds:
        for kind in detector.KINDS:
            if isinstance(results[seed, kind], str):
                print(f"  seed {seed} {kind} not completed: {results[seed, kind]}", flush=True)

    # trim, span and offset of every detector measured, also where its partner was not
    residuals, margins, steps, orders, pulses = [], {}, {}, [], 0
    offsets = {kind: [] for kind in detector.KINDS}
    for (seed, kind), result in sorted(results.items()):
        if isinstance(result, str):
            continue
        measured, count, swept = result
        pulses += count
        residuals.append(trim.residual(measured, TARGET_MV)[1])
        margins[seed, kind] = trim.span_margin(measured, lower_need, upper_need)
        code = offset_codes[kind]
        offsets[kind].append(measured[code] - nominal[kind][code])
        if swept:
            step, monotonic = trim.sweep_rows([measured[code] for code in trim.CODES])
            steps[seed, kind] = step
            orders.append(monotonic)
    if not steps or min(len(values) for values in offsets.values()) < 2:
        raise spice.SimulationError("too few detectors were measured for the figures")
    swept_seeds = [seed for seed in done if seed in SEEDS[:SWEEP_SEEDS]]

    # yield over the seeds whose both detectors were measured, each seed at its worse detector
    span_seeds = trim.seed_worst({key: value for key, value in margins.items() if key[0] in done})
    step_seeds = trim.seed_worst({key: STEP_LIMIT_MV - value for key, value in steps.items() if key[0] in swept_seeds})
    if len(span_seeds) < 2 or len(step_seeds) < 2:
        raise spice.SimulationError("too few seeds were measured for the yield figures")

    figures.update({
        "residual_mv": trim.worst(residuals, "max"),
        "seeds": len(done),
        "sweep_seeds": len(swept_seeds),
        "step_mv": trim.worst(steps.values(), "max"),
        "step_margin_4sigma_mv": trim.mean_less_sigmas(step_seeds, YIELD_SIGMAS),
        "step_margin_4sigma_seeds": len(step_seeds),
        "monotonic": trim.worst(orders, "min"),
        "span_margin_mv": trim.worst(margins.values(), "min"),
        "span_margin_4sigma_mv": trim.mean_less_sigmas(span_seeds, YIELD_SIGMAS),
        "span_margin_4sigma_seeds": len(span_seeds),
        "offset_sigma_rise_mv": trim.sigma(offsets["rise"]),
        "offset_sigma_fall_mv": trim.sigma(offsets["fall"]),
        "offset_worst_mv": trim.worst([abs(value) for kind in detector.KINDS for value in offsets[kind]], "max"),
        "offset_code_rise": offset_codes["rise"],
        "offset_code_fall": offset_codes["fall"],
        "pulses": pulses,
    })
    print(f"needs at {corner} from the model: code 0 below {lower_need:.1f} mV, code 63 above {upper_need:.1f} mV", flush=True)
    print(f"yield: mean less {YIELD_SIGMAS} sigma over {len(span_seeds)} seeds for the span margin and over "
          f"{len(step_seeds)} swept seeds for the step margin ({STEP_LIMIT_MV:g} mV less the largest step)", flush=True)
    for name, value in figures.items():
        if math.isfinite(value):
            print(f"{name} = {value:.4g}")
        else:
            print(f"{name}: beyond the largest pulse, not printed as a figure")


if __name__ == "__main__":
    spice.bench(main, "trim")
