X level at sf, 1.62 V, 0 C: attempt 2
=====================================

Rows: x_node_margin and headroom_margin of ``signoff/pohsi_crossings.toml``, unmet at sf, 1.62 V,
0 C (-0.034 and -0.018 V on the drawn filter).

Change: all five shifters of the integrator at 40/0.5, and then at 60/0.5, on the biases of
attempt 1, for a smaller lift than attempt 1 gave. These sizes were simulated and not committed.

Figures: ``signoff sim`` of the headroom and integrator_headroom benches on the schematic
netlists, at the locked corners and at the crossings, as recorded in the design failures ("X
level held down by the output level shift at hot corners").

Result: the X-node sink window at sf, 1.62 V, 0 C read +0.020 V (40/0.5) and +0.032 V (60/0.5).
The output stage's input cascode window read +0.001 and -0.014 V at fast, and -0.033 and
-0.048 V at fs, 1.98 V, 70 C, because a lift made by current density grows with temperature (1.38
times from sf, 0 C to fs, 70 C at L = 0.5). At 40/0.5 the E-cell's forced device q3 also fell
from +0.084 to -0.027 V at fs, 1.98 V, 70 C (integrator_headroom), as the E-cell's drains lift
with its shifters while its sources swing down with the capacitor. Neither size was kept.
