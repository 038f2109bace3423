import os
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "tools"))
import wells  # noqa: E402

CASES = os.path.join(os.path.dirname(__file__), "cases")


def case(name):
    return os.path.join(CASES, name)


def run(tmp_path, report):
    output = tmp_path / "out.spice"
    code = wells.main([case("wells_netlist.spice"), case(report), str(output)])
    return code, output


def test_known_answer_for_one_well(tmp_path):
    code, output = run(tmp_path, "wells_report.txt")
    assert code == 0
    lines = output.read_text().splitlines()
    added = [line.split() for line in lines if line.startswith("Cwell")]
    assert added[0][1:3] == ["sa", "VSS"]
    # 42 um of edge at 582.2 aF/um is 24.45 fF
    assert float(added[0][3]) == pytest.approx(24.45e-15, rel=1e-3)
    assert float(added[1][3]) == pytest.approx(87.33e-15, rel=1e-3)
    assert lines.index(".ends") > lines.index(" ".join(["Cwell2", "VDD", "VSS", added[1][3]]))
    assert "C0 sa VSS 1.2e-14" in lines


def test_missing_report_fails(tmp_path):
    code, output = run(tmp_path, "no_such_report.txt")
    assert code != 0
    assert not output.exists()


def test_unparsed_line_fails(tmp_path):
    code, output = run(tmp_path, "wells_garbled.txt")
    assert code != 0
    assert not output.exists()


def test_well_net_not_in_netlist_fails(tmp_path):
    code, output = run(tmp_path, "wells_unknown_net.txt")
    assert code != 0
    assert not output.exists()


def test_empty_report_fails(tmp_path):
    empty = tmp_path / "empty.txt"
    empty.write_text("# net area_um2 edge_um\n")
    with pytest.raises(wells.WellError):
        wells.read_wells(str(empty))


def merged(name):
    with open(case(name)) as handle:
        return wells.merge_devices(handle.read()).splitlines()


def test_parallel_fingers_merge_with_summed_junctions():
    lines = merged("wells_fingers.spice")
    fingers = [line.split() for line in lines if line.startswith("X0 ")]
    assert len(fingers) == 1
    words = fingers[0]
    assert words[1:6] == ["OUT", "IN", "sa", "sa", "sky130_fd_pr__pfet_01v8"]
    params = dict(word.split("=") for word in words[6:])
    assert params["m"] == params["mult"] == "3"
    # on OUT: 0.75, 0.6 (the turned finger's source) and 0.75; on sa: 1.5, 0.3 and 0.75
    assert float(params["ad"]) == pytest.approx(0.7)
    assert float(params["as"]) == pytest.approx(0.85)
    assert float(params["pd"]) == pytest.approx((5.3 + 4.6 + 5.3) / 3)
    assert float(params["ps"]) == pytest.approx((10.6 + 2.3 + 5.3) / 3)
    assert not any(line.startswith(("X1 ", "X2 ")) for line in lines)


def test_dummy_left_out_and_other_devices_kept():
    lines = merged("wells_fingers.spice")
    assert not any(line.startswith("X3 ") for line in lines)
    other = next(line for line in lines if line.startswith("X4 "))
    assert "m=" not in other and "l=2" in other
    assert "X5 OUT VSS sky130_fd_pr__cap_mim_m3_1 l=10 w=10" in lines
    assert "C0 sa VSS 1.2e-14" in lines
    assert any(line.startswith("* 5 transistors: 1 with all four") for line in lines)


def test_multiplied_device_fails():
    with pytest.raises(wells.WellError):
        wells.merge_devices(".subckt c A B\nX0 A B A A sky130_fd_pr__nfet_01v8 w=1 l=1 m=2\n.ends\n")


def test_garbled_parameter_fails():
    with pytest.raises(wells.WellError):
        wells.merge_devices(".subckt c A B\nX0 A B A A sky130_fd_pr__nfet_01v8 w=1 l\n.ends\n")
