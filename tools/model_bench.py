#!/usr/bin/env python3
"""Model bench: fit the Verilog-A model to block runs at one corner, then compare it with the
whole extracted circuit at five temperatures at the corner's own supply.

The model's coefficients come only from the bias blocks with the mirror and from the ring with
the restorer on a fed current. The whole-circuit runs are compared with the model and never
fitted to. Prints error_pct (worst frequency error, the model row), idd_error_pct (worst supply
current error) and the fitted coefficients.
"""

import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import measure  # noqa: E402
import model_fit  # noqa: E402

ROOT = Path(__file__).resolve().parents[1]
TEMPS = [-40.0, -10.0, 27.0, 55.0, 85.0]
SUPPLIES = [2.7, 3.3, 3.6]
VRING_HOLD = 0.6
# ring points: the feed that the bias gives at three temperatures, and two more at 27 C
RING_TEMPS = [-40.0, 27.0, 85.0]
RING_SPAN = [0.7, 1.4]
# the model and the extracted circuit are simulated with the same step and settling
CONSISTENCY = 1e-3


class BenchError(Exception):
    pass


def environment():
    try:
        names = ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_VDD", "SIGNOFF_RANGE")
        values = {name: os.environ[name] for name in names}
    except KeyError as missing:
        raise BenchError(f"{missing.args[0]} is not set; run this through signoff") from None
    return (Path(values["SIGNOFF_HEADER"]), Path(values["SIGNOFF_NETLIST"]),
            Path(values["SIGNOFF_DIR"]), float(values["SIGNOFF_VDD"]),
            int(float(values["SIGNOFF_RANGE"])))


def spice(folder, name, text):
    """Write a deck, run ngspice on it in the run folder, and return its output."""
    deck = folder / f"{name}.sp"
    deck.write_text(text)
    done = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, capture_output=True,
                          text=True)
    log = done.stdout + done.stderr
    (folder / f"{name}.log").write_text(log)
    # a singular matrix that gmin stepping then gets past is only a warning; a point that
    # does not converge ends in one of these
    stops = [line for line in log.splitlines()
             if re.search(r"^\s*error|timestep too small|aborted|iteration limit|no convergence",
                          line, re.I)]
    if done.returncode or stops:
        raise BenchError(f"ngspice failed on {deck}: {stops[:1] or done.returncode}")
    return log


def opening(header, netlist, title, params):
    lines = [f"* {title}", f".include {header}", f".include {netlist}"]
    lines += [f".param {key}={value:.9g}" for key, value in params.items()]
    return "\n".join(lines) + "\n"


def bias_runs(folder, header, netlist, vdd, high):
    """Master unit currents, ring feed, ILIM and supply current over temperature and supply."""
    control = ["set num_threads=1"]
    for temp in TEMPS:
        for supply in SUPPLIES:
            control += [f"alterparam vdd = {supply}", "reset", f"option temp = {temp}", "op",
                        "let idd = -i(vsupply)", "let const = i(vconstant)",
                        "let ctat = i(vctat)", "let feed = i(vring)", "let limit = i(vilim)",
                        f'echo "bias {temp} {supply} $&const $&ctat $&feed $&limit $&idd"']
    text = opening(header, netlist, "model fit: bias blocks and mirror",
                   {"vdd": vdd, "range": high, "vring_hold": VRING_HOLD})
    text += f".include {ROOT / 'benches/model_bias.spice'}\n"
    text += ".control\n" + "\n".join(control) + "\n.endc\n.end\n"
    bias = model_fit.table(spice(folder, "bias", text), 7, "bias")
    if len(bias) != len(TEMPS) * len(SUPPLIES):
        raise BenchError(f"{len(bias)} bias points, {len(TEMPS) * len(SUPPLIES)} expected")
    return bias


def ring_points(bias, vdd):
    here = bias[np.isclose(bias[:, 1], vdd)]
    if len(here) != len(TEMPS):
        raise BenchError(f"the bias runs hold {len(here)} points at {vdd} V, {len(TEMPS)} expected")
    points = [(temp, feed, limit) for temp, _, _, _, feed, limit, _ in here if temp in RING_TEMPS]
    middle = points[RING_TEMPS.index(27.0)]
    points += [(27.0, factor * middle[1], middle[2]) for factor in RING_SPAN]
    return points


def ring_runs(folder, header, netlist, vdd, high, points):
    """Frequency, mean VRING and restorer supply current of the ring on each fed current."""
    # the steady benches' settling and window, the window stretched for the points fed below
    # the 27 C feed
    nominal = points[RING_TEMPS.index(27.0)][1]
    control = ["set num_threads=1"]
    for index, (temp, feed, limit) in enumerate(points):
        control += [f"alterparam ifeed = {feed:.9g}", f"alterparam ilim = {limit:.9g}", "reset",
                    f"option temp = {temp}",
                    f"let tstop = tsettle + twindow * {max(1.0, nominal / feed):.9g}",
                    "tran 2n $&tstop $&tsettle",
                    f"wrdata ring_{index}.txt v(clk) v(vdd) v(vring) i(vsupply)"]
    text = opening(header, netlist, "model fit: ring and restorer on a fed current",
                   {"vdd": vdd, "range": high, "ifeed": points[0][1], "ilim": points[0][2]})
    text += f".include {ROOT / 'benches/model_ring.spice'}\n{timing()}\n"
    text += ".control\n" + "\n".join(control) + "\n.endc\n.end\n"
    spice(folder, "ring", text)
    rows = []
    for index, (temp, feed, _) in enumerate(points):
        time, (clk, supply, vring, current) = measure.read_wrdata(
            folder / f"ring_{index}.txt", ("v(clk)", "v(vdd)", "v(vring)", "i(vsupply)"), exact=True)
        freq = measure.clock(time, clk, supply)["freq_mhz"] * 1e6
        start, end = whole_periods(time, clk, supply)
        rows.append([temp, feed, freq, mean(time, vring, start, end),
                     -mean(time, current, start, end)])
    return np.array(rows)


def whole_periods(time, clk, supply):
    bounds, _, _ = measure.last_periods(time, clk, supply)
    return bounds[0], bounds[-1]


def mean(time, signal, start, end):
    inside = (time >= start) & (time <= end)
    keep = np.concatenate([[start], time[inside], [end]])
    values = np.interp(keep, time, signal)
    return np.trapezoid(values, keep) / (end - start)


def timing():
    """The steady benches' tsettle and twindow (benches/start.spice)."""
    lines = [line for line in (ROOT / "benches/start.spice").read_text().splitlines()
             if line.startswith(".csparam ")]
    if len(lines) != 2:
        raise BenchError(f"benches/start.spice holds {len(lines)} .csparam lines, 2 expected")
    return "\n".join(lines)


def translated_start():
    """The steady benches' start, with hierarchical names as the top's flat extraction has them."""
    text = (ROOT / "benches/start.spice").read_text()
    return re.sub(r"v\(xdut\.([\w.]+)\)",
                  lambda match: "v(xdut." + match.group(1).replace(".", "_") + ")", text)


def fixture():
    text = (ROOT / "benches/fixture.spice").read_text()
    return "\n".join(line for line in text.splitlines()
                     if not line.lower().startswith(".include cells/"))


def steady(folder, files):
    """Frequency and mean supply current at each temperature from wrdata files."""
    results = []
    for temp in TEMPS:
        time, (clk, supply, current) = measure.read_wrdata(
            folder / files.format(temp=int(temp)), ("v(clk)", "v(vdd)", "i(vsupply)"), exact=True)
        freq = measure.clock(time, clk, supply)["freq_mhz"] * 1e6
        start, end = whole_periods(time, clk, supply)
        results.append((freq, -mean(time, current, start, end)))
    return np.array(results)


def circuit_runs(folder, header, netlist, vdd, high):
    control = ["set num_threads=1", "let tstop = tsettle + twindow"]
    for temp in TEMPS:
        control += ["reset", f"option temp = {temp}", "tran 2n $&tstop $&tsettle",
                    f"wrdata circuit_{int(temp)}.txt v(clk) v(vdd) i(vsupply)"]
    text = opening(header, netlist, "model bench: whole extracted circuit", {"vdd": vdd, "range": high})
    text += fixture() + "\n" + translated_start() + "\nVsupply vsrc 0 {vdd}\n"
    text += ".control\n" + "\n".join(control) + "\n.endc\n.end\n"
    spice(folder, "circuit", text)
    return steady(folder, "circuit_{temp}.txt")


def model_runs(folder, params, vdd, high, freqs):
    control = ["set num_threads=1"]
    for temp, freq in zip(TEMPS, freqs):
        period = 1 / freq
        control += ["reset", f"option temp = {temp}",
                    f"tran {period / 400:.6g} {12 * period:.6g} {2 * period:.6g} uic",
                    f"wrdata model_{int(temp)}.txt v(clk) v(vdd) i(vsupply)"]
    text = "* model bench: the compiled Verilog-A model\n"
    text += f".param vdd={vdd} range={high}\n{model_fit.model_card(params)}\n"
    text += "Vsupply vdd 0 {vdd}\nVrange range 0 {range*vdd}\nNmodel vdd 0 range clk kumosc_fitted\n"
    text += "Cload clk 0 50f\n"
    text += ".control\n" + "\n".join(control) + "\n.endc\n.end\n"
    spice(folder, "model", text)
    return steady(folder, "model_{temp}.txt")


def main():
    header, netlist, folder, vdd, high = environment()
    bias = bias_runs(folder, header, netlist, vdd, high)
    ring = ring_runs(folder, header, netlist, vdd, high, ring_points(bias, vdd))
    params = model_fit.fit(bias, ring, high, vdd)
    (folder / "model_card.spice").write_text(model_fit.model_card(params) + "\n")

    circuit = circuit_runs(folder, header, netlist, vdd, high)
    predicted, _ = model_fit.predict(params, np.array(TEMPS), vdd, high)
    model = model_runs(folder, params, vdd, high, predicted)

    # the compiled model must give the fit's own equations
    off = np.abs(model[:, 0] / predicted - 1)
    if off.max() > CONSISTENCY:
        raise BenchError(f"the compiled model's frequency is {off.max() * 100:.3f}% away from the "
                         "fit's equations")

    error = (model[:, 0] / circuit[:, 0] - 1) * 100
    idd_error = (model[:, 1] / circuit[:, 1] - 1) * 100
    for temp, (freq, idd), (mfreq, midd), err in zip(TEMPS, circuit, model, error):
        print(f"T {temp:+.0f} C: circuit {freq / 1e6:.5f} MHz {idd * 1e6:.3f} uA, "
              f"model {mfreq / 1e6:.5f} MHz {midd * 1e6:.3f} uA, error {err:+.3f}%")
    print("fitted: " + ", ".join(f"{key} {value:.6g}" for key, value in params.items()))
    print(f"error_pct = {np.abs(error).max():.6g}")
    print(f"idd_error_pct = {np.abs(idd_error).max():.6g}")


if __name__ == "__main__":
    try:
        main()
    except (BenchError, model_fit.FitError, measure.MeasureError) as problem:
        sys.exit(f"model bench: {problem}")
