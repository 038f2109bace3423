import math
import os
import sys

import numpy as np
import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "tools"))
import measure  # noqa: E402

CASES = os.path.join(os.path.dirname(__file__), "cases")


def write(tmp_path, names, columns, name="wave.txt"):
    path = tmp_path / name
    rows = np.column_stack(columns)
    with open(path, "w") as handle:
        handle.write(" ".join(names) + "\n")
        for row in rows:
            handle.write(" ".join(f"{x:.12e}" for x in row) + "\n")
    return str(path)


def uneven_time(stop, points, seed=3):
    # ngspice steps are uneven, so the tests are too
    steps = np.random.default_rng(seed).uniform(0.5, 1.5, points)
    time = np.concatenate(([0.0], np.cumsum(steps)))
    return time * stop / time[-1]


# thd

def test_thd_known_answer():
    time = uneven_time(0.25, 20000)
    value = 5e-9 * np.sin(2 * math.pi * 10 * time) + 1e-10 * np.sin(2 * math.pi * 30 * time + 0.3)
    assert measure.thd_pct(time, value, 10, 0.15, 0.25) == pytest.approx(2.0, rel=0.01)


def test_thd_counts_ninth_not_tenth():
    time = uneven_time(0.25, 20000)
    base = np.sin(2 * math.pi * 10 * time)
    ninth = measure.thd_pct(time, base + 0.01 * np.sin(2 * math.pi * 90 * time), 10, 0.15, 0.25)
    tenth = measure.thd_pct(time, base + 0.01 * np.sin(2 * math.pi * 100 * time), 10, 0.15, 0.25)
    assert ninth == pytest.approx(1.0, rel=0.01)
    assert tenth < 0.01


def test_thd_window_must_hold_whole_periods():
    time = uneven_time(0.25, 5000)
    with pytest.raises(measure.MeasureError):
        measure.thd_pct(time, np.sin(2 * math.pi * 10 * time), 10, 0.15, 0.23)


def test_thd_window_outside_run_fails():
    time = uneven_time(0.2, 5000)
    with pytest.raises(measure.MeasureError):
        measure.thd_pct(time, np.sin(2 * math.pi * 10 * time), 10, 0.15, 0.25)


def test_residue_sees_ringing_above_the_ninth():
    time = uneven_time(0.25, 200000)
    base = 5e-9 * np.sin(2 * math.pi * 10 * time) + 1e-10 * np.sin(2 * math.pi * 30 * time)
    clean = measure.residue_pct(time, base, 10, 0.15, 0.25)
    burst = base + 5e-11 * np.sin(2 * math.pi * 4000 * time)
    assert clean < 0.01
    # 50 pA at 4 kHz against a 5 nA tone is 1% in rms
    assert measure.residue_pct(time, burst, 10, 0.15, 0.25) == pytest.approx(1.0, rel=0.03)
    assert measure.thd_pct(time, burst, 10, 0.15, 0.25) == pytest.approx(2.0, rel=0.01)


# rejection

def test_rejection_known_answer_and_order():
    time = uneven_time(0.15, 60000)
    low = 2.5e-9 * np.sin(2 * math.pi * 10 * time)
    high = 2.5e-12 * np.sin(2 * math.pi * 1500 * time)
    assert measure.rejection_db(time, low + high, 10, 1500, 0.05, 0.15) == pytest.approx(60.0, abs=0.1)
    # tones swapped: the figure turns negative, not the same
    assert measure.rejection_db(time, low + high, 1500, 10, 0.05, 0.15) == pytest.approx(-60.0, abs=0.1)


# step

def step_wave(time, size, edge, overshoot):
    value = np.zeros_like(time)
    after = time >= edge
    tau = 1e-3
    elapsed = time[after] - edge
    value[after] = size * (1 - np.exp(-elapsed / tau) * np.cos(elapsed / tau * 2.0))
    peak = np.max(value[after]) - size
    return value * 1.0, peak / size * 100


def test_overshoot_rising_and_falling():
    time = uneven_time(0.014, 20000)
    value, expected = step_wave(time, 5e-10, 1e-3, None)
    up = measure.overshoot_pct(time, value, (0.5e-3, 1e-3), 1e-3, (12e-3, 14e-3))
    down = measure.overshoot_pct(time, -value, (0.5e-3, 1e-3), 1e-3, (12e-3, 14e-3))
    assert up == pytest.approx(expected, rel=0.02)
    assert down == pytest.approx(expected, rel=0.02)
    assert 1 < up < 30


def test_overshoot_scaled_step_is_same_percent():
    time = uneven_time(0.014, 20000)
    value, _ = step_wave(time, 5e-10, 1e-3, None)
    one = measure.overshoot_pct(time, value, (0.5e-3, 1e-3), 1e-3, (12e-3, 14e-3))
    two = measure.overshoot_pct(time, 2 * value + 1e-9, (0.5e-3, 1e-3), 1e-3, (12e-3, 14e-3))
    assert one == pytest.approx(two, rel=1e-6)


def test_overshoot_without_step_fails():
    time = uneven_time(0.014, 2000)
    with pytest.raises(measure.MeasureError):
        measure.overshoot_pct(time, np.ones_like(time), (0.5e-3, 1e-3), 1e-3, (12e-3, 14e-3))


def test_step_gain_known_answer_and_sign():
    time = uneven_time(0.014, 20000)
    value, _ = step_wave(time, 0.5, 1e-3, None)
    args = (time, value + 3.0, (0.5e-3, 1e-3), (12e-3, 14e-3))
    assert measure.step_gain(*args, 0.5) == pytest.approx(1.0, rel=1e-3)
    assert measure.step_gain(*args, 1.0) == pytest.approx(0.5, rel=1e-3)
    assert measure.step_gain(*args, -0.5) == pytest.approx(-1.0, rel=1e-3)


def test_step_gain_of_a_latched_output_is_zero():
    time = uneven_time(0.014, 2000)
    value = np.full_like(time, 777.6)
    assert measure.step_gain(time, value, (0.5e-3, 1e-3), (12e-3, 14e-3), 0.5) == pytest.approx(0.0)


def test_step_gain_zero_size_fails():
    time = uneven_time(0.014, 2000)
    with pytest.raises(measure.MeasureError):
        measure.step_gain(time, np.ones_like(time), (0.5e-3, 1e-3), (12e-3, 14e-3), 0.0)


def test_excursion_picks_worst_side():
    time = uneven_time(0.04, 20000)
    value = np.full_like(time, 0.6)
    value[(time > 0.026) & (time < 0.027)] += 0.03
    value[(time > 0.030) & (time < 0.031)] -= 0.05
    assert measure.excursion(time, value, (0.02, 0.025), 0.025, 0.04) == pytest.approx(0.05)
    value = 1.2 - value
    assert measure.excursion(time, value, (0.02, 0.025), 0.025, 0.04) == pytest.approx(0.05)


# settling

def test_settle_time_known_answer():
    time = np.linspace(0, 0.03, 30001)
    value = 1 - np.exp(-time / 2e-3)
    settled = measure.settle_time(time, value, 1.0, 0.05)
    assert settled == pytest.approx(-2e-3 * math.log(0.05), abs=2e-6)


def test_settle_time_never_settles():
    time = np.linspace(0, 0.03, 3001)
    assert measure.settle_time(time, time, 1.0, 0.05) is None


def startup_run(tmp_path, probes, supply=-40e-9, bands=None):
    time = np.linspace(0, 0.03, 30001)
    names = ["time", *probes, "supply"]
    columns = [time, *(shape(time) for shape in probes.values()), np.full_like(time, supply)]
    wave = write(tmp_path, names, columns)
    path = tmp_path / "bands.txt"
    path.write_text(bands if bands is not None else "".join(f"{name} 0.003\n" for name in probes))
    return wave, str(path)


def startup_figures(wave, bands, least="5e-9", offset=None):
    argv = ["startup", wave, "--bands", bands, "--final", "0.025", "0.03", "--supply", "supply",
            "--least-supply", least, "--vdd", "1.8", "--i0", "0.5e-9"]
    if offset:
        argv += ["--offset", offset]
    return dict(line.split(" = ") for line in run_main(argv).strip().splitlines())


def test_startup_figures(tmp_path):
    probes = {"slow": lambda t: 0.6 * (1 - np.exp(-t / 3e-3)),
              "fast": lambda t: 0.3 * (1 - np.exp(-t / 1e-3))}
    wave, bands = startup_run(tmp_path, probes)
    figures = startup_figures(wave, bands)
    assert float(figures["settle_ms"]) == pytest.approx(-3 * math.log(0.003 / 0.6), rel=0.01)
    assert float(figures["power_nw"]) == pytest.approx(1.8 * 40.5, rel=1e-6)


def test_startup_latest_probe_in_both_orders(tmp_path):
    late = lambda t: 0.6 * (1 - np.exp(-t / 3e-3))  # noqa: E731
    early = lambda t: 0.6 * (1 - np.exp(-t / 1e-3))  # noqa: E731
    (tmp_path / "one").mkdir()
    (tmp_path / "two").mkdir()
    one = startup_figures(*startup_run(tmp_path / "one", {"a": late, "b": early}))
    two = startup_figures(*startup_run(tmp_path / "two", {"a": early, "b": late}))
    expected = -3 * math.log(0.003 / 0.6)
    assert float(one["settle_ms"]) == pytest.approx(expected, rel=0.01)
    assert float(two["settle_ms"]) == pytest.approx(expected, rel=0.01)


def test_startup_offset_keeps_its_sign(tmp_path):
    probes = {"out": lambda t: -0.15 + 0.5 * np.exp(-t / 2e-3)}
    wave, bands = startup_run(tmp_path, probes)
    figures = startup_figures(wave, bands, offset="out")
    assert float(figures["offset_na"]) == pytest.approx(-0.15, abs=1e-4)


def test_startup_drifting_probe_fails_the_row(tmp_path):
    wave, bands = startup_run(tmp_path, {"vref": lambda t: 0.45 + 2.0 * t})
    assert startup_figures(wave, bands)["settle_ms"] == "1000"


def test_startup_circuit_that_never_started_fails_the_row(tmp_path):
    wave, bands = startup_run(tmp_path, {"vref": lambda t: np.full_like(t, 1e-4)}, supply=-2e-10)
    assert startup_figures(wave, bands)["settle_ms"] == "1000"


# inputs that must fail

def test_missing_file_fails(tmp_path, capsys):
    assert measure.main(["thd", str(tmp_path / "none.txt"), "--signal", "y", "--f0", "10",
                         "--start", "0.15", "--stop", "0.25"]) == 1


def test_garbled_file_fails(capsys):
    path = os.path.join(CASES, "garbled_wrdata.txt")
    assert measure.main(["thd", path, "--signal", "out", "--f0", "10",
                         "--start", "0.15", "--stop", "0.25"]) == 1
    assert "not numbers" in capsys.readouterr().err


def test_missing_column_fails(tmp_path):
    time = uneven_time(0.25, 2000)
    wave = write(tmp_path, ["time", "other"], [time, np.sin(2 * math.pi * 10 * time)])
    assert measure.main(["thd", wave, "--signal", "out", "--f0", "10",
                         "--start", "0.15", "--stop", "0.25"]) == 1


@pytest.mark.parametrize("bands", ["a 0.1 0.2\n", "a wide\n", "a 0\n", ""])
def test_garbled_bands_fail(tmp_path, bands):
    wave, path = startup_run(tmp_path, {"a": lambda t: t}, bands=bands)
    assert measure.main(["startup", wave, "--bands", path, "--final", "0.025", "0.03",
                         "--supply", "supply", "--least-supply", "5e-9", "--vdd", "1.8",
                         "--i0", "0.5e-9"]) == 1


def test_missing_bands_fail(tmp_path):
    wave, _ = startup_run(tmp_path, {"a": lambda t: t})
    assert measure.main(["startup", wave, "--bands", str(tmp_path / "none.txt"), "--final", "0.025",
                         "0.03", "--supply", "supply", "--least-supply", "5e-9", "--vdd", "1.8",
                         "--i0", "0.5e-9"]) == 1


def run_main(argv):
    import contextlib
    import io
    buffer = io.StringIO()
    with contextlib.redirect_stdout(buffer):
        assert measure.main(argv) == 0
    return buffer.getvalue()


def test_step_command_prints_gain(tmp_path):
    time = uneven_time(0.04, 20000)
    value, _ = step_wave(time, 0.5, 1e-3, None)
    wave = write(tmp_path, ["time", "out", "vref"], [time, value, np.full_like(time, 0.6)])
    out = run_main(["step", wave, "--signal", "out", "--reference", "vref", "--edge", "1e-3",
                    "--settled", "12e-3", "14e-3", "--size", "0.25",
                    "--large-edge", "25e-3", "--large-stop", "40e-3"])
    figures = dict(line.split(" = ") for line in out.strip().splitlines())
    assert float(figures["step_gain"]) == pytest.approx(2.0, rel=1e-3)


# settling from an EN edge

def test_startup_from_an_edge_counts_from_it(tmp_path):
    # held at 0.6 until an edge at 10 ms, then it falls away and climbs back with 3 ms
    time = np.linspace(0, 0.04, 40001)
    trace = np.where(time < 0.01, 0.6, 0.6 * (1 - np.exp(-(time - 0.01) / 3e-3)))
    wave = write(tmp_path, ["time", "a", "supply"], [time, trace, np.full_like(time, -40e-9)])
    bands = tmp_path / "bands.txt"
    bands.write_text("a 0.003\n")
    argv = ["startup", wave, "--bands", str(bands), "--final", "0.035", "0.04", "--supply", "supply",
            "--least-supply", "5e-9", "--vdd", "1.8", "--i0", "0.5e-9", "--from", "0.01"]
    figures = dict(line.split(" = ") for line in run_main(argv).strip().splitlines())
    assert float(figures["settle_ms"]) == pytest.approx(-3 * math.log(0.003 / 0.6), rel=0.01)


def test_startup_from_past_the_run_fails(tmp_path, capsys):
    time = np.linspace(0, 0.03, 3001)
    wave = write(tmp_path, ["time", "a", "supply"], [time, np.ones_like(time), np.full_like(time, -40e-9)])
    bands = tmp_path / "bands.txt"
    bands.write_text("a 0.003\n")
    argv = ["startup", wave, "--bands", str(bands), "--final", "0.025", "0.03", "--supply", "supply",
            "--least-supply", "5e-9", "--vdd", "1.8", "--i0", "0.5e-9", "--from", "0.05"]
    assert measure.main(argv) != 0


# output after a BW toggle

def toggle_wave(first, second):
    """Rest at 0.2 with a glitch of height h and decay tau at 10 and 50 ms, each (h, tau)."""
    time = np.linspace(0, 0.09, 90001)
    value = np.full_like(time, 0.2)
    for edge, (height, tau) in ((0.01, first), (0.05, second)):
        after = time >= edge
        value[after] += height * np.exp(-(time[after] - edge) / tau)
    return time, value


def test_toggle_known_answer():
    time, value = toggle_wave((0.04, 2e-3), (-0.01, 1e-3))
    moved, settled = measure.toggle_response(time, value, [0.01, 0.05], 0.04, 0.0025)
    assert moved == pytest.approx(0.04, rel=1e-3)
    assert settled == pytest.approx(-2e-3 * math.log(0.0025 / 0.04), rel=0.01)


def test_toggle_worst_in_both_orders():
    big, small = (0.04, 2e-3), (-0.01, 1e-3)
    one = measure.toggle_response(*toggle_wave(big, small), [0.01, 0.05], 0.04, 0.0025)
    two = measure.toggle_response(*toggle_wave(small, big), [0.01, 0.05], 0.04, 0.0025)
    assert one == pytest.approx(two, rel=0.01)


def test_toggle_span_past_the_run_fails():
    time, value = toggle_wave((0.04, 2e-3), (-0.01, 1e-3))
    with pytest.raises(measure.MeasureError):
        measure.toggle_response(time, value, [0.01, 0.07], 0.04, 0.0025)


def test_toggle_that_never_settles_fails():
    time = np.linspace(0, 0.09, 90001)
    value = 0.2 + 0.05 * np.sin(2 * np.pi * 200 * time) * (time > 0.01)
    with pytest.raises(measure.MeasureError):
        measure.toggle_response(time, value, [0.01], 0.04, 0.0025)


def test_toggle_command_prints_in_i0(tmp_path):
    time, value = toggle_wave((0.04, 2e-3), (-0.01, 1e-3))
    wave = write(tmp_path, ["time", "out"], [time, value])
    out = run_main(["toggle", wave, "--signal", "out", "--edges", "0.01", "0.05", "--span", "0.04",
                    "--unit", "0.5", "--band", "0.0025"])
    figures = dict(line.split(" = ") for line in out.strip().splitlines())
    assert float(figures["toggle_excursion_i0"]) == pytest.approx(0.08, rel=1e-3)
