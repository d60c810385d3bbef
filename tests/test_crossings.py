import importlib.util
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
SPEC = importlib.util.spec_from_file_location("crossings", ROOT / "bench" / "crossings.py")
crossings = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(crossings)

HEAD = "row,where,value,unit\n"


def write(tmp_path, text):
    path = tmp_path / "values.csv"
    path.write_text(text)
    return path


def verdicts(tmp_path, text):
    return {(line[0], line[1]): line[4] for line in crossings.table(write(tmp_path, HEAD + text), crossings.rows())}


def test_a_miss_at_a_crossing_is_printed_as_missed(tmp_path):
    found = verdicts(tmp_path, "tune_high,ff_wcs_cold,5.319,GHz\ntune_low,ss_bcs_hot,5.139,GHz\n")
    assert found[("ff_wcs_cold", "tune_high")] == "missed"
    assert found[("ss_bcs_hot", "tune_low")] == "met"


def test_a_typ_only_row_is_not_judged_at_a_crossing(tmp_path):
    found = verdicts(tmp_path, "carrier_typ,ff_wcs_cold,5.027,GHz\ncarrier_typ,typ,5.258,GHz\n")
    assert found[("ff_wcs_cold", "carrier_typ")].startswith("not judged")
    assert found[("typ", "carrier_typ")] == "met"


def test_a_sample_is_judged_at_its_corner(tmp_path):
    found = verdicts(tmp_path, "tune_step_mc,slow_hot sample 7,2.6,%\n")
    assert found[("slow_hot sample 7", "tune_step_mc")] == "missed"


def test_a_row_without_a_limit_fails(tmp_path):
    with pytest.raises(SystemExit):
        crossings.table(write(tmp_path, HEAD + "nonsense,typ,1,V\n"), crossings.rows())


def test_no_figures_fail(tmp_path):
    with pytest.raises(SystemExit):
        crossings.table(write(tmp_path, HEAD), crossings.rows())


def test_worst_sample_and_misses_per_corner(tmp_path):
    lines = crossings.table(write(tmp_path, HEAD + "tune_step_mc,slow_hot sample 1,2.1,%\n"
                                  "tune_step_mc,slow_hot sample 2,2.7,%\ntune_high_mc,slow_cold sample 1,5.40,GHz\n"
                                  "tune_high_mc,slow_cold sample 2,5.38,GHz\ntune_step,typ,1.8,%\n"), crossings.rows())
    worst = {line[1]: line for line in crossings.worst_samples(lines, crossings.rows())}
    assert set(worst) == {"tune_step_mc", "tune_high_mc"}
    assert worst["tune_step_mc"][2] == "2.7 % (sample 2)" and worst["tune_step_mc"][4] == "missed in 1 of 2"
    assert worst["tune_high_mc"][2] == "5.38 GHz (sample 2)" and worst["tune_high_mc"][4] == "met"
