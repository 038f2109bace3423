Tail loops rang on the drawn cell
=================================

This is the full record behind the entry of the same name in the design failures (Layout section).
Figures are from ``signoff sim signoff/pohsi_integrator.toml integrator_tails --corner C`` on the
drawn integrator, unless the text says otherwise.

integrator_loops read 36.2% at tt, 36.5% at slow and 36.2% at fast, against 25%. The schematic
without wire loads read 12.9% at tt and 13.7% at fast. Loops 6 and 7 (the X step seen at gau
and gal) were the worst, then loop 5 at 21.9% at tt. Cause: the source nodes of the dividers
carry their wells. A divider's well is 104 um2 with 49 um of edge, which is 12.5 fF of area and
28.8 fF of edge, so sau and sal carry 56 and 66 fF where the schematic had 5 fF. With every
capacitor on the five source nodes removed from the extracted netlist, the tt figure falls to
15.4%. With the matched cascodes and the follower drawn as well, the cell read 35.1 / 35.3 /
35.1% (tt / slow / fast). Four attempts:

1. Closing the wells up (one tap at each end of a divider's well, gate contacts under the first
   gate, 0.20 um of well enclosure) took the divider's well from 153 to 104 um2 and the figure
   from 39.8 to 36.2% at tt.
2. A bypass across each A shifter (XU to gau, XL to gal), tried as ideal capacitors added to
   the extracted netlist, at rest at tt. 50 fF gave 26.2% and 150 fF gave 18.3% on loops 6 and
   7, and loops 4 and 5 stayed at 16 to 17%.
3. A capacitor from each X node to VSS, tried the same way. 100 fF gave 15.8% on loops 6 and 7
   and 15.6% on loop 5, but pair B's loop 3 rose from 17.3 to 19.8%, because IO now follows a
   slower divider. 300 fF took loops 6 and 7 to 4% and left loop 3 at 20.1%.
4. MIM capacitors of 8.5 um square (about 150 fF) on XU and XL, and of 7 um square (about
   100 fF) on db, each to VSS. This is the fix. The worst loop is now loop 1 (E-cell L at the
   m = 30 peak) or loop 5, which the new capacitors do not slow. On the drawn cell
   integrator_loops reads 15.0 / 15.3 / 14.2% (tt / slow / fast), 14.3% at slow with
   ``--at temp=70`` and 14.7% at fast with ``--at vdd=1.62``. On the schematic it reads 7.9 /
   7.8 / 7.9%. The X lines pay for it: the line delay of ``integrator_ac`` rose from 58.9 to
   64.1 us at tt and from 65.6 to 70.3 us at fast, and f3db rose from 145.6 to 146.7 Hz at tt.

The capacitors sit in a row beside the shifter wells on one met3 bottom plate on VSS, and each
top plate reaches its net's track in that row's channel through met4.
