#!/usr/bin/env python3
"""Records of the fitted model: frequency over temperature in 1 C steps, and the count of a
1 ms timer, at every corner and range and at both supply ends.

Usage: model_records.py RUNS OUT. RUNS holds the model bench's run folders
(<corner>_range_<range>/ with model_card.spice and command.log); OUT gets model_sweep.csv
and the two plots.
"""

import csv
import re
import subprocess
import sys
import tempfile
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
OSDI = ROOT / "build/model/kumosc.osdi"
CORNERS = ["tt", "ss_cold", "ff_hot"]
RANGES = [0, 1]
SUPPLIES = [2.7, 3.6]
TEMPS = np.arange(-40, 86)
WINDOW = 1e-3


class RecordError(Exception):
    pass


def runs(folder):
    """Model card and error_pct of each corner and range."""
    found = {}
    for corner in CORNERS:
        for high in RANGES:
            named = [folder / f"{corner}_range_{high}", folder / f"{corner}_range_{float(high)}"]
            run = next((path for path in named if path.is_dir()), named[0])
            card, log = run / "model_card.spice", run / "command.log"
            if not card.is_file() or not log.is_file():
                raise RecordError(f"no model bench run in {run}")
            error = re.search(r"^error_pct = (\S+)$", log.read_text(), re.M)
            if not error:
                raise RecordError(f"{log} gives no error_pct")
            found[corner, high] = (card.read_text(), float(error.group(1)))
    return found


def periods(card, vdd, high):
    """Periods of the model's phase node in 1 ms at each temperature."""
    control = [f"pre_osdi {OSDI}"]
    for temp in TEMPS:
        # the phase node's derivative is the frequency, so the integral needs no fine step
        control += [f"option temp = {temp}", f"tran 10u {WINDOW} uic",
                    "let periods = nmodel#phase[length(time) - 1] * 1e6",
                    f'echo "count {temp} $&periods"', "destroy all"]
    deck = (f"* model records\n{card}\nVsupply vdd 0 {vdd}\nVrange range 0 {high * vdd}\n"
            "Nmodel vdd 0 range clk kumosc_fitted\nCload clk 0 50f\n"
            ".control\n" + "\n".join(control) + "\n.endc\n.end\n")
    with tempfile.TemporaryDirectory() as scratch:
        path = Path(scratch) / "records.sp"
        path.write_text(deck)
        done = subprocess.run(["ngspice", "-b", path.name], cwd=scratch, capture_output=True,
                              text=True)
    counts = {}
    for line in done.stdout.splitlines():
        words = line.split()
        if len(words) == 3 and words[0] == "count":
            counts[int(words[1])] = float(words[2])
    if done.returncode or sorted(counts) != list(TEMPS):
        raise RecordError(f"ngspice gave {len(counts)} of {len(TEMPS)} points "
                          f"(exit {done.returncode}): {done.stderr[-300:]}")
    return np.array([counts[temp] for temp in TEMPS])


def plot(rows, errors, out):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    colours = {"tt": "tab:blue", "ss_cold": "tab:orange", "ff_hot": "tab:green"}
    styles = {2.7: "-", 3.6: "--"}
    for name, column, label, scale in (
            ("model_sweep", "freq_mhz", "frequency (MHz)", None),
            ("timer_count", "count_error_pct", "1 ms timer count against 27 C (%)", None)):
        figure, axes = plt.subplots(1, 2, figsize=(9, 3.6), sharex=True)
        for high, axis in zip(RANGES, axes):
            for corner in CORNERS:
                for vdd in SUPPLIES:
                    part = [row for row in rows if row["corner"] == corner
                            and row["range"] == high and row["vdd"] == vdd]
                    temp = np.array([row["temp"] for row in part])
                    value = np.array([row[column] for row in part])
                    axis.plot(temp, value, styles[vdd], color=colours[corner], lw=1,
                              label=f"{corner} {vdd} V")
                    band = errors[corner, high]
                    if column == "freq_mhz":
                        spread = value * band / 100
                    else:
                        spread = np.full_like(value, band)
                    axis.fill_between(temp, value - spread, value + spread,
                                      color=colours[corner], alpha=0.12, lw=0)
            axis.set_title(f"{'high' if high else 'low'} range")
            axis.set_xlabel("temperature (C)")
            axis.grid(alpha=0.3)
        axes[0].set_ylabel(label)
        axes[1].legend(fontsize=7, ncol=2)
        figure.suptitle("fitted Verilog-A model; shaded: the model's error against the extracted "
                        "circuit (model bench)", fontsize=8)
        figure.tight_layout()
        figure.savefig(out / f"{name}.png", dpi=90)
        plt.close(figure)


def main():
    if len(sys.argv) != 3:
        sys.exit(__doc__)
    folder, out = Path(sys.argv[1]), Path(sys.argv[2])
    if not OSDI.is_file():
        raise RecordError(f"no {OSDI}; run make model")
    out.mkdir(parents=True, exist_ok=True)
    found = runs(folder)
    rows = []
    for (corner, high), (card, _) in found.items():
        for vdd in SUPPLIES:
            count = periods(card, vdd, high)
            middle = count[list(TEMPS).index(27)]
            for temp, value in zip(TEMPS, count):
                rows.append({"corner": corner, "range": high, "vdd": vdd, "temp": int(temp),
                             "freq_mhz": value / WINDOW / 1e6, "count_1ms": int(value),
                             "count_error_pct": (value / middle - 1) * 100})
    with open(out / "model_sweep.csv", "w", newline="") as handle:
        handle.write("# generated by tools/model_records.py (make records) from the model bench's "
                     "fitted cards; error_pct per corner and range in model_error.csv\n")
        writer = csv.DictWriter(handle, fieldnames=list(rows[0]))
        writer.writeheader()
        for row in rows:
            writer.writerow({key: f"{value:.6g}" if isinstance(value, float) else value
                             for key, value in row.items()})
    with open(out / "model_error.csv", "w") as handle:
        handle.write("# generated by tools/model_records.py (make records): the model bench's "
                     "error_pct, the model's band\ncorner,range,error_pct\n")
        for (corner, high), (_, error) in found.items():
            handle.write(f"{corner},{high},{error:.4g}\n")
    plot(rows, {key: error for key, (_, error) in found.items()}, out)
    worst = {}
    for row in rows:
        key = (row["corner"], row["range"])
        worst[key] = max(worst.get(key, 0.0), abs(row["count_error_pct"]))
    for (corner, high), value in worst.items():
        print(f"{corner} range {high}: 1 ms count within {value:.3f}% of 27 C over -40 to 85 C "
              f"at 2.7 and 3.6 V, model error {found[corner, high][1]:.3f}%")


if __name__ == "__main__":
    try:
        main()
    except RecordError as problem:
        sys.exit(f"model records: {problem}")
