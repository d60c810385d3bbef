import importlib.util
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
specification = importlib.util.spec_from_file_location("datasheet", ROOT / "doc" / "datasheet.py")
datasheet = importlib.util.module_from_spec(specification)
specification.loader.exec_module(datasheet)

CONFIG = """
[[spec]]
name = "swing"
figure = "tune.swing_mvpp"
min = 400
unit = "mVpp"
about = "buffer swing"

[[spec]]
name = "logic_bench"
figure = "seq_bench.failures"
max = 0
about = "failed checks"

[[bench]]
name = "tune"
deck = "bench/tune.sp"

[[bench]]
name = "seq_bench"
command = "true"
no_corners = "no corner"
"""


def write_run(folder, lines):
    (folder / "spec").mkdir(parents=True)
    (folder / "spec" / "values.csv").write_text("row,where,value,unit,netlist\n" + "".join(f"{line}\n" for line in lines))


@pytest.fixture
def config(tmp_path):
    path = tmp_path / "demo.toml"
    path.write_text(CONFIG)
    return path


@pytest.mark.parametrize("order", [1, -1])
def test_worst_and_typical_in_both_orders(tmp_path, config, order):
    lines = ["swing,typ,884,mVpp,schematic", "swing,fast_hot,831,mVpp,schematic"][::order]
    write_run(tmp_path / "run", lines + ["logic_bench,typ,0,,configured"])
    swing, logic = datasheet.results([(config, tmp_path / "run")])
    assert (swing["typ"], swing["worst"], swing["at"], swing["netlist"]) == ("884 mVpp", "831 mVpp", "fast_hot", "schematic")
    assert swing["status"] == "met"
    assert (logic["at"], logic["typ"], logic["status"]) == ("once", "", "met")


def test_missed_row_is_not_met(tmp_path, config):
    write_run(tmp_path / "run", ["swing,typ,399,mVpp,schematic"])
    swing, logic = datasheet.results([(config, tmp_path / "run")])
    assert swing["status"] == "not met"
    assert logic["status"] == "not measured"


def test_missing_values_fail(tmp_path, config):
    with pytest.raises(datasheet.TableError, match="no values"):
        datasheet.results([(config, tmp_path / "run")])


def test_garbled_value_fails(tmp_path, config):
    write_run(tmp_path / "run", ["swing,typ,lots,mVpp,schematic"])
    with pytest.raises(datasheet.TableError, match="not a number"):
        datasheet.results([(config, tmp_path / "run")])


def test_readme_block_is_replaced_and_markers_required():
    text = f"head\n{datasheet.BEGIN}\nold\n{datasheet.END}\ntail\n"
    assert datasheet.replace_block(text, "new\n") == f"head\n{datasheet.BEGIN}\nnew\n{datasheet.END}\ntail\n"
    with pytest.raises(datasheet.TableError):
        datasheet.replace_block("no markers\n", "new\n")


def write_terms(folder, corners, skip=None, garble=None):
    for corner in corners:
        log = folder / "spec" / "model" / corner / "command.log"
        log.parent.mkdir(parents=True)
        lines = [f"{figure} = {'nan' if figure == garble else -110.0}" for _, figure in datasheet.TERMS if figure != skip]
        log.write_text("\n".join(lines) + "\n")


def test_terms_table_has_every_corner(tmp_path):
    write_terms(tmp_path, datasheet.CORNERS)
    table = datasheet.terms_table(tmp_path, "a test run")
    assert all(f"   * - {corner}" in table for corner in datasheet.CORNERS)
    assert table.count("     - -110.00") == len(datasheet.CORNERS) * len(datasheet.TERMS)


def test_terms_table_fails_on_a_missing_corner_or_figure(tmp_path):
    write_terms(tmp_path / "a", datasheet.CORNERS[:-1])
    with pytest.raises(datasheet.TableError, match="no such file"):
        datasheet.terms_table(tmp_path / "a", "run")
    write_terms(tmp_path / "b", datasheet.CORNERS, skip="pn_tail_fm_est_1m_dbc")
    with pytest.raises(datasheet.TableError, match="printed 0 times"):
        datasheet.terms_table(tmp_path / "b", "run")
    write_terms(tmp_path / "c", datasheet.CORNERS, garble="pn_total_1m_dbc")
    with pytest.raises(datasheet.TableError, match="not finite"):
        datasheet.terms_table(tmp_path / "c", "run")
