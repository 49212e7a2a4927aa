import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
SCRIPT = ROOT / "tools" / "pex.py"
sys.path.insert(0, str(ROOT / "tools"))
import pex  # noqa: E402

NETLIST = """* kumosc_iconst, extracted by Magic
.subckt kumosc_iconst VDD VSS VA
X180 qb qb VSS VSS npn13g2 nx=1
X212 VSS VSS VSS VSS npn13g2 nx=1
X49 VDD VDD VDD VDD sg13_hv_pmos ad=0.68p pd=4.68u as=0 ps=0 w=2u l=25u pre_layout=0
X22 VDD VG VG VDD sg13_hv_pmos ad=0.68p pd=4.68u w=2u l=25u pre_layout=0
X36 VSS VSS VSS rppd l=0.3m w=0.5u b=0
X3 net_1 VA VSS rppd l=0.3m w=0.5u b=0
X1 s3 VDD cap_cmim l=4u w=4u
Cw0 VSS VSS 1e-15
Cw1 qb VA 2e-15
.ends kumosc_iconst
"""


def test_cooled_and_dummies_dropped():
    text, dropped, cooled = pex.convert(NETLIST)
    lines = text.splitlines()
    assert "X180 qb qb VSS VSS npn13g2 nx=1 selft=0" in lines
    assert dropped == 3 and cooled == 1
    for name in ("X212", "X49", "X36"):
        assert not any(line.startswith(name + " ") for line in lines)
    for name in ("X22", "X3", "X1", "Cw0", "Cw1", ".ends"):
        assert any(line.startswith(name) for line in lines)


def test_selft_kept_once():
    text, _, cooled = pex.convert("X1 a a VSS VSS npn13g2 nx=1 selft=0\n")
    assert cooled == 0 and text.count("selft=0") == 1


def test_command(tmp_path):
    source, target = tmp_path / "magic.spice", tmp_path / "own.spice"
    source.write_text(NETLIST)
    done = subprocess.run([sys.executable, str(SCRIPT), str(source), str(target)],
                          capture_output=True, text=True)
    assert done.returncode == 0, done.stderr
    assert "3 shorted dummies dropped" in done.stdout
    assert target.read_text().count("selft=0") == 1


def test_no_npn_fails(tmp_path):
    source = tmp_path / "magic.spice"
    source.write_text("X1 a b c d sg13_hv_nmos w=1u l=1u\n")
    done = subprocess.run([sys.executable, str(SCRIPT), str(source), str(tmp_path / "own.spice")],
                          capture_output=True, text=True)
    assert done.returncode != 0
