# Trim bench helpers

import math

import pytest

from clune import trim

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
NM3a pb ibias vss vss nmos_lvt nfin=2 delvtrand={mm_sigma*agauss(0,1,1)}
NM6a bottom dg vss vss nmos_lvt nfin=1 delvtrand={mm_sigma*agauss(0,1,1)}
.ends det_fall
.subckt nrz_latch set reset clr q qb overlap vdd vss
NM1 ctap7 setb vdd vdd pmos_lvt nfin=6 delvtrand={mm_sigma*agauss(0,1,1)}
.ends nrz_latch
"""


def test_feed_devices_and_shift():
    print("feed devices are those that drive the string's far end; three sigma of their mean")
    assert trim.feed_devices(FEED_NETLIST) == {"det_rise": ["NM3a", "NM3b", "NM3c", "NM3d"], "det_fall": ["NM5a"]}
    shifted = trim.shift_feed(FEED_NETLIST, -3, 15.0)
    lines = {line.split()[0]: line for line in shifted.splitlines() if line.startswith("NM")}
    assert "delvtrand=-0.0225 " in shifted.splitlines()[2] + " "
    assert "NM3a pb ibias vss vss nmos_lvt nfin=2 delvtrand={mm_sigma*agauss(0,1,1)}" in shifted
    assert "delvtrand=-0.045 " in lines["NM5a"] + " "
    assert all("agauss" in lines[name] for name in ("NM4a", "NM6a", "NM1", "NMcoarse0_7"))
    assert trim.shift_feed(FEED_NETLIST, 3, 15.0).count("delvtrand=0.0225") == 4


def test_feed_devices_missing_fails():
    print("a detector with no device on the string's far end fails")
    with pytest.raises(ValueError):
        trim.feed_devices(FEED_NETLIST.replace("NM5a ctap7", "NM5a ctap6"))
