# Power-up settling helpers

import math

import numpy as np
import pytest

from clune import detector, powerup, spice

INF = math.inf


def test_first_code_skips_codes_that_fire_at_rest_and_codes_off_the_grid():
    print("codes 0 to 3 fire at rest, code 5 is quiet but off the grid, so code 4 of 0, 4, 8 is first")
    codes = [0, 1, 2, 3, 4, 5, 8]
    levels = [-61.8, -42.3, -26.5, -12.0, 13.3, 21.2, 35.1]
    assert powerup.first_code(codes, levels) == (4, 13.3)
    print("falling: code 10 is quiet but off the grid, code 12 is the first on it")
    codes = [0, 4, 8, 10, 12]
    assert powerup.first_code(codes, [-INF, -100.3, -35.6, 8.1, 24.3]) == (12, 24.3)


def test_first_code_reads_the_codes_in_any_order():
    print("codes given highest first")
    assert powerup.first_code([12, 8, 4, 0], [46.1, 35.1, 13.3, -61.8]) == (4, 13.3)


@pytest.mark.parametrize("codes, levels", [
    ([0, 4, 8], [-5.0, -3.0, -1.0]),
    ([1, 2, 3], [10.0, 20.0, 30.0]),
    ([0, 4], [-5.0, INF]),
    ([0, 4], [-5.0, math.nan]),
    ([0, 4], [-5.0]),
    ([], []),
    ([4, 4], [13.3, 13.3]),
])
def test_first_code_without_a_usable_code_fails(codes, levels):
    print(f"codes {codes}, thresholds {levels}")
    with pytest.raises(ValueError):
        powerup.first_code(codes, levels)


OFFSETS = (1.0, 0.0, -1.0, -2.0, -4.0)
SHIFTS = (-0.5, 0.0, 0.5, 1.0, 2.0)


def test_deviation_maps_through_the_held_shifts():
    print("0.5 mV of threshold per mV of line: -1.9 mV is within 1 mV, -2.1 mV is not")
    flags = powerup.unsettled([-1.9, -2.1, 0.0, 0.9], OFFSETS, SHIFTS)
    assert flags.tolist() == [False, True, False, False]


def test_a_threshold_that_falls_with_the_line_counts_by_its_size():
    print("the same shifts with the opposite sign, offsets unsorted")
    flags = powerup.unsettled([-1.9, -2.1], OFFSETS[::-1], [-shift for shift in SHIFTS[::-1]])
    assert flags.tolist() == [False, True]


def test_line_past_the_held_range_is_unsettled_only_where_the_end_is_past_the_limit():
    print("-250 mV, past the -4 mV end where the shift is 2 mV, is unsettled")
    assert powerup.unsettled([-250.0], OFFSETS, SHIFTS).tolist() == [True]
    print("+3 mV, past the +1 mV end where the shift is only 0.5 mV, cannot be judged")
    with pytest.raises(spice.SimulationError):
        powerup.unsettled([3.0], OFFSETS, SHIFTS)


@pytest.mark.parametrize("deviations, offsets, shifts", [
    ([], OFFSETS, SHIFTS),
    ([math.nan], OFFSETS, SHIFTS),
    ([0.0], (0.0,), (0.0,)),
    ([0.0], OFFSETS, SHIFTS[:-1]),
    ([0.0], (0.0, 0.0, -1.0), (0.0, 0.0, 1.0)),
    ([0.0], OFFSETS, (math.nan,) * 5),
])
def test_missing_or_garbled_map_fails(deviations, offsets, shifts):
    print(f"deviations {deviations}, offsets {offsets}, shifts {shifts}")
    with pytest.raises(ValueError):
        powerup.unsettled(deviations, offsets, shifts)


def test_settled_time_follows_the_last_unsettled_sample():
    print("samples every 10 ns from 0, last unsettled at 40 ns, so settled 50 ns, 45 ns after a start at 5 ns")
    times = np.arange(0, 200e-9, 10e-9)
    flags = times <= 40e-9
    flags[2] = False
    assert powerup.settled_after(times, flags, start=5e-9, tail=50e-9) == pytest.approx(45e-9)


def test_line_settled_from_the_start_reads_the_first_sample():
    print("no unsettled sample after the start: the first sample after it")
    times = np.arange(0, 200e-9, 10e-9)
    flags = times < 5e-9
    assert powerup.settled_after(times, flags, start=5e-9, tail=50e-9) == pytest.approx(5e-9)


def test_run_ending_unsettled_or_too_soon_fails():
    times = np.arange(0, 200e-9, 10e-9)
    print("unsettled at the last sample")
    with pytest.raises(spice.SimulationError):
        powerup.settled_after(times, times >= 0, start=5e-9, tail=50e-9)
    print("settled for 40 ns only")
    with pytest.raises(spice.SimulationError):
        powerup.settled_after(times, times <= 140e-9, start=5e-9, tail=50e-9)
    print("garbled samples")
    with pytest.raises(ValueError):
        powerup.settled_after(times[::-1], times < 0, start=5e-9)
    with pytest.raises(ValueError):
        powerup.settled_after(times, (times < 0)[:-1], start=5e-9)
    with pytest.raises(ValueError):
        powerup.settled_after([], [], start=5e-9)


def test_word_clocks_round_up():
    print("2 ns word clocks: 248.1 ns is 125, exactly 250 ns is 125")
    assert powerup.words(248.1e-9) == 125
    assert powerup.words(250e-9) == 125
    assert powerup.words(0.0) == 0
    for bad in (-1e-9, math.nan, math.inf):
        with pytest.raises(ValueError):
            powerup.words(bad)


@pytest.mark.parametrize("found", [
    {"rise": (4, 249e-9, 125), "fall": (12, 219e-9, 110)},
    {"rise": (4, 219e-9, 110), "fall": (12, 249e-9, 125)},
])
def test_worst_is_the_later_detector_in_either_order(found):
    print(f"settling {found}")
    kind, count = powerup.worst(found)
    assert count == 125
    assert found[kind][2] == 125
    with pytest.raises(ValueError):
        powerup.worst({})


def test_fixture_starts_from_0_v_with_its_code_lines_on_the_supply():
    print("rise code 4 and fall code 12: code lines at 1 on vdd, no latch initial condition, plate low")
    text = powerup.fixture_text({"rise": 4, "fall": 12})
    assert "vtr2_p tr2_p vdd 0" in text and "vtr0_p tr0_p 0 {0*vdd}" in text
    assert "vtf2_p tf2_p vdd 0" in text and "vtf3_p tf3_p vdd 0" in text
    assert "vtf0_p tf0_p 0 {0*vdd}" in text
    assert ".ic" not in text
    assert "vsrc_p src_p 0 0\n" in text
    assert "xdrv_p in_p pad_p vdd 0 plate_driver" in text


def test_deck_ramps_the_supply_and_records_the_bias_line(monkeypatch):
    print("deck: supply from 0 V, uic, the bias line written out")
    monkeypatch.setattr(spice, "preamble", lambda *args: "* preamble\n")
    text = powerup.deck({"rise": 4, "fall": 12})
    assert "vdd vdd 0 pwl(0 0 100p 0 1100p" in text
    assert " uic" in text and "401100p" in text
    assert "wrdata powerup.txt v(ibias_p) v(vdd)" in text


def write_line(path, times, line, supply):
    rows = "\n".join(f"{t:.6e} {v:.6e} {s:.6e}" for t, v, s in zip(times, line, supply))
    path.write_text("time v(ibias_p) v(vdd)\n" + rows + "\n")


def test_bias_line_needs_the_whole_run_on_a_full_supply(monkeypatch, tmp_path):
    vdd = spice.corner_params()["vdd"]
    codes = {"rise": 4, "fall": 12}
    monkeypatch.setattr(spice, "preamble", lambda *args: "* preamble\n")
    monkeypatch.setattr(spice, "run", lambda deck, name, folder: "")
    times = np.linspace(0, powerup.STOP, 50)
    print("a whole run reads back")
    write_line(tmp_path / "powerup.txt", times, 0.25 * np.ones(50), np.where(times >= powerup.UP, vdd, 0))
    read_times, line = powerup.bias_line(codes, tmp_path)
    assert len(read_times) == 50 and line[-1] == pytest.approx(0.25)
    print("a run cut short")
    write_line(tmp_path / "powerup.txt", times / 2, 0.25 * np.ones(50), vdd * np.ones(50))
    with pytest.raises(spice.SimulationError):
        powerup.bias_line(codes, tmp_path)
    print("a supply 10 mV low")
    write_line(tmp_path / "powerup.txt", times, 0.25 * np.ones(50), (vdd - 0.01) * np.ones(50))
    with pytest.raises(spice.SimulationError):
        powerup.bias_line(codes, tmp_path)
    print("no waveform file")
    (tmp_path / "powerup.txt").unlink()
    with pytest.raises(spice.SimulationError):
        powerup.bias_line(codes, tmp_path)


REST = 0.25


def charging_line(end_mv=0.0):
    """A line charging to 250 mV with a 20 ns time constant from the end of the supply edge."""
    times = np.linspace(0, powerup.STOP, 4001)
    return times, REST * (1 - np.exp(-np.maximum(times - powerup.UP, 0) / 20e-9)) + end_mv * 1e-3


def test_settling_reads_a_known_line():
    print("1 mV of threshold per mV of line: within 1 mV after 20 ns x ln(250) = 110.4 ns")
    times, line = charging_line()
    shifts = [-offset for offset in powerup.OFFSETS_MV]
    assert powerup.settling(times, line, REST, shifts) == pytest.approx(20e-9 * math.log(250), abs=0.2e-9)
    print("0.5 mV per mV: within 2 mV of line, after 20 ns x ln(125) = 96.6 ns")
    shifts = [-0.5 * offset for offset in powerup.OFFSETS_MV]
    assert powerup.settling(times, line, REST, shifts) == pytest.approx(20e-9 * math.log(125), abs=0.2e-9)


def test_settling_fails_on_a_line_that_ends_away_from_rest():
    print("line ending 0.5 mV above its rest value")
    times, line = charging_line(end_mv=0.5)
    with pytest.raises(spice.SimulationError):
        powerup.settling(times, line, REST, [-offset for offset in powerup.OFFSETS_MV])


def test_held_map_fails_when_the_held_threshold_disagrees(monkeypatch, tmp_path):
    monkeypatch.setattr(powerup, "rest_point", lambda kind, code, folder: (REST, ""))
    monkeypatch.setattr(powerup, "held_levels", lambda kind, code, rest, sets, folder:
                        [14.3 - offset for offset in powerup.OFFSETS_MV])
    print("held threshold at rest 14.3 mV against 14.2 mV in the search: shifts relative to it")
    rest, shifts = powerup.held_map("rise", 4, 14.2, tmp_path, print)
    assert rest == REST and shifts == pytest.approx([-offset for offset in powerup.OFFSETS_MV])
    print("against 13.3 mV in the search: 1 mV apart")
    with pytest.raises(spice.SimulationError):
        powerup.held_map("rise", 4, 13.3, tmp_path, print)


def test_measure_keeps_each_detector_with_its_own_code_and_map(monkeypatch, tmp_path):
    print("rise code 4 at 1 mV per mV of line, fall code 12 at 0.5 mV per mV")
    seen = {}

    def line(codes, folder):
        seen["codes"] = codes
        return charging_line()

    def held(kind, code, level, folder, report):
        slope = {"rise": 1.0, "fall": 0.5}[kind]
        return REST, [-slope * offset for offset in powerup.OFFSETS_MV]
    monkeypatch.setattr(powerup, "bias_line", line)
    monkeypatch.setattr(powerup, "held_map", held)
    levels = {"rise": [-61.8, 13.3, 35.1, 46.1], "fall": [-INF, -100.3, -35.6, 24.3]}
    found = powerup.measure(levels, [0, 4, 8, 12], tmp_path)
    assert seen["codes"] == {"rise": 4, "fall": 12}
    assert found["rise"][0] == 4 and found["rise"][2] == 56
    assert found["fall"][0] == 12 and found["fall"][2] == 49
    assert powerup.worst(found) == ("rise", 56)
    print("a detector with no thresholds")
    with pytest.raises(ValueError):
        powerup.measure({"rise": levels["rise"]}, [0, 4, 8, 12], tmp_path)
