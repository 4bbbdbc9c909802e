# Training driver

import importlib.util

import pytest

from clune import training
from clune.spice import ROOT, SimulationError

NAMES = ("data_rise", "data_fall", "clock_rise", "clock_fall")

# hand-made windows: (first, last) passing code of each detector, and of the strobe's bounded window
DETECTORS = {"data_rise": (9, 36), "data_fall": (12, 41), "clock_rise": (6, 35), "clock_fall": (10, 40)}
STROBE = (45, 83)


def write_windows(folder, detectors, strobe):
    folder.mkdir(parents=True, exist_ok=True)
    for name, (low, high) in detectors.items():
        status = [1 if code < low else 2 if code > high else 0 for code in range(64)]
        (folder / f"window_{name}.hex").write_text("// hand-made\n" + "".join(f"{value:x}\n" for value in status))
    status = [0 if strobe[0] <= code <= strobe[1] or code < strobe[0] - 12 else 1 for code in range(128)]
    (folder / "window_strobe.hex").write_text("".join(f"{value:x}\n" for value in status))
    return folder


def test_trains_onto_known_centres(tmp_path):
    print("training on hand-made windows with known centres")
    windows = write_windows(tmp_path / "windows", DETECTORS, STROBE)
    result = training.train(windows, tmp_path / "run", "known")
    print(result)
    assert result["trained"] == 1
    assert result["state"] == "TRAINED" and result["cause"] == "none"
    assert result["codes"] == {"thr_data_rise": 22, "thr_data_fall": 26, "thr_clk_rise": 20, "thr_clk_fall": 25,
                               "strobe": 64}
    assert 0 < result["train_words"] <= 2048
    assert result["slew_violations"] == 0
    rows = result["trace"].read_text().splitlines()
    assert rows[0].startswith("word_clock,step,") and len(rows) > 30
    assert rows[-1].split(",")[1] == "10", "the last trial is not the confirming trial during alignment"


def test_weak_step_times_out(tmp_path):
    print("training on windows with no passing detector code")
    weak = {name: (30, 29) for name in NAMES}
    windows = write_windows(tmp_path / "windows", weak, STROBE)
    result = training.train(windows, tmp_path / "run", "weak")
    print(result)
    assert result["trained"] == 0
    assert result["state"] == "TIMEOUT"
    assert result["step"] == "DET_COARSE" and result["cause"] == "no coarse pass of a detector"


def test_compiles_once_per_folder(tmp_path):
    print("a second training in one folder reuses the compiled bench")
    windows = write_windows(tmp_path / "windows", DETECTORS, STROBE)
    compiled = training.compile_bench(tmp_path / "run")
    stamp = compiled.stat().st_mtime_ns
    assert training.compile_bench(tmp_path / "run") == compiled
    assert compiled.stat().st_mtime_ns == stamp
    assert windows.is_dir()


GOOD = ("RESULT trained=1 timeout=0 train_words=1806 thr_data_rise=20 thr_data_fall=25 thr_clk_rise=19 "
        "thr_clk_fall=25 strobe=57 state=11 step=0 cause=0 slew_violations=0")


def test_parse_result_known_line():
    print("parsing a result line")
    values = training.parse_result("noise\n" + GOOD + "\n")
    assert values["train_words"] == 1806 and values["strobe"] == 57 and values["thr_data_fall"] == 25


@pytest.mark.parametrize("text", [
    "",
    GOOD + "\n" + GOOD,
    GOOD.replace("train_words=1806", "train_words=18x6"),
    GOOD.replace(" strobe=57", ""),
    GOOD.replace("trained=1", "trained"),
    GOOD.replace("timeout=0", "timeout=1"),
    "RESULT error=a window file in /x is missing or garbled",
])
def test_parse_result_garbled_fails(text):
    print(f"parsing {text[:40]!r}")
    with pytest.raises(SimulationError):
        training.parse_result(text)


def test_missing_window_file_fails(tmp_path):
    print("a window folder without its strobe file")
    windows = write_windows(tmp_path / "windows", DETECTORS, STROBE)
    (windows / "window_strobe.hex").unlink()
    with pytest.raises(SimulationError):
        training.train(windows, tmp_path / "run", "missing")


def test_garbled_window_file_fails(tmp_path):
    print("a window file with a status the model never writes")
    windows = write_windows(tmp_path / "windows", DETECTORS, STROBE)
    (windows / "window_data_rise.hex").write_text("7\n" * 64)
    with pytest.raises(SimulationError):
        training.train(windows, tmp_path / "run", "garbled")


BENCH = ("PASS a (finding 1)\nFAIL b (finding 2): not trained;\nPASS c\ncases = 3\nfailures = 1\n"
         "reset_unknowns = 0\ntrain_words_worst = 1500\n")


def test_parse_bench_known_output():
    print("parsing a bench run with one failing case")
    assert training.parse_bench(BENCH) == {"cases": 3, "failures": 1, "reset_unknowns": 0, "train_words_worst": 1500}


@pytest.mark.parametrize("text", [
    "",
    BENCH.replace("failures = 1\n", ""),
    BENCH.replace("failures = 1", "failures = 0"),
    BENCH.replace("cases = 3", "cases = 4"),
    BENCH + "cases = 3\n",
    BENCH.replace("reset_unknowns = 0", "reset_unknowns = -1"),
    BENCH.replace("reset_unknowns = 0", "reset_unknowns = x"),
    BENCH.replace("train_words_worst = 1500\n", ""),
    BENCH.replace("train_words_worst = 1500", "train_words_worst = 0"),
])
def test_parse_bench_garbled_fails(text):
    print(f"parsing a bench run of {len(text)} characters")
    with pytest.raises(SimulationError):
        training.parse_bench(text)


def test_model_codes_by_name():
    codes = {"thr_data_rise": 22, "thr_data_fall": 26, "thr_clk_rise": 20, "thr_clk_fall": 25, "strobe": 64}
    assert training.model_codes(codes) == {"data_rise": 22, "data_fall": 26, "clock_rise": 20, "clock_fall": 25,
                                           "strobe": 64}
    with pytest.raises(SimulationError):
        training.model_codes({key: value for key, value in codes.items() if key != "strobe"})


def test_worst_over_dies_both_orders():
    print("worst training over dies: any untrained die, the most words, the least margin")
    good = {"trained": 1, "train_words": 1805, "margin_mv": 31.0}
    slow = {"trained": 1, "train_words": 1900, "margin_mv": 27.5}
    failed = {"trained": 0, "train_words": 2048, "margin_mv": -3.0}
    for results in ([good, slow], [slow, good]):
        assert training.worst(results) == {"trained": 1, "train_words": 1900, "train_margin_mv": 27.5}
    for results in ([good, failed], [failed, good]):
        assert training.worst(results) == {"trained": 0, "train_words": 2048, "train_margin_mv": -3.0}
    for results in ([], [{"trained": 1, "train_words": 10}], [{**good, "margin_mv": float("nan")}]):
        with pytest.raises(SimulationError):
            training.worst(results)


PART = ("PASS d\nPASS e\ncases = 2\nfailures = 0\nreset_unknowns = -1\ntrain_words_worst = 1700\n")


def test_parts_combine():
    print("two parts, the reset case in the first")
    parts = [training.parse_part(BENCH), training.parse_part(PART)]
    assert training.combine_parts(parts) == {"cases": 5, "failures": 1, "reset_unknowns": 0, "train_words_worst": 1700}
    assert training.combine_parts(parts[::-1]) == training.combine_parts(parts)


@pytest.mark.parametrize("texts", [[], [PART], [PART, PART], [BENCH, BENCH]])
def test_parts_without_one_reset_fail(texts):
    print(f"{len(texts)} parts")
    with pytest.raises(SimulationError):
        training.combine_parts([training.parse_part(text) for text in texts])


def logic_bench():
    spec = importlib.util.spec_from_file_location("logic_bench", ROOT / "benches" / "logic.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


@pytest.mark.parametrize("setting, parts, expected", [("", 4, 4), ("2", 4, 2), ("1", 4, 1), ("8", 4, 4), ("2", 3, 2)])
def test_logic_workers(monkeypatch, setting, parts, expected):
    print(f"LOGIC_WORKERS={setting!r} with {parts} parts")
    monkeypatch.setenv("LOGIC_WORKERS", setting)
    assert logic_bench().workers_allowed(parts) == expected


@pytest.mark.parametrize("setting", ["0", "-1", "two", "2.5"])
def test_logic_workers_garbled_fail(monkeypatch, setting):
    print(f"LOGIC_WORKERS={setting!r}")
    monkeypatch.setenv("LOGIC_WORKERS", setting)
    with pytest.raises(SimulationError):
        logic_bench().workers_allowed(4)
