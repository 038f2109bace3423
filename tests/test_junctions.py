import os
import shutil
import subprocess
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "tools"))
import junctions  # noqa: E402

CASES = os.path.join(os.path.dirname(__file__), "cases")
TOOL = os.path.join(os.path.dirname(__file__), "..", "tools", "junctions.py")

# ngspice 45 at tt: xpsource has its source 0.36 V above its body, xnbody its body 0.36 V above
# its source, xnreverse its source 0.36 V above its body, and xpdrain its drain 0.25 V above its body.
with open(os.path.join(CASES, "junctions_probe.txt")) as handle:
    PROBE = handle.read()


def show(case, devices):
    """A `show m : vbs vds` block as ngspice prints it, from (name, vbs, vds) triples."""
    lines = [f"case {case}", " BSIM4v5: Berkeley Short Channel IGFET Model-4"]
    lines.append("     device " + " ".join(f"{name:>21}" for name, _, _ in devices))
    lines.append("      model " + " ".join(f"{'x:nshort_model.21':>21}" for _ in devices))
    lines.append("        vbs " + " ".join(f"{vbs:>21g}" for _, vbs, _ in devices))
    lines.append("        vds " + " ".join(f"{vds:>21g}" for _, _, vds in devices))
    return "\n".join(lines) + "\n\n"


def run(tmp_path, text, *extra):
    path = tmp_path / "junctions.txt"
    path.write_text(text)
    env = {key: value for key, value in os.environ.items() if key != "SIGNOFF_DIR"}
    return subprocess.run([sys.executable, TOOL, str(path), *extra], capture_output=True, text=True, env=env)


def figure(output):
    for line in output.splitlines():
        if line.startswith("junction_forward_mv = "):
            return float(line.split("=")[1])
    raise AssertionError(f"no figure in {output!r}")


# known answers

def test_probe_reads_each_junction_with_its_sign():
    table = {name: junctions.forward_biases(vbs, vds) for name, vbs, vds in junctions.parse(PROBE)["rest"]}
    assert table["m.xpsource.msky130_fd"]["source"] == pytest.approx(0.36, abs=1e-6)
    assert table["m.xnbody.msky130_fd_p"]["source"] == pytest.approx(0.36, abs=1e-6)
    assert table["m.xnreverse.msky130_f"]["source"] == pytest.approx(-0.36, abs=1e-6)
    assert table["m.xpdrain.msky130_fd_"]["drain"] == pytest.approx(0.25, abs=1e-6)
    assert table["m.xpdrain.msky130_fd_"]["source"] == pytest.approx(0.0, abs=1e-6)


def test_probe_figure_is_the_pmos_source(tmp_path):
    done = run(tmp_path, PROBE, "--cases", "rest")
    assert done.returncode == 0, done.stderr
    assert figure(done.stdout) == pytest.approx(360.0, abs=0.01)
    assert "source junction of m.xpsource" in done.stdout


def test_reverse_bias_alone_reads_zero(tmp_path):
    text = show("rest", [("m.xa", -0.36, 0.4), ("m.xb", 0.0, 0.5)])
    done = run(tmp_path, text, "--cases", "rest")
    assert done.returncode == 0, done.stderr
    assert figure(done.stdout) == 0.0


def test_simulated_probe_matches_signs(tmp_path):
    # The signs come from BSIM4's own polarity handling, so the probe is also simulated here.
    root = os.environ.get("PDK_ROOT", "/opt/pdk")
    library = os.path.join(root, "sky130A", "libs.tech", "combined")
    assert shutil.which("ngspice"), "ngspice is not on the path"
    assert os.path.isdir(library), f"no SKY130 models under {library}"
    header = [".param MC_MM_SWITCH=0", ".param MC_PR_SWITCH=0", ".param corner_factor=1",
              ".param process_mc_factor=1", ".param mismatch_factor=1"]
    for name in ("continuous/parameters_fet_tt.spice", "continuous/parameters_res_nom.spice",
                 "continuous/parameters_cap_nom.spice", "continuous/models_global.spice",
                 "continuous/models_fet.spice", "corners/tt.spice"):
        header.append(f".include {os.path.join(library, name)}")
    with open(os.path.join(CASES, "junctions_probe.sp")) as handle:
        title, body = handle.read().split("\n", 1)
    (tmp_path / "probe.sp").write_text(title + "\n" + "\n".join(header) + "\n" + body)
    subprocess.run(["ngspice", "-b", "probe.sp"], cwd=tmp_path, capture_output=True, check=True, timeout=120)
    done = run(tmp_path, (tmp_path / "probe.txt").read_text(), "--cases", "rest")
    assert done.returncode == 0, done.stderr
    assert figure(done.stdout) == pytest.approx(360.0, abs=0.5)


# the worst of unequal values

@pytest.mark.parametrize("order", [1, -1])
def test_worst_device_in_both_orders(tmp_path, order):
    devices = [("m.xlow", 0.25, 0.6), ("m.xhigh", 0.36, 0.6)][::order]
    done = run(tmp_path, show("rest", devices), "--cases", "rest")
    assert figure(done.stdout) == pytest.approx(360.0)
    assert "of m.xhigh, case rest" in done.stdout


@pytest.mark.parametrize("order", [1, -1])
def test_worst_case_and_terminal_in_both_orders(tmp_path, order):
    rest = show("rest", [("m.xa", 0.0, 0.5), ("m.xb", 0.1, 0.3)])
    peak = show("plus", [("m.xa", 0.0, -0.42), ("m.xb", 0.0, 0.3)])
    text = rest + peak if order == 1 else peak.replace("case plus", "case rest") + rest.replace("case rest", "case plus")
    done = run(tmp_path, text, "--cases", "rest", "plus")
    assert done.returncode == 0, done.stderr
    assert figure(done.stdout) == pytest.approx(420.0)
    assert "drain junction of m.xa" in done.stdout


def test_devices_that_print_alike_are_kept_apart(tmp_path):
    devices = [("m.xdut.xsplit.xfeedba", 0.0, 0.4), ("m.xdut.xsplit.xfeedba", 0.2, 0.4)]
    done = run(tmp_path, show("rest", devices), "--cases", "rest")
    assert figure(done.stdout) == pytest.approx(200.0)
    assert "junction_devices = 2" in done.stdout


def test_every_junction_above_the_line_is_listed(tmp_path):
    devices = [("m.xa", 0.06, 0.5), ("m.xb", 0.03, 0.5), ("m.xc", 0.3, 0.5)]
    done = run(tmp_path, show("rest", devices), "--cases", "rest")
    listed = [line for line in done.stdout.splitlines() if line.startswith("above 50 mV")]
    assert len(listed) == 2
    assert "m.xc" in listed[0] and "m.xa" in listed[1]


# inputs that must fail

def test_missing_file_fails(tmp_path):
    done = subprocess.run([sys.executable, TOOL, str(tmp_path / "none.txt"), "--cases", "rest"],
                          capture_output=True, text=True)
    assert done.returncode != 0
    assert "junction_forward_mv" not in done.stdout


def test_garbled_value_fails(tmp_path):
    done = run(tmp_path, PROBE.replace("0.36", "0.3x6", 1), "--cases", "rest")
    assert done.returncode != 0
    assert "junction_forward_mv" not in done.stdout


def test_unknown_value_fails(tmp_path):
    done = run(tmp_path, PROBE.replace("-0.25", "?????????"), "--cases", "rest")
    assert done.returncode != 0


def test_missing_row_fails(tmp_path):
    text = "\n".join(line for line in PROBE.splitlines() if "vds" not in line or "xpsource" in line)
    done = run(tmp_path, text, "--cases", "rest")
    assert done.returncode != 0


def test_short_row_fails(tmp_path):
    lines = show("rest", [("m.xa", 0.1, 0.5), ("m.xb", 0.2, 0.5)]).splitlines()
    lines = [line.rsplit(None, 1)[0] if line.split()[:1] == ["vbs"] else line for line in lines]
    done = run(tmp_path, "\n".join(lines) + "\n", "--cases", "rest")
    assert done.returncode != 0


def test_missing_case_fails(tmp_path):
    done = run(tmp_path, PROBE, "--cases", "rest", "plus")
    assert done.returncode != 0


def test_empty_file_fails(tmp_path):
    done = run(tmp_path, "", "--cases", "rest")
    assert done.returncode != 0


def test_case_with_other_devices_fails(tmp_path):
    text = show("rest", [("m.xa", 0.0, 0.5)]) + show("plus", [("m.xb", 0.0, 0.5)])
    done = run(tmp_path, text, "--cases", "rest", "plus")
    assert done.returncode != 0


def test_fallback_operating_point_fails(tmp_path):
    log = tmp_path / "run.log"
    log.write_text("Note: Starting source stepping\nWarning: source stepping failed\nNote: Transient op started\n")
    done = run(tmp_path, PROBE, "--cases", "rest", "--log", str(log))
    assert done.returncode != 0


def test_true_gmin_stepping_passes(tmp_path):
    log = tmp_path / "run.log"
    log.write_text("Warning: Dynamic gmin stepping failed\nNote: True gmin stepping completed\n")
    done = run(tmp_path, PROBE, "--cases", "rest", "--log", str(log))
    assert done.returncode == 0, done.stderr
