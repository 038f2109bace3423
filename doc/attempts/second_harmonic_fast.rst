Second harmonic of 1.2% at fast
===============================

This is the full record behind the entry of the same name in the design failures (Filter response
section). Figures are from ``signoff sim signoff/pohsi.toml BENCH --corner C`` on the netlists of
the time, unless the text says otherwise.

THD at fast read 1.17% at m = 10 and at m = 30 alike, nearly all second harmonic with a shift
of the output's mean, and the DC transfer gave +14.5 and -15.4 nA for inputs of +15 and -15 nA.
Probing the phase currents of the ``thd`` run showed a clean splitter (0.19% THD in u_U - u_L)
and an output stage that copies x3_U - x3_L faithfully (U and L gains within 0.03%), while
integrator 3's output phases sat at 0.606 and 0.649 nA at rest. Cause: a1u drained into Vcap,
near VREF (0.99 V at fast), and a1l into the Icap_L mirror at 0.28 V, so barrier lowering ran the
L divider about 1% hot. Every integrator settles at the same offset, and the three add up to
about 5% between the phases. Three attempts:

1. a1u, a1l and b1 at 10/4 and 5/8, the same 40 um2 of gate. THD at fast fell to 0.8%, but f3db
   fell to 131 and 110 Hz at tt, because the divider's gain is the ratio of the slope factors of
   a1 and a2, which then differ in length.
2. A PMOS cascode under a1l alone, its gate one VSG under VREF. It held a1l's drain near Vcap at
   fast, but the gate bias clamps at VSS at tt and slow, where the drain then sat 0.5 V over Vcap.
3. Matched PMOS cascodes under a1u and a1l on one gate line, gcl, which an NMOS follower holds one
   VGS under VREF. Both drains sit at the same voltage at every corner, and the dividers agree
   within 0.01%. This is the fix. THD is now 0.12 / 0.48 / 0.25% at m = 10 and 0.20 / 0.68 /
   0.26% at m = 30 (tt / slow / fast), f3db moved by -1.4% (``signoff sim signoff/pohsi.toml thd``
   and ``ac`` at each corner, schematic).
