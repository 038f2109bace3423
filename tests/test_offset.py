import math
import os
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "tools"))
import offset  # noqa: E402


def make_run(tmp_path, values, corner="tt"):
    for index, value in enumerate(values, 1):
        folder = tmp_path / f"{corner}_sample_{index}"
        folder.mkdir()
        (folder / "post.log").write_text(f"settle_ms = 4.6\npower_nw = 80\noffset_na = {value}\n")
    return str(tmp_path)


def test_known_answer(tmp_path):
    folder = make_run(tmp_path, [-0.15, 0.05, 0.1, 0.4])
    figures = offset.summary(offset.read_run(folder, 4))
    assert figures["offset_mean_na"] == pytest.approx(0.1)
    assert figures["offset_sigma_na"] == pytest.approx(math.sqrt(0.155 / 3))
    assert figures["offset_min_na"] == -0.15
    assert figures["offset_max_na"] == 0.4


def test_extremes_in_both_orders():
    one = offset.summary([-0.2, 0.3])
    two = offset.summary([0.3, -0.2])
    assert (one["offset_min_na"], one["offset_max_na"]) == (-0.2, 0.3)
    assert (two["offset_min_na"], two["offset_max_na"]) == (-0.2, 0.3)


def test_missing_sample_fails(tmp_path, capsys):
    folder = make_run(tmp_path, [0.1, 0.2, 0.3])
    assert offset.main([folder, "--samples", "4"]) == 1
    assert "1 of 4 samples missing" in capsys.readouterr().err


def test_garbled_figure_fails(tmp_path):
    folder = make_run(tmp_path, [0.1, "nan-ish"])
    assert offset.main([folder, "--samples", "2"]) == 1


def test_sample_without_figure_fails(tmp_path):
    folder = make_run(tmp_path, [0.1, 0.2])
    (tmp_path / "tt_sample_2" / "post.log").write_text("settle_ms = 1000\n")
    assert offset.main([folder, "--samples", "2"]) == 1


def test_command_prints_figures(tmp_path, capsys):
    folder = make_run(tmp_path, [0.1, 0.3])
    assert offset.main([folder, "--samples", "2"]) == 0
    out = capsys.readouterr().out
    assert "offset_mean_na = 0.2" in out
    assert "samples = 2" in out
