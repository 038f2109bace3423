import os
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "tools"))
import crossings  # noqa: E402

CASES = os.path.join(os.path.dirname(__file__), "cases")


def full_set(folder, crossing, overrides=None):
    """A log for every run of one crossing, each figure 1.0 unless overridden."""
    overrides = overrides or {}
    for label, (bench, wanted) in crossings.COLUMNS.items():
        pairs = [f"{name}={overrides.get(label + '.' + name, 1.0)}" for name in wanted]
        pairs.append("other_figure=-3e-09")
        text = f"{bench} {crossing} temp=70.0: " + ", ".join(pairs) + "\n"
        (folder / f"{crossing}__{label}.log").write_text(text)


def test_reads_figures_and_misses(tmp_path):
    full_set(tmp_path, "sf_high_hot", {"ac.f3db_hz": 177.3, "splitter_step.splitter_overshoot_pct": 26.1})
    with open(tmp_path / "sf_high_hot__splitter_step.log", "a") as handle:
        handle.write("row splitter_loops, missed on the schematic: 26.1 % (at most 25) at sf_high_hot\n")
    rows, columns, problems, misses, typical = crossings.collect(str(tmp_path))
    assert problems == []
    assert typical == []
    assert rows["sf_high_hot"]["ac.f3db_hz"] == pytest.approx(177.3)
    assert rows["sf_high_hot"]["splitter_step.splitter_overshoot_pct"] == pytest.approx(26.1)
    assert rows["sf_high_hot"]["ac.gain_db"] == pytest.approx(1.0)
    assert misses == ["sf_high_hot: splitter_loops on the schematic: 26.1 % (at most 25) at sf_high_hot"]


def test_table_keeps_each_crossing_apart(tmp_path):
    logs = tmp_path / "logs"
    logs.mkdir()
    full_set(logs, "fs_low_cold", {"thd_mi30.thd_pct": 0.4})
    full_set(logs, "ff_low_hot", {"thd_mi30.thd_pct": 1.8})
    assert crossings.main([str(logs), "--out", str(tmp_path / "table")]) == 0
    with open(tmp_path / "table.csv") as handle:
        lines = handle.read().splitlines()
    column = lines[0].split(",").index("thd_mi30.thd_pct")
    values = {line.split(",")[0]: float(line.split(",")[column]) for line in lines[1:]}
    assert values == {"ff_low_hot": 1.8, "fs_low_cold": 0.4}
    assert "| thd_mi30.thd_pct | 1.8 | 0.4 |" in (tmp_path / "table.md").read_text()


def test_missing_run_fails(tmp_path):
    full_set(tmp_path, "tt_low_cold")
    os.remove(tmp_path / "tt_low_cold__startup.log")
    assert crossings.main([str(tmp_path), "--out", str(tmp_path / "table")]) == 1
    assert "missing" in (tmp_path / "table.md").read_text()


def test_missing_figure_fails(tmp_path):
    full_set(tmp_path, "tt_low_cold")
    (tmp_path / "tt_low_cold__headroom.log").write_text("headroom tt_low_cold: vref=0.6\n")
    _, _, problems, _, _ = crossings.collect(str(tmp_path))
    assert any("no margin_v" in text for text in problems)


def test_crashed_run_fails(tmp_path):
    full_set(tmp_path, "tt_low_cold")
    (tmp_path / "tt_low_cold__step.log").write_text("ngspice stopped: timestep too small\n")
    assert crossings.main([str(tmp_path), "--out", str(tmp_path / "table")]) == 1


def test_garbled_figure_fails():
    with pytest.raises(crossings.CrossingError):
        crossings.read_log(os.path.join(CASES, "crossings_garbled", "sf_low_cold__ac.log"), "ac")


def test_empty_folder_fails(tmp_path):
    assert crossings.main([str(tmp_path), "--out", str(tmp_path / "table")]) == 1


def collect_with_misses(tmp_path, crossing, label, rows):
    """A full set of logs for one crossing, with "row ..., missed" lines added to one run's log."""
    full_set(tmp_path, crossing)
    with open(tmp_path / f"{crossing}__{label}.log", "a") as handle:
        for row in rows:
            handle.write(f"row {row}\n")
    return crossings.collect(str(tmp_path))


def test_typical_rows_are_listed_apart(tmp_path):
    _, _, problems, misses, typical = collect_with_misses(tmp_path, "ff_low_cold", "ac", [
        "f3db_typical, missed on the schematic: 177.3 Hz (at least 135, at most 165) at fast",
        "gain, missed on the schematic: 1.2 dB (at least -1, at most 1) at fast"])
    assert problems == []
    assert misses == ["ff_low_cold: gain on the schematic: 1.2 dB (at least -1, at most 1) at fast"]
    assert typical == ["ff_low_cold: f3db_typical on the schematic: 177.3 Hz (at least 135, at most 165) at fast"]


def test_a_run_in_the_40_hz_band_keeps_only_the_mode_rows_misses(tmp_path):
    _, _, problems, misses, _ = collect_with_misses(tmp_path, "ss_low_hot", "ac_bw1", [
        "f3db, missed on the schematic: 33.1 Hz (at least 110, at most 200) at slow bw=1",
        "bw40_f3db, missed on the schematic: 28.9 Hz (at least 29.3, at most 53.3) at slow bw=1"])
    assert problems == []
    assert misses == ["ss_low_hot: bw40_f3db on the schematic: 28.9 Hz (at least 29.3, at most 53.3) at slow bw=1"]
