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
