# Detector measurement helpers

import importlib.util
import math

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


def test_code_firing_at_rest_reads_negative():
    print("a code that fires with no pulse has the opposite edge's dip as its threshold")
    assert detector.threshold_from_bracket(-0.21, -0.20, -0.030, -0.028) == pytest.approx(-29.0)
    assert detector.threshold_from_bracket(-0.002, 0.001, -0.0003, 0.0001) == pytest.approx(-0.1)


def test_search_without_a_firing_pulse_fails():
    print("bracket that never fired or never turned the detector off")
    with pytest.raises(detector.OutOfRange):
        detector.threshold_from_bracket(2.99, detector.K_MAX, 0.4, 0.0, hi_tried=False)
    with pytest.raises(detector.OutOfRange):
        detector.threshold_from_bracket(-detector.K_MAX, -2.99, 0.0, -0.4, lo_tried=False)


@pytest.mark.parametrize("bracket", [
    (0.41, 0.40, 0.052, 0.050),
    (0.40, 0.41, 0.052, 0.050),
    (0.40, 0.41, -0.050, 0.052),
    (-0.41, -0.40, -0.052, 0.050),
    (0.40, detector.K_MAX + 0.1, 0.050, 0.052),
])
def test_bracket_that_is_no_search_result_fails(bracket):
    print(f"bracket {bracket}")
    with pytest.raises(spice.SimulationError):
        detector.threshold_from_bracket(*bracket)


def test_parse_search_known_log():
    print("search lines parsed in code order, signed, with pulses and scale")
    log = "\n".join([
        "noise line",
        "SEARCH 1 0.20 0.22 0.020 0.022 1 1 4",
        "SEARCH 0 -0.12 -0.10 -0.012 -0.010 1 1 9",
        "IDLE 0.001",
    ])
    levels, pulses, scale = detector.parse_search(log, [0, 1])
    assert levels == pytest.approx([-11.0, 21.0])
    assert pulses == 13
    assert scale == pytest.approx(100.0)


@pytest.mark.parametrize("log", [
    "SEARCH 0 0.10 0.12 0.010 0.012 1 1",
    "SEARCH 0 0.10 x 0.010 0.012 1 1 4",
    "SEARCH 0 0.12 0.10 0.010 0.012 1 1 4",
    "SEARCH 0 0.10 0.12 0.010 0.012 1 0 4",
    "SEARCH 1 0.10 0.12 0.010 0.012 1 1 4",
    "SEARCH 0 0.10 0.12 0.010 0.012 1 1 4",
    "SEARCH 0 0.10 0.12 0.010 0.012 1 1 4\nIDLE x",
    "",
])
def test_parse_search_garbled_fails(log):
    print(f"garbled search log {log!r}")
    with pytest.raises(spice.SimulationError):
        detector.parse_search(log, [0])


def test_parse_search_beyond_the_pulses():
    print("a code that stays on through the largest opposite pulse, and one that no pulse fires")
    log = ("SEARCH 1 -3.0 -2.9 -0.160 -0.150 0 1 9\n"
           "SEARCH 62 2.9 3.0 0.240 0.250 1 0 9\n"
           "IDLE 0.0\n")
    with pytest.raises(detector.OutOfRange):
        detector.parse_search(log, [1, 62])
    levels, pulses, _ = detector.parse_search(log, [1, 62], beyond=True)
    assert levels == [-math.inf, math.inf]
    assert pulses == 18
    with pytest.raises(spice.SimulationError):
        detector.parse_search("SEARCH 1 -3.0 -2.9 -0.160 -0.150 0 0 9\nIDLE 0.0\n", [1], beyond=True)


def test_idle_detector_at_rest_fails():
    print("an idle detector that fires at rest")
    with pytest.raises(detector.OutOfRange):
        detector.parse_search("SEARCH 0 0.10 0.12 0.010 0.012 1 1 4\nIDLE 0.69", [0])


def test_search_deck_edges_and_reads():
    print("wanted and opposite plate edges and what each reads")
    rise = detector.search_deck("rise", [0, 1, 5], "* circuit\n")
    fall = detector.search_deck("fall", [0, 1, 5], "* circuit\n")
    assert "alter @vsrc_s[pwl] = [ 0 0 10p 0 22p 0.7 ]" in rise
    assert "alter @vsrc_s[pwl] = [ 0 0.7 10p 0.7 22p 0 ]" in rise
    assert "meas tran m_out min v(set_s)" in rise
    assert "meas tran m_out min v(reset_s)" in fall
    assert "let hit = m_q gt 0.35" in rise and "let hit = m_q lt 0.35" in fall
    assert rise.count("echo SEARCH") == 3


def test_search_deck_without_latch_reads_the_output():
    print("without the latch each detector is judged on its own output")
    fired = detector.search_deck("rise", [2, 1, 0], "* circuit\n", latch=False, mode="fired")
    assert "v(q_s)" not in fired
    assert "let hit = m_out gt 0.35" in fired
    with pytest.raises(ValueError):
        detector.search_deck("fall", [3, 4], "* circuit\n", latch=False, mode="quiet")
    assert "if k lt 0" not in fired and "alter @vsrc_s[pwl] = [ 0 0.7 10p 0.7 22p 0 ]" in fired
    assert fired.count("echo SEARCH") == 3


def test_search_bounds_by_mode():
    print("a quiet search never tries an opposite pulse, a fired one never a wanted pulse")
    assert detector.BOUNDS["quiet"][0] == 0.0 and detector.BOUNDS["fired"][1] == 0.0
    assert "lo*(lo gt 0.0)*(lo lt 3.0) + 3.0*(lo ge 3.0) + 0.0*(lo le 0.0)" in detector.clip_lines("lo", "quiet")[0]


def test_fixture_without_latch_loads_the_outputs():
    print("fixture with and without the NRZ latch")
    with_latch = detector.fixture("s", True, 5, 6)
    without = detector.fixture("s", True, 5, 6, latch=False)
    assert "nrz_latch" in with_latch and ".ic v(q_s)=0 v(qb_s)=0.7" in with_latch
    assert "nrz_latch" not in without and "v(q_s)" not in without
    assert f"cset_s set_s 0 {detector.LATCH_INPUT}" in without
    assert f"creset_s reset_s 0 {detector.LATCH_INPUT}" in without


def test_parse_rest_known_answer():
    print("codes that fire at rest from their output levels")
    log = "REST 0 0.69\nREST 1 0.40\nREST 2 0.2\nREST 3 1e-06\n"
    assert detector.parse_rest(log, [0, 1, 2, 3], 0.7) == {0, 1}
    assert detector.parse_rest(log, [3, 2, 1, 0], 0.7) == {0, 1}


@pytest.mark.parametrize("log", ["", "REST 0 0.69\n", "REST 0 0.69\nREST 1\n", "REST 0 0.69\nREST 1 high\n"])
def test_parse_rest_garbled_fails(log):
    print(f"rest log {log!r}")
    with pytest.raises(spice.SimulationError):
        detector.parse_rest(log, [0, 1], 0.7)


def test_window_rows_known_answer():
    print("rows from two known threshold lists")
    rise = [5.0, 28.0, 33.0, 40.0, 120.0]
    fall = [8.0, 29.0, 31.0, 35.0, 100.0]
    rows = detector.window_rows(CODES, rise, fall)
    assert rows["thr_low_mv"] == 8.0
    assert rows["thr_floor_mv"] == 8.0
    assert rows["thr_high_mv"] == 100.0
    # 2 to 3 on rise is the largest adjacent step inside 30 to 90 mV
    assert rows["thr_step_mv"] == pytest.approx(7.0)
    assert rows["thr_monotonic"] == 1


def test_window_rows_negative_codes():
    print("codes that fire at rest set the floor, not the low row")
    rise = [-12.0, -3.0, 2.0, 40.0, 120.0]
    fall = [-20.0, 6.0, 31.0, 35.0, 100.0]
    rows = detector.window_rows(CODES, rise, fall)
    assert rows["thr_low_mv"] == 6.0
    assert rows["thr_floor_mv"] == -12.0
    assert rows["thr_monotonic"] == 1


def test_window_rows_worst_in_both_orders():
    print("worst detector picked whichever comes first")
    low_first = detector.window_rows(CODES, [9.0, 30, 32, 34, 95.0], [-4.0, 4.0, 32, 34, 130.0])
    low_second = detector.window_rows(CODES, [-4.0, 4.0, 32, 34, 130.0], [9.0, 30, 32, 34, 95.0])
    for rows in (low_first, low_second):
        assert rows["thr_low_mv"] == 9.0
        assert rows["thr_floor_mv"] == 9.0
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
    with pytest.raises(ValueError):
        detector.window_rows([0, 1, 63], [-5.0, -2.0, -1.0], [10.0, 40.0, 99.0])


def test_nearest_code_interpolates():
    print("code nearest a target between measured codes")
    assert detector.nearest_code([0, 4, 8], [10.0, 20.0, 30.0], 22.5) == 5
    assert detector.nearest_code([0, 4, 8], [10.0, 20.0, 30.0], 50.0) == 8


def test_twin_code_repeats_the_carry():
    print("the earlier code whose step flips the same bits")
    sweep = list(range(64))
    assert detector.twin_code(3, sweep[:3]) == 1
    assert detector.twin_code(48, sweep[:48]) == 16
    assert detector.twin_code(40, sweep[:40]) == 24
    assert detector.twin_code(32, sweep[:32]) is None
    assert detector.twin_code(6, [0, 1, 2, 5]) == 2
    assert detector.twin_code(6, [0, 1, 2, 4]) is None
    assert detector.twin_code(6, [0, 2, 5]) is None


AC = {"flat_divider": 0.25, "node": 84.0, "front_end": 3.0, "no_rise": 1.8, "no_fall": 2.1, "bias_only": 0.6}


def test_node_figures_known_answer():
    print("node capacitances from AC readings")
    corner = {"cc_scale": 1.0, "c_scale": 1.0}
    figures = detector.node_figures(AC, corner)
    assert figures["node_load_ff"] == pytest.approx(60.0)
    assert figures["rx_cap_rise_ff"] == pytest.approx(1.2)
    assert figures["rx_cap_fall_ff"] == pytest.approx(0.9)
    assert figures["rx_cap_ff"] == pytest.approx(3.0)
    slow = detector.node_figures(AC, {"cc_scale": 0.9, "c_scale": 1.1})
    assert slow["node_load_ff"] == pytest.approx(84.0 - 18.9 - 3.3)


@pytest.mark.parametrize("name", ["flat_divider", "node", "no_fall"])
def test_node_figures_bad_reading_fails(name):
    print(f"missing or negative {name}")
    corner = {"cc_scale": 1.0, "c_scale": 1.0}
    with pytest.raises(ValueError):
        detector.node_figures({**AC, name: -1.0}, corner)
    with pytest.raises(ValueError):
        detector.node_figures({key: value for key, value in AC.items() if key != name}, corner)


def pulse_bench():
    """The pulse bench module, which lives outside the package."""
    spec = importlib.util.spec_from_file_location("pulse_bench", spice.ROOT / "benches" / "pulse.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def test_capacitance_fixture_drives_its_code():
    print("every code pin of a capacitance fixture is a net driven at the quiet code")
    lines = pulse_bench().receiver_lines("node", ("rise", "fall"), True)
    sources = {}
    for line in lines:
        words = line.split()
        if words and words[0].startswith("vcode"):
            sources[words[1]] = words[3]
    assert sources == {f"code{bit}_node": f"{{{level}*vdd}}"
                       for bit, level in enumerate(detector.code_bits(detector.QUIET_CODE))}
    for line in lines:
        if line.startswith(("xrise_", "xfall_")):
            pins = line.split()[2:8]
            print(f"  {line.split()[0]}: {' '.join(pins)}")
            assert pins == [f"code{bit}_node" for bit in range(6)]


def test_window_rows_with_codes_beyond_the_pulses():
    print("codes below the largest opposite pulse at the bottom of the range count as rising")
    rise = [-math.inf, -math.inf] + [-40.0 + 4.0 * code for code in range(2, 64)]
    fall = [-100.0 + 5.0 * code for code in range(64)]
    rows = detector.window_rows(list(range(64)), rise, fall)
    assert rows["thr_monotonic"] == 1
    assert rows["thr_floor_mv"] == pytest.approx(-100.0)
    assert rows["thr_step_mv"] == pytest.approx(5.0)
    rise[10] = -math.inf
    assert detector.window_rows(list(range(64)), rise, fall)["thr_monotonic"] == 0


def test_nearest_code_skips_codes_beyond_the_pulses():
    print("the code nearest a target interpolates between finite thresholds only")
    assert detector.nearest_code([0, 8, 24], [-math.inf, 20.0, 60.0], 40.0) == 16
    assert detector.nearest_code([0, 8, 24], [-math.inf, 20.0, math.inf], 200.0) == 8
    with pytest.raises(ValueError):
        detector.nearest_code([0, 63], [-math.inf, math.inf], 60.0)


def test_fired_point_retries_from_the_rest_point(monkeypatch, tmp_path):
    print("fired fixture: no operating point alone, then one from the receiver's rest nodesets")
    calls = []

    def operating_point(circuit, name, folder, free=()):
        calls.append((circuit, name))
        if "from_rest" not in name:
            raise spice.SimulationError(f"{name}: ngspice failed (exit 1)")
        return ".nodeset v(rx_s)=0.31\n"

    monkeypatch.setattr(detector, "operating_point", operating_point)
    found = detector.fired_point("* fixture\n", {"rx_s": 0.3, "xfall_s.t4": 0.7}, "fired_op", tmp_path)
    assert found == {"rx_s": 0.31}
    assert [name for _, name in calls] == ["fired_op", "fired_op_shunt", "fired_op_from_rest"]
    assert ".nodeset v(xfall_s.t4)=0.7\n" in calls[2][0] and calls[2][0].startswith("* fixture\n")


def test_fired_point_fails_when_the_retry_fails(monkeypatch, tmp_path):
    print("fired fixture with no operating point either way fails")

    def operating_point(circuit, name, folder, free=()):
        raise spice.SimulationError(f"{name}: ngspice failed (exit 1)")

    monkeypatch.setattr(detector, "operating_point", operating_point)
    with pytest.raises(spice.SimulationError, match="from_rest"):
        detector.fired_point("* fixture\n", {"rx_s": 0.3}, "fired_op", tmp_path)


def test_settled_point_tries_without_the_shunt_first(monkeypatch, tmp_path):
    print("a fixture is solved without the shunt, then with it, and fails when both fail")
    calls = []

    def operating_point(circuit, name, folder, free=()):
        calls.append(name)
        if "r32" in circuit and detector.SHUNT in circuit:
            raise spice.SimulationError(f"{name}: timestep too small")
        if "r36" in circuit and detector.SHUNT not in circuit:
            raise spice.SimulationError(f"{name}: timestep too small")
        if "r60" in circuit:
            raise spice.SimulationError(f"{name}: timestep too small")
        return f"* {name}\n"
    monkeypatch.setattr(detector, "operating_point", operating_point)
    assert detector.settled_point("fixture r32\n", "delay_op_r", tmp_path) == "* delay_op_r\n"
    assert detector.settled_point("fixture r36\n", "delay_op_r", tmp_path) == "* delay_op_r_shunt\n"
    assert calls == ["delay_op_r", "delay_op_r", "delay_op_r_shunt"]
    with pytest.raises(spice.SimulationError):
        detector.settled_point("fixture r60\n", "delay_op_r", tmp_path)


def test_rest_points_fall_back_to_one_code_a_deck(monkeypatch, tmp_path):
    print("a rest deck that fails is split into one deck a code, and a code that fails with the shunt is solved without it")
    runs = []

    def run(deck, name, folder):
        runs.append(name)
        codes = [int(line.split()[2]) for line in deck.splitlines() if line.startswith("echo REST")]
        if len(codes) > 1 or (codes == [59] and detector.SHUNT in deck):
            raise spice.SimulationError(f"{name}: timestep too small")
        code = codes[0]
        level = 0.6 if code == 5 else 0.0
        return f"REST {code} {level}\nPOINT {code}\nrx_s = 0.3{code:02d}\nxrise_s.g = 0.2\n"
    monkeypatch.setattr(detector, "search_circuit", lambda *args, **kwargs: "* fixture\n" + detector.SHUNT)
    monkeypatch.setattr(spice, "run", run)
    fired, points = detector.rest_points("rise", [5, 58, 59], tmp_path, name="thr_rise_rest")
    assert runs == ["thr_rise_rest", "thr_rise_rest_05", "thr_rise_rest_58", "thr_rise_rest_59", "thr_rise_rest_59_plain"]
    assert fired == {5}
    assert points[59]["rx_s"] == pytest.approx(0.359)
    assert points[58]["xrise_s.g"] == pytest.approx(0.2)


def test_rest_points_fail_when_a_code_fails_both_ways(monkeypatch, tmp_path):
    print("a code with no point with or without the shunt fails the search")

    def run(deck, name, folder):
        raise spice.SimulationError(f"{name}: timestep too small")
    monkeypatch.setattr(detector, "search_circuit", lambda *args, **kwargs: "* fixture\n" + detector.SHUNT)
    monkeypatch.setattr(spice, "run", run)
    with pytest.raises(spice.SimulationError):
        detector.rest_points("rise", [5, 59], tmp_path)


def test_extra_lines_reach_every_search_deck(monkeypatch, tmp_path):
    print("a held bias line given as extra lines is in the rest deck and the search deck")
    monkeypatch.setattr(spice, "preamble", lambda *args, **kwargs: "* preamble\n")
    decks = []

    def run(deck, name, folder):
        decks.append(deck)
        if name.endswith("_rest"):
            return "REST 4 0.0\nPOINT 4\nrx_s = 0.25\nibias_s = 0.2495\n"
        return "SEARCH 4 0.12 0.124 0.0131 0.0134 1 1 9\nIDLE 0.0\n"
    monkeypatch.setattr(spice, "run", run)
    hold = "vhold ibias_s 0 0.2495\n"
    levels, trials, _ = detector.search("rise", [4], tmp_path, nodesets=".nodeset v(rx_s)=0.25\n", extra=hold)
    assert levels == [pytest.approx(13.25)] and trials == 9
    assert len(decks) == 2 and all(hold in deck for deck in decks)
    assert hold not in detector.search_circuit("rise", codes=4)


def test_held_states_read_every_initial_condition():
    print("initial conditions of two fixtures, and a garbled one")
    circuit = "* a\n.ic v(q_r)=0 v(qb_r)=0.735\nx1 a b c\n.ic v(q_f)=0.735 v(qb_f)=0\n"
    assert detector.held_states(circuit) == {"q_r": 0.0, "qb_r": 0.735, "q_f": 0.735, "qb_f": 0.0}
    assert detector.held_states("* none\n") == {}
    with pytest.raises(spice.SimulationError, match="garbled"):
        detector.held_states(".ic q_r=0\n")


def released_fixture(monkeypatch, q, qb):
    """point_values that answers with the latch at q, qb and records the circuit it was given."""
    seen = []

    def point_values(circuit, name, folder):
        seen.append(circuit)
        return {"q_r": q, "qb_r": qb, "rx_r": 0.31, "xnrz_r.s": 0.7, "pin0": 0.0, "pin1": 0.735}
    monkeypatch.setattr(detector, "point_values", point_values)
    return seen


def test_pinned_point_keeps_the_held_latch_state(monkeypatch, tmp_path):
    print("the pinned latch settles where it was held: nodesets without the latch state or pins, and no .ic")
    seen = released_fixture(monkeypatch, 0.0, 0.735)
    circuit = "* fixture r\n.ic v(q_r)=0 v(qb_r)=0.735\n"
    found = detector.pinned_point(circuit, "delay_op_r_pinned", tmp_path)
    assert found == ".nodeset v(rx_r)=0.31\n.nodeset v(xnrz_r.s)=0.7\n"
    assert ".ic" not in seen[0] and seen[0].startswith("* fixture r\n")
    assert "rpin0 q_r pin0 1k\nvpin0 pin0 0 0.0\n" in seen[0] and "vpin1 pin1 0 0.735\n" in seen[0]


@pytest.mark.parametrize("q, qb", [(0.735, 0.0), (0.0, 0.4), (0.4, 0.735)])
def test_pinned_point_fails_on_another_latch_state(monkeypatch, tmp_path, q, qb):
    print(f"the pinned latch reads q {q} V, qb {qb} V against 0 and 0.735 V held: a failure")
    released_fixture(monkeypatch, q, qb)
    with pytest.raises(spice.SimulationError, match="settled at"):
        detector.pinned_point("* r\n.ic v(q_r)=0 v(qb_r)=0.735\n", "op_pinned", tmp_path)


def test_settled_point_releases_the_latch_last(monkeypatch, tmp_path):
    print("no operating point with or without the shunt: the pinned latch gives the nodesets")
    calls = []

    def operating_point(circuit, name, folder, free=()):
        calls.append(name)
        raise spice.SimulationError(f"{name}: timestep too small")
    monkeypatch.setattr(detector, "operating_point", operating_point)
    released_fixture(monkeypatch, 0.0, 0.735)
    found = detector.settled_point("* r\n.ic v(q_r)=0 v(qb_r)=0.735\n", "delay_op_r", tmp_path)
    assert calls == ["delay_op_r", "delay_op_r_shunt"]
    assert found.startswith(".nodeset v(rx_r)=0.31\n")


def delay_log(fired_fall):
    """A delay run's log with the rising side timed and the falling side timed only if it fired."""
    lines = ["tau_ps = 4.1", "peak_rise_mv = 60.2", "peak_fall_mv = 59.8", "pair_ua = 41.0",
             "fired_rise = 1", "delay_rise_ps = 21.5", "latch_set_ps = 9.5", "q_set_ps = 12.0",
             f"fired_fall = {int(fired_fall)}"]
    if fired_fall:
        lines += ["delay_fall_ps = 25.5", "latch_reset_ps = 8.0", "q_reset_ps = 6.5"]
    return "\n".join(lines) + "\n"


def fake_delay_run(monkeypatch, log):
    monkeypatch.setattr(detector.spice, "preamble", lambda *args, **kwargs: "* head\n")
    monkeypatch.setattr(detector.spice, "corner_params", lambda: {"vdd": 0.7, "cc_scale": 1.0, "c_scale": 1.0})
    monkeypatch.setattr(detector, "settled_point", lambda circuit, name, folder: ".nodeset v(rx_r)=0.3\n")
    decks = []
    monkeypatch.setattr(detector.spice, "run", lambda deck, name, folder: decks.append(deck) or log)
    return decks


def test_delays_read_both_sides(monkeypatch, tmp_path):
    print("delay run: both detectors fired, every timing read")
    decks = fake_delay_run(monkeypatch, delay_log(True))
    found = detector.delays(60.0, 20, 28, tmp_path)
    assert "let fired_rise = top_set_r gt 0.35" in decks[0] and " > " not in decks[0]
    assert found["delay_rise_ps"] == pytest.approx(21.5) and found["q_reset_ps"] == pytest.approx(6.5)
    assert found["latch_set_ps"] == pytest.approx(9.5) and found["delay_fall_ps"] == pytest.approx(25.5)


def test_delays_side_that_never_fired(monkeypatch, tmp_path):
    print("delay run: a detector under its threshold fails, or reads NaN when allowed")
    fake_delay_run(monkeypatch, delay_log(False))
    with pytest.raises(spice.SimulationError, match="fall detector did not fire"):
        detector.delays(60.0, 20, 28, tmp_path)
    found = detector.delays(60.0, 20, 28, tmp_path, allow_missed=True)
    assert found["fired_fall"] == 0 and math.isnan(found["delay_fall_ps"]) and math.isnan(found["q_reset_ps"])
    assert found["delay_rise_ps"] == pytest.approx(21.5)


def test_delays_fired_side_without_its_timing_fails(monkeypatch, tmp_path):
    print("delay run: a side that fired must give its timings")
    fake_delay_run(monkeypatch, delay_log(False).replace("fired_fall = 0", "fired_fall = 1"))
    with pytest.raises(spice.SimulationError, match="delay_fall_ps"):
        detector.delays(60.0, 20, 28, tmp_path, allow_missed=True)
