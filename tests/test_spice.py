import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "tools"))
import settled  # noqa: E402
import spice  # noqa: E402

CASES = ROOT / "tests" / "cases"


# nodesets from an operating point

def test_nodesets_keep_node_voltages_only():
    lines = spice.nodesets((CASES / "rest_listing.txt").read_text())
    assert lines == [
        ".nodeset v(ibias)=3.1327682043e-01",
        ".nodeset v(in)=4.0749217826e-01",
        ".nodeset v(xdut.vref)=4.2068169936e-01",
        ".nodeset v(xdut.xint1.vcap)=4.2064627212e-01",
    ]


def test_nodesets_keep_the_sign():
    assert spice.nodesets("xdut.vcap = -1.5e-01\n") == [".nodeset v(xdut.vcap)=-1.5000000000e-01"]


@pytest.mark.parametrize("listing", ["", "vdd#branch = 1e-9\n", "xdut.vref = 0.4x\n", "xdut.vref 0.42\n"])
def test_nodesets_refuse_an_empty_or_garbled_listing(listing):
    with pytest.raises(spice.SpiceError):
        spice.nodesets(listing)


# figures a deck echoes

def test_figures_in_order_and_meas_lines_left_out():
    output = "gain10              =  -1.63e-01\ngain_db = -0.16301\nf3db_hz = 120.324\nwindow_met = 1\n"
    assert spice.figures(output) == [("gain_db", "-0.16301"), ("f3db_hz", "120.324"), ("window_met", "1")]


def test_figures_refuse_a_value_that_is_not_a_number():
    with pytest.raises(spice.SpiceError):
        spice.figures("f3db_hz = 14x.5\n")


# runs

def test_run_fails_on_a_missing_deck(tmp_path):
    with pytest.raises(OSError):
        spice.run(tmp_path / "none.sp", tmp_path, "none", "header.spice", "cells.spice")


def test_run_fails_on_an_ngspice_error(tmp_path):
    deck = tmp_path / "deck.sp"
    deck.write_text("title\nr1 a 0 1k\nv1 a 0 1\n.control\nmeas op nothing find v(b)\n.endc\n.end\n")
    (tmp_path / "header.spice").write_text("* none\n")
    (tmp_path / "cells.spice").write_text("* none\n")
    with pytest.raises(spice.SpiceError):
        spice.run(deck, tmp_path, "deck", tmp_path / "header.spice", tmp_path / "cells.spice")


# nodesets from the end of a power-up

def test_raw_nodesets_take_the_last_point_and_node_voltages_only():
    lines = spice.raw_nodesets((CASES / "powerup_rawfile.txt").read_text())
    assert lines == [".nodeset v(xd1.vcap)=4.2000000000e-01", ".nodeset v(xu1)=-3.1000000000e-01"]


@pytest.mark.parametrize("change", [
    ("No. Points: 2", "No. Points: 3"),          # a point is missing
    ("Values:\n", "Data:\n"),                    # no value section
    ("Flags: real", "Flags: complex"),            # not a transient
    ("\t-3.1e-01", "\t-3.1e-0x"),                 # a value that is not a number
    ("\t-3.1e-01", "\tnan"),                      # a node that is not finite
    ("\t2\tv(xd1.vcap)\tvoltage\n", ""),          # a variable left out of the list
])
def test_raw_nodesets_refuse_a_garbled_rawfile(change):
    text = (CASES / "powerup_rawfile.txt").read_text()
    assert change[0] in text
    with pytest.raises(spice.SpiceError):
        spice.raw_nodesets(text.replace(*change))


def test_power_up_of_an_rc_ends_at_its_supply(tmp_path):
    deck = tmp_path / "deck.sp"
    deck.write_text("rc charged from a 1 V supply\nv1 a 0 1\nr1 a b 1k\nc1 b 0 1u\n.control\nop\n.endc\n.end\n")
    (tmp_path / "header.spice").write_text("* none\n")
    (tmp_path / "cells.spice").write_text("* none\n")
    lines = spice.power_up(deck, tmp_path, "powerup", tmp_path / "header.spice", tmp_path / "cells.spice",
                           until=2e-3, step=1e-5)
    values = {line.split("=")[0]: float(line.split("=")[1]) for line in lines}
    # two time constants: 1 - exp(-2) of the supply
    assert values[".nodeset v(b)"] == pytest.approx(0.8647, abs=2e-3)
    assert values[".nodeset v(a)"] == pytest.approx(1.0)


# the nominal operating point shared by the samples of a corner

def corner_files(tmp_path, title, switch, seed, temp):
    (tmp_path / "inc.sp").write_text("r2 a 0 2k\n")
    rest = tmp_path / "rest.sp"
    rest.write_text(f"title\n.include {tmp_path / 'inc.sp'}\nr1 a 0 1k\n.control\nop\n.endc\n.end\n")
    header = tmp_path / f"header_{title}.spice"
    header.write_text(f"* {title}\n.param MC_MM_SWITCH={switch}\n.option seed={seed} reltol=1e-4\n.temp {temp}\n")
    cells = tmp_path / "cells.spice"
    cells.write_text(".subckt x a b\nr1 a b 1k\n.ends\n")
    return rest, header, cells


def test_rest_key_is_shared_by_the_samples_of_a_corner(tmp_path):
    nominal = settled.rest_key(*corner_files(tmp_path, "slow", 0, 1, 0))
    sample = settled.rest_key(*corner_files(tmp_path, "slow sample 12", 1, 12, 0))
    assert nominal == sample


def test_rest_key_follows_the_corner_the_cells_and_the_includes(tmp_path):
    rest, header, cells = corner_files(tmp_path, "slow", 0, 1, 0)
    key = settled.rest_key(rest, header, cells)
    hot = settled.rest_key(*corner_files(tmp_path, "slow temp=70", 0, 1, 70))
    rest, header, cells = corner_files(tmp_path, "slow", 0, 1, 0)
    cells.write_text(".subckt x a b\nr1 a b 2k\n.ends\n")
    other_cells = settled.rest_key(rest, header, cells)
    rest, header, cells = corner_files(tmp_path, "slow", 0, 1, 0)
    (tmp_path / "inc.sp").write_text("r2 a 0 3k\n")
    other_include = settled.rest_key(rest, header, cells)
    assert len({key, hot, other_cells, other_include}) == 4


def test_rest_key_fails_on_a_missing_include(tmp_path):
    rest, header, cells = corner_files(tmp_path, "slow", 0, 1, 0)
    (tmp_path / "inc.sp").unlink()
    with pytest.raises(OSError):
        settled.rest_key(rest, header, cells)


def divider(tmp_path, header_lines=("* tt", ".param MC_MM_SWITCH=0")):
    deck = tmp_path / "deck.sp"
    deck.write_text("divider\n.param rlow=3k\nv1 a 0 1\nr1 a b 1k\nr2 b 0 {rlow}\n"
                    ".control\nop\necho \"vb = $&v(b)\"\n.endc\n.end\n")
    header = tmp_path / "header.spice"
    header.write_text("\n".join(header_lines) + "\n")
    cells = tmp_path / "cells.spice"
    cells.write_text("* none\n")
    return deck, header, cells


def test_settled_state_reads_the_cache_and_writes_it_once(tmp_path, monkeypatch):
    monkeypatch.setattr(settled, "CACHE", tmp_path / "cache")
    deck, header, cells = divider(tmp_path)
    first = settled.settled_state(deck, tmp_path / "run1", header, cells)
    values = dict(line.split("=") for line in first.splitlines())
    assert float(values[".nodeset v(b)"]) == pytest.approx(0.75)
    assert len(list((tmp_path / "cache").glob("*.nodeset"))) == 1
    # a second sample of the corner runs no simulation
    second = settled.settled_state(deck, tmp_path / "run2", header, cells)
    assert second == first and not (tmp_path / "run2" / "powerup.log").exists()


def test_tail_parameters_override_the_deck_defaults(tmp_path):
    deck, header, cells = divider(tmp_path, ("* tt", ".param rlow=1k"))
    (name, value), = spice.figures(spice.run(deck, tmp_path, "run", header, cells,
                                              tail=spice.header_params(header)))
    # the row's 1k over the deck's own 3k halves the supply
    assert name == "vb" and float(value) == pytest.approx(0.5)
    # included before the deck, the header loses to the deck's default
    (_, value), = spice.figures(spice.run(deck, tmp_path, "plain", header, cells))
    assert float(value) == pytest.approx(0.75)


def test_settled_command_prints_the_deck_and_post_figures(tmp_path, monkeypatch, capsys):
    monkeypatch.setattr(settled, "CACHE", tmp_path / "cache")
    deck, header, cells = divider(tmp_path)
    code = settled.main([str(deck), "--folder", str(tmp_path / "run"), "--header", str(header),
                         "--netlist", str(cells), "--post", "echo 'twice = 1.5'"])
    printed = capsys.readouterr().out.splitlines()
    assert code == 0
    assert float(printed[0].split(" = ")[1]) == pytest.approx(0.75)
    assert printed[1] == "twice = 1.5"


def test_settled_command_fails_when_its_post_fails(tmp_path, monkeypatch):
    monkeypatch.setattr(settled, "CACHE", tmp_path / "cache")
    deck, header, cells = divider(tmp_path)
    code = settled.main([str(deck), "--folder", str(tmp_path / "run"), "--header", str(header),
                         "--netlist", str(cells), "--post", "exit 3"])
    assert code != 0


# cases of a deck that steps a parameter

@pytest.mark.parametrize("word, value", [("0", 0.0), ("5n", 5e-9), ("-15n", -15e-9), ("2.5meg", 2.5e6),
                                         ("1e-3", 1e-3), ("10m", 1e-2)])
def test_numbers_read_the_spice_scale(word, value):
    assert settled.number(word) == pytest.approx(value)


@pytest.mark.parametrize("text", ["idc", "idc=", "=5n", "idc=5x", "idc=5n,,0", "1dc=0"])
def test_garbled_cases_fail(text):
    with pytest.raises(spice.SpiceError):
        settled.cases(text)


def test_cases_sorted_and_distinct():
    assert settled.cases("idc=0,5n,-5n,0") == ("idc", [-5e-9, 0.0, 5e-9])


def test_chosen_nodesets_pick_the_nearest_case():
    states = [(-5.0, [".nodeset v(a)=1", ".nodeset v(x.b)=4"]), (0.0, [".nodeset v(a)=2", ".nodeset v(x.b)=5"]),
              (15.0, [".nodeset v(a)=3", ".nodeset v(x.b)=6"])]
    lines = settled.chosen("d", states)
    assert lines[0] == ".nodeset v(a)={d < -2.5 ? 1 : d < 7.5 ? 2 : 3}"
    assert lines[1] == ".nodeset v(x.b)={d < -2.5 ? 4 : d < 7.5 ? 5 : 6}"


def test_chosen_nodesets_refuse_cases_with_other_nodes():
    states = [(0.0, [".nodeset v(a)=1"]), (1.0, [".nodeset v(b)=1"])]
    with pytest.raises(spice.SpiceError):
        settled.chosen("d", states)


def test_each_case_runs_from_its_own_power_up(tmp_path, monkeypatch, capsys):
    monkeypatch.setattr(settled, "CACHE", tmp_path / "cache")
    deck, header, cells = divider(tmp_path)
    deck.write_text("divider\n.param rlow=3k\nv1 a 0 1\nr1 a b 1k\nr2 b 0 {rlow}\n"
                    ".control\nforeach r 1k 3k\nalterparam rlow = $r\nreset\nop\necho \"vb = $&v(b)\"\nend\n.endc\n.end\n")
    code = settled.main([str(deck), "--folder", str(tmp_path / "run"), "--header", str(header),
                         "--netlist", str(cells), "--cases", "rlow=1k,3k"])
    assert code == 0
    assert len(list((tmp_path / "cache").glob("*.nodeset"))) == 2
    nodeset = (tmp_path / "run" / "rest.nodeset").read_text()
    assert ".nodeset v(b)={rlow < 2000 ? 5" in nodeset
    printed = [float(line.split(" = ")[1]) for line in capsys.readouterr().out.splitlines()]
    assert printed == pytest.approx([0.5, 0.75])


@pytest.mark.parametrize("until", ["0", "-10m", "ten"])
def test_settled_command_refuses_a_power_up_that_is_not_a_positive_time(tmp_path, monkeypatch, until):
    monkeypatch.setattr(settled, "CACHE", tmp_path / "cache")
    deck, header, cells = divider(tmp_path)
    code = settled.main([str(deck), "--folder", str(tmp_path / "run"), "--header", str(header),
                         "--netlist", str(cells), f"--until={until}"])
    assert code != 0
