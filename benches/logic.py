# CLUNE logic bench

import os
import re
import subprocess
from concurrent.futures import ThreadPoolExecutor

from clune import training
from clune.spice import ROOT, SimulationError, bench, run_dir

# all cases together take about 12 CPU-minutes on one core
RUN_TIMEOUT = 1800

# Split the case groups over several Icarus runs, so that the bench's wall time is a few minutes.
# LOGIC_WORKERS runs fewer of them at once on a shared machine; the split, and so every case's
# start time, stays the same.
PARTS = 4

# the groups in the order in which the testbench runs them
GROUP = re.compile(r'\bchosen\("(\w+)"\)')


def case_groups():
    """Names of the case groups, read from the testbench."""
    found = list(dict.fromkeys(GROUP.findall((ROOT / "tb" / "logic_tb.sv").read_text())))
    if not found:
        raise SimulationError("no case groups found in tb/logic_tb.sv")
    return found


def split(groups, count):
    """Groups dealt over count parts in turn, leaving out empty parts."""
    return [groups[index::count] for index in range(count) if groups[index::count]]


def workers_allowed(parts):
    """Parts run at once: all of them, or LOGIC_WORKERS when it is set."""
    text = os.environ.get("LOGIC_WORKERS", "")
    if not text:
        return parts
    if not text.isdigit() or int(text) < 1:
        raise SimulationError(f"LOGIC_WORKERS={text!r} is not a positive count")
    return min(parts, int(text))


def run_part(compiled, folder, index, groups):
    """One Icarus run of some groups; returns its output and echoes its progress."""
    command = ["vvp", "-n", str(compiled), f"+cases={ROOT / 'tests/cases/windows'}",
               f"+maps={ROOT / 'tests/cases/margin_map'}", f"+only={','.join(groups)}"]
    lines = []
    with subprocess.Popen(command, cwd=folder, stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True) as run:
        for line in run.stdout:
            lines.append(line)
            if " = " not in line:
                print(f"[{index}] {line.rstrip()}", flush=True)
        returncode = run.wait(timeout=RUN_TIMEOUT)
    output = "".join(lines)
    (folder / f"logic_bench_{index}.log").write_text(output)
    if returncode != 0:
        raise SimulationError(f"vvp exited with {returncode} in part {index}")
    return output


def main():
    folder = run_dir()
    print(f"logic bench: Icarus on rtl/ and tb/, windows from {ROOT / 'tests/cases/windows'}", flush=True)
    compiled = training.compile_bench(folder)

    # run the case groups in parts side by side
    parts = split(case_groups(), PARTS)
    for index, groups in enumerate(parts):
        print(f"part {index}: {', '.join(groups)}", flush=True)
    workers = workers_allowed(len(parts))
    print(f"{workers} parts at a time", flush=True)
    with ThreadPoolExecutor(max_workers=workers) as pool:
        outputs = list(pool.map(lambda pair: run_part(compiled, folder, *pair), enumerate(parts)))

    figures = training.combine_parts([training.parse_part(output) for output in outputs])
    for name in training.BENCH_FIGURES:
        print(f"{name} = {figures[name]}")


if __name__ == "__main__":
    bench(main, "logic")
