#!/usr/bin/env python3
"""Draws the datasheet's curves from one sign-off run of signoff/column.toml."""

import argparse
import csv
import re
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402
from spicelib import RawRead  # noqa: E402

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from measure import MeasureError  # noqa: E402
from measure.figures import LSB, VCM, endpoint_inl  # noqa: E402
from measure.raw import read_vectors  # noqa: E402

CORNERS = ["typical", "slow_hot", "slow_cold", "fast_cold"]
COLOURS = {"typical": "tab:blue", "slow_hot": "tab:red", "slow_cold": "tab:purple", "fast_cold": "tab:green"}
LOOPS = [("loop_compute", "compute", 0.55), ("loop_test", "test", 0.55), ("loop_reset", "reset", 0.85)]
FIGURE = re.compile(r"^\s*offset_mv\s*=\s*(\S+)\s*$", re.MULTILINE)


class PlotError(Exception):
    pass


def need(path):
    if not path.is_file():
        raise PlotError(f"{path} does not exist; run signoff run signoff/column.toml first")
    return path


def model_levels(run, corner):
    rows = list(csv.DictReader(need(run / "spec" / "model" / corner / "levels.csv").open()))
    if len(rows) != 17:
        raise PlotError(f"{corner}: the model bench's table has {len(rows)} counts")
    table = {name: np.array([float(row[name]) for row in rows])
             for name in ["transistors_v", "model_v", "transistors_settling_v", "model_settling_v"]}
    return table


def column_levels(run, corner):
    text = need(run / "spec" / "column" / corner / "post.log").read_text()
    levels = []
    for count in range(17):
        match = re.search(rf"^level_{count:02d}\s*=\s*(\S+)", text, re.MULTILINE)
        if not match:
            raise PlotError(f"{corner}: the column bench's log has no level_{count:02d}")
        levels.append(float(match.group(1)))
    return np.array(levels)


def transfer(run, out, stamp):
    figure, (error_axis, inl_axis, model_axis) = plt.subplots(1, 3, figsize=(12, 3.8))
    counts = np.arange(17)
    ideal = VCM - counts * LSB
    for corner in CORNERS:
        colour = COLOURS[corner]
        levels = column_levels(run, corner)
        error_axis.plot(counts, 1e3 * (levels - ideal), "o-", color=colour, markersize=3, linewidth=1, label=corner)
        inl, _ = endpoint_inl(levels)
        inl_axis.plot(counts, inl, "o-", color=colour, markersize=3, linewidth=1, label=corner)
        table = model_levels(run, corner)
        model_axis.plot(counts, 1e3 * (table["model_v"] - table["transistors_v"]), "o-", color=colour,
                        markersize=3, linewidth=1, label=f"{corner}, 45 ns")
        model_axis.plot(counts, 1e3 * (table["model_settling_v"] - table["transistors_settling_v"]), ":",
                        color=colour, linewidth=1, label=f"{corner}, 15 ns")
    error_axis.set(xlabel="active count n", ylabel="OUT - (0.85 V - n VREF/16) (mV)",
                   title="Error against the ideal line, column bench")
    error_axis.legend(fontsize=7)
    inl_axis.set(xlabel="active count n", ylabel="INL (LSB)", title="INL, column bench (limit 0.25 LSB)", ylim=(-0.03, 0.03))
    inl_axis.legend(fontsize=7)
    model_axis.axhline(3, color="grey", linewidth=0.8)
    model_axis.axhline(-3, color="grey", linewidth=0.8)
    model_axis.set(xlabel="active count n", ylabel="model - transistors (mV)", title="Model against the ramp")
    model_axis.legend(fontsize=6, ncol=2)
    save(figure, out / "transfer.png", stamp)


def loop_curve(run, bench, corner, level):
    path = need(run / "spec" / bench / corner / f"loop_{level:g}.raw")
    raw = RawRead(path, dialect="ngspice", verbose=False)
    frequency = np.abs(np.asarray(raw.get_trace("frequency").get_wave(0)))
    magnitude = np.abs(np.asarray(raw.get_trace("tmag").get_wave(0)))
    phase = np.real(np.asarray(raw.get_trace("tph").get_wave(0)))
    return frequency, 20 * np.log10(magnitude), phase


def loops(run, out, stamp):
    figure, (gain_axis, phase_axis) = plt.subplots(2, 1, figsize=(6.5, 5), sharex=True)
    for (bench, mode, level), style in zip(LOOPS, ["-", "--", ":"]):
        for corner in ["typical", "fast_cold"]:
            frequency, gain_db, phase = loop_curve(run, bench, corner, level)
            label = f"{mode}, {corner}, OUT {level:g} V"
            gain_axis.semilogx(frequency, gain_db, style, color=COLOURS[corner], label=label)
            phase_axis.semilogx(frequency, phase, style, color=COLOURS[corner])
    gain_axis.axhline(0, color="grey", linewidth=0.8)
    gain_axis.set(ylabel="|T| (dB)", title="Loop gain", ylim=(-40, 100))
    gain_axis.legend(fontsize=7)
    phase_axis.axhline(-180, color="grey", linewidth=0.8)
    phase_axis.set(xlabel="frequency (Hz)", ylabel="phase of T (deg)", ylim=(-270, 0))
    save(figure, out / "loop_gain.png", stamp)


def settling(run, out, stamp):
    figure, axes = plt.subplots(1, 2, figsize=(9, 3.4), sharey=True)
    for corner in CORNERS:
        vectors = read_vectors(need(run / "spec" / "settle" / corner / "settle.raw"), ["v(out)", "v(x0)"])
        time, out_v = vectors["time"], vectors["v(out)"]
        # X rises at 30 ns and falls at 1080 ns; each level is taken 5 ns before the next edge or the end
        for axis, edge, settled in zip(axes, [30e-9, 1080e-9], [1075e-9, 1395e-9]):
            inside = (time > edge - 5e-9) & (time < edge + 60e-9)
            final = np.interp(settled, time, out_v)
            axis.plot(1e9 * (time[inside] - edge), (out_v[inside] - final) / LSB, color=COLOURS[corner], label=corner)
    for axis, title in zip(axes, ["count 0 to 16", "count 16 to 0"]):
        axis.axhline(0.25, color="grey", linewidth=0.8)
        axis.axhline(-0.25, color="grey", linewidth=0.8)
        axis.set(xlabel="time after X (ns)", title=title, ylim=(-2, 2))
    axes[0].set_ylabel("OUT from its settled level (LSB)")
    axes[0].legend(fontsize=7)
    save(figure, out / "settling.png", stamp)


def offsets(run, out, stamp):
    figure, axis = plt.subplots(figsize=(6, 3))
    for position, corner in enumerate(CORNERS):
        folders = sorted((run / "spec" / "offset").glob(f"{corner}_sample_*"))
        if len(folders) != 30:
            raise PlotError(f"{corner}: {len(folders)} offset samples, expected 30")
        values = []
        for folder in folders:
            match = FIGURE.search(need(folder / "run.log").read_text())
            if not match:
                raise PlotError(f"{folder}: no offset_mv")
            values.append(float(match.group(1)))
        values = np.array(values)
        axis.plot(np.full(values.size, position) + np.linspace(-0.2, 0.2, values.size), values, "o", color=COLOURS[corner], markersize=3)
        axis.errorbar(position + 0.3, values.mean(), yerr=3 * values.std(ddof=1), fmt="s", color="black", markersize=3, capsize=3)
    axis.axhline(37.5, color="grey", linewidth=0.8)
    axis.axhline(-37.5, color="grey", linewidth=0.8)
    axis.set_xticks(range(len(CORNERS)), CORNERS)
    axis.set(ylabel="offset (mV)", title="Output offset, 30 mismatch samples a corner (bar: mean and 3 sigma)")
    axis.title.set_fontsize(9)
    save(figure, out / "offset.png", stamp)


def save(figure, path, stamp):
    figure.suptitle(stamp, fontsize=7, x=0.01, y=0.005, ha="left", va="bottom", color="dimgrey")
    figure.tight_layout(rect=(0, 0.03, 1, 1))
    figure.savefig(path, dpi=110)
    plt.close(figure)
    print(f"wrote {path}")


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("run", type=Path, help="the run folder, build/signoff/column")
    parser.add_argument("out", type=Path, help="folder for the PNG files")
    parser.add_argument("--name", required=True, help="the run, as the captions name it")
    arguments = parser.parse_args()
    stamp = f"{arguments.name}; transistors from the extracted layout of the whole column"
    arguments.out.mkdir(parents=True, exist_ok=True)
    try:
        transfer(arguments.run, arguments.out, stamp)
        loops(arguments.run, arguments.out, stamp)
        settling(arguments.run, arguments.out, stamp)
        offsets(arguments.run, arguments.out, stamp)
    except (PlotError, MeasureError) as error:
        print(f"datasheet_plots: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
