Design failures
===============

Each entry is a failure met while building pohsi, with its cause and the fix that is now in the
design. Figures are from ``signoff sim signoff/pohsi.toml BENCH --corner C`` on the schematic
netlists at the time, unless the entry says otherwise.

Bias and reference
------------------

VREF driver too weak when sourcing
   The first push-pull driver moved VREF by 26 mV at a -2 nA load and 72 mV on the 10 nA pulse.
   Cause: its PB copies of 3.6/4 and 4.4/4 and a 0.42-wide mirror did not scale with width at these
   currents (a mirror meant as 10 times gave 0.54 times). Fix: every ratio is built from identical
   devices.

VREF loop rang
   Up to 99% overshoot at fast under a -2 nA load. Cause: the sink mirror's node sat too close to the
   loop's crossover. Fix: 0.42/0.5 mirror devices, a sensor ratio of 6/4 to keep that node's current
   up, and 31 pF of MIM capacitance on VREF as the dominant pole.

Io followed VDD
   Io ran 3 to 8% high and moved with VDD. Cause: the integrators' IO nodes sit about 0.5 V above the
   NB diode, and the L = 10 unit sinks gain current with drain voltage. Fix: a low-voltage cascode on
   the unit sinks. Io2 is now within -2.4 to +1.5% of I0 at every corner.

No model for nfet 0.42/40
   ngspice stopped with "could not find a valid modelname". Cause: the size lies outside the kit's
   bins. Fix: 0.42/20, later 0.5/20 (next entry).

Start-up stalled at the first time step at slow
   The start-up transient from zero supply stopped with "Timestep too small; initial timepoint" at
   the slow corner only, for the bias block on its own too. Cause: the nfet 0.42/20 diode of the Io
   cascode bias. Fix: 0.5/20, checked at every corner.

Start-up took 25.6 ms
   The output reached 2.3 uA at 10 ms and settled only at 25.6 ms, against 20 ms. Cause: I0 alone
   charged the NB gate line (several pF) in about 7 ms. Meanwhile the PB line was dead, every
   level-shifted tail ran free, and the dividers charged all three capacitors to about +0.5 V from
   VREF, from where they discharge at the slew rate Io/C. Fix: a start-up kick in the bias block. A
   weak PMOS pushes NB up until the PB line is live, then its gate is lifted to VDD and it carries no
   current. Settling is now 3.9 to 4.4 ms at every corner.

Filter response
---------------

Corner at 201 Hz
   The first whole-filter run gave 201 Hz at tt with the capacitor taken from n = 1.6. Cause: the
   slope factor of the loop devices is nearer 1.4, and the divider and line delays add to the
   corner. Fix: C is set from the simulated f3db, now 10 units of 29 um square.

THD of 2.9% at m = 10
   Mostly second harmonic, with a matching shift of the output's mean and a rest offset of -112 pA.
   Cause: the Icap_L copy sank from Vcap, near VREF, while its diode sat at 0.3 V, so it ran 5.5% hot.
   The U and L dividers then settle at unequal X currents, and the error grows with the common mode
   of the phases, which is an even function of the signal. A test copy trimmed by 5.5% brought THD to
   1.2%. Fix: a low-voltage cascode puts both mirror drains at the same voltage (0.98% at tt).

THD of 2.2% at fast
   Cause: the divider output devices (10/1) see very different source-drain voltages in U (drain on
   Vcap) and L (drain on the Icap_L mirror, about 0.3 V). At fast VREF is high and the L = 1 devices'
   drain-induced barrier lowering unbalances the pair. With 40/4 devices THD fell to 0.8%, but their
   gate capacitance on the pair's source node raised the tail-loop overshoot from 11 to 45%. Fix: 20/2
   for the output devices and for the Io diode they pair with (1.25% at fast, loops at 16%).

Second harmonic of 1.2% at fast
   THD at fast read 1.17% at m = 10 and at m = 30 alike, nearly all second harmonic. Cause: a1u
   drained into Vcap, near VREF, and a1l into the Icap_L mirror at 0.28 V, so barrier lowering ran the
   L divider about 1% hot, and the three integrators added up to about 5% between the phases. Fix:
   matched PMOS cascodes under a1u and a1l on one gate line (gcl), which an NMOS follower holds one VGS
   under VREF. THD now reads 0.12 / 0.48 / 0.25% at m = 10 (tt / slow / fast). The three attempts are
   in ``doc/attempts/second_harmonic_fast.rst``.

Gain of +0.36 dB
   Every corner read 0.23 to 0.37 dB high. Cause: integrator 3's output copies sank from the output
   stage's mirror inputs, one PMOS VSG under VDD (about 1.05 V at tt), while the copies that close
   the filter's loops sink from X nodes two PMOS VSG under VDD (about 0.5 V), and the nfet copies gain
   about 1% per 0.1 V of drain voltage. Fix: a wide PMOS diode in series with each output-stage input
   puts those drains two VSG under VDD as well. The gain now reads -0.11 to +0.03 dB.
   That diode had its body on the wrong terminal and was replaced (next entry).

Output level shifts conducted through their wells
   The 40/1 PMOS diodes in series with the output mirrors' inputs had their body on IU and IL, the
   lower terminal. The junction bench read their drain junctions forward biased by 358 mV at rest
   at tt (441 mV at slow, 221 mV at fast) and by up to 537 mV at the m = 30 peaks. On silicon that
   junction is a vertical PNP into the substrate. Moving the body alone drops a full VSG, puts IU and
   IL under the X nodes and drives integrator 3's output copies into triode at slow. Fix: each input
   now goes through an NMOS cascode (4/1) whose gate sits one cascode VGS above a replica of the X
   node, a tail and a shifter VSG under VDD at the same current densities, biased from PB and NB
   (0.5 nA). In the whole filter IU and IL now sit at most 26 mV above the X nodes at rest and 5 mV
   at the m = 30 peaks at every corner, no junction in the filter is forward biased, and the output
   stage's U and L gains are both within 0.03% of one.

Output cascode starved at fs, 1.62 V, 0 C
   The crossing run read output_headroom at 80 mV against its 90 mV row at fs, 1.62 V, 0 C. Cause:
   the upper output cascode (XPUC2) sat between upper_out and OUT at 0.9 V, and upper_out lies one
   NMOS VGS of the dense bias diode XNB1 (0.42/10) under VDD, which is largest where the NMOS is
   slow and the supply low, while the mirror under it kept 0.38 V. Making the turnaround devices
   longer did not move it (80.1 mV). Fix: XNB1 at 2/10, which moves about 50 mV from the mirror to
   the cascode. The row now reads at least 98 mV at every corner and crossing (``signoff sim
   signoff/pohsi_crossings.toml output_dc`` at the eight crossing corners, and at tt, slow, fast).

Icap_L cascode starved
   The low-voltage cascode left its mirror devices at 0.10 V and the cascode itself at 0.09 V at the
   m = 30 peak at slow, under the 0.12 V margin. Cause: the cascode gate sat too low, and VREF at slow
   (0.36 V) left too little room under the swinging capacitor node. Fix: a wider cascode (16/1), a
   denser bias diode at I0, and a PMOS of 40/4 in the VREF chain that lowers Vx by about 60 mV.

Divider cascode starved at fs, 1.98 V, 70 C
   The integrator_margin row of the crossed corners read -0.038 V at fs, 1.98 V, 70 C, on xcu at
   the +15 nA peak (integrator_headroom, device 24). Vcap swings up at that peak while gcl sits one
   NMOS VGS under VREF, and the slow NMOS of that crossing makes the follower's VGS large. Fix: the
   follower xfn goes from 8/1 to 64/1, which lifts gcl, aud and ald by about 0.07 V. xcu now keeps
   +0.026 V there, a1u and a1l keep at least 0.096 V (sf, 1.62 V, 0 C, at rest) and the gcl sink
   keeps 0.070 V at slow, where it had 0.016 V. The row reads 0.042 / 0.021 / 0.059 V (tt / slow /
   fast), at slow now on the Icap_L cascode. f3db moved to 146.3 / 134.2 / 155.3 Hz and THD by less
   than 0.003 points.

Local loops
-----------

Pair-A tail loops overshot 17 to 18%
   Cause: with 40/0.5 tails the tail's drain junction and gate capacitance came close to the forced
   drain's, which should be the dominant pole. Fix: 20/0.5 tails.

Tail loops slowed by the divider wells
   On the drawn cell each divider's source node carries its own well (about 41 fF against 5 fF of
   estimated wire), which moved the source-node pole of every A and B tail loop close to the
   crossover and gave 36% overshoot. Fix: the forced node is made dominant again with MIM
   capacitors on XU, XL (about 150 fF each) and db (about 100 fF). The attempts and figures are
   under "Tail loops rang on the drawn cell" in the Layout section.

Splitter loops oscillated
   Limit cycles at 2 to 18 kHz in the first step runs. Cause: at each peak the tail must supply the
   signal current, so both tail loops sit inside IN's loop, and the large P1 pair makes the lower
   source node slow. Fix: MIM compensation (a dominant pole on the lower forced drain, bypasses
   across both shifters, and a feedforward capacitor from IN to the lower tail gate).

Splitter tail read 30% at rest
   The upper tail's gate overshot 28 to 33% after a small input step at rest, at every corner.
   Cause: a slow drift rather than ringing. The lower tail loop crossed over near 0.9 kHz (0.25 nA
   forced current against 1.25 pF on its forced drain), so its source node crept for milliseconds
   after every step and IN's loop followed. Fix: about 0.5 nA in the lower forced device, a 4/1
   P2 and a 20/0.5 tail to keep that source node light, and retuned compensation capacitors. The
   input steps now read 11 to 13% at
   worst, and a direct step on the upper tail at rest reads 22 to 25%, a two-time-constant settle
   that leaves little margin to the 25% row.

Upper tail step undone by the IN loop
   A 52 pA step on the upper forced drain at rest read 24.9% at fast and 26.2% at sf, 1.98 V, 70 C,
   against the 25% row. Cause: IN's loop hands back u_U / (2 I_P3 + u_U) of the tail's step (19.5%
   with 1.04 nA in P3), and the tail loop's own peak adds 3 to 5%. Fix: 1.75 nA in P3 at 9/1, with P4
   lengthened to 3.8/1.4 to recentre the phases. The rest step reads 14.4 / 13.1 / 15.7% (tt / slow /
   fast) and at most 16.9% over the crossings. The attempts are in ``doc/attempts/upper_tail_step.rst``.

Splitter rang at the +15 nA peak
   The output current rang 22 to 27% at the positive peak. Cause: there the upper tail carries the
   signal inside IN's loop, and it was slower than IN's crossover near 29 kHz. Fix: a 10/0.5 upper
   tail, a larger bypass across its shifter, and 0.5 pF of MIM on IN as that loop's dominant pole.

Splitter copy errors
   u_U - u_L erred by 5 to 8% of the signal at 15 nA. Cause: nfet_01v8 copies gain 6 to 9% between
   0.4 and 1.1 V of drain voltage, even at L = 20. Fix: cascoded phase mirrors (next entry for the
   form they have now).

Splitter sinks starved by the X nodes at slow
   The cascoded sinks into integrator 1's XU and XL had their cascode gates on a stacked diode, so
   the copy drains sat at one NMOS VGS (0.19 to 0.40 V) and the cascodes needed about 0.25 V more.
   At slow the X nodes sit at 0.275 V at rest and 0.192 V at the m = 30 peaks, so the cascodes went
   into triode. u_U - u_L erred by 6.1% of a 15 nA input (splitter_dc at slow), and the new X-node
   sink windows of the headroom bench read -0.120 V. Fix: every phase mirror is a self-cascode, a
   40 um2 copy (5/8) under a 20/1 device on the same gate. The pair acts as one long device and
   needs no bias line, and its middle node sits 0.06 to 0.07 V above VSS at every current. The copy
   error is now 0.65% at slow, 0.20% at tt and 0.76% at fast, and the sink windows read +0.005 V at
   slow. The remaining error is mostly the P1 and P1c pair, whose drains sit at IN and at the mirror
   input. A bottom device of 4/10 gave 0.53% at slow but put the middle node at 0.080 V, under the
   0.12 V that the window asks of the cascode. Note that this window is stricter than the pair
   needs. With its drain held at a fixed voltage and +15 nA in, the upper copy loses 0.36% at
   0.2 V, 0.82% at 0.12 V and 2.9% at 0.08 V against its current at 0.5 V (slow, and within 0.02%
   of that at sf, 1.62 V, 0 C).

X level held down by the output level shift at hot corners
   The headroom bench read +0.005 V at slow and -0.056 V at sf, 1.62 V, 0 C, because the X nodes sit
   one tail VSG and one shifter VSG under VDD. A lower shifter current density lifts X, but the output
   stage's input cascodes lose every millivolt of that lift at the hot, fast end, and a lift made by
   current density grows with temperature. Three attempts (``doc/attempts/x_level_1.rst`` to
   ``x_level_3.rst``) either failed the output cascode at fast or broke Newton's operating point on
   the drawn filter, so the shifters stay at 40/1 and 0.48 nA. On the drawn filter the windows read
   -0.034 V (x_node_margin) and -0.018 V (headroom_margin) at sf, 1.62 V, 0 C, and both rows stand as
   out of reach. The full record is in ``doc/attempts/x_level.rst``.

Splitter rest phases at 0.64 nA
   Cause: drain-voltage and narrow-width effects broke the translinear width ratios. Fix: P2 at 19/4
   and P3 at 10/1, which centre the phases at 0.5 nA.

Shifter bias nearly doubled
   A PB copy of W = 2, L = 4, meant as half a unit (0.25 nA), gives 0.47 to 0.48 nA at every corner.
   Cause: narrow-width effects. Fix: the splitter's shifters use W = 2, L = 8 (about 0.22 nA). The
   integrator's E-cell shifters keep W = 2, L = 4 at about 0.48 nA, and its divider and pair-B
   shifters use W = 2, L = 16 (about 0.1 nA, see "X level held down by the output level shift at
   hot corners"). The headroom bench models both.

Benches
-------

Splitter benches lost their operating point on the drawn integrator
   With the extracted integrator in place, splitter_dc read a copy error of 95% at fast and 156%
   at tt, 1.62 V, 0 C, and splitter_step read 999% at fast. Cause: Newton's operating point away
   from rest failed at some input levels ("source stepping failed"), and ngspice's transient
   fallback runs only 10 us, so it returned a half-settled state (VREF at 0.55 V, phase currents
   of -195 nA). A slow ramp from rest through the same circuit gave the right state at every level,
   so the circuit itself is fine. Fix: both benches reach each input level from the rest state in
   a transient. splitter_dc walks a staircase of 1 nA levels held 2 ms each and reads the end of
   each level, splitter_step ramps to its level over 1 ms and waits 2.5 ms before its steps. The
   copy error reads as the dc sweep did where that converged (0.18% at tt, 0.77% at fast).
   splitter_step later went back to an operating point at its level, once the fallback ran 100 ms
   (next entry).

Splitter step bench read its levels before they settled
   splitter_step cost about 400 s of CPU a corner, most of it the 4 ms of ramp and wait before each
   of its six cases, and it runs at 11 corners in CI. A wait of 2.5 ms in place of 4 ms left the row
   at 14.393 / 15.676% (tt / fast), set by a case at rest, but the cases away from rest moved by up
   to 0.5 points (out_m5 from 6.48 to 6.07% at tt). Cause: the level had not settled 1 ms after the
   ramp, and not fully after 2.5 ms either. Taken from an operating point at the level itself, with
   the 100 ms fallback where Newton misses (at fast), the same cases read further along the same way
   (idle_tail2_m5 at fast: 3.50% after 1 ms, 3.87% after 2.5 ms, 4.12% settled), the bench's drift
   check passes, and the row is unchanged. Fix: each case starts from its own operating point and
   steps 0.5 ms later, which takes 367 s of CPU for tt and fast together against about 840 s.
   Because a transient operating point from zero can settle the drawn integrator in a wrong state
   (see "Tails bench reruns from a transient operating point"), the bench also fails a case whose
   output before the step is more than 5% plus 0.3 nA away from its input.

Mismatch samples lost their operating point
   The first 200-sample run at slow on the drawn integrator gave no corner in 190 of 200 samples.
   Cause: Newton's operating point fails in about 95% of the samples, and ngspice's transient
   fallback, 10 us long by default, left an unsettled state. Fix: a 100 ms fallback (``optran``) in the
   ac and step benches, under which 300 ms reads the same, and ``make mismatch`` counts a sample whose
   simulation fails as a named miss. Sample 49 reads 107.4 Hz and stays a miss. The attempts (shorter
   fallbacks, supply ramps, more Newton iterations) are in ``doc/attempts/mismatch_operating_points.rst``.
   The ac bench later stopped relying on the fallback (next entry).

Mismatch samples paid for a failed Newton and the fallback
   With the 100 ms fallback every mismatch sample of the ac bench cost about 170 s, and the bench
   took 5,980 of the spec check's 10,000 or so CPU seconds in CI. On the drawn filter Newton fails
   on almost every sample (gmin and source stepping both fail after about 25 s) before the
   fallback's 30 s or more. Fix: ``tools/settled.py`` first takes the corner's operating point with
   mismatch switched off, then starts the sample's Newton from every node voltage of it
   (``.nodeset``). Newton then converges in about 3 s, and two samples at slow read 120.322 and
   131.15 Hz, within 0.005 Hz of the 100 ms fallback. Stepping options (gminsteps=100, itl1=1000,
   srcsteps=100), nodesets of the bias nodes alone or of the capacitor nodes alone, and nodesets from
   the tt corner did not help. On the integrator's schematic true gmin stepping still succeeds under
   mismatch, but on the extracted netlist it does not, and stripping the parasitic capacitors from it
   changes nothing.

Operating point in the zero-current state at tt, 1.62 V, 0 C
   The noise bench read 5.08e7 pA there and the startup bench 1000 ms, while a real power-up of the
   same corner settles in 4.6 ms. Cause: Newton fails at that corner, and ngspice's default 10 us
   transient fallback ends with VREF at -6e-5 V and PB at -0.013 V. The startup bench took its
   targets from that ``op``, and .noise linearised there. Fix: every deck that takes an operating
   point sets the 100 ms fallback, and none runs an ``op`` line only to have ``ac`` or ``noise``
   take the operating point again. The startup bench judges settling against the mean of the last
   5 ms of its own 30 ms power-up, refuses a probe that still drifts there, and reads 1000 ms when
   the supply current ends under 10 I0. ``signoff/pohsi_crossings.toml`` holds startup and noise
   rows at that corner, which now read 4.40 ms and 1.756 pA (``signoff sim
   signoff/pohsi_crossings.toml startup`` and ``noise --corner tt_low_cold``).

Ramped fallback read the noise 10% high
   A 20 ms fallback with every source ramped in 100 us (``optran 1 1 1 10u 20m 100u``), tried to
   save time at tt, 1.62 V, 0 C, read 1.945 pA of input noise against 1.756 pA from the 100 ms
   fallback, and 1.08 against 1.58 pA at the output. A 30 ms ramped power-up followed by Newton from
   its node voltages missed Newton and fell back to the 100 ms run, which read 1.756 pA again. Cause:
   the power-up had not reached its final state at 20 ms, although the 5% bands of the startup bench
   are met by 4.4 ms. Fix: none, the noise bench keeps the 100 ms fallback.

Transient fallback ended in a latched state
   With the fingers merged (next entry), Newton missed the step bench's operating point at tt, and
   the 100 ms fallback read a step gain of -212 (0.997 before). The unmerged netlist did the same
   when only gmin and source stepping were skipped (-1264 with ``optran 1 0 0``), and the merged one
   read right with the fallback from zero in 100 us steps but not in 200 us steps. Cause: ngspice's
   transient operating point starts from whatever the failed stepping left in the nodes, with every
   source on at once, and the drawn filter can end in more than one state. The locked corners had
   passed because Newton happened to converge there. Fix: the benches that take an operating point
   of the drawn integrator start from a real power-up (``tools/settled.py``), 30 ms from 0 V with
   the supplies on and mismatch off, whose last point becomes .nodeset lines. The state is kept per
   corner and shared by the whole-filter benches through the ac deck's circuit, and a deck that
   steps a parameter gets one power-up for each case. At tt and slow every figure reads as before
   (f3db 149.74 Hz, THD 0.27493%, step gain 0.99736 and tails 17.889% at tt) and no deck ran the
   fallback, where the tails bench at slow had run it six times and settled three cases for 10 ms.

Each finger of the drawn integrator was a device of its own
   Magic writes every finger as a transistor, and each of the kit's transistors carries three
   internal body nodes (rbodymod = 1), so the filter's three integrators gave it 3441 equations.
   Fix: ``tools/wells.py`` merges the fingers that share all four nets, W, L and NF into one line
   with m and mult (mult scales the kit's mismatch draw to that of the fingers' mean), and leaves
   out the 14 dummies whose terminals sit on one net. The filter has 1356 equations, a thd run at tt
   takes 11.8 s of CPU against 26.5 s, and the figures at tt and slow read the same to four
   digits. The supply bench, whose ``alter`` of the supply still ran the fallback, read -0.0359%
   against -0.0369%; it now steps the supply as a parameter with a power-up for each level, and
   reads -0.0369% again.

CI over its time
   CI took 27 minutes and about 170 CPU-minutes at the release, against an aim of 20 minutes and 60
   CPU-minutes, and 44 minutes and 197 CPU-minutes after the second divider sizing. Cause: most
   operating points of the drawn filter missed Newton and ran the 100 ms fallback, every finger of
   the drawn integrator was simulated as a transistor with three body nodes, and the block rows run
   at 11 corners. Fix: the two entries above (power-ups as nodesets, merged fingers), the model's
   tones integrated by LSODA with the m = 10 and 30 tones shared with the dynamic range, and shorter
   transients where no window is read. The clean-clone ``.ci/run`` of commit bcc860f took 8.1
   minutes and 46 CPU-minutes on this 8-core machine; with the mode rows, b39d6ed took 12.0
   minutes and 72 CPU-minutes, over the aim again (README). The steps and their figures are in
   ``doc/attempts/ci_time.rst``.

Overshoot read from noise
   Small probe steps (0.2 nA on VREF, a 5% Io step on pair B) moved the observed node by less than
   the simulator's tolerance or the slow drift, so the overshoot readings were noise (22% false).
   Fix: steps sized to move every observed node by at least 0.5 mV, and the tails bench fails a run
   whose step is smaller.

Drifting state read as 28% overshoot
   On the drawn cell at fast with ``--at vdd=1.62`` the tails bench once read 28.5% on loop 7 at
   dphase = 15. The state had passed the bench's check, but every observed node was still moving,
   and the 2 mV steps read as 30 to 63 mV. Fix: the bench also reruns a point whose AL source moves
   by more than 0.5 mV before the first step. The same run then reads 13.6%, and the tt, slow and
   fast figures are unchanged.

Junction figure needed the device order
   ngspice prints at most 21 characters of a device name in ``show``, so two splitter devices printed
   alike and the first junction measurement refused the run. Fix: tools/junctions.py knows a device
   by its place in the list and only prints the name.

Figures printed twice
   A ``meas`` result and an ``echo`` under the same name both printed. Fix: measurement vectors have
   their own names.

Layout
------

Figures in this section are from ``signoff run signoff/pohsi_integrator.toml`` and ``signoff sim
signoff/pohsi_integrator.toml integrator_tails --corner C`` on the drawn integrator.

Wire loads refused
   The layout script stopped on ``cw1``, because LVS refuses ideal elements and the script draws kit
   devices only. Fix: the estimated wire loads are gone from ``ip/pohsi_integrator.sp``, and the
   extraction gives the real ones.

Implants 0.05 um apart
   When the gate contacts moved under the first gate and the strips closed up to 0.30 um of active
   spacing, KLayout found 18 psdm.1 spacing errors. Each strip's implant enclosed its active by
   0.125 um, so neighbouring implants ended 0.05 um apart. Fix: implants extend half the spacing on
   both sides and meet, n+ against p+ at a tap.

Top plate seen as 0.8 pF of coupling
   With one met4 plane over the whole MIM array, Magic extracted 802 fF from vcap to VREF, about 5% of
   the integrating capacitor, because it counts met4 over the bottom plate even where capm lies
   between them. Fix: met4 only on two horizontal and five vertical straps over the via3 rows, which
   leaves 116 fF.

Well edges added twice
   Once ``extracted`` was set in the configuration, ``signoff extract`` wrote the project's own
   netlist back to ``build/extracted/pohsi_integrator.spice``, and the well script read its own
   output and added every well's edge a second time. Fix: ``make extracted`` runs the extraction
   with ``-D wells=``, which gives Magic's netlist in ``build/extracted/magic/``, and the well script
   reads only that.

Tail loops rang on the drawn cell
   integrator_loops read 36.2 / 36.5 / 36.2% (tt / slow / fast) on the drawn cell, against 25%.
   Cause: each divider's source node carries its own well, so sau and sal carry 56 and 66 fF where the
   schematic had 5 fF. Fix: MIM capacitors of about 150 fF on XU and XL and about 100 fF on db, to VSS,
   which make the forced node dominant again. The row now reads 15.0 / 15.3 / 14.2%, and the line delay
   of integrator_ac rose from 58.9 to 64.1 us at tt. The four attempts are in
   ``doc/attempts/tail_loops_drawn.rst``.

Operating point missed at fast on the drawn cell
   At fast the tails bench reported ``tail_failed_checks = 1``: the state read -10.6 nA at
   dphase = 5 before the compensation and 21.6 nA at dphase = 5 with it, and the observed nodes
   drifted by 30 to 60 mV inside the observation windows. Cause: ngspice's gmin and source
   stepping fail on the extracted cell at fast, and its 10 us transient operating point leaves the
   state far from the input. From there the state takes milliseconds to settle (8.5, 9.5, 12.2 and
   13.9 nA at 0, 1, 2 and 3 ms for dphase = 15). A longer transient operating point (``optran`` up
   to 6 ms) did not help inside the bench's loop, because the Newton solve started from the
   previous point's solution and converged directly onto a wrong state. Fix: the bench reruns a
   missed point once with its steps 10 ms later, keeps only the last 450 us and checks the state
   again. After the rerun every observed step is back at about 2 mV, as at the points that need
   no rerun.

Tails bench reruns from a transient operating point
   The tails bench's reruns of a missed point (10 ms of settling at 0.5 us steps) cost up to 470 s
   at tt, 1.98 V, 70 C. We tried rerunning from a 100 ms transient operating point with Newton
   skipped (``optran 0 0 0 100u 100m 0``). At tt, 1.98 V, 70 C it read 14.091% against 14.089% in
   a third of the time, but at fast it ended at -141.9 nA for dphase = 15, and with the sources
   ramped in 100 us at 2.58 nA for dphase = 5. Cause: from zero the cell can settle into a wrong
   state at a DC input. Fix: none, the 10 ms rerun stays. The trial showed that a point still missed
   after its rerun was only printed (tail_failed_checks) and no row read it, so such a point now
   sets the row's figure to 999%.

Dummies on the split E-cell wells overshot the tail loop at fast
   With a dummy at each end of the split sl and su wells, the E-cell L tail loop overshot 25.4% at
   fast at the m = 30 peak (integrator_tails; tt 21.6%, slow 21.1%). Cause: the split wells doubled
   the source-node capacitance (sl from 33 to 77 fF, about 24 fF of well and 20 fF of wiring), and
   the sl trunk ran 1.25 um beside the dl trunk (8.1 fF). Fix: a well tap at each end of an E-cell
   half in place of the dummies, and the loop-source and tail-gate trunks placed first with 2 um to
   their neighbours. The loop then reads 18.8% at fast.

A tap rule that larger devices outgrew
   Taps went only at well ends and after strips wider than 11 um, so 40/8 trial devices in one
   finger left parts of a divider well more than 14.5 um from a tap. Fix: a tap goes in ahead of
   any strip that would end out of reach.

Mismatch sizing
---------------

Figures in this section are from the sizing runs recorded in the mismatch note (``doc/mismatch.rst``).
The first four entries are from the one-row floorplan that came before the common-centroid one.

Long-channel dividers shorted their wells
   With L above 10.4 um every strip of the old one-row floorplan got a tap after it, and the layout
   script took the second tap as the well's start, which left the leading tap and dummy in the
   substrate. LVS read 34 nets in the layout against 37 in the schematic, with pfet bodies on VSS.
   Fix: divider sizes that stay inside one well's tap reach (25/2). Long channels were not tried
   again on the common-centroid floorplan.

Dividers at 40/2 with pair B at 160/2 did not draw
   Taps sat only at a well's ends, so part of the diffusion was 22.5 um from a tap (rule 14.5 um).
   Fix: about 90 um2 of gate per well in that floorplan, which led to 25/2 for a2 and b2.

X-node tail loops rang after a2 grew
   The 25/2 a2 devices put about 100 fF more gate on sau and sal, and integrator_loops read 24.1%
   at tt and 26.9% at fast on the extracted cell. Fix: the MIMs on XU and XL from 8.5 to 11 um
   square (about 240 fF), which gave 17.0% worst over tt, slow and fast.

Corner spread wider with L = 2 in every ratio
   With a2 and b2 at 25/2 the hot slow crossing (ss, 1.62 V, 70 C) sits at 0.796 of tt against
   0.817 before, so it stays near 120 Hz although tt rose to 150 Hz. The cause is thought to be the
   temperature behaviour of the L = 2 devices against the old L = 1, and is not confirmed. A 45/1
   variant read 0.829 of tt on nominal runs at tt and at that crossing only. Not fixed yet.

Sigma still 4.56% on the common-centroid cell
   With a2 and b2 at 25/2 the 200-sample sigma read 4.56% at slow and 4.12% at ss, 1.62 V, 70 C,
   over the 4% aim, because pair B and the a devices still held most of the variance. Fix: every
   divider device at 2.25 times its area with the same W/L (30/3 and 37.5/3), which the split wells
   take. The sigma then read 3.95% and 3.46% (mismatch note, "Second sizing").

Tail loops lost their damping at 30/3 and 37.5/3
   With 2.25 times the divider gate on sau, sal and sb and the 11 um and 7 um MIMs, integrator_loops
   read 41.7% at tt and 41.0% at fast (pair B's loop 3 and the X-step loops 6 and 7). Fix: MIMs of
   20 um square on XU and XL and 11 um on db, which gave 17.9%, 17.6% and 19.9% at tt, slow and
   fast and at most 21.3% over the eight crossings.

Longer state lines lifted the corner
   The larger MIMs took the line delay from 79.4 to 105.4 us at tt, and f3db rose to 159.35 Hz.
   Fix: integrating capacitor units of 29.52 um square, which give 149.74 Hz at tt.

Headroom bench read a wrong state at slow
   At the second sizing the integrator_headroom bench's operating point for dphase 0 landed at a
   state of 5.5 nA instead of 0, and the bench counted the point but still read its margins. Fix: a
   missed point is read at the end of a 20 ms power-up from zero, and a point that still misses
   fails the row. At slow the power-up reaches the right state (0.0223 V, from dphase -15).

Model
-----

Figures in this section are from ``signoff sim signoff/pohsi.toml model --corner C`` on the drawn
integrator's extracted netlist, or from the model refitted to the runs that command left.

Model integrator deck in a wrong state with the larger dividers
   With a2u, a2l and b2 at 25/2 on the common-centroid cell, a clean-clone run of
   ``signoff/pohsi.toml`` met 32 of its 33 rows, but the model bench stopped at slow ("slope factor
   or capacitance is not positive"). Newton failed on the integrator deck and its 100 ms transient
   fallback ended with integrator 1's Icosh at -0.58 nA; with 10 us fallback steps every phase
   current came out negative. A 30 ms power-up of the same deck (every node from 0 V, steps of
   20 us) settles integrator 1 at 1.026 nA, so the circuit has more than one operating point and
   the fallback's fixed-step transient ends in a wrong one. Fix: the model bench takes every block
   deck's state from a 10 ms power-up (``tools/spice.py``, ``power_up``), starts Newton from it
   through ``.nodeset``, and fails the deck if Newton still misses. It reads 138.888 Hz at slow and
   the same 150.687 Hz at tt as before (``signoff sim signoff/pohsi.toml model``, one corner each).

KLU solver
   ngspice's KLU solver read the same thd and splitter_step figures as Sparse 1.3 at tt, 10 to 20%
   faster, but it cannot place a ``.nodeset`` on every node (the ac bench's samples then aborted
   with "out of memory"), ngspice runs no ``.noise`` under it (the noise bench stopped with "Noise
   simulation is not (yet) supported with 'option KLU'"), and in a clean-clone CI run the
   integrator_tails bench took 8 minutes of CPU for its first case at tt, where Sparse takes about
   10 s. Fix: the solver stays Sparse 1.3.

Block laws read from DC sweeps
   The first model bench took each block's large-signal law from ``dc`` sweeps of its input. At
   fast the splitter's sweep returned negative phase currents at 1.5, 2.5 and 3.5 nepers and 463 nA
   where 548 nA was forced, and at tt the integrator's sweep took 11 minutes for 71 points. Cause:
   Newton fails at most points of the drawn integrator and of the splitter loaded by it, and each
   failure falls back to a transient operating point, which either takes 100 ms of simulated time or
   ends in a wrong state. Fix: every law is read from a transient that walks a staircase of
   0.5 neper steps from -7.5 to 7.5, taking the end of each step. A step the staircase never
   held fails the bench.

Transconductor law taken from the capacitor voltage
   To carry the slope factor's rise at large currents, the model took the state in nepers against
   Vcap - VREF from the integrator's DC sweep as the transconductor's law (n rises from 1.25 at
   rest to 2.27 at 500 nA). The model's THD at m = 30 then read 1.59% at tt and 1.66% at slow,
   where the transistors read 0.24 and 0.23%. Cause: the capacitor voltage is not the loop's own
   variable, because the E-cell's tails are level-shifted, so the bend of the Vcap law is not a
   bend of the law that the divider and the copies see. The transistors' THD shows that law stays
   close to the sinh law. Fix: the state stays in nepers of
   the ideal sinh law with the slope factor at rest, and the block laws are read where the blocks
   meet (splitter phases, copies into the next X nodes, output current). Without the capacitor law
   the model reads 0.22% at m = 30 at tt.

Dynamic range read at the top of the model's range
   The stretch row on dynamic range asks for the rms input at 2% THD. At tt the model's THD is
   0.37% at m = 1000, and its block laws end near m = 1800 (phases of 900 nA), so the 2% point is
   not reached. The bench prints dr_db at m = 1000 with dr_thd_reached = 0, which is a lower bound:
   106.3 dB, over the row's 80 dB. The transistors read 0.50% at m = 1000 at tt. Not mended: a
   larger m would leave the range where the integrator's copies were measured, and at slow they
   already collapse above about 330 nA (the model reaches 2% there at m = 521).

Splitter law refused at the top of its staircase
   After the bias block gained its mode switches the model bench stopped at tt with "the splitter
   law needs rising inputs and positive phases". Cause: at the staircase's last step, 900 nA in
   (1800 I0), the starved phase sits at the leakage floor and read -0.05 pA, against +0.38 pA
   before; the new devices on NB and PB moved that floor by a fraction of a picoampere. Fix: the
   model keeps the splitter's steps out to the last one on each side with both phases positive
   (here 7.0, 548 nA in), which still holds the largest tone it integrates (m = 1000, 500 nA). It
   reads f3db 149.98 Hz against 149.53 Hz on the transistors at tt (``--reuse`` of the failed run).

Modes
-----

Figures in this section are from ``signoff sim signoff/pohsi.toml BENCH --corner C`` on the drawn
integrator's extracted netlist, with ``--at bw=1`` for the 40 Hz band, unless the entry says
otherwise.

Io line copy ran 8% hot and followed VDD
   The Io units' own diode line is fed through a PMOS mirror, and a plain 16/16 copy read 1.244 nA
   against 1.153 nA in its diode at tt (f3db 160.8 Hz). Cause: the copy's VSD is about 1.55 V and
   its diode's 0.79 V, and the kit's PMOS still gains current with drain voltage at L = 16, so the
   error also follows VDD. Fix: both sides are self-cascoded, a 16/16 top under a 1 um bottom, so
   each top sits about 4 VT under VDD whatever the copy's drain does. The bottom devices' W/L, 12
   times the top's in the diode and 32 times in the copy, set the two tops' VSD a little apart, which
   in weak inversion (1 - exp(-VSD/VT)) makes up what the NB and Io-line diodes lose against the
   cascoded units they feed. Io2 reads 0.4934 nA at tt against 0.4941 nA with the Io gates on NB,
   f3db 149.53 against 149.74 Hz, and the supply shift 0.038% (bias_op, ac and supply).

Timer inverter stalled the first time step at slow
   The power-up and bias_op failed at slow with "timestep too small" at the first time point, once
   the band timer's inverter was drawn as 0.42/20 devices. Cause: the kit trap for long, narrow
   devices at ss (the same stall that made the Io cascode bias 0.5/20). Fix: 0.5/20 for both
   devices of that inverter; bias_op runs at tt, slow and fast.

Kick injector fought the power-down switch
   With EN low the supply drew 1.4 uA through the kick injector and the NB pull-down. Cause: EN low
   holds the kick node at VSS to re-arm the start-up, which turns the injector fully on into NB
   while the power-down switch holds NB at VSS. Fix: a PMOS switch under the injector, gated by EN's
   inverter, opens it while EN is low.

Power-down current read from a fallback operating point
   The first power-down bench took the EN-low current from an operating point, and read -63 nA at
   tt with BW low and 0.033 nA with BW high. Cause: with EN low most nodes are held only by leakage,
   Newton missed the operating point even from a power-up with EN low, and the transient fallback
   ended in a state that sourced current into VDD. Fix: the bench runs 500 ms with EN low from the
   powered state and takes the larger of the last two 10 ms means of the supply current, which
   read 0.030 nA at tt and 0.455 nA at fast, with under 0.0001 nA between the two windows.
