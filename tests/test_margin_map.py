# BIST margin map on the model

import importlib.util
import math

import numpy as np
import pytest

from clune import margin_map, model, spice

TRAINED = {"data_rise": 20, "data_fall": 26, "clock_rise": 19, "clock_fall": 25, "strobe": 60}


def synthetic_rows(trained=TRAINED, centre=2):
    """Voltage margin 20 mV less 3 mV a code from offset centre, timing margin 30 ps less 1 ps a code from strobe 60."""
    strobes = np.arange(margin_map.STROBE_TOP + 1)
    rows = []
    for offset in margin_map.OFFSETS:
        rows.append({"offset": offset, "codes": margin_map.row_codes(trained, offset),
                     "voltage_margin_mv": 20.0 - 3.0 * abs(offset - centre),
                     "timing_ps": 30.0 - np.abs(strobes - 60).astype(float)})
    return rows


def written(tmp_path, trained=TRAINED, centre=2):
    rows = synthetic_rows(trained, centre)
    margin_map.write_points(tmp_path / "margin_map.csv", margin_map.grid_points(rows))
    margin_map.write_points(tmp_path / "margin_axes.csv", margin_map.axis_points(rows, trained))
    return margin_map.read_points(tmp_path / "margin_map.csv"), margin_map.read_points(tmp_path / "margin_axes.csv")


def test_row_codes_move_both_data_codes_and_clip():
    print("data codes 20 and 26 moved by +4, -16 from 5 and 60, +14 from 55 and 60")
    assert margin_map.row_codes(TRAINED, 4) == {**TRAINED, "data_rise": 24, "data_fall": 30}
    low = margin_map.row_codes({**TRAINED, "data_rise": 5, "data_fall": 60}, -16)
    assert (low["data_rise"], low["data_fall"]) == (0, 44)
    high = margin_map.row_codes({**TRAINED, "data_rise": 55, "data_fall": 60}, 14)
    assert (high["data_rise"], high["data_fall"]) == (63, 63)
    assert (high["clock_rise"], high["clock_fall"], high["strobe"]) == (19, 25, 60)


def test_grid_is_the_bist_sweep():
    print("grid of offsets -16 to +14 by 2 and strobe codes 0 to 120 by 8")
    assert margin_map.OFFSETS == tuple(range(-16, 16, 2))
    assert margin_map.STROBES == tuple(range(0, 128, 8))
    grid = margin_map.grid_points(synthetic_rows())
    assert len(grid) == 256
    assert {entry["strobe"] for entry in grid} == set(range(0, 121, 8))


def test_pass_needs_both_margins():
    print("pass: 0.1 mV and the timing guard, fail: 0 mV, -0.1 ps and NaN")
    guard = margin_map.TIMING_GUARD_PS
    assert margin_map.passes(0.1, guard)
    assert not margin_map.passes(0.0, 10.0)
    assert not margin_map.passes(10.0, -0.1)
    assert not margin_map.passes(10.0, float("nan"))


def test_timing_guard_covers_the_lane_difference():
    print("guard 2.4 ps: 1.4 ps fails, as strobe code 51 did on the lane at ss, and 0.1 ps under the guard fails")
    guard = margin_map.TIMING_GUARD_PS
    assert guard == pytest.approx(2.4)
    assert not margin_map.passes(24.0, 1.4)
    assert not margin_map.passes(24.0, guard - 0.1)
    assert margin_map.passes(24.0, guard + 0.1)


def test_map_written_without_the_guard_is_refused(tmp_path):
    print("a point passed at 1.4 ps of timing margin no longer reads")
    grid, _ = written(tmp_path)
    entry = {**grid[0], "voltage_margin_mv": 24.0, "timing_margin_ps": 1.4, "pass": 1}
    lines = (tmp_path / "margin_map.csv").read_text().splitlines()
    lines[1] = ",".join(f"{entry[name]:.3f}" if isinstance(entry[name], float) else str(entry[name])
                        for name in margin_map.COLUMNS)
    (tmp_path / "margin_map.csv").write_text("\n".join(lines) + "\n")
    with pytest.raises(ValueError, match="disagrees"):
        margin_map.read_points(tmp_path / "margin_map.csv")


def test_summary_known_answer(tmp_path):
    print("voltage passes offsets -4 to +8, timing passes strobe codes 33 to 87 with the guard")
    grid, axes = written(tmp_path)
    figures = margin_map.summary(grid, axes)
    assert figures["map_points"] == 256
    assert figures["map_pass_points"] == 7 * 6
    assert (figures["map_strobe_low"], figures["map_strobe_high"], figures["map_strobe_width_codes"]) == (33, 87, 55)
    assert (figures["map_offset_low"], figures["map_offset_high"]) == (-4, 8)
    assert figures["map_trained_voltage_mv"] == pytest.approx(14.0)
    assert figures["map_trained_timing_ps"] == pytest.approx(30.0)
    assert figures["map_trained_pass"] == 1
    assert figures["map_untimed_points"] == 0


def test_point_values_keep_their_axes(tmp_path):
    print("offset +6 at strobe 40: 8 mV and 10 ps; offset -16 at strobe 0: fails on both")
    grid, _ = written(tmp_path)
    found = {(entry["offset"], entry["strobe"]): entry for entry in grid}
    assert found[(6, 40)]["voltage_margin_mv"] == pytest.approx(8.0)
    assert found[(6, 40)]["timing_margin_ps"] == pytest.approx(10.0)
    assert found[(6, 40)]["data_rise"] == 26 and found[(6, 40)]["data_fall"] == 32
    assert found[(-16, 0)]["pass"] == 0


def test_pass_run():
    print("runs through an index")
    passing = [0, 1, 1, 1, 0, 1]
    assert margin_map.pass_run(passing, 2) == (1, 3)
    assert margin_map.pass_run(passing, 5) == (5, 5)
    assert margin_map.pass_run(passing, 0) is None
    with pytest.raises(ValueError):
        margin_map.pass_run(passing, 6)


@pytest.mark.parametrize("strobe, centre, expected", [
    (50, 2, {"strobe_inside": 33, "strobe_outside": 32, "offset_inside": -4, "offset_outside": -6}),
    (75, -2, {"strobe_inside": 87, "strobe_outside": 88, "offset_inside": 4, "offset_outside": 6}),
])
def test_check_points_take_the_nearer_edge(tmp_path, strobe, centre, expected):
    print(f"trained strobe {strobe}, voltage centred at offset {centre}")
    _, axes = written(tmp_path, {**TRAINED, "strobe": strobe}, centre)
    points = dict(margin_map.check_points(axes))
    assert points["trained"]["strobe"] == strobe and points["trained"]["offset"] == 0
    assert points["strobe_inside"]["strobe"] == expected["strobe_inside"]
    assert points["strobe_outside"]["strobe"] == expected["strobe_outside"]
    assert points["offset_inside"]["offset"] == expected["offset_inside"]
    assert points["offset_outside"]["offset"] == expected["offset_outside"]
    assert points["strobe_inside"]["pass"] == 1 and points["strobe_outside"]["pass"] == 0
    assert points["offset_inside"]["pass"] == 1 and points["offset_outside"]["pass"] == 0
    assert points["offset_inside"]["strobe"] == strobe


def test_check_points_need_a_passing_trained_point(tmp_path):
    print("voltage centred at offset -14 leaves the trained point failing")
    _, axes = written(tmp_path, centre=-14)
    with pytest.raises(ValueError):
        margin_map.check_points(axes)


def test_untimed_row_fails(tmp_path, monkeypatch):
    print("a row whose delay runs fail keeps its voltage margin and fails at every strobe code")
    real = {row["offset"]: row for row in synthetic_rows()}

    def evaluate(measured, folder, codes, report=None, workers=None, timing=True, delay_runs=None, tables=None):
        offset = codes["data_rise"] - TRAINED["data_rise"]
        if timing and offset == 4:
            raise spice.SimulationError("delay: ngspice failed")
        if timing:
            tables["strobe_margin"] = real[offset]["timing_ps"] * 1e-12
        return {"margin_mv": real[offset]["voltage_margin_mv"]}

    monkeypatch.setattr(model, "evaluate", evaluate)
    rows = margin_map.evaluate_rows({}, tmp_path, TRAINED, report=print)
    grid = margin_map.grid_points(rows)
    untimed = [entry for entry in grid if entry["offset"] == 4]
    assert all(entry["pass"] == 0 and math.isnan(entry["timing_margin_ps"]) for entry in untimed)
    assert all(entry["voltage_margin_mv"] == pytest.approx(14.0) for entry in untimed)
    margin_map.write_points(tmp_path / "margin_map.csv", grid)
    margin_map.write_points(tmp_path / "margin_axes.csv", margin_map.axis_points(rows, TRAINED))
    figures = margin_map.summary(margin_map.read_points(tmp_path / "margin_map.csv"),
                                 margin_map.read_points(tmp_path / "margin_axes.csv"))
    assert figures["map_untimed_points"] == 16
    assert figures["map_offset_high"] == 2


@pytest.mark.parametrize("edit", ["header", "cell", "pass", "code", "voltage", "short", "empty"])
def test_garbled_map_fails(tmp_path, edit):
    print(f"map file with a garbled {edit}")
    written(tmp_path)
    path = tmp_path / "margin_map.csv"
    lines = path.read_text().splitlines()
    cells = lines[5].split(",")
    if edit == "header":
        lines[0] = lines[0].replace("strobe", "strobes")
    elif edit == "cell":
        cells[6] = "abc"
    elif edit == "pass":
        cells[-1] = str(1 - int(cells[-1]))
    elif edit == "code":
        cells[5] = "128"
    elif edit == "voltage":
        cells[6] = "nan"
    elif edit == "short":
        cells = cells[:-1]
    else:
        lines = lines[:1]
    if len(lines) > 5:
        lines[5] = ",".join(cells)
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(ValueError):
        margin_map.read_points(path)


def test_missing_map_fails(tmp_path):
    print("no map file")
    with pytest.raises(ValueError):
        margin_map.read_points(tmp_path / "margin_map.csv")


def test_logic_table_holds_the_grid_verdicts(tmp_path):
    print("table of a synthetic ss map: trained codes, 16 rows of 16 verdicts, 42 passing")
    grid, _ = written(tmp_path)
    (tmp_path / "command.log").write_text("margin map bench at ss: 0.665 V, 100.0 C\n")
    text = margin_map.logic_table(tmp_path, "run nokit_ss")
    lines = text.splitlines()
    assert lines[0].startswith("// generated by make logic-map from run nokit_ss")
    assert lines[2].split() == ["14", "1a", "3c"]
    rows = [line.split("//")[0].split() for line in lines if not line.startswith("//")][1:]
    assert len(rows) == 16 and all(len(row) == 16 for row in rows)
    assert [int(value) for row in rows for value in row] == [entry["pass"] for entry in grid]
    assert sum(int(value) for row in rows for value in row) == 42


def test_logic_table_refuses_another_corner_or_rule(tmp_path):
    print("table of a tt run asked for at ss, then of a map passed at 1.4 ps")
    written(tmp_path)
    (tmp_path / "command.log").write_text("margin map bench at tt: 0.7 V, 27.0 C\n")
    with pytest.raises(ValueError, match="no margin map bench run at ss"):
        margin_map.logic_table(tmp_path, "run nokit_tt")
    (tmp_path / "command.log").write_text("margin map bench at ss: 0.665 V, 100.0 C\n")
    lines = (tmp_path / "margin_map.csv").read_text().splitlines()
    cells = lines[1].split(",")
    cells[6:9] = ["24.000", "1.400", "1"]
    lines[1] = ",".join(cells)
    (tmp_path / "margin_map.csv").write_text("\n".join(lines) + "\n")
    with pytest.raises(ValueError, match="disagrees"):
        margin_map.logic_table(tmp_path, "run nokit_ss")


def test_committed_table_is_the_ss_map():
    print("tests/cases/margin_map/ss.txt: generator line, trained codes 15, 21, 37 and 109 passing points")
    lines = (spice.ROOT / "tests" / "cases" / "margin_map" / "ss.txt").read_text().splitlines()
    assert lines[0].startswith("// generated by make logic-map")
    values = [value for line in lines for value in line.split("//")[0].split()]
    assert [int(value, 16) for value in values[:3]] == [15, 21, 37]
    assert len(values) == 3 + 256 and set(values[3:]) <= {"0", "1"}
    assert values[3:].count("1") == 109


def check_bench():
    spec = importlib.util.spec_from_file_location("margin_check_bench", spice.ROOT / "benches" / "margin_check.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def test_check_bench_reads_a_map_run_of_its_corner(tmp_path, monkeypatch):
    print("margin map run at ss read at ss, then at tt, then with no axis file and with no log")
    bench = check_bench()
    written(tmp_path)
    (tmp_path / "command.log").write_text("margin map bench at ss: 0.665 V, 100.0 C\n")
    monkeypatch.setenv("SIGNOFF_CORNER", "ss")
    assert len(bench.read_model(tmp_path)) == 1 + 128 + 16
    monkeypatch.setenv("SIGNOFF_CORNER", "tt")
    with pytest.raises(spice.SimulationError):
        bench.read_model(tmp_path)
    monkeypatch.setenv("SIGNOFF_CORNER", "ss")
    (tmp_path / "margin_axes.csv").unlink()
    with pytest.raises(ValueError):
        bench.read_model(tmp_path)
    (tmp_path / "command.log").unlink()
    with pytest.raises(spice.SimulationError):
        bench.read_model(tmp_path)
