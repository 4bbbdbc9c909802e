"""Eye, pulse-response and training plots."""

import argparse
import sys
import zipfile
from pathlib import Path

import matplotlib

matplotlib.use("Agg")

import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

SIZE = (6.4, 4.0)
DPI = 100
PS_PER_S = 1e12


class PlotError(RuntimeError):
    pass


def _load(path, names):
    path = Path(path)
    if not path.is_file():
        raise PlotError(f"no file {path}")
    try:
        with np.load(path, allow_pickle=False) as data:
            missing = [name for name in names if name not in data.files]
            if missing:
                raise PlotError(f"{path} has no array {', '.join(missing)}")
            return {name: data[name] for name in names}
    except (OSError, ValueError, EOFError, zipfile.BadZipFile) as error:
        raise PlotError(f"cannot read {path}: {error}") from None


def _trace(arrays, path):
    try:
        t = np.asarray(arrays["t"], dtype=float).ravel()
        v = np.asarray(arrays["v"], dtype=float).ravel()
    except ValueError:
        raise PlotError(f"{path}: t and v must be numbers") from None
    if len(t) != len(v) or len(t) < 2:
        raise PlotError(f"{path}: t and v must be the same length, at least 2")
    if not (np.all(np.isfinite(t)) and np.all(np.isfinite(v))):
        raise PlotError(f"{path}: t or v holds a NaN or infinity")
    if np.any(np.diff(t) <= 0):
        raise PlotError(f"{path}: t must increase")
    return t, v


def _save(figure, out_png):
    out_png = Path(out_png)
    out_png.parent.mkdir(parents=True, exist_ok=True)
    figure.tight_layout()
    figure.savefig(out_png, dpi=DPI)
    plt.close(figure)
    return out_png


def eye(path_npz, out_png):
    """Fold the sampler input on the UI around each strobe edge."""
    arrays = _load(path_npz, ["t", "v", "edges", "ui"])
    t, v = _trace(arrays, path_npz)
    try:
        edges = np.asarray(arrays["edges"], dtype=float).ravel()
        ui = np.asarray(arrays["ui"], dtype=float).ravel()
    except ValueError:
        raise PlotError(f"{path_npz}: edges and ui must be numbers") from None
    if ui.size != 1 or not ui[0] > 0:
        raise PlotError(f"{path_npz}: ui must be one positive time")
    if edges.size == 0 or not np.all(np.isfinite(edges)):
        raise PlotError(f"{path_npz}: edges must hold finite strobe times")
    ui = float(ui[0])

    # draw one trace per strobe edge, from one UI before to one after
    figure, axes = plt.subplots(figsize=SIZE)
    traces = 0
    for edge in edges:
        if edge - ui < t[0] or edge + ui > t[-1]:
            continue
        inside = (t >= edge - ui) & (t <= edge + ui)
        axes.plot((t[inside] - edge) * PS_PER_S, v[inside], color="tab:blue", linewidth=0.6, alpha=0.4)
        traces += 1
    if traces == 0:
        plt.close(figure)
        raise PlotError(f"{path_npz}: no strobe edge has a full UI of waveform on each side")

    # mark the strobe
    axes.axvline(0.0, color="tab:red", linewidth=1.0, label="strobe")
    axes.axhline(0.0, color="gray", linewidth=0.5)
    axes.set_xlim(-ui * PS_PER_S, ui * PS_PER_S)
    axes.set_title(f"Eye at the sampler input ({traces} UI)")
    axes.set_xlabel("Time from strobe edge (ps)")
    axes.set_ylabel("Differential voltage q - qb (V)")
    axes.legend(loc="upper right")
    axes.grid(True, linewidth=0.3)
    return _save(figure, out_png)


def pulse(path_npz, out_png):
    """Plot the channel's pulse response at the RX node."""
    arrays = _load(path_npz, ["t", "v", "title"])
    t, v = _trace(arrays, path_npz)
    title = str(np.asarray(arrays["title"]).ravel()[0]) if arrays["title"].size else ""
    if not title:
        raise PlotError(f"{path_npz}: title is empty")

    figure, axes = plt.subplots(figsize=SIZE)
    axes.plot(t * PS_PER_S, v * 1e3, color="tab:blue", linewidth=1.0)
    axes.set_title(title)
    axes.set_xlabel("Time (ps)")
    axes.set_ylabel("RX node voltage (mV)")
    axes.grid(True, linewidth=0.3)
    return _save(figure, out_png)


TRACE_CODES = ("thr_data_rise", "thr_data_fall", "thr_clk_rise", "thr_clk_fall", "strobe")
TRACE_COUNTS = ("count_data_rise", "count_data_fall", "count_clk_rise", "count_clk_fall", "errors")


def _trace_table(path):
    path = Path(path)
    if not path.is_file():
        raise PlotError(f"no file {path}")
    lines = path.read_text().splitlines()
    if len(lines) < 2:
        raise PlotError(f"{path} holds no trial")
    header = lines[0].split(",")
    missing = [name for name in ("word_clock",) + TRACE_CODES + TRACE_COUNTS if name not in header]
    if missing:
        raise PlotError(f"{path} has no column {', '.join(missing)}")
    rows = []
    for number, line in enumerate(lines[1:], 2):
        cells = line.split(",")
        if len(cells) != len(header) or not all(cell.strip().isdigit() for cell in cells):
            raise PlotError(f"{path} line {number} is garbled: {line!r}")
        rows.append([int(cell) for cell in cells])
    table = dict(zip(header, np.array(rows).T))
    if np.any(np.diff(table["word_clock"]) < 0):
        raise PlotError(f"{path}: word clocks must not fall")
    return table


def training(path_csv, out_png):
    """Draw the training trace: the five codes and each trial's counts against word clocks."""
    table = _trace_table(path_csv)
    clocks = table["word_clock"]
    figure, (codes, counts) = plt.subplots(2, 1, figsize=SIZE, sharex=True)
    for name in TRACE_CODES:
        codes.step(clocks, table[name], where="post", linewidth=1.0, label=name)
    codes.set_ylabel("Code")
    codes.set_title(f"Training trace ({len(clocks)} trials)")
    codes.legend(loc="upper left", fontsize=6, ncol=3)
    codes.grid(True, linewidth=0.3)
    for name in TRACE_COUNTS:
        counts.plot(clocks, table[name], marker=".", markersize=2, linewidth=0.6, label=name)
    counts.set_xlabel("Word clocks from reset release")
    counts.set_ylabel("Trial count")
    counts.legend(loc="upper left", fontsize=6, ncol=3)
    counts.grid(True, linewidth=0.3)
    return _save(figure, out_png)


MAP_COLOURS = {"pass": "#4c9f4c", "voltage": "#d9705a", "timing": "#e8b04a", "untimed": "#b0b0b0"}


def margin_map(folder, out_png):
    """Draw the model's margin map of a margin map bench run: pass, or the margin that fails, at every grid point.

    The committed doc/img/margin_map_ss.png was drawn from the margin map bench at ss that make margin-map
    runs into build/sweeps/margin_map_ss.
    """
    from clune import margin_map as bist

    folder = Path(folder)
    try:
        grid = bist.read_points(folder / "margin_map.csv")
        axes = bist.read_points(folder / "margin_axes.csv")
        bist.summary(grid, axes)
    except ValueError as error:
        raise PlotError(str(error)) from None
    trained = axes[0]

    # classify every grid point
    offsets, strobes = list(bist.OFFSETS), list(bist.STROBES)
    names = list(MAP_COLOURS)
    classes = np.zeros((len(offsets), len(strobes)), int)
    for entry in grid:
        if entry["pass"]:
            name = "pass"
        elif entry["voltage_margin_mv"] <= 0:
            name = "voltage"
        elif np.isnan(entry["timing_margin_ps"]):
            name = "untimed"
        else:
            name = "timing"
        classes[offsets.index(entry["offset"]), strobes.index(entry["strobe"])] = names.index(name)

    # cells centred on their codes
    figure, axes_plot = plt.subplots(figsize=SIZE)
    colours = matplotlib.colors.ListedColormap(list(MAP_COLOURS.values()))
    strobe_step, offset_step = strobes[1] - strobes[0], offsets[1] - offsets[0]
    axes_plot.imshow(classes, origin="lower", cmap=colours, vmin=-0.5, vmax=len(names) - 0.5, aspect="auto",
                     extent=(strobes[0] - strobe_step / 2, strobes[-1] + strobe_step / 2,
                             offsets[0] - offset_step / 2, offsets[-1] + offset_step / 2))
    axes_plot.plot(trained["strobe"], 0, marker="*", markersize=12, color="black", linestyle="none",
                   label=f"trained (strobe {trained['strobe']})")
    for name, label in (("pass", "pass"), ("voltage", "fails on voltage"),
                        ("timing", f"timing under {bist.TIMING_GUARD_PS} ps"), ("untimed", "not timed")):
        axes_plot.plot([], [], marker="s", linestyle="none", color=MAP_COLOURS[name], label=label)
    axes_plot.set_xlabel("Strobe code")
    axes_plot.set_ylabel("Data threshold offset (codes)")
    axes_plot.set_title(f"Model margin map, {folder.name}")
    axes_plot.legend(loc="upper left", bbox_to_anchor=(1.02, 1.0), fontsize=7)
    return _save(figure, out_png)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m clune.plots", description="CLUNE plots")
    parser.add_argument("kind", choices=["eye", "pulse", "training", "margin-map"])
    parser.add_argument("source", help="npz file, for an eye a run folder holding eye.npz, for training a trace CSV, "
                        "for a margin map a model bench run folder")
    parser.add_argument("out", help="PNG to write")
    args = parser.parse_args(argv)

    source = Path(args.source)
    if args.kind == "eye" and source.is_dir():
        source = source / "eye.npz"
    try:
        out = {"eye": eye, "pulse": pulse, "training": training, "margin-map": margin_map}[args.kind](source, args.out)
    except PlotError as error:
        print(f"plots: {error}", file=sys.stderr)
        return 1
    print(f"plots: wrote {out}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
