import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
SCRIPT = ROOT / "tools" / "ota_margin.py"
sys.path.insert(0, str(ROOT / "tools"))
import ota_margin  # noqa: E402

# extracted style: drain and source of X2 swapped, a dummy and the second stage beside the pair
NETLIST = """* kumosc_ota, extracted by Magic
.subckt kumosc_ota VDD VSS INP INN OUT IBIAS
X0 x INP tail VDD sg13_hv_pmos w=2u l=12.5u
X1 tail INN y VDD sg13_hv_pmos w=2u l=12.5u
X2 VSS y x VSS sg13_hv_nmos w=1u l=25u
X3 y y VSS VSS sg13_hv_nmos w=1u l=25u
X4 VSS x OUT VSS sg13_hv_nmos w=2u l=25u
X5 VDD VDD VDD VDD sg13_hv_pmos w=2u l=12.5u
X6 x z VSS rppd l=64u w=0.5u b=0
.ends
"""


def table(names, vds, vdss):
    width = 22
    return "\n".join([
        " PSP103VA: A simulator independent device loaded with OSDI",
        "     device " + "".join(f"{name:>{width}}" for name in names),
        "        vds " + "".join(f"{value:>{width}}" for value in vds),
        "       vdss " + "".join(f"{value:>{width}}" for value in vdss),
        "",
    ])


def log(ota="xota1", x3_vds="0.6"):
    names = [f"n.{ota}.x{k}.nsg13_hv_{'pmos' if k in (0, 1, 5) else 'nmos'}"[:21] for k in range(6)]
    return (table(names, ["0.5", "-0.45", "0.6", x3_vds, "1.0", "0"],
                  ["0.15", "0.15", "0.18", "0.18", "0.2", "0.1"])
            + table(["n.xota1.x6.nr1"], ["?????????"], ["?????????"]))


def test_smallest_margin_over_pair_and_load():
    result = ota_margin.margins(NETLIST, log(), [("xota1", "constant")])
    assert result["constant"] == pytest.approx(0.30)


def test_load_sets_the_margin():
    result = ota_margin.margins(NETLIST, log(x3_vds="0.25"), [("xota1", "constant")])
    assert result["constant"] == pytest.approx(0.07)


def test_missing_instance_fails():
    with pytest.raises(ota_margin.MarginError):
        ota_margin.margins(NETLIST, log(), [("xota2", "ctat")])


def test_failed_read_prints_no_figure(tmp_path):
    (tmp_path / "cells.spice").write_text(NETLIST)
    (tmp_path / "run.log").write_text("no operating point\n")
    run = subprocess.run([sys.executable, str(SCRIPT), "xota1=constant", "--dir", str(tmp_path)],
                         capture_output=True, text=True)
    assert run.returncode != 0
    assert "=" not in run.stdout
