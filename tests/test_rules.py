import subprocess
import sys
from pathlib import Path

import klayout.db as db
import pytest

ROOT = Path(__file__).resolve().parents[1]
SCRIPT = ROOT / "tools" / "rules.py"
sys.path.insert(0, str(ROOT / "tools"))
import rules  # noqa: E402


def box(um):
    return db.Box(*[round(v * 1000) for v in um])


def write(path, shapes):
    """A one-cell layout from {(layer, datatype): [(x1, y1, x2, y2) in um]}."""
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell("TOP")
    for layer, boxes in shapes.items():
        index = layout.layer(*layer)
        for each in boxes:
            top.shapes(index).insert(box(each))
    layout.write(str(path))
    return path


def lu_b_case(tmp_path, gap):
    # an N+ device area gap um to the right of a substrate tie (Activ under pSD)
    return write(tmp_path / "lu.gds", {
        rules.ACTIV: [(0, 0, 1, 1), (1 + gap, 0, 3 + gap, 1)],
        rules.PSD: [(-0.5, -0.5, 1.5, 1.5)],
    })


def run(paths):
    return subprocess.run([sys.executable, str(SCRIPT), *map(str, paths)], capture_output=True, text=True)


def figures(text):
    return {key.strip(): float(value) for key, value in (line.split("=") for line in text.splitlines())}


@pytest.mark.parametrize("gap, far", [(15.0, 0), (25.0, 1)])
def test_lu_b_distance(tmp_path, gap, far):
    result = run([lu_b_case(tmp_path, gap)])
    assert result.returncode == 0, result.stderr
    values = figures(result.stdout)
    # the far edge of the N+ area decides: the gap plus its 2 um width
    assert values["lu_b_worst_um"] == pytest.approx(gap + 2, abs=0.1)
    assert values["lu_b_violations"] == far


def test_lu_b_takes_the_worst_cell_in_either_order(tmp_path):
    (tmp_path / "a").mkdir()
    (tmp_path / "b").mkdir()
    near = lu_b_case(tmp_path / "a", 5.0)
    far = lu_b_case(tmp_path / "b", 30.0)
    for order in ([near, far], [far, near]):
        values = figures(run(order).stdout)
        assert values["lu_b_worst_um"] == pytest.approx(32.0, abs=0.1)
        assert values["lu_b_violations"] == 1


def test_n_well_area_needs_no_substrate_tie(tmp_path):
    path = write(tmp_path / "well.gds", {rules.ACTIV: [(0, 0, 2, 1)], rules.NWELL: [(-1, -1, 3, 2)]})
    values = figures(run([path]).stdout)
    assert values["lu_b_worst_um"] == 0


def test_missing_tie_fails(tmp_path):
    path = write(tmp_path / "notie.gds", {rules.ACTIV: [(0, 0, 2, 1)]})
    assert run([path]).returncode != 0


@pytest.mark.parametrize("space, run_um, count", [(0.20, 2.0, 1), (0.25, 2.0, 0), (0.20, 0.8, 0)])
def test_wide_metal2_spacing(tmp_path, space, run_um, count):
    # a 0.5 um wide Metal2 line beside a 0.2 um one, over a parallel run of run_um
    path = write(tmp_path / "m2.gds", {
        rules.METALS["Metal2"]: [(0, 0, run_um, 0.5), (0, 0.5 + space, run_um, 0.7 + space)],
        rules.ACTIV: [], rules.PSD: [],
    })
    values = figures(run([path]).stdout)
    assert values["wide_space_violations"] == count


def test_narrow_lines_keep_the_plain_rule(tmp_path):
    # two 0.2 um Metal1 lines 0.19 um apart: legal under M1.b, and no wide rule applies
    path = write(tmp_path / "m1.gds", {rules.METALS["Metal1"]: [(0, 0, 5, 0.2), (0, 0.39, 5, 0.59)]})
    assert figures(run([path]).stdout)["wide_space_violations"] == 0


@pytest.mark.parametrize("text", ["", "not a layout\n"])
def test_garbled_file_fails(tmp_path, text):
    path = tmp_path / "bad.gds"
    path.write_text(text)
    result = run([path])
    assert result.returncode != 0
    assert result.stdout == ""


def test_missing_file_fails(tmp_path):
    assert run([tmp_path / "none.gds"]).returncode != 0
