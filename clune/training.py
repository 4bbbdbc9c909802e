"""Training logic runs in Icarus."""

import math
import re
import subprocess
from pathlib import Path

from clune.spice import ROOT, SimulationError

COMPILED = "logic_bench.vvp"
WINDOW_FILES = ("window_data_rise", "window_data_fall", "window_clock_rise", "window_clock_fall", "window_strobe")
CODES = ("thr_data_rise", "thr_data_fall", "thr_clk_rise", "thr_clk_fall", "strobe")
MODEL_NAMES = dict(zip(CODES, ("data_rise", "data_fall", "clock_rise", "clock_fall", "strobe")))
RESULT_KEYS = ("trained", "timeout", "train_words", *CODES, "state", "step", "cause", "slew_violations")

# status register fields, as train_seq numbers them
STATES = {1: "RESET_FILL", 2: "DET_COARSE", 3: "DET_EDGES_RISE", 4: "DET_EDGES_FALL",
          5: "FWD_RESET", 6: "STROBE_COARSE", 7: "STROBE_EDGES", 8: "DATA_RECHECK",
          9: "STROBE_EDGES_AGAIN", 10: "ALIGN", 11: "TRAINED", 12: "TIMEOUT", 13: "BIST_SWEEP",
          14: "BIST_RESTORE"}
CAUSES = {0: "none", 1: "time-out expired", 2: "no coarse pass of a detector", 3: "window edge not found",
          4: "window under the floor", 5: "no bounded strobe run", 6: "strobe edge not found",
          7: "data window under the floor at the strobe", 8: "no marker", 9: "errors after alignment",
          10: "no detector pulse in the coarse scan", 11: "forwarded clock lost after training",
          12: "FIFO underrun or overflow after training",
          13: "a trained detector code failed its confirming trial and the retry"}

# a whole training run is about 4 us of simulated time, a few seconds of CPU
RUN_TIMEOUT = 600


def sources():
    """RTL and bench files in compile order."""
    files = sorted((ROOT / "rtl").glob("*.sv")) + sorted((ROOT / "tb").glob("*.sv"))
    if not files:
        raise SimulationError(f"no SystemVerilog sources under {ROOT}")
    return files


def compile_bench(folder):
    """Compile the bench into folder once and return the compiled file."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    compiled = folder / COMPILED
    if compiled.exists():
        return compiled
    command = ["iverilog", "-g2012", "-o", str(compiled), *map(str, sources())]
    done = subprocess.run(command, capture_output=True, text=True, timeout=RUN_TIMEOUT)
    (folder / "logic_compile.log").write_text(done.stdout + done.stderr)
    if done.returncode != 0 or not compiled.exists():
        compiled.unlink(missing_ok=True)
        raise SimulationError(f"iverilog failed ({done.returncode}): {(done.stdout + done.stderr).strip()[-2000:]}")
    return compiled


def parse_result(text):
    """Figures of the one RESULT line that a training run prints."""
    lines = [line for line in text.splitlines() if line.startswith("RESULT ")]
    if len(lines) != 1:
        raise SimulationError(f"expected one RESULT line, found {len(lines)}")
    fields = {}
    for item in lines[0].split()[1:]:
        key, separator, value = item.partition("=")
        if not separator:
            raise SimulationError(f"garbled RESULT field {item!r}")
        fields[key] = value
    if "error" in fields:
        raise SimulationError(f"training bench: {lines[0][len('RESULT error='):]}")
    missing = [key for key in RESULT_KEYS if key not in fields]
    if missing:
        raise SimulationError(f"RESULT line lacks {', '.join(missing)}")
    values = {}
    for key in RESULT_KEYS:
        if not re.fullmatch(r"\d+", fields[key]):
            raise SimulationError(f"RESULT field {key}={fields[key]!r} is not a count")
        values[key] = int(fields[key])
    if values["trained"] + values["timeout"] != 1:
        raise SimulationError(f"training ended neither trained nor timed out: {lines[0]}")
    return values


def train(windows, folder, name):
    """Train the logic against the window files in windows; return the result and the trace path."""
    windows, folder = Path(windows), Path(folder)
    for file in WINDOW_FILES:
        if not (windows / f"{file}.hex").is_file():
            raise SimulationError(f"no {file}.hex in {windows}")
    compiled = compile_bench(folder)
    trace = folder / f"{name}_trace.csv"
    trace.unlink(missing_ok=True)
    command = ["vvp", "-n", str(compiled), "+case=train", f"+windows={windows.resolve()}", f"+trace={trace.resolve()}"]
    done = subprocess.run(command, capture_output=True, text=True, cwd=folder, timeout=RUN_TIMEOUT)
    (folder / f"{name}_training.log").write_text(done.stdout + done.stderr)
    if done.returncode != 0:
        raise SimulationError(f"vvp failed ({done.returncode}) on {windows}: {(done.stdout + done.stderr).strip()[-2000:]}")
    values = parse_result(done.stdout)
    if not trace.is_file():
        raise SimulationError(f"training wrote no trace {trace}")
    return {
        "trained": values["trained"],
        "train_words": values["train_words"],
        "codes": {code: values[code] for code in CODES},
        "state": STATES.get(values["state"], str(values["state"])),
        "step": "none" if values["step"] == 0 else STATES.get(values["step"], str(values["step"])),
        "cause": CAUSES.get(values["cause"], str(values["cause"])),
        "slew_violations": values["slew_violations"],
        "trace": trace,
    }


def model_codes(codes):
    """Trained codes under the model's names."""
    missing = [code for code in CODES if code not in codes]
    if missing:
        raise SimulationError(f"training gave no {', '.join(missing)}")
    return {MODEL_NAMES[code]: int(codes[code]) for code in CODES}


def worst(results):
    """trained, train_words and train_margin_mv over several trainings.

    Each result holds trained, train_words and margin_mv. trained is 1 only if
    every one trained; the words are the most and the margin the least.
    """
    if not results:
        raise SimulationError("no training results")
    for result in results:
        missing = [key for key in ("trained", "train_words", "margin_mv") if key not in result]
        if missing:
            raise SimulationError(f"a training result lacks {', '.join(missing)}")
        if result["margin_mv"] is None or not math.isfinite(result["margin_mv"]):
            raise SimulationError(f"a training result has the margin {result['margin_mv']}")
    return {
        "trained": int(all(result["trained"] == 1 for result in results)),
        "train_words": max(int(result["train_words"]) for result in results),
        "train_margin_mv": min(float(result["margin_mv"]) for result in results),
    }


BENCH_FIGURES = ("cases", "failures", "reset_unknowns", "train_words_worst")


def parse_part(text):
    """Figures of one Icarus run of some case groups, checked against its PASS and FAIL lines."""
    figures = {}
    for name in BENCH_FIGURES:
        found = re.findall(rf"^{name} = (-?\d+)\s*$", text, re.MULTILINE)
        if len(found) != 1:
            raise SimulationError(f"expected one '{name} = N' line, found {len(found)}")
        figures[name] = int(found[0])
    passed = len(re.findall(r"^PASS \S", text, re.MULTILINE))
    failed = len(re.findall(r"^FAIL \S", text, re.MULTILINE))
    if passed + failed != figures["cases"] or failed != figures["failures"]:
        raise SimulationError(f"{passed} PASS and {failed} FAIL lines against cases = {figures['cases']}, "
                              f"failures = {figures['failures']}")
    return figures


def combine_parts(parts):
    """Figures of a whole bench from its parts: cases and failures add up, the reset case ran in exactly one."""
    if not parts:
        raise SimulationError("no part of the bench ran")
    resets = [part["reset_unknowns"] for part in parts if part["reset_unknowns"] >= 0]
    if len(resets) != 1:
        raise SimulationError(f"the reset case ran in {len(resets)} parts, not in one")
    figures = {
        "cases": sum(part["cases"] for part in parts),
        "failures": sum(part["failures"] for part in parts),
        "reset_unknowns": resets[0],
        "train_words_worst": max(part["train_words_worst"] for part in parts),
    }
    if figures["train_words_worst"] <= 0:
        raise SimulationError("no case trained")
    return figures


def parse_bench(text):
    """Figures of a whole bench run in one part."""
    return combine_parts([parse_part(text)])
