"""pohsi in the companding domain: three Sinh integrators on capacitor states, with block laws."""

from dataclasses import dataclass, field
import json

import numpy as np
from scipy import integrate

BOLTZMANN = 1.380649e-23
CHARGE = 1.602176634e-19
I0 = 0.5e-9


def thermal_voltage(temp_c):
    return BOLTZMANN * (temp_c + 273.15) / CHARGE


class ModelError(Exception):
    pass


@dataclass
class Law:
    """Output current of a block path against its input current, from a staircase of DC levels.

    The gain (output over input) is interpolated against the log of the input, because the
    phases span six decades.
    """
    inputs: np.ndarray
    outputs: np.ndarray

    def __post_init__(self):
        self.inputs = np.asarray(self.inputs, float)
        self.outputs = np.asarray(self.outputs, float)
        if (len(self.inputs) < 2 or len(self.inputs) != len(self.outputs)
                or not np.all(np.isfinite(self.inputs)) or not np.all(np.isfinite(self.outputs))
                or np.any(self.inputs <= 0) or np.any(np.diff(self.inputs) <= 0)):
            raise ModelError("a block law needs rising positive inputs and finite outputs")
        self._log_in = np.log(self.inputs)
        self._gain = self.outputs / self.inputs

    def __call__(self, current):
        current = np.asarray(current, float)
        if np.any(current > self.inputs[-1] * (1 + 1e-9)):
            raise ModelError("a phase current rose over the range of its measured law")
        if np.any(current <= 0):
            raise ModelError("a phase current is not positive")
        # under the sweep's lowest current the gain at that current holds: such a phase carries nothing
        return current * np.interp(np.log(current), self._log_in, self._gain)

    def slope(self, current, step=0.01):
        return (self(current * (1 + step)) - self(current * (1 - step))) / (2 * step * current)

    def scaled(self, factor):
        return Law(self.inputs, self.outputs * factor)


@dataclass
class SplitterLaw:
    """The splitter's phases against the signed input current, from a staircase of DC levels."""
    inputs: np.ndarray
    upper: np.ndarray
    lower: np.ndarray

    def __post_init__(self):
        self.inputs = np.asarray(self.inputs, float)
        self.upper = np.asarray(self.upper, float)
        self.lower = np.asarray(self.lower, float)
        arrays = (self.inputs, self.upper, self.lower)
        if (len(self.inputs) < 2 or len({len(a) for a in arrays}) != 1
                or not all(np.all(np.isfinite(a)) for a in arrays)
                or np.any(self.upper <= 0) or np.any(self.lower <= 0)
                or np.any(np.diff(self.inputs) <= 0)):
            raise ModelError("the splitter law needs rising inputs and positive phases")
        self._axis = np.arcsinh(self.inputs / 1e-9)

    def __call__(self, current):
        axis = np.arcsinh(np.asarray(current, float) / 1e-9)
        if np.any(axis < self._axis[0] - 1e-9) or np.any(axis > self._axis[-1] + 1e-9):
            raise ModelError("the input left the range of the splitter's measured law")
        upper = np.exp(np.interp(axis, self._axis, np.log(self.upper)))
        lower = np.exp(np.interp(axis, self._axis, np.log(self.lower)))
        return upper, lower


def ideal_splitter(current, idc=1e-9):
    root = np.sqrt(np.asarray(current, float) ** 2 + idc ** 2)
    return (root + current) / 2, (root - current) / 2


@dataclass
class Parameters:
    """Every figure of the model, for one corner.

    Integrator j has coefficient w_j = divider_j Io_j / (n VT C); its state line (the copies it
    sends on, and back to itself) lags by line_delay_j, and leak_j is its finite DC gain as a pole.
    """
    temp_c: float
    io: tuple
    slope: float
    cap: float
    divider: tuple = (1.0, 1.0, 1.0)
    leak: tuple = (0.0, 0.0, 0.0)
    line_delay: tuple = (0.0, 0.0, 0.0)
    splitter_gain: float = 1.0
    splitter_delay: float = 0.0
    output_gain: float = 1.0
    output_delay: float = 0.0
    idc: float = 1e-9
    splitter_law: SplitterLaw = None
    copy_law: tuple = None
    output_law: tuple = None
    noise: dict = field(default_factory=dict)

    def __post_init__(self):
        scalars = [self.temp_c, self.slope, self.cap, self.splitter_gain, self.splitter_delay,
                   self.output_gain, self.output_delay, self.idc,
                   *self.io, *self.divider, *self.leak, *self.line_delay]
        if len(self.io) != 3 or len(self.divider) != 3 or len(self.leak) != 3 or len(self.line_delay) != 3:
            raise ModelError("three integrators need three of each figure")
        if not all(np.isfinite(value) for value in scalars):
            raise ModelError("a model figure is not a number")
        if min(*self.io, self.slope, self.cap, self.idc, *self.divider) <= 0:
            raise ModelError("currents, slope factor, capacitance and gains must be positive")
        if min(*self.line_delay, self.splitter_delay, self.output_delay) < 0:
            raise ModelError("delays cannot be negative")

    @property
    def coefficients(self):
        vt = thermal_voltage(self.temp_c)
        return np.array([g * io / (self.slope * vt * self.cap) for g, io in zip(self.divider, self.io)])


def ideal_parameters(corner_hz=150.0, slope=1.3, cap=15.8e-12, temp_c=27.0):
    """The synthesis alone: a, k and d of the normalised Bessel poles, no delays, ideal laws."""
    wc = 2 * np.pi * corner_hz
    scale = slope * thermal_voltage(temp_c) * cap
    io = tuple(c * wc * scale for c in (1.3227, 1.0004, 2.0948))
    return Parameters(temp_c=temp_c, io=io, slope=slope, cap=cap)


# small signal

def responses(params, freq):
    """Output over the input, and over a current added to each integrator's forcing difference."""
    w = params.coefficients
    s = 2j * np.pi * np.asarray(freq, float)
    lag = [1 / (1 + s * tau) for tau in params.line_delay]
    split = params.splitter_gain / (1 + s * params.splitter_delay)
    out = params.output_gain / (1 + s * params.output_delay)
    p = params.leak

    overall = np.empty(len(s), complex)
    injected = np.empty((3, len(s)), complex)
    for i in range(len(s)):
        matrix = np.array([
            [s[i] + p[0] + w[0] * lag[0][i], 0, 0],
            [-w[1] * lag[0][i], s[i] + p[1], w[1] * lag[2][i]],
            [0, -w[2] * lag[1][i], s[i] + p[2] + w[2] * lag[2][i]]])
        sources = np.column_stack([[w[0] * split[i], 0, 0], np.diag(w)])
        states = np.linalg.solve(matrix, sources)
        y = out[i] * lag[2][i] * states[2]
        overall[i] = y[0]
        injected[:, i] = y[1:]
    return overall, injected


def f3db(params, low=1.0, high=10e3, points=2000):
    freq = np.logspace(np.log10(low), np.log10(high), points)
    gain = 20 * np.log10(np.abs(responses(params, freq)[0]))
    reference = np.interp(np.log10(10.0), np.log10(freq), gain)
    below = np.nonzero(gain < reference - 3)[0]
    below = below[freq[below] > 10]
    if not len(below):
        raise ModelError("the response never falls 3 dB under its 10 Hz gain")
    k = below[0]
    fraction = (gain[k - 1] - (reference - 3)) / (gain[k - 1] - gain[k])
    return float(np.exp(np.log(freq[k - 1]) + fraction * np.log(freq[k] / freq[k - 1])))


def gain_db(params, freq=10.0):
    return float(20 * np.log10(abs(responses(params, [freq])[0][0])))


# noise

def input_noise(params, low=1.0, high=150.0):
    """Input-referred noise density (A^2/Hz) and its rms over the band, from each block's own noise.

    params.noise holds, on one frequency grid, the splitter's phase-difference noise, each
    integrator's noise referred to its forcing difference, and the output stage's noise at OUT.
    """
    needed = ("freq", "splitter", "integrator", "output")
    if any(key not in params.noise for key in needed):
        raise ModelError("block noise is missing")
    freq = np.asarray(params.noise["freq"], float)
    band = (freq >= low * (1 - 1e-6)) & (freq <= high * (1 + 1e-6))
    if band.sum() < 2:
        raise ModelError("block noise does not cover the band")
    overall, injected = responses(params, freq)
    density = np.asarray(params.noise["splitter"], float) / params.splitter_gain ** 2
    for j in range(3):
        density = density + np.asarray(params.noise["integrator"][j], float) * np.abs(injected[j] / overall) ** 2
    density = density + np.asarray(params.noise["output"], float) / np.abs(overall) ** 2
    if not np.all(np.isfinite(density)) or np.any(density < 0):
        raise ModelError("block noise is not a density")
    rms = float(np.sqrt(np.trapezoid(density[band], freq[band])))
    return freq, density, rms


# large signal

def _copy_laws(params):
    """The copies sent to other blocks, each over its own small-signal gain at rest.

    The coefficient w already holds that gain, as the block's response was measured through it.
    """
    if params.copy_law is None:
        return (lambda i: i), (lambda i: i)
    rest = params.idc / 2
    upper, lower = params.copy_law
    return upper.scaled(1 / upper.slope(rest)), lower.scaled(1 / lower.slope(rest))


def _lag(target, level, tau):
    """Log of a phase that charges its node in weak inversion: tau at rest, tau I_rest / I elsewhere.

    A starved phase is slow to come back, which is where a class-AB line distorts at large m.
    """
    return (target / level - 1) / tau


def _derivatives(params):
    w = params.coefficients
    rest = params.idc / 2
    copy_u, copy_l = _copy_laws(params)
    split = params.splitter_law or (lambda current: ideal_splitter(current, params.idc))
    tau = np.asarray(params.line_delay)
    leak = np.asarray(params.leak)

    def derivative(t, state, drive):
        theta = state[0:3]
        line_u, line_l = rest * np.exp(state[3:6]), rest * np.exp(state[6:9])
        in_u, in_l = rest * np.exp(state[9]), rest * np.exp(state[10])
        out_u, out_l = rest * np.exp(state[11]), rest * np.exp(state[12])
        sent_u, sent_l = copy_u(line_u), copy_l(line_l)
        target_u, target_l = split(drive(t))

        forcing = np.array([
            (in_u + line_l[0]) - (in_l + line_u[0]),
            (sent_u[0] + sent_l[2]) - (sent_l[0] + sent_u[2]),
            (sent_u[1] + line_l[2]) - (sent_l[1] + line_u[2])])
        d_theta = (w * forcing - leak * params.idc * np.sinh(theta)) / (line_u + line_l)
        return np.concatenate([
            d_theta,
            _lag(rest * np.exp(theta), line_u, tau),
            _lag(rest * np.exp(-theta), line_l, tau),
            [_lag(target_u, in_u, params.splitter_delay), _lag(target_l, in_l, params.splitter_delay),
             _lag(sent_u[2], out_u, params.output_delay), _lag(sent_l[2], out_l, params.output_delay)]])

    return derivative


def _output(params, state):
    rest = params.idc / 2
    upper, lower = rest * np.exp(state[11]), rest * np.exp(state[12])
    if params.output_law is None:
        return params.output_gain * (upper - lower)
    out_u, out_l = params.output_law
    return out_u(upper) - out_l(lower)


def tone(params, mi, freq=10.0, periods=3, window=1, samples=2000):
    """Output over the last `window` periods of a tone of mi I0, integrated from rest.

    States: the three capacitors (Vcap - VREF over n VT), then the logs of every lagged phase over
    its rest current: U and L of each state line, the splitter's pair and the output stage's pair.
    """
    if params.splitter_delay <= 0 or params.output_delay <= 0 or min(params.line_delay) <= 0:
        raise ModelError("the tone needs every delay, so that the lagged phases have dynamics")
    amplitude = mi * I0
    derivative = _derivatives(params)

    def drive(t):
        return amplitude * np.sin(2 * np.pi * freq * t)

    stop = periods / freq
    times = stop - window / freq + np.arange(samples * window) / (samples * freq)
    # LSODA reads the THD of Radau to five digits at m = 10 to 1000, in a third of the time
    solution = integrate.solve_ivp(derivative, (0, stop), np.zeros(13), method="LSODA", t_eval=times,
                                   args=(drive,), rtol=1e-7, atol=1e-9, max_step=0.2 / freq)
    if not solution.success:
        raise ModelError(f"the tone at m = {mi} did not integrate: {solution.message}")
    return times, np.array([_output(params, solution.y[:, k]) for k in range(len(times))])


def thd_pct(params, mi, freq=10.0, harmonics=9, window=1):
    times, output = tone(params, mi, freq, window=window, periods=2 + window)
    spectrum = np.abs(np.fft.rfft(output)) / len(output)
    fundamental = spectrum[window]
    rest = spectrum[[window * k for k in range(2, harmonics + 1)]]
    return float(100 * np.sqrt(np.sum(rest ** 2)) / fundamental)


def dynamic_range(params, in_rms, limit_pct=2.0, grid=(10, 30, 100, 300, 600, 1000), steps=6, known=None):
    """rms input at limit_pct THD over the integrated input noise, in dB, and the m it was found at.

    When the THD stays under the limit up to the grid's top, the top stands as a lower bound.
    known maps modulation indices to THD figures already computed, which are not integrated again.
    """
    known = known or {}
    thd = [known[m] if m in known else thd_pct(params, m) for m in grid]
    above = [k for k, value in enumerate(thd) if value >= limit_pct]
    if not above:
        found, bounded = grid[-1], True
    elif above[0] == 0:
        raise ModelError("THD is over the limit at the smallest modulation index")
    else:
        low, high = grid[above[0] - 1], grid[above[0]]
        for _ in range(steps):
            middle = np.sqrt(low * high)
            if thd_pct(params, middle) >= limit_pct:
                high = middle
            else:
                low = middle
        found, bounded = low, False
    rms = found * I0 / np.sqrt(2)
    return float(20 * np.log10(rms / in_rms)), float(found), bounded


def save(params, path):
    data = {key: value for key, value in params.__dict__.items()
            if key not in ("splitter_law", "copy_law", "output_law", "noise")}
    laws = {}
    if params.splitter_law is not None:
        laws["splitter"] = [params.splitter_law.inputs.tolist(), params.splitter_law.upper.tolist(),
                            params.splitter_law.lower.tolist()]
    for name in ("copy_law", "output_law"):
        pair = getattr(params, name)
        if pair is not None:
            laws[name] = [[law.inputs.tolist(), law.outputs.tolist()] for law in pair]
    noise = {key: np.asarray(value).tolist() for key, value in params.noise.items()}
    with open(path, "w") as handle:
        json.dump({"figures": data, "laws": laws, "noise": noise}, handle)


def load(path):
    with open(path) as handle:
        data = json.load(handle)
    figures = {key: tuple(value) if isinstance(value, list) else value for key, value in data["figures"].items()}
    laws = data.get("laws", {})
    if "splitter" in laws:
        figures["splitter_law"] = SplitterLaw(*laws["splitter"])
    for name in ("copy_law", "output_law"):
        if name in laws:
            figures[name] = tuple(Law(*pair) for pair in laws[name])
    figures["noise"] = data.get("noise", {})
    return Parameters(**figures)


def main(argv=None):
    import argparse
    parser = argparse.ArgumentParser(description="THD of the model against modulation index")
    parser.add_argument("params", help="model.json that the model bench wrote")
    parser.add_argument("out", help="two columns: m and thd_pct")
    parser.add_argument("--mi", type=float, nargs="+", default=[10, 30, 100, 300, 600, 1000])
    args = parser.parse_args(argv)
    try:
        params = load(args.params)
        rows = [(mi, thd_pct(params, mi)) for mi in args.mi]
    except (ModelError, OSError, ValueError, KeyError, TypeError) as error:
        print(f"model: {error}", file=__import__("sys").stderr)
        return 1
    with open(args.out, "w") as handle:
        handle.write("# m thd_pct, the model of " + args.params + "\n")
        for mi, thd in rows:
            handle.write(f"{mi:g} {thd:.6g}\n")
    return 0


if __name__ == "__main__":
    raise SystemExit(main())
