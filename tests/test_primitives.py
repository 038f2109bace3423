import os
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "layout"))
import primitives  # noqa: E402


def boxes(drawing, layer):
    shapes = drawing.top.shapes(drawing.index[layer])
    return sorted((b.left, b.bottom, b.right, b.top) for b in (s.box for s in shapes.each()))


def test_mos_strip_diffusion_and_straps():
    drawing = primitives.Drawing("strip")
    right, straps = primitives.mos_strip(drawing, "p", 1.0, 2.0, 2, 1.5, 0.5, "d", "g", "s")

    # two 0.5 um gates: 0.30 end, gate, 0.30 gap, gate, 0.30 end
    assert right == pytest.approx(2.9)
    assert boxes(drawing, "diff") == [(1000, 2000, 2900, 3500)]
    assert len(boxes(drawing, "poly")) == 4
    assert [net for _, _, net in straps] == ["g", "s", "d", "s"]


def test_mirrored_strip_lands_on_the_other_side():
    drawing = primitives.Drawing("mirror")
    drawing.axis = 5.0
    primitives.mos_strip(drawing, "n", 1.0, 0.0, 1, 0.42, 0.15, "d", "g", "s")
    assert boxes(drawing, "diff") == [(8250, 0, 9000, 420)]


def test_fingers_sum_to_the_width_on_the_grid():
    assert primitives.fingers(12.0) == (3, 4.0)
    count, width = primitives.fingers(10.01)
    assert count * width == pytest.approx(10.01)


def test_schematic_reader_takes_the_cell(tmp_path):
    deck = tmp_path / "cell.sp"
    deck.write_text(".subckt other a b\nx1 a b b b sky130_fd_pr__nfet_01v8 w=1 l=1\n.ends\n"
                    ".subckt leaf d g s\nxm1 d g s s sky130_fd_pr__nfet_01v8 w=2.5 l=0.15\n.ends\n")
    ports, devices = primitives.read_schematic(deck, "leaf")
    assert ports == ["d", "g", "s"]
    assert list(devices) == ["xm1"]
    assert devices["xm1"]["w"] == pytest.approx(2.5)
    assert devices["xm1"]["nodes"] == ["d", "g", "s", "s"]
