import subprocess
import sys
from pathlib import Path

import pytest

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


CHAIN = """.subckt r A B
X1 A net_1 VSS rppd l=64u w=0.5u b=0
X2 net_2 net_1 VSS rppd l=0.064m w=0.5u b=0
X3 net_2 net_3 VSS rppd l=64u w=0.5u b=0
X4 net_3 B VSS rppd l=64u w=0.5u b=0
X5 B mid VSS rppd l=64u w=0.5u b=0
X6 mid A VSS rppd l=64u w=0.5u b=0
X7 A net_9 VSS rppd l=64u w=1u b=0
X8 net_9 B VSS rppd l=64u w=0.5u b=0
C1 net_1 VSS 1f
C2 net_3 A 2f
C3 net_1 net_2 3f
Rfloat0 net_2 0 1e15
.ends r
"""


def test_series_strips_merged():
    text, gone = pex.merge_series(CHAIN)
    lines = text.splitlines()
    # X1..X4 through Magic's inner nets become one strip of 256 um
    assert "X1 A B VSS rppd l=256u w=0.5u b=0" in lines and gone == 3
    for name in ("X2 ", "X3 ", "X4 ", "Rfloat0"):
        assert not any(line.startswith(name) for line in lines)
    # wire capacitors go to the nearer end; one inside the merged strip goes
    assert "C1 A VSS 1f" in lines and "C2 B A 2f" in lines
    assert not any(line.startswith("C3") for line in lines)
    # a labelled net (mid) and strips of another width (X7, X8) stay apart
    for name in ("X5 ", "X6 ", "X7 ", "X8 "):
        assert any(line.startswith(name) for line in lines)


def test_series_strips_merged_in_pairs():
    text, gone = pex.merge_series(CHAIN, 2)
    lines = text.splitlines()
    assert gone == 2
    assert "X1 A net_2 VSS rppd l=128u w=0.5u b=0" in lines
    assert "X3 net_2 B VSS rppd l=128u w=0.5u b=0" in lines
    # net_2 between the pairs stays; a pair's middle net goes to its first end
    assert "C1 A VSS 1f" in lines and "C2 net_2 A 2f" in lines and "C3 A net_2 3f" in lines


def test_series_keeps_nets_that_devices_use():
    text, gone = pex.merge_series(
        ".subckt r A B\nX1 A net_1 VSS rppd l=1u w=1u\nX2 net_1 B VSS rppd l=1u w=1u\n"
        "X3 net_1 B VSS VSS sg13_hv_nmos w=1u l=1u\n.ends\n")
    assert gone == 0 and "X2 net_1 B VSS rppd l=1u w=1u" in text


def test_parallel_units_merged():
    text, gone = pex.merge_parallel(
        "X1 d g s VSS sg13_hv_nmos ad=1p as=2p pd=4u ps=6u w=1u l=1u\n"
        "X2 s g d VSS sg13_hv_nmos ad=4p as=3p pd=8u ps=10u w=1u l=1u\n"
        "X3 d g s VSS sg13_hv_nmos ad=1p as=1p pd=4u ps=4u w=2u l=1u\n"
        "X4 c b e VSS npn13g2 nx=1 selft=0\nX5 c b e VSS npn13g2 nx=1 selft=0\n")
    lines = text.splitlines()
    # X2 is X1 turned round: its source area joins X1's drain area
    assert "X1 d g s VSS sg13_hv_nmos ad=2e-12 as=3e-12 pd=7e-06 ps=7e-06 w=1u l=1u m=2" in lines
    assert gone == 1 and not any(line.startswith("X2 ") for line in lines)
    # another size and the npn13G2 units stay apart
    assert sum(line.startswith(("X3 ", "X4 ", "X5 ")) for line in lines) == 3


def test_garbled_device_fails():
    with pytest.raises(ValueError):
        pex.merge_parallel("X1 d g s sg13_hv_nmos w=1u l=1u\n")
    with pytest.raises(ValueError):
        pex.merge_series("X1 a net_1 VSS rppd l=1x0u w=1u\nX2 net_1 c VSS rppd l=1u w=1u\n")
