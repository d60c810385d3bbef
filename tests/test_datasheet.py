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
