import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "tools"))
import model_fit  # noqa: E402

KNOWN = {
    "iconst": 120e-9, "iconst_t1": 2.0e-4, "iconst_t2": -3.0e-6, "iconst_v": 4.0e-3,
    "ictat": 35e-9, "ictat_t1": -4.5e-3, "ictat_t2": 1.0e-5, "ictat_v": -2.0e-3,
    "mirror_gain": 0.98, "mirror_gain_t": 5.0e-5,
    "vring": 0.60, "vring_t": -1.2e-3, "vring_n": 1.4, "iref": model_fit.I_REF,
    "ceff": 70e-15, "ceff_t": 2.0e-4,
    "ibias": 1.8e-6, "ibias_t": 3.0e-3, "ibias_v": 0.02,
    "cswitch": 150e-15,
}
TEMPS = [-40.0, -10.0, 27.0, 55.0, 85.0]


def tables(params, high, vdd=3.3, static=(0.4e-6, 1e-9)):
    """Bias and ring tables made with the model's own equations and known coefficients."""
    scale = model_fit.HIGH_SCALE if high else 1
    bias = []
    for temp in TEMPS:
        for supply in (2.7, 3.3, 3.6):
            const = model_fit.evaluate_unit({k: params["iconst" + s] for k, s in
                                             (("i", ""), ("t1", "_t1"), ("t2", "_t2"), ("v", "_v"))},
                                            temp, supply)
            ctat = model_fit.evaluate_unit({k: params["ictat" + s] for k, s in
                                            (("i", ""), ("t1", "_t1"), ("t2", "_t2"), ("v", "_v"))},
                                           temp, supply)
            feed = scale * params["mirror_gain"] * (1 + params["mirror_gain_t"] * (temp - 27)) \
                * (5 * const + 4 * ctat)
            # the bias table's supply current holds the feed and the overhead less the restorer
            other = params["ibias"] * (1 + params["ibias_t"] * (temp - 27)) \
                * (1 + params["ibias_v"] * (supply - 3.3))
            idd = feed + other - static[0] - static[1] * (temp - 27)
            bias.append([temp, supply, const, ctat, feed, 0.13e-6, idd])
    bias = np.array(bias)
    ring = []
    for temp, factor in [(t, 1.0) for t in TEMPS] + [(27.0, 0.7), (27.0, 1.4)]:
        feed = factor * scale * 0.75e-6
        vring = params["vring"] + params["vring_t"] * (temp - 27) + params["vring_n"] \
            * model_fit.thermal_voltage(temp) * np.log(feed / (scale * params["iref"]))
        freq = feed / (5 * scale * params["ceff"] * (1 + params["ceff_t"] * (temp - 27)) * vring)
        restorer = static[0] + static[1] * (temp - 27) + params["cswitch"] * vdd * freq
        ring.append([temp, feed, freq, vring, restorer])
    return bias, np.array(ring)


@pytest.mark.parametrize("high", [False, True])
def test_known_coefficients_recovered(high):
    bias, ring = tables(KNOWN, high)
    params = model_fit.fit(bias, ring, high, 3.3)
    for key, value in KNOWN.items():
        assert params[key] == pytest.approx(value, rel=1e-5, abs=1e-12), key
    freq, idd = model_fit.predict(params, 85.0, 3.6, high)
    ref_freq, ref_idd = model_fit.predict(KNOWN, 85.0, 3.6, high)
    assert freq == pytest.approx(ref_freq, rel=1e-9) and idd == pytest.approx(ref_idd, rel=1e-9)


def test_factor_of_two_moves_the_fit():
    bias, ring = tables(KNOWN, False)
    ring[:, 2] *= 2
    params = model_fit.fit(bias, ring, False, 3.3)
    assert params["ceff"] == pytest.approx(KNOWN["ceff"] / 2, rel=1e-5)


def test_table_reads_and_refuses():
    text = "bias 1 2 3\nnoise\nbias 4 5 6\n"
    assert model_fit.table(text, 3, "bias").tolist() == [[1, 2, 3], [4, 5, 6]]
    with pytest.raises(model_fit.FitError):
        model_fit.table("bias 1 2\n", 3, "bias")
    with pytest.raises(model_fit.FitError):
        model_fit.table("bias 1 x 3\n", 3, "bias")
    with pytest.raises(model_fit.FitError):
        model_fit.table("bias 1 nan 3\n", 3, "bias")
    with pytest.raises(model_fit.FitError):
        model_fit.table("ring 1 2 3\n", 3, "bias")


def test_too_few_or_bad_points_fail():
    bias, ring = tables(KNOWN, False)
    with pytest.raises(model_fit.FitError):
        model_fit.fit(bias[:3], ring, False, 3.3)
    with pytest.raises(model_fit.FitError):
        model_fit.fit(bias, ring[:, :4], False, 3.3)
    bad = ring.copy()
    bad[0, 2] = -1
    with pytest.raises(model_fit.FitError):
        model_fit.fit(bias, bad, False, 3.3)
    # every ring point at one temperature and current cannot fix the ring's law
    same = np.repeat(ring[2:3], 6, axis=0)
    with pytest.raises(model_fit.FitError):
        model_fit.fit(bias, same, False, 3.3)


def test_model_card():
    card = model_fit.model_card({"iconst": 1.2e-7, "vring": 0.6})
    assert card == ".model kumosc_fitted kumosc iconst=1.2e-07 vring=0.6"
