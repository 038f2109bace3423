Mismatch of the corner
======================

The f3db of pohsi is set by three integrator coefficients, and each coefficient is a ratio of
weak-inversion currents in the integrator's two dividers (devices a1u, a2u, a1l, a2l) and its
reference pair B (b1, b2). A VT error between two of these devices moves the coefficient by
sigma(dVT)/(n VT), about 3% per millivolt at 0 C, so the dividers set most of the f3db spread.

Today the dividers are a1u, a1l and b1 at 30/3 and a2u, a2l and b2 at 37.5/3 (section "Second
sizing"), and the Io units sit on a line of their own, fed through a self-cascoded PMOS mirror
whose error moves every Io together. ``make mismatch`` at commit 1e93e1b (200 samples each, the
extracted cell with its parallel fingers merged into m and mult lines) reads:

.. list-table::
   :header-rows: 1

   * - Corner
     - Yield
     - f3db mean (Hz)
     - Sigma
     - Range (Hz)
   * - slow (ss, 1.62 V, 0 C)
     - 200 of 200
     - 137.0
     - 3.99%
     - 121.5 to 150.5
   * - slow at 70 C
     - 200 of 200
     - 122.0
     - 3.53%
     - 110.8 to 132.8

Before the Io line, at dc4135d, the sigma was 3.95% and 3.46% and 196 of 200 samples met at 70 C,
where the mean sat 3.1 Hz lower (118.9 Hz). The sections below keep the records of the earlier
sizes in the order they were made.

Contributor table
-----------------

The table was made on the schematic at the slow corner (ss, 1.62 V, 0 C, MIM high) with the ac
bench, 40 fixed-seed samples a run, at commit c842055 (the sizes of 98b796c). Each run gives one
matched group ``mult=16``. In the kit's pfet_01v8 and nfet_01v8 models ``mult`` is the
mismatch-area parameter: it enters only the VT mismatch term, as
``AGAUSS(0,1,1)/sqrt(l*w*mult)``, so a device with ``mult=16`` keeps its size, capacitance and
operating point and has the VT mismatch of 16 times its gate area. We checked this on a single
10/1 pfet_01v8 pair at tt: the random VT offsets of -2.352 and +0.552 mV became -0.588 and
+0.138 mV with ``mult=16``, and the nominal current did not move. Because a sample's seed draws
the same numbers for every device as long as the devices keep their order, the samples stay
paired from run to run, and a group's share of the f3db variance is

   share = (var_all - var_group16) / (1 - 1/16) / var_all

The scaled copies were generated outside the project (``mult`` is never committed), and each run
was

.. code-block:: sh

   signoff sim signoff/pohsi.toml ac --corner slow --samples 40 -j 3 --schematic --out RUN

With every device at its own area the 40 samples read a mean of 129.6 Hz and a sigma of 7.46%.
The extracted integrator of the same commit, where each finger draws its own VT, read 132.0 Hz and
7.39% over the same 40 seeds, so the schematic stands in for the extraction here.

The first pass scaled one group at a time against that full set. Its small shares sit within the
noise of the cross terms, which is about 9% of the variance with 40 samples. A second pass
therefore scaled all divider devices (a1, a2 and B) by 16 as a base, which leaves a sigma of
2.97% (16.8% of the full variance), and then scaled each small group on top of that base, where
the cross terms are four times smaller.

.. list-table:: Share of the f3db variance at slow, schematic, 40 samples a run
   :header-rows: 1

   * - Group
     - Devices
     - First pass
     - Second pass
   * - Divider a1
     - a1u, a1l (20/2)
     - 17.8%
     -
   * - Divider a2
     - a2u, a2l (10/1)
     - 19.2%
     -
   * - Pair B
     - b1 (20/2), b2 (10/1)
     - 66.8%
     -
   * - All dividers together
     - a1, a2 and B
     -
     - 88.7%
   * - NMOS phase copies and Icap_L mirror
     - xmu0 to xmu3, xmuc, xml0 to xml3, xmlc, xmc0, xmc1
     - -2.4%
     - 9.7%
   * - Bias Io units and their reference
     - XNB1 to XNB6, XIO1_*, XIO2_*, XIO3_*
     - 1.3%
     - 0.7%
   * - E-cells
     - q1 to q4
     - 0.0%
     - 0.2%
   * - Splitter
     - every device of pohsi_splitter
     - 0.4%
     - 0.0%
   * - Output stage
     - every device of pohsi_output
     - 0.0%
     - not run
   * - Rest
     - tails, shifters, cascodes, followers and I_DC sinks of the integrator, and the rest of
       the bias block
     - -0.2%
     - 0.0%

The divider shares agree with a weak-inversion estimate. With sigma(VT) = 5.86 mV um / sqrt(WL),
each device adds a variance in proportion to one over its area, the a devices count half
because U and L average, and pair B counts in full because both phases share it. That gives a1,
a2 and B shares of 7, 27 and 67% of the divider variance, and the measured first pass (18, 19 and
67%) differs only by the noise noted above. Pair B is the largest term because its 10 um2 b2 is
not averaged.

Sizes
-----

The dividers had to grow inside the drawn floorplan, which puts each divider pair and pair B in
one well with a dummy at each end and taps only at the well's ends. With 5 um fingers and a tap
reach of 14.5 um, a well holds about 90 um2 of gate, and every long-channel option tried with
L above 10.4 um (which would place a tap after every finger) shorted the wells to VSS in the
drawing. The layout script was run on every candidate before any simulation.

Within that limit the variance is least with equal areas on both devices of a pair, and the
coefficient keeps its value at every corner only if b1 has the geometry of a1 and b2 that of
a2. We kept a1 and b1 at 20/2 and took a2u, a2l and b2 from 10/1 to 25/2 (50 um2, W/L 12.5
against 10, so VSG falls by about 7 mV). Now every device of the three ratios has L = 2, and the
subthreshold slopes of the two pairs match as well.

.. list-table:: Prediction with ``mult`` on the schematic at slow, 40 samples
   :header-rows: 1

   * - Case
     - a1
     - a2
     - b1
     - b2
     - f3db sigma
   * - Sizes of 98b796c
     - 1
     - 1
     - 1
     - 1
     - 7.46%
   * - Chosen sizes (a2 and b2 at 25/2)
     - 1
     - 5
     - 1
     - 5
     - 4.91%
   * - Long-channel dividers, not drawable
     - 1.31
     - 5.25
     - 5.25
     - 21
     - 3.65%
   * - Twice that on a
     - 2.63
     - 10.5
     - 5.25
     - 21
     - 3.34%
   * - Every divider device
     - 16
     - 16
     - 16
     - 16
     - 2.97%

So the floorplan as drawn cannot reach a sigma of 4%. The phase copies (9.7%) and the dividers at
16 times their area still leave 2.97%, and a 4% sigma at slow needs about 2.5 times the divider
area that a well now holds, which a floorplan with each group split over two wells of the same
net could take.

Compensation and line delay
---------------------------

The larger a2 devices put about 100 fF more gate on sau and sal, and the X-step tail loops
(loops 6 and 7 of integrator_tails) rose from about 15% to 24.1% at tt and 26.9% at fast on the
extracted cell. The MIMs on XU and XL went from 8.5 to 11 um square (about 240 fF), after which
``signoff run signoff/pohsi_integrator.toml`` passes DRC, LVS and integrator_loops, with a worst
overshoot of 17.0% over tt, slow and fast. The MIM on db stays at 7 um square, because pair B's
loop 3 reads 15.2% at tt.

``signoff sim signoff/pohsi.toml integrator_ac`` on the extracted cell reads a line delay of
79.4 us at tt and 84.1 us at fast, against 75.9 us at tt for the sizes of 98b796c. The step bench
reads 1.90, 1.98 and 1.86% overshoot at tt, slow and fast, inside the 3% row.

Corner
------

C was set after the sizes and the compensation. With 29 um units f3db read 147.2 Hz at tt, and
with 28.7 um units 150.8 Hz, so f3db goes about as C to the power -1.15 here. The integrating
capacitor is now 10 units of 28.76 um square, and f3db reads 150.04 Hz at tt on the extracted
cell.

The spread over the corners comes from nominal runs of the ac bench (``--samples 0``) on the
extracted integrator at commit 33f1fb9, with ``signoff/pohsi.toml`` for the locked processes and
``signoff/pohsi_crossings.toml`` for the others.

.. list-table:: f3db at each corner, extracted integrator
   :header-rows: 1

   * - Process
     - Supply
     - Temperature
     - MIM
     - f3db
   * - tt
     - 1.8 V
     - 27 C
     - typical
     - 150.0 Hz
   * - ss (slow)
     - 1.62 V
     - 0 C
     - high
     - 139.9 Hz
   * - ss
     - 1.62 V
     - 70 C
     - high
     - 119.4 Hz
   * - ss
     - 1.62 V
     - 0 C
     - low
     - 182.9 Hz
   * - ff (fast)
     - 1.98 V
     - 70 C
     - low
     - 156.9 Hz
   * - ff
     - 1.62 V
     - 0 C
     - low
     - 183.6 Hz
   * - ff
     - 1.62 V
     - 70 C
     - low
     - 156.1 Hz
   * - ff
     - 1.98 V
     - 70 C
     - high
     - 120.3 Hz
   * - tt
     - 1.62 V
     - 0 C
     - typical
     - 159.4 Hz
   * - tt
     - 1.98 V
     - 70 C
     - typical
     - 136.5 Hz
   * - sf
     - 1.62 V
     - 0 C
     - typical
     - 159.2 Hz
   * - sf
     - 1.98 V
     - 70 C
     - typical
     - 136.6 Hz
   * - fs
     - 1.62 V
     - 0 C
     - typical
     - 159.5 Hz
   * - fs
     - 1.98 V
     - 70 C
     - typical
     - 136.2 Hz

The corners span 119.4 to 183.6 Hz. Scaled to the same 150 Hz centre, the sizes of 98b796c
spanned about 122.6 to 178.4 Hz, so the spread has widened by about 3% at each end. The hot slow
crossing's mean therefore sits 1.8 sigma above 110 Hz (mismatch run below), where 122.5 Hz would
have given 2.3 sigma.

The widening comes with L = 2 on a2 and b2. A variant with a2u, a2l and b2 at 45/1 (which also
draws, at 5% more f3db variance than 25/2) read 139.5 Hz at tt, 140.9 Hz at tt, 1.62 V, 0 C and
115.6 Hz at ss, 1.62 V, 70 C with the 29 um units, so its hot slow crossing sits at 0.829 of tt
against 0.796 for 25/2 and 0.817 for 10/1. Centred at 150 Hz it would put that crossing near
124 Hz. That variant was run at these three corners only, and its tail loops, line delay and
yield are not measured.

Yield
-----

The yield runs use the extracted integrator at commit 33f1fb9, 200 fixed-seed samples of the ac
bench each, read by ``tools/mismatch.py``. A sample meets when its gain is within 1 dB and its
f3db within 110 to 200 Hz.

.. code-block:: sh

   signoff sim signoff/pohsi.toml ac --corner slow --at temp=70 --samples 200 -j 3 --out RUN
   signoff sim signoff/pohsi.toml ac --corner slow --at temp=0 --samples 200 -j 3 --out RUN
   python3 tools/mismatch.py RUN/spec/ac --samples 200

The slow run names ``temp=0`` so that it does not also run the 200 samples of the hot crossing's
row.

.. list-table:: 200 samples, extracted integrator, commit 33f1fb9
   :header-rows: 1

   * - Corner
     - Nominal f3db
     - Mean f3db
     - Sigma
     - Met
     - Worst sample
   * - ss, 1.62 V, 70 C, MIM high
     - 119.4 Hz
     - 119.7 Hz
     - 4.44%
     - 195 of 200 (97.5%)
     - 43, 104.5 Hz
   * - ss, 1.62 V, 0 C, MIM high (slow)
     - 139.9 Hz
     - 140.1 Hz
     - 4.87%
     - 200 of 200 (100%)
     - 43, 120.5 Hz

The sigma is 4.4 to 4.9% against the 4.9% that ``mult`` predicted on the schematic, and against
8.4% and 7.8% for the sizes of 98b796c. The hot slow crossing now yields 97.5%, up from 84.5%.
Its 40-sample project row (mismatch_slow_hot, at least 0.95) read 0.975 in the same run, since
its samples are the first 40 of these. A sigma of 4% is still open, for the floorplan reason
given above.

On the common-centroid cell
---------------------------

The runs above were made on the one-row floorplan. The same sizes were then drawn in common
centroid (each divider and E-cell device split across two wells of its net, the U and L dividers
mirrored about pair B), which adds well edge to the loop source nodes and lifts f3db a little.
The yield runs were repeated on that extracted cell at commit f9e2d49, with the commands above and
``-j 3``:

.. list-table:: 200 samples, common-centroid extracted integrator, commit f9e2d49
   :header-rows: 1

   * - Corner
     - Nominal f3db
     - Mean f3db
     - Sigma
     - Met
     - Worst sample
   * - ss, 1.62 V, 70 C, MIM high
     - 121.2 Hz
     - 121.2 Hz
     - 4.12%
     - 195 of 200 (97.5%)
     - 123, 107.9 Hz
   * - ss, 1.62 V, 0 C, MIM high (slow)
     - 138.8 Hz
     - 138.7 Hz
     - 4.56%
     - 200 of 200 (100%)
     - 123, 121.7 Hz

The misses at the hot slow crossing are samples 30, 123, 132, 143 and 172, all on the low side of
110 Hz. The row mismatch_slow_hot takes the first 40 samples, of which 39 meet (0.975 against its
bar of 0.95). Nominal f3db on this cell reads 150.9 Hz at tt, 138.8 Hz at slow and 159.4 Hz at
fast, 121.2 Hz at ss, 1.62 V, 70 C, and 182.8 and 158.6 Hz at ff, 1.62 V, 0 and 70 C
(``signoff sim signoff/pohsi.toml ac --corner tt,slow,fast --samples 0`` at f9e2d49). The crossed
corners of ``signoff/pohsi_crossings.toml`` on this cell are in the crossing table
(``doc/crossings.md``) and in CI's run of that configuration.

A sigma of 4% at slow is not reached (4.56%). The contributor table says where the rest sits: the
divider devices could now grow further, because the split wells take larger devices (a trial at
a1 and b1 40/8, a2 and b2 20/4 drew clean), and the phase copies hold about a tenth of the
variance once the dividers are large.

Second sizing
-------------

With the loops split over two wells of each net, the dividers could grow again. We kept the W/L of
every divider device and scaled its area by 2.25: a1u, a1l and b1 went from 20/2 to 30/3 and a2u, a2l
and b2 from 25/2 to 37.5/3. Because W/L is unchanged, VSG and the X levels stay where they were,
and b1 keeps the geometry of a1 and b2 that of a2, so the coefficient ratios hold at every corner.

The candidates were compared first on the schematic at slow, 40 fixed-seed samples each, with
the sizes changed in a working copy of commit 9df7f6a:

.. code-block:: sh

   signoff sim signoff/pohsi.toml ac --corner slow --at temp=0 --samples 40 -j 3 --schematic --out RUN
   python3 tools/mismatch.py RUN/spec/ac --samples 40

.. list-table:: Divider candidates, schematic, slow, 40 samples
   :header-rows: 1

   * - a1u, a1l, b1
     - a2u, a2l, b2
     - Gate area against 20/2 and 25/2
     - Nominal f3db
     - Sigma
   * - 20/2
     - 25/2
     - 1
     - 138.1 Hz
     - 5.01%
   * - 40/2
     - 25/2
     - 2 on a1 and b1
     - 144.7 Hz
     - 4.60%
   * - 40/2
     - 50/2
     - 2
     - 136.3 Hz
     - 4.13%
   * - 40/2
     - 100/2
     - 2 on a1 and b1, 4 on a2 and b2
     - 130.3 Hz
     - 3.92%
   * - 30/3 (chosen)
     - 37.5/3
     - 2.25
     - 139.4 Hz
     - 3.82%
   * - 40/4
     - 50/4
     - 4
     - 140.1 Hz
     - 3.35%

The nominal f3db moves by several percent when a1 and a2 change W/L against each other, even
though the ideal coefficient does not depend on it, so we kept W/L. Nominal runs at tt and at ss,
1.62 V, 70 C put the hot slow crossing at 0.798 to 0.801 of tt for the 20/2, 40/2 with 50/2, 30/3
and 40/4 rows, so the sizes alone hardly move the corner spread. The 40/4 and 50/4 pair would have
put about 1.8 times the gate capacitance of the chosen size on the loop source nodes, and would
have needed still larger MIMs on the state lines.

The source nodes sau, sal and sb now carry 2.25 times the divider gate area, and each of their
wells grew from 121 to 206 um2. With the old MIMs (11 um on XU and XL, 7 um on db) the tail loops
read 41.7% at tt and 41.0% at fast, in pair B's loop 3 and the X-step loops 6 and 7. A sweep of the
forced-node MIMs at tt gave:

.. list-table:: Worst tail overshoot at tt, extracted, integrator_tails
   :header-rows: 1

   * - MIM on XU and XL
     - MIM on db
     - Worst overshoot
   * - 11 um
     - 7 um
     - 41.7% (loop 3)
   * - 16 um
     - 11 um
     - 25.8% (loop 6)
   * - 19 um
     - 13 um
     - 19.5% (loop 6)
   * - 20 um (chosen)
     - 11 um
     - 17.9% (loop 1)
   * - 22 um
     - 15 um
     - 17.9% (loop 1)

Loop 1 is the E-cell L loop, which the dividers do not load. At commit 137c414
``signoff run signoff/pohsi_integrator.toml`` passes DRC, LVS, the layout fault and
integrator_loops, with 17.9%, 17.6% and 19.9% at tt, slow and fast.

The larger MIMs lengthen the state lines. ``integrator_ac`` reads a line delay of 105.4 us at tt,
against 79.4 us before, and the step bench reads 2.25%, 2.36% and 2.19% overshoot at tt, slow and
fast. With the 28.76 um units f3db read 159.4 Hz at tt, so the units went to 29.52 um, which gives
149.7 Hz. f3db goes about as C to the power -1.2 here.

Nominal f3db on the extracted cell at commit dc4135d (``signoff sim signoff/pohsi.toml ac --corner
C --samples 0`` at tt, slow and fast):

.. list-table:: Nominal f3db, extracted, commit dc4135d
   :header-rows: 1

   * - Corner
     - f3db
   * - tt, 1.8 V, 27 C
     - 149.7 Hz
   * - tt, 1.62 V, 0 C
     - 159.4 Hz
   * - tt, 1.8 V, 70 C
     - 135.7 Hz
   * - ss, 1.62 V, 0 C, MIM high (slow)
     - 139.7 Hz
   * - ss, 1.62 V, 70 C, MIM high
     - 119.1 Hz
   * - ff, 1.98 V, 70 C, MIM low (fast)
     - 156.1 Hz
   * - ff, 1.62 V, 0 C, MIM low
     - 183.9 Hz
   * - ff, 1.62 V, 70 C, MIM low
     - 156.0 Hz

Over the three locked corners and the eleven crossed corners (``make crossings`` at commit 66fc27d,
the crossing table in ``doc/crossings.md``) f3db spans 119.1 Hz (ss, 1.62 V, 70 C, MIM high) to
183.9 Hz (ff, 1.62 V, 0 C, MIM low), with tt at 149.7 Hz. The hot slow crossing now sits at 0.795 of tt against 0.803 on the common-centroid cell before.
The sizes alone moved it little on the schematic, so most of that comes with the larger MIMs and
the longer lines. The yield runs were made on the same commit with the commands of the yield
section and ``-j 2``:

.. list-table:: 200 samples, extracted integrator, commit dc4135d
   :header-rows: 1

   * - Corner
     - Nominal f3db
     - Mean f3db
     - Sigma
     - Met
     - Lowest f3db
   * - ss, 1.62 V, 70 C, MIM high
     - 119.1 Hz
     - 118.9 Hz
     - 3.46%
     - 196 of 200 (98%)
     - 104.5 Hz (sample 103)
   * - ss, 1.62 V, 0 C, MIM high (slow)
     - 139.7 Hz
     - 139.2 Hz
     - 3.95%
     - 200 of 200 (100%)
     - 120.2 Hz (sample 103)

The misses at the hot slow crossing are samples 25, 103, 107 and 186, all under 110 Hz. Of the first
40, which the row mismatch_slow_hot takes, 39 meet. The sigma is now under 4% at both corners, but
only just at slow (3.95%). The gain is not moved by the dividers: its sigma is 0.28 dB at slow, and
the sample nearest the gain row's edge reads -0.95 dB (sample 158, f3db 140.1 Hz). Note that the
extracted cell splits the larger devices into more fingers, each with its own draw, so these samples
are not paired with those of the earlier runs.

The other rows that the sizes can move were run once at commit 137c414 on the extracted cell, with
``signoff sim signoff/pohsi.toml BENCH --corner C --samples 0`` and, for the crossed corners,
``signoff/pohsi_crossings.toml``. Every one is met except the two X-level rows at sf, 1.62 V, 0 C,
which read as before.

.. list-table:: Rows at the second sizing, extracted integrator, commit 137c414
   :header-rows: 1

   * - Row
     - tt
     - slow
     - fast
     - Crossed corners
   * - step overshoot
     - 2.25%
     - 2.36%
     - 2.19%
     -
   * - THD at m = 10
     - 0.27%
     - 0.23%
     - 0.36%
     - 0.24% at sf, 1.62 V, 0 C
   * - THD at m = 30
     - 0.38%
     - 0.35%
     - 0.44%
     - 0.32% at sf, 1.62 V, 0 C
   * - integrator_margin
     - 0.038 V
     - 0.022 V
     - 0.056 V
     -
   * - headroom_margin
     - 0.226 V
     - 0.044 V
     - 0.102 V
     - -0.018 V at sf, 1.62 V, 0 C
   * - x_node_margin
     -
     -
     -
     - -0.034 V at sf, 1.62 V, 0 C
   * - splitter_loops
     - 14.4%
     - 13.2%
     - 15.7%
     -
   * - integrator_loops
     - 17.9%
     - 17.6%
     - 19.9%
     - 18.0 to 21.3% over the eight crossings
   * - power
     - 80.1 nW
     -
     -
     -
   * - model_agreement
     - 0.30%
     -
     -
     -

At slow the integrator_headroom bench's operating point for dphase 0 landed at a state of 5.5 nA
instead of 0, and the bench did not fail a missed point. It now reads such a point at the end of a
20 ms power-up from zero and fails its row if the state still misses. At slow the power-up reaches
the right state, and the row reads 0.0223 V, from dphase -15 as at the earlier sizes
(``signoff sim signoff/pohsi.toml integrator_headroom --corner slow`` at commit 8a12879). The cell
measures 200.0 by 160.4 um (32,074 um2), against 30,271 um2 before.
