#!/usr/bin/env python3
"""Coefficients of the kumosc Verilog-A model, fitted to the block runs of one corner and range."""

import math

import numpy as np

T_REF = 27.0
V_REF = 3.3
STAGES = 5
UNITS_CONST = 5
UNITS_CTAT = 4
HIGH_SCALE = 4
# the low range's ring feed at 27 C; it only names the point where vring is given
I_REF = 0.8e-6
BOLTZMANN_OVER_Q = 8.617333262e-5


class FitError(Exception):
    pass


def table(text, columns, name):
    """Rows of `columns` numbers from lines that start with `name`; any other such line fails."""
    rows = []
    for number, line in enumerate(text.splitlines(), 1):
        words = line.split()
        if not words or words[0] != name:
            continue
        if len(words) != columns + 1:
            raise FitError(f"line {number}: {columns} numbers expected after {name}: {line!r}")
        try:
            values = [float(word) for word in words[1:]]
        except ValueError:
            raise FitError(f"line {number}: not a number in {line!r}") from None
        if not all(math.isfinite(value) for value in values):
            raise FitError(f"line {number}: not finite: {line!r}")
        rows.append(values)
    if not rows:
        raise FitError(f"no {name} lines")
    return np.array(rows)


def least_squares(basis, target):
    solution, _, rank, _ = np.linalg.lstsq(basis, target, rcond=None)
    if rank < basis.shape[1]:
        raise FitError(f"the points do not fix {basis.shape[1]} coefficients")
    return solution


def thermal_voltage(temp):
    return BOLTZMANN_OVER_Q * (np.asarray(temp) + 273.15)


def unit_current(temp, vdd, current):
    """i(T, V) = i0 (1 + t1 dT + t2 dT^2)(1 + v dV), by Gauss-Newton on the relative error."""
    dt, dv = np.asarray(temp) - T_REF, np.asarray(vdd) - V_REF
    current = np.asarray(current)
    if np.any(current <= 0):
        raise FitError("a master current is not positive")
    start = least_squares(np.column_stack([np.ones_like(dt), dt, dt * dt, dv]), current)
    params = np.array([start[0], start[1] / start[0], start[2] / start[0], start[3] / start[0]])
    for _ in range(20):
        i0, t1, t2, v = params
        thermal, supply = 1 + t1 * dt + t2 * dt * dt, 1 + v * dv
        model = i0 * thermal * supply
        jacobian = np.column_stack([thermal * supply, i0 * dt * supply, i0 * dt * dt * supply,
                                    i0 * thermal * dv]) / current[:, None]
        step = least_squares(jacobian, (current - model) / current)
        params = params + step
        if np.all(np.abs(step) <= 1e-12 * (np.abs(params) + 1e-9)):
            break
    return dict(zip(("i", "t1", "t2", "v"), params))


def evaluate_unit(fit, temp, vdd):
    dt, dv = np.asarray(temp) - T_REF, np.asarray(vdd) - V_REF
    return fit["i"] * (1 + fit["t1"] * dt + fit["t2"] * dt * dt) * (1 + fit["v"] * dv)


def fit(bias, ring, high, vdd):
    """Model parameters from the bias and ring tables of one corner and range.

    bias rows: temp, vdd, constant unit current, CTAT unit current, ring feed, ILIM, supply
    current of the bias blocks and mirror. ring rows: temp, fed current, frequency, mean
    VRING, mean supply current of the restorer, all at the corner's supply `vdd`.
    """
    scale = HIGH_SCALE if high else 1
    if bias.shape[1] != 7 or ring.shape[1] != 5:
        raise FitError("bias rows take 7 values and ring rows 5")
    if len(bias) < 6 or len(ring) < 4:
        raise FitError(f"{len(bias)} bias and {len(ring)} ring points are too few")
    temp, supply, const, ctat, feed, _, idd = bias.T

    constant = unit_current(temp, supply, const)
    negative = unit_current(temp, supply, ctat)

    # mirror gain from the masters to the ring feed, linear in temperature
    masters = scale * (UNITS_CONST * const + UNITS_CTAT * ctat)
    gain = least_squares(np.column_stack([np.ones_like(temp), temp - T_REF]), feed / masters)

    # ring: VRING against fed current and temperature, then the charge per period
    ring_temp, ring_feed, freq, vring, restorer = ring.T
    if np.any(ring_feed <= 0) or np.any(freq <= 0) or np.any(vring <= 0):
        raise FitError("a ring point is not positive")
    log_term = thermal_voltage(ring_temp) * np.log(ring_feed / (scale * I_REF))
    vr0, vrt, vrn = least_squares(
        np.column_stack([np.ones_like(ring_temp), ring_temp - T_REF, log_term]), vring)
    vring_fit = vr0 + vrt * (ring_temp - T_REF) + vrn * log_term
    charge = ring_feed / (STAGES * scale * freq * vring_fit)
    c0, c1 = least_squares(np.column_stack([np.ones_like(ring_temp), ring_temp - T_REF]), charge)

    # restorer: a static part and the charge it moves each period
    static0, static_t, cswitch = least_squares(
        np.column_stack([np.ones_like(ring_temp), ring_temp - T_REF, vdd * freq]), restorer)

    # everything beyond the ring feed, over the bias table's supplies
    overhead = idd - feed + static0 + static_t * (temp - T_REF)
    other = unit_current(temp, supply, overhead)
    if abs(other["t2"]) * 65 ** 2 > 0.5:
        raise FitError("the supply current beyond the ring feed does not follow a smooth curve")

    return {
        "iconst": constant["i"], "iconst_t1": constant["t1"], "iconst_t2": constant["t2"],
        "iconst_v": constant["v"],
        "ictat": negative["i"], "ictat_t1": negative["t1"], "ictat_t2": negative["t2"],
        "ictat_v": negative["v"],
        "mirror_gain": gain[0], "mirror_gain_t": gain[1] / gain[0],
        "vring": vr0, "vring_t": vrt, "vring_n": vrn, "iref": I_REF,
        "ceff": c0, "ceff_t": c1 / c0,
        "ibias": other["i"], "ibias_t": other["t1"], "ibias_v": other["v"],
        "cswitch": max(cswitch, 0.0),
    }


def predict(params, temp, vdd, high):
    """The model's frequency and supply current, with the equations of model/kumosc.va."""
    scale = HIGH_SCALE if high else 1
    dt, dv = np.asarray(temp, dtype=float) - T_REF, np.asarray(vdd, dtype=float) - V_REF
    const = params["iconst"] * (1 + params["iconst_t1"] * dt + params["iconst_t2"] * dt * dt) \
        * (1 + params["iconst_v"] * dv)
    ctat = params["ictat"] * (1 + params["ictat_t1"] * dt + params["ictat_t2"] * dt * dt) \
        * (1 + params["ictat_v"] * dv)
    feed = scale * params["mirror_gain"] * (1 + params["mirror_gain_t"] * dt) \
        * (UNITS_CONST * const + UNITS_CTAT * ctat)
    vring = params["vring"] + params["vring_t"] * dt \
        + params["vring_n"] * thermal_voltage(temp) * np.log(feed / (scale * params["iref"]))
    freq = feed / (STAGES * scale * params["ceff"] * (1 + params["ceff_t"] * dt) * vring)
    idd = feed + params["ibias"] * (1 + params["ibias_t"] * dt) * (1 + params["ibias_v"] * dv) \
        + params["cswitch"] * np.asarray(vdd) * freq
    return freq, idd


def model_card(params, name="kumosc_fitted"):
    """An ngspice .model line for the compiled model with these parameters."""
    values = " ".join(f"{key}={value:.9g}" for key, value in params.items())
    return f".model {name} kumosc {values}"
