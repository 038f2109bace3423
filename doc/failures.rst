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

Mismatch samples lost their operating point
   The first 200-sample run at slow on the drawn integrator gave no corner in 190 of 200 samples.
   Cause: Newton's operating point fails in about 95% of the mismatch samples, and ngspice's
   transient fallback, 10 us long by default, left an unsettled state whose response never fell by
   3 dB. Attempt with a 30 ms fallback (``optran``): the 40-sample row in CI read 38 of 40, but 8 of
   the first 111 samples of a 200-sample run at slow still read unphysical figures (no corner, or 1
   to 65 Hz with up to +32 dB). The fallback steps every source on at once and settles far more
   slowly than a power-up: sample 18, powered up from the start-up bench's 100 us ramp, holds its
   final state from 10 ms on, while its 30 ms fallback read 14 Hz. Fix: the ac and step benches set
   a 100 ms fallback. Under it samples 18, 29, 45, 69, 80 and 99 read 114 to 156 Hz, samples that
   had settled within 30 ms read the same as before, and 300 ms reads the same as 100 ms (to
   0.001 Hz in samples 18 and 49). Sample 49 reads 107.4 Hz and stays a miss. Ramping the supplies
   inside the fallback (``optran``'s last field at 100 us, 30 ms long) read -137 dB, but only in a
   rerun without ``signoff sim``'s ``.spiceinit`` (see below), so that reading says nothing of the
   filter; it was not pursued. Sample 59 then stalled inside the 100 ms fallback (time step too
   small, then no numbers) until ``signoff sim``'s 30-minute time-out, which stopped ``make
   mismatch``. A 40 ms power-up transient ahead of the operating point did not help (the operating
   point does not start from it, and gains read -3 to -9 dB), nor did a 1 us fallback step or a
   60 ms fallback (neither finished in 10 minutes). 500 Newton iterations in place of 100 and 100
   source steps (``itl1``, ``srcsteps``) let sample 59 finish (120.4 Hz), but samples 6, 39 and 40,
   sound before, then failed the same way, so that was reverted. The benches keep the 100 ms
   fallback, and ``make mismatch`` counts a sample whose simulation fails or is cut by the time
   limit as a miss and names it (``tools/mismatch.py``). Reruns of a sample's deck outside ``signoff
   sim`` must take its ``.spiceinit`` (``SPICE_USERINIT_DIR``): without its ``ngbehavior=hsa`` the
   kit's models read differently and the samples gave other figures. The step bench had met the same
   fault at tt, 1.62 V, 0 C after the output stage changed (settled step gain 1.79). The junction
   bench refuses any fallback, so its three cases start from zero with the supply on (``uic``) and
   settle in 40 ms transients, which read 0 mV at every corner and crossing.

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

Model
-----

Figures in this section are from ``signoff sim signoff/pohsi.toml model --corner C`` on the drawn
integrator's extracted netlist, or from the model refitted to the runs that command left.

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
