# The front end as the benches call it: python3 -m stailgm_meas.post BENCH in $SIGNOFF_DIR.
import os
import subprocess
import sys
from pathlib import Path

import numpy as np

from stailgm_meas import config
from stailgm_meas.measure import write_wrdata

ROOT = Path(__file__).resolve().parents[1]


def run(folder, *args):
    env = dict(os.environ, SIGNOFF_DIR=str(folder), PYTHONPATH=str(ROOT))
    return subprocess.run([sys.executable, "-m", "stailgm_meas.post", *args], env=env, cwd=ROOT,
                          capture_output=True, text=True, timeout=60)


def test_figures_on_stdout(tmp_path):
    x = np.linspace(-0.2, 0.2, 9)
    write_wrdata(tmp_path / config.LINEARITY_FILE, {"x": x, "out": 0.5 * x})
    result = run(tmp_path, "linearity")
    assert result.returncode == 0 and result.stderr == ""
    assert result.stdout.splitlines()[1] == "fs = 0.1"
    assert float(result.stdout.splitlines()[0].split(" = ")[1]) < 1e-9


def test_bad_input_exits_non_zero_with_message(tmp_path):
    (tmp_path / config.LINEARITY_FILE).write_text(" x  out\n 0.1 0.2\n 0.2\n")
    result = run(tmp_path, "linearity")
    assert result.returncode == 1 and result.stdout == ""
    assert "ragged or truncated" in result.stderr


def test_unknown_bench_fails(tmp_path):
    result = run(tmp_path, "nobench")
    assert result.returncode != 0 and result.stdout == "" and "invalid choice" in result.stderr


def test_inverted_output_fails_both_benches(tmp_path):
    x = np.linspace(-0.2, 0.2, 9)
    write_wrdata(tmp_path / config.LINEARITY_FILE, {"x": x, "out": -0.5 * x})
    result = run(tmp_path, "linearity")
    assert result.returncode == 1 and "inverted" in result.stderr
    grid = np.array([(a, b) for a in config.GRID_LEVELS for b in config.GRID_LEVELS])
    for sign, code in ((1, 0), (-1, 1)):
        write_wrdata(tmp_path / config.MULTIPLY_FILE,
                     {"x": grid[:, 0], "y": grid[:, 1], "out": sign * 1e-3 * grid[:, 0] * grid[:, 1]})
        result = run(tmp_path, "multiply")
        assert result.returncode == code
    assert "inverted" in result.stderr
