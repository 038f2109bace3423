import math
import os
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "tools"))
import mismatch  # noqa: E402

DONE = "Note: Simulation executed from .control section \n"


def make_run(tmp_path, samples, corner="slow"):
    for index, (gain, f3db) in enumerate(samples, 1):
        folder = tmp_path / f"{corner}_sample_{index}"
        folder.mkdir()
        (folder / "run.log").write_text(f"noise line\ngain_db = {gain}\nf3db_hz = {f3db}\n{DONE}")
    return str(tmp_path)


def test_known_answer(tmp_path):
    folder = make_run(tmp_path, [(0.0, 100.0), (0.0, 120.0), (0.0, 140.0), (0.0, 160.0)])
    figures = mismatch.summary(mismatch.read_run(folder, 4))
    assert figures["met"] == 3
    assert figures["f3db_mean_hz"] == pytest.approx(130.0)
    assert figures["f3db_sigma_hz"] == pytest.approx(math.sqrt(2000 / 3))
    assert figures["worst_sample"] == 1
    assert figures["worst_f3db_hz"] == 100.0


def test_worst_in_both_orders():
    near_gain = (-0.95, 150.0)
    near_corner = (0.0, 112.0)
    one = mismatch.summary([near_gain, near_corner])
    two = mismatch.summary([near_corner, near_gain])
    assert (one["worst_sample"], one["worst_f3db_hz"]) == (2, 112.0)
    assert (two["worst_sample"], two["worst_f3db_hz"]) == (1, 112.0)


def test_gain_outside_fails_the_sample():
    assert not mismatch.meets(-1.2, 150.0)
    assert not mismatch.meets(1.2, 150.0)
    assert mismatch.meets(0.9, 199.0)


def test_missing_sample_fails(tmp_path):
    folder = make_run(tmp_path, [(0.0, 150.0), (0.0, 151.0)])
    with pytest.raises(mismatch.MismatchError):
        mismatch.read_run(folder, 3)


def test_garbled_figure_fails(tmp_path):
    folder = make_run(tmp_path, [(0.0, 150.0), (0.0, "nan")])
    with pytest.raises(mismatch.MismatchError):
        mismatch.read_run(folder, 2)
    (tmp_path / "slow_sample_2" / "run.log").write_text("gain_db = 0.1\nf3db_hz = \n" + DONE)
    with pytest.raises(mismatch.MismatchError):
        mismatch.read_run(folder, 2)


def test_missing_figure_fails_on_the_command_line(tmp_path, capsys):
    folder = make_run(tmp_path, [(0.0, 150.0), (0.0, 151.0)])
    (tmp_path / "slow_sample_1" / "run.log").write_text("gain_db = 0.1\n" + DONE)
    assert mismatch.main([folder, "--samples", "2"]) == 1
    assert "no f3db_hz" in capsys.readouterr().err


def test_simulator_error_is_a_named_miss(tmp_path):
    folder = make_run(tmp_path, [(0.0, 120.0), (0.0, 999.0), (0.0, 140.0)])
    (tmp_path / "slow_sample_2" / "run.log").write_text(
        "Error: Transient op failed, timestep too small\ngain_db = \nf3db_hz = \n")
    figures = mismatch.summary(mismatch.read_run(folder, 3))
    assert (figures["samples"], figures["met"], figures["failed"]) == (3, 2, 1)
    assert figures["failed_samples"] == "2"
    assert figures["f3db_mean_hz"] == pytest.approx(130.0)
    assert figures["f3db_max_hz"] == 140.0


def test_a_cut_log_is_a_miss_and_a_finished_one_without_a_figure_fails(tmp_path):
    folder = make_run(tmp_path, [(0.0, 120.0), (0.0, 130.0), (0.0, 140.0)])
    (tmp_path / "slow_sample_3" / "run.log").write_text("Note: Transient op started\n")
    assert mismatch.read_run(folder, 3)[2] is None
    (tmp_path / "slow_sample_3" / "run.log").write_text("gain_db = 0.1\n" + DONE)
    with pytest.raises(mismatch.MismatchError):
        mismatch.read_run(folder, 3)
    (tmp_path / "slow_sample_3" / "run.log").write_text(
        "Error: Transient op failed, timestep too small\ngain_db = 0.1\n" + DONE)
    assert mismatch.read_run(folder, 3)[2] is None


def test_fewer_than_two_measured_samples_fail(tmp_path):
    folder = make_run(tmp_path, [(0.0, 120.0), (0.0, 130.0)])
    (tmp_path / "slow_sample_1" / "run.log").write_text("Error: no operating point\n")
    with pytest.raises(mismatch.MismatchError):
        mismatch.summary(mismatch.read_run(folder, 2))


def test_settled_command_runs_read_the_deck_log(tmp_path):
    folder = tmp_path
    for index, f3db in ((1, 125.0), (2, 105.0)):
        sample = folder / f"slow_sample_{index}"
        sample.mkdir()
        (sample / "command.log").write_text(f"gain_db = 0.1\nf3db_hz = {f3db}\n")
        (sample / "powerup.log").write_text(DONE)
        (sample / "run.log").write_text(f"gain_db = 0.1\nf3db_hz = {f3db}\n{DONE}")
    summary = mismatch.summary(mismatch.read_run(str(folder), 2))
    assert summary["met"] == 1 and summary["f3db_min_hz"] == pytest.approx(105.0)


def test_settled_command_run_that_failed_at_its_operating_point_is_a_miss(tmp_path):
    sample = tmp_path / "slow_sample_1"
    sample.mkdir()
    (sample / "powerup.log").write_text("Error: no convergence\n")
    assert mismatch.read_run(str(tmp_path), 1) == [None]
