# Peak-distortion model

import numpy as np
import pytest

from clune import model

UI = model.UI
STEP = 0.25e-12
NODE_TAU = 50e-12
WANTED = 0.100
AGGRESSOR = 0.007


def exponential_responses():
    """Wanted and aggressor responses that jump at the plate crossing and decay with 50 ps."""
    time = STEP * np.arange(-80, 3600)
    shape = np.where(time >= 0, np.exp(-np.clip(time, 0, None) / NODE_TAU), 0.0)
    return {"time": time, "rise": WANTED * shape, "fall": -WANTED * shape,
            "aggressor_rise": AGGRESSOR * shape, "aggressor_fall": -AGGRESSOR * shape}


def test_mirror_threshold_known_answer():
    print("n UT ln X with n 1.5, UT 25 mV, X 1.95")
    assert model.mirror_threshold(1.5, 25.0, 1.95) == pytest.approx(25.0, abs=0.1)
    assert model.mirror_threshold(1.5, 25.0, 1.0) == 0.0
    assert model.mirror_ratio(25.04, 1.5, 25.0) == pytest.approx(1.95, abs=0.002)


@pytest.mark.parametrize("args", [(1.5, 25.0, 0.0), (1.5, -25.0, 1.95), (float("nan"), 25.0, 1.95)])
def test_mirror_threshold_garbled_fails(args):
    print(f"mirror threshold of {args}")
    with pytest.raises(ValueError):
        model.mirror_threshold(*args)


def test_exponential_pulse_hand_worst_case():
    print("worst excursions of a 100 mV, 50 ps pulse with two 7 mV aggressors")
    node = model.Node(exponential_responses(), 0.0)
    bits, waves = node.data(filtered=False)
    residue = np.exp(-UI / NODE_TAU)
    for kind in ("rise", "fall"):
        found = model.excursions(node, bits, waves, kind, filtered=False)

        # the last edge fell one UI before, and both aggressors swing against the edge
        assert found["wanted"] == pytest.approx(WANTED * (1 - residue) - 2 * AGGRESSOR, abs=1e-5)
        assert found["strongest"] == pytest.approx(WANTED + 2 * AGGRESSOR, abs=1e-5)

        # the data is quiet and both aggressors swing toward the threshold
        assert found["unwanted"] == pytest.approx(2 * AGGRESSOR, abs=1e-5)


def test_clock_pattern_toggles_every_boundary():
    print("clock bits around the edge under test")
    node = model.Node(exponential_responses(), 0.0, history=4)
    rising = node.clock(True)[0][0]
    falling = node.clock(False)[0][0]
    assert list(rising) == [1, 0, 1, 0, 1, 0]
    assert list(falling) == [0, 1, 0, 1, 0, 1]


def test_low_pass_step_known_answer():
    print("first-order filter of a unit step at one time constant")
    time = np.arange(0, 100e-12, 0.01e-12)
    out = model.low_pass(time, np.ones_like(time), 10e-12)
    assert np.interp(10e-12, time, out) == pytest.approx(1 - np.exp(-1), abs=2e-3)
    assert np.array_equal(model.low_pass(time, np.ones_like(time), 0.0), np.ones_like(time))


def test_fit_recovers_known_tau():
    print("fit of the detector time constant from two synthetic shapes")
    time = np.arange(-20e-12, 200e-12, STEP)
    wide = np.where(time >= 0, np.exp(-np.clip(time, 0, None) / 35e-12), 0.0)
    narrow = np.where(time >= 0, np.exp(-np.clip(time, 0, None) / 20e-12), 0.0)
    tau = 6e-12
    levels = np.array([30.0, 60.0, 90.0])
    ratio = model.filter_gain(time, wide, tau) / model.filter_gain(time, narrow, tau)
    fit = model.fit_tau(time, wide, narrow, levels, levels * ratio)
    assert fit["tau"] == pytest.approx(tau, abs=0.2e-12)
    assert fit["rms_error"] < 1e-4

    # the narrow pulse needs the larger peak, so swapping the shapes can't fit a positive tau
    swapped = model.fit_tau(time, narrow, wide, levels, levels * ratio)
    assert swapped["rms_error"] > 0.01


@pytest.mark.parametrize("values,sense,expected", [
    ([3.0, 1.0, 2.0], "min", (1, 1.0)),
    ([1.0, 3.0, 2.0], "min", (0, 1.0)),
    ([3.0, 1.0, 2.0], "max", (0, 3.0)),
    ([1.0, 2.0, 3.0], "max", (2, 3.0)),
])
def test_pick_worst_both_orders(values, sense, expected):
    print(f"worst of {values} by {sense}")
    assert model.pick_worst(values, sense) == expected


def test_best_code_both_orders():
    print("best code from unequal margins in both orders")
    assert model.best_code([5.0, 9.0, 7.0]) == (1, 9.0)
    assert model.best_code([9.0, 5.0, 7.0]) == (0, 9.0)


@pytest.mark.parametrize("values,sense", [([], "min"), ([1.0, float("nan")], "max"), ([1.0], "worst")])
def test_pick_worst_garbled_fails(values, sense):
    print(f"garbled pick {values} {sense}")
    with pytest.raises(ValueError):
        model.pick_worst(values, sense)


def test_code_windows_margin_and_pass():
    print("code windows against 100 mV wanted and 20 mV unwanted")
    margins, passes = model.code_windows([10.0, 40.0, 60.0, 95.0, 120.0], 100.0, 20.0)
    assert list(margins) == pytest.approx([-10.0, 20.0, 40.0, 5.0, -20.0])
    assert list(passes) == [False, True, True, True, False]
    assert model.window_codes(passes) == (3, 3)
    assert model.window_codes([True, False, True, True]) == (3, 2)


def test_every_code_keeps_codes_beyond_the_pulses():
    print("a complete table keeps codes beyond the largest pulse; interpolating across one fails")
    levels = [-np.inf, -20.0, 10.0, 40.0, np.inf]
    assert list(model.every_code([0, 1, 2, 3, 4], levels, 5)) == levels
    with pytest.raises(ValueError):
        model.every_code([0, 2, 4], [-np.inf, 10.0, 40.0], 5)


def test_every_code_interpolates_and_rejects_gaps():
    print("thresholds of every code from every other code")
    assert list(model.every_code([0, 2, 4], [0.0, 4.0, 10.0], 5)) == pytest.approx([0, 2, 4, 7, 10])
    with pytest.raises(ValueError):
        model.every_code([0, 2], [0.0, 4.0], 5)
    with pytest.raises(ValueError):
        model.every_code([0, 2, 4], [0.0, 4.0], 5)
    with pytest.raises(ValueError):
        model.every_code([0, 4, 2], [0.0, 4.0, 2.0], 5)


def test_first_crossing_known_ramp():
    print("crossing of a ramp at 0.3 of its height")
    window = np.arange(0, 10e-12, 1e-12)
    waves = np.vstack([window / 10e-12, np.zeros_like(window)])
    times = model.first_crossing(window, waves, 0.3)
    assert times[0] == pytest.approx(3e-12)
    assert np.isnan(times[1])


def test_fire_times_follow_the_aggressors():
    print("crossing times move with the aggressors and are late by the latch")
    node = model.Node(exponential_responses(), 2e-12)
    bits, waves = node.data()
    residual = (np.array([0.0, 100.0]), np.array([5e-12, 5e-12]))
    times = model.fire_times(node, waves[model.wanted_rows(bits, "rise")], "rise", 50.0, residual, 7e-12)
    assert times.min() > 12e-12
    assert np.ptp(times) > 0.1e-12

    # a threshold above every wanted peak never fires
    with pytest.raises(ValueError):
        model.fire_times(node, waves[model.wanted_rows(bits, "rise")], "rise", 150.0, residual, 7e-12)


def test_eye_widths_known_spreads():
    print("eye from a 4 ps data spread and 2 and 3 ps of clock spread")
    widths = model.eye_widths([10e-12, 14e-12, 12e-12], [20e-12, 22e-12], [30e-12, 33e-12])
    assert widths["even"] == pytest.approx(UI - 6e-12)
    assert widths["odd"] == pytest.approx(UI - 7e-12)
    with pytest.raises(ValueError):
        model.eye_widths([], [20e-12], [30e-12])


def test_strobe_windows_known_codes():
    print("strobe codes inside and outside an eye of 121 ps with a 10 ps aperture")
    delays = np.array([62.5e-12, 2e-12, 118e-12, 122e-12])
    margin, passes = model.strobe_windows(delays, delays, [0.0, 4e-12], [0.0], [0.0], 10e-12)
    assert margin == pytest.approx([53.5e-12, -7e-12, 2e-12, -2e-12], abs=1e-15)
    assert list(passes) == [True, False, True, False]

    # a late clock plate moves every strobe later
    shifted = model.strobe_windows(delays, delays, [0.0, 4e-12], [0.0], [0.0], 10e-12, skew=10e-12)[0]
    assert shifted[0] == pytest.approx(47.5e-12, abs=1e-15)


def test_ber_estimate_known_answer():
    print("error rate at 7 sigma of voltage noise with a wide timing margin")
    assert model.ber_estimate(7e-3, 1e-3, 50e-12, 1e-12) == pytest.approx(np.log10(1.28e-12), abs=0.01)
    with pytest.raises(ValueError):
        model.ber_estimate(7e-3, 0.0, 50e-12, 1e-12)


def test_write_table_hex_and_csv(tmp_path):
    print("pass table files")
    model.write_table(tmp_path, "window_test", {"status": [0, 2, 0], "margin_mv": [1.0, -2.0, 3.5]},
                      ["margin_mv", "status"])
    assert (tmp_path / "window_test.hex").read_text() == "0\n2\n0\n"
    lines = (tmp_path / "window_test.csv").read_text().splitlines()
    assert lines[0] == "code,margin_mv,status"
    assert lines[2] == "1,-2.000,2"


def test_code_status_sides():
    print("code status below, inside and above the window, in both orders")
    assert list(model.code_status([5.0, 30.0, 60.0, 120.0], 100.0, 20.0)) == [1, 0, 0, 2]
    assert list(model.code_status([120.0, 60.0, 5.0], 100.0, 20.0)) == [2, 0, 1]
    assert list(model.code_status([45.0, 70.0], 40.0, 60.0)) == [1, 2]


@pytest.mark.parametrize("change", ["nan", "uneven", "missing", "sign"])
def test_garbled_responses_fail(change):
    print(f"responses with {change}")
    responses = exponential_responses()
    if change == "nan":
        responses["rise"][10] = np.nan
    elif change == "uneven":
        responses["time"] = responses["time"].copy()
        responses["time"][5] += 0.1e-12
    elif change == "missing":
        del responses["aggressor_fall"]
    else:
        responses["rise"], responses["fall"] = responses["fall"], responses["rise"]
    with pytest.raises(ValueError):
        model.Node(responses, 0.0)


def test_fit_codes_inside_the_pulse():
    print("codes for the shape fit")
    levels = np.arange(64) * 2.0
    chosen = model.fit_codes(levels, 100.0)
    assert chosen[0] == 11 and chosen[-1] == 39 and len(chosen) == 4
    with pytest.raises(ValueError):
        model.fit_codes(levels, 1.0)


def test_quiet_clock_ui_skips_the_partner_edge_rise():
    print("clock low after its falling edge: the tail of the rising edge before it is no unwanted excursion")
    responses = exponential_responses()
    time = responses["time"]
    ramp = np.clip(time / 4e-12, 0, 1) * np.exp(-np.clip(time - 4e-12, 0, None) / NODE_TAU)
    responses.update(rise=WANTED * ramp, fall=-WANTED * ramp, aggressor_rise=0 * ramp, aggressor_fall=0 * ramp)
    node = model.Node(responses, 0.0)
    bits, waves = node.clocks(filtered=False)
    found = model.excursions(node, bits, waves, "rise", filtered=False)
    assert found["unwanted"] < 0

    # the clock's six earlier edges alternate, so their tails form an alternating series
    residue = np.exp(-UI / NODE_TAU)
    assert found["wanted"] == pytest.approx(WANTED * sum((-residue) ** j for j in range(6)), abs=2e-5)


def test_delay_residual_known_ramp():
    print("residual of a 20 ps delay on a 10 ps ramp crossing at half height")
    responses = exponential_responses()
    time = responses["time"]
    ramp = np.clip(time / 10e-12, 0, 1) * np.exp(-np.clip(time - 10e-12, 0, None) / NODE_TAU)
    responses.update(rise=WANTED * ramp, fall=-WANTED * ramp)
    node = model.Node(responses, 0.0)

    # the pulse is scaled to each measured peak before its crossing is taken
    overdrive, residual = model.delay_residual(node, "rise", 50.0, [(200.0, 18e-12), (100.0, 20e-12)])
    assert list(overdrive) == pytest.approx([50.0, 150.0])
    assert list(residual) == pytest.approx([15e-12, 15.5e-12], abs=0.02e-12)
    with pytest.raises(ValueError):
        model.delay_residual(node, "rise", 50.0, [(100.0, float("nan"))])
    with pytest.raises(ValueError, match="reaches the 150.0 mV"):
        model.delay_residual(node, "rise", 150.0, [(100.0, 20e-12)])

    print("a measured pulse under the threshold is left out, in either order")
    for pairs in ([(40.0, 30e-12), (100.0, 20e-12)], [(100.0, 20e-12), (40.0, 30e-12)]):
        overdrive, residual = model.delay_residual(node, "rise", 50.0, pairs)
        assert list(overdrive) == pytest.approx([50.0])
        assert list(residual) == pytest.approx([15e-12], abs=0.02e-12)


# asymmetric, filtered and timing cases

def asymmetric_responses(shape):
    """Rising edge 100 mV, falling edge -80 mV, a 7 mV aggressor each way, all of one shape."""
    time = STEP * np.arange(-80, 3600)
    unit = shape(time)
    return {"time": time, "rise": WANTED * unit, "fall": -0.8 * WANTED * unit,
            "aggressor_rise": AGGRESSOR * unit, "aggressor_fall": -AGGRESSOR * unit}


def exponential(time):
    return np.where(time >= 0, np.exp(-np.clip(time, 0, None) / NODE_TAU), 0.0)


def short_ramp(time):
    """Rises over 10 ps, then decays with 5 ps, so no edge reaches the next UI."""
    return np.clip(time / 10e-12, 0, 1) * np.exp(-np.clip(time - 10e-12, 0, None) / 5e-12)


def test_asymmetric_filtered_hand_case():
    """Worst and strongest wanted equivalent peaks with fall = -0.8 x rise through a 10 ps detector.

    By hand, with T = 50 ps, tau = 10 ps and UI = 125 ps: a jump of A with a
    decay T through the first-order filter is A T/(T - tau) (e^-t/T - e^-t/tau),
    whose peak over A is the gain (tau/T)^(tau/(T - tau)) = 0.2^0.25 = 0.6687.
    The weakest rising edge follows a lone falling edge one UI before, with both
    aggressors falling at the edge, so its filtered wave is P e^-t/T - Q e^-t/tau
    with Q = 1.25 (100 - 14) = 107.5 mV and P = Q - 1.25 x 80 e^-2.5 = 99.29 mV.
    That peaks at t = ln(5 Q/P)/0.08 = 21.11 ps, at P 0.8 e^-t/T = 52.08 mV,
    which is 77.87 mV as an equivalent peak. The falling edge gives Q = 82.5,
    P = 72.24, t = 21.78 ps, 37.39 mV filtered, 55.90 mV equivalent. The
    strongest edges are 114 and 94 mV. Each of these slips was applied to a
    scratch copy of the model and failed this test: the rising response used
    for falling edges (fall reads 77.87 and 114 mV), the filtered peaks not
    scaled back by the node gain (rise reads 52.08 mV), and half the detector
    time constant (rise reads 78.74 mV).
    """
    print("asymmetric edges through a 10 ps detector, against the hand answer")
    node = model.Node(asymmetric_responses(exponential), 10e-12)
    bits, waves = node.data()
    rise = model.excursions(node, bits, waves, "rise")
    fall = model.excursions(node, bits, waves, "fall")
    assert rise["wanted"] == pytest.approx(77.87e-3, abs=0.05e-3)
    assert fall["wanted"] == pytest.approx(55.90e-3, abs=0.05e-3)
    assert rise["strongest"] == pytest.approx(114.0e-3, abs=0.05e-3)
    assert fall["strongest"] == pytest.approx(94.0e-3, abs=0.05e-3)
    assert fall["unwanted"] == pytest.approx(14.0e-3, abs=0.05e-3)


def test_falling_fire_time_hand_case():
    """A falling edge of 80 mV on a 10 ps ramp crosses 40 mV at 5 ps, and a rising one of 100 mV at 4 ps.

    With a 3 ps residual and latch delays of 6 ps (set) and 7 ps (reset), the
    sampler input moves at 13 ps after a rising edge and 15 ps after a falling
    one. The rising response used for falling edges was applied to a scratch
    copy of the model and made the falling edge cross at 14 ps, failing this test.
    """
    print("fire times of rising and falling edges on a ramp")
    responses = asymmetric_responses(short_ramp)
    responses.update(aggressor_rise=0 * responses["rise"], aggressor_fall=0 * responses["fall"])
    node = model.Node(responses, 0.0)
    bits, waves = node.data()
    residual = (np.array([0.0, 100.0]), np.array([3e-12, 3e-12]))
    fall = model.fire_times(node, waves[model.wanted_rows(bits, "fall")], "fall", 40.0, residual, 7e-12)
    rise = model.fire_times(node, waves[model.wanted_rows(bits, "rise")], "rise", 40.0, residual, 6e-12)
    assert fall == pytest.approx(np.full(fall.shape, 15e-12), abs=0.01e-12)
    assert rise == pytest.approx(np.full(rise.shape, 13e-12), abs=0.01e-12)


def test_eye_times_both_directions():
    """The eye closes by the 2 ps between rising and falling data crossings.

    Rising data crosses at 4 + 3 + 6 = 13 ps and falling at 5 + 3 + 7 = 15 ps,
    the clock pair at fixed times, so both eyes are one UI less 2 ps. Timing
    only the rising data edges was applied to a scratch copy of the model and
    gave a full UI, failing this test.
    """
    print("eye from the crossing times of all four detectors")
    responses = asymmetric_responses(short_ramp)
    responses.update(aggressor_rise=0 * responses["rise"], aggressor_fall=0 * responses["fall"])
    nodes = {kind: model.Node(responses, 0.0) for kind in model.KINDS}
    waves = {"data_rise": nodes["rise"].data(), "data_fall": nodes["fall"].data(),
             "clock_rise": nodes["rise"].clocks(), "clock_fall": nodes["fall"].clocks()}
    levels = {name: 40.0 for name in model.DETECTORS}
    flat = (np.array([0.0, 100.0]), np.array([3e-12, 3e-12]))
    residual = {"rise": flat, "fall": flat}
    latch = {"data_rise": 6e-12, "data_fall": 7e-12, "clock_rise": 6e-12, "clock_fall": 6e-12}
    times = model.crossing_times(nodes, waves, levels, residual, latch, {"data": (0.0, 0.0), "clock": (0.0, 0.0)})
    data, widths = model.sampler_eye(times)
    assert data.min() == pytest.approx(13e-12, abs=0.01e-12)
    assert data.max() == pytest.approx(15e-12, abs=0.01e-12)
    assert widths["even"] == pytest.approx(UI - 2e-12, abs=0.02e-12)
    assert widths["odd"] == pytest.approx(UI - 2e-12, abs=0.02e-12)


STROBE_CASE = {
    "delay_rise": np.array([40e-12, 100e-12]), "delay_fall": np.array([50e-12, 95e-12]),
    "data_times": [10e-12, 14e-12], "clock_rise_times": [20e-12, 21e-12], "clock_fall_times": [30e-12, 33e-12],
}


def test_strobe_windows_unequal_pairs():
    """Both samplers with their own delays, clock times and skew, and a 1 ps decision point.

    By hand, the even sampler's earliest instant is 2 + 20 + 1 ps plus the
    rising delay: 63 ps at code 0 (setup 49, hold 125 - 49 - 1 - 4 = 71) and
    123 ps at code 1 (setup 109, hold 11). The odd sampler's is -1 + 30 + 1 ps
    plus the falling delay: 80 ps (setup 66, hold 52) and 125 ps (setup 111,
    hold 7). Less half the 4 ps aperture, the margins are 47 and 5 ps. The
    sampler pairs swapped (rising delays with falling clock times) were applied
    to a scratch copy of the model and gave 54 and -3 ps, failing this test.
    """
    print("strobe windows with unequal rise and fall delays, clock times and skew")
    margin, passes = model.strobe_windows(**STROBE_CASE, aperture=4e-12, skew={"rise": 2e-12, "fall": -1e-12},
                                          decision=1e-12)
    assert margin == pytest.approx([47e-12, 5e-12], abs=1e-15)
    assert list(passes) == [True, True]

    # without the decision point every instant is 1 ps earlier
    early = model.strobe_windows(**STROBE_CASE, aperture=4e-12, skew={"rise": 2e-12, "fall": -1e-12})[0]
    assert early == pytest.approx([46e-12, 6e-12], abs=1e-15)


def test_sampling_margins_unequal_pairs():
    """Least time from either sampler's instant to the nearest data crossing, the strobe margin plus half the aperture.

    At code 1 the odd sampler's latest instant, 128 ps, lies 7 ps before the
    next data crossing at 135 ps. The sampler pairs swapped were applied to a
    scratch copy of the model and failed this test.
    """
    print("sampling margins of the same case")
    margins = model.sampling_margins(**STROBE_CASE, skew=(2e-12, -1e-12), decision=1e-12)
    assert margins == pytest.approx([49e-12, 7e-12], abs=1e-15)
    with pytest.raises(ValueError):
        model.sampling_margins(**{**STROBE_CASE, "data_times": []}, skew=0.0)


def test_ber_estimate_timing_dominated():
    """50 mV against 1 mV of noise leaves only the timing term: 7 ps against 1 ps of jitter is log10 Q(7) = -11.89.

    Leaving out the timing term was applied to a scratch copy of the model and
    failed this test.
    """
    print("error rate set by the timing term")
    assert model.ber_estimate(50e-3, 1e-3, 7e-12, 1e-12) == pytest.approx(-11.893, abs=0.005)
    assert model.ber_estimate(7e-3, 1e-3, 7e-12, 1e-12) == pytest.approx(np.log10(2 * 1.28e-12), abs=0.01)


def test_short_record_fails():
    print("responses cut at 100 ps, short of six UIs of history and a window")
    responses = exponential_responses()
    keep = responses["time"] <= 100e-12
    cut = {key: value[keep] for key, value in responses.items()}
    with pytest.raises(ValueError, match="record ends"):
        model.Node(cut, 0.0)


# wander beyond the history

def bump_tails(rise_mv, fall_mv, first):
    """Tails that are zero except at an age of first UIs."""
    samples = np.arange(0, 1200)
    time = 1e-12 * samples
    at = samples == round(first * UI / 1e-12)
    return time, np.where(at, rise_mv * 1e-3, 0.0), np.where(at, fall_mv * 1e-3, 0.0)


@pytest.mark.parametrize("sequence", ["prbs7", "clock"])
def test_wander_known_bump(sequence):
    """Only the edge just before the history counts, rising or falling at different positions.

    The tails are +2 and -1 mV, so their odd part is 1.5 mV, and the range is
    -1.5 to +1.5 mV. The rising tail used for falling edges was applied to a
    scratch copy of the model and gave 2 mV, failing this test.
    """
    print(f"wander of a bump tail over the {sequence} sequence")
    bits = model.prbs.prbs(7, 127) if sequence == "prbs7" else [0, 1]
    time, rise, fall = bump_tails(2.0, -1.0, 6)
    low, high = model.wander(time, rise, fall, np.array([0.0]), 6, bits)
    assert (low, high) == pytest.approx((-1.5e-3, 1.5e-3), abs=1e-9)


def test_wander_counts_the_record_end_and_fails_short():
    """Flat tails of 1 and -0.5 mV, an odd part of 0.75 mV, through the end of the record.

    The clock's edges 6 to 9 UIs back cancel in pairs, and the tail left at
    the record's end widens the range by 0.75 mV on both sides. A data pattern
    whose only edge 6 to 9 UIs back rises reads 0.75 mV before that.
    """
    print("flat tails through the end of the record")
    time = 1e-12 * np.arange(0, 1200)
    rise, fall = np.full(time.shape, 1e-3), np.full(time.shape, -0.5e-3)
    low, high = model.wander(time, rise, fall, np.array([0.0]), 6, [0, 1])
    assert (low, high) == pytest.approx((-0.75e-3, 0.75e-3))
    low, high = model.wander(time, rise, fall, np.array([0.0]), 6, [0, 0, 0, 0, 0, 0, 1, 1, 1, 1, 1, 1])
    assert (low, high) == pytest.approx((-1.5e-3, 1.5e-3))
    with pytest.raises(ValueError):
        model.wander(time, rise, fall, np.array([0.0]), 12, [0, 1])
    with pytest.raises(ValueError):
        model.wander(time, rise, fall, np.array([0.0]), 6, [0, 2])


def test_aggressor_wander_largest_tail_beyond_history():
    print("aggressor bound from unequal tails, in both orders")
    time = 1e-12 * np.arange(0, 1200)
    small, large = 0.2e-3 * np.exp(-time / 500e-12), 0.3e-3 * np.exp(-time / 500e-12)
    for rise, fall in ((small, -large), (large, -small)):
        low, high = model.aggressor_wander(time, rise, fall, np.array([0.0]), 2)
        assert high == pytest.approx(0.3e-3 * np.exp(-0.5), rel=1e-3)
        assert low == -high


def test_wander_moves_both_sides():
    print("a wander of -2 to +1 mV at the node, unfiltered")
    node = model.Node(exponential_responses(), 0.0)
    bits, waves = node.data(filtered=False)
    still = model.excursions(node, bits, waves, "rise", filtered=False)
    moved = model.excursions(node, bits, waves, "rise", filtered=False, wander=(-2e-3, 1e-3))
    assert moved["wanted"] - still["wanted"] == pytest.approx(-2e-3)
    assert moved["unwanted"] - still["unwanted"] == pytest.approx(1e-3)
    falling = model.excursions(node, bits, waves, "fall", filtered=False, wander=(-2e-3, 1e-3))
    still = model.excursions(node, bits, waves, "fall", filtered=False)
    assert falling["wanted"] - still["wanted"] == pytest.approx(-1e-3)
    assert falling["unwanted"] - still["unwanted"] == pytest.approx(2e-3)


def plateau_tails(rise_mv, fall_mv, aggressor_mv):
    """1.2 ns tails, a plateau over the window 6 UI on for the wanted edges and one from 300 to 400 ps for the aggressor."""
    time = STEP * np.arange(-80, 4800)
    plateau = (time >= 6 * UI - STEP / 2) & (time <= 7 * UI - 1.5 * STEP)
    late = (time >= 300e-12) & (time <= 400e-12)
    return {"time": time, "wr": np.where(plateau, rise_mv * 1e-3, 0.0), "wf": np.where(plateau, fall_mv * 1e-3, 0.0),
            "ar": np.where(late, aggressor_mv * 1e-3, 0.0), "af": np.zeros(time.shape)}


@pytest.mark.parametrize("order", ["rise weaker", "fall weaker"])
def test_data_needs_hand_case_both_orders(order):
    """The asymmetric hand case through a 10 ps detector, with a wander of -2.5 to +2.5 mV.

    The tails' odd part is 1.5 mV and the aggressor adds 0.5 mV twice, so the
    wander is 2.5 mV at the node and 2.5 / 0.6687 = 3.739 mV as an equivalent
    peak. The weaker edge's wanted peak goes from 55.90 to 52.16 mV and its
    detector's unwanted one from 14.0 to 17.74 mV, whichever detector it is.
    The wander left unscaled by the gain (53.40 mV), or without the aggressor
    bound (53.66 mV), fails here.
    """
    print(f"data pair needs with the wander, {order}")
    responses = asymmetric_responses(exponential)
    if order == "fall weaker":
        weak, strong = "fall", "rise"
    else:
        responses = {**responses, "rise": -responses["fall"], "fall": -responses["rise"]}
        weak, strong = "rise", "fall"
    tails = plateau_tails(2.0, -1.0, 0.5)
    need = model.data_needs(responses, {"rise": 10e-12, "fall": 10e-12}, tails)
    assert need["wanted"] == pytest.approx(52.16e-3, abs=0.05e-3)
    assert need["detectors"][weak]["wanted"] == pytest.approx(52.16e-3, abs=0.05e-3)
    assert need["detectors"][strong]["wanted"] == pytest.approx(74.13e-3, abs=0.05e-3)
    assert need["detectors"][weak]["unwanted"] == pytest.approx(17.74e-3, abs=0.05e-3)

    # the stronger edge's detector sees the larger unwanted excursion, 14.46 mV before the wander
    node = model.Node(responses, 10e-12)
    still = model.excursions(node, *node.data(), strong)["unwanted"]
    assert need["unwanted"] == need["detectors"][strong]["unwanted"] > need["detectors"][weak]["unwanted"]
    assert need["unwanted"] - still == pytest.approx(3.739e-3, abs=0.02e-3)
    assert need["wander"]["data"] == pytest.approx((-1.5e-3, 1.5e-3), abs=1e-9)
    assert need["reach"] == pytest.approx(0.5e-3)


def test_data_needs_garbled_fails():
    print("data pair needs without a time constant or a tail")
    responses = asymmetric_responses(exponential)
    tails = plateau_tails(2.0, -1.0, 0.5)
    with pytest.raises(ValueError):
        model.data_needs(responses, {"rise": 10e-12}, tails)
    with pytest.raises(ValueError):
        model.data_needs(responses, {"rise": 10e-12, "fall": 10e-12}, {key: tails[key] for key in ("time", "wr", "wf")})
    with pytest.raises(ValueError):
        model.data_needs(responses, {"rise": 10e-12, "fall": 10e-12}, {**tails, "wr": tails["wr"][:-1]})


# evaluate's arguments

def test_wanted_scale_to_the_received_step():
    print("scale to a 28 mV step from edges of 100 and -80 mV")
    responses = asymmetric_responses(exponential)
    assert model.wanted_scale(responses, 28.0) == pytest.approx(0.28)
    assert model.wanted_scale(responses, None) == 1.0
    flipped = {**responses, "rise": 0.8 * responses["rise"], "fall": responses["fall"] / 0.8}
    assert model.wanted_scale(flipped, 28.0) == pytest.approx(0.28)
    for step in (0.0, -5.0, float("nan")):
        with pytest.raises(ValueError):
            model.wanted_scale(responses, step)


def test_code_and_offset_choice():
    print("named codes and offsets")
    assert model.code_choice({"data_rise": 20, "strobe": 100}, 64, 128) == {"data_rise": 20, "strobe": 100}
    assert model.code_choice(None, 64, 128) == {}
    for codes in ({"data": 3}, {"data_rise": 64}, {"strobe": 128}, {"clock_fall": 2.5}, {"data_fall": -1}):
        with pytest.raises(ValueError):
            model.code_choice(codes, 64, 128)
    offsets = model.offset_choice({"data_fall": -12.5})
    assert offsets == {"data_rise": 0.0, "data_fall": -12.5, "clock_rise": 0.0, "clock_fall": 0.0}
    for offsets in ({"strobe": 1.0}, {"data_rise": float("nan")}):
        with pytest.raises(ValueError):
            model.offset_choice(offsets)


def test_worker_count_from_the_environment():
    print("MODEL_WORKERS")
    assert model.worker_count({}) == model.DEFAULT_WORKERS
    assert model.worker_count({"MODEL_WORKERS": "2"}) == 2
    for text in ("0", "two", ""):
        with pytest.raises(ValueError):
            model.worker_count({"MODEL_WORKERS": text})


def test_die_offsets_fixed_unequal_and_at_their_sigmas():
    print("die offsets: a fixed seed, every detector its own draw, each kind at its sigma")
    sigmas = {"rise": 14.4, "fall": 23.3}
    dies = model.die_offsets(8, sigmas, 7)
    assert dies == model.die_offsets(8, sigmas, 7)
    assert dies != model.die_offsets(8, sigmas, 8)
    assert all(len(set(die.values())) == 4 and set(die) == set(model.DETECTORS) for die in dies)
    many = model.die_offsets(4000, sigmas, 1)
    for name in model.DETECTORS:
        spread = np.std([die[name] for die in many])
        assert spread == pytest.approx(sigmas[name.split("_")[1]], rel=0.05)
    swapped = model.die_offsets(8, {"rise": 23.3, "fall": 14.4}, 7)
    assert swapped[0]["data_rise"] == pytest.approx(dies[0]["data_rise"] * 23.3 / 14.4)
    for count, sigmas in ((0, sigmas), (8, {"rise": 14.4}), (8, {"rise": float("nan"), "fall": 1.0}),
                          (8, {"rise": -1.0, "fall": 1.0})):
        with pytest.raises((ValueError, KeyError)):
            model.die_offsets(count, sigmas, 7)


def test_delay_runs_reused_only_for_the_same_run(tmp_path, monkeypatch):
    print("delay runs taken from an earlier evaluation only at the same peak and codes")
    calls = []

    def fake_delays(peak_mv, rise_code, fall_code, folder, allow_missed=False):
        calls.append((peak_mv, rise_code, fall_code))
        return {"delay_rise_ps": peak_mv / 10, "rise_code": rise_code, "fall_code": fall_code}

    monkeypatch.setattr(model.detector, "delays", fake_delays)
    runs = {}
    first = model.delay_timings([40.0, 60.0], 20, 30, tmp_path, 2, runs)
    assert len(calls) == 2 and [run["delay_rise_ps"] for run in first] == [4.0, 6.0]
    again = model.delay_timings([60.0, 40.0], 20, 30, tmp_path, 2, runs)
    assert len(calls) == 2 and [run["delay_rise_ps"] for run in again] == [6.0, 4.0]
    other = model.delay_timings([40.0], 21, 30, tmp_path, 2, runs)
    assert len(calls) == 3 and other[0]["rise_code"] == 21
    model.delay_timings([40.5], 20, 30, tmp_path, 2, runs)
    assert len(calls) == 4
