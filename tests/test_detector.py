# Detector measurement helpers

import pytest

from clune import detector, spice

CODES = [0, 1, 2, 3, 63]


def test_code_bits_lsb_first():
    print("code bits, thr0 first")
    assert detector.code_bits(1) == [1, 0, 0, 0, 0, 0]
    assert detector.code_bits(38) == [0, 1, 1, 0, 0, 1]
    with pytest.raises(ValueError):
        detector.code_bits(64)


def test_threshold_is_the_mean_bracket_peak():
    print("threshold from a search bracket")
    assert detector.threshold_from_bracket(0.40, 0.41, 0.050, 0.052) == pytest.approx(51.0)


def test_latch_set_at_rest_reads_zero():
    print("a code that fires with no pulse")
    assert detector.threshold_from_bracket(0.0, 0.002, 0.0, 0.0003, fired_at_rest=True) == 0.0
    with pytest.raises(spice.SimulationError):
        detector.threshold_from_bracket(0.3, 0.31, 0.04, 0.041, fired_at_rest=True)


def test_search_without_a_firing_pulse_fails():
    print("bracket that never set the latch")
    with pytest.raises(spice.SimulationError):
        detector.threshold_from_bracket(1.99, detector.K_MAX, 0.2, 0.0)


def test_parse_search_known_log():
    print("search lines parsed in code order")
    log = "\n".join([
        "noise line",
        "SEARCH 1 0 0.20 0.22 0.020 0.022",
        "SEARCH 0 0 0.10 0.12 0.010 0.012",
    ])
    assert detector.parse_search(log, [0, 1]) == pytest.approx([11.0, 21.0])


@pytest.mark.parametrize("log", [
    "SEARCH 0 0 0.10 0.12 0.010",
    "SEARCH 0 0 0.10 x 0.010 0.012",
    "SEARCH 0 0 0.12 0.10 0.010 0.012",
    "",
])
def test_parse_search_garbled_fails(log):
    print(f"garbled search log {log!r}")
    with pytest.raises(spice.SimulationError):
        detector.parse_search(log, [0])


def test_window_rows_known_answer():
    print("rows from two known threshold lists")
    rise = [5.0, 28.0, 33.0, 40.0, 120.0]
    fall = [8.0, 29.0, 31.0, 35.0, 100.0]
    rows = detector.window_rows(CODES, rise, fall)
    assert rows["thr_low_mv"] == 8.0
    assert rows["thr_high_mv"] == 100.0
    # 2 to 3 on rise is the largest adjacent step inside 30 to 90 mV
    assert rows["thr_step_mv"] == pytest.approx(7.0)
    assert rows["thr_monotonic"] == 1


def test_window_rows_worst_in_both_orders():
    print("worst detector picked whichever comes first")
    low_first = detector.window_rows(CODES, [9.0, 30, 32, 34, 95.0], [4.0, 30, 32, 34, 130.0])
    low_second = detector.window_rows(CODES, [4.0, 30, 32, 34, 130.0], [9.0, 30, 32, 34, 95.0])
    for rows in (low_first, low_second):
        assert rows["thr_low_mv"] == 9.0
        assert rows["thr_high_mv"] == 95.0


def test_window_rows_catch_a_fold():
    print("a threshold that falls with its code")
    codes = [0, 10, 11, 12, 63]
    rows = detector.window_rows(codes, [5.0, 40.0, 38.0, 45.0, 120.0], [5.0, 30.0, 33.0, 36.0, 120.0])
    assert rows["thr_monotonic"] == 0
    assert rows["thr_step_mv"] == pytest.approx(7.0)


def test_window_rows_reject_bad_input():
    print("codes and thresholds that do not match")
    with pytest.raises(ValueError):
        detector.window_rows([0, 63], [1.0], [1.0, 2.0])
    with pytest.raises(ValueError):
        detector.window_rows([1, 63], [1.0, 99.0], [1.0, 99.0])
    with pytest.raises(ValueError):
        detector.window_rows([0, 63], [1.0, 99.0], [1.0, 99.0])


def test_nearest_code_interpolates():
    print("code nearest a target between measured codes")
    assert detector.nearest_code([0, 4, 8], [10.0, 20.0, 30.0], 22.5) == 5
    assert detector.nearest_code([0, 4, 8], [10.0, 20.0, 30.0], 50.0) == 8
