# Edge-detector pair bench

from clune import detector, spice

# every code at the binary carries of bit 2 and up, and both ends
CODES = sorted({0, 1, 62, 63} | {c for j in range(1, 16) for c in (4 * j - 1, 4 * j)})

WEAK_PEAK_MV = 85.0
WEAK_THRESHOLD_MV = 53.0


def main():
    corner = spice.corner_params()["corner"]
    folder = spice.run_dir()
    print(f"detector bench at {corner}, {len(CODES)} codes per detector", flush=True)

    # thresholds with the channel's own pulse
    levels = {}
    for kind in detector.KINDS:
        print(f"searching {kind} thresholds", flush=True)
        levels[kind] = detector.thresholds(kind, CODES, folder)
        for code, level in zip(CODES, levels[kind]):
            print(f"  {kind} code {code:2d}: {level:6.1f} mV", flush=True)
            if level == 0.0:
                print(f"  {kind} code {code} sets the latch with no pulse, its threshold is at or below 0 mV", flush=True)
    rows = detector.window_rows(CODES, levels["rise"], levels["fall"])

    # delays at the weakest pulse, each detector at the code nearest the planned threshold
    rise_code = detector.nearest_code(CODES, levels["rise"], WEAK_THRESHOLD_MV)
    fall_code = detector.nearest_code(CODES, levels["fall"], WEAK_THRESHOLD_MV)
    print(f"delays at {WEAK_PEAK_MV:g} mV, rise code {rise_code}, fall code {fall_code}", flush=True)
    timing = detector.delays(WEAK_PEAK_MV, rise_code, fall_code, folder)

    figures = dict(rows)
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
    for name, value in figures.items():
        print(f"{name} = {value:.4g}")


if __name__ == "__main__":
    spice.bench(main, "detector")
