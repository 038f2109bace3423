X level at sf, 1.62 V, 0 C: attempt 4
=====================================

Rows: x_node_margin and headroom_margin of ``signoff/pohsi_crossings.toml``, unmet at sf, 1.62 V,
0 C (-0.034 and -0.018 V on the drawn filter).

Change: none to the X level itself. The mismatch sizing took a2u, a2l and b2 from 10/1 to 25/2
and the MIMs on XU and XL from 8.5 to 11 um square (commits ab7417a and 33f1fb9). The plan
expected larger loop PMOS at the same current to lower their VSG and so lift the X nodes, and we
measured whether these sizes give room for another attempt.

Figures: ``signoff sim signoff/pohsi_crossings.toml splitter_dc --corner sf_low_cold --samples 0``
and the same for the headroom bench, on the drawn integrator's extracted netlist at commit
33f1fb9.

Result: x_node_margin reads -0.0339 V and headroom_margin -0.0185 V, as before the change. The
headroom bench puts IU at 0.229 V at rest and 0.137 V at the m = 30 peak. The other corners keep
their room (headroom_margin 0.226 V at tt, 0.044 V at slow and 0.102 V at fast).

Analysis: each X node sits one tail VSG and one shifter VSG under VDD, because the shifter's
source follows the X node up to the tail's gate. The forced device a2u (or a2l) hangs from the
source node above that, so a lower VSG in a2u lowers sau and sal and gives the tails more room,
but it does not move XU or XL. The new sizes therefore give no room, and no circuit change was
made. A lift of the X nodes still needs room under the output stage's input mirrors at the hot,
fast end, as attempts 1 to 3 found.

At the second sizing (every divider device at 2.25 times its area with the same W/L, 30/3 and
37.5/3, commit 137c414) VSG does not change, and x_node_margin and headroom_margin read -0.0339 V
and -0.0185 V at sf, 1.62 V, 0 C again (the same two benches on the extracted cell).
