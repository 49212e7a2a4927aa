import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "tools"))
import netlists  # noqa: E402

TOP = "* The cells of bench frequency\n* kumosc, extracted by the project\n* kumosc\n" \
      ".subckt kumosc VDD VSS RANGE CLK\n.ends kumosc\n"
BIAS = "* The cells of bench stability\n* kumosc_iconst, extracted by the project\n" \
       ".subckt kumosc_iconst VDD VSS\n.ends\n* kumosc_ota, extracted by Magic\n" \
       ".subckt kumosc_ota VDD VSS\n.ends\n"


def run(folder, bench, name, cells, deck=True):
    path = folder / "spec" / bench / name
    path.mkdir(parents=True)
    if cells is not None:
        (path / "cells.spice").write_text(cells)
    if deck:
        (path / "run.sp").write_text("* deck\n")


def test_extracted_runs_pass(tmp_path):
    run(tmp_path, "frequency", "tt_range_0", TOP)
    run(tmp_path, "stability", "tt", BIAS)
    run(tmp_path, "rules", "tt", "* The cells of bench rules\n", deck=False)
    lines, problems = netlists.check(tmp_path)
    assert problems == []
    assert any("frequency: kumosc (the project)" in line for line in lines)
    assert any("kumosc_ota (Magic)" in line for line in lines)


def test_schematic_top_fails(tmp_path):
    # the top from the schematic: its levels hold block instances and no extraction line
    run(tmp_path, "frequency", "tt_range_0", "* The cells of bench frequency\n"
        "* kumosc_ring, extracted by Magic\n.subckt kumosc_ring A\n.ends\n"
        ".subckt kumosc VDD VSS RANGE CLK\n.ends kumosc\n")
    _, problems = netlists.check(tmp_path)
    assert any("kumosc is not an extraction" in p for p in problems)
    assert any("the top is not" in p for p in problems)


def test_missing_cells_and_empty_folder_fail(tmp_path):
    run(tmp_path, "frequency", "tt_range_0", None)
    _, problems = netlists.check(tmp_path)
    assert any("no cells.spice" in p for p in problems)
    _, problems = netlists.check(tmp_path / "nothing")
    assert problems and "no run folders" in problems[0]
    run(tmp_path, "current", "tt", "* The cells of bench current\n")
    _, problems = netlists.check(tmp_path)
    assert any("no subcircuit" in p for p in problems)


def test_command_fails_without_folders(tmp_path, capsys):
    assert netlists.main([str(tmp_path)]) == 1
    assert "netlists: FAIL" in capsys.readouterr().out


def test_model_bench_with_top_and_blocks_passes(tmp_path):
    run(tmp_path, "model", "tt_range_0", TOP + BIAS.replace("bench stability", "bench model"),
        deck=False)
    lines, problems = netlists.check(tmp_path)
    assert problems == []
    assert any("model: kumosc (the project), kumosc_iconst (the project)" in line for line in lines)
