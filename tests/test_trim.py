# Trim bench helpers

import math

import numpy as np
import pytest

from clune import blocks, trim

# a linear trim, 2 mV a code from -10 mV
LINEAR = {code: -10.0 + 2.0 * code for code in range(64)}

NETLIST = """* cells
.subckt det_rise in thr0 thr1 thr2 thr3 thr4 thr5 ibias out vdd vss
NM1 x in vss vss nmos_lvt nfin=8 delvtrand={mm_sigma*agauss(0,1,1)}
R1 pd pg {1.6k*r_scale} m=1
NM2 x pg vdd vdd pmos_lvt nfin=8 delvtrand={mm_sigma*agauss(0,1,1)}
.ends det_rise
.subckt plate_driver in pad vdd vss
NM1 pad in vss vss nmos_lvt nfin=8 delvtrand={mm_sigma*agauss(0,1,1)}
.ends plate_driver
"""


def test_nearest_code_known_answer():
    print("code nearest 60 mV on a linear trim")
    assert trim.nearest(LINEAR, 60.0) == (35, 60.0)
    assert trim.nearest({0: 10.0, 1: 50.0, 2: 70.0}, 60.0) == (1, 50.0)
    assert trim.residual({0: 10.0, 1: 52.0, 2: 71.0}, 60.0) == (1, pytest.approx(8.0))


def test_residual_in_both_orders():
    print("residual picks the nearer code whichever side it lies")
    assert trim.residual({5: 57.0, 6: 66.0}, 60.0) == (5, pytest.approx(3.0))
    assert trim.residual({5: 54.0, 6: 63.0}, 60.0) == (6, pytest.approx(3.0))


def test_next_codes_interpolate_then_stop():
    print("local search asks around the interpolated code, then stops")
    coarse = {code: LINEAR[code] for code in trim.FIRST_CODES}
    wanted = trim.next_codes(coarse, 61.0)
    assert wanted == [34, 35, 36, 37, 38]
    coarse.update({code: LINEAR[code] for code in wanted})
    assert trim.next_codes(coarse, 61.0) == []


def test_next_codes_at_an_end():
    print("a target beyond the range stops at the end code")
    assert trim.next_codes({0: 70.0, 1: 72.0, 63: 200.0}, 60.0) == []
    assert trim.next_codes({0: 70.0, 63: 200.0}, 60.0) == [1]


def test_sweep_rows_known_answer():
    print("step and order of a swept detector with one fold")
    levels = [LINEAR[code] for code in range(64)]
    assert trim.sweep_rows(levels) == (pytest.approx(2.0), 1)
    levels[31], levels[32] = 60.0, 47.0
    step, monotonic = trim.sweep_rows(levels)
    assert step == pytest.approx(13.0)
    assert monotonic == 0
    with pytest.raises(ValueError):
        trim.sweep_rows(levels[:63])


def test_sweep_rows_with_codes_beyond_the_pulses():
    print("codes beyond the largest pulses at the ends of the range count as rising, one out of place does not")
    levels = [LINEAR[code] for code in range(64)]
    levels[0] = levels[1] = -math.inf
    levels[62] = levels[63] = math.inf
    assert trim.sweep_rows(levels) == (pytest.approx(2.0), 1)
    levels[30] = -math.inf
    step, monotonic = trim.sweep_rows(levels)
    assert step == math.inf
    assert monotonic == 0
    with pytest.raises(ValueError):
        trim.sweep_rows([math.nan] + levels[1:])


def test_next_codes_past_a_code_beyond_the_pulses():
    print("next to a code beyond the largest pulse the search halves the codes between")
    measured = {0: -math.inf, 63: LINEAR[63]}
    assert trim.next_codes(measured, 61.0) == [29, 30, 31, 32, 33]
    assert trim.span_margin(measured, 20.0, 100.0) == pytest.approx(LINEAR[63] - 100.0)
    assert trim.next_codes({0: -math.inf, 63: math.inf}, 61.0) == [29, 30, 31, 32, 33]

    # the search ends on the code nearest the target within the runs the bench allows
    levels = {code: -math.inf if code < 6 else math.inf if code > 57 else 2.0 * code for code in range(64)}
    measured = {code: levels[code] for code in (0, 63)}
    for _ in range(trim.SEARCH_RUNS - 1):
        wanted = trim.next_codes(measured, 61.0)
        if not wanted:
            break
        measured.update({code: levels[code] for code in wanted})
    assert trim.next_codes(measured, 61.0) == []
    assert trim.nearest(measured, 61.0)[0] in (30, 31)


def test_sweep_rows_outside_the_window_fails():
    print("a sweep that never reaches 30 to 90 mV gives no step, not a zero")
    with pytest.raises(ValueError):
        trim.sweep_rows([100.0 + code for code in range(64)])


def test_span_margin_in_both_orders():
    print("span margin takes the worse end")
    assert trim.span_margin({0: 10.0, 63: 140.0}, 22.6, 128.0) == pytest.approx(12.0)
    assert trim.span_margin({0: 20.0, 63: 150.0}, 22.6, 128.0) == pytest.approx(2.6)
    assert trim.span_margin({0: -30.0, 63: 120.0}, 22.6, 128.0) == pytest.approx(-8.0)
    with pytest.raises(ValueError):
        trim.span_margin({0: 10.0, 62: 140.0}, 22.6, 128.0)


def test_sigma_and_worst_known_answers():
    print("sample sigma and worst in both orders")
    assert trim.sigma([1.0, 3.0]) == pytest.approx(math.sqrt(2.0))
    assert trim.worst([3.0, -7.0, 5.0], "max") == 5.0
    assert trim.worst([5.0, -7.0, 3.0], "max") == 5.0
    assert trim.worst([5.0, -7.0, 3.0], "min") == -7.0
    assert trim.worst([-7.0, 5.0], "min") == -7.0


@pytest.mark.parametrize("call", [
    lambda: trim.sigma([1.0]),
    lambda: trim.sigma([1.0, float("nan")]),
    lambda: trim.worst([], "max"),
    lambda: trim.worst([1.0, None], "max"),
    lambda: trim.worst([1.0], "mean"),
    lambda: trim.nearest({}, 60.0),
    lambda: trim.nearest({64: 60.0}, 60.0),
    lambda: trim.nearest({3: float("nan")}, 60.0),
])
def test_garbled_input_fails(call):
    print("missing or garbled input")
    with pytest.raises(ValueError):
        call()


def test_cell_devices_reads_mos_only():
    print("MOS devices of each asked cell")
    devices = trim.cell_devices(NETLIST, ["det_rise"])
    assert devices == {"det_rise": ["nm1", "nm2"]}
    with pytest.raises(ValueError):
        trim.cell_devices(NETLIST, ["det_fall"])


def test_parse_draws():
    print("delvtrand values from a log")
    log = "@n.xrise_a.nm1[delvtrand] = -1.5e-02\nnoise\n@n.xrise_b.nm1[delvtrand] = 2.0e-03\n"
    assert trim.parse_draws(log) == {"n.xrise_a.nm1": -0.015, "n.xrise_b.nm1": 0.002}
    with pytest.raises(ValueError):
        trim.parse_draws("@n.xrise_a.nm1[delvtrand] = x\n")


FEED_NETLIST = """* cells
.subckt rx_bias node ibias vdd vss
R1 vdd ibias {30k*r_scale} m=1
NM2 h vdd ibias vss nmos_slvt nfin=90 delvtrand={mm_sigma*agauss(0,1,1)}
NM1a ibias ibias vss vss nmos_lvt nfin=1 delvtrand={mm_sigma*agauss(0,1,1)}
NM1b ibias ibias vss vss nmos_lvt nfin=1 delvtrand={mm_sigma*agauss(0,1,1)}
NM1c ibias ibias vss vss nmos_lvt nfin=1 delvtrand={mm_sigma*agauss(0,1,1)}
NM1d ibias ibias vss vss nmos_lvt nfin=1 delvtrand={mm_sigma*agauss(0,1,1)}
.ends rx_bias
.subckt det_rise in thr0 thr1 thr2 thr3 thr4 thr5 ibias out vdd vss
NM3a ctap7 ibias vss vss nmos_lvt nfin=1 delvtrand={mm_sigma*agauss(0,1,1)}
NM3b ctap7 ibias vss vss nmos_lvt nfin=1 delvtrand={mm_sigma*agauss(0,1,1)}
NM3c ctap7 ibias vss vss nmos_lvt nfin=1 delvtrand={mm_sigma*agauss(0,1,1)}
NM3d ctap7 ibias vss vss nmos_lvt nfin=1 delvtrand={mm_sigma*agauss(0,1,1)}
NM4a top dg vdd vdd pmos_lvt nfin=1 delvtrand={mm_sigma*agauss(0,1,1)}
NMcoarse0_7 ctap7 t3 coarse1_3 vss nmos_slvt nfin=1 delvtrand={mm_sigma*agauss(0,1,1)}
Rs1 top ctap7 {365*r_scale} m=1
.ends det_rise
.subckt det_fall in thr0 thr1 thr2 thr3 thr4 thr5 ibias out vdd vss
NM5a ctap7 pb vdd vdd pmos_lvt nfin=1 delvtrand={mm_sigma*agauss(0,1,1)}
NM4a pb pb vdd vdd pmos_lvt nfin=1 delvtrand={mm_sigma*agauss(0,1,1)}
NM4b pb pb vdd vdd pmos_lvt nfin=1 delvtrand={mm_sigma*agauss(0,1,1)}
NM3a pb ibias vss vss nmos_lvt nfin=1 delvtrand={mm_sigma*agauss(0,1,1)}
NM6a bottom dg vss vss nmos_lvt nfin=1 delvtrand={mm_sigma*agauss(0,1,1)}
.ends det_fall
.subckt nrz_latch set reset clr q qb overlap vdd vss
NM1 ctap7 setb vdd vdd pmos_lvt nfin=6 delvtrand={mm_sigma*agauss(0,1,1)}
.ends nrz_latch
"""


def test_feed_devices():
    print("feed devices are those from a rail into the string's far end")
    assert trim.feed_devices(FEED_NETLIST) == {"det_rise": ["NM3a", "NM3b", "NM3c", "NM3d"], "det_fall": ["NM5a"]}


def test_feed_and_chain_on_the_local_supply():
    print("feed devices and the reference diode are found on the falling detector's local supply")
    local = FEED_NETLIST.replace("NM5a ctap7 pb vdd vdd", "NM5a ctap7 pb vloc vloc")
    local = local.replace("NM4a pb pb vdd vdd", "NM4a pb pb vloc vloc").replace("NM4b pb pb vdd vdd", "NM4b pb pb vloc vloc")
    assert trim.feed_devices(local)["det_fall"] == ["NM5a"]
    groups = {(cell, tuple(names)): direction for cell, names, direction in trim.chain_groups(local)}
    assert groups[("det_fall", ("NM4a", "NM4b"))] == -1


def test_chain_groups_walk_back_to_the_bias_diode():
    print("chain groups: bias diode, each feed, and the falling detector's reference diode and copy")
    groups = {(cell, tuple(names)): direction for cell, names, direction in trim.chain_groups(FEED_NETLIST)}
    assert groups == {
        ("rx_bias", ("NM1a", "NM1b", "NM1c", "NM1d")): -1,
        ("det_rise", ("NM3a", "NM3b", "NM3c", "NM3d")): 1,
        ("det_fall", ("NM5a",)): 1,
        ("det_fall", ("NM4a", "NM4b")): -1,
        ("det_fall", ("NM3a",)): 1,
    }


def test_shift_chain_weak_and_strong():
    print("a weak chain: copies and feeds down, diodes up, three sigma of each group's mean")
    shifted = trim.shift_chain(FEED_NETLIST, -3, 15.0)
    cell, lines = None, {}
    for line in shifted.splitlines():
        words = line.split()
        if words[0] == ".subckt":
            cell = words[1]
        elif words[0].startswith("NM"):
            lines[cell, words[0]] = line
    assert "delvtrand=0.0225 " in lines["rx_bias", "NM1a"] + " "
    assert "delvtrand=-0.0225 " in lines["det_rise", "NM3d"] + " "
    assert "delvtrand=-0.045 " in lines["det_fall", "NM5a"] + " "
    assert "delvtrand=0.0318198 " in lines["det_fall", "NM4b"] + " "
    assert "delvtrand=-0.045 " in lines["det_fall", "NM3a"] + " "
    assert all("agauss" in lines[key] for key in (("rx_bias", "NM2"), ("det_rise", "NM4a"), ("det_fall", "NM6a"),
                                                  ("nrz_latch", "NM1"), ("det_rise", "NMcoarse0_7")))

    # a strong chain is the mirror image
    strong = trim.shift_chain(FEED_NETLIST, 3, 15.0)
    assert strong.count("delvtrand=-0.0225\n") == 4
    assert strong.count("delvtrand=0.0225\n") == 4
    assert strong.count("delvtrand=0.045\n") == 2


@pytest.mark.parametrize("sensitivities, expected", [((3.0, 4.0), (1.8, 2.4)), ((4.0, 3.0), (2.4, 1.8)),
                                                     ((6.0, 0.0, -8.0), (1.8, 0.0, -2.4))])
def test_chain_point_weights_by_sensitivity(sensitivities, expected):
    """Sensitivities of 3 and 4 mV a sigma put the chain's three-sigma point at 1.8 and 2.4 sigma.

    That moves the threshold by 3 x 1.8 + 4 x 2.4 = 15 mV, three times the chain's 5 mV a sigma,
    where every group at three sigma would move it 21 mV. A group that helps goes the other way.
    """
    print(f"chain's three-sigma point for sensitivities {sensitivities}")
    point = trim.chain_point(sensitivities, 3)
    assert point == pytest.approx(expected)
    assert sum(s * x for s, x in zip(sensitivities, point)) == pytest.approx(15.0 if len(expected) == 2 else 30.0)


@pytest.mark.parametrize("sensitivities", [(), (0.0, 0.0), (1.0, math.nan), (math.inf, 1.0)])
def test_chain_point_garbled_fails(sensitivities):
    print(f"chain point of {sensitivities}")
    with pytest.raises(ValueError):
        trim.chain_point(sensitivities, 3)


def test_shift_groups_each_by_its_own_sigmas():
    print("the rising detector's chain at its own point: the bias diode 1.8 sigma, the feed 2.4 sigma, weak")
    groups = trim.kind_groups(trim.chain_groups(FEED_NETLIST), "rise")
    assert [trim.group_name(group) for group in groups] == ["rx_bias_nm1a", "det_rise_nm3a"]
    shifted = trim.shift_groups(FEED_NETLIST, [(*groups[0], -1.8), (*groups[1], -2.4)], 15.0)
    assert shifted.count("delvtrand=0.0135\n") == 4
    assert shifted.count("delvtrand=-0.018\n") == 4
    assert shifted.count("agauss") == FEED_NETLIST.count("agauss") - 8
    assert [trim.group_name(group) for group in trim.kind_groups(trim.chain_groups(FEED_NETLIST), "fall")] == [
        "rx_bias_nm1a", "det_fall_nm5a", "det_fall_nm4a", "det_fall_nm3a"]

    # a device that is not in the netlist fails
    with pytest.raises(ValueError):
        trim.shift_groups(FEED_NETLIST, [("det_rise", ["NM9a"], 1, 1.0)], 15.0)
    with pytest.raises(ValueError):
        trim.kind_groups([group for group in trim.chain_groups(FEED_NETLIST) if group[0] != "det_fall"], "fall")


def test_chain_broken_fails():
    print("a detector with no feed, or a chain that never reaches the bias port, fails")
    with pytest.raises(ValueError):
        trim.chain_groups(FEED_NETLIST.replace("NM5a ctap7", "NM5a ctap6"))
    with pytest.raises(ValueError):
        trim.chain_groups(FEED_NETLIST.replace("NM3a pb ibias", "NM3a pb nbias"))
    with pytest.raises(ValueError):
        trim.chain_groups(FEED_NETLIST.replace("NM1a ibias ibias", "NM1a ibias nb").replace(
            "NM1b ibias ibias", "NM1b ibias nb").replace("NM1c ibias ibias", "NM1c ibias nb").replace(
            "NM1d ibias ibias", "NM1d ibias nb"))


def test_mean_less_sigmas_known_answer():
    print("mean less 4 sigma, and garbled values")
    assert trim.mean_less_sigmas([9.0, 11.0], 4) == pytest.approx(10.0 - 4 * math.sqrt(2.0))
    assert trim.mean_less_sigmas([11.0, 9.0, 10.0], 4) == pytest.approx(6.0)
    for values in ([10.0], [], [10.0, math.inf], [10.0, math.nan]):
        with pytest.raises(ValueError):
            trim.mean_less_sigmas(values)


def test_seed_worst_in_both_orders():
    print("each seed's worse detector, whichever detector it is")
    values = {(1, "rise"): 5.0, (1, "fall"): 3.0, (2, "rise"): 2.0, (2, "fall"): 7.0, (3, "fall"): 4.0}
    assert trim.seed_worst(values) == [3.0, 2.0, 4.0]
    with pytest.raises(ValueError):
        trim.seed_worst({})
    with pytest.raises(ValueError):
        trim.seed_worst({(1, "rise"): math.nan})


def model_fixtures(monkeypatch, rise_mv, fall_mv, aggressor_mv, tail_mv=0.0, aggressor_tail_mv=0.0):
    """Edge responses that jump to their peak at 10 ps, hold it for 10 ps and fall to zero over 50 ps, and equal shape thresholds.

    The aggressor's falling edge is 0.6 times its rising one. The 1.5 ns tails add a plateau of
    tail_mv (rising) and -tail_mv / 2 (falling) over the window 6 UI on, the first age beyond the
    history, and one of aggressor_tail_mv on the aggressor from 300 to 400 ps, beyond its 2 UI.
    """
    time = np.arange(-40e-12, 840e-12, 0.5e-12)
    shape = np.where(time >= 9.75e-12, np.clip(1 - (time - 20e-12) / 50e-12, 0, 1), 0.0)
    measured = {"time": time, "wr": rise_mv * 1e-3 * shape, "wf": -fall_mv * 1e-3 * shape,
                "ar": aggressor_mv * 1e-3 * shape, "af": -0.6 * aggressor_mv * 1e-3 * shape}
    monkeypatch.setattr(blocks, "edge_responses", lambda folder: measured)

    # the window opens at 10 ps and lasts one UI
    long = np.arange(-40e-12, 1500e-12, 0.5e-12)
    plateau = (long >= 759.75e-12) & (long <= 884.75e-12)
    late = (long >= 300e-12) & (long <= 400e-12)
    tails = {"time": long, "wr": np.where(plateau, tail_mv * 1e-3, 0.0), "wf": np.where(plateau, -tail_mv / 2 * 1e-3, 0.0),
             "ar": np.where(late, aggressor_tail_mv * 1e-3, 0.0), "af": np.zeros(long.shape)}
    monkeypatch.setattr(blocks, "edge_tails", lambda folder: tails)

    def shapes(kind, codes, folder):
        levels = np.full(len(codes), 50.0)
        return {"driver": levels, "ramp": levels}, {"time": time, "driver": shape, "ramp": shape}
    monkeypatch.setattr(blocks, "shape_thresholds", shapes)


def test_model_needs_known_answer(monkeypatch, tmp_path):
    print("needs from the model: two aggressors on the quiet level and against the weaker pulse")
    levels = {kind: list(np.linspace(-10.0, 200.0, 64)) for kind in ("rise", "fall")}
    model_fixtures(monkeypatch, 100.0, 80.0, 5.0)
    assert trim.model_needs(tmp_path, levels, report=print) == (pytest.approx(10.0), pytest.approx(70.0))

    # the weaker pulse on the other edge, and larger aggressors
    model_fixtures(monkeypatch, 80.0, 100.0, 10.0)
    assert trim.model_needs(tmp_path, levels, report=print) == (pytest.approx(20.0), pytest.approx(68.0))


def test_model_needs_carry_the_wander(monkeypatch, tmp_path):
    """Tails of +2 and -1 mV give an odd part of 1.5 mV either way, and the aggressor 0.5 mV twice.

    So both needs move by 2.5 mV against the trim. A need without the aggressor bound moves
    by 1.5 mV and one with the plain rising tail by 3 mV, and either fails here.
    """
    print("needs from the model with a known wander")
    levels = {kind: list(np.linspace(-10.0, 200.0, 64)) for kind in ("rise", "fall")}
    model_fixtures(monkeypatch, 100.0, 80.0, 5.0, tail_mv=2.0, aggressor_tail_mv=0.5)
    assert trim.model_needs(tmp_path, levels, report=print) == (pytest.approx(12.5), pytest.approx(67.5))


def test_model_needs_without_fit_codes_fails(monkeypatch, tmp_path):
    print("a threshold table with no code inside the pulse gives no shape fit")
    model_fixtures(monkeypatch, 100.0, 80.0, 5.0)
    levels = {kind: [200.0 + code for code in range(64)] for kind in ("rise", "fall")}
    with pytest.raises(ValueError):
        trim.model_needs(tmp_path, levels, report=print)


def test_sensitivities_sign_and_beyond():
    print("sensitivities of code 63 falling and code 0 rising, and readings beyond the pulses")
    assert trim.sensitivities(150.0, [146.0, 141.0], -1) == pytest.approx([4.0, 9.0])
    assert trim.sensitivities(150.0, [141.0, 146.0], -1) == pytest.approx([9.0, 4.0])
    assert trim.sensitivities(-20.0, [-15.0, -22.0], 1) == pytest.approx([5.0, -2.0])
    assert trim.sensitivities(-math.inf, [-15.0], 1) is None
    assert trim.sensitivities(-20.0, [-math.inf, -15.0], 1) is None
    for base, moved, sign in ((math.nan, [1.0], 1), (1.0, [math.nan], 1), (1.0, [], 1), (1.0, [2.0], 0)):
        with pytest.raises(ValueError):
            trim.sensitivities(base, moved, sign)


def test_chosen_seeds_keep_the_bench_order():
    print("seed list 18,4 of 1 to 20, an empty list, a stranger and garbage")
    seeds = list(range(1, 21))
    assert trim.chosen_seeds("18,4", seeds) == [4, 18]
    assert trim.chosen_seeds(" ", seeds) == seeds
    with pytest.raises(ValueError):
        trim.chosen_seeds("4,21", seeds)
    with pytest.raises(ValueError):
        trim.chosen_seeds("4;5", seeds)
