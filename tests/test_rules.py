import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "tests" / "cases"))
import rule_layouts  # noqa: E402


def measure(path):
    done = subprocess.run([sys.executable, str(ROOT / "layout" / "rules.py"), str(path)], capture_output=True, text=True)
    found = {line.split(" = ")[0]: float(line.split(" = ")[1]) for line in done.stdout.splitlines() if " = " in line}
    return done, found


@pytest.fixture(scope="module")
def cases():
    return {name: rule_layouts.write(name, *gaps) for name, gaps in rule_layouts.CASES.items()}


def test_clean_layout_passes_both_rules(cases):
    done, found = measure(cases["rules_clean"])
    assert done.returncode == 0, done.stderr
    assert found["tie_distance_um"] == pytest.approx(12.0, abs=0.3)
    assert found["spacing_violations"] == 0


def test_tie_25_um_away_fails_lu_b(cases):
    done, found = measure(cases["rules_tie_far"])
    assert done.returncode == 0, done.stderr
    assert found["tie_distance_um"] == pytest.approx(27.0, abs=0.3)
    assert found["tie_distance_um"] > 20


def test_wide_metal2_lines_0_2_um_apart_fail(cases):
    done, found = measure(cases["rules_wide_close"])
    assert done.returncode == 0, done.stderr
    assert found["spacing_violations"] >= 1
    assert "Metal2" in done.stderr


def test_missing_layout_fails(tmp_path):
    done, _ = measure(tmp_path / "none.gds")
    assert done.returncode != 0


def test_garbled_layout_fails(tmp_path):
    path = tmp_path / "garbled.gds"
    path.write_bytes((ROOT / "tests" / "cases" / "garbled.txt").read_bytes())
    done, _ = measure(path)
    assert done.returncode != 0


def test_layout_without_ties_fails(tmp_path):
    import klayout.db as db
    layout = db.Layout()
    cell = layout.create_cell("no_tie")
    cell.shapes(layout.layer(1, 0)).insert(db.DBox(0, 0, 2, 1))
    path = tmp_path / "no_tie.gds"
    layout.write(str(path))
    done, _ = measure(path)
    assert done.returncode != 0
    assert "no substrate tie" in done.stderr


@pytest.mark.parametrize("subcircuit, says", [(".subckt other A B", "no subcircuit rule_case"),
                                              (".subckt rule_case A B", "no label")])
def test_netlist_that_is_not_this_layout_fails(cases, tmp_path, subcircuit, says):
    netlist = tmp_path / "case.spice"
    netlist.write_text(subcircuit + "\n.ends\n")
    done = subprocess.run([sys.executable, str(ROOT / "layout" / "rules.py"), str(cases["rules_clean"]),
                           "--netlist", str(netlist)], capture_output=True, text=True)
    assert done.returncode != 0
    assert says in done.stderr
