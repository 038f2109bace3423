import math
import os
import shutil
import struct
import subprocess
import sys

import numpy as np
import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "tools"))
import datasheet  # noqa: E402

TOOL = os.path.join(os.path.dirname(__file__), "..", "tools", "datasheet.py")
CASES = os.path.join(os.path.dirname(__file__), "cases")
PLOTS = ["ac_magnitude.png", "ac_group_delay.png", "thd.png", "noise.png", "step.png", "startup.png"]


def poles(frequency, pole_hz, count=1):
    return 1 / (1 + 1j * frequency / pole_hz) ** count


# group delay

def test_group_delay_of_one_pole():
    frequency = np.logspace(0, 4, 201)
    delay = datasheet.group_delay(frequency, poles(frequency, 100.0))
    tau = 1 / (2 * math.pi * 100.0)
    assert delay[0] == pytest.approx(tau, rel=1e-3)
    expected = tau / (1 + (frequency / 100.0) ** 2)
    low = frequency <= 1000
    assert np.allclose(delay[low], expected[low], rtol=0.01)


def test_group_delay_through_phase_wraps():
    # three poles pass -180 degrees near 173 Hz, so the phase wraps inside the sweep
    frequency = np.logspace(0, 4, 201)
    delay = datasheet.group_delay(frequency, poles(frequency, 100.0, 3))
    tau = 3 / (2 * math.pi * 100.0)
    expected = tau / (1 + (frequency / 100.0) ** 2)
    assert delay[0] == pytest.approx(tau, rel=1e-3)
    assert np.all(delay > 0)
    assert np.allclose(delay[frequency <= 1000], expected[frequency <= 1000], rtol=0.01)


def test_group_delay_refuses_falling_frequency():
    frequency = np.array([1.0, 10.0, 5.0, 100.0])
    with pytest.raises(datasheet.DatasheetError):
        datasheet.group_delay(frequency, poles(frequency, 100.0))


def test_magnitude_db():
    assert datasheet.magnitude_db(np.array([0.1, 1j, 10])) == pytest.approx([-20, 0, 20])
    with pytest.raises(datasheet.DatasheetError):
        datasheet.magnitude_db(np.array([1, 0]))


# run folders

def write_table(path, names, columns):
    rows = np.column_stack(columns)
    with open(path, "w") as handle:
        handle.write(" ".join(names) + "\n")
        for row in rows:
            handle.write(" ".join(f"{x:.12e}" for x in row) + "\n")


def make_run(folder, data_name, names, columns, run_log="", post_log=None,
             corner="tt, 1.8 V, 27 C", extracted=True):
    os.makedirs(folder)
    write_table(os.path.join(folder, data_name), names, columns)
    with open(os.path.join(folder, "run.sp"), "w") as handle:
        handle.write(f"* run at {corner}\n.param MC_MM_SWITCH=0\n")
    with open(os.path.join(folder, "cells.spice"), "w") as handle:
        handle.write("* The cells of bench x\n")
        if extracted:
            handle.write("* pohsi_integrator, extracted by the project\n")
        handle.write("* pohsi_integrator\n.subckt pohsi_integrator a b\n.ends\n")
    with open(os.path.join(folder, "run.log"), "w") as handle:
        handle.write("Circuit: x\n" + run_log)
    if post_log is not None:
        with open(os.path.join(folder, "post.log"), "w") as handle:
            handle.write(post_log)
    return str(folder)


def make_runs(root):
    frequency = np.logspace(0, 4, 201)
    runs = {"ac": []}
    for corner, pole in (("tt, 1.8 V, 27 C", 150.0), ("slow, 1.62 V, 0 C", 130.0),
                         ("fast, 1.98 V, 70 C", 160.0)):
        name = corner.split(",")[0]
        response = poles(frequency, pole, 3)
        runs["ac"].append(make_run(
            root / "ac" / name, "ac.txt", ["frequency", "response", "response"],
            [frequency, response.real, response.imag],
            run_log=f"gain_db = 0.0\nf3db_hz = {pole * 0.51:.4g}\n", corner=corner))

    time = np.linspace(0, 0.25, 2001)
    runs["thd"] = []
    for m, value in ((300, 0.34), (10, 0.19), (100, 0.29), (30, 0.24)):
        runs["thd"].append(make_run(
            root / "thd" / f"tt_mi_{m}.0", "thd.txt", ["time", "out", "vref"],
            [time, m * 0.5 * np.sin(2 * math.pi * 10 * time), np.full_like(time, 0.68)],
            post_log=f"thd_pct = {value}\nresidue_pct = 0.1\n"))

    noise_frequency = np.logspace(0, math.log10(150), 44)
    runs["noise"] = make_run(root / "noise", "noise.txt", ["frequency", "inoise_spectrum"],
                             [noise_frequency, 2e-13 / np.sqrt(noise_frequency)],
                             run_log="in_rms_pa = 1.9\nout_rms_pa = 1.7\n")

    time = np.linspace(0, 0.04, 4001)
    output = np.where(time > 1e-3, 0.5 * (1 - np.exp(-(time - 1e-3) / 1e-3)), 0.0)
    runs["step"] = make_run(root / "step", "step.txt", ["time", "out", "vref"],
                            [time, output, np.full_like(time, 0.68)],
                            post_log="overshoot_pct = 1.8\nstep_gain = 1.0\n")

    time = np.linspace(1e-8, 0.03, 3001)
    runs["startup"] = make_run(root / "startup", "startup.txt", ["time", "out", "supply"],
                               [time, -np.exp(-time / 1e-3), -44e-9 * (1 + np.exp(-time / 1e-3))],
                               post_log="settle_ms = 4.6\npower_nw = 80\n")
    return runs


def arguments(runs, out, *extra):
    return ["--out", str(out), "--ac", *runs["ac"], "--thd", *runs["thd"], "--noise", runs["noise"],
            "--step", runs["step"], "--startup", runs["startup"], *extra]


def png_size(path):
    with open(path, "rb") as handle:
        head = handle.read(24)
    assert head[:8] == b"\x89PNG\r\n\x1a\n"
    return struct.unpack(">II", head[16:24])


def test_draws_every_plot(tmp_path):
    runs = make_runs(tmp_path / "runs")
    out = tmp_path / "plots"
    assert datasheet.main(arguments(runs, out)) == 0
    for name in PLOTS:
        assert png_size(out / name) == (640, 400)
        assert 5_000 < os.path.getsize(out / name) < 100_000


def test_run_reads_corner_source_and_figures(tmp_path):
    runs = make_runs(tmp_path / "runs")
    run = datasheet.Run(runs["ac"][1], "ac.txt")
    assert run.corner == "slow, 1.62 V, 0 C"
    assert run.source == "schematic netlists, drawn integrator extracted"
    assert run.figure("f3db_hz") == pytest.approx(66.3)
    response = run.complex_column("response")
    assert response[0] == pytest.approx(1, abs=0.03)
    assert np.angle(response[0]) < 0


def test_schematic_run_says_so(tmp_path):
    folder = make_run(tmp_path / "run", "noise.txt", ["frequency", "inoise_spectrum"],
                      [np.array([1.0, 2.0, 3.0]), np.ones(3)], extracted=False)
    assert datasheet.Run(folder, "noise.txt").source == "schematic netlists"


def test_runs_on_different_netlists_refused(tmp_path):
    runs = make_runs(tmp_path / "runs")
    os.remove(os.path.join(runs["ac"][2], "cells.spice"))
    make_run(tmp_path / "schematic", "ac.txt", ["frequency", "response", "response"],
             [np.array([1.0, 2.0, 3.0]), np.ones(3), np.zeros(3)], run_log="f3db_hz = 150\n",
             extracted=False)
    runs["ac"][2] = str(tmp_path / "schematic")
    assert datasheet.main(arguments(runs, tmp_path / "plots")) == 1
    assert not os.path.exists(tmp_path / "plots" / "ac_magnitude.png")


def test_thd_points_in_rising_m_from_either_order(tmp_path):
    runs = [datasheet.Run(folder, "thd.txt") for folder in make_runs(tmp_path / "runs")["thd"]]
    for order in (runs, runs[::-1]):
        modulation, thd = datasheet.thd_points(order)
        assert list(modulation) == [10, 30, 100, 300]
        assert list(thd) == [0.19, 0.24, 0.29, 0.34]


def test_thd_runs_at_one_m_refused(tmp_path):
    runs = make_runs(tmp_path / "runs")
    twin = str(tmp_path / "again" / "tt_mi_30")
    shutil.copytree(runs["thd"][3], twin)
    runs["thd"].append(twin)
    assert datasheet.main(arguments(runs, tmp_path / "plots")) == 1


def test_late_failure_leaves_no_plot(tmp_path):
    # the step run ends before the step goes back, which is found only while drawing
    runs = make_runs(tmp_path / "runs")
    path = os.path.join(runs["step"], "step.txt")
    with open(path) as handle:
        lines = handle.readlines()
    with open(path, "w") as handle:
        handle.writelines(lines[:1001])
    out = tmp_path / "plots"
    assert datasheet.main(arguments(runs, out)) == 1
    assert sorted(os.listdir(out)) == []


def test_modulation_index_from_folder():
    assert datasheet.modulation_index("build/x/spec/thd/tt_mi_30.0") == 30
    assert datasheet.modulation_index("build/x/spec/thd/tt_mi_300/") == 300
    with pytest.raises(datasheet.DatasheetError):
        datasheet.modulation_index("build/x/spec/thd/tt")


# missing or garbled inputs

def test_missing_data_file_fails(tmp_path):
    runs = make_runs(tmp_path / "runs")
    os.remove(os.path.join(runs["noise"], "noise.txt"))
    out = tmp_path / "plots"
    assert datasheet.main(arguments(runs, out)) == 1
    for name in PLOTS:
        assert not os.path.exists(out / name)


def test_garbled_data_file_fails(tmp_path):
    runs = make_runs(tmp_path / "runs")
    with open(os.path.join(CASES, "datasheet_garbled_ac.txt")) as source:
        text = source.read()
    with open(os.path.join(runs["ac"][0], "ac.txt"), "w") as handle:
        handle.write(text)
    assert datasheet.main(arguments(runs, tmp_path / "plots")) == 1


def test_missing_figure_fails(tmp_path):
    runs = make_runs(tmp_path / "runs")
    os.remove(os.path.join(runs["thd"][2], "post.log"))
    assert datasheet.main(arguments(runs, tmp_path / "plots")) == 1


def test_real_column_refused_as_complex(tmp_path):
    folder = make_run(tmp_path / "run", "ac.txt", ["frequency", "response"],
                      [np.array([1.0, 2.0, 3.0]), np.ones(3)])
    with pytest.raises(datasheet.DatasheetError):
        datasheet.Run(folder, "ac.txt").complex_column("response")


def test_missing_run_folder_fails_from_the_command_line(tmp_path):
    runs = make_runs(tmp_path / "runs")
    runs["step"] = str(tmp_path / "nowhere")
    result = subprocess.run([sys.executable, TOOL, *arguments(runs, tmp_path / "plots")],
                            capture_output=True, text=True)
    assert result.returncode != 0
    assert "nowhere" in result.stderr


# the model's THD

def test_model_thd_is_drawn(tmp_path):
    runs = make_runs(tmp_path / "runs")
    model = tmp_path / "model_thd.txt"
    model.write_text("# m thd_pct\n10 0.2\n30 0.25\n100 0.3\n300 0.36\n")
    assert datasheet.main(arguments(runs, tmp_path / "plots", "--model-thd", str(model))) == 0
    assert png_size(tmp_path / "plots" / "thd.png") == (640, 400)


def test_overlay_thd_adds_its_curve():
    figure, axes = datasheet.plt.subplots()
    datasheet.overlay_thd(axes, [10, 30], [0.2, 0.3], "model")
    line = axes.get_lines()[-1]
    assert line.get_label() == "model"
    assert list(line.get_ydata()) == [0.2, 0.3]
    datasheet.plt.close(figure)


@pytest.mark.parametrize("text", ["", "10 0.2\n", "10 0.2\n30\n", "10 0.2\n30 x\n",
                                  "30 0.2\n10 0.3\n", "10 0.2\n30 -0.1\n"])
def test_garbled_model_thd_fails(tmp_path, text):
    runs = make_runs(tmp_path / "runs")
    model = tmp_path / "model_thd.txt"
    model.write_text(text)
    assert datasheet.main(arguments(runs, tmp_path / "plots", "--model-thd", str(model))) == 1


def test_missing_model_thd_fails(tmp_path):
    runs = make_runs(tmp_path / "runs")
    missing = str(tmp_path / "none.txt")
    assert datasheet.main(arguments(runs, tmp_path / "plots", "--model-thd", missing)) == 1


def test_command_bench_corner_from_its_header(tmp_path):
    with open(tmp_path / "header.spice", "w") as handle:
        handle.write("* slow\n.param MC_MM_SWITCH=0\n.temp 0\n.param vdd=1.62\n.param vload=0.9\n")
    assert datasheet.read_corner(str(tmp_path)) == "slow, 1.62 V, 0 C"


@pytest.mark.parametrize("text", ["* slow\n.temp 0\n", "* slow\n.temp 0\n.param vdd=1.6x\n",
                                  ".temp 0\n.param vdd=1.62\n"])
def test_garbled_command_bench_header_fails(tmp_path, text):
    with open(tmp_path / "header.spice", "w") as handle:
        handle.write(text)
    with pytest.raises(datasheet.DatasheetError):
        datasheet.read_corner(str(tmp_path))
