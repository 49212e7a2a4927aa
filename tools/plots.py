#!/usr/bin/env python3
"""The datasheet's plots, from a whole sign-off run of the oscillator and the model's records.

Usage: plots.py RUN RECORDS OUT. RUN is the folder of `signoff run signoff/kumosc.toml`
(build/signoff/kumosc), RECORDS the folder that `make records` writes (doc/records).
"""

import csv
import re
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import measure  # noqa: E402

import matplotlib  # noqa: E402

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

CORNERS = ["tt", "ss_cold", "ff_hot"]
COLOURS = {"tt": "tab:blue", "ss_cold": "tab:orange", "ff_hot": "tab:green",
           "sf": "tab:purple", "fs": "tab:red"}
RANGE_NAMES = {0: "low range", 1: "high range"}
KEYS = ("vdd", "temp", "range", "sample")


class PlotError(Exception):
    pass


def points(folder):
    """Each run folder of a bench with its corner and the values in its name."""
    if not folder.is_dir():
        raise PlotError(f"no run folder {folder}")
    found = []
    for run in sorted(folder.iterdir()):
        if not run.is_dir():
            continue
        parts = re.split(r"_(vdd|temp|range|sample)_", run.name)
        where = {"corner": parts[0]}
        for key, value in zip(parts[1::2], parts[2::2]):
            where[key] = float(value)
        found.append((where, run))
    if not found:
        raise PlotError(f"{folder} holds no runs")
    return found


def figure_of(log, name):
    match = re.search(rf"^{name} = (\S+)$", log.read_text(), re.M)
    if not match:
        raise PlotError(f"{log} gives no {name}")
    return float(match.group(1))


def save(figure, out, name):
    figure.tight_layout()
    figure.savefig(out / f"{name}.png", dpi=90)
    plt.close(figure)


def ranges(figure, axes, xlabel, ylabel, note, legend=7, columns=1):
    """Titles, labels and the legend of a low-range and high-range pair of axes."""
    for high, axis in enumerate(axes):
        axis.set_title(RANGE_NAMES[high])
        axis.set_xlabel(xlabel)
        axis.grid(alpha=0.3)
    axes[0].set_ylabel(ylabel)
    axes[1].legend(fontsize=legend, ncol=columns)
    figure.suptitle(note, fontsize=8)


def frequency_temperature(run, records, out):
    """Extracted circuit (spread bench) and the model's 1 C sweep at both supply ends."""
    sweep = list(csv.DictReader(line for line in open(records / "model_sweep.csv")
                                if not line.startswith("#")))
    figure, axes = plt.subplots(1, 2, figsize=(9, 3.8))
    for where, folder in points(run / "spread"):
        if where["corner"] not in CORNERS:
            continue
        axis = axes[int(where["range"])]
        temps = list(measure.TEMPERATURES.values())
        freqs = [measure.clock(*measure.load(folder / name))["freq_mhz"]
                 for name in measure.TEMPERATURES]
        marker = "o" if where["vdd"] < 3 else "s"
        axis.plot(temps, freqs, marker, color=COLOURS[where["corner"]], ms=4, mfc="none")
        part = [row for row in sweep if row["corner"] == where["corner"]
                and int(row["range"]) == int(where["range"]) and float(row["vdd"]) == where["vdd"]]
        axis.plot([float(row["temp"]) for row in part], [float(row["freq_mhz"]) for row in part],
                  "-" if where["vdd"] < 3 else "--", color=COLOURS[where["corner"]], lw=1,
                  label=f"{where['corner']} {where['vdd']:g} V")
    ranges(figure, axes, "temperature (C)", "CLK frequency (MHz)",
           "marks: extracted layout (spread bench; circles 2.7 V, squares 3.6 V); "
           "lines: fitted model", columns=2)
    save(figure, out, "frequency_temperature")


def frequency_supply(run, out):
    figure, axes = plt.subplots(1, 2, figsize=(9, 3.6))
    for where, folder in points(run / "supply"):
        axis = axes[int(where["range"])]
        supplies = sorted(float(name.stem[4:]) for name in folder.glob("clk_*.txt"))
        if not supplies:
            raise PlotError(f"{folder} holds no CLK records")
        freqs = np.array([measure.clock(*measure.load(folder / f"clk_{supply:g}.txt"))["freq_mhz"]
                          for supply in supplies])
        middle = freqs[np.argmin(np.abs(np.array(supplies) - 3.15))]
        axis.plot(supplies, (freqs / middle - 1) * 100, "o-", color=COLOURS[where["corner"]],
                  ms=3, lw=1,
                  alpha=0.4 + 0.3 * (where["temp"] + 40) / 125,
                  label=f"{where['corner']} {where['temp']:g} C")
    ranges(figure, axes, "VDD (V)", "frequency change from 3.15 V (%)",
           "extracted layout (supply bench)", legend=6, columns=3)
    save(figure, out, "frequency_supply")


def startup(run, out):
    runs = points(run / "startup")
    figure, axes = plt.subplots(len(runs), 1, figsize=(9, 1.4 * len(runs) + 0.6), sharex=True)
    for axis, (where, folder) in zip(np.atleast_1d(axes), runs):
        time, clk, vdd = measure.load(folder / "startup.txt")
        axis.plot(time * 1e6, vdd, color="0.6", lw=0.8)
        axis.plot(time * 1e6, clk, color=COLOURS.get(where["corner"], "k"), lw=0.6)
        settle = figure_of(folder / "post.log", "settle_us")
        short = figure_of(folder / "post.log", "short_until_us")
        axis.axvline(settle, color="k", ls=":", lw=0.8)
        axis.axvline(short, color="r", ls=":", lw=0.8)
        axis.set_ylabel("V")
        axis.set_title(f"{where['corner']}, {where.get('temp', 27):g} C: settled at {settle:.1f} us"
                       f" (black), last short pulse ends at {short:.1f} us (red)", fontsize=8)
    np.atleast_1d(axes)[-1].set_xlabel("time from the start of the 10 us supply ramp (us)")
    figure.suptitle("start-up, low range, extracted layout (start-up bench); grey: VDD", fontsize=8)
    save(figure, out, "startup")


def mismatch(run, out):
    freqs = [figure_of(folder / "post.log", "freq_mhz") for where, folder in points(run / "frequency")
             if "sample" in where]
    if len(freqs) < 2:
        raise PlotError("the frequency bench holds no mismatch samples")
    freqs = np.array(freqs)
    figure, axis = plt.subplots(figsize=(5, 3.2))
    axis.hist(freqs, bins=12, color="tab:blue", alpha=0.8)
    axis.set_xlabel("CLK frequency (MHz)")
    axis.set_ylabel("samples")
    axis.set_title(f"{len(freqs)} mismatch samples, tt, low range, 27 C, 3.3 V: sigma/mean "
                   f"{freqs.std(ddof=1) / freqs.mean() * 100:.2f}%", fontsize=8)
    save(figure, out, "mismatch")


def duty(run, skews, out):
    figure, axes = plt.subplots(1, 2, figsize=(9, 3.4), sharey=True)
    for folder in (run, skews):
        for where, point in points(folder / "spread"):
            axis = axes[int(where["range"])]
            low = figure_of(point / "post.log", "duty_min_pct")
            high = figure_of(point / "post.log", "duty_max_pct")
            label = f"{where['corner']}\n{where['vdd']:g} V"
            axis.plot([label, label], [low, high], "-", color=COLOURS.get(where["corner"], "k"),
                      lw=5, solid_capstyle="butt")
    for high, axis in enumerate(axes):
        axis.axhspan(40, 60, color="0.9", zorder=0)
        axis.set_ylim(35, 65)
        axis.set_title(RANGE_NAMES[high])
        axis.tick_params(axis="x", labelsize=7)
        axis.grid(alpha=0.3, axis="y")
    axes[0].set_ylabel("duty cycle over -40 to 85 C (%)")
    figure.suptitle("extracted layout (spread bench, and the skew configuration's sf and fs); "
                    "shaded: 40 to 60%", fontsize=8)
    save(figure, out, "duty")


def supply_current(run, out):
    """The model bench's lines: extracted circuit and model at five temperatures."""
    line = re.compile(r"^T ([+-]\d+) C: circuit (\S+) MHz (\S+) uA, model (\S+) MHz (\S+) uA")
    figure, axes = plt.subplots(1, 2, figsize=(9, 3.6))
    for where, folder in points(run / "model"):
        rows = [[float(value) for value in match.groups()]
                for match in map(line.match, (folder / "command.log").read_text().splitlines())
                if match]
        if len(rows) != 5:
            raise PlotError(f"{folder}/command.log holds {len(rows)} temperature lines, 5 expected")
        rows = np.array(rows)
        axis = axes[int(where["range"])]
        axis.plot(rows[:, 0], rows[:, 2], "o", color=COLOURS[where["corner"]], ms=4, mfc="none")
        axis.plot(rows[:, 0], rows[:, 4], "-", color=COLOURS[where["corner"]], lw=1,
                  label=where["corner"])
    ranges(figure, axes, "temperature (C)", "average supply current (uA)",
           "at each corner's own supply, 50 fF load; marks: extracted layout, lines: "
           "fitted model (model bench)")
    save(figure, out, "supply_current")


def main():
    if len(sys.argv) != 4:
        sys.exit(__doc__)
    run, records, out = (Path(name) for name in sys.argv[1:])
    spec = run / "spec"
    skews = run.parent / "kumosc_skews" / "spec"
    out.mkdir(parents=True, exist_ok=True)
    frequency_temperature(spec, records, out)
    frequency_supply(spec, out)
    startup(spec, out)
    mismatch(spec, out)
    duty(spec, skews, out)
    supply_current(spec, out)
    print(f"plots written to {out}")


if __name__ == "__main__":
    try:
        main()
    except (PlotError, measure.MeasureError, OSError) as problem:
        sys.exit(f"plots: {problem}")
