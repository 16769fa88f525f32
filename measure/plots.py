# ==============================================================================
# plots.py             datasheet figures from the recorded results
# ==============================================================================
"""Usage: python3 -m measure.plots [--data doc/data] [--out doc]

Each figure is drawn from one CSV of doc/data and carries the first header
line of that CSV, which names the run, as its caption. A missing CSV is
reported and its figure left out.
"""
import argparse
import csv
import sys
import textwrap
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
from matplotlib.ticker import MaxNLocator  # noqa: E402

SIZE = (6, 4)
DPI  = 100

HD2_LIMIT = -62
THD_LIMIT = -60
THD_TARGET = -70


def read(path):
    """Caption and rows of a recorded CSV."""
    with open(path) as handle:
        lines = handle.read().splitlines()
    notes = [line[2:] for line in lines if line.startswith("# ")]
    rows = list(csv.DictReader(line for line in lines if not line.startswith("#")))
    return notes[0], rows


def column(rows, name):
    return [float(row[name]) for row in rows]


def figure(caption, bottom=0.22):
    plot = plt.figure(figsize=SIZE, dpi=DPI)
    plot.text(0.01, 0.01, "\n".join(textwrap.wrap(caption, 105)), fontsize=6.5, va="bottom", ha="left")
    plot.subplots_adjust(left=0.12, right=0.88, top=0.91, bottom=bottom)
    return plot


def save(plot, path):
    plot.savefig(path, dpi=DPI, metadata={"Source": "measure/plots.py"})
    plt.close(plot)
    print(f"plots: {path}")


# ------------------------------------------------------------------------------
# Figures
# ------------------------------------------------------------------------------
def spectrum(data, out):
    caption, rows = read(data / "spectrum.csv")
    plot = figure(caption)
    axes = plot.add_subplot()
    bins = column(rows, "bin")
    levels = column(rows, "level_dbc")
    floor = -180
    shown = [max(level, floor) for level in levels]
    axes.vlines(bins, floor, shown, color="0.5", linewidth=1)
    axes.plot(bins, shown, "o", color="0.5", markersize=3)
    for row, level in zip(rows, shown):
        if row["harmonic"] == "1":
            axes.plot(float(row["bin"]), level, "o", color="tab:blue", markersize=5)
        elif row["harmonic"]:
            axes.plot(float(row["bin"]), level, "o", color="tab:red", markersize=5)
            axes.annotate(row["harmonic"], (float(row["bin"]), level), textcoords="offset points",
                          xytext=(0, 5), ha="center", fontsize=7, color="tab:red")
    axes.set_xlim(-0.5, 32.5)
    axes.set_ylim(floor, 10)
    axes.set_xlabel("bin (fs/64)")
    axes.set_ylabel("level (dBc)")
    axes.set_title("Spectrum of one 64-point record, harmonics folded", fontsize=10)
    axes.grid(alpha=0.3)
    save(plot, out / "spectrum.png")


def sweep(data, out, name, variable, label):
    caption, rows = read(data / f"{name}.csv")
    plot = figure(caption)
    axes = plot.add_subplot()
    values = column(rows, variable)
    for figure_name, title, style in (("thd_dbc", "THD", "o-"), ("hd2_dbc", "HD2", "s--"), ("hd3_dbc", "HD3", "^:")):
        axes.plot(values, column(rows, figure_name), style, label=title, markersize=4)
    axes.axhline(THD_LIMIT, color="tab:red", linewidth=1, label=f"THD limit {THD_LIMIT} dBc")
    axes.set_xlabel(label)
    axes.set_ylabel("level (dBc)")
    axes.grid(alpha=0.3)
    gain = axes.twinx()
    gain.plot(values, column(rows, "gain_db"), "d-", color="0.4", label="gain", markersize=4)
    gain.set_ylabel("gain (dB)")
    lines = axes.get_legend_handles_labels()
    extra = gain.get_legend_handles_labels()
    axes.legend(lines[0] + extra[0], lines[1] + extra[1], fontsize=7, loc="best")
    axes.set_title(f"THD, HD2, HD3 and gain against {label.split(' (')[0].lower()}", fontsize=10)
    plot.subplots_adjust(right=0.84)
    save(plot, out / f"{name}.png")


def box(data, out):
    caption, rows = read(data / "box.csv")
    plot = figure(caption)
    axes = plot.add_subplot()
    points = sorted({(float(row["temp_c"]), float(row["vdd_v"])) for row in rows})
    for process in sorted({row["process"] for row in rows}):
        level = {(float(row["temp_c"]), float(row["vdd_v"])): float(row["thd_dbc"]) for row in rows if row["process"] == process}
        axes.plot(range(len(points)), [level[point] for point in points], "o-", label=process, markersize=4)
    axes.axhline(THD_LIMIT, color="tab:red", linewidth=1, label=f"THD limit {THD_LIMIT} dBc")
    axes.axhline(THD_TARGET, color="tab:red", linewidth=1, linestyle="--", label=f"target {THD_TARGET} dBc")
    axes.set_xticks(range(len(points)), [f"{temp:g} C\n{vdd:.2f} V" for temp, vdd in points], fontsize=7)
    axes.set_ylabel("THD (dBc)")
    axes.grid(alpha=0.3)
    axes.legend(fontsize=7, loc="best")
    axes.set_title("THD over process, supply and temperature", fontsize=10)
    save(plot, out / "box.png")


def mismatch(data, out):
    caption, rows = read(data / "mismatch.csv")
    hd2 = column(rows, "hd2_dbc")
    thd = column(rows, "thd_dbc")
    hd2_misses = sum(value > HD2_LIMIT for value in hd2)
    thd_misses = sum(value > THD_LIMIT for value in thd)
    caption += (f". HD2 above {HD2_LIMIT} dBc in {hd2_misses} of {len(hd2)} samples,"
                f" THD above {THD_LIMIT} dBc in {thd_misses} of {len(thd)}.")
    plot = figure(caption, bottom=0.27)
    for index, (values, limit, title) in enumerate(((hd2, HD2_LIMIT, "HD2"), (thd, THD_LIMIT, "THD"))):
        axes = plot.add_subplot(1, 2, index + 1)
        low = min(min(values), limit) - 2
        high = max(max(values), limit) + 2
        axes.hist(values, bins=20, range=(low, high), color="tab:blue", alpha=0.8)
        axes.axvline(limit, color="tab:red", linewidth=1.5)
        axes.set_xlabel(f"{title} (dBc)")
        axes.set_ylabel("samples")
        axes.yaxis.set_major_locator(MaxNLocator(integer=True))
        axes.set_title(f"{title}, limit {limit} dBc", fontsize=10)
        axes.grid(alpha=0.3)
    plot.subplots_adjust(wspace=0.35, left=0.1, right=0.97)
    save(plot, out / "mismatch.png")


def noise(data, out):
    caption, rows = read(data / "noise_density.csv")
    plot = figure(caption)
    axes = plot.add_subplot()
    frequency = column(rows, "frequency_hz")
    for name, title in (("total_nv", "one half"), ("shared_nv", "bias core, shared"), ("own_nv", "own")):
        axes.loglog(frequency, column(rows, name), label=title)
    axes.axvspan(78.125e3, 1e9, color="0.9", zorder=0)
    axes.set_ylim(0.1, None)
    axes.set_xlabel("frequency (Hz)")
    axes.set_ylabel("output noise (nV/rtHz)")
    axes.set_title("Output noise density of one half in p1", fontsize=10)
    axes.grid(alpha=0.3, which="both")
    axes.legend(fontsize=7)
    save(plot, out / "noise.png")


def power(data, out):
    caption, rows = read(data / "power_split.csv")
    blocks = [row for row in rows if row["block"] not in ("sum of the blocks", "supply")]
    plot = figure(caption)
    axes = plot.add_subplot()
    names = [row["block"] for row in blocks]
    values = [float(row["power_uw"]) if row["power_uw"] else 0.0 for row in blocks]
    axes.barh(range(len(names)), values, color="tab:blue")
    for index, row in enumerate(blocks):
        text = f"{float(row['power_uw']):.1f}" if row["power_uw"] else "not built"
        axes.text(max(values[index], 0) + 2, index, text, va="center", fontsize=7)
    axes.set_yticks(range(len(names)), names, fontsize=7)
    axes.invert_yaxis()
    axes.set_xlabel("average power (uW)")
    axes.set_xlim(0, max(values) * 1.25)
    totals = {row["block"]: row["power_uw"] for row in rows}
    axes.set_title(f"Power by block, sum {totals['sum of the blocks']} uW, supply {totals['supply']} uW",
                   fontsize=10)
    plot.subplots_adjust(left=0.36, right=0.97)
    axes.grid(alpha=0.3, axis="x")
    save(plot, out / "power_split.png")


def wakeup(data, out):
    caption, rows = read(data / "wakeup.csv")
    trace = [row for row in rows if row["output_v"]]
    samples = [row for row in rows if row["sampled_v"]]
    plot = figure(caption, bottom=0.2)
    upper = plot.add_axes([0.12, 0.72, 0.76, 0.2])
    lower = plot.add_axes([0.12, 0.3, 0.76, 0.38], sharex=upper)
    time = column(trace, "time_us")
    upper.plot(time, column(trace, "pd_v"), label="pd")
    upper.plot(time, column(trace, "ready_v"), label="ready")
    upper.set_ylabel("V")
    upper.legend(fontsize=7, loc="center right")
    upper.set_title("Wake-up from power-down", fontsize=10)
    upper.tick_params(labelbottom=False)
    lower.plot(time, column(trace, "output_v"), color="0.6", linewidth=0.7, label="voutp - voutn")
    lower.plot(column(samples, "time_us"), column(samples, "sampled_v"), "o", markersize=3,
               color="tab:red", label="at the fall of sample")
    settled = column(samples, "sampled_v")[-1]
    lower.set_ylim(settled - 0.02, settled + 0.02)
    lower.set_xlabel("time from the fall of pd (us)")
    lower.set_ylabel("output (V)")
    lower.legend(fontsize=7, loc="lower right")
    for axes in (upper, lower):
        axes.grid(alpha=0.3)
    save(plot, out / "wakeup.png")


def model_sweep(data, out):
    caption, rows = read(data / "model_sweep.csv")
    plot = figure(caption, bottom=0.24)
    transistors = [row for row in rows if row["sweep"] == "transistors"]
    for index, (sweep, variable, label) in enumerate((("frequency", "fin_over_fs", "fin / fs"),
                                                      ("amplitude", "level_db", "level (dB of 0.6 Vppd)"))):
        axes = plot.add_subplot(1, 2, index + 1)
        points = [row for row in rows if row["sweep"] == sweep]
        axes.plot(column(points, variable), column(points, "stage_model_dbc"), "o-", markersize=3,
                  label="stage, model")
        axes.plot(column(points, variable), column(points, "conventional_model_dbc"), "s-", markersize=3,
                  label="conventional, model")
        for row in transistors:
            where = float(row[variable])
            axes.plot([where], [float(row["stage_model_dbc"])], "*", color="tab:red", markersize=9,
                      label="stage, transistors")
            if row["conventional_model_dbc"] not in ("", "nan"):
                axes.plot([where], [float(row["conventional_model_dbc"])], "*", color="tab:purple",
                          markersize=9, label="conventional, transistors")
        axes.axhline(THD_LIMIT, color="tab:red", linewidth=1)
        axes.set_xlabel(label)
        axes.set_ylabel("THD (dBc)")
        axes.grid(alpha=0.3)
        if index == 0:
            axes.legend(fontsize=6)
    plot.subplots_adjust(wspace=0.35, left=0.1, right=0.97)
    save(plot, out / "model_sweep.png")


def main(argv=None):
    parser = argparse.ArgumentParser(description="datasheet figures from the recorded results")
    parser.add_argument("--data", default="doc/data")
    parser.add_argument("--out", default="doc")
    args = parser.parse_args(argv)
    data, out = Path(args.data), Path(args.out)
    drawings = [
        ("spectrum.csv", lambda: spectrum(data, out)),
        ("sweep_vdd.csv", lambda: sweep(data, out, "sweep_vdd", "vdd_v", "Supply (V)")),
        ("sweep_temp.csv", lambda: sweep(data, out, "sweep_temp", "temp_c", "Temperature (C)")),
        ("box.csv", lambda: box(data, out)),
        ("mismatch.csv", lambda: mismatch(data, out)),
        ("noise_density.csv", lambda: noise(data, out)),
        ("power_split.csv", lambda: power(data, out)),
        ("wakeup.csv", lambda: wakeup(data, out)),
        ("model_sweep.csv", lambda: model_sweep(data, out)),
    ]
    for name, draw in drawings:
        if (data / name).is_file():
            draw()
        else:
            print(f"plots: no {data / name}, its figure is left out", file=sys.stderr)
    return 0


if __name__ == "__main__":
    sys.exit(main())
