import os
import pathlib
import subprocess
import sys

import numpy as np
import pytest

from rgs import snm_post

ROOT = pathlib.Path(__file__).resolve().parent.parent


def step(threshold):
    # ideal inverter on a 1 V supply, falling from 1 to 0 at the threshold
    low = np.linspace(0.0, threshold, 50)
    high = np.linspace(threshold, 1.0, 50)
    return np.concatenate([low, high]), np.concatenate([np.ones(50), np.zeros(50)])


def ramp(start, stop):
    # finite-gain inverter, 1 below start, 0 above stop, linear between
    x = np.unique(np.concatenate([np.linspace(0.0, 1.0, 101), [start, stop]]))
    return x, np.interp(x, [start, stop], [1.0, 0.0])


def write_butterfly(folder, q_inverter, qb_inverter):
    # q_inverter gives QB from a forced Q, qb_inverter gives Q from a forced QB
    np.savetxt(folder / snm_post.Q_SWEEP, np.column_stack(q_inverter))
    np.savetxt(folder / snm_post.QB_SWEEP, np.column_stack(qb_inverter))


def run_post(folder):
    environment = dict(os.environ, SIGNOFF_DIR=str(folder))
    return subprocess.run([sys.executable, "-m", "rgs.snm_post"], cwd=ROOT, env=environment,
                          capture_output=True, text=True)


def test_unequal_lobes_second_smaller(tmp_path):
    # lobes of min(0.4, 1 - 0.2) and min(1 - 0.4, 0.2)
    write_butterfly(tmp_path, step(0.4), step(0.2))
    lobes = snm_post.lobe_squares(*step(0.4), *step(0.2))
    assert sorted(lobes) == pytest.approx([0.2, 0.4], abs=1e-3)
    assert snm_post.read_snm(tmp_path) == pytest.approx(0.2, abs=1e-3)


def test_unequal_lobes_first_smaller(tmp_path):
    # lobes of min(0.8, 1 - 0.6) and min(1 - 0.8, 0.6), the small one on the other side
    write_butterfly(tmp_path, step(0.8), step(0.6))
    assert snm_post.read_snm(tmp_path) == pytest.approx(0.2, abs=1e-3)


def test_curves_exchanged(tmp_path):
    write_butterfly(tmp_path, step(0.2), step(0.4))
    assert snm_post.read_snm(tmp_path) == pytest.approx(0.2, abs=1e-3)


def test_finite_gain(tmp_path):
    # the square from (0, 0.6) to (0.4, 1) touches both curves
    write_butterfly(tmp_path, ramp(0.4, 0.6), ramp(0.4, 0.6))
    assert snm_post.read_snm(tmp_path) == pytest.approx(0.4, abs=1e-3)


def test_command_prints_millivolts(tmp_path):
    write_butterfly(tmp_path, step(0.4), step(0.2))
    result = run_post(tmp_path)
    assert result.returncode == 0
    name, value = result.stdout.strip().split(" = ")
    assert name == "snm_mv"
    assert float(value) == pytest.approx(200.0, abs=1.0)


def test_missing_file_fails(tmp_path):
    np.savetxt(tmp_path / snm_post.Q_SWEEP, np.column_stack(step(0.5)))
    result = run_post(tmp_path)
    assert result.returncode != 0
    assert "missing" in result.stderr


@pytest.mark.parametrize("text", ["", "0.0 1.6\n0.1 garbage\n", "0.0 1.6 0.3\n" * 20, "0.0 nan\n" * 20])
def test_bad_file_fails(tmp_path, text):
    write_butterfly(tmp_path, step(0.5), step(0.5))
    (tmp_path / snm_post.QB_SWEEP).write_text(text)
    result = run_post(tmp_path)
    assert result.returncode != 0
    assert "snm_mv" not in result.stdout


def test_no_run_folder_fails():
    environment = {key: value for key, value in os.environ.items() if key != "SIGNOFF_DIR"}
    result = subprocess.run([sys.executable, "-m", "rgs.snm_post"], cwd=ROOT, env=environment,
                            capture_output=True, text=True)
    assert result.returncode != 0
