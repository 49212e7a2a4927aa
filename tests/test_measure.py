import os
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
SCRIPT = ROOT / "tools" / "measure.py"
sys.path.insert(0, str(SCRIPT.parent))

import measure  # noqa: E402

EDGE = 20e-9
STEP = 4e-9


def write_clock(path, rising, duty, vdd=3.3, low=0.05, high=None, stop=None, ramp=None, seed=1):
    """Write a trapezoid clock in wrdata form, with its VDD/2 crossings at known times.

    The levels are given at 3.3 V and scale with VDD, so the crossings stay put
    when VDD ramps. The sample grid is uneven on purpose.
    """
    rising = np.asarray(rising, dtype=float)
    period = np.diff(rising, append=rising[-1] + (rising[-1] - rising[-2]))
    high = 3.3 - low if high is None else high
    stop = rising[-1] + period[-1] if stop is None else stop

    corners = np.stack([rising - EDGE / 2, rising + EDGE / 2,
                        rising + duty * period - EDGE / 2, rising + duty * period + EDGE / 2], axis=1)
    levels = np.tile([low, high, high, low], (len(rising), 1)) / 3.3
    steps = STEP * (0.5 + np.random.default_rng(seed).random(int(2 * stop / STEP) + 10))
    time = np.concatenate([[0.0], np.cumsum(steps)])
    time = time[time <= stop]
    shape = np.interp(time, corners.ravel(), levels.ravel(), left=low / 3.3, right=low / 3.3)

    supply = np.full_like(time, vdd) if ramp is None else vdd * np.clip(time / ramp, 0, 1)
    np.savetxt(path, np.column_stack([time, shape * supply, time, supply]), fmt="%.8e")


def write_latch(path, set_starts, set_widths, reset_starts, reset_widths, vdd=3.3, stop=6e-6):
    """Write active-low set and reset lines in wrdata form, each low pulse given by its
    VDD/2 crossings; 1 ns edges on an uneven grid of about 0.4 ns."""
    steps = 0.4e-9 * (0.5 + np.random.default_rng(2).random(int(2 * stop / 0.4e-9) + 10))
    time = np.concatenate([[0.0], np.cumsum(steps)])
    time = time[time <= stop]
    lines = []
    for starts, widths in ((set_starts, set_widths), (reset_starts, reset_widths)):
        starts = np.asarray(starts, dtype=float)
        ends = starts + np.broadcast_to(np.asarray(widths, dtype=float), starts.shape)
        corners = np.stack([starts - 0.5e-9, starts + 0.5e-9, ends - 0.5e-9, ends + 0.5e-9], axis=1)
        levels = np.tile([vdd, 0.0, 0.0, vdd], (len(starts), 1))
        lines.append(np.interp(time, corners.ravel(), levels.ravel(), left=vdd, right=vdd))
    supply = np.full_like(time, vdd)
    np.savetxt(path, np.column_stack([time, lines[0], time, lines[1], time, supply]), fmt="%.10e")


def write_quiet_latch(folder, rising):
    """A 10 ns set pulse after each rising CLK edge and a 20 ns reset pulse half a period later."""
    rising = np.asarray(rising, dtype=float)
    half = np.diff(rising).mean() / 2
    write_latch(folder / "latch.txt", rising - 8e-9, 10e-9, rising + half - 8e-9, 20e-9,
                stop=rising[-1] + 2 * half)


def steady(freq_mhz, count=14, start=1e-6):
    return start + np.arange(count) / (freq_mhz * 1e6)


def run_cli(command, folder):
    return subprocess.run([sys.executable, str(SCRIPT), command], cwd=ROOT, capture_output=True,
                          text=True, env={**os.environ, "SIGNOFF_DIR": str(folder)})


def figures(stdout):
    pairs = (line.split(" = ") for line in stdout.splitlines() if " = " in line)
    return {name: float(value) for name, value in pairs}


def assert_fails(command, folder):
    result = run_cli(command, folder)
    assert result.returncode != 0
    assert figures(result.stdout) == {}
    assert result.stderr.strip()


# Frequency, duty and swing

@pytest.mark.parametrize("duty", [0.3, 0.7])
def test_frequency_known_wave(tmp_path, duty):
    write_clock(tmp_path / "clk.txt", steady(2.0), duty)
    write_quiet_latch(tmp_path, steady(2.0))
    result = run_cli("frequency", tmp_path)
    assert result.returncode == 0, result.stderr
    values = figures(result.stdout)
    assert set(values) == {"freq_mhz", "duty_pct", "swing_pct", "pulse_max_ns", "overlap_ns"}
    assert values["freq_mhz"] == pytest.approx(2.0, rel=1e-4)
    assert values["duty_pct"] == pytest.approx(duty * 100, abs=0.05)
    assert values["swing_pct"] == pytest.approx(3.2 / 3.3 * 100, abs=0.05)


def test_frequency_uses_last_period(tmp_path):
    slow = steady(0.5, count=6)
    fast = slow[-1] + 2e-6 + np.arange(11) * 1e-6
    write_clock(tmp_path / "clk.txt", np.concatenate([slow, fast]), 0.5)
    write_quiet_latch(tmp_path, fast)
    values = measure.frequency(tmp_path)
    assert values["freq_mhz"] == pytest.approx(1.0, rel=1e-4)


@pytest.mark.parametrize("duty", [0.3, 0.7])
def test_frequency_period_between_falling_edges(tmp_path, duty):
    rising = steady(2.0, count=3)
    write_clock(tmp_path / "clk.txt", rising, duty, stop=rising[-1] + (duty + 0.1) * 0.5e-6)
    write_quiet_latch(tmp_path, rising)
    values = measure.frequency(tmp_path)
    assert values["freq_mhz"] == pytest.approx(2.0, rel=1e-4)
    assert values["duty_pct"] == pytest.approx(duty * 100, abs=0.05)
    assert values["swing_pct"] == pytest.approx(3.2 / 3.3 * 100, abs=0.05)


def test_swing_ignores_edges_and_partial_swing(tmp_path):
    write_clock(tmp_path / "clk.txt", steady(4.0), 0.5, low=0.5, high=2.6)
    write_quiet_latch(tmp_path, steady(4.0))
    values = measure.frequency(tmp_path)
    assert values["swing_pct"] == pytest.approx(2.1 / 3.3 * 100, abs=0.05)


# Restorer latch: set and reset pulses

@pytest.mark.parametrize("set_width, reset_width", [(10e-9, 30e-9), (30e-9, 10e-9)])
def test_latch_pulse_width(tmp_path, set_width, reset_width):
    rising = steady(4.0)
    write_clock(tmp_path / "clk.txt", rising, 0.5)
    write_latch(tmp_path / "latch.txt", rising - 8e-9, set_width, rising + 117e-9, reset_width)
    result = run_cli("frequency", tmp_path)
    assert result.returncode == 0, result.stderr
    values = figures(result.stdout)
    assert values["pulse_max_ns"] == pytest.approx(30.0, abs=0.05)
    assert values["overlap_ns"] == 0.0


@pytest.mark.parametrize("order", [1, -1])
def test_latch_overlap_is_the_worst_one(tmp_path, order):
    # reset falls 6 ns before one set pulse ends and 3 ns before another, in either order
    starts = 1e-6 + np.arange(12) * 250e-9
    overlaps = np.full(12, -20e-9)
    overlaps[[3, 8][::order]] = [6e-9, 3e-9]
    write_latch(tmp_path / "latch.txt", starts, 15e-9, starts + 15e-9 - overlaps, 15e-9, stop=4.2e-6)
    values = measure.latch(*measure.load_latch(tmp_path / "latch.txt"))
    assert values["overlap_ns"] == pytest.approx(6.0, abs=0.05)
    assert values["pulse_max_ns"] == pytest.approx(15.0, abs=0.05)


def test_latch_missing_or_garbled(tmp_path):
    write_clock(tmp_path / "clk.txt", steady(2.0), 0.5)
    assert_fails("frequency", tmp_path)
    (tmp_path / "latch.txt").write_text("0 3.3 0 3.3\n1e-9 3.3 1e-9 3.3\n")
    assert_fails("frequency", tmp_path)
    (tmp_path / "latch.txt").write_text("0 3.3 0 3.3 0 3.3\n1e-9 x 1e-9 3.3 1e-9 3.3\n")
    assert_fails("frequency", tmp_path)
    (tmp_path / "latch.txt").write_text("0 3.3 0 3.3 0 3.3 0 3.3\n1e-9 3.3 1e-9 3.3 1e-9 3.3 1e-9 3.3\n")
    assert_fails("frequency", tmp_path)


def test_latch_too_few_pulses(tmp_path):
    rising = steady(4.0)
    write_clock(tmp_path / "clk.txt", rising, 0.5)
    # a set pulse in every period, and the one reset pulse after the end of the record
    write_latch(tmp_path / "latch.txt", rising[:5], 10e-9, [7e-6], 10e-9)
    assert_fails("frequency", tmp_path)


def test_noise_inside_hysteresis_adds_no_edges():
    time = np.linspace(0, 11.5e-6, 115001)
    phase = (time * 1e6) % 1
    clk = np.where(phase < 0.4, 3.3, 0.0)
    noisy = (phase > 0.6) & (phase < 0.7)
    clk[noisy] = 1.65 + 0.2 * np.sin(time[noisy] * 2e9)
    rise, fall = measure.crossings(time, clk, np.full_like(time, 3.3))
    assert rise.size == 11 and fall.size == 12
    assert np.allclose(np.diff(rise), 1e-6, rtol=1e-4)


# Temperature spread

SPREAD_FILES = ["clk_-40.txt", "clk_-10.txt", "clk_27.txt", "clk_55.txt", "clk_85.txt"]


@pytest.mark.parametrize("freqs, spread_pct, slope_ppm", [
    ([0.866, 0.926, 1.0, 1.056, 1.116], 25.0, 2000.0),
    ([1.134, 1.074, 1.0, 0.944, 0.884], 25.0, -2000.0),
    ([1.0, 1.05, 1.0, 0.9, 1.0], 15.0, None),
])
def test_spread(tmp_path, freqs, spread_pct, slope_ppm):
    for name, freq in zip(SPREAD_FILES, freqs):
        write_clock(tmp_path / name, steady(freq, count=12), 0.5)
    result = run_cli("spread", tmp_path)
    assert result.returncode == 0, result.stderr
    values = figures(result.stdout)
    assert values["spread_pct"] == pytest.approx(spread_pct, rel=1e-3)
    if slope_ppm is not None:
        assert values["slope_ppm"] == pytest.approx(slope_ppm, rel=1e-3)


@pytest.mark.parametrize("duties", [
    [0.42, 0.47, 0.5, 0.55, 0.58],
    [0.58, 0.55, 0.5, 0.47, 0.42],
])
def test_spread_duty_extremes(tmp_path, duties):
    for name, duty in zip(SPREAD_FILES, duties):
        write_clock(tmp_path / name, steady(1.0, count=12), duty)
    result = run_cli("spread", tmp_path)
    assert result.returncode == 0, result.stderr
    values = figures(result.stdout)
    assert values["duty_min_pct"] == pytest.approx(42.0, abs=0.05)
    assert values["duty_max_pct"] == pytest.approx(58.0, abs=0.05)


def test_spread_fails_on_one_missing_temperature(tmp_path):
    for name in SPREAD_FILES[:-1]:
        write_clock(tmp_path / name, steady(1.0, count=12), 0.5)
    assert_fails("spread", tmp_path)


# Supply sensitivity

@pytest.mark.parametrize("freqs, duties", [
    ([0.9, 1.0, 1.2], [0.4, 0.5, 0.6]),
    ([1.2, 1.0, 0.9], [0.6, 0.5, 0.4]),
])
def test_supply(tmp_path, freqs, duties):
    for name, vdd, freq, duty in zip(["clk_2.7.txt", "clk_3.15.txt", "clk_3.6.txt"],
                                     [2.7, 3.15, 3.6], freqs, duties):
        write_clock(tmp_path / name, steady(freq, count=12), duty, vdd=vdd)
    result = run_cli("supply", tmp_path)
    assert result.returncode == 0, result.stderr
    values = figures(result.stdout)
    assert values["change_pct"] == pytest.approx(30.0, rel=1e-3)
    assert values["duty_low_pct"] == pytest.approx(duties[0] * 100, abs=0.05)
    assert values["duty_high_pct"] == pytest.approx(duties[2] * 100, abs=0.05)


# Start-up

def startup_edges(settled):
    """Slow periods up to a 3% long one that ends at 23.43 us, then `settled` periods near 1 us."""
    periods = [3e-6, 2e-6, 1.3e-6, 1.1e-6, 1.03e-6, 1.015e-6] + [1e-6] * settled
    return 15e-6 + np.cumsum([0.0] + periods)


def test_startup_settle_time(tmp_path):
    edges = startup_edges(settled=12)
    write_clock(tmp_path / "startup.txt", edges, 0.5, vdd=2.7, ramp=10e-6)
    result = run_cli("startup", tmp_path)
    assert result.returncode == 0, result.stderr
    found = figures(result.stdout)
    assert found["settle_us"] == pytest.approx(23.43, abs=0.005)
    # the settled 50% clock has no pulse under 40% of its period: CLK is fit from its first edge
    assert found["short_until_us"] == pytest.approx(edges[0] * 1e6, abs=0.005)


@pytest.mark.parametrize("early, late", [(0.12, 0.35), (0.35, 0.12)])
def test_startup_short_pulses(tmp_path, early, late):
    # a 1 MHz clock whose fourth and ninth high times are short
    rising = 15e-6 + np.arange(30) * 1e-6
    duty = np.full(30, 0.5)
    duty[3], duty[8] = early, late
    write_clock(tmp_path / "startup.txt", rising, duty, vdd=2.7, ramp=10e-6)
    found = measure.startup(tmp_path)
    assert found["min_pulse_ns"] == pytest.approx(120, abs=1)
    assert found["min_pulse_pct"] == pytest.approx(12, abs=0.1)
    # the last short pulse is the ninth high time, which ends that long after its rising edge
    assert found["short_until_us"] == pytest.approx(23 + late, abs=0.005)


def test_startup_fails_with_too_few_settled_periods(tmp_path):
    write_clock(tmp_path / "startup.txt", startup_edges(settled=7), 0.5, vdd=2.7, ramp=10e-6)
    assert_fails("startup", tmp_path)


def test_startup_fails_when_never_settled(tmp_path):
    edges = 15e-6 + np.cumsum(1e-6 * 1.03 ** np.arange(25))
    write_clock(tmp_path / "startup.txt", edges, 0.5, vdd=2.7, ramp=10e-6)
    assert_fails("startup", tmp_path)
    with pytest.raises(measure.MeasureError):
        measure.startup(tmp_path)


# Bad input

def test_missing_file(tmp_path):
    assert_fails("frequency", tmp_path)
    with pytest.raises(OSError):
        measure.frequency(tmp_path)


@pytest.mark.parametrize("text", [
    "",
    "0 0 0 3.3\n1e-9 oops 1e-9 3.3\n",
    "0 0 0 3.3\n1e-9 1.0 1e-9\n",
    "0 0 3.3\n1e-9 1.0 3.3\n",
    "0 0\n1e-9 1.0\n",
    "0 0 0 3.3\n1e-9 1.0 2e-9 3.3\n",
    "0 0 0 3.3\n1e-9 nan 1e-9 3.3\n",
])
def test_malformed_file(tmp_path, text):
    (tmp_path / "clk.txt").write_text(text)
    assert_fails("frequency", tmp_path)
    with pytest.raises(measure.MeasureError):
        measure.frequency(tmp_path)


def test_too_few_periods(tmp_path):
    write_clock(tmp_path / "clk.txt", steady(1.0, count=6), 0.5)
    assert_fails("frequency", tmp_path)


def test_flat_clock(tmp_path):
    time = np.linspace(0, 20e-6, 1001)
    np.savetxt(tmp_path / "clk.txt", np.column_stack([time, time * 0 + 3.3, time, time * 0 + 3.3]))
    assert_fails("frequency", tmp_path)


def test_extra_columns_are_ignored(tmp_path):
    write_clock(tmp_path / "plain.txt", steady(1.0), 0.5)
    data = np.loadtxt(tmp_path / "plain.txt")
    np.savetxt(tmp_path / "clk.txt", np.column_stack([data, data[:, :1], data[:, 1] * 0 + 0.7]))
    write_quiet_latch(tmp_path, steady(1.0))
    assert measure.frequency(tmp_path)["freq_mhz"] == pytest.approx(1.0, rel=1e-4)


# Supply step and RANGE toggle

def write_event(path, at, before=3.0, after=2.9, stop=40e-6):
    time = np.array([0.0, at - 0.5e-6, at + 0.5e-6, stop])
    np.savetxt(path, np.column_stack([time, [before, before, after, after]]), fmt="%.8e")


def step_edges(before, after_periods):
    """Rising edges 1 us apart up to 10 us, then the given periods."""
    return np.concatenate([np.arange(1, 11) * 1e-6, 10e-6 + np.cumsum(after_periods)])


def test_step_recovery_and_pulses(tmp_path):
    # event at 10.2 us; the first whole period after it is 4% long, then 1.26 and 1.25 us
    edges = step_edges(1e-6, [1.5e-6, 1.3e-6, 1.26e-6] + [1.25e-6] * 12)
    write_clock(tmp_path / "clk.txt", edges, 0.5)
    write_event(tmp_path / "event.txt", 10.2e-6)
    result = run_cli("step", tmp_path)
    assert result.returncode == 0, result.stderr
    values = figures(result.stdout)
    assert values["recover_us"] == pytest.approx(12.8 - 10.2, abs=0.01)
    assert values["min_pulse_pct"] == pytest.approx(50, abs=1)
    assert values["freq_before_mhz"] == pytest.approx(1.0, rel=1e-3)
    assert values["freq_after_mhz"] == pytest.approx(0.8, rel=1e-3)


@pytest.mark.parametrize("after", [0.8e-6, 1.25e-6])
def test_step_pulse_against_the_shorter_period(tmp_path, after):
    edges = step_edges(1e-6, [after] * 14)
    write_clock(tmp_path / "clk.txt", edges, 0.5)
    write_event(tmp_path / "event.txt", 10.2e-6)
    values = measure.step(tmp_path)
    # half of the shorter period over the shorter period, whichever side it is on
    assert values["min_pulse_pct"] == pytest.approx(100 * min(after, 1e-6) / 2 / min(after, 1e-6), abs=1)
    assert values["recover_us"] == 0


def test_step_finds_a_runt_pulse(tmp_path):
    # an extra rising edge 0.4 us after the one at 12.5 us: a 0.2 us high pulse
    edges = step_edges(1e-6, [1.25e-6, 1.25e-6, 0.4e-6, 0.85e-6] + [1.25e-6] * 12)
    write_clock(tmp_path / "clk.txt", edges, 0.5)
    write_event(tmp_path / "event.txt", 10.2e-6)
    values = measure.step(tmp_path)
    assert values["min_pulse_pct"] == pytest.approx(20, abs=1)


def test_step_without_event_fails(tmp_path):
    write_clock(tmp_path / "clk.txt", step_edges(1e-6, [1e-6] * 14), 0.5)
    write_event(tmp_path / "event.txt", 10.2e-6, before=3.0, after=3.0)
    assert_fails("step", tmp_path)


def test_step_never_settled_fails(tmp_path):
    write_clock(tmp_path / "clk.txt", step_edges(1e-6, 1e-6 * 1.03 ** np.arange(14)), 0.5)
    write_event(tmp_path / "event.txt", 10.2e-6)
    assert_fails("step", tmp_path)
