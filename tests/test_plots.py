import importlib.util
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from model.extract import run_model

ROOT = Path(__file__).resolve().parent.parent
SCRIPT = ROOT / "doc" / "plots.py"
CASES = ROOT / "tests" / "cases"

specification = importlib.util.spec_from_file_location("plots", SCRIPT)
plots = importlib.util.module_from_spec(specification)
specification.loader.exec_module(plots)


def run(root, out):
    return subprocess.run([sys.executable, str(SCRIPT), str(root), "--out", str(out)], capture_output=True, text=True)


def test_missing_run_folder_is_named(tmp_path):
    (tmp_path / "run" / "spec").mkdir(parents=True)
    done = run(tmp_path / "run", tmp_path / "figures")
    assert done.returncode != 0
    assert str(tmp_path / "run" / "spec" / "tune" / "typ") in done.stderr
    assert not (tmp_path / "figures").exists()


def test_garbled_waveform_is_named(tmp_path):
    for corner in plots.CORNERS:
        folder = tmp_path / "run" / "spec" / "tune" / corner
        folder.mkdir(parents=True)
        shutil.copy(CASES / "garbled.txt", folder / "tune.txt")
    done = run(tmp_path / "run", tmp_path / "figures")
    assert done.returncode != 0
    assert "tune.txt" in done.stderr and "typ" in done.stderr
    assert not (tmp_path / "figures").exists()


def test_garbled_model_parameters(tmp_path):
    path = tmp_path / "model_parameters.txt"
    path.write_text("# generated\nTempC 27\nInductanceH two\n")
    with pytest.raises(plots.PlotError, match="model_parameters.txt:3"):
        plots.model_parameters(path)
    path.write_text("TempC 27\n")
    with pytest.raises(plots.PlotError, match="no IrefNominal"):
        plots.model_parameters(path)


def test_model_log_without_every_code(tmp_path):
    path = tmp_path / "model_run.log"
    path.write_text("code 0 5e9 0.9 0.006 -111 -110 5e9 4e-12 1e-12 3e-12 1e-14\n")
    with pytest.raises(plots.PlotError, match="codes \\[0\\]"):
        plots.model_codes(path)
    # a line without the four terms, as the model printed before it had them
    path.write_text("code 0 5e9 0.9 0.006 -111 -110 5e9\n")
    with pytest.raises(plots.PlotError, match="garbled"):
        plots.model_codes(path)


@pytest.mark.skipif(shutil.which("iverilog") is None, reason="needs Icarus Verilog")
def test_leeson_matches_the_model(tmp_path):
    from tests.test_model import PARAMETERS
    codes, _ = run_model(tmp_path, PARAMETERS)
    assert plots.model_codes(tmp_path / "model_run.log") == codes
    for code in (0, 7):
        f0, curve = plots.leeson(PARAMETERS, code, np.array([1e5, 1e6]))
        assert f0 == pytest.approx(codes[code][0], rel=1e-7)
        assert curve[1] == pytest.approx(codes[code][3], abs=1e-4)
        assert curve[0] == pytest.approx(curve[1] + 20, abs=0.1)
