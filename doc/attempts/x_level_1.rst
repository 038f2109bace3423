X level at sf, 1.62 V, 0 C: attempt 1
=====================================

Rows: x_node_margin and headroom_margin of ``signoff/pohsi_crossings.toml``, unmet at sf, 1.62 V,
0 C (-0.034 and -0.018 V on the drawn filter).

Change: all five shifters of the integrator at 80/0.5 on W = 2, L = 8 biases (about 0.22 nA), and
the output stage's X replica XRS at 100/0.5, so that the X nodes sit higher under VDD (commit
131b98e).

Figures: ``signoff sim`` of the headroom bench on the schematic netlists of that commit, at the
locked corners and at the crossings, as recorded in the design failures ("X level held down by
the output level shift at hot corners").

Result: the X nodes rose by 0.113 V at tt, 0.100 V at slow, 0.133 V at fast and 0.098 V at sf,
1.62 V, 0 C, and the X-node sink windows read +0.106 V (slow) and +0.040 V (sf, 1.62 V, 0 C). The
headroom row then failed at fast, where the output stage's input cascode window fell from +0.102 to
-0.024 V, because IU and IL follow the X nodes up while the cascodes' drains stay one PMOS VSG
under VDD. The change was not kept.
