X level held down by the output level shift at hot corners
==========================================================

This is the full record behind the entry of the same name in the design failures (Local loops
section). Figures are from ``signoff sim signoff/pohsi.toml BENCH --corner C`` on the netlists of
the time, unless the text says otherwise.

With the self-cascoded sinks, the headroom bench still read +0.005 V at slow and -0.056 V at sf,
1.62 V, 0 C, because the X nodes sit one tail VSG and one shifter VSG under VDD (0.129 V at the
m = 30 peak at sf, 1.62 V, 0 C). We lowered the shifters' current density to lift X. The limit
turned out to be the output stage. Its input cascodes (XNSU, XNSL) have their drains one PMOS
VSG under VDD while IU and IL follow the X nodes, so every millivolt that X rises comes off the
cascodes' window (0.069 V over 0.12 V at fs, 1.98 V, 70 C before the change). A lift made by
current density also grows with temperature, 1.24 times from sf, 0 C to fs, 70 C at L = 1 and
1.38 times at L = 0.5. Three attempts:

1. All five shifters at 80/0.5 on W = 2, L = 8 biases (about 0.22 nA), XRS at 100/0.5. X rose by
   0.100 V at slow, 0.098 V at sf, 1.62 V, 0 C, 0.113 V at tt and 0.133 V at fast, and the sink
   windows read +0.106 and +0.040 V. The headroom row then failed at fast, where the output
   cascode's window fell from +0.102 to -0.024 V.
2. All five shifters at 40/0.5 and at 60/0.5 on the same biases. The sink window at sf, 1.62 V,
   0 C read +0.020 and +0.032 V, the output cascode's window +0.001 and -0.014 V at fast and
   -0.033 and -0.048 V at fs, 1.98 V, 70 C. At 40/0.5 the E-cell's forced device q3 also fell from
   +0.084 to -0.027 V at fs, 1.98 V, 70 C (integrator_headroom, device 7), because the E-cell's
   drains lift with its shifters while its sources swing down with the capacitor.
3. The E-cell keeps 40/1 at 0.48 nA. The divider and pair-B shifters are 80/1 on W = 2, L = 16
   biases (about 0.1 nA), which lifts X by 0.066 V at sf, 1.62 V, 0 C and 0.082 V at fast. With
   XRS at the shifters' own density (224/1) IU sat about 15 mV over the real X nodes and the
   output cascode read -0.013 V at fs, 1.98 V, 70 C. XRS at 120/1 puts IU and IL 3 to 6 mV under
   the real X nodes at rest at every corner. On the schematic this met the row everywhere
   (+0.008 V at sf, 1.62 V, 0 C, +0.011 V at fs, 1.98 V, 70 C).

Put back into the whole filter on the drawn integrator, attempt 3 broke Newton's operating point
at every corner ("source stepping failed"), and ngspice's transient fallback, which runs only
10 us, left the filter in a wrong state (the ac bench found no corner at tt). 80/1 shifters at
0.48 nA and 40/1 shifters at 0.1 nA failed the same way, while the original 40/1 at 0.48 nA
converges at every corner and crossing. A 30 ms transient fallback (``optran``) reached a
plausible state but broke the start-up and junction benches, which rely on a converged operating
point. So the divider and pair-B shifters are back at 40/1 and 0.48 nA and XRS at 24/1, and the
follower xfn keeps 64/1. The X-node windows left the headroom bench for ``splitter_dc``, whose
staircase transient reads the same circuit without Newton away from rest (row x_node_margin).
On the drawn filter the windows read at sf, 1.62 V, 0 C: -0.034 V for the X-node sinks
(x_node_margin) and -0.018 V for the headroom bench's synthetic sink window (headroom_margin),
and +0.030 and +0.044 V at slow (``signoff sim signoff/pohsi_crossings.toml splitter_dc headroom
--corner sf_low_cold``). Both rows stay unmet at that crossing with these figures. A larger lift
needs more room under the output stage's input mirrors and an operating point that converges.
