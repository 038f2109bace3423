import sys
from dataclasses import replace
from pathlib import Path

import numpy as np
import pytest
from scipy import signal

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "model"))
import bench  # noqa: E402
import pohsi_model as model  # noqa: E402


def bessel_f3db(corner_hz):
    zeros, poles, gain = signal.bessel(3, 2 * np.pi * corner_hz, analog=True, norm="mag", output="zpk")
    freq = np.logspace(1, 3, 20001)
    _, response = signal.freqs_zpk(zeros, poles, gain, worN=2 * np.pi * freq)
    db = 20 * np.log10(np.abs(response))
    return freq[np.nonzero(db < -3.0103)[0][0]]


def with_delays(params, delay=20e-6):
    return replace(params, line_delay=(delay,) * 3, splitter_delay=delay, output_delay=delay)


# small signal

def test_ideal_blocks_give_the_bessel_corner():
    params = model.ideal_parameters(150.0)
    assert model.f3db(params) == pytest.approx(bessel_f3db(150.0), rel=0.005)
    zeros, poles, gain = signal.bessel(3, 2 * np.pi * 150.0, analog=True, norm="mag", output="zpk")
    _, at_10hz = signal.freqs_zpk(zeros, poles, gain, worN=[2 * np.pi * 10.0])
    assert model.gain_db(params) == pytest.approx(20 * np.log10(abs(at_10hz[0])), abs=1e-4)


def test_doubling_the_capacitor_halves_the_corner():
    params = with_delays(model.ideal_parameters(150.0))
    doubled = replace(params, cap=2 * params.cap, line_delay=(40e-6,) * 3, splitter_delay=40e-6,
                      output_delay=40e-6)
    freq = np.logspace(0, 3, 31)
    assert np.allclose(model.responses(doubled, freq / 2)[0], model.responses(params, freq)[0], rtol=1e-9)
    # the corner is read 3 dB under the 10 Hz gain, which droops a little more at 75 Hz
    assert model.f3db(doubled) == pytest.approx(model.f3db(params) / 2, rel=0.01)


def test_line_delay_raises_the_corner():
    params = model.ideal_parameters(150.0)
    delayed = replace(params, line_delay=(53e-6, 53e-6, 53e-6))
    assert 1.05 < model.f3db(delayed) / model.f3db(params) < 1.2


def test_missing_or_garbled_figures_fail():
    params = model.ideal_parameters()
    with pytest.raises(model.ModelError):
        replace(params, cap=float("nan"))
    with pytest.raises(model.ModelError):
        replace(params, io=(1e-9, 1e-9))
    with pytest.raises(model.ModelError):
        replace(params, slope=-1.3)
    with pytest.raises(model.ModelError):
        model.Law([1e-9, 1e-9], [1e-9, 2e-9])
    with pytest.raises(model.ModelError):
        model.SplitterLaw([-1e-9, 1e-9], [0.2e-9, 1.2e-9], [1.2e-9, float("nan")])
    with pytest.raises(model.ModelError):
        model.input_noise(params)



# large signal

def expected_thd(imbalance, mi, idc=1e-9):
    """THD of (1 + e) x_U - (1 - e) x_L = x + e sqrt(x^2 + idc^2) for a sine x of mi I0."""
    phase = 2 * np.pi * np.arange(4000) / 4000
    x = mi * model.I0 * np.sin(phase)
    spectrum = np.abs(np.fft.rfft(x + imbalance * np.sqrt(x ** 2 + idc ** 2)))
    return 100 * np.sqrt(np.sum(spectrum[2:10] ** 2)) / spectrum[1]


def unbalanced_output(params, imbalance):
    currents = np.logspace(-15, -5, 200)
    return replace(params, output_law=(model.Law(currents, (1 + imbalance) * currents),
                                       model.Law(currents, (1 - imbalance) * currents)))


def test_balanced_paths_distort_only_through_the_delays():
    # A lagged state reaches the divider late, which bends the companding law by about w tau.
    short = model.thd_pct(with_delays(model.ideal_parameters(), 1e-6), 30)
    long = model.thd_pct(with_delays(model.ideal_parameters(), 4e-6), 30)
    assert short < 0.005
    assert long / short == pytest.approx(4, rel=0.1)


def test_crossing_one_phase_pair_raises_the_distortion():
    params = with_delays(model.ideal_parameters())
    crossed = unbalanced_output(params, 0.05)
    assert model.thd_pct(crossed, 30) == pytest.approx(expected_thd(0.05, 30), rel=0.1)
    assert model.thd_pct(crossed, 30) > 10 * model.thd_pct(params, 30)


def test_the_companding_law_holds_at_large_modulation():
    params = with_delays(model.ideal_parameters(), 1e-6)
    assert model.thd_pct(params, 1000) < 0.005


def test_dynamic_range_finds_the_two_percent_point():
    params = unbalanced_output(with_delays(model.ideal_parameters()), 0.05)
    dr, found, bounded = model.dynamic_range(params, 1e-12, grid=(10, 30, 100), steps=3)
    assert not bounded
    assert expected_thd(0.05, found) < 2.0 < expected_thd(0.05, found * 1.5)
    assert dr == pytest.approx(20 * np.log10(found * model.I0 / np.sqrt(2) / 1e-12), abs=1e-6)


def test_dynamic_range_is_bounded_where_the_limit_is_never_reached():
    params = with_delays(model.ideal_parameters())
    dr, found, bounded = model.dynamic_range(params, 1e-12, grid=(10, 30), steps=1)
    assert bounded and found == 30


def test_dynamic_range_takes_a_known_thd_as_given():
    params = with_delays(model.ideal_parameters())
    # a known 5% at m = 30 puts the 2% point between 10 and 30, where the law alone never reaches it
    dr, found, bounded = model.dynamic_range(params, 1e-12, grid=(10, 30), steps=1, known={30: 5.0})
    assert not bounded and found == pytest.approx(np.sqrt(10 * 30))


# noise

def test_white_noise_at_the_input_integrates_over_the_band():
    params = model.ideal_parameters()
    freq = np.logspace(0, np.log10(150), 41)
    params = replace(params, noise={"freq": freq, "splitter": np.full(41, 1e-26),
                                    "integrator": [np.zeros(41)] * 3, "output": np.zeros(41)})
    _, density, rms = model.input_noise(params)
    assert rms == pytest.approx(np.sqrt(1e-26 * 149), rel=1e-3)


def test_output_noise_is_referred_through_the_filter():
    params = model.ideal_parameters()
    freq = np.logspace(0, np.log10(150), 41)
    params = replace(params, noise={"freq": freq, "splitter": np.zeros(41),
                                    "integrator": [np.zeros(41)] * 3, "output": np.full(41, 1e-26)})
    _, density, _ = model.input_noise(params)
    assert density[0] == pytest.approx(1e-26, rel=1e-3)
    assert density[-1] == pytest.approx(2e-26, rel=0.02)


# bench fits and files

def test_one_pole_fit():
    freq = np.logspace(0, 3, 61)
    response = 0.98 / (1 + 2j * np.pi * freq * 80e-6)
    gain, delay = bench.one_pole(freq, response)
    assert gain == pytest.approx(0.98, rel=1e-6)
    assert delay == pytest.approx(80e-6, rel=1e-6)


def test_integrator_fit():
    freq = np.logspace(0, 4, 81)
    s = 2j * np.pi * freq
    forward = 1200.0 / ((s + 3.0) * (1 + s * 50e-6))
    w, leak, delay = bench.integrator_line(freq, forward)
    assert w == pytest.approx(1200.0, rel=1e-6)
    assert leak == pytest.approx(3.0, rel=1e-4)
    assert delay == pytest.approx(50e-6, rel=1e-4)


def test_table_reads_named_columns(tmp_path):
    path = tmp_path / "op.txt"
    path.write_text(" frequency a_re\n 1.0 2.0\n 2.0 -3.5\n")
    data = bench.table(path)
    assert list(data["a_re"]) == [2.0, -3.5]


@pytest.mark.parametrize("text", ["", " frequency a\n", " frequency a\n 1.0 x\n", " frequency a\n 1.0\n",
                                  " frequency a\n 1.0 nan\n"])
def test_table_fails_on_garbled_files(tmp_path, text):
    path = tmp_path / "ac.txt"
    path.write_text(text)
    with pytest.raises(bench.BenchError):
        bench.table(path)


def test_table_fails_on_a_missing_file(tmp_path):
    with pytest.raises(bench.BenchError):
        bench.table(tmp_path / "ac.txt")


def test_printed_figure_must_appear_once():
    assert bench.printed("f3db_hz = 145.8\n", "f3db_hz") == 145.8
    for text in ("", "f3db_hz = 1\nf3db_hz = 2\n", "f3db_hz = nan\n", "f3db_hz = abc\n"):
        with pytest.raises(bench.BenchError):
            bench.printed(text, "f3db_hz")


def test_bench_fails_on_an_empty_run_folder(tmp_path, capsys):
    (tmp_path / "filter").mkdir()
    (tmp_path / "filter" / "filter.log").write_text("f3db_hz = 145.8\n")
    assert bench.main(["--folder", str(tmp_path), "--reuse"]) == 1
    assert "was not written" in capsys.readouterr().err


def test_saved_parameters_read_back(tmp_path):
    params = with_delays(model.ideal_parameters())
    currents = np.logspace(-15, -5, 50)
    params = replace(params, copy_law=(model.Law(currents, currents), model.Law(currents, 1.01 * currents)))
    model.save(params, tmp_path / "model.json")
    back = model.load(tmp_path / "model.json")
    assert model.f3db(back) == pytest.approx(model.f3db(params), rel=1e-9)
    assert back.copy_law[1](1e-9) == pytest.approx(1.01e-9, rel=1e-9)


def staircase(levels, hold=4, ramp=3):
    """Samples of a swept source: a ramp down, then each level held for a few samples."""
    p = list(np.linspace(0, levels[0], ramp))
    for level in levels:
        p += [level] * hold
    return np.array(p)


def test_plateaus_take_the_end_of_every_step():
    levels = np.arange(-7.5, 7.75, 0.5)
    p = staircase(levels)
    data = {"p": p, "x": np.arange(len(p), dtype=float)}
    found = bench.plateaus(data, ["p"])
    assert len(found) == 31
    ends = bench.law_columns(data, found, sorted(found), ["x"])["x"]
    assert list(ends) == [3 + 4 * k + 3 for k in range(31)]


def test_plateaus_fail_on_a_missing_step():
    levels = np.concatenate([np.arange(-7.5, 0, 0.5), np.arange(0.5, 7.75, 0.5)])
    with pytest.raises(bench.BenchError):
        bench.plateaus({"p": staircase(levels)}, ["p"])


def test_plateaus_of_two_sources_keep_each_sweep_apart():
    levels = np.arange(-7.5, 7.75, 0.5)
    sweep = staircase(levels)
    upper = np.concatenate([sweep, np.zeros(len(sweep))])
    lower = np.concatenate([np.zeros(len(sweep)), sweep])
    found = bench.plateaus({"p_u": upper, "p_l": lower}, ["p_u", "p_l"])
    assert (7.5, 0.0) in found and (0.0, -7.5) in found
    assert upper[found[(7.5, 0.0)]] == 7.5 and lower[found[(0.0, 7.5)]] == 7.5


# the splitter law's span

def test_positive_span_cuts_each_side_at_its_last_positive_step():
    columns = {"u_in": np.arange(-3.0, 4.0), "u_u": np.array([-1e-14, 1e-13, 1, 1, 1, 1, 1.0]),
               "u_l": np.array([1, 1, 1, 1, 1, 0.0, 1])}
    span = bench.positive_span(columns, ["u_u", "u_l"])
    assert list(span["u_in"]) == [-2.0, -1.0, 0.0, 1.0]
    assert list(span["u_u"]) == [1e-13, 1, 1, 1]


def test_positive_span_fails_on_a_phase_that_is_not_positive_at_rest():
    columns = {"u_in": np.arange(-1.0, 2.0), "u_u": np.array([1, 0.0, 1]), "u_l": np.ones(3)}
    with pytest.raises(bench.BenchError):
        bench.positive_span(columns, ["u_u", "u_l"])
