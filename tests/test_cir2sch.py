import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "tools"))
import cir2sch  # noqa: E402


def test_array_types_out_each_device():
    ports, devices, _ = cir2sch.parse(".ports A B\nMU[1:3] sg13_hv_pmos A B A A w=0.3u l=30u ; unit\n")
    assert [d["name"] for d in devices] == ["MU1", "MU2", "MU3"]
    assert all(d["nets"] == ["A", "B", "A", "A"] for d in devices)
    assert [d["comment"] for d in devices] == ["unit", "", ""]


def test_empty_array_fails():
    with pytest.raises(cir2sch.CellError):
        cir2sch.parse(".ports A\nMU[3:1] sg13_hv_pmos A A A A w=1u l=1u\n")


def test_plain_name_is_one_device():
    _, devices, _ = cir2sch.parse(".ports A\nM1 sg13_hv_nmos A A A A w=1u l=1u\n")
    assert [d["name"] for d in devices] == ["M1"]
