import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "tools"))
import rows  # noqa: E402

LIMITS = """
[[spec]]
name = "freq"
figure = "frequency.freq_mhz"
unit = "MHz"
min = 0.95
max = 1.05

[[spec]]
name = "spread"
figure = "spread.spread_pct"
unit = "%"
max = 7

[[spec]]
name = "margin"
figure = "stability.margin_v"
unit = "V"
min = 0.1
"""


def run_with(tmp_path, lines):
    config = tmp_path / "kumosc.toml"
    config.write_text(LIMITS)
    (tmp_path / "run" / "spec").mkdir(parents=True)
    (tmp_path / "run" / "spec" / "values.csv").write_text(
        "row,where,value,unit,netlist\n" + "\n".join(lines) + "\n")
    return rows.worst(config, tmp_path / "run")


@pytest.mark.parametrize("order", [1, -1])
def test_worst_is_nearest_bound_in_either_order(tmp_path, order):
    lines = ["freq,tt low,1.00,MHz,x", "freq,ss high,1.04,MHz,x", "freq,ff low,0.97,MHz,x",
             "spread,a,2.0,%,x", "spread,b,3.5,%,x", "margin,a,0.4,V,x", "margin,b,0.2,V,x"]
    table = {spec["name"]: (value, where) for spec, value, where, _ in
             run_with(tmp_path, lines[::order])}
    assert table["freq"] == (1.04, "ss high")
    assert table["spread"] == (3.5, "b")
    assert table["margin"] == (0.2, "b")


def test_row_without_figures_is_not_measured(tmp_path):
    table = run_with(tmp_path, ["freq,tt,1.0,MHz,x"])
    assert [where for spec, value, where, _ in table if spec["name"] == "spread"] == ["not measured"]


def test_garbled_value_fails(tmp_path):
    with pytest.raises(rows.RowsError):
        run_with(tmp_path, ["freq,tt,one,MHz,x"])


def test_missing_run_fails(tmp_path):
    (tmp_path / "kumosc.toml").write_text(LIMITS)
    with pytest.raises(rows.RowsError):
        rows.worst(tmp_path / "kumosc.toml", tmp_path / "nothing")
