X level at sf, 1.62 V, 0 C: attempt 3
=====================================

Rows: x_node_margin and headroom_margin of ``signoff/pohsi_crossings.toml``, unmet at sf, 1.62 V,
0 C (-0.034 and -0.018 V on the drawn filter).

Change: the E-cell keeps its 40/1 shifters at 0.48 nA; the divider and pair-B shifters go to 80/1
on W = 2, L = 16 biases (about 0.1 nA), which lifts X by 0.066 V at sf, 1.62 V, 0 C and 0.082 V
at fast, with the X replica XRS at 120/1 (commit 25472f3).

Figures: ``signoff sim`` of the headroom bench on the schematic netlists, then of the whole
filter's benches with the drawn integrator's extracted netlist, as recorded in the design
failures ("X level held down by the output level shift at hot corners").

Result: on the schematic the rows were met everywhere (+0.008 V at sf, 1.62 V, 0 C and +0.011 V at
fs, 1.98 V, 70 C), with IU and IL 3 to 6 mV under the X nodes at rest. On the drawn integrator
Newton's operating point failed at every corner ("source stepping failed"), and ngspice's 10 us
transient fallback left the filter in a wrong state (the ac bench found no corner at tt). 80/1
shifters at 0.48 nA and 40/1 shifters at 0.1 nA failed the same way. A 30 ms transient fallback
reached a plausible state but broke the start-up and junction benches, which rely on a converged
operating point. The shifters went back to 40/1 at 0.48 nA (commit 86e3f6d).

Analysis: the X nodes sit one tail VSG and one shifter VSG under VDD, and the output stage's input
mirrors need IU and IL at that level, so any lift comes off the output cascodes' window at the hot,
fast end. A larger lift needs more room under the output mirrors and an operating point that
converges on the drawn cell.
