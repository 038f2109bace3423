Upper tail step undone by the IN loop
=====================================

This is the full record behind the entry of the same name in the design failures (Local loops
section). Figures are from ``signoff sim signoff/pohsi.toml BENCH --corner C`` on the netlists of
the time, unless the text says otherwise.

A direct step of 52 pA on the upper forced drain at rest reads 24.9% at fast and 26.2% at sf,
1.98 V, 70 C. The tail loop itself settles in about 12 us. Most of the reading comes from IN's
loop afterwards: the step raises s2 by about 2 mV, which raises u_U through P4, and IN's loop
then lowers IN by about 1 mV over some 200 us until u_U and u_L agree again. That hands part of
the tail's step back, and the share grows with u_U over the forced current of P3.
Feed-forward capacitors from IN to the upper forced drain (12 um square) and to the upper tail
gate (6 um square) cut the rest step to 16.9% and 21.8% at fast, but the output rang by 365% and
51% at the +15 nA peak, where that tail carries the signal inside IN's loop. Both were removed.
P4 was trimmed from 4/1 to 3.8/1 to recentre the phases on the self-cascode mirrors, which left
23.1 / 21.6 / 24.9% at tt / slow / fast and 26.0% at sf, 1.98 V, 70 C.

In a small-signal picture the tail's current first rises by the step plus r u_U, where r is the
step over P3's current, and IN's loop then takes half of r u_U back, because u_U and u_L share the
rise in their product. The handed-back part is u_U / (2 I_P3 + u_U) of the final step, which is
19.5% with 1.04 nA in P3. The tail loop's own peak adds 3 to 5% on top. Four more attempts:

1. P3's forced current raised to 1.75 nA (xforce3 at 74/10, P3 at 17.9/1 to keep the phases
   centred, the bench's step raised to 87 pA, which is still 5% of it). The rest step read
   16.6 / 15.0 / 18.5% at tt / slow / fast and 19.3% at sf, 1.98 V, 70 C. The larger P3 gate
   loads s2, and the tail loop's own peak grew to about 5% at that crossing. A simulation with
   30 fF more on s2 read 24.8% there.
2. A MIM capacitor from the upper forced drain to VSS to damp that peak. At sf, 1.98 V, 70 C,
   4 um square gave 16.8% at rest, but the output rang 8.4% at the +15 nA peak (4.6% without
   it), and 10 um square gave 13.2% at rest and 20.1% at the +15 nA peak. It was removed.
3. P3 at 9/0.5, a quarter of the gate area. It read 10.3%, but only because the L = 0.5 bin has a
   lower VSG and the phases fell to 0.31 nA. The width hardly moves them in that bin.
4. P3 at 9/1, with P2 widened from 4/1 to 13.9/1 to recentre the phases. The rest step read
   14.5 / 13.7 / 15.1% and at most 15.9% over the crossings. But IN sits at VREF plus P4's VSG
   minus P3's, so the smaller P3 lowered IN by 22 mV. The feedback copy's margin at slow fell
   from 0.084 to 0.062 V and splitter_copy rose from 0.65 to 0.68% there.

Fix: 1.75 nA in P3 as in attempt 1, with P3 at 9/1 so that its gate loads s2 lightly, and P4
lengthened from 3.8/1 to 3.8/1.4. P4's extra VSG recentres the phases and puts IN back where it
was, and P2 stays at 4/1. u_U reads 0.508 / 0.512 / 0.508 nA at tt / slow / fast in
splitter_dc. The splitter draws 0.7 nA more, and the whole filter 81.6 nW at tt (80.3 nW
before). The rest step now reads 14.4 / 13.1 / 15.7% at tt / slow / fast, at most 16.9% (sf,
1.98 V, 70 C) over the corners of ``signoff/pohsi_crossings.toml``, and at most 15.6% at the
locked corners moved in supply and temperature (``--at``). The output at the +15 nA peak reads
at most 5.8% (sf, 1.62 V, 0 C). splitter_copy, IN's level and the X-node sink windows are as
before. The cost is at the +15 nA peak, where P4's longer channel lifts s2 and the upper tail's
margin falls by about 30 mV, to 0.137 V at fast and 0.111 V at sf, 1.98 V, 70 C.
With 1.35 nA in P3 (xforce3 at 59/10, P3 at 7.2/1, P2 at 13.9/1) the rest step read 18.7% at
sf, 1.98 V, 70 C, so the full 1.75 nA was kept.
