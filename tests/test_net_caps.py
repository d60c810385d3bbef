import importlib.util
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
SPEC = importlib.util.spec_from_file_location("net_caps", ROOT / "layout" / "net_caps.py")
net_caps = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(net_caps)

NETLIST = """* a made-up extraction
C0 TP VSS 10f
C1 TN VSS 9.5e-15
C2 TP TN 2f
C3 TP tail 1e-15
M0 TP TN tail VSS sg13_lv_nmos w=1u l=0.13u
"""


def test_totals_and_shares(tmp_path):
    path = tmp_path / "core.spice"
    path.write_text(NETLIST)
    totals, shares = net_caps.net_caps(path, ["TP", "TN"])
    assert totals["TP"] == pytest.approx(13e-15)
    assert totals["TN"] == pytest.approx(11.5e-15)
    assert shares["TP"]["TN"] == pytest.approx(2e-15)


def test_missing_net_or_garbled_value_fails(tmp_path):
    path = tmp_path / "core.spice"
    path.write_text(NETLIST)
    with pytest.raises(net_caps.CapError, match="no parasitic capacitance on VMID"):
        net_caps.net_caps(path, ["TP", "VMID"])
    path.write_text("C0 TP VSS lots\n")
    with pytest.raises(net_caps.CapError, match="not a capacitance"):
        net_caps.net_caps(path, ["TP"])
    with pytest.raises(net_caps.CapError, match="no such extraction"):
        net_caps.net_caps(tmp_path / "none.spice", ["TP"])
