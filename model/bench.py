"""Model bench: simulates the blocks and the whole filter at one corner, fits the model, prints figures."""

import argparse
import os
from pathlib import Path
import re
import sys

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "tools"))
import pohsi_model as model  # noqa: E402
import settled  # noqa: E402
import spice  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
DECKS = {
    "integrator": ROOT / "model/decks/integrator.sp",
    "integrator_law": ROOT / "model/decks/integrator_law.sp",
    "splitter": ROOT / "model/decks/splitter.sp",
    "output": ROOT / "model/decks/output.sp",
    "filter": ROOT / "bench/ac.sp",
}
FIT_HZ = (1.0, 300.0)


class BenchError(Exception):
    pass


# simulation

def simulate(name, folder, header, netlist):
    """Runs one deck with the corner's models and cells; any ngspice error stops the bench.

    A block deck starts from the state its circuit reaches after a 10 ms power-up: its circuit has
    more than one operating point, and the transient fallback of a plain `op` can end in another
    one (at slow it gave an integrator a negative Icosh). Newton must then converge from that state
    without the fallback. The filter deck is the ac bench as the specification runs it, from the
    corner's settled state that the ac bench itself starts from.
    """
    try:
        if name == "filter":
            state = settled.settled_state(DECKS[name], folder, header, netlist)
            (folder / "rest.nodeset").write_text(state)
            output = spice.run(DECKS[name], folder, name, header, netlist,
                               tail=[*spice.header_params(header), ".include rest.nodeset"])
            if "Transient op started" in output:
                raise BenchError("filter: Newton missed the settled state, and the fallback may end elsewhere")
            return output
        # the row's parameters (BW for the 40 Hz band) over the deck's own defaults
        params = spice.header_params(header)
        start = spice.power_up(DECKS[name], folder, "powerup", header, netlist, tail=params)
        (folder / "powerup.nodeset").write_text("\n".join(start) + "\n")
        output = spice.run(DECKS[name], folder, name, header, netlist, extra=[".include powerup.nodeset"],
                           tail=params)
    except spice.SpiceError as error:
        raise BenchError(str(error)) from None
    if "Transient op started" in output:
        raise BenchError(f"{name}: Newton missed the power-up state, and the fallback may end elsewhere")
    return output


def table(path):
    """Columns of a wrdata file by name; a missing, empty or garbled file fails."""
    if not path.is_file():
        raise BenchError(f"{path.name} was not written")
    rows = path.read_text().split("\n")
    names = rows[0].split()
    data = []
    for row in rows[1:]:
        if not row.strip():
            continue
        fields = row.split()
        if len(fields) != len(names):
            raise BenchError(f"{path.name}: a row has {len(fields)} fields for {len(names)} names")
        try:
            data.append([float(value) for value in fields])
        except ValueError:
            raise BenchError(f"{path.name}: a field is not a number") from None
    if not data:
        raise BenchError(f"{path.name} holds no rows")
    values = np.array(data)
    if not np.all(np.isfinite(values)):
        raise BenchError(f"{path.name}: a value is not finite")
    return {name: values[:, k] for k, name in enumerate(names)}


def printed(text, name):
    found = re.findall(rf"^\s*{name}\s*=\s*(\S+)\s*$", text, re.M)
    if len(found) != 1:
        raise BenchError(f"the filter's {name} was printed {len(found)} times")
    try:
        value = float(found[0])
    except ValueError:
        raise BenchError(f"the filter's {name} is not a number") from None
    if not np.isfinite(value):
        raise BenchError(f"the filter's {name} is not finite")
    return value


# fits

def one_pole(freq, response):
    """Gain and delay of g / (1 + s tau), least squares on 1/H over the fit band."""
    band = (freq >= FIT_HZ[0]) & (freq <= FIT_HZ[1])
    inverse = 1 / response[band]
    omega = 2 * np.pi * freq[band]
    gain = 1 / np.mean(inverse.real)
    delay = gain * np.sum(omega * inverse.imag) / np.sum(omega ** 2)
    return float(gain), float(delay)


def integrator_line(freq, forward):
    """w, leak p0 and delay tau of w / ((s + p0)(1 + s tau)), least squares on 1/F over the fit band."""
    band = (freq >= FIT_HZ[0]) & (freq <= FIT_HZ[1])
    s = 2j * np.pi * freq[band]
    inverse = 1 / forward[band]
    basis = np.column_stack([np.ones_like(s), s, s ** 2])
    matrix = np.vstack([basis.real, basis.imag])
    target = np.concatenate([inverse.real, inverse.imag])
    c0, c1, c2 = np.linalg.lstsq(matrix, target, rcond=None)[0]
    product = c0 * c2
    if abs(product) < 1e-12 * c1 ** 2:
        w = 1 / c1
    else:
        w = (c1 - np.sqrt(c1 ** 2 - 4 * product)) / (2 * product)
    if not np.isfinite(w) or w <= 0:
        raise BenchError("an integrator's response does not fit w / ((s + p0)(1 + s tau))")
    return float(w), float(c0 * w), float(c2 * w)


def complex_column(data, name):
    return data[f"{name}_re"] + 1j * data[f"{name}_im"]


def noise_density(data):
    return (data["onoise_spectrum"] / 1e9) ** 2


def plateaus(data, keys, step=0.5, span=7.5):
    """The last sample of every step of a staircase, one per setting of the swept sources.

    A sample is on a step while every swept source holds still; the latest visit to a setting wins.
    Every setting the staircase should reach must be there.
    """
    swept = np.column_stack([data[key] for key in keys])
    still = np.all(np.abs(np.diff(swept, axis=0)) < 1e-9, axis=1)
    ends = [k + 1 for k in range(len(still)) if still[k] and (k + 1 == len(still) or not still[k + 1])]
    found = {}
    for k in ends:
        setting = tuple(np.round(swept[k] / step) * step)
        if np.max(np.abs(swept[k] - np.array(setting))) < 1e-6:
            found[setting] = k
    levels = np.arange(-span, span + step / 2, step)
    for key in range(len(keys)):
        reached = {setting[key] for setting in found if all(v == 0 for j, v in enumerate(setting) if j != key)}
        missing = [level for level in levels if not any(abs(level - value) < 1e-9 for value in reached)]
        if missing:
            raise BenchError(f"the staircase of {keys[key]} never held {missing[0]:g}")
    return found


def law_columns(data, found, settings, names):
    rows = [found[setting] for setting in settings]
    return {name: data[name][rows] for name in names}


def positive_span(columns, phases):
    """The steps of a staircase, sorted by setting, out to the last ones on each side where every
    phase is still positive.

    Far past 1000 I0 the starved phase of the splitter sits at the leakage floor, under 1 pA, and
    can read at or under zero; the model's largest tone (m = 1000) stays inside the span that is
    kept, and a tone that leaves it fails the model. A non-positive phase at rest fails here.
    """
    good = np.all([columns[name] > 0 for name in phases], axis=0)
    middle = len(good) // 2
    if not good[middle]:
        raise BenchError("a phase is not positive at rest")
    low = middle
    while low > 0 and good[low - 1]:
        low -= 1
    high = middle
    while high < len(good) - 1 and good[high + 1]:
        high += 1
    return {name: values[low:high + 1] for name, values in columns.items()}


# corner

def measure(folder, header, netlist):
    runs = {name: folder / name for name in DECKS}
    texts = {name: simulate(name, runs[name], header, netlist) for name in DECKS}
    return read(runs, texts["filter"])


def read(runs, filter_text):
    op = table(runs["integrator"] / "op.txt")
    ac = table(runs["integrator"] / "ac.txt")
    freq = ac["frequency"]
    temp_c = float(op["temp_c"][0])
    vt = model.thermal_voltage(temp_c)

    io = tuple(float(op[f"io{j}_a"][0]) for j in (1, 2, 3))
    rest_k = int(np.argmin(abs(freq - 10)))
    slopes, caps, lines = [], [], []
    for j in (1, 2, 3):
        icosh = float(op[f"icosh{j}_a"][0])
        slopes.append(icosh / (vt * ac[f"gm{j}_re"][rest_k]))
        caps.append(abs(ac[f"y{j}_im"][rest_k]) / (2 * np.pi * freq[rest_k]))
        lines.append(integrator_line(freq, complex_column(ac, f"f{j}")))
    slope = float(np.mean(slopes))
    cap = float(np.mean(caps))
    if min(slopes) <= 0 or min(caps) <= 0:
        raise BenchError("slope factor or capacitance is not positive")
    ideal = [i / (slope * vt * cap) for i in io]
    divider = tuple(line[0] / w for line, w in zip(lines, ideal))

    split_ac = table(runs["splitter"] / "ac.txt")
    splitter_gain, splitter_delay = one_pole(split_ac["frequency"], complex_column(split_ac, "s"))
    out_ac = table(runs["output"] / "ac.txt")
    output_gain, output_delay = one_pole(out_ac["frequency"], complex_column(out_ac, "g"))

    # large-signal laws
    data = table(runs["integrator_law"] / "law.txt")
    found = plateaus(data, ["p"])
    copy = law_columns(data, found, sorted(found), ["u_u", "u_l", "x_u", "x_l"])
    upper = np.argsort(copy["u_u"])
    lower = np.argsort(copy["u_l"])
    copy_law = (model.Law(copy["u_u"][upper], copy["x_u"][upper]),
                model.Law(copy["u_l"][lower], copy["x_l"][lower]))
    data = table(runs["splitter"] / "law.txt")
    found = plateaus(data, ["p"])
    split = positive_span(law_columns(data, found, sorted(found), ["u_in", "u_u", "u_l"]), ["u_u", "u_l"])
    splitter_law = model.SplitterLaw(split["u_in"], split["u_u"], split["u_l"])
    data = table(runs["output"] / "law.txt")
    found = plateaus(data, ["p_u", "p_l"])
    output_law = (output_side(data, found, 0), output_side(data, found, 1))

    # noise
    grid = table(runs["splitter"] / "noise.txt")["frequency"]
    densities = {"splitter": noise_density(table(runs["splitter"] / "noise.txt")),
                 "output": noise_density(table(runs["output"] / "noise.txt"))}
    integrator_noise = []
    for j in (1, 2, 3):
        data = table(runs["integrator"] / f"noise{j}.txt")
        closed = np.interp(np.log(data["frequency"]), np.log(freq), np.abs(complex_column(ac, f"h{j}")))
        integrator_noise.append(noise_density(data) / closed ** 2)
    for name, data in (("output", table(runs["output"] / "noise.txt")),
                       *((f"integrator {j}", table(runs["integrator"] / f"noise{j}.txt")) for j in (1, 2, 3))):
        if len(data["frequency"]) != len(grid) or not np.allclose(data["frequency"], grid):
            raise BenchError(f"the {name} noise is on another frequency grid")

    params = model.Parameters(
        temp_c=temp_c, io=io, slope=slope, cap=cap, divider=divider,
        leak=tuple(line[1] for line in lines), line_delay=tuple(line[2] for line in lines),
        splitter_gain=splitter_gain, splitter_delay=splitter_delay,
        output_gain=output_gain, output_delay=output_delay,
        splitter_law=splitter_law, copy_law=copy_law, output_law=output_law,
        noise={"freq": grid, "splitter": densities["splitter"], "integrator": integrator_noise,
               "output": densities["output"]})
    transistors = printed(filter_text, "f3db_hz")
    return params, transistors


def output_side(data, found, side):
    """Output current against one phase, the other at rest, taken about rest so that the two add."""
    settings = sorted(setting for setting in found if setting[1 - side] == 0)
    name = ("phase_u", "phase_l")[side]
    sweep = law_columns(data, found, settings, [name, "out"])
    phase, out = sweep[name], sweep["out"]
    rest = settings.index((0.0, 0.0))
    sign = 1 if side == 0 else -1
    gain = sign * (out[rest + 1] - out[rest - 1]) / (phase[rest + 1] - phase[rest - 1])
    return model.Law(phase, sign * (out - out[rest]) + gain * phase[rest])


# figures

def figures(params, transistors, thd_points=(10, 30), dynamic=True):
    f3db = model.f3db(params)
    values = {
        "f3db_hz": f3db,
        "transistor_f3db_hz": transistors,
        "f3db_error_pct": 100 * (f3db / transistors - 1),
        "gain_db": model.gain_db(params),
    }
    known = {}
    for mi in thd_points:
        known[mi] = values[f"thd_m{mi}_pct"] = model.thd_pct(params, mi)
    freq, density, in_rms = model.input_noise(params)
    values["in_rms_pa"] = in_rms * 1e12
    if dynamic:
        dr, found, bounded = model.dynamic_range(params, in_rms, known=known)
        values["dr_db"] = dr
        values["dr_mi"] = found
        values["dr_thd_reached"] = 0 if bounded else 1

    vt = model.thermal_voltage(params.temp_c)
    values["slope_factor"] = params.slope
    values["cap_pf"] = params.cap * 1e12
    for j in range(3):
        values[f"coefficient{j + 1}_hz"] = params.coefficients[j] / (2 * np.pi)
        values[f"divider{j + 1}_gain"] = params.divider[j]
        values[f"line{j + 1}_delay_us"] = params.line_delay[j] * 1e6
        values[f"leak{j + 1}_hz"] = params.leak[j] / (2 * np.pi)
    values["splitter_delay_us"] = params.splitter_delay * 1e6
    values["output_delay_us"] = params.output_delay * 1e6
    values["vt_mv"] = vt * 1e3
    return values


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--folder", default=os.environ.get("SIGNOFF_DIR"))
    parser.add_argument("--header", default=os.environ.get("SIGNOFF_HEADER"))
    parser.add_argument("--netlist", default=os.environ.get("SIGNOFF_NETLIST"))
    parser.add_argument("--reuse", action="store_true", help="read the runs already in the folder")
    args = parser.parse_args(argv)
    if not args.folder or (not args.reuse and not (args.header and args.netlist)):
        parser.error("needs a run folder, the corner's header and its netlist")
    folder = Path(args.folder)
    try:
        if args.reuse:
            params, transistors = read({name: folder / name for name in DECKS},
                                       (folder / "filter" / "filter.log").read_text())
        else:
            params, transistors = measure(folder, args.header, args.netlist)
        model.save(params, folder / "model.json")
        # In the 40 Hz band (a row's BW = 1) only the corner is judged, so the tones are left out.
        band40 = float(os.environ.get("SIGNOFF_BW") or 0) > 0.5
        values = figures(params, transistors, thd_points=() if band40 else (10, 30), dynamic=not band40)
    except (BenchError, model.ModelError, OSError) as error:
        print(f"model bench: {error}", file=sys.stderr)
        return 1
    for name, value in values.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
