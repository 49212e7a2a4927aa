#!/usr/bin/env python3
"""Clock figures from the kumosc waveforms that the benches write with wrdata."""

import argparse
import os
import sys
import warnings
from pathlib import Path

import numpy as np

PERIODS = 10
STEADY_PERIODS = 1
SETTLE_TOLERANCE = 0.02
FINAL_PERIODS = 5
HYSTERESIS = 0.1
SHORT_PULSE = 0.4
PLATEAU = np.linspace(0.25, 0.75, 21)

TEMPERATURES = {"clk_-40.txt": -40.0, "clk_-10.txt": -10.0, "clk_27.txt": 27.0,
                "clk_55.txt": 55.0, "clk_85.txt": 85.0}
SUPPLIES = {"clk_2.7.txt": 2.7, "clk_3.15.txt": 3.15, "clk_3.6.txt": 3.6}


class MeasureError(Exception):
    pass


def read_wrdata(path, names, exact=False):
    """Return time and one column per name from a `wrdata FILE v(a) v(b) ...` file.

    Extra column pairs after the named ones are ignored unless exact is set.
    """
    try:
        with warnings.catch_warnings():
            warnings.simplefilter("ignore")
            data = np.loadtxt(path, ndmin=2)
    except ValueError as error:
        raise MeasureError(f"{path}: not a numeric table ({error})") from None
    width = data.shape[1]
    if data.shape[0] < 2 or width < 2 * len(names) or width % 2 or (exact and width != 2 * len(names)):
        raise MeasureError(f"{path}: expected time/value column pairs for {', '.join(names)}, "
                           f"found {data.shape[0]} rows of {data.shape[1]} columns")
    if not np.all(np.isfinite(data)):
        raise MeasureError(f"{path}: contains nan or inf")
    time = data[:, 0]
    if any(not np.array_equal(time, data[:, 2 * k]) for k in range(len(names))) \
            or np.any(np.diff(time) < 0):
        raise MeasureError(f"{path}: time columns disagree or run backwards")
    return time, [data[:, 2 * k + 1] for k in range(len(names))]


def load(path):
    """Return time, clk and vdd from a `wrdata FILE v(clk) v(vdd)` file."""
    time, (clk, vdd) = read_wrdata(path, ("v(clk)", "v(vdd)"))
    return time, clk, vdd


def crossings(time, clk, vdd):
    """Rising and falling times of CLK through VDD/2, interpolated between samples.

    An edge counts only once CLK has gone HYSTERESIS * VDD past the threshold, so
    noise at the threshold gives no extra edges. Its time is the last VDD/2 crossing
    before that, and rising and falling edges strictly alternate.
    """
    offset = clk - 0.5 * vdd
    zone = np.where(offset > HYSTERESIS * vdd, 1, np.where(offset < -HYSTERESIS * vdd, -1, 0))
    known = np.flatnonzero(zone)
    change = np.flatnonzero(np.diff(zone[known]))
    entered = known[change + 1]
    rising = zone[entered] > 0
    if entered.size == 0:
        return np.empty(0), np.empty(0)

    sign_change = np.flatnonzero((offset[:-1] < 0) != (offset[1:] < 0))
    i = sign_change[np.searchsorted(sign_change, entered) - 1]
    fraction = offset[i] / (offset[i] - offset[i + 1])
    edge = time[i] + fraction * (time[i + 1] - time[i])
    return edge[rising], edge[~rising]


def last_periods(time, clk, vdd, count=STEADY_PERIODS):
    """Edges of the last `count` full periods, which may start on either kind of edge.

    Returns the edges that bound the periods, the opposite edge inside each period,
    and whether the periods start on a rising edge. Periods bounded by falling edges
    let the benches record one and a half periods instead of two.
    """
    rise, fall = crossings(time, clk, vdd)
    edges = np.sort(np.concatenate([rise, fall]))
    if edges.size < 2 * count + 1:
        raise MeasureError(f"only {max((edges.size - 1) // 2, 0)} full periods, {count} needed")
    edges = edges[-2 * count - 1:]
    return edges[0::2], edges[1::2], bool(np.isin(edges[0], rise))


def clock(time, clk, vdd):
    """Frequency in MHz, duty cycle and swing in percent over the last full periods."""
    bounds, inner, rising = last_periods(time, clk, vdd)
    span = bounds[-1] - bounds[0]
    freq_mhz = (bounds.size - 1) / span * 1e-6
    first = np.sum(inner - bounds[:-1])
    duty_pct = (first if rising else span - first) / span * 100

    first_times = (bounds[:-1, None] + (inner - bounds[:-1])[:, None] * PLATEAU).ravel()
    second_times = (inner[:, None] + (bounds[1:] - inner)[:, None] * PLATEAU).ravel()
    high_times, low_times = (first_times, second_times) if rising else (second_times, first_times)
    high = np.interp(high_times, time, clk).mean()
    low = np.interp(low_times, time, clk).mean()
    supply = np.interp(np.concatenate([high_times, low_times]), time, vdd).mean()
    swing_pct = (high - low) / supply * 100
    return {"freq_mhz": freq_mhz, "duty_pct": duty_pct, "swing_pct": swing_pct}


def active_low_pulses(time, line, vdd):
    """Start and end of each whole low pulse of an active-low line, through VDD/2."""
    rise, fall = crossings(time, line, vdd)
    if fall.size and rise.size:
        rise = rise[rise > fall[0]]
        fall = fall[:rise.size]
    return fall, rise


def latch(time, columns, vdd):
    """Widest set or reset pulse and the longest time both are low, in ns.

    The restorer sets its latch with SETN low and resets it with RESETN low. Each
    must be a short pulse, and the two must never be low together.
    """
    pulses = [active_low_pulses(time, line, vdd) for line in columns]
    for name, (start, end) in zip(("set", "reset"), pulses):
        if start.size < STEADY_PERIODS:
            raise MeasureError(f"only {start.size} whole {name} pulses, {STEADY_PERIODS} needed")
    (set_start, set_end), (reset_start, reset_end) = pulses
    widths = np.concatenate([set_end - set_start, reset_end - reset_start])
    together = (np.minimum(set_end[:, None], reset_end[None, :])
                - np.maximum(set_start[:, None], reset_start[None, :]))
    return {"pulse_max_ns": widths.max() * 1e9,
            "overlap_ns": max(together.max(), 0.0) * 1e9}


def load_latch(path):
    """Return time, [setn, resetn] and vdd from `wrdata FILE v(setn) v(resetn) v(vdd)`."""
    time, (setn, resetn, vdd) = read_wrdata(path, ("v(setn)", "v(resetn)", "v(vdd)"), exact=True)
    return time, [setn, resetn], vdd


def frequency(folder):
    figures = clock(*load(folder / "clk.txt"))
    figures.update(latch(*load_latch(folder / "latch.txt")))
    return figures


def spread(folder):
    temps = np.array(list(TEMPERATURES.values()))
    results = [clock(*load(folder / name)) for name in TEMPERATURES]
    freqs = np.array([result["freq_mhz"] for result in results])
    duties = np.array([result["duty_pct"] for result in results])
    reference = freqs[temps == 27.0][0]
    slope = np.polyfit(temps, freqs, 1)[0]
    return {"spread_pct": np.ptp(freqs) / reference * 100,
            "slope_ppm": slope / reference * 1e6,
            "duty_min_pct": duties.min(),
            "duty_max_pct": duties.max()}


def supply(folder):
    results = {volts: clock(*load(folder / name)) for name, volts in SUPPLIES.items()}
    freqs = np.array([result["freq_mhz"] for result in results.values()])
    return {"change_pct": np.ptp(freqs) / results[3.15]["freq_mhz"] * 100,
            "duty_low_pct": results[2.7]["duty_pct"],
            "duty_high_pct": results[3.6]["duty_pct"]}


def settle_time(time, clk, vdd):
    """Time from t = 0 after which every full period is within tolerance of the final one."""
    rise, _ = crossings(time, clk, vdd)
    periods = np.diff(rise)
    if periods.size < PERIODS:
        raise MeasureError(f"only {periods.size} full periods, at least {PERIODS} needed")

    final = periods[-FINAL_PERIODS:].mean()
    outside = np.flatnonzero(np.abs(periods / final - 1) > SETTLE_TOLERANCE)
    first_good = outside[-1] + 1 if outside.size else 0
    if first_good == periods.size:
        raise MeasureError("the last period is outside the tolerance, so the clock never settled")
    if periods.size - first_good < PERIODS:
        raise MeasureError(f"only {periods.size - first_good} periods after settling, "
                           f"{PERIODS} needed")
    return rise[first_good]


def startup_pulses(time, clk, vdd):
    """Shortest CLK high or low time during start-up, and when CLK is fit to clock logic.

    short_until_us is the end of the last pulse shorter than SHORT_PULSE of the final period,
    or the first edge when no pulse is that short.
    """
    rise, fall = crossings(time, clk, vdd)
    periods = np.diff(rise)
    if periods.size < FINAL_PERIODS:
        raise MeasureError(f"only {periods.size} full periods, at least {FINAL_PERIODS} needed")
    final = periods[-FINAL_PERIODS:].mean()
    edges = np.sort(np.concatenate([rise, fall]))
    pulses = np.diff(edges)
    short = np.flatnonzero(pulses < SHORT_PULSE * final)
    until = edges[short[-1] + 1] if short.size else edges[0]
    return {"min_pulse_ns": pulses.min() * 1e9, "min_pulse_pct": pulses.min() / final * 100,
            "short_until_us": until * 1e6}


def startup(folder):
    waveform = load(folder / "startup.txt")
    figures = {"settle_us": settle_time(*waveform) * 1e6}
    figures.update(startup_pulses(*waveform))
    return figures


def event_time(path):
    """First time a `wrdata FILE v(x)` signal crosses halfway between its first and last values."""
    time, (signal,) = read_wrdata(path, ("v(event)",), exact=True)
    middle = (signal[0] + signal[-1]) / 2
    if abs(signal[-1] - signal[0]) < 0.05:
        raise MeasureError(f"{path}: the signal never changes, so there is no event")
    past = np.flatnonzero((signal - middle) * np.sign(signal[-1] - signal[0]) >= 0)[0]
    if past == 0:
        return time[0]
    fraction = (middle - signal[past - 1]) / (signal[past] - signal[past - 1])
    return time[past - 1] + fraction * (time[past] - time[past - 1])


def disturbance(time, clk, vdd, event):
    """Shortest CLK pulse against the shorter period, and the recovery time after an event.

    A pulse is a high or a low time. Pulses count from one and a half microseconds
    before the event, after the start-up of the run has settled. The recovery time
    runs from the event until every later period is within tolerance of the final one.
    """
    rise, fall = crossings(time, clk, vdd)
    before = np.diff(rise[rise < event])
    after = np.diff(rise[rise > event])
    if before.size < 3 or after.size < PERIODS:
        raise MeasureError(f"{before.size} periods before the event and {after.size} after, "
                           f"3 and {PERIODS} needed")
    final = after[-FINAL_PERIODS:].mean()
    outside = np.flatnonzero(np.abs(after / final - 1) > SETTLE_TOLERANCE)
    first_good = outside[-1] + 1 if outside.size else 0
    if after.size - first_good < FINAL_PERIODS:
        raise MeasureError("the clock had not settled again by the end of the run")
    recover = rise[rise > event][first_good] - event if outside.size else 0.0

    edges = np.sort(np.concatenate([rise, fall]))
    pulses = np.diff(edges[edges > event - 1.5e-6])
    shorter = min(before[-3:].mean(), final)
    return {"min_pulse_pct": pulses.min() / shorter * 100, "recover_us": recover * 1e6,
            "freq_before_mhz": 1e-6 / before[-3:].mean(), "freq_after_mhz": 1e-6 / final}


def step(folder):
    return disturbance(*load(folder / "clk.txt"), event_time(folder / "event.txt"))


COMMANDS = {"frequency": frequency, "spread": spread, "supply": supply, "startup": startup,
            "step": step}


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("command", choices=COMMANDS)
    parser.add_argument("--dir", default=os.environ.get("SIGNOFF_DIR"),
                        help="run folder with the waveforms (default: $SIGNOFF_DIR)")
    args = parser.parse_args(argv)
    if not args.dir:
        parser.error("no run folder: set SIGNOFF_DIR or pass --dir")

    # Print nothing until every figure is known, so a failure leaves no partial result.
    try:
        figures = COMMANDS[args.command](Path(args.dir))
    except (MeasureError, OSError) as error:
        sys.exit(f"measure {args.command}: {error}")
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    main()
