Design review
=============

The plan was reviewed before any circuit was drawn, and a second set of cases was raised later by
reading the plan. Every finding is listed below with the run that covers it and today's result.
Results are on the schematic netlists (every block as transistors, with junction areas and
estimated wire loads) from ``signoff run signoff/pohsi.toml`` at tt, slow and fast, unless a row
says otherwise.

Decisions taken from the headroom bench
---------------------------------------

``bench/headroom.sp`` simulates the loop, tail, shifter and copy devices as they are used, at rest and
at their m = 30 peak currents, with VREF from the real bias block. It gives:

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - slow
     - fast
   * - VSG of a 10/1 loop device at 0.5 nA (V)
     - 0.639
     - 0.712
     - 0.529
   * - Vcap swing from 0.5 to 15 nA in that device (V)
     - 0.136
     - 0.133
     - 0.145
   * - VSG of a 20/0.5 tail at 31 nA (V)
     - 0.708
     - 0.786
     - 0.596
   * - VSG of a 40/1 shifter at 0.48 nA (V)
     - 0.593
     - 0.670
     - 0.478
   * - Vx = VDD - VREF (V)
     - 1.123
     - 1.203
     - 0.991
   * - VREF (V)
     - 0.677
     - 0.417
     - 0.989
   * - VREF window, low and high (V)
     - 0.376 to 0.902
     - 0.373 to 0.651
     - 0.783 to 1.183
   * - X node of integrator 1 at rest and at the m = 30 peaks (V)
     - 0.612, 0.527
     - 0.274, 0.192
     - 1.028, 0.936
   * - Smallest window margin (V)
     - 0.225
     - 0.005
     - 0.194

Two stacked PMOS VSG and a sink need about 1.64 V at slow, so every loop is alternating: each loop
device stands one VSG below VDD or below a tail, and every tail is set by a level shifter. VREF
tracks VDD as VDD - Vx, with Vx made of one PMOS VSG and one NMOS VGS. At slow the window for Vx is
about 1.06 to 1.23 V (the swinging E-cell's tail below, the cascoded Icap_L sink under the capacitor
node above), and at fast about 0.90 to 1.35 V.

Findings
--------

.. list-table::
   :header-rows: 1
   :widths: 22 8 30 20 20

   * - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
     - Result today
   * - Stacked PMOS loops do not fit at 1.62 V, slow, 0 C (two VSG of 0.76 V and a sink need 1.64 V)
     - serious
     - Alternating loops with level-shifted tails everywhere; VREF = VDD - Vx
     - rows headroom_margin and integrator_margin at every corner; thd and ac at slow
     - headroom margin 0.005 V at slow (worst, the splitter's sinks into X); integrator margin
       0.021 V at slow; THD 0.31% at slow
   * - A PMOS diode on IBIAS let the source's shunt raise I0 by 17 to 27%
     - serious
     - I0 flows into an NMOS diode (NB), 0.17 to 0.31 V above VSS; benches drive IBIAS and IN
       through 1 TOhm in parallel with 1 pF
     - rows bias_iref (every corner, within 1%) and supply_shift (tt, f3db within 1% from 1.62 to
       1.98 V)
     - -0.42% worst (fast); 0.36%
   * - VREF cannot sink the capacitors' currents (up to 10 nA after a 30 I0 step)
     - serious
     - VREF is driven by a push-pull feedback driver with 31 pF of MIM capacitance as its dominant
       pole
     - rows vref_step (30 I0 step, 50 mV), bias_vref_dc (2 nA, 20 mV), bias_vref_pulse (10 nA,
       50 mV), vref_loop (overshoot, 25%)
     - 11.7 mV, 3.2 mV, 38 mV, 3.9% (each worst at fast)
   * - Mismatch yield sat on the 36-of-40 line
     - serious
     - NMOS copies of 40 um2 and PMOS gain-path copies of 120 um2, each its own instance. The PMOS
       loop devices are smaller than the plan's 120 um2 (10/1 and 20/2), because their mismatch
       moves the offset and the corner but not the gain, and their gate capacitance sits on the
       state lines
     - row mismatch (40 samples at slow); a recorded 200-sample run outside CI
     - 40 of 40 at slow on the drawn filter (clean-clone ``.ci/run`` of commit ff5d198). In 200
       samples: 196 at slow (98%), 169 at slow with 70 C (84.5%); see "Mismatch record" below
   * - Parasitic poles add up along a state line and raise the corner and the overshoot
     - serious
     - Small loop devices and tails; C is set from the simulated f3db (147.7 Hz at tt)
     - row stability at every corner (3%); row model_agreement, whose model carries each line's
       delay from a block run at the corner
     - overshoot 1.88% worst (slow); the model's f3db within -0.43 to +0.02% of the transistors
   * - The crossed corners had no margin
     - moderate
     - The typical corner aims at 148 Hz; the source's leak is gone
     - ac at the crossings, run outside CI by ``make crossings``
     - f3db 119.6 Hz (ss, 1.62 V, 70 C) to 177.3 Hz (ff, 1.62 V, 0 C), inside 110 to 200 Hz at every
       crossing
   * - Some long PMOS geometries stop ngspice at one corner
     - moderate
     - Every size is run at all three corners. The same trap was met for an nfet of 0.42/20, which
       stalled the start-up transient at slow only; it is now 0.5/20
     - headroom bench and every block bench at tt, slow and fast; startup at every corner
     - every bench runs at every corner
   * - A level-shifted tail loop can ring at the signal peaks while every row passes, because its
       crossover rises with the loop current and the stability row steps only I0 from rest
     - serious
     - Each local loop is stepped at rest and at the m = 10 and m = 30 peaks of both signs, at every
       corner. The thd bench also prints what is left of the output after the mean and harmonics
       1 to 9, which shows kilohertz ringing on the peaks
     - rows integrator_loops, splitter_loops and vref_loop (25% each, every corner); row ringing
       (1% at m = 30, every corner)
     - integrator 16.2%, splitter 24.9%, VREF 3.9%, ringing 0.14% (each worst at fast or slow). The
       splitter's worst is its upper tail stepped directly at rest, which settles in two time
       constants, so its margin to the 25% row is thin
   * - A filter that powers up into a wrong stable state passes the start-up row, because each
       current is compared with its own final value
     - serious
     - settle_ms compares NB, PB, VREF, the output and both phase currents of every integrator with
       their values at the full-supply operating point; a probe still off its value at 30 ms gives
       1000 ms, which fails the row
     - row startup at every corner; tests of the measurement with a stuck probe
     - 4.4 to 4.7 ms

Review of the first build
-------------------------

The first build was reviewed by simulating its netlists, and the revised plan by reading. The
cases below were raised, and each is covered by a row in CI or by a recorded run. Figures are from
the drawn integrator's own extracted netlist in all three places of the filter (Magic's netlist
with each well's edge capacitance), with the bias block, splitter and output stage on their
schematics. Locked-corner figures are from ``signoff run signoff/pohsi.toml``, crossing figures from
``make crossings`` (table in ``doc/crossings.md``).

.. list-table::
   :header-rows: 1
   :widths: 22 8 30 20 20

   * - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
     - Result today
   * - The output stage's PMOS level shifts had their body on the lower terminal, so their drain
       junctions were forward biased by 0.36 V at tt and carried the whole phase current (a
       vertical PNP into the substrate on silicon)
     - serious
     - The shifts are NMOS cascodes (XNSU, XNSL) with every body on VSS. Their gate comes from a
       replica of the X node (a tail VSG and a shifter VSG under VDD) plus one cascode VGS, so IU
       and IL sit at the X level
     - row junction_forward (50 mV, every corner and crossing): the largest forward bias of any MOS
       source or drain junction in the whole filter, at rest and at +15 and -15 nA
     - 0 mV at every corner and crossing (the old stage read 358 mV at rest and 468 mV at the peaks
       at tt)
   * - X nodes starve the splitter's cascoded sinks at slow (0.19 V at the m = 30 peaks against the
       0.25 V the cascodes needed), so u_U - u_L erred by 6.1% of a 15 nA input
     - serious
     - Self-cascoded phase mirrors in the splitter, whose middle node sits 0.06 to 0.07 V above VSS
       and needs no bias line. Raising X by a lower shifter density met the row on the schematic but
       broke the drawn filter's operating point, so it was taken back (design failures, "X level
       held down by the output level shift at hot corners")
     - rows splitter_copy (1% of the input at +15 and -15 nA) and x_node_margin (every sink into
       an X node), every corner and crossing
     - copy error at most 0.77%; x_node_margin +0.030 V at slow, unmet at sf, 1.62 V, 0 C with
       -0.034 V after three recorded attempts (pending)
   * - Crossed corners failed two project rows, and THD at m = 30 reached 1.8%
     - serious
     - The crossings of sf and fs, of tt at both ends and of each MIM corner paired the other way
       are corners of ``signoff/pohsi_crossings.toml``, which includes every block's rows and adds
       gain, f3db, step, headroom and THD rows. The locked processes at their other ends have
       f3db rows in ``signoff/pohsi.toml``. The splitter's loops were given margin with more current
       in P3, and the output cascode bias was widened after the crossing run found 80 mV
     - every row of pohsi_crossings in CI; rows f3db_slow_hot and f3db_fast_low; ``make crossings``
     - splitter loops at most 16.9% (sf, 1.98 V, 70 C); headroom_margin -0.018 V at sf, 1.62 V,
       0 C after three recorded attempts (pending); THD at m = 30 at most 0.38%
   * - Even-order distortion from a U/L gain difference (THD 1.17% at fast, flat with amplitude)
     - moderate
     - a1u drained into Vcap and a1l into the Icap_L mirror, up to 0.7 V lower, so the L divider
       ran about 1% hot in every integrator. Matched PMOS cascodes under a1u and a1l on one gate
       line now hold both drains at one voltage
     - rows thd (m = 10) at every corner and crossing, thd_m30 at the crossings, output_gain_error
     - THD at most 0.33% at m = 10 and 0.38% at m = 30 over every corner and crossing
   * - Corner spread under mismatch (f3db sigma 7.8% at slow, lowest sample 110.5 Hz)
     - moderate
     - None in this stage: the divider sizes stay until the loops are recompensated for larger
       gates. The spread is recorded
     - ``make mismatch``: 200 samples of the ac bench at slow and at slow with 70 C
     - f3db sigma 8.4% at slow and 7.8% at slow with 70 C, lowest samples 107.4 and 98.0 Hz (see
       "Mismatch record" below)
   * - The plain body repair of the output shift breaks the output at slow (THD 18.7% at m = 10)
     - serious
     - The NMOS-cascode shift above. output_dc sinks its inputs through nfet copies like
       integrator 3's, and the headroom bench has windows for IU and IL
     - rows output_gain_error (1%), output_headroom (90 mV) and headroom_margin, every corner
     - output gain error at most 0.04%; output headroom at least 98 mV at every corner and
       crossing
   * - Larger divider devices would remove the X-node loops' damping
     - serious
     - The divider sizes stayed while the specification was built. When the dividers later grew
       (25/2, then 30/3 and 37.5/3), the MIMs on XU and XL went from 8.5 to 11 and then 20 um
       square, and db's from 7 to 11 um
     - row integrator_loops at every corner and crossing, on the extracted netlist
     - see "Review of the release" below
   * - Magic extracts half of each small well's capacitance (120 aF/um2, no edge)
     - moderate
     - The integrator is simulated from the project's own netlist: Magic's, with each n-well's edge
       at 582 aF/um added from the layout script's well report (``tools/wells.py``). The extra
       source-node load took the tail loops to 36%, and MIM capacitors on XU, XL and db made the
       forced nodes dominant again
     - rows integrator_loops in ``signoff/pohsi_integrator.toml`` and in every configuration
     - 13 to 16% at every corner and crossing
   * - A capacitor fault planted after drawing would move nothing that gates
     - moderate
     - The fault (14 MIM units for 10, as if n were 1) is planted in the schematic, and the layout
       script draws the array from the schematic, so the fault's build rebuilds and re-extracts
       the cell. The model's own f3db is held by a project row
     - row model_f3db (135 to 165 Hz at tt, model); fault capacitor_n1 in ``signoff/pohsi.toml``
     - the model reads 145.5 Hz at tt. With the fault the transistors read 100.4 Hz at tt, so the
       locked f3db rows fail too once the layout is rebuilt

Review of the release
---------------------

The release was reviewed by running it as a new user would (``make sim`` on a fresh clone, CI on a
clean clone with an empty HOME), by a crossing study at twelve corners, by power-up from supply
ramps, by reading the netlists, layout script and picture, and by timing the benches. The plan's
section on yield was then reviewed by reading. The cases below were raised, and each is covered by
a row in CI or by a recorded run. Figures are from the drawn integrator's extracted netlist (common
centroid, dividers at 30/3 and 37.5/3) with the other blocks on their schematics, unless a row says
otherwise.

.. list-table::
   :header-rows: 1

   * - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
     - Result today
   * - ``make sim`` fails on a fresh clone: the ac bench needs the extracted integrator, which only
       ``make check`` built
     - serious
     - ``sim`` builds the extracted integrator first
     - ``.ci/run`` runs ``make sim`` and then ``make check`` on its clean checkout
     - The clean-clone ``.ci/run`` of commit 8a12879 (empty HOME) ran ``make sim``, which built the
       extracted integrator and read 149.74 Hz and 0.27% THD (m = 10) at tt, then ``make check``,
       which passed
   * - At tt, 1.62 V, 0 C Newton fails and ngspice's 10 us transient operating point lands in the
       zero-current state, so the startup bench read 1000 ms and the noise bench 5.08e7 pA
     - serious
     - Every bench that takes an operating point has a 100 ms transient fallback and no ``op`` line
       ahead of ``ac`` or ``noise``. The startup bench judges settling against the end of its own
       power-up, and a circuit that never starts fails it
     - rows startup (20 ms) and noise (5 pA, stretch) at tt_low_cold in
       ``signoff/pohsi_crossings.toml``
     - startup 4.83 ms and noise 1.630 pA at tt, 1.62 V, 0 C (clean-clone CI run of commit
       8a12879)
   * - CI took 27 min and about 170 CPU-minutes, most of it in the ac bench's mismatch samples,
       each of which missed Newton and ran the 100 ms fallback
     - moderate
     - Every bench that takes an operating point of the drawn integrator starts Newton from the
       last point of a power-up of its rest circuit (``tools/settled.py``, one power-up for each
       case of a deck that steps a parameter), kept per corner, so no deck runs the fallback. The
       integrator's parallel fingers are merged into m and mult lines (3441 equations of the whole
       filter down to 1356). The thd and function transients are 100 ms shorter, with the same
       windows, and the model integrates its tones by LSODA
     - CI time in the README
     - met at bcc860f: its clean-clone ``.ci/run`` took 8.1 min and 46 CPU-minutes on an 8-core
       machine with nothing else running (about 23 min on 2 cores), against 44 min and 197
       CPU-minutes at 8a12879, and every figure read as before. With the mode rows, b39d6ed took
       12.0 min and 72 CPU-minutes, over the CPU aim again (design failures, "CI over its time")
   * - At ss, 1.62 V, 70 C (a legal corner) 31 of 200 samples missed 110 Hz (84.5%), and tt sat at
       145.8 Hz
     - serious
     - Sized from the contributor table in the mismatch note. Every divider device grew twice,
       first a2 and b2 from 10/1 to 25/2, then all six to 2.25 times that area at the same W/L
       (a1u, a1l and b1 at 30/3, a2u, a2l and b2 at 37.5/3). The X-node MIMs grew to 20 um square
       and db's to 11 um for the tail loops, and the integrating capacitor's unit is 29.52 um
       square for 150 Hz
     - ``make mismatch`` (200 samples at slow and at slow with 70 C); row mismatch_slow_hot
       (40 samples, at least 95%) in ``signoff/pohsi.toml``
     - f3db 149.74 Hz at tt; 200 of 200 samples at slow (sigma 3.95%) and 196 of 200 at slow
       with 70 C (98%, sigma 3.46%, lowest 104.5 Hz), commit dc4135d. With the modes' Io line
       (commit 1e93e1b) f3db is 149.5 Hz at tt, and 200 of 200 samples meet at both (sigma 3.99%
       and 3.53%, lowest 110.8 Hz) (mismatch note). Row mismatch_slow_hot reads 1.0 (40 of 40) in
       the clean-clone CI runs of bcc860f and 3a97aa7, 0.975 at 8a12879 before the fingers were
       merged
   * - The drawn loops were not in common centroid, so a gradient along the row of wells unbalanced
       U against L and the dividers against B
     - moderate
     - The loop row is drawn twice, the second a mirror image, and every divider and E-cell device
       is split across the two wells of its net. The U and L dividers are mirrored about pair B.
       The E-cell halves have a well tap at each end in place of dummies, because dummies there
       took the E-cell tail loop to 25.4% at fast (design failures)
     - LVS and DRC in ``signoff/pohsi_integrator.toml``; integrator_loops at every corner and
       crossing
     - SIGNOFF PASS for the drawn cell (DRC clean, LVS clean); the ten loop devices share one
       centroid. integrator_loops 17.9%, 17.6% and 19.9% at tt, slow and fast and at most 21.3%
       over the eight crossed corners, against 25% (commit 137c414, mismatch note)
   * - The datasheet gave no output offset, which is untrimmed
     - minor
     - The startup bench prints the rest output (offset_na) after its power-up, and ``make offset``
       runs it over 24 mismatch samples at tt and at slow
     - datasheet, electrical table
     - mean 0.007 and 0.013 nA, sigma 0.064 and 0.063 nA at tt and slow (24 samples each,
       ``make offset`` on the tree of 8a12879); 0.127 and 0.124 nA sigma before the dividers grew
   * - The plan's mismatch budget gave the divider pairs about 1/sqrt(3) of each coefficient's
       error, while the Bessel corner moves by 0.48, 0.78 and -0.26 of a, k and d
     - moderate
     - The sizes come from a contributor table measured on the schematic (each group's mismatch
       area scaled 16 times through the kit's ``mult`` parameter, samples paired), which gives
       pair B 67% of the variance, a1 18% and a2 19%
     - contributor table in the mismatch note; ``make mismatch``
     - pair B 67%, a1 18% and a2 19% of the variance at the old sizes; the phase copies
       about 10% once the dividers are large. Sigma 7.5% to 3.8% on the schematic at slow, and
       3.95% on the drawn cell

Review of the modes
-------------------

The design review of the plan raised the cases below for the modes (EN for power-down, BW for the
0.5 to 40 Hz band) before they were built, as its findings 23 to 25 and 27. Figures are from ``make crossings`` at commit
e6358b5 (eleven crossed corners, ``doc/crossings.md``) and from ``signoff sim`` at tt on the same
tree, with the drawn integrator extracted and the other blocks on their schematics.

.. list-table::
   :header-rows: 1

   * - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
     - Result today
   * - The state-line delays sit on I_DC nodes, which BW does not scale, so a 4/15 feed would put
       the 40 Hz corner at 36 to 38 Hz at tt with 5 to 8% to spare at the lowest crossing
       (finding 23)
     - serious
     - The feed ratio is set from the tt .ac on the final sizing: 4 of 14 NB units into the Io
       units' own diode line of 14 units
     - rows bw40_f3db_typical (36 to 44 Hz at tt), bw40_f3db (29.3 to 53.3 Hz) and their crossings
       at ff, 1.62 V, 0 C and ss, 1.62 V, 70 C
     - 41.5 Hz at tt; 35.1 (ss, 1.62 V, 70 C) to 50.3 Hz (ff, 1.62 V, 0 C) over the crossings
   * - EN low with NB at VSS and PB at VDD leaves the level-shifted tail gates floating, so the
       tails come back within 40 to 150 ms at 70 C, and the kick stays disarmed (finding 24)
     - serious
     - EN low also pulls VREF to VDD and the kick node to VSS. The kick injector then has a PMOS
       switch of its own, opened by EN low, because a re-armed kick otherwise drove 1.4 uA into the
       NB pull-down (design failures, "Kick injector fought the power-down switch")
     - rows en_off_idd_typical (1 nA at tt), en_off_idd (5 nA) and its crossing at sf, 1.98 V,
       70 C, read after 500 ms with EN low
     - 0.030 nA at tt, at most 0.544 nA over the crossings (sf, 1.98 V, 70 C)
   * - The 40 Hz band settles four times slower, about 26 ms at tt after power-up (finding 25)
     - moderate
     - A timer node charged from the PB line was to hold the 150 Hz feed for about 10 ms. It
       fails, because it runs out within the supply ramp and just after EN rises. The rows listed
       are met without it
     - rows bw40_startup (20 ms), en_wake (20 ms, both bands) and their crossings
     - start-up with BW high 12.3 ms at tt, at most 14.6 ms (ss, 1.62 V, 70 C); wake-up 5.2 and
       11.7 ms at tt, at most 15.5 and 17.6 ms (tt, 1.62 V, 0 C), BW low and high
   * - Switching the 27 Io gates between NB and another line dips NB, I_DC and VREF for 0.7 ms, an
       output glitch of up to 2.5 I0 mid-signal (finding 27)
     - minor
     - The Io units sit on their own diode line, and BW switches a cascoded feed branch of 10 NB
       units in or out of the PMOS mirror that feeds it; no filter current path or filter gate
       is switched
     - rows bw_toggle (0.1 I0) and bw_toggle_settle (20 ms) and the crossing at ff, 1.62 V, 70 C
     - 0.045 I0 at tt, at most 0.057 I0 over the crossings, and the output never leaves 5% of I0
       of its end value

The Io line adds a PMOS mirror whose mismatch moves every Io together. Its top devices are 256 um2
each, and ``make mismatch`` at commit 1e93e1b reads an f3db sigma of 3.99% at slow and 3.53% at
slow with 70 C, 200 of 200 samples meeting at each (mismatch note).

Mismatch record
---------------

This record is of the sizes before the resizing (divider pairs at 20/2 and 10/1, one row of wells).
The current record, on the common-centroid cell with a2 and b2 at 25/2, is in the mismatch note
(``doc/mismatch.rst``).

``make mismatch`` runs the ac bench on 200 fixed-seed mismatch samples at slow and at slow with
70 C, the crossing where f3db is lowest (119.1 Hz nominal), and ``tools/mismatch.py`` gives the
yield against both rows (gain within 1 dB, f3db within 110 to 200 Hz), the f3db spread and the
sample nearest a window edge. A sample whose simulation fails or is cut by the time limit counts as
a miss and is named. The divider devices keep their sizes, so the spread is recorded here, not cut.

Run: the two ``signoff sim`` commands of ``make mismatch`` on commit ff5d198 (drawn integrator,
ac bench with its 100 ms transient operating point), each with ``-j 8``, summed by
``tools/mismatch.py``:

.. list-table::
   :header-rows: 1

   * - Figure
     - slow (ss, 1.62 V, 0 C)
     - slow at 70 C
   * - samples meeting both rows
     - 196 of 200 (98.0%)
     - 169 of 200 (84.5%)
   * - samples the simulator failed, counted as misses
     - 1 (59)
     - 0
   * - f3db mean and sigma (Hz)
     - 132.0, 11.0 (8.4%)
     - 119.2, 9.3 (7.8%)
   * - f3db lowest and highest (Hz)
     - 107.4 to 172.1
     - 98.0 to 153.0
   * - sample nearest a window edge
     - 49: 107.4 Hz, -0.32 dB
     - 49: 98.0 Hz, -0.23 dB

Every measured gain at slow lies within -0.73 to +0.79 dB, so the corner sets the yield. The three
measured misses at slow (samples 49, 82 and 92) read 107.4 to 109.7 Hz. Sample 59's operating point
was not found: Newton failed, and the 100 ms transient fallback stopped on too small a time step and
then ran into the 30-minute limit (design failures, "Mismatch samples lost their operating point").
The 40-sample row of ``signoff run`` uses the first 40 of these seeds and reads 40 of 40 (clean-clone
``.ci/run`` of commit ff5d198).

At slow with 70 C the whole spread moves down with the nominal corner (mean 119.2 Hz), and 31 of
200 samples fall under 110 Hz: 84.5% against the 90% that the specification holds at slow, 1.62 V,
0 C. The specification's mismatch row names no other crossing, so this gates nothing; it is
recorded as the spread where the corner is lowest, and it is the figure that larger divider devices
or a higher nominal corner would move.

Planted faults
--------------

Integrator 1's loss copies crossed (``tests/faults/crossed_loss_copies.patch``) turn the loss into
positive feedback. The filter latches or flips its sign, which the ac bench cannot see in magnitude,
so the fault is held by the step bench's settled gain (row step_gain, 0.891 to 1.122). A loop PMOS's
well tied to VDD (``tests/faults/layout_well_vdd.patch``) is caught by LVS.
